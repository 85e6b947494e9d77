# dtc layout: the range row judged on the schematic while the loads had no layout

- Seen: the first whole run of signoff/rafin_dtc.toml (2026-12-21
  07:20-07:34 UTC, 834 s) passed drc, lvs, pex and the layout fault, and
  the dtc bench read a range of 323.05-771.93 ps over the five corners on
  the extracted DTC, but spec failed: "dtc_range: rafin_saff, rafin_pfd
  has no layout yet; met on the schematic" (SIGNOFF FAIL).
- Cause: the configuration listed the bench's loads, rafin_saff and
  rafin_pfd, as cells with no layout (`layout = ""`) and the bench named
  all three in its `cell`; in a configuration of kind analog a row whose
  bench holds a listed cell without a layout is judged on the schematic.
- Fix: the configuration lists rafin_dtc alone; the loads' schematics
  come in through `[spice] include` (the header of every run), and the
  bench's `cell` is rafin_dtc. The circuit that the bench simulates is
  the same.
