"""cocotb tests of Rafin's logic (rtl/rafin_core) in Icarus, its loops closed
around the plant of rafin/plant.py (a model of the analog loop, stepped per
edge), with each corner's measured tuning curves (tests/cases/
vco_tuning_<corner>.csv, the vco bench's schematic runs).

The runner is benches/logic_tb_cocotb.py (the logic bench) and, for the
model bench's calls, rafin/logic_run.py; both build rafin_core with Icarus
and run this module. Each test writes what it measured into the JSON file
named by $RAFIN_RESULT (a dict, one key per test) for the runner to print.

How a run goes (Driver): the plant gives the next event (reference edge,
divider edge, feedback edge); the driver waits on the simulator's clock to
that time (1 ps resolution; the plant keeps its own times exact) and drives
clk_ref, clk_div and sign. At each divider rising edge it reads p and dtc
(set at the tick before) into the plant; 4 ns after each reference rising
edge (its falling edge) it reads band, icp, hold and bias_en into the plant
and the flags into its trace, and puts a queued register write on the port
for the next rising edge.
"""

from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin.plant import Plant, PlantParams  # noqa: E402

# The corners whose measured curves are in tests/cases (made by
# tests/cases/make_vco_tuning.py from a vco bench run at all five).
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
# The DTC's LSB and code-0 delay at tt, ss and ff: the dtc bench's figures
# (schematic) of the README's CI run; the temperature corners take their
# process corner's. They set the LMS's optimum, Tvco / LSB.
DTC = {"tt": (2.28e-12, 229e-12), "ss": (3.36e-12, 336e-12), "ff": (1.49e-12, 161e-12)}
DTC["ss_cold"], DTC["ff_hot"] = DTC["ss"], DTC["ff"]
FREF = 125e6
FRAC_28P7 = 734003

# register addresses (rtl/rafin_regs.sv)
CTRL, FREQ, ICP_LO, ICP_HI, LMS, GAIN_PRE, PRESET, SEQ0, SEQ1, LOCK, STATUS, GAIN, TRIM, RANGE = range(14)
OUTPUTS = ["cfg_rdata", "band", "icp", "p", "dtc", "hold", "bias_en", "lock", "lol", "band_fail", "saff_trim",
           "saff_sa", "saff_sax", "saff_sb", "dtc_r"]
# RANGE's fields (rtl/rafin_regs.sv): the range preset [3:0], hold [4]. The
# LMS's tests run with the range held at the plant's reference range (0 for
# corner_params' plants, the reset range): the DTC as the dtc bench
# measured it (test_range_cal lets the logic pick it)
RANGE_HOLD = 1 << 4
RANGE_HELD = "held"  # lms_run: RANGE_HOLD | the plant's dtc_range_ref
# TRIM's fields (rtl/rafin_regs.sv): preset [5:0], hold [6], load [7], the
# count's shifts [10:8] (acquisition gear) and [14:12] (tracking gear); the
# reset values (preset 32, shifts 2 and 5)
TRIM_HOLD = (5 << 12) | (2 << 8) | (1 << 6) | 32
# The flop's trim step (s a code): the saff bench's trim_step_ps at tt
# (0.5372 ps, the fit over seven codes; signoff sim signoff/rafin.toml saff
# --corner tt, 2026-12-21 06:39-06:49 UTC, schematic; see rafin_saff's header)
SAFF_TRIM_STEP = 0.537e-12


def corner_params(corner, fref=FREF):
    """The plant at a corner: its tuning curves and the capacitance into vctrl
    (the file's cvctrl_ff line, added to C3), the DTC's LSB; the rest as built.
    The DTC's LSB and offset are the dtc bench's, measured on the DTC with one
    fixed drive, before its range legs: the plant takes them as range 0's
    (dtc_range_ref 0), the least drive, and scales the LSB by 10 / (10 + r)
    at range r (rafin.plant). Why 0: at N = 28.7 they give 122.3 (tt), 83.0
    (ss) and 187.1 (ff) codes a VCO period there, and the range design asks
    r = 0's drive to be about the slowest that ff allows (near 170-190 codes
    there) and ss to need about 2.4 times it; the range's dtc bench figures
    replace this when they are measured."""
    lsb, d0 = DTC[corner]
    path = ROOT / "tests" / "cases" / f"vco_tuning_{corner}.csv"
    found = re.search(r"^# cvctrl_ff = ([-+0-9.eE]+)", path.read_text(), re.M) if path.is_file() else None
    if not found:
        raise AssertionError(f"{path}: no tuning curves with a cvctrl_ff line")
    return PlantParams.from_tuning_csv(path, fref=fref, dtc_lsb_s=lsb, dtc_offset_s=d0,
                                       c_varactor=float(found.group(1)) * 1e-15, corner=corner)


def plant_params(corner="tt", fref=FREF):
    """$RAFIN_PLANT (a PlantParams JSON from rafin/logic_run.py) if set, else the corner's."""
    path = os.environ.get("RAFIN_PLANT")
    return PlantParams.from_json(path) if path else corner_params(corner, fref)


def record(key, value):
    """Adds one test's figures to the $RAFIN_RESULT file."""
    path = os.environ.get("RAFIN_RESULT")
    if not path:
        return
    path = Path(path)
    data = json.loads(path.read_text()) if path.exists() else {}
    data[key] = value
    path.write_text(json.dumps(data, indent=1))


def unknown_bits(dut):
    """Number of x or z bits on every output of rafin_core."""
    n = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        n += sum(text.lower().count(c) for c in "xz")
    return n


def freq_word(n):
    whole = int(n)
    return (whole << 20) | round((n - whole) * 2**20)


