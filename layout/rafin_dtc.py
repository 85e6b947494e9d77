"""rafin_dtc layout: the DTC of analog/rafin_dtc.spice drawn with the kit's
SG13_dev PCells (nmos, pmos, cmim) and this script's own straps, vias and
ties on the kit's layer numbers. Run from the project's root:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r layout/rafin_dtc.py [-rd gds=PATH] [-rd png=PATH]

It writes build/layout/rafin_dtc.gds (top cell rafin_dtc) and
doc/dtc_layout.png (default paths, relative to the working folder).

Floorplan (x to the right, y up; um). One row of columns, the chain first,
and above the chain the four range legs and their inverters:

  y 27.8 +--------------------+---------------------------------------------+
         | (empty)            |  cap band: MIM k of bit k centred over      |
  y 26.0 | range NWell        |  column k, all bottom plates on one Metal5  |
  y 25.1 | vdd rail (n+ tie)  |  sheet (vss) that starts at bit 0's column; |
         | range inverters:   |  each top plate (TopMetal1) goes down a     |
         |  r_k -> rb_k, PMOS |  1.64 um TopMetal1 strap to its via stack   |
         |  over NMOS, one    |                                             |
         |  finger each       |                                             |
  y 20.3 | vss rail (p+ tie)  |                                             |
         | switch gate straps |                                             |
         |  rb_k, one a leg   |                                             |
  y 18.1 | switches XMl{k}s   |                                             |
         | vdd bus (Metal2)   |                                             |
         | q_k segments (M2)  |                                             |
         | a-bus of the legs  |                                             |
  y 16.0 | drivers XMl{k}d    |                                             |
         | x1 gate strap      |                                             |
  y 13.4 +--vss rail (Metal1 over a p+ tie), via stacks up to the sheet ----+
         |  p-bus k (Metal2), one segment a column: the unit plates         |
         |  a-bus (Metal2), node a, one line from I2 over every switch      |
  y 10.9 |  switch row: bit k's NMOS (2^k fingers of 0.5 um), gates on a    |
         |  poly bar strapped by Metal1 (g_k)                               |
  y  9.2 |  vdd rail (Metal1 over an n+ tie in the NWell)                   |
         |  PMOS row: chain PMOS, then each bit's two gate-buffer PMOS      |
         |  gate lane: one poly bar and one Metal1 strap an inverter        |
         |  NMOS row: chain NMOS, then each bit's two gate-buffer NMOS      |
  y  0   |  vss rail (Metal1 over a p+ tie)                                |
         +------------------------------------------------------------------+
           chain I1 I2 I3 I4 | bit 0 | bit 1 | ... | bit 7 (x to 208 um)
           legs 0 1 2 3 over x 1.6-12.3 (leg k at 1.6, 3.0, 4.9, 7.9 um)

The range legs (first sizes of analog/rafin_dtc.spice): leg k is two PCells
of 2^k fingers of W_LEG, the driver (gate x1, drain a, source q_k) right
under the switch (gate rb_k, drain q_k, source vdd), finger over finger.
Between the two rows run three Metal2 lines: the legs' a-bus (the drivers'
drains), one q_k segment a leg, and the vdd bus (the switches' sources);
each q_k strip is one straight Metal1 strap from the driver's strip to the
switch's strip above it (2.1 um from the one's Activ to the other's), and a
leg's straps meet on its q_k segment. The two rows' facing
edges are fixed and the gate straps sit on the outer sides, so a finger of
0.4-1.2 um moves only the gate straps; I2's PMOS (W_I2P, two fingers of
1.2-2.2 um) fits the 3 um PMOS row. The legs' NWell has its own n+ tie at
its left end under the vdd riser (Metal2, from the main vdd rail up to the
range inverters' vdd rail); the vss rails are joined by the Metal2 strap at
the left end.

Why this way:
- The chain (I1..I4) sits at the left end and node a leaves I2 on one
  straight Metal2 line (the a-bus) that runs over the switches of every bit
  and nothing else, so node a (the timed, loaded node) carries no more wire
  than the switch row's length and no crossing; I3 takes node a right at
  I2's output, where the edge is what the schematic times.
- The range legs are node a's other drivers, so they sit right over I2:
  I2's spine goes on up from the a-bus (about 5 um) to the legs' a-bus,
  which is no longer than the four legs side by side (10.7 um). Their
  driver gates take x1 from I1's spine straight up (I1 also drives I2),
  left of I2's spine, so x1 and node a do not cross. The legs use the
  space over the chain that the cap band leaves free, so the block keeps
  its outline and the bits' columns do not move.
- In each leg the driver is next to node a and the switch next to vdd, as
  in the schematic: node a sees only the drivers' drains, and the switch
  (gate rb_k, static while the range holds) only ties the leg to vdd. The
  2^k fingers of a leg are identical and side by side under one gate strap
  each, as a bit's switch fingers are, finger over finger, so that every
  q_k strap is as long as the others. The legs sit in binary order, not
  interleaved or common-centroid: a leg adds to I2's pull-up, so its
  mismatch moves the delay of every code alike (the range, which the
  LMS's gain absorbs), not one code's step against another's. Each range
  inverter sits over its own leg and comes down on that leg's gate strap.
- Every unit is the same: a bit's switch is one PCell of 2^k identical
  0.5 um fingers, its gate buffer one PCell pair of 2^k identical fingers,
  its capacitor one square MIM of 2^k units' charge (the schematic's sizes).
  The fingers of a bit sit side by side in one row under one strap, so the
  2^k units of a bit see the same wiring. The bits sit in binary order
  beside each other, not interleaved: the mismatch that the rows judge
  (the INL with mismatch) is simulated on the schematic in the main
  configuration, and each MIM is one plate per bit, whose area mismatch
  does not depend on its place; a common-centroid spread of the MSB units
  (the 8-stage, spread-MSB delay line of "Digital Enhancement Techniques
  for Fractional-N Frequency Synthesizers", section 2.4.3) is left for a
  later layout.
- Each bit's column holds its first buffer inverter (gate d_k, the port),
  its output inverter (e_k to g_k) and its switch above them: g_k rises on
  a Metal2 spine at the column's right end to the switch's gate strap,
  and the column is as wide as its widest row, so bit k's switch, buffer
  and capacitor line up.
- Sources and drains leave each row on the side away from the gate lane:
  the drains on via pads to a Metal2 bus, the sources on under it to the
  rail, so no Metal1 strap crosses another and the gates are strapped by
  Metal1 over their whole length (a contact on every NMOS gate, and on
  every gate of the legs).
- The caps sit in a band of their own, not over the transistors, so the
  vss sheet lies over no signal wire (nor over the legs: it starts at bit
  0's column).

Rules the geometry leans on (the kit's rule names, IHP SG13G2 layout rules):
  Gat.c  poly past Activ 0.18: the poly bars start 0.18 past the rows' Activ
  Cnt.d  poly enclosure of Cont 0.07; Cnt.e Cont on poly to Activ 0.14
  M1.a/M1.b  Metal1 0.16 wide, 0.18 apart: straps 0.22 from the S/D strips,
         the legs' drain and source pads 0.31 apart between the rows
  V1.a/V1.b/V1.c  Via1 0.19, 0.22 apart, Metal1 around it (0.05 drawn)
  M2.a/M2.b  Metal2 0.2 wide, 0.21 apart (buses 0.3, at least 0.3 apart)
  V2.a, V3.a, V4.a  Via2-4 0.19 with 0.1 of metal around them
  TV1.a/TV1.c/TV1.d  TopVia1 0.42, Metal5 0.1 and TopMetal1 0.42 around it
  TM1.a/TM1.b  TopMetal1 1.64 wide, 1.64 apart: straps 1.64, caps apart
  MIM.c  Metal5 0.6 around the MIM: the vss sheet
  M5.b   Metal5 0.21 apart: each via-stack island 0.4 from the sheet
  NW.c/NW.d  NWell 0.31 around the PMOS and from the NMOS: 0.5 drawn
  NW.e/NW.f  NWell 0.24 around an n+ tie and from a p+ tie: the legs' well
         0.3 past its tie and at least 0.47 from the rails' p+ ties
  pSD.b  pSD 0.31 apart: one pSD over each row of legs (the PCells' own
         0.18 past Activ would leave 0.24 between legs 0.6 apart)
  pSD.c1 pSD 0.03 around a p+ tie's Activ
  LU.a   PMOS within 20 um of an n+ tie: the legs' tie at their left end
  LU.b   an NMOS within 20 um of a p+ tie: a tie under each vss rail
"""

