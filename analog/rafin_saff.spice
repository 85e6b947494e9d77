* rafin_saff: the loop's sign detector: a symmetric arbiter that tells
* whether the feedback edge (d) or the reference edge (clk) came first, and
* holds that decision for the whole reference cycle.
*
* Ports: clk d sa0 sa1 sa2 sa3 sa4 sax sb0 sb1 sb2 sb3 sb4 q qb vdd vss
*   clk    the 125 MHz reference, rail to rail
*   d      the feedback (rafin_dtc's out)
*   sa0..sa4, sax, sb0..sb4  the offset trim's 11 nets: static logic levels
*          from the logic's output flops (rafin_core's saff_sa, saff_sax,
*          saff_sb: rafin_trim decodes its 6-bit code and registers the
*          result); sa_k switches 2^k units on ya (the reference's side),
*          sax ya's extra unit, sb_k 2^k units on yb (the feedback's side);
*          a group loads its node when its net is low and is off when it is
*          high. Code 32, balanced, is every net high; each code above 32
*          moves the flop's zero earlier (the feedback must lead by more to
*          win) by one step, each code below later; see "Offset trim"
*   q, qb  q = 1 when the feedback's rising edge leads the reference's,
*          qb its complement; both settle 268-561 ps after the later of
*          the two edges at a 5 ps lead (clk-q over the corners: the saff
*          bench, schematic, 2026-12-21 06:39-07:11 UTC, table below),
*          later near a tie (1.48 ns at ss_cold within 0.016 ps of
*          it, below), and hold until the next decision, a reference cycle
*          later
*   vdd, vss supplies
*
* Why an arbiter and not a clocked sense amplifier. A flop clocked by the
* reference samples the level of d some setup time after the clock's edge,
* so its zero sits at that setup time, not at coincidence, and near it d
* moves while the stage regenerates (the StrongARM cut of this cell stalled
* there: see the SAFF failure notes). Here the two inputs are treated
* alike: each goes through an identical edge catcher, and a mutual-
* exclusion element (a cross-coupled NAND pair with a metastability
* filter, the classic Seitz arbiter) grants the one that rose first. The
* zero is then at coincidence by symmetry, less mismatch, the same place
* where the PFD (whose up and dn flops have the same structure) sees zero
* phase. The arbiter's inputs are held levels (set at the edge, cleared
* together by a reset), so they cannot swap while it decides; the reset
* waits for the decision, so a near-tie may take as long as it needs and
* is never cut short: the grant comes 0.24 ns after the later edge at a
* 5 ps lead and 0.71 ns at the bisection's nearest tie (within 0.016 ps,
* tt), 1.29 ns at ss_cold (the saff bench runs below), so the pair
* regenerates by e in some 50 ps at tt; the logic reads q at the
* divider's falling edge, 1.4 ns or more after the feedback edge, which
* a tie within 0.016 ps at ss_cold outlasts (q 1.48 ns after the later
* edge, below).
*
* Topology, one side per input (A on clk, B on d), then the shared part:
*   edge catcher (the PFD's dynamic flop, D tied high):
*     x = NOR(in, rst), dynamic while in is high: armed once the input is
*         low with no reset; a reset clears it until the input has gone
*         low again, so an edge is counted once
*     y = NAND(in, x), dynamic while in is low: falls on the rising edge
*         if armed; held high by a weak keeper while idle; pulled high by
*         the reset (x = 0)
*     u = INV(y): the request, high from the edge until the reset
*   arbiter: an = NAND(ua, bn), bn = NAND(ub, an): the first request to
*     rise pulls its node low and locks the other side out; equal requests
*     leave an = bn half-way until the pair regenerates
*   filter: ga = an low AND bn high, a PMOS from bn to ga gated by an (and
*     an NMOS to vss gated by an): it conducts only once an is below bn by
*     |Vtp|, so a half-way (metastable) pair gives neither grant
*   output latch: NOR pair la = NOR(ga, lb), lb = NOR(gb, la); gb (the
*     feedback won) sets la; q = INV(lb), qb = INV(la) (each latch node sees
*     one equal output inverter, the outputs drive the logic)
*   reset: rst = both requests high AND a grant given:
*     m = NAND(ua, ub), nd = NOR(ga, gb), r0 = NOR(m, nd), rst = INV(INV(r0));
*     m and nd are each two half stacks with the inputs' order swapped, so
*     that ua and ub (ga and gb) see the same load and Miller coupling: with
*     one fixed order the zero sat 0.3 ps off coincidence (SAFF notes)
*     rst clears both x, both y rise, both requests fall together, the
*     grant falls, and rst ends: a self-timed pulse of ~10 gate delays. The
*     requests fall together, so the arbiter returns to idle with no grant
*     glitch (the winner's node rises one NAND delay after the loser's
*     request has already fallen), and the output latch keeps its state.
*   A lone edge (the other input missing, as during acquisition) is granted
*   at once; the reset then waits for the other edge, as a PFD does.
*
* Offset trim. The flop's zero sits at coincidence of its own pins, but the
* loop locks where the PFD and the pump deliver no net charge, -6.41 ps
* (ss_cold) to +0.97 ps (ff_hot) from it, and mismatch spreads the
* difference by 3.38 ps (sigma, tt; the figures of the untrimmed cell
* below). A sign-error LMS whose sign is biased so stops short of its
* optimum (a dead zone of offset / (Tvco x the largest centred residue)).
* The cell therefore takes a 6-bit trim that rafin_core drives in the
* background (rafin_trim: the sign's mean is zero only when the flop's zero
* sits on the loop's, since the loop holds the mean phase error at the
* pump's zero). How it moves the zero: a switched MOS capacitor on each
* side's timed node (ya, yb, the edge catchers' dynamic nodes, which fall
* on the input's edge and whose fall sets the request's time): an NMOS
* whose gate is the node and whose source and drain are tied to a static
* drive net. With the drive net low the channel is inverted over the node's
* whole fall (1.2 V to the u inverter's threshold), so the gate's full
* capacitance loads the node; with it high the device stays off (Vgs <= 0)
* and only its overlap and depletion capacitance remain. More load on yb
* (the feedback's side) delays the feedback's request, so the feedback must
* lead by more to win.
*   Decode, sign and magnitude from the offset-binary code c, in the logic
* (rafin_trim_dec, registered in rafin_trim): sb_k = NOT(c5 AND ck), sa_k =
* NOT(NOT c5 AND NOT ck), sax = c5. So codes 33..63 put c - 32 units on yb
* (bit k of c switches 2^k units when c5 = 1), codes 0..31 put 32 - c units
* on ya (bit k switches 2^k units when c5 = 0 and ck = 0, and ya's extra
* unit is on whenever c5 = 0); code 32 leaves every unit off on both sides
* (every net high). So the zero moves by one unit a code, linearly across
* 31/32 (every unit is the same device), and at code 32 the two sides carry
* the same devices in the same state: 32 off units each (yb's 31 switched
* ones and its mirror of ya's extra unit, whose source and drain are tied to
* vdd here: always off), every switched group's net held high through a
* driver of the same kind, so the zero stays at coincidence by symmetry.
* Against a shared differential load (bit k on one side when 1, on the
* other when 0) this keeps half the standing load on the timed nodes (32
* off units a side instead of 32 on and 32 off) and no net common to both
* sides.
*   Drive: each net is a logic output (a flop's output gate), modelled in
* the benches as a level through 500 ohm, a logic gate's output resistance.
* The nets are static: the code moves at most one step a divider tick, on
* the divider's falling edge, far from the timed edges. The channel charge
* of a group that is on leaves through its driver as the node falls, so the
* driver's resistance against the group's gate capacitance is a time
* constant against the node's fall (~25 ps): a unit takes 0.53 fF with its
* channel on (a 16-unit group 8.5 fF with the node at 1.2 V, 7.9 fF at 0.6
* V; 0.21 fF a unit off; ngspice ac of one m = 16 group alone, tt,
* 2026-12-20 19:37 UTC, schematic), so 500 ohm gives 4.3 ps for the 16-unit
* groups and 0.27 ps for one unit: the largest group follows the node's
* fall with a lag of a sixth of it, and gives a little less delay a unit
* (code 0's range 17.2 ps against 17.3 with the former in-cell drive
* gates, below). A logic output stronger than 500 ohm only brings the
* groups nearer their full step. Each group of 2^k
* units is one instance of m = 2^k: 12 capacitor instances in all (the
* loop's run time goes with the instance count, not with m; the kit draws a
* group's width and length deviation once, which only bends the trim's
* steps by a bit's mismatch, inside the loop that sets the code). The cell
* first held the decode and its drive gates itself (6 inverters and 12
* NANDs of m = 2^k, 60 instances): with them the whole transistor loop took
* 30 % longer (see the failure note on the loop's run time with the trim),
* so the decode moved into the logic, whose flops drive the nets directly.
*   Unit: NMOS w = 0.15 um (the narrowest), l = 0.24 um. The switched
* capacitance grows faster than the area with l (0.18, 0.59 and 1.45 ps a
* unit at l = 0.13, 0.26, 0.52 um, tt, against 0.41-0.6 ps of standing load
* when off), so a long narrow unit gives the step with the least standing
* load. In a delay probe (ub - ua, the flop alone with equal 20 fF pins,
* 2026-12-20 about 17:10 UTC, schematic) l = 0.24 um gave 0.51-0.52 ps a
* code at tt; the saff bench reads 0.45-0.68 ps over the corners (below),
* so 32 codes reach 14.5-21.9 ps: the offsets below plus 3 sigma (-8.30 -
* 10.6 = -18.9 ps at ss_cold, whose step is 0.61 ps and reach -19.5 ps;
* +1.82 + 10.6 = +12.5 ps at ff_hot, reach +15.2 ps).
*   Cost: 32 off units a side delay each request by about 15 ps (ua 56 ->
* 72 ps after the pin at tt in the probe), which adds 13-22 ps to clk-q and
* 8-10 % to the power (the figures below); the flip bracket, the arbiter's
* resolution, stays 0.016 ps wide.
*
* Sizes (every length 0.13 um, the shortest: each stage's delay, and so the
* delay mismatch that moves the zero, is smallest there):
*   x stage: series PMOS 0.5 um (x has nanoseconds to re-arm), clear NMOS
*     1 um (in the reset loop)
*   y stage: NMOS stack 2 um + 2 um (y, ~6 fF, falls in ~25 ps: the edge
*     catcher's delay is the part of the path that mismatch scales), reset
*     PMOS 2 um; keeper 0.15 / 1 um (~4 uA, a few % of the stack's current)
*   u inverter 1 / 2 um (drives the arbiter NAND, the reset NAND and the
*     keeper, ~7 fF)
*   arbiter NAND: NMOS 2 um each (the pair's transconductance sets tau),
*     PMOS 1 um each (only to restore the idle state)
*   filter: PMOS 1 um, NMOS 0.5 um (drive one NOR of the latch and one of
*     the reset, ~3 fF)
*   latch gates and r0: NMOS 0.5 um, series PMOS 1 um; m and nd: two
*     half stacks of 0.5 um each (series NMOS of m, series PMOS of nd),
*     their parallel devices 0.5 um; rst's driver
*     1 / 2 um (four gates, ~4 fF); output inverters 1 / 2 um (5 fF of load
*     each in the benches: the logic's input and its wire)
*
* Figures (saff bench, schematic, against this tree's rafin_pfd, rafin_cp
* at code 7 and rafin_bias in the same decks; offsets are feedback minus
* reference at the pins' vdd/2 crossings, with the loop's wire loads;
* trim at code 32 unless named; resolve = the smallest |offset| read right
* both ways; flip point = the middle of the final bisection bracket (0.016
* ps wide); PFD zero = where the PFD and the pump deliver no net charge;
* offset = flip point minus PFD zero; near-tie grant = the slower grant of
* the final bracket's two runs; clk-q from the later edge at a 5 ps lead;
* power at 125 MHz; step = the trim's least-squares step from the flip
* points at codes 0, 15, 16, 32, 47, 48 and 63 (0..32 / 32..63 in
* brackets); range = flip at code 0 minus flip at 32, and flip at 32 minus
* flip at 63):
*           resolve flip    PFD zero offset  grant   clk-q power    step (0..32/32..63)    range
*   tt      0.063   +0.055  +0.899   -0.845  715 ps  380   33.3 uW  0.537 (0.538/0.538)  +17.2/-16.7
*   ss      0.156   +0.148  +1.556   -1.408  845 ps  552   29.5 uW  0.678 (0.684/0.673)  +21.9/-20.9
*   ff      0.017   +0.009  -0.026   +0.035  502 ps  268   37.7 uW  0.453 (0.454/0.452)  +14.5/-14.0
*   ss_cold 0.045   +0.037  +8.338   -8.301  1289 ps 561   29.0 uW  0.607 (0.610/0.605)  +19.5/-18.7
*   ff_hot  0.064   +0.056  -1.769   +1.825  419 ps  282   38.8 uW  0.491 (0.491/0.490)  +15.7/-15.2
*   The grant at a 5 ps lead (lag) and the step across the 16-unit groups'
*   carries (flip at 15 minus flip at 16: on ya 16 + 1 units to 8 + 4 + 2 +
*   1 + 1; flip at 47 minus flip at 48: on yb 8 + 4 + 2 + 1 units to 16;
*   each to 0.0625 ps, the middles of two 0.0625 ps brackets):
*           grant 5 ps      carry 15/16  carry 47/48
*   tt      244 (248) ps    0.385        0.382
*   ss      358 (368)       0.653        0.644
*   ff      171 (174)       0.176        0.177
*   ss_cold 370 (381)       0.705        0.638
*   ff_hot  180 (183)       0.084        0.085
*   (ps unless marked; signoff sim signoff/rafin.toml saff --corner C, each
*   with its own --out, 2026-12-21: tt 06:39-06:49 UTC (546 s of ngspice,
*   60 runs), ss 06:39-06:50 (622 s, 65 runs), ff 06:51-07:00 (534 s, 61
*   runs), ss_cold 06:57-07:08 (640 s, 63 runs), ff_hot 07:01-07:11 (581 s,
*   60 runs), two at a time beside other work.) The trim is monotonic at
*   both carries at every corner, but its 16-unit groups give less than 16
*   units at tt and the fast corners: a carry steps by 0.71-0.72 of the
*   mean step at tt, 0.39 at ff and 0.17 at ff_hot, where codes 15 and 16
*   (47 and 48) sit 0.08 ps apart; 0.95-0.96 at ss, 1.05-1.16 at ss_cold.
*   A likely cause, not isolated: the 16-unit group follows the node's
*   fall with the lag of its 500 ohm driver (4.3 ps, above), which matters
*   more the faster the node falls. The fit's step and the halves' steps (a 0.1-1.6 % bend) do not show
*   it. At ss_cold two bisection midpoints fell so near the tie that the
*   decision came after the bench's 1.5 ns (the bench's late decisions):
*   at +0.045 ps, code 32, the grant 1289 ps and q 1480 ps after the later
*   edge; at +9.761 ps, code 16, 1134 and 1325 ps. ss_cold's PFD zero
*   reads +8.34 ps against +6.42 in the same bench's run of 2026-12-20
*   17:37-18:02 UTC (the cell with its decode inside); ss's PFD zero moved
*   in the same way with this tree's pump reference (rafin_bias), which
*   the flop does not touch; at ss_cold the cause is not isolated. The
*   trim cancels an offset from -(range up) to +(range down): -17.2 to
*   +16.7 ps at tt, and at ss_cold -19.5 to +18.7 ps, where -8.30 - 3 x
*   3.55 = -18.9 ps must be reached (0.6 ps to spare); at ff_hot +1.82 +
*   10.6 = +12.5 ps against +15.2.
*   Before the trim (the same bench, 2026-12-19 14:11-14:36 UTC) the cell
*   read resolve 0.014-0.030 ps, flip point +0.006..+0.022 ps, clk-q
*   255-539 ps, power 26.8-35.9 uW, offset -6.41 (ss_cold) to +0.97 ps
*   (ff_hot). The 32 off units a side add 13-22 ps to clk-q and 8-10 % to
*   the power; the flip bracket stays 0.016 ps wide, but the cell's own
*   zero now sits 0.009-0.148 ps off its pins' coincidence (with equal 20
*   fF pins the delay probe's two requests differ by 0.007 ps: the rest
*   comes with the pins' unequal loads, not isolated), which "resolve" (the
*   larger end of the bracket) carries; it is a part of the offset that the
*   trim takes out, and far inside its half step (0.23-0.34 ps).
*   What is left against the loop's zero is the PFD's and pump's own zero,
*   which an edge detector cannot see (it does not know the pump's current
*   mismatch): +8.34 ps at ss_cold, where the pump's net charge moves
*   0.193 fC per ps of offset against 0.228 at tt.
*   Mismatch (signoff sim signoff/rafin.toml saff --corner tt --at
*   saff_samples=8 for seeds 1-8 and --at saff_samples=16 --at
*   saff_first=9 for seeds 9-16, run side by side, 2026-12-21 06:23-06:39
*   UTC, 901 and 937 s of ngspice in 80 runs each; the kit's mismatch
*   sections, tt, the trim at code 32): over the 16 seeds the flop's own
*   flip point has sigma 1.92 ps (-4.06 .. +2.81; read on a 0.625 ps grid
*   where the +-1 ps runs are no bracket), the PFD's zero sigma 3.02 ps
*   (-5.45 .. +5.61), their difference, the offset, mean -0.05 and sigma
*   3.55 ps (worst -6.43, seed 16; +6.38, seed 9). The cell with its
*   decode inside read 4.17 ps; the untrimmed cell 3.38 ps. 3 sigma (10.6
*   ps) on the corners' offsets asks -18.9 ps at ss_cold (the trim reaches
*   -19.5) and +12.5 ps at ff_hot (it reaches +15.2).
*
* Junction rule: one finger, as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
* Estimated wire loads: 0.5 fF on the local nets, 1 fF on the nets that
* cross between the two sides (an, bn, ga, gb, rst) and on q, qb; 0.5 fF
* more on ya and yb for the trim capacitors' wiring; none on the trim's
* static nets (the logic's wire to them is the driver's load, not the
* cell's).
* Device count: 74 MOS instances (62 in the arbiter, 12 in the trim: the
* capacitor groups, 10 switched, ya's extra unit and yb's tied mirror);
* 72 + 62 = 134 before the decode moved into the logic.

.subckt rafin_saff clk d sa0 sa1 sa2 sa3 sa4 sax sb0 sb1 sb2 sb3 sb4 q qb vdd vss
* ---- side A: edge catcher on clk (the reference) -------------------------
XMa1 xaa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2 xa rst xaa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa3 xa rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa4 ya xa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa5 ya clk yan vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa6 yan xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa7 ya ua vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMa8 ua ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa9 ua ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- side B: the same edge catcher on d (the feedback) -------------------
XMb1 xba d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2 xb rst xba vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3 xb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb4 yb xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb5 yb d ybn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb6 ybn xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb7 yb ub vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb8 ub yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb9 ub yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- arbiter: an = NAND(ua, bn), bn = NAND(ub, an) -----------------------
* request device at the bottom of each stack, cross-coupled device on top
XMm1 an bn anm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm2 anm ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3 an ua vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm4 an bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm5 bn an bnm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm6 bnm ub vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm7 bn ub vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm8 bn an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- metastability filter: ga = (an low, bn high), gb alike --------------
XMf1 ga an bn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2 ga an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf3 gb bn an vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4 gb bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- output latch: la = NOR(ga, lb), lb = NOR(gb, la) --------------------
XMl1 lap ga vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 la lb lap vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3 la ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl4 la lb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl5 lbp gb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl6 lb la lbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl7 lb gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl8 lb la vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* outputs: q = INV(lb) (= la), qb = INV(la)
XMo1 q lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 q lb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo3 qb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo4 qb la vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- reset: rst = AND(ua, ub, ga OR gb) -----------------------------------
* m = NAND(ua, ub): two half stacks with the inputs' order swapped (ua on
* top in one, ub in the other), so ua and ub carry the same load and the
* same Miller coupling: the two requests stay mirror images
XMr1 m ua vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2 m ub vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3a m ua mna vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr4a mna ub vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3b m ub mnb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr4b mnb ua vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nd = NOR(ga, gb): low once a grant is given; two half stacks of series
* PMOS with the order swapped, as in m
XMr5a ndpa ga vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr6a nd gb ndpa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr5b ndpb gb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr6b nd ga ndpb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr7 nd ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr8 nd gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* r0 = NOR(m, nd): high when both requests are up and a grant is given
XMr9 r0p m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr10 r0 nd r0p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr11 r0 m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr12 r0 nd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rst = INV(INV(r0))
XMr13 rb r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr14 rb r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr15 rst rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr16 rst rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- offset trim (see the header): switched MOS capacitors ---------------
* the gate on the timed node (ya, yb), source and drain on a static net from
* the logic (sa_k, sax, sb_k: the group loads its node when the net is low)
XCa0 sa0 ya sa0 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa1 sa1 ya sa1 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa2 sa2 ya sa2 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3 sa3 ya sa3 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa4 sa4 ya sa4 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb0 sb0 yb sb0 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb1 sb1 yb sb1 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb2 sb2 yb sb2 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3 sb3 yb sb3 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb4 sb4 yb sb4 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ya's extra unit (on below code 32: sax low) and its mirror on yb, always
* off: its source and drain tied to vdd
XCax sax ya sax vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCbx vdd yb vdd vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- estimated wire loads -------------------------------------------------
Cw_xaa xaa vss 0.3f
Cw_xa xa vss 0.5f
Cw_ya ya vss 0.5f
Cw_yan yan vss 0.3f
Cw_ua ua vss 0.5f
Cw_xba xba vss 0.3f
Cw_xb xb vss 0.5f
Cw_yb yb vss 0.5f
Cw_ybn ybn vss 0.3f
Cw_ub ub vss 0.5f
Cw_an an vss 1f
Cw_bn bn vss 1f
Cw_anm anm vss 0.3f
Cw_bnm bnm vss 0.3f
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_la la vss 0.5f
Cw_lb lb vss 0.5f
Cw_lap lap vss 0.3f
Cw_lbp lbp vss 0.3f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_m m vss 0.5f
Cw_mna mna vss 0.2f
Cw_mnb mnb vss 0.2f
Cw_nd nd vss 0.5f
Cw_ndpa ndpa vss 0.2f
Cw_ndpb ndpb vss 0.2f
Cw_r0 r0 vss 0.5f
Cw_r0p r0p vss 0.3f
Cw_rb rb vss 0.5f
Cw_rst rst vss 1f
* the trim capacitors' wiring on the timed nodes, one side each
Cw_yat ya vss 0.5f
Cw_ybt yb vss 0.5f
.ends rafin_saff