class Driver:
    """rafin_core and the plant, one event at a time (see the module's text)."""

    def __init__(self, dut, params: PlantParams, vctrl0=None, t_ref0=8e-9):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, band=8, icp=7, vctrl0=vctrl0, t_ref0=t_ref0, hold=1, bias_en=0, p_code=12)
        self.t0_ps = 0
        self.writes = []  # queued register writes (addr, data)
        self.writing = False
        self.trace = []  # per reference cycle: (t, lock, lol, band_fail, hold, band)
        self.div_edges = []
        self.keep_edges = False
        self.hook = None  # called at each reference falling edge with the driver
        self.preset_vctrl = None  # filter voltage set when hold first falls (preset starts)

    async def reset(self, t_ns=20):
        """rst_n low with every input driven and the clocks stopped; returns the
        count of unknown output bits in reset."""
        d = self.dut
        for name, value in (("clk_ref", 0), ("clk_div", 0), ("sign", 0), ("rst_n", 0), ("cfg_we", 0),
                            ("cfg_addr", 0), ("cfg_wdata", 0)):
            getattr(d, name).value = value
        await Timer(t_ns, unit="ns")
        unknown = unknown_bits(d)
        self.take_outputs(0.0)
        d.rst_n.value = 1
        self.t0_ps = int(get_sim_time("ps"))
        return unknown

    def take_outputs(self, t):
        d = self.dut
        hold = int(d.hold.value)
        if self.preset_vctrl is not None and self.plant.hold and not hold:
            # the loop closes from its preset filter voltages (as the transistor
            # loop starts from them): the plant's capacitors take that voltage
            self.plant.advance(max(t, self.plant.t))
            self.plant.x = [self.preset_vctrl] * 3
            self.preset_vctrl = None
        self.plant.set_controls(t, band=int(d.band.value), icp=int(d.icp.value), hold=hold,
                                bias_en=int(d.bias_en.value))

    def write(self, addr, data):
        self.writes.append((addr, data))

    @property
    def t(self):
        return self.plant.t

    async def run(self, cycles, stop=None):
        """Runs until `cycles` more reference edges have passed, or stop(self) is true
        at a reference falling edge."""
        d = self.dut
        plant = self.plant
        end = plant.k_ref + cycles
        now_ps = int(get_sim_time("ps"))
        while plant.k_ref < end or plant.ref_fall is not None:
            t, kind = plant.next_event()
            if kind == "fb_rise":
                # the feedback edge is the plant's own: the logic sees it only
                # through the flop's q at the next reference edge, so the
                # simulator's clock need not stop there
                plant.fire(kind, t)
                continue
            target = self.t0_ps + round(t * 1e12)
            if target > now_ps:
                await Timer(target - now_ps, unit="ps")
                now_ps = target
            if kind == "ref_rise":
                # the flop's trim code, set by the logic at its last tick
                plant.saff_code = int(d.saff_trim.value)
                q = plant.fire(kind, t)
                d.clk_ref.value = 1
                d.sign.value = q
            elif kind == "ref_fall":
                plant.fire(kind, t)
                d.clk_ref.value = 0
                self.take_outputs(t)
                self.trace.append((t, int(d.lock.value), int(d.lol.value), int(d.band_fail.value),
                                   plant.hold, plant.band))
                if self.writing:
                    d.cfg_we.value = 0
                    self.writing = False
                # (the register block leaves reset 2 reference edges after rst_n)
                if self.writes and plant.k_ref >= 3:
                    addr, data = self.writes.pop(0)
                    d.cfg_addr.value = addr
                    d.cfg_wdata.value = data
                    d.cfg_we.value = 1
                    self.writing = True
                if self.hook:
                    self.hook(self)
                if stop is not None and stop(self):
                    break
            elif kind == "div_rise":
                plant.fire(kind, t)
                d.clk_div.value = 1
                plant.set_divider(int(d.p.value), int(d.dtc.value), int(d.dtc_r.value))
                if self.keep_edges:
                    self.div_edges.append((t, int(d.p.value), int(d.dtc.value)))
            elif kind == "div_fall":
                plant.fire(kind, t)
                d.clk_div.value = 0
            else:
                plant.fire(kind, t)

    async def read(self, addr):
        """A register read through the port (between edges: cfg_rdata is combinational)."""
        self.dut.cfg_addr.value = addr
        await Timer(1, unit="ps")
        return int(self.dut.cfg_rdata.value)

    def lock_time(self):
        """Time (s, from the release of reset) of the first reference cycle with lock = 1."""
        for t, lock, *_ in self.trace:
            if lock:
                return t
        return None

    def f_vco_now(self):
        return self.plant.f_vco(self.plant.vctrl)

    async def mean_frequency(self, cycles=200):
        """Runs `cycles` reference cycles more and returns the VCO's mean
        frequency over them from the divider's edges: the VCO ran 16 + p_i
        cycles between edge i and edge i + 1."""
        self.div_edges = []
        self.keep_edges = True
        await self.run(cycles)
        self.keep_edges = False
        edges = self.div_edges
        if len(edges) < 10:
            raise AssertionError(f"only {len(edges)} divider edges in {cycles} reference cycles")
        vco_cycles = sum(16 + p for _, p, _ in edges[:-1])
        return vco_cycles / (edges[-1][0] - edges[0][0])


def expected_band(params, n):
    """The band that the search should find: the highest whose frequency at
    vmid is at most N fref (and the next one above it), from the curves."""
    target = n * params.fref
    f_mid = [params.f_vco(b, params.vmid) for b in range(16)]
    below = [b for b in range(16) if f_mid[b] <= target]
    return (max(below) if below else 0), f_mid