import os
import sys

import klayout.db as db

GDS = globals().get("gds") or "build/layout/rafin_dtc.gds"
PNG = globals().get("png") or "doc/dtc_layout.png"

# ---- layers (the kit's GDS numbers) --------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL = {M1: (8, 25), M2: (10, 25)}

# ---- the schematic's devices (analog/rafin_dtc.spice) ---------------------
# The two widths that the schematic may still move: the range legs' finger
# (both series PMOS of every leg) and I2's PMOS (two fingers). The geometry
# holds any leg finger of 0.4-1.2 um and any I2 PMOS of 2.4-6.0 um (two
# fingers of at most 3 um, the PMOS row).
W_LEG = 1.04              # um, one finger of a range leg's switch or driver
W_I2P = 4.9               # um, I2's PMOS, ng = 2
W_LEG_RANGE, W_I2P_RANGE = (0.4, 1.2), (2.4, 6.0)
# chain inverters: (name, NMOS w, ng, PMOS w, ng)
CHAIN = [("I1", 2.0, 1, 4.0, 2), ("I2", 4.0, 2, W_I2P, 2), ("I3", 8.0, 4, 4.0, 2), ("I4", 1.0, 1, 6.0, 2)]
BITS = 8
LEGS = 4                  # range legs: leg k is 2^k fingers per device
FIRST_M = [1, 1, 1, 1, 2, 4, 8, 16]  # the gate buffer's first inverter, m
# The MIM sides (um, on the 5 nm grid; bit 0 at the kit's least area, MIM.f).
# Each bit's plate net carries a fixed wiring load whatever the bit's size
# (its via stack to TopMetal1, its strap and its share of the plate bus:
# about 1 fF to vss on p0..p3, against 2.1 fF of bit 0's MIM), so with MIMs
# of 2^k units the small bits came out heavier per unit (bit 0 2.59 ps, bit
# 7 2.00 ps a unit) and the extracted DTC stepped back at every carry into
# bits 5-7. The sides of bits 1-7 are grown so that each bit weighs 2^k
# times bit 7's unit on the extraction, in four rounds of the dtc bench's
# every-code deck at tt (see the failure note on the plates' fixed load),
# bit 7 then 25 nm longer for the step from code 127 to 128 at the range
# picked (analog/rafin_dtc.spice); the schematic takes the same sides.
CAP_SIDE = [1.145, 1.685, 2.510, 3.660, 5.280, 7.545, 10.765, 15.310]
W_SW, W_BN, W_BP, L = 1.0, 0.15, 0.3, 0.13

