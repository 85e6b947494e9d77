# The loop bench's gain log and edge errors, commit 15b9a0c, tt

Generated: written by the project's own loop bench (benches/loop_tb_lock.py),
not hand-made; kept here as a project-written test input.

Copied unchanged from the run folder of benches/loop_tb_lock.py at tt
(`signoff sim signoff/rafin.toml loop --corner tt,ss,ff`, commit 15b9a0c:
the LMS on the residue's first difference, the DTC code centred on C0 = 128;
2026-12-21 06:27-07:44 UTC, schematic): lms_gain.txt (rafin_core_cosim's
log, one line a divider tick: time in ps, gain Q8.16, LMS running, residue
in units of 2^-20) and loop_edges.csv (reference edge time, feedback -
reference, s). The preset gain was 134.609 codes, LMS_SHIFT 14 for 24
updates then LMS_SHIFT_FINE 2. tests/test_model_step.py checks
rafin.model.LmsRtl against the logic's gain in it.