async def lock_run(dut, params, n=28.7, max_cycles=2500, after=200):
    """Reset, the whole sequence with the reset values, until lock and `after`
    more cycles; returns the driver."""
    drv = Driver(dut, params)
    await drv.reset()
    if abs(n - 28.7) > 1e-9:
        drv.write(FREQ, freq_word(n))
        drv.write(CTRL, 1)
    await drv.run(max_cycles, stop=lambda s: s.trace and s.trace[-1][1] == 1)
    if drv.lock_time() is not None:
        await drv.run(after)
    return drv


# ====================================================================== tests
@cocotb.test()
async def test_reset(dut):
    """No output of rafin_core is x or z in reset (inputs driven, clocks
    stopped), after 20 reference cycles in reset with the plant's clocks
    running, or 50 cycles after the release. Records the count of unknown
    bits (reset_unknowns)."""
    drv = Driver(dut, corner_params("tt"))
    before = unknown_bits(dut)
    n_reset = await drv.reset()
    # clocks in reset: hold rst_n low again while the plant runs
    dut.rst_n.value = 0
    await drv.run(20)
    n_clocked = unknown_bits(dut)
    dut.rst_n.value = 1
    await drv.run(50)
    n_after = unknown_bits(dut)
    total = n_reset + n_clocked + n_after
    record("reset", {"unknowns": total, "before_reset": before})
    assert before > 0, "the x check saw no x before reset: it would see none after either"
    assert total == 0, f"unknown output bits: {n_reset} in reset, {n_clocked} clocked in reset, {n_after} after"


@cocotb.test()
async def test_band_search(dut):
    """At each corner of CORNERS (its tuning curves) the band search by counting ends on
    the band whose frequency at vmid is just at or below 28.7 x 125 MHz (or
    the one above it, when the target lies within one count of that band's
    frequency), with hold = 1 throughout the search and band_fail = 0."""
    misses = []
    out = {}
    for corner in CORNERS:
        params = corner_params(corner)
        want, f_mid = expected_band(params, 28.7)
        drv = Driver(dut, params)
        await drv.reset()
        await drv.run(1700, stop=lambda s: s.plant.hold == 0 and s.plant.bias_en == 1 or s.trace[-1][3] == 1)
        band = drv.plant.band
        fail = drv.trace[-1][3]
        count_res = 28.7 * FREF / 256
        ok_bands = {want}
        if want + 1 < 16 and f_mid[want + 1] - 28.7 * FREF < count_res:
            ok_bands.add(want + 1)
        if 28.7 * FREF - f_mid[want] < count_res and want > 0:
            ok_bands.add(want - 1)
        out[corner] = {"band": band, "expected": want, "t_us": drv.t * 1e6}
        dut._log.info(f"{corner}: search ended on band {band} (expected {sorted(ok_bands)}) at {drv.t * 1e6:.2f} us")
        if band not in ok_bands or fail:
            misses.append(f"{corner}: band {band}, expected {sorted(ok_bands)}, band_fail {fail}")
    record("band_search", out)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_lock(dut):
    """At each corner of CORNERS, from reset through bias, band search, loop close, DTC on
    and LMS on, the lock flag sets within 15 us of reset, the VCO runs at
    28.7 x 125 MHz within 10 ppm (the mean over 200 reference cycles from the
    divider's edges), and lock holds for the 400 cycles after it with lol = 0."""
    misses = []
    out = {}
    for corner in CORNERS:
        drv = await lock_run(dut, corner_params(corner))
        t_lock = drv.lock_time()
        f = await drv.mean_frequency(200) if t_lock is not None else drv.f_vco_now()
        ppm = (f / (28.7 * FREF) - 1) * 1e6
        tail = drv.trace[-400:]
        held = all(r[1] == 1 for r in tail) and all(r[2] == 0 for r in tail)
        out[corner] = {"lock_time_us": None if t_lock is None else t_lock * 1e6, "ppm": ppm, "band": drv.plant.band,
                       "vctrl": drv.plant.vctrl, "held": held}
        dut._log.info(f"{corner}: lock at {out[corner]['lock_time_us']} us, {ppm:.3f} ppm, band {drv.plant.band}, "
                      f"vctrl {drv.plant.vctrl:.3f} V")
        if t_lock is None or t_lock > 15e-6 or abs(ppm) > 10 or not held:
            misses.append(f"{corner}: lock {t_lock}, {ppm:.2f} ppm, held {held}")
    record("lock", out)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_loss_of_lock(dut):
    """After lock (tt), a 3 ns step of the reference's phase makes the lock
    detector clear lock and set lol; the loop pulls the phase back and lock
    sets again (re-acquisition) within 10 us, lol staying set until it is
    cleared through CTRL, which clears it."""
    drv = await lock_run(dut, corner_params("tt"))
    assert drv.lock_time() is not None, "no lock before the phase step"
    k0 = len(drv.trace)
    drv.plant.t_ref_offset += 3e-9
    await drv.run(1250, stop=lambda s: len(s.trace) > k0 + 5 and s.trace[-1][2] == 1 and s.trace[-1][1] == 1)
    rows = drv.trace[k0:]
    lost = next((i for i, r in enumerate(rows) if r[1] == 0), None)
    relock = next((i for i, r in enumerate(rows) if lost is not None and i > lost and r[1] == 1), None)
    lol_set = any(r[2] for r in rows)
    drv.write(CTRL, 1 << 6)
    await drv.run(4)
    cleared = drv.trace[-1][2] == 0 and drv.trace[-1][1] == 1
    record("loss_of_lock", {"lost_after_cycles": lost, "relock_after_cycles": relock, "lol": lol_set,
                            "cleared": cleared})
    assert lost is not None and lost < 20, f"lock not cleared after the phase step ({lost})"
    assert lol_set, "lol not set"
    assert relock is not None, "no re-acquisition within 10 us"
    assert cleared, "lol_clear did not clear lol (or lock fell)"