# ---- rows (y, um) --------------------------------------------------------
def inverter_rows(base, n_height, p_height):
    """The rows of a band of inverters from `base` up: vss rail (Metal1 over
    a p+ tie), NMOS drain bus (Metal2), NMOS row (Activ bottom fixed, room
    for fingers of n_height), the gate lane, PMOS row (Activ top fixed, room
    for p_height), PMOS drain bus, vdd rail (Metal1 over an n+ tie), NWell."""
    r = {"rail0": (base, base + 0.6), "nbus": (base + 1.0, base + 1.3), "n_bot": base + 1.8}
    n_top = r["n_bot"] + n_height
    p_bot = n_top + 1.0
    r["p_top"] = p_bot + p_height
    r["poly_bar"] = (n_top + 0.18, p_bot - 0.18)   # Gat.c
    r["m1_bar"] = (n_top + 0.22, p_bot - 0.22)     # M1.b 0.18 (0.22 drawn) from the S/D strips
    r["bar_y"] = (r["m1_bar"][0] + r["m1_bar"][1]) / 2
    r["pbus"] = (r["p_top"] + 0.7, r["p_top"] + 1.0)
    r["rail1"] = (r["p_top"] + 1.4, r["p_top"] + 2.0)
    r["nwell"] = (n_top + 0.5, r["rail1"][1] + 0.3)  # NW.c / NW.d 0.31 (0.5 drawn)
    return r


