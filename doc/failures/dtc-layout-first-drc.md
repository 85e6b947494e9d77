# dtc layout: the first drawing failed twelve DRC rules

- Seen: the first GDS of layout/rafin_dtc.py matched its schematic in LVS
  at once (56 devices after parallel fingers are merged, 12 ports), but the
  kit's DRC found 12 rules broken (`signoff run signoff/rafin_dtc.toml
  --only drc,lvs`, 2026-12-21 07:07 UTC): NW.e (2), Cnt.c (3), Cnt.g2 (2),
  Cnt.g (38), Cnt.d (16), M2.d (12), TM1.a (9), MIM.f (1), and the 5 nm
  grid of MIM (26), Metal5 (2), TopMetal1 (24) and Vmim (656).
- Causes and fixes (the second drawing, 07:08-07:09 UTC, no violation):
  - NW.e, Cnt.c, Cnt.g2: the tie strips under the rails ran to 0.2 um of
    the NWell's and the rails' ends, and their first contact sat 0.02 um
    inside the Activ: the strips now start 0.5 um in and the contacts
    0.25 um past the strip's end.
  - Cnt.g, Cnt.d: a contact on an end gate (0.16 um on a 0.13 um gate)
    stood out of the poly bar, which ended at the gates' edges: the bars
    now run 0.12 um past the end gates.
  - M2.d: the vss via stacks' lone Metal2 pads were 0.29 um square (0.084
    um^2 against 0.144): 0.39 um now.
  - TM1.a: the PCell draws the top plate of a small MIM narrower than
    1.64 um (1.26 um for the 1.145 um MIM), and the 1.64 um strap joined it
    in a T: the strap now covers the whole top plate of such a cap.
  - MIM.f: the schematic's least MIM, 1.140 um square, is 1.2996 um^2
    against the kit's least MIM area of 1.30 um^2; the MIMs' sides were
    not on the 5 nm grid either (1.633, 2.332, ... um), and a PCell placed
    off the grid put its Vmim off it: the sides are now 1.145, 1.635, 2.330,
    3.320, 4.715, 6.690, 9.485, 13.435 um in the schematic and the layout,
    and every shape and PCell origin is put on the 5 nm grid. The
    schematic's dtc bench read the same delay of code 0 (230.2408 ps) and
    a range 0.04 ps longer (581.6668 against 581.6262 ps; `signoff sim
    signoff/rafin.toml dtc --corner tt --samples 0`, 07:09-07:10 UTC
    against 07:05-07:06 UTC).
- Also seen: `klayout -zz` exits 0 when a script calls sys.exit with a
  message, so the script's check for a missing kit (no SG13_dev PCells)
  went unnoticed; it now prints the message and exits with 1, and a unit
  test (tests/test_dtc_layout.py) holds it to that.