async def lms_run(dut, params, n=29.25, start_error=0.3, t_us=150.0, trace_every=125, trim_word=None,
                  range_word=RANGE_HELD, gain_codes=None):
    """Preset mode at N (the preset band: the one nearest N fref at vmid, the
    filter started at the control voltage that gives N fref in it), the DTC
    gain preset (1 + start_error) x its optimum Tvco / LSB, the LMS from the
    first cycles; runs t_us after the restart and returns the smoothed gain's
    trace (every trace_every reference cycles), the optimum and the time the
    LMS started (the sequencer in RUN, or in CAL for a near-integer
    channel). trim_word: written to TRIM before the restart (None: its reset
    value, the trim running). range_word: written to RANGE just after the
    restart (its hold reaches the LMS's domain some ticks later, long before
    the acquisition gear's end; written after the restart so that the start
    is the same cycle for cycle with or without it; its preset reaches the
    range while the LMS is still off, checked at the LMS's start), by
    default the range held at the plant's reference range dtc_range_ref;
    None leaves RANGE at its reset (range 0, the pick free).
    gain_codes: the gain preset in codes (None: (1 + start_error) x the
    optimum). A near-integer channel (rtl/rafin_core.sv's
    rafin_cal: the LMS first at the calibration word for 16384 updates, then
    the switch to the target word) runs on until t_us after the switch;
    drv.t_switch is the time of the switch (the first reference cycle with
    the LMS's tracking gear forced), None for a channel that is not NEAR."""
    target = n * params.fref
    band = min(range(16), key=lambda b: abs(params.f_vco(b, params.vmid) - target))
    row = params.f_band[band]
    v0 = float(np.interp(target, row, params.vctrl))
    lsb = (params.dtc_delay_s[-1] - params.dtc_delay_s[0]) / 255
    k_opt = 1.0 / target / lsb
    k0 = k_opt * (1 + start_error) if gain_codes is None else gain_codes
    drv = Driver(dut, params, vctrl0=v0)
    drv.preset_vctrl = v0
    await drv.reset()
    drv.write(FREQ, freq_word(n))
    drv.write(PRESET, (7 << 4) | band)
    drv.write(GAIN_PRE, round(k0 * 65536))
    drv.write(SEQ1, (0 << 16) | 128)  # LMS on at DTC on
    if trim_word is not None:
        drv.write(TRIM, trim_word)
    drv.write(CTRL, (1 << 1) | 1)  # preset mode, restart
    if range_word == RANGE_HELD:
        range_word = RANGE_HOLD | int(params.dtc_range_ref)
    if range_word is not None:
        drv.write(RANGE, range_word)
    trace = []
    t_lms = [None]

    drv.t_switch = None
    drv.t_pick = None  # the range's pick: the first reference cycle with its done
    drv.k_pick = None  # the LMS's gain while the pick holds it (Q8.16)

    def hook(s):
        if int(s.dut.rng_busy.value) == 1:
            s.k_pick = int(s.dut.gain.value)
        if s.t_pick is None and int(s.dut.rng_done.value) == 1:
            s.t_pick = s.t
        if t_lms[0] is None and (int(s.dut.u_seq.running.value) == 1 or int(s.dut.u_seq.cal_req.value) == 1):
            t_lms[0] = s.t
            s.range_at_lms = int(s.dut.dtc_r.value)
        if s.t_switch is None and t_lms[0] is not None and int(s.dut.cal_track.value) == 1:
            s.t_switch = s.t
        if len(s.trace) % trace_every == 0:
            trace.append((s.t, int(s.dut.u_lms.gain_dtc.value) / 65536.0))

    drv.hook = hook
    drv.range_at_lms = None
    await drv.run(20)
    if range_word is not None and drv.range_at_lms != (range_word & 15):
        raise AssertionError(f"the DTC's range at the LMS's start is {drv.range_at_lms}, not the preset {range_word & 15}")
    cycles = int(round(t_us * 1e-6 * params.fref))
    await drv.run(cycles)
    if int(dut.cal_near.value) == 1:
        # the calibration, then t_us at the target word
        limit = int(round((300e-6 + t_us * 1e-6) * params.fref))
        await drv.run(limit, stop=lambda s: s.t_switch is not None and s.t >= s.t_switch + t_us * 1e-6)
        if drv.t_switch is None:
            raise AssertionError("a near-integer channel never switched to its target word")
    if trace:  # the last point, at the run's end
        trace.append((drv.t, int(dut.u_lms.gain_dtc.value) / 65536.0))
    return drv, trace, k_opt, t_lms[0]


