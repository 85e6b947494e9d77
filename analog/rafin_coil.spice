* rafin_coil: the VCO's centre-tapped coil, a pi model (never drawn).
*
* Ports: p n ct vss
*   p, n  the coil's two ends (the tank nodes outp / outn of rafin_vco)
*   ct    the centre tap (tied to vdd inside rafin_vco)
*   vss   the substrate, to which the winding capacitance returns
*
* Topology: two half-windings, each an ideal inductor L/2 in series with the
* resistance that gives the coil its quality factor, from each end to the
* centre tap; the winding's capacitance to the substrate as one shunt C at
* each end. The kit has no inductor model, so this is the one place in the IP
* where ideal L, R and C stand for a device; the two halves are not coupled
* (only the differential inductance between p and n sets the oscillation).
*
* Which inductance, and why (the tank equations):
*   f = 1 / (2 pi sqrt(Ldiff * Cdiff)),  Rp = Q * w * Ldiff  (differential),
*   NMOS-only pair, current-limited: single-ended amplitude A = Itail * Rp / pi.
*   Ldiff = 4 nH: at 3.6 GHz the tank needs Cdiff = 0.49 pF (0.98 pF from each
*   end to ground), of which the pair, buffers, varactor and switched bank take
*   about 0.45 pF per end, leaving room for the 4-bit bank's 0.3 pF of range;
*   Rp = 11 * 2 pi * 3.6 GHz * 4 nH = 995 ohm for the coil alone; with the
*   varactor, switch and buffer losses the loaded Q is 8-10 (Rp 670-1030 ohm),
*   so the tail's 1.23-1.73 mA (28 x rafin_bias's 44.5-56.7 uA over the
*   corners) gives 0.28 V single-ended at the least (ss, band 0) and 0.50 V
*   at the most (ff, band 15), the tank peaking at vdd + 0.47 V (vco bench,
*   five corners, 2026-12-22 01:57-02:06 UTC, schematic; see rafin_vco).
*   A 2 nH coil would need 3 mA for the same swing; an 8 nH coil would leave
*   the fixed parasitics most of the tank capacitance and little tuning range.
*
* Series resistance for Q = 11 at 3.6 GHz, per half (L/2 = 2 nH):
*   Rs = w * (L/2) / Q = 2 pi * 3.6e9 * 2e-9 / 11 = 4.11 ohm.
* Winding capacitance: 40 fF from each end to the substrate, about what a
* 4 nH octagonal coil of thick top metal over a ground shield shows. The
* model as written resonates at 1 / (2 pi sqrt(4 nH * 20 fF)) = 17.8 GHz
* (the two 40 fF in series across the coil), well above 3.7 GHz.

.subckt rafin_coil p n ct vss
* ideal half-windings: L/2 = 2 nH each, 4 nH differential
Lp   p  xp  2n
Ln   n  xn  2n
* series resistance for Q = 11 at 3.6 GHz: w (L/2) / Q = 4.11 ohm each half
Rsp  xp ct  4.11
Rsn  xn ct  4.11
* winding capacitance to the substrate, 40 fF at each end of the pi model
Cwp  p  vss 40f
Cwn  n  vss 40f
.ends rafin_coil
