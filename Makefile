# Rafin: a 3.55-3.70 GHz fractional-N charge-pump PLL on IHP SG13G2.
# `make help` lists the targets. Every simulation goes through signoff, which
# supplies the corner's models and the cells; one bench at one corner while
# designing, the whole configuration in `make test`. The DTC is drawn
# (`make layout`) before any bench that simulates its extraction.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   := signoff/rafin.toml
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER   ?= tt
PYTHON   ?= python3
JOBS     ?=

.PHONY: help setup check-kit loop test unit signoff layout signoff-dtc signoff-both vco dtc mmd mmd_ratio cp pfd bias lf saff logic flow flow-png plots

help: ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-11s %s\n", $$1, $$2}'

setup: ## install the Python packages that the benches and tests import
	$(PYTHON) -m pip install -q -r requirements.txt

check-kit:
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "the IHP SG13G2 kit is not in $(PDK_ROOT)"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

loop: setup check-kit layout ## the main job: the whole transistor loop at CORNER (default tt), printing its figures (the DTC extracted from its drawing)
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: setup check-kit unit signoff-both ## what CI runs: the unit tests, then signoff on both configurations, whole, side by side

unit: ## the unit tests of the measurement code, the plant, the model and the logic
	$(PYTHON) -m pytest -q tests

signoff: layout ## signoff run on the whole configuration (its last line is the verdict)
	signoff run $(CONFIG)

layout: check-kit ## draws the DTC: build/layout/rafin_dtc.gds and doc/dtc_layout.png (layout/rafin_dtc.py)
	@test -d $(KLAYOUT_KIT)/python || { echo "the kit's KLayout PCells are not in $(KLAYOUT_KIT)"; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/rafin_dtc.py

signoff-dtc: layout ## signoff run on the drawn DTC alone (DRC, LVS, extraction, its dtc bench): signoff/rafin_dtc.toml; JOBS=N caps its cores
	signoff run signoff/rafin_dtc.toml $(if $(JOBS),-j $(JOBS))

# Both configurations side by side, never more simulations at once than the
# machine has cores (one ngspice thread a run): the drawn DTC's with
# DTC_JOBS (2, or 1 on a machine of under 4 cores), the synthesizer's with
# the rest, MAIN_JOBS. signoff starts the synthesizer's runs in the order of
# the locked rows, so the loop's three corners start first, each on its own
# core; the other benches follow on the cores left. signoff gives each
# [[fault]] MAIN_JOBS // faults runs (two each with 6 and three faults). Each
# run's output goes to its log and is printed when both have ended, then
# the host's speed: the loop bench's closed-loop seconds a nanosecond at its
# step bound, a corner a line. The target fails when either run fails, and
# each run's own last line is its verdict.
CORES     := $(shell nproc 2>/dev/null || echo 2)
DTC_JOBS  ?= $(shell test $(CORES) -ge 4 && echo 2 || echo 1)
MAIN_JOBS ?= $(shell n=$$(( $(CORES) - $(DTC_JOBS) )); test $$n -ge 1 && echo $$n || echo 1)
signoff-both: layout ## signoff run on signoff/rafin.toml and signoff/rafin_dtc.toml at once (MAIN_JOBS + DTC_JOBS = the cores)
	@mkdir -p build
	@echo "signoff-both: $(CORES) cores: $(MAIN_JOBS) runs at once for $(CONFIG), $(DTC_JOBS) for signoff/rafin_dtc.toml"
	@start=$$(date +%s); \
	signoff run $(CONFIG) -j $(MAIN_JOBS) > build/signoff_rafin.log 2>&1 & main=$$!; \
	signoff run signoff/rafin_dtc.toml -j $(DTC_JOBS) > build/signoff_rafin_dtc.log 2>&1 & dtc=$$!; \
	wait $$dtc; s_dtc=$$?; t_dtc=$$(( $$(date +%s) - start )); \
	wait $$main; s_main=$$?; t_main=$$(( $$(date +%s) - start )); \
	echo "== signoff run signoff/rafin_dtc.toml (exit $$s_dtc, $$t_dtc s)"; cat build/signoff_rafin_dtc.log; \
	echo "== signoff run $(CONFIG) (exit $$s_main, $$t_main s)"; cat build/signoff_rafin.log; \
	echo "== the host's speed: the loop bench's closed-loop seconds a ns (and its step bound)"; \
	for log in $$(find build/signoff/rafin -path '*/spec/loop/*/command.log' 2>/dev/null | sort); do \
	  echo "$$log: $$(grep -h -E '^(closed_s_per_ns|ngspice_closed_s|t_maxstep_ps) =' $$log | tr '\n' ' ')"; \
	done; \
	test $$s_main -eq 0 -a $$s_dtc -eq 0

vco: check-kit ## the VCO's tuning curves at CORNER
	signoff sim $(CONFIG) vco --corner $(CORNER)

dtc: check-kit layout ## the DTC's delay of every code at CORNER, extracted (the rows' runs measure fewer: see the bench)
	signoff sim $(CONFIG) dtc --corner $(CORNER) --at dtc_every=1

mmd: check-kit ## the divider's highest input frequency at CORNER
	signoff sim $(CONFIG) mmd --corner $(CORNER)

mmd_ratio: check-kit ## the divider switching 28, 29, 30 from one cycle to the next, at CORNER
	signoff sim $(CONFIG) mmd_ratio --corner $(CORNER)

lf: check-kit ## the filter's impedance, the loop gain it gives, and its hold
	signoff sim $(CONFIG) lf --corner $(CORNER)

cp: check-kit ## the pump's current and up/down mismatch over the window
	signoff sim $(CONFIG) cp --corner $(CORNER)

pfd: check-kit ## the PFD's shortest pulse and its charge against phase
	signoff sim $(CONFIG) pfd --corner $(CORNER)

bias: check-kit ## the bias block's currents and start-up
	signoff sim $(CONFIG) bias --corner $(CORNER)

saff: check-kit ## the sign detector's resolution and its offset against the PFD's zero (see the bench for samples)
	signoff sim $(CONFIG) saff --corner $(CORNER)

logic: setup check-kit ## the logic's cocotb bench against the plant, and its reset test (no corner)
	signoff sim $(CONFIG) logic

flow: check-kit ## the logic through the kit's OpenROAD flow: routed, timed at slow and fast, the kit's DRC and LVS (no corner; some 100 minutes, so not in CI yet: build/flow)
	$(PYTHON) flow/run_flow.py

flow-png: ## doc/logic_layout.png from the flow bench's last GDS (flow/layout_png.py)
	@gds=build/flow/results/ihp-sg13g2/rafin_core/base/6_final.gds; \
	test -f $$gds || { echo "no $$gds: run make flow first"; exit 1; }; \
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r flow/layout_png.py -rd gds=$$gds

plots: ## the committed PNGs, from the last vco and loop runs at tt
	$(PYTHON) benches/vco_plot.py build/signoff/rafin.sim.vco/spec/vco/tt
	$(PYTHON) benches/loop_plot.py build/signoff/rafin.sim.loop/spec/loop/tt