def lms_figures(trace, k_opt, t_start, t_us):
    """The gain t_us after the LMS started, its final value (the mean of the
    trace's last quarter, the tracking gear's dither averaged), the error of
    the first against the second (error_pct_vs_final) and of the final value
    against the optimum Tvco / LSB (error_pct_vs_opt)."""
    if not trace or t_start is None:
        raise AssertionError("the LMS never started, or no gain was traced")
    tail = trace[len(trace) * 3 // 4:]
    final = sum(g for _, g in tail) / len(tail)
    at = min(trace, key=lambda r: abs(r[0] - (t_start + t_us * 1e-6)))
    return {"gain_start": trace[0][1], "gain_at": at[1], "gain_final": final, "gain_opt": float(k_opt),
            "t_at_us": (at[0] - t_start) * 1e6,
            "error_pct_vs_final": 100 * abs(at[1] - final) / final,
            "error_pct_vs_opt": 100 * abs(final - k_opt) / k_opt}


@cocotb.test()
async def test_lms_plus30(dut):
    """At N = 29.25 (tt) from a DTC gain 30 % above its optimum Tvco / LSB, the
    LMS (acquisition gear, then tracking gear, through the IIR smoother)
    brings the DTC's gain within 1 % of the optimum, read 150 us after the
    LMS started and as the mean of the run's last quarter."""
    drv, trace, k_opt, t0 = await lms_run(dut, corner_params("tt"), start_error=0.3)
    fig = lms_figures(trace, k_opt, t0, 150.0)
    record("lms_plus30", fig)
    dut._log.info(f"lms +30 %: {fig}")
    assert fig["error_pct_vs_opt"] < 1.0 and abs(fig["gain_at"] / k_opt - 1) < 0.01, fig


@cocotb.test()
async def test_lms_minus30(dut):
    """As test_lms_plus30, from 30 % below the optimum."""
    drv, trace, k_opt, t0 = await lms_run(dut, corner_params("tt"), start_error=-0.3)
    fig = lms_figures(trace, k_opt, t0, 150.0)
    record("lms_minus30", fig)
    dut._log.info(f"lms -30 %: {fig}")
    assert fig["error_pct_vs_opt"] < 1.0 and abs(fig["gain_at"] / k_opt - 1) < 0.01, fig


async def trim_run(dut, offset_ps, hold=False, start_error=0.1, t_us=150.0, n=29.25):
    """lms_run at tt and N with the flop's untrimmed offset `offset_ps` (the
    saff bench's convention: flip point minus the loop's zero, so the plant's
    saff_offset_s is minus it) and its trim step SAFF_TRIM_STEP; hold: the
    trim held at 32 (TRIM[6]). Returns the figures of lms_figures with N, the
    trim's final code, its ideal code 32 + offset / step, and the residual
    effective offset (ps) at the final code."""
    params = corner_params("tt")
    params.saff_offset_s = -offset_ps * 1e-12
    params.saff_trim_step_s = SAFF_TRIM_STEP
    params.validate()
    drv, trace, k_opt, t0 = await lms_run(dut, params, n=n, start_error=start_error, t_us=t_us,
                                          trim_word=TRIM_HOLD if hold else None)
    if drv.t_switch is None:
        fig = lms_figures(trace, k_opt, t0, t_us)
    else:
        fig = switch_figures(drv, trace, k_opt, t0, t_us)
    code = int(dut.saff_trim.value)
    fig.update({"n": n, "offset_ps": offset_ps, "trim_code": code,
                "trim_ideal": 32 + offset_ps * 1e-12 / SAFF_TRIM_STEP,
                "residual_ps": offset_ps - (code - 32) * SAFF_TRIM_STEP * 1e12, "held": hold})
    return fig


def switch_figures(drv, trace, k_opt, t_lms, t_us):
    """lms_figures for a near-integer channel, read from the switch to the
    target word (drv.t_switch): the gain t_us after it (gain_at), the mean of
    the last quarter after it (gain_final) and their errors; with
    gain_start (at the LMS's start), gain_switch (the first point after the
    switch), t_switch_us (the calibration, from the LMS's start to the
    switch) and t_total_us (from the LMS's start to the reading); lock_end
    (lock at the run's end) and lol_any (lol set in any reference cycle of
    the run, the calibration's included)."""
    after = [r for r in trace if r[0] >= drv.t_switch]
    if len(after) < 8:
        raise AssertionError(f"only {len(after)} gain points after the switch")
    fig = lms_figures(after, k_opt, drv.t_switch, t_us)
    rows = [r for r in drv.trace if r[0] >= drv.t_switch]
    fig.update({"gain_start": trace[0][1], "gain_switch": after[0][1],
                "t_switch_us": (drv.t_switch - t_lms) * 1e6, "t_total_us": (drv.t_switch - t_lms) * 1e6 + fig["t_at_us"],
                "lock_end": rows[-1][1], "lol_any": int(any(r[2] for r in drv.trace))})
    return fig


@cocotb.test()
async def test_trim_offset(dut):
    """At N = 29.25 (tt), the flop's zero -6.4 ps and +4 ps from the loop's
    (-6.4 ps: the worst of the saff bench's 16 mismatch samples at tt, -6.43
    ps, sigma 3.55 ps, where the corners' offsets read -8.30 (ss_cold) to
    +1.82 ps (ff_hot); `signoff sim signoff/rafin.toml saff`, schematic,
    2026-12-21 06:39-07:11 UTC, samples 06:23-06:39; +4 ps one of the other
    sign) with the trim of SAFF_TRIM_STEP a
    code: from a DTC gain 10 % above its optimum, the background trim ends
    within 2 codes of 32 + offset / step (the residual offset within
    1.04 ps), the two runs' codes differ by (4 + 6.4) / 0.52 = 20 codes
    within 1.5, and the LMS ends within 1.5 % of its optimum (the mean of
    the run's last quarter, and 150 us after it started). The trim balances
    the sign at the edge error's median, the loop the pump's charge at its
    mean (methods, "The LMS as an event model"), so both runs' codes sit
    below their ideal with this LMS, by 0.7 and 1.7 codes (residuals +0.36
    and +0.88 ps; this bench, 2026-12-21 06:41-06:43 UTC, model): the
    difference of the two codes takes that common shift out. With the trim held at 32
    (TRIM[6]) the -6.4 ps flop leaves the LMS more than 1.5 % off: the dead
    zone that the trim removes (the test would pass a trim that does
    nothing only if that run converged too). With the residue's first
    difference as the LMS's regressor and the reset gears (field 15, mu = 2
    codes, for 8192 updates, then step 4) that dead zone is 2.50 % here and
    the trimmed runs end 0.92 % (-6.4 ps) and 0.02 % (+4 ps) off (this
    bench, 2026-12-21 07:54-07:56 UTC, model); with step 0 in acquisition
    they read 1.25 % and 0.02-0.03 % (06:39-06:41 UTC). So the bound is
    1.5 % both ways (2 % before the first-difference regressor).
    """
    out, misses = {}, []
    for offset in (-6.4, 4.0):
        fig = await trim_run(dut, offset)
        out[f"{offset:+.1f}ps"] = fig
        dut._log.info(f"trim, offset {offset:+.1f} ps: {fig}")
        if (abs(fig["trim_code"] - fig["trim_ideal"]) > 2.0 or fig["error_pct_vs_opt"] > 1.5
                or abs(fig["gain_at"] / fig["gain_opt"] - 1) > 0.015):
            misses.append(f"{offset:+.1f} ps: code {fig['trim_code']} (ideal {fig['trim_ideal']:.1f}), "
                          f"LMS {fig['error_pct_vs_opt']:.2f} % off")
    span = out["+4.0ps"]["trim_code"] - out["-6.4ps"]["trim_code"]
    if abs(span - 10.4e-12 / SAFF_TRIM_STEP) > 1.5:
        misses.append(f"the codes differ by {span} (expected {10.4e-12 / SAFF_TRIM_STEP:.1f} within 1.5)")
    held = await trim_run(dut, -6.4, hold=True)
    out["-6.4ps_held"] = held
    dut._log.info(f"trim held, offset -6.4 ps: {held}")
    if held["trim_code"] != 32 or held["error_pct_vs_opt"] <= 1.5:
        misses.append(f"held: code {held['trim_code']}, LMS {held['error_pct_vs_opt']:.2f} % off (expected > 1.5 %)")
    record("trim_offset", out)
    assert not misses, "; ".join(misses)


# N near an integer: FRAC round(0.9958 x 2^20) with NINT 28, whose residue's
# fundamental (0.0042 fref, 0.52 MHz) lies inside the loop's bandwidth
N_NEAR_INT = 28 + round(0.9958 * 2**20) / 2**20


@cocotb.test()
async def test_lms_near_integer(dut):
    """At N = 28.9958 (tt; FRAC round(0.9958 x 2^20) = 1044172, NINT 28),
    with the flop's -6.4 ps offset of test_trim_offset and its trim running
    (0.52 ps a code), from a DTC gain 30 % above and 30 % below its optimum
    Tvco / LSB (the plant's DTC is linear), the LMS at its reset gears and
    smoother brings the DTC's gain within 2 % of the optimum, read 150 us
    after the switch to the target word and as the mean of the last quarter
    after it (the criteria of test_lms_plus30 at 2 %). Near integer N the
    residue's slow ramp sits below the loop's bandwidth, where the loop's
    error is out of phase with the residue: the regressor's phase
    (rafin_lms: the residue's first difference) decides this case. The
    channel is NEAR under the calibration rule (its fraction is 4404 below
    2^20, within 2^14): the LMS runs first at the calibration channel 1/8
    below the integer 29 (the word 7/8 with NINT 28, N_cal = 28.875) for
    16384 updates, then the word becomes the target's and the gain is
    scaled by N_cal / N_t (rafin_core's rafin_cal), so the criteria read the
    time from that switch, 131 us after the LMS's start (before the rule
    they read it 150 us after the LMS's start)."""
    out, misses = {}, []
    for err in (0.3, -0.3):
        fig = await trim_run(dut, -6.4, start_error=err, n=N_NEAR_INT)
        key = f"{err:+.0%}".replace("%", "")
        out[key] = fig
        dut._log.info(f"lms near integer N, {err:+.0%}: {fig}")
        if fig["error_pct_vs_opt"] > 2.0 or abs(fig["gain_at"] / fig["gain_opt"] - 1) > 0.02:
            misses.append(f"{err:+.0%}: final {fig['error_pct_vs_opt']:.2f} % off, at 150 us "
                          f"{100 * (fig['gain_at'] / fig['gain_opt'] - 1):+.2f} %")
    record("lms_near_integer", out)
    assert not misses, "; ".join(misses)


# Channels a fractional offset of 75 kHz above and 20 kHz below 29 x fref:
# FRAC 629 = round(0.0006 x 2^20) with NINT 29 (75.0 kHz, a residue period
# of 13 us) and round(0.99984 x 2^20) = 1048408 with NINT 28 (20.0 kHz,
# 50 us); both NEAR (their fractions within 2^14 of an integer)
N_CAL_TESTS = (29 + round(0.0006 * 2**20) / 2**20, 28 + round(0.99984 * 2**20) / 2**20)


@cocotb.test()
async def test_lms_cal_near_integer(dut):
    """At N = 29.0006 and 28.99984 (tt; fractional offsets of +75 kHz and
    -20 kHz from 29 x 125 MHz, where the first-difference LMS learns only
    once a residue period, 13 and 50 us), with the flop's -6.4 ps offset of
    test_trim_offset and its trim running, from a DTC gain 30 % above and
    30 % below its optimum Tvco / LSB: the calibration channel (the LMS at
    N_cal = 28.875, 1/8 below the integer 29, for 16384 updates: the word
    7/8 with the integer 28, NINT - 1 for 29.0006 and NINT for 28.99984;
    then the target word and integer and the gain scaled by N_cal / N_t)
    leaves the DTC's gain within 2 % of the optimum 150 us after the switch
    to the target word, and as the mean of the last quarter after it; lock
    is set at the run's end and lol in no cycle of the run (the lock
    detector rests while the word steps). The figures give the switch's
    time from the LMS's start (t_switch_us, about 131 us) and the whole
    time to the reading (t_total_us)."""
    out, misses = {}, []
    for n in N_CAL_TESTS:
        for err in (0.3, -0.3):
            fig = await trim_run(dut, -6.4, start_error=err, n=n)
            key = f"{n:.5f}_{err:+.0%}".replace("%", "")
            out[key] = fig
            dut._log.info(f"lms with calibration, N = {n:.6f}, {err:+.0%}: {fig}")
            at = 100 * (fig["gain_at"] / fig["gain_opt"] - 1)
            if (fig["error_pct_vs_opt"] > 2.0 or abs(at) > 2.0 or not fig["lock_end"] or fig["lol_any"]
                    or "t_switch_us" not in fig):
                misses.append(f"N = {n:.6f}, {err:+.0%}: final {fig['error_pct_vs_opt']:.2f} % off, 150 us after "
                              f"the switch {at:+.2f} %, lock {fig.get('lock_end')}, lol {fig.get('lol_any')}")
    record("lms_cal_near_integer", out)
    assert not misses, "; ".join(misses)


# The reset gain preset, GAIN_RST (rtl/rafin_regs.sv): 122.2 codes, tt's at range 0
GAIN_RST_CODES = 8008499 / 65536
RANGE_T_US = 120.0


def range_figures(drv, trace, params, n, t_lms, t_us):
    """The range's pick and the LMS after it: the range code at the end, the
    gain the LMS held while the pick ran (k_pick, codes) and the rule's pick
    of it (rafin.dtc_range.range_pick_q16 from range 0), the pick's time from
    the LMS's start (pick_us), the optimum at the new range (gain_opt, Tvco /
    LSB(r)) and lms_figures' figures against it."""
    from rafin.dtc_range import range_pick_q16
    if drv.t_pick is None or drv.k_pick is None:
        raise AssertionError("the range's pick did not run")
    code = int(drv.dut.dtc_r.value)
    k_opt = 1.0 / (n * params.fref) / params.dtc_lsb(code)
    if drv.t_switch is None:
        fig = lms_figures(trace, k_opt, t_lms, t_us)
    else:
        fig = switch_figures(drv, trace, k_opt, t_lms, t_us)
    fig.update({"range": code, "k_pick": drv.k_pick / 65536, "rule_range": range_pick_q16(drv.k_pick, 0),
                "pick_us": (drv.t_pick - t_lms) * 1e6, "n": n, "lock_end": drv.trace[-1][1],
                "lol_any": int(any(r[2] for r in drv.trace))})
    return fig


@cocotb.test()
async def test_range_cal(dut):
    """The DTC's range calibration (rtl/rafin_core.sv's rafin_range) from the
    reset range 0 with its pick free (RANGE at its reset), the reset gain
    preset (122.2 codes, tt's optimum there) and the reset gears, preset
    mode at N = 28.7, at each corner of CORNERS (the plant's DTC: the dtc
    bench's LSB at range 0, 10 / (10 + r) of it at range r): the pick comes
    at the end of the acquisition gear (8192 updates, 65.5 us after the
    LMS's start, within 1 us), picks what rafin.dtc_range.range_pick_q16
    picks from the gain it held, and the LMS's gain, read RANGE_T_US after
    its start (some 46 us after the pick) and as the mean of the run's last
    quarter, lies within 170-195 codes a VCO period and within 1 % of the
    optimum at the new range, Tvco / LSB(r), lock set at the run's end and
    lol in no cycle of it (the range's step is no loss of lock). With the
    plant's LSBs the picks are 5 (tt), 12 (ss, ss_cold) and 0 (ff, ff_hot:
    187.1 codes at range 0 already). Then the near-integer channel N = 29.0006 (tt, the
    flop's trim running with no offset): the pick falls inside the
    calibration channel's CAL (the calibration word), and 150 us after the
    switch to the target word the gain is within 2 % of the optimum at the
    new range (the criteria of test_lms_cal_near_integer), lock set at the
    end and lol in no cycle."""
    out, misses = {}, []
    for corner in CORNERS:
        params = corner_params(corner)
        drv, trace, _, t0 = await lms_run(dut, params, n=28.7, t_us=RANGE_T_US, range_word=None,
                                          gain_codes=GAIN_RST_CODES)
        fig = range_figures(drv, trace, params, 28.7, t0, RANGE_T_US)
        out[corner] = fig
        dut._log.info(f"range, {corner}: {fig}")
        at = fig["gain_at"] / fig["gain_opt"] - 1
        if (fig["range"] != fig["rule_range"] or not 170 <= fig["gain_final"] <= 195 or not 170 <= fig["gain_at"] <= 195
                or fig["error_pct_vs_opt"] > 1.0 or abs(at) > 0.01 or abs(fig["pick_us"] - 65.5) > 1.0
                or not fig["lock_end"] or fig["lol_any"]):
            misses.append(f"{corner}: range {fig['range']} (rule {fig['rule_range']}), gain {fig['gain_final']:.2f} "
                          f"codes, {fig['error_pct_vs_opt']:.2f} % off, pick at {fig['pick_us']:.2f} us, "
                          f"lock {fig['lock_end']}, lol {fig['lol_any']}")
    params = corner_params("tt")
    params.saff_trim_step_s = SAFF_TRIM_STEP
    params.validate()
    n = N_CAL_TESTS[0]
    drv, trace, _, t0 = await lms_run(dut, params, n=n, t_us=150.0, range_word=None, gain_codes=GAIN_RST_CODES)
    fig = range_figures(drv, trace, params, n, t0, 150.0)
    out["near_tt"] = fig
    dut._log.info(f"range, near integer N = {n:.6f}: {fig}")
    at = fig["gain_at"] / fig["gain_opt"] - 1
    if (fig["range"] != fig["rule_range"] or fig["error_pct_vs_opt"] > 2.0 or abs(at) > 0.02 or not fig["lock_end"]
            or fig["lol_any"] or drv.t_pick >= drv.t_switch or not 170 <= fig["gain_final"] <= 195):
        misses.append(f"near {n:.6f}: range {fig['range']} (rule {fig['rule_range']}), {fig['error_pct_vs_opt']:.2f} % "
                      f"off, at {100 * at:+.2f} %, lock {fig['lock_end']}, lol {fig['lol_any']}")
    record("range_cal", out)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_integer_mode(dut):
    """Integer mode at N = 29 (tt): after lock, p = 13 at every divider edge,
    the DTC code is the mid code C0 = 128 on every edge (rafin_accum), and
    the VCO runs at 29 x 125 MHz within 1 ppm (the mean over 300 reference
    cycles, 16 us after lock)."""
    params = corner_params("tt")
    drv = Driver(dut, params)
    await drv.reset()
    drv.write(FREQ, 29 << 20)
    drv.write(CTRL, (1 << 2) | 1)  # integer mode, restart
    await drv.run(2500, stop=lambda s: s.trace and s.trace[-1][1] == 1)
    t_lock = drv.lock_time()
    await drv.run(2000)  # the loop's slow settling (its zero at 265 kHz) after lock
    f = await drv.mean_frequency(300)
    ps = {p for _, p, _ in drv.div_edges}
    codes = {c for _, _, c in drv.div_edges}
    ppm = (f / (29 * FREF) - 1) * 1e6
    record("integer_mode", {"lock_time_us": None if t_lock is None else t_lock * 1e6, "p": sorted(ps),
                            "dtc": sorted(codes), "ppm": ppm})
    assert t_lock is not None, "no lock in integer mode"
    assert ps == {13} and codes == {128}, (ps, codes)
    assert abs(ppm) < 1, ppm


@cocotb.test()
async def test_offplan(dut):
    """A reference outside the frequency plan, where no band reaches N fref
    (tt): 150 MHz (N = 28.7 asks 4.31 GHz, above band 15) and 100 MHz
    (2.87 GHz, below band 0) each end the band search in band_fail = 1, with
    hold = 1 kept (the loop never closed) and no lock."""
    out = {}
    for fref in (150e6, 100e6):
        params = corner_params("tt", fref=fref)
        drv = Driver(dut, params)
        await drv.reset()
        await drv.run(2000, stop=lambda s: s.trace[-1][3] == 1 and len(s.trace) > 1400)
        rows = drv.trace
        out[f"{fref / 1e6:.0f}MHz"] = {"band_fail": rows[-1][3], "band": rows[-1][5],
                                       "hold_all": all(r[4] == 1 for r in rows[2:]),
                                       "lock_any": any(r[1] for r in rows)}
    flagged = all(v["band_fail"] == 1 and v["hold_all"] and not v["lock_any"] for v in out.values())
    record("offplan", {"flagged": int(flagged), **out})
    assert flagged, out


# ================================================ jobs for rafin/logic_run.py
# (not part of the logic bench's list: the runner names them)
@cocotb.test(skip=os.environ.get("RAFIN_JOB") != "lock")
async def job_lock(dut):
    """rafin.logic_run.run_lock: the whole sequence from reset with $RAFIN_PLANT."""
    params = plant_params()
    drv = await lock_run(dut, params, max_cycles=int(40e-6 * params.fref))
    t_lock = drv.lock_time()
    phases = {}
    prev = None
    for t, lock, lol, fail, hold, band in drv.trace:
        if prev is not None and hold != prev:
            phases["hold_release_us"] = t * 1e6
        prev = hold
    f = await drv.mean_frequency(200) if t_lock is not None else drv.f_vco_now()
    record("job_lock", {"lock_time_us": None if t_lock is None else t_lock * 1e6, "band": drv.plant.band,
                        "band_fail": drv.trace[-1][3], "vctrl_v": drv.plant.vctrl,
                        "freq_error_ppm": (f / (28.7 * params.fref) - 1) * 1e6, **phases})


@cocotb.test(skip=os.environ.get("RAFIN_JOB") != "lms")
async def job_lms(dut):
    """rafin.logic_run.run_lms: the LMS from a preset error with $RAFIN_PLANT."""
    params = plant_params()
    n = float(os.environ.get("RAFIN_N", "29.25"))
    err = float(os.environ.get("RAFIN_START_ERROR", "0.3"))
    t_us = float(os.environ.get("RAFIN_T_US", "150"))
    # twice t_us: the second half gives the final value
    drv, trace, k_opt, t0 = await lms_run(dut, params, n=n, start_error=err, t_us=2 * t_us)
    if drv.t_switch is None:
        fig = lms_figures(trace, k_opt, t0, t_us)
    else:  # a near-integer channel: read from the switch to the target word
        fig = switch_figures(drv, trace, k_opt, t0, t_us)
    record("job_lms", {**fig, "lms_start_us": t0 * 1e6, "trace": trace})


@cocotb.test(skip=os.environ.get("RAFIN_JOB") != "icp")
async def job_icp(dut):
    """rafin.logic_run.read_icp_table: the pump table's reset values through the port."""
    drv = Driver(dut, corner_params("tt"))
    await drv.reset()
    await drv.run(4)
    lo = await drv.read(ICP_LO)
    hi = await drv.read(ICP_HI)
    word = (hi << 32) | lo
    record("job_icp", {"table": [(word >> (4 * b)) & 15 for b in range(16)]})