MAIN = inverter_rows(0.0, 2.0, 3.0)   # the chain and the gate buffers: fingers up to 2 / 3 um
RAIL0, NBUS, N_BOT, P_TOP = MAIN["rail0"], MAIN["nbus"], MAIN["n_bot"], MAIN["p_top"]
POLY_BAR, M1_BAR, BAR_Y = MAIN["poly_bar"], MAIN["m1_bar"], MAIN["bar_y"]
NWELL_Y, PBUS, RAIL1 = MAIN["nwell"], MAIN["pbus"], MAIN["rail1"]   # rail1 (9.2, 9.8): vdd
S_BOT = 10.9              # switch Activ bottom (0.8 from the NWell)
S_TOP = S_BOT + W_SW
S_POLY = (S_BOT - 0.64, S_BOT - 0.18)
S_M1 = (S_BOT - 0.60, S_BOT - 0.22)
S_BAR_Y = (S_M1[0] + S_M1[1]) / 2
ABUS = (S_TOP + 0.05, S_TOP + 0.35)   # node a, Metal2, its via pads right at the drains
PPBUS = (ABUS[1] + 0.5, ABUS[1] + 0.8)  # the bits' plates, Metal2 (0.5 from the a-bus)
RAIL2 = (13.4, 14.0)      # vss rail under the cap band
ISLAND = 0.31             # half side of a via stack's Metal5 island (TV1.c)
SHEET_BOT = (PPBUS[0] + PPBUS[1]) / 2 + ISLAND + 0.4   # M5.b (0.4 drawn)
MIM_BOT = SHEET_BOT + 0.6                             # MIM.c
# the range legs, above the chain: drivers (gate x1) below, switches (gate
# rb_k) above, the two rows' facing edges fixed so that q_k's straps stay
# 2.1 um whatever the finger's width; the gate bars move with it
LEG_D_TOP = RAIL2[1] + 0.18 + 0.46 + 0.18 + W_LEG_RANGE[1]   # room for a 1.2 um driver and its bar
LEG_ABUS = (LEG_D_TOP + 0.3, LEG_D_TOP + 0.6)    # node a, Metal2, the drivers' drains
LEG_QBUS = (LEG_D_TOP + 0.9, LEG_D_TOP + 1.2)    # q_k, Metal2, one segment a leg (M2.b)
LEG_VBUS = (LEG_D_TOP + 1.5, LEG_D_TOP + 1.8)    # vdd, Metal2, the switches' sources
LEG_S_BOT = LEG_D_TOP + 2.1                      # M1.b 0.18 (0.31) between the pads
LEG_RANGE_BASE = LEG_S_BOT + W_LEG_RANGE[1] + 0.6 + 0.4   # above a 1.2 um switch's gate strap
RANGE = inverter_rows(LEG_RANGE_BASE, 0.3, 0.3)  # the range inverters (0.15 / 0.3 um)
X_TIE = (0.75, 1.05)      # the legs' n+ tie and the vdd riser (Metal2), left of every leg
X0 = 1.6                  # first device

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rafin_dtc")
found = {"mos": 0, "cap": 0}


