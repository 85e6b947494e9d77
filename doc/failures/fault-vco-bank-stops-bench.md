# fault: a bank slip that stops the vco bench is not a caught fault

- Seen: in CI run CI14 (3fd0944, 2026-12-21 08:28-10:13 UTC) the fault circuit_vco_bank_bit3 (bit 3's MIM capacitors of the VCO bank drawn 25.28 um long for 15.28 um) failed signoff's fault check: "no item of spec:band_overlap went from pass to fail", the row an error because 3 of 5 runs gave no value. Its band_overlap read -64.9 % (tt) and -67.1 % (ss_cold), but at ss the vco bench stopped on band 0's swing moving 3.28 % in its read window, and at ff and ff_hot on 3.5875 GHz falling in the gap between bands 7 and 8. The whole run ended SIGNOFF FAIL for that alone (the rest OPEN, as the pending list says).
- Cause: a bench that stops gives no figure; the fault check counts a row's item that passes without the fault and fails with it, and a row with runs that gave no value is an error, not a fail. The slip was checked by running the bench on a patched copy and reading the two corners that gave figures, not by the fault check's own rule.
- Fix: the fault is now a slip that leaves every corner measured: bit 0's MIM capacitors drawn 2.11 um long for 4.11 um (tests/faults/circuit_vco_bank_bit0.patch). The vco bench on a patched copy read band_overlap 25.6 % at ss against at least 30 % and 42.4, 55.2, 30.7, 44.4 % at tt, ff, ss_cold and ff_hot, every corner with a figure (2026-12-21 10:13-10:16 UTC, schematic).
