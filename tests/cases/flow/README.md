# Known-answer reports of the logic's flow

Written by hand for tests/test_flow_reports.py (not output of a run): short
reports in the formats that OpenROAD (report_worst_slack, report_tns,
report_checks -format summary, report_design_area,
report_parasitic_annotation, check_setup), its detailed router's log, and
KLayout's DRC result database and the kit's LVS log use, with numbers
chosen so that each answer is known and unequal between the corners.

- timing_slow.txt, timing_fast.txt: flow/final_timing.tcl's output at the
  two corners (worst setup -5.1234 ns at slow, -2.5000 at fast; worst hold
  0.0871 ns at slow, 0.0312 at fast).
- route.log: a detailed router's log ending at 3 violations after 0.
- drc.lyrdb: a result database with 3 markers (2 of M1.b, 1 of V1.a, the
  latter with multiplicity 1), drc_clean.lyrdb: none.
- lvs_match.log, lvs_mismatch.log: the kit's LVS verdicts.