def grid(v):
    """On the kit's 5 nm drawing grid (the *_Offgrid rules)."""
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(ly.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def via(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    """Via1 with 0.05 of Metal1 and Metal2 around it (V1.c)."""
    via(V1, x, y)
    pad(M1, x, y, 0.145)
    pad(M2, x, y, 0.145)


def pcell(name, x, y, **params):
    """Places a SG13_dev PCell at (x, y) and returns its S/D strips, gates
    and Activ box in the top cell's coordinates."""
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        print(f"rafin_dtc.py: the kit's PCell {name} was not found: set KLAYOUT_PATH", file=sys.stderr)
        sys.exit(1)  # klayout exits 0 on sys.exit(text)
    x, y = grid(x), grid(y)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    shift = db.DTrans(x, y)

    def boxes(layer):
        seen = {}
        for it in cell.begin_shapes_rec(ly.layer(*layer)):
            b = it.shape().dbbox().transformed(it.dtrans()).transformed(shift)
            seen[(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))] = b
        return sorted(seen.values(), key=lambda b: (b.left, b.bottom))

    if name == "cmim":
        found["cap"] += 1
        return {"tm1": boxes(TM1)}
    strips = [b for b in boxes(M1)]
    gates = [b for b in boxes(GATPOLY)]
    activ = db.DBox()
    for b in boxes(ACTIV):
        activ += b
    found["mos"] += int(params["ng"])
    assert len(strips) == int(params["ng"]) + 1 and len(gates) == int(params["ng"]), (name, params)
    return {"strips": strips, "gates": gates, "activ": activ}


def mos(kind, x, w, ng, bottom=None, top_=None):
    """One PCell with its Activ bottom at `bottom` (NMOS) or top at `top_`."""
    w_f = w / ng
    height = max(w_f, 0.3)  # a finger under 0.3 um is drawn dogbone, 0.3 um of Activ at its contacts
    y = bottom if bottom is not None else top_ - height
    return pcell(kind, x, y, w=f"{w:.3f}u", l=f"{L}u", ng=ng, model=f"sg13_lv_{kind}")


def strap_gates(devs, poly_y, m1_y, x_from, contacts_on):
    """A poly bar over the gates' ends, poly from each gate to it, a contact
    on every gate of `contacts_on` (a device or a list) and a Metal1 strap
    from x_from."""
    gates = [g for d in devs for g in d["gates"]]
    lo, hi = min(g.left for g in gates), max(g.right for g in gates)
    box(GATPOLY, lo - 0.12, poly_y[0], hi + 0.12, poly_y[1])  # Cnt.d past the end gates' contacts
    for g in gates:  # poly from the PCell's gate end to the bar
        if g.top < poly_y[0]:
            box(GATPOLY, g.left, g.top - 0.01, g.right, poly_y[0] + 0.01)
        if g.bottom > poly_y[1]:
            box(GATPOLY, g.left, poly_y[1] - 0.01, g.right, g.bottom + 0.01)
    yc = (poly_y[0] + poly_y[1]) / 2
    for d in contacts_on if isinstance(contacts_on, list) else [contacts_on]:
        for g in d["gates"]:
            via(CONT, g.center().x, yc, 0.16)
    box(M1, x_from, m1_y[0], hi + 0.15, m1_y[1])
    return hi


def strips_out(dev, edge, bus, far, towards):
    """Drains (odd strips) to a via pad on `bus`, sources (even strips) on to
    `far` (a rail or another bus); `towards` is -1 down, +1 up from `edge`."""
    yb = (bus[0] + bus[1]) / 2
    for i, s in enumerate(dev["strips"]):
        end = yb if i % 2 else far
        box(M1, s.left, edge - 0.05 * towards, s.right, end)
        if i % 2:
            via1(s.center().x, yb)
    drains = [s.center().x for i, s in enumerate(dev["strips"]) if i % 2]
    sources = [s.center().x for i, s in enumerate(dev["strips"]) if not i % 2]
    return drains, sources


def inverter(x0, wn, ngn, wp, ngp, x_in, rows=MAIN):
    """An inverter in `rows`: NMOS and PMOS at x0, their gates on one strap
    from x_in, drains on the two buses, joined by a Metal2 spine at the
    right end. Returns the spine's x (its left edge)."""
    n = mos("nmos", x0, wn, ngn, bottom=rows["n_bot"])
    p = mos("pmos", x0, wp, ngp, top_=rows["p_top"])
    strap_gates([n, p], rows["poly_bar"], rows["m1_bar"], x_in, n)
    nbus, pbus = rows["nbus"], rows["pbus"]
    dn, _ = strips_out(n, rows["n_bot"] + 0.02, nbus, sum(rows["rail0"]) / 2, -1)
    dp, _ = strips_out(p, rows["p_top"] - 0.02, pbus, sum(rows["rail1"]) / 2, +1)
    right = max(n["activ"].right, p["activ"].right)
    xs = right + 0.45
    box(M2, min(dn) - 0.145, nbus[0], xs + 0.3, nbus[1])
    box(M2, min(dp) - 0.145, pbus[0], xs + 0.3, pbus[1])
    box(M2, xs, nbus[0], xs + 0.3, pbus[1])
    return xs


def rail(y, x1, x2, ptie):
    """A rail: Metal1 over a tie (p+ in pSD, or n+ in an NWell) with a
    contact every 0.5 um."""
    box(M1, x1, y[0], x2, y[1])
    yc = (y[0] + y[1]) / 2
    box(ACTIV, x1 + 0.5, yc - 0.15, x2 - 0.5, yc + 0.15)  # NW.e: 0.24 of NWell past an n+ tie
    if ptie:
        box(PSD, x1 + 0.47, yc - 0.18, x2 - 0.47, yc + 0.18)  # pSD.c1
    xx = x1 + 0.75  # Cnt.c, Cnt.g2: 0.07 of Activ and 0.09 of pSD past a contact
    while xx < x2 - 0.75:
        via(CONT, xx, yc, 0.16)
        xx += 0.5


def stack(x, y, top_layer):
    """Via2..Via4 at (x, y) from Metal2 up to Metal5 (pads 0.39: 0.1 around
    each via), and TopVia1 to TopMetal1 when top_layer is TM1."""
    for v, m in ((V2, M3), (V3, M4), (V4, M5)):
        via(v, x, y)
        pad(m, x, y, 0.195)
    pad(M2, x, y, 0.195)  # M2.d: 0.144 um^2 at least
    if top_layer == TM1:
        pad(M5, x, y, ISLAND)
        via(TV1, x, y, 0.42)


# ---- the chain -----------------------------------------------------------
x_in = X0 - 0.6
label(M1, "in", x_in + 0.1, BAR_Y)
spines = []
x = X0
for name, wn, ngn, wp, ngp in CHAIN:
    xs = inverter(x, wn, ngn, wp, ngp, x_in)
    if spines:
        via1(spines[-1] + 0.15, BAR_Y)  # the previous stage's output onto this gate strap
    spines.append(xs)
    x_in = xs - 0.05
    x = xs + 0.8
# node a is I2's spine: up to the a-bus and on to the legs' a-bus
xa = spines[1]
box(M2, xa, PBUS[1], xa + 0.3, LEG_ABUS[1])
label(M2, "out", spines[3] + 0.15, (NBUS[1] + PBUS[0]) / 2)
chain_end = spines[3] + 0.3

# ---- the range legs, above the chain -----------------------------------------
assert W_LEG_RANGE[0] <= W_LEG <= W_LEG_RANGE[1] and abs(W_LEG * 100 - round(W_LEG * 100)) < 1e-6, W_LEG
assert W_I2P_RANGE[0] <= W_I2P <= W_I2P_RANGE[1] and abs(W_I2P * 100 - round(W_I2P * 100)) < 1e-6, W_I2P
legs = []
x = X0
for k in range(LEGS):
    units = 2 ** k
    drv = mos("pmos", x, W_LEG * units, units, top_=LEG_D_TOP)   # a x1 q_k vdd
    sw = mos("pmos", x, W_LEG * units, units, bottom=LEG_S_BOT)  # q_k rb_k vdd vdd
    legs.append((drv, sw))
    x = max(drv["activ"].right, sw["activ"].right) + 0.6
legs_end = x - 0.6
for row in (0, 1):  # one pSD over each row of legs: the PCells' own 0.18 leave 0.24 between legs (pSD.b)
    act = [leg[row]["activ"] for leg in legs]
    box(PSD, act[0].left - 0.18, act[0].bottom - 0.3, act[-1].right + 0.18, act[0].top + 0.3)
d_bot = LEG_D_TOP - max(W_LEG, 0.3)
s_top = LEG_S_BOT + max(W_LEG, 0.3)
X1_POLY, X1_M1 = (d_bot - 0.64, d_bot - 0.18), (d_bot - 0.60, d_bot - 0.22)
SW_POLY, SW_M1 = (s_top + 0.18, s_top + 0.64), (s_top + 0.22, s_top + 0.60)
assert X1_M1[0] >= RAIL2[1] + 0.18 and SW_M1[1] <= RANGE["rail0"][0] - 0.18  # M1.b
# the drivers' gates: one poly bar and one Metal1 strap under all four legs, on x1
drivers = [d for d, _ in legs]
x1_from = drivers[0]["gates"][0].left - 0.1
x1_to = strap_gates(drivers, X1_POLY, X1_M1, x1_from, drivers) + 0.15
# x1 is I1's spine: up to the drivers' strap (left of I2's spine: no crossing)
xx1 = spines[0]
assert x1_from < xx1 and xx1 + 0.3 < x1_to and xx1 + 0.3 + 0.21 < xa
box(M2, xx1, PBUS[1], xx1 + 0.3, sum(X1_M1) / 2 + 0.145)
via1(xx1 + 0.15, sum(X1_M1) / 2)
# drains and sources: node a and vdd on two Metal2 buses between the rows;
# q_k one straight Metal1 strap from each driver strip to the switch strip
# above, the leg's straps joined by a Metal2 segment between the two buses
ya, yq, yv = sum(LEG_ABUS) / 2, sum(LEG_QBUS) / 2, sum(LEG_VBUS) / 2
pads_a, pads_v = [xa + 0.15], []
for drv, sw in legs:
    pads_q = []
    for i, (sd, ss) in enumerate(zip(drv["strips"], sw["strips"])):
        assert abs(sd.center().x - ss.center().x) < 1e-6, (sd, ss)
        if i % 2:
            box(M1, sd.left, sd.top - 0.05, sd.right, ya)
            via1(sd.center().x, ya)
            box(M1, ss.left, yv, ss.right, ss.bottom + 0.05)
            via1(ss.center().x, yv)
            pads_a.append(sd.center().x)
            pads_v.append(ss.center().x)
        else:
            box(M1, sd.left, sd.top - 0.05, sd.right, ss.bottom + 0.05)
            pads_q.append(sd.center().x)
    if len(pads_q) > 1:  # leg 0's one strap needs no segment
        for xq in pads_q:
            via1(xq, yq)
        box(M2, min(pads_q) - 0.145, LEG_QBUS[0], max(pads_q) + 0.145, LEG_QBUS[1])
box(M2, min(pads_a) - 0.145, LEG_ABUS[0], max(pads_a) + 0.145, LEG_ABUS[1])
box(M2, X_TIE[0], LEG_VBUS[0], max(pads_v) + 0.145, LEG_VBUS[1])
assert min(pads_a) - 0.145 > X_TIE[1] + 0.21  # M2.b: the a-bus clear of the vdd riser

# ---- the range inverters (r_k to rb_k), above the legs ---------------------
# inverter k's spine comes down onto leg k's switch strap; the straps of the
# four legs share one lane, each as long as its own leg
x_r = X_TIE[1] + 0.3 - 0.505   # its drain buses 0.3 (M2.b) right of the vdd riser
for k, (drv, sw) in enumerate(legs):
    strap_lo = sw["gates"][0].left - 0.1
    strap_hi = legs[k + 1][1]["gates"][0].left - 0.1 - 0.3 if k + 1 < LEGS else legs_end + 0.6
    x0 = max(x_r, strap_lo - 1.32)
    label(M1, f"r{k}", x0 - 0.6 + 0.1, RANGE["bar_y"])
    xs = inverter(x0, W_BN, 1, W_BP, 1, x0 - 0.6, RANGE)
    assert strap_lo <= xs and xs + 0.3 <= strap_hi, (k, xs, strap_lo, strap_hi)
    hi = strap_gates([sw], SW_POLY, SW_M1, strap_lo, sw)
    box(M1, strap_lo, SW_M1[0], max(hi + 0.15, xs + 0.3), SW_M1[1])
    box(M2, xs, sum(SW_M1) / 2 - 0.145, xs + 0.3, RANGE["nbus"][1])
    via1(xs + 0.15, sum(SW_M1) / 2)
    x_r = xs + 0.8
range_end = max(legs_end + 0.6, x_r)

# ---- the bits ------------------------------------------------------------
col = chain_end + 1.0
cap_centres = []
columns = []
for k in range(BITS):
    units = 2 ** k
    x_c0 = col
    d_in = x_c0
    label(M1, f"d{k}", d_in + 0.1, BAR_Y)
    xe = inverter(x_c0 + 0.6, W_BN * FIRST_M[k], FIRST_M[k], W_BP * FIRST_M[k], FIRST_M[k], d_in)
    xg = inverter(xe + 0.8, W_BN * units, units, W_BP * units, units, xe - 0.05)
    via1(xe + 0.15, BAR_Y)
    # the switch: drains to node a, sources to the plate bus
    sw = mos("nmos", x_c0 + 0.6, W_SW * units, units, bottom=S_BOT)
    strap_gates([sw], S_POLY, S_M1, sw["gates"][0].left - 0.1, sw)
    box(M1, sw["gates"][0].left - 0.1, S_M1[0], xg + 0.35, S_M1[1])
    box(M2, xg, PBUS[1], xg + 0.3, S_BAR_Y + 0.15)
    via1(xg + 0.15, S_BAR_Y)
    strips_out(sw, S_TOP - 0.02, ABUS, (PPBUS[0] + PPBUS[1]) / 2, +1)
    for i, s in enumerate(sw["strips"]):
        if not i % 2:
            via1(s.center().x, (PPBUS[0] + PPBUS[1]) / 2)
    col_end = max(xg + 0.3, sw["activ"].right + 0.3)
    width_needed = CAP_SIDE[k] + 0.12 + 1.64 + 0.4  # TM1.b between caps
    col_end = max(col_end, x_c0 + width_needed)
    box(M2, x_c0 + 0.3, PPBUS[0], col_end, PPBUS[1])
    columns.append((x_c0, col_end))
    col = col_end + 0.6

x_end = col + 0.4
box(M2, xa, ABUS[0], columns[-1][1], ABUS[1])  # the a-bus, from I2's spine over every switch

# ---- the caps: one MIM a bit over its column ------------------------------
for k, (x_c0, col_end) in enumerate(columns):
    xc = grid((x_c0 + col_end) / 2)
    side = CAP_SIDE[k]
    cap = pcell("cmim", xc - side / 2, MIM_BOT, w=f"{side:.3f}u", l=f"{side:.3f}u")
    plate = db.DBox()
    for b in cap["tm1"]:
        plate += b
    yp = (PPBUS[0] + PPBUS[1]) / 2
    stack(xc, yp, TM1)
    # the strap, 1.64 wide (TM1.a), and over a small cap's whole top plate
    # so that no part of the joined TopMetal1 is narrower than 1.64
    half = max(0.82, plate.width() / 2)
    top_y = plate.top if plate.width() < 1.64 + 1.0 else plate.bottom + 0.8
    top_y = max(top_y, plate.center().y + 0.82)
    box(TM1, xc - half, yp - 0.82, xc + half, top_y)
box(M5, columns[0][0], SHEET_BOT, columns[-1][1] + 0.3, MIM_BOT + max(CAP_SIDE) + 0.6)

# ---- rails, ties, wells --------------------------------------------------
for y, ptie in ((RAIL0, True), (RAIL1, False), (RAIL2, True)):
    rail(y, 0.0, x_end, ptie)
box(NWELL, 0.0, NWELL_Y[0], x_end, NWELL_Y[1])
# the range inverters' rails and well; the legs' well with its n+ tie
rail(RANGE["rail0"], 0.0, range_end, True)
rail(RANGE["rail1"], 0.0, range_end, False)
box(NWELL, 0.0, RANGE["nwell"][0], range_end, RANGE["nwell"][1])
box(NWELL, X_TIE[0] - 0.3, d_bot - 0.5, legs_end + 0.5, s_top + 0.5)  # NW.c, NW.e; NW.f from the ties
box(ACTIV, X_TIE[0], d_bot, X_TIE[1], s_top)
box(M1, X_TIE[0], d_bot, X_TIE[1], s_top)
yy = d_bot + 0.15
while yy < s_top - 0.15:
    via(CONT, sum(X_TIE) / 2, yy, 0.16)
    yy += 0.5
# vdd: the riser (Metal2) from the main vdd rail to the range inverters' rail,
# over the legs' tie, into the legs' vdd bus
box(M2, X_TIE[0], sum(RAIL1) / 2 - 0.145, X_TIE[1], sum(RANGE["rail1"]) / 2 + 0.145)
for yy in (sum(RAIL1) / 2, sum(RANGE["rail1"]) / 2, d_bot + 0.3, s_top - 0.3):
    via1(sum(X_TIE) / 2, yy)
# vss: the vss rails joined at the left end, the cap sheet on stacks
box(M2, 0.2, (RAIL0[0] + RAIL0[1]) / 2 - 0.145, 0.5, sum(RANGE["rail0"]) / 2 + 0.145)
via1(0.35, (RAIL0[0] + RAIL0[1]) / 2)
via1(0.35, (RAIL2[0] + RAIL2[1]) / 2)
via1(0.35, sum(RANGE["rail0"]) / 2)
y2 = (RAIL2[0] + RAIL2[1]) / 2
for xv in [c0 + 0.4 for c0, _ in columns]:
    via1(xv, y2)
    stack(xv, y2, M5)
label(M1, "vss", 0.1, (RAIL0[0] + RAIL0[1]) / 2)
label(M1, "vdd", 0.1, (RAIL1[0] + RAIL1[1]) / 2)

# ---- the drawing is what the header says ---------------------------------
expected_mos = sum(ngn + ngp for _, _, ngn, _, ngp in CHAIN) + sum(2 * FIRST_M[k] + 3 * 2 ** k for k in range(BITS)) \
    + sum(2 + 2 * 2 ** k for k in range(LEGS))  # a range inverter and a leg's two PMOS of 2^k fingers
assert found["mos"] == expected_mos == 887, found  # I3 in 4 + 2 fingers
assert found["cap"] == BITS
texts = {t.text_string for t in top.shapes(ly.layer(*LABEL[M1])).each() if t.is_text()} | \
        {t.text_string for t in top.shapes(ly.layer(*LABEL[M2])).each() if t.is_text()}
ports = {"in", "out", "vdd", "vss"} | {f"d{k}" for k in range(BITS)} | {f"r{k}" for k in range(LEGS)}
assert texts == ports, texts
bbox = top.dbbox()
print(f"rafin_dtc: {found['mos']} MOS fingers, {found['cap']} MIM, "
      f"{bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um^2")

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
ly.write(GDS)

if PNG and PNG != "none":
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, 1600, 300)
