# Rafin: datasheet

Rafin is a 3.55-3.70 GHz fractional-N charge-pump PLL IP for the transceiver
of a low-power IoT system on chip, on IHP SG13G2 with sg13_lv devices, at
1.2 V +-5 % and -40 to 105 C. From a 125 MHz reference it makes N x 125 MHz,
N = 28.4 to 29.6 in steps of 2^-20 (119 Hz at the LO), and drives it
differentially to the transceiver's LO. It has two parts: the analog part
`rafin_pll` (hand-written SPICE: a tri-state PFD, a current-steering pump
with a 4-bit code, a third-order passive filter, an NMOS LC VCO with 16
bands, the LO buffer, the divider buffer, a four-cell 2/3 divider for 28, 29
and 30, an 8-bit DTC with a 4-bit coarse range, drawn and judged from its
extraction, an arbiter sign flop with an offset trim, and the
bias) and the logic `rafin_core` (SystemVerilog: registers, a start-up
sequencer with a band search by counting, a lock detector, a 20-bit
accumulator, a sign-error LMS and the flop's trim). The DTC delays each
divider edge by the accumulator's residue, which cancels the fractional
divider's quantization error in time; the LMS, fed by the flop's early/late
sign, holds the DTC's gain at one VCO period; the logic sets the DTC's
coarse range once from that gain, so that one VCO period spans 180-188
codes at every corner. In integer mode the DTC rests at its mid code.

This page holds the block diagram, the pins, the modes, the start-up
sequence and its timing, the block figures, the plots, the logic's
registers, and the history of the design passes; the table of every
figure at each corner with its run is in "Figures at each corner" (run
CI19). The DTC's layout is drawn (`doc/dtc_layout.png`), and the logic's
routed layout has its section and plot (`doc/logic_layout.png`). Still to
come (see `signoff/pending`, datasheet): the logic's layout from a flow run
of the present logic in one piece.

Each figure names the run that made it and says whether it is of the model,
the schematic or an extracted layout (the DTC is drawn, and every bench
that holds it simulates its extraction since run CI19; its section below
gives its extracted figures; every other transistor figure, and every other
figure of the block table, is of the schematic). Run keys: **CI19** (`.ci/run`
on a clean clone of commit 2b393c3, 2026-12-22 from 09:30 UTC), **CI11** (`.ci/run` on a
clean clone of commit 7da53fa, 2026-12-20 19:57-21:03 UTC, the README's
run), **CI13** (the same on b6ab298, 2026-12-21 01:06-02:41 UTC; every
figure of the README's table read CI11's), **D** (the dtc bench measuring
every code at the five corners and 16 mismatch samples at tt, 2026-12-20
03:11-04:00 UTC; the DTC is the same since, and the rows' runs now measure
fewer codes), and the `make` target with its run named in the row. The logic
of every run named here before 2026-12-21 06:26 UTC, CI11 and CI13 among
them, predates commit 098231d of that time, which centred the DTC's code on
C0 = 128 and made the residue's first difference the LMS's regressor; the
sequencer and the lock detector are the same since 2026-12-19, and the
register map is CI11's but for the LMS's reset steps (4 and 8 there, now
fields 15 and 4, the reset values of rafin_regs: field 15 is step -1, mu =
2 codes). The figures of runs before CI19 that name the DTC or the loop are
of the DTC before its range legs (its schematic, one drive).

## Block diagram

```
analog part: rafin_pll (transistors)

                               icp0-3 ▼         hold ▼         band0-3 ▼
ref ─┬─► rafin_pfd ─up,upb,dn,dnb─► rafin_cp ─cp─► rafin_lf ─vctrl─► rafin_vco ─outp,outn─┬─► rafin_obuf ─► lo_p, lo_n
     │      ▲ fb                      ▲ icp_ref      ▲ vmid            ▲ ivco_ref         │                 (50 fF each)
     │      │                         └──────────────┴── rafin_bias ───┘                  ▼
     │      │                                                ▲ en = bias_en         rafin_divbuf
     │  rafin_dtc ◄─ dtc0-7                                                               │ divclk
     │      ▲ in                                                                          ▼
     │      └─────────────┬── clk_div ◄── rafin_mmd (16 + p: 28, 29, 30) ◄────────────────┘
     │                    │                   ▲ p0-3
     │                    ▼ clk_div (to the logic)
     └─► rafin_saff (clk = ref, d = fb) ─q─► sign (to the logic)
            ▲ sa0-4, sax, sb0-4: the offset trim

logic: rafin_core (SystemVerilog)

on the rising edge of clk_ref (the ref net):
  cfg_we, cfg_addr, cfg_wdata ──► rafin_regs ──► cfg_rdata
                                    │ FREQ, CTRL, ICP_LO/HI, LMS, GAIN_PRE, PRESET, SEQ0, SEQ1, LOCK, TRIM
                                    ▼
  clk_div's count (Gray, 2 flops) ► rafin_seq ──► band, icp, hold, bias_en, band_fail
                                    │ dtc_en, lms_on, CTRL's and TRIM's controls: 2 flops each into clk_div
  clk_div sampled at ref ───────► rafin_lockdet ──► lock (in RUN), lol
on the falling edge of clk_div:
  rafin_accum  acc <= acc + frac, mod 2^20; its carry ──► p = nint + carry - 16
               dtc = C0 + floor((r - 1/2) K), C0 = 128, the mid code: the mean code
               stays near C0 whatever K; dtc = C0 while the DTC is off and in integer mode
                 │ r (acc / 2^20) that set the code             ▲ K, after the smoother
                 ▼                                              │
  rafin_lms    K <= K + mu s (r[k] - r[k-1]): sign-error, its regressor the residue's
               first difference; s = +1 when sign = 1 (the feedback led); mu = 2^-step,
               2^-step_fine; IIR smoother, weight 2^-iir_shift ─┘
  rafin_trim   an up/down count of sign on the LMS's update ticks ──► code (32 at reset)
               ──► saff_sa, saff_sax, saff_sb (its decode, registered) ──► the flop's trim
```

band, icp, hold, bias_en, p, dtc and the trim nets come from the logic;
clk_div and sign go to it; ref is also the logic's clk_ref.

## Pins

There is no netlist above both parts yet: the loop bench wires `rafin_pll`
to `rafin_core` (the logic through d_cosim), name to name (band[k] to bandk,
icp, p, dtc alike; saff_sa[k] to sak, saff_sax to sax, saff_sb[k] to sbk).
External pins: ref (clk_ref), rst_n, the register port, lock, lol,
band_fail, lo_p, lo_n, vdd, vss. vctrl, fb, outp and outn are the benches'
probes. Every other pin is internal between the two parts. Every logic level
is 0 / 1.2 V, rail to rail. Figures are of the schematic at tt, from the
block figures' runs unless the row names another.

Analog part, `rafin_pll` (ports in its order):

| pin | dir | domain | level | load or drive | what it is for |
|---|---|---|---|---|---|
| ref | in | clk_ref | rail to rail, 125 MHz | the PFD's ref, the flop's clk and 15 fF of estimated wire; the benches drive it through 50 ohm with 30-50 ps edges (the loop bench 50 ps) | the reference; external, and the logic's clk_ref |
| band0-3 | in | static (clk_ref) | rail to rail | the VCO bank's bit lines, each through 30 kohm of rppd to its bottom plates (about 6 ns to settle) | internal, from band[3:0]: the VCO band, 0 the lowest |
| icp0-3 | in | static (clk_ref) | rail to rail | the pump's leg switches | internal, from icp[3:0]: pump current 25 uA x (1 + code) |
| p0-3 | in | clk_div | rail to rail | the divider's reload gates, one transmission gate a bit | internal, from p[3:0]: ratio 16 + p; written at clk_div's fall, it sets the interval after the next rising edge |
| dtc0-7 | in | clk_div | rail to rail | each bit's gate buffer, its first inverter 0.15 / 0.3 um with m = 1, 1, 1, 1, 2, 4, 8, 16 | internal, from dtc[7:0]: the DTC code, changed after clk_div falls |
| dtcr0-3 | in | static (clk_div: changed once, at the range pick, after clk_div falls) | rail to rail | the DTC's range inverters, 0.15 / 0.3 um each | internal, from dtc_r[3:0]: the DTC's range code r (1 / LSB grows as 10 + r), set by the logic's range calibration |
| sa0-4, sax, sb0-4 | in | static (clk_div: at most one trim step a divider tick) | rail to rail | groups of MOS capacitors in the flop, a group loading its node when low: 0.53 fF a unit on, 0.21 fF off, 8.5 fF for 16 units (ngspice ac, tt, 2026-12-20 19:37 UTC, schematic) | internal, from saff_sa, saff_sax, saff_sb: the flop's offset trim, ports beyond the block table's so that the trim can put the flop's zero on the loop's |
| hold | in | static (clk_ref) | rail to rail | the gates of the filter's two hold switches (NMOS 8 / 0.13 um) | internal: 1 holds the filter at vmid (band search) |
| bias_en | in | static (clk_ref) | rail to rail | rafin_bias's enable | internal: 0 turns every bias branch off, the VCO stops |
| lo_p, lo_n | out | analog, N x 125 MHz | rail to rail, in phase with outp / outn | rafin_obuf into 50 fF each (its design load and the vco and loop benches': the mixer's switch gates and wire), beside its own 3 fF | the LO; external |
| clk_div | out | clk_div | rail to rail; high 2.75 ns at ratio 28 | the DTC's input, the logic's clock, 5 fF of estimated wire | internal, to clk_div: the divided clock, the logic acts on its falling edge |
| sign | out | clk_div (read at its falling edge) | rail to rail | the flop's q, 380 ps after the later edge, held for the reference cycle; its bench loads it with 5 fF | internal, to sign: 1 when the feedback edge led |
| vctrl | probe | analog | 0.3-0.9 V, the pump's window | the filter's output: C3 (0.8 pF) and the VCO's 407 fF (CI11) | the control voltage, for the benches; no load |
| fb | probe | clk_div, delayed by the DTC | rail to rail | the DTC's output into the PFD's fb, the flop's d and 5 fF of wire | the feedback edge, for the benches |
| outp, outn | probe | analog | the tank about vdd, 1.53 Vpp differential in band 8 (CI11) | the divider buffer and the LO buffer | the tank, for the benches (they start it with a 20 fC kick on outp) |
| vdd, vss | supply | | 1.2 V +-5 % | every analog block: 6.54 mW at tt (the README's row power, schematic, CI11) | supply and ground |

Logic, `rafin_core` (not synthesized yet, so no drive figure: the loop bench
takes p, dtc and lock through bridges with 20 ps edges, the trim nets through
the same bridges and 500 ohm, a logic gate's output resistance, and band,
icp, hold and bias_en as constant levels through 500 ohm):

| pin | dir | domain | what it is for |
|---|---|---|---|
| clk_ref | in | clk_ref | the reference (the ref net): registers, sequencer, lock detector on its rising edge; external |
| clk_div | in | clk_div | from rafin_pll: accumulator, LMS and trim on its falling edge; internal |
| rst_n | in | asynchronous | reset, active low; each clock domain leaves reset two of its own edges after release (the clk_div domain once the divider runs: from BIAS in a full start-up); external |
| sign | in | clk_div | from rafin_pll's sign; internal |
| cfg_we, cfg_addr[3:0], cfg_wdata[31:0] | in | clk_ref | the register port: a write on clk_ref's rising edge while cfg_we = 1; external |
| cfg_rdata[31:0] | out | combinational from cfg_addr | the register at cfg_addr (0 outside the map); external |
| band[3:0], icp[3:0], hold, bias_en | out | static (clk_ref) | to rafin_pll, from the sequencer; internal |
| p[3:0], dtc[7:0] | out | clk_div | to rafin_pll, from the accumulator; internal |
| dtc_r[3:0] | out | clk_div (a flop, changed after clk_div falls) | to rafin_pll's dtcr3-dtcr0: the DTC's range code, RANGE[3:0] until the range calibration picks it (RANGE[11:8] reads it); internal |
| saff_sa[4:0], saff_sax, saff_sb[4:0] | out | static (clk_div) | to rafin_pll's sa4-sa0, sax, sb4-sb0: the trim code decoded and registered, all high at code 32; ports beyond the block table's (with the decode in the flop's cell the whole loop ran 30 % longer); internal |
| saff_trim[5:0] | out | clk_div | the trim code, offset binary (also TRIM[21:16]); for observation, not wired in rafin_pll |
| lock, lol, band_fail | out | clk_ref | status (also STATUS[8], [9], [10]); external |

## Modes

After reset the logic starts by itself in fractional mode at N = 28.7 with
the full start-up. To change the mode or N, write FREQ, then CTRL with its
restart bit CTRL[0]: CTRL's bits 1-5 are written together, and the divider's
domain uses the frequency word as it is, so change it only before a
restart. The fields are those of the register map (The logic).

| | fractional (reset) | integer |
|---|---|---|
| CTRL[2] int_mode | 0 | 1 |
| FREQ | nint = floor(N) in [24:20], frac = round((N - nint) x 2^20) in [19:0] | nint = N in [24:20]; frac not used |
| divider | 16 + p with p = nint + carry - 16: 28 and 29 for nint 28, 29 and 30 for nint 29 | nint on every cycle (p = nint - 16) |
| DTC | code C0 = 128 until the sequence's DTC state, then C0 + floor((r - 1/2) K), codes C0 - K/2 .. C0 + K/2, K from GAIN_PRE (reset 122.2 codes a VCO period); its range code from RANGE (reset 0, the least drive) until the range calibration sets it once the LMS's acquisition gear ends (the range calibration, below) | C0 = 128 on every cycle; the range stays at RANGE's |
| LMS | held at GAIN_PRE until RUN, then sign-error on the residue's first difference: field 15 (step -1, mu = 2 codes) for 8192 updates, then step 4 (1/16 code), IIR shift 3 (the LMS register's reset); CTRL[5] keeps it off, CTRL[4] freezes it, CTRL[3] puts it in the tracking gear at once | held |
| flop trim | runs on the LMS's updates from code 32, T = 4 then 32 | held |

FREQ for N over the plan (N = nint + frac x 2^-20):

| N | nint | frac | FREQ |
|---|---|---|---|
| 28.4 | 28 | 419430 | 0x01C66666 |
| 28.7 (reset) | 28 | 734003 | 0x01CB3333 |
| 29 (integer mode) | 29 | 0 | 0x01D00000 |
| 29.25 | 29 | 262144 | 0x01D40000 |
| 29.6 | 29 | 629146 | 0x01D9999A |

In integer mode N = 29 (3.625 GHz) is the only integer in the plan.

Full start-up (CTRL[1] = 0, the reset value): the sequence of the next
section, bias wait and band search included. Preset mode (CTRL[1] = 1, or
the build parameter PRESET_RST = 1, as the transistor loop bench's wrapper
starts): the band is PRESET[3:0] and the pump code PRESET[7:4] (reset band
8, code 7) in place of the table's, the bias is on and the loop closed from
the start, there is no bias wait and no band search, the DTC is on one
reference cycle after release and the LMS lms_delay cycles later; the
filter starts from whatever voltage it holds; from a start whose phase
error is as it comes (up to a reference period, more while the VCO and the
divider start), vctrl leaves the pump's 0.3-0.9 V window and the loop
settles far more slowly than from the loop bench's 50 ps start. CTRL words
for a restart: 0x01 fractional, full; 0x03 fractional, preset; 0x05
integer, full; 0x07 integer, preset.

## Start-up sequence and timing

The states of `rafin_seq` (STATUS[3:0]) in order, with the reset values of
SEQ0 (0x00480840), SEQ1 (0x00200080) and LOCK (0x00000240), at 8 ns a
reference cycle. The counts are the RTL's, and `rtl/tb/tb_seq.sv` checks
them (Icarus, 2026-12-21 07:03 UTC: hold falls at cycle 1121 of the
sequencer, 1385 with the edge-band check; DTC on 128 and LMS on 160 cycles
after hold falls).

| state | what happens | cycles | at reset |
|---|---|---|---|
| (synchroniser) | rst_n released | 2 | 16 ns |
| IDLE (0) | bias off, hold = 1 (filter at vmid), band 8 | 1 | 8 ns |
| BIAS (1) | bias_en = 1, hold = 1; the VCO starts | SEQ0 bias_cycles, 64 | 0.512 us |
| SETTLE (2), COUNT (3): one trial | a band set, settle_cycles for the VCO and divider; then the divider's cycles counted over W = 2^win_log2 reference cycles, vctrl at vmid (one count is about 14 MHz) | settle_cycles + W = 8 + 256 | 2.112 us |
| band search | 4 trials, one a band bit (8, then +-4, +-2, +-1), plus one check of the band when it ends at 0 or 15 | (4 + v) (settle_cycles + W), v = 1 at band 0 or 15, else 0 | 8.448 us; 10.560 us with the check |
| FAIL (4) | the edge band misses the window by more than tol (4) counts: band_fail = 1, hold = 1, stop until a restart | | |
| CLOSE (5) | hold = 0, the loop acquires; the lock detector counts from here | SEQ1 close_cycles, 128 | 1.024 us |
| DTC (6) | dtc_en = 1: the code follows the residue about C0 | SEQ1 lms_delay, 32 | 0.256 us |
| CAL (9) | a near-integer channel only (fraction within 2^14 of an integer, not 0, fractional mode) with the LMS on: the accumulator at the calibration channel N_cal = M - 1/8, 1/8 below the integer M nearest N, on both sides of it (the word 7/8, and the integer NINT - 1 when the fraction is below the half, else NINT), the LMS from its preset in its gears for 16384 updates (131 us), its regressor the centred residue res - 2^19 from the second of them (the first difference on the first, at the target and on every channel that is not near integer), then 24 ticks of held LMS and trim while the logic forms K_t = K_c + ((K_c D 2260) >> 36), D = (N_cal - N_t) 2^20 = 7 x 2^17 - f (- 2^20 when f < 2^19), that is K_c N_cal / N_t with 1/29 for 1/N, then the target word and integer and K_t loaded; lock detector at rest | 16384 updates + 24 ticks | 131.3 us |
| SWITCH (10) | the target word, the LMS in its tracking gear (forced); lock detector at rest | SEQ1 close_cycles, 128 | 1.024 us |
| RUN (7) | the LMS on (unless lms_off); lock and lol read here | | |
| PRESET (8) | preset mode only, in place of IDLE to the band search: one cycle, then DTC | 1 | 8 ns |

Reset to RUN: 2 + 1 + bias_cycles + (4 + v) (settle_cycles + 2^win_log2) +
close_cycles + lms_delay cycles, 1283 (10.264 us) at the reset values, 1547
(12.376 us) when the search ends at band 0 or 15 (a near-integer channel
adds CAL, 16384 LMS updates and 24 ticks, 131.3 us, and SWITCH,
close_cycles, before RUN); in preset mode 2 + 1 +
lms_delay, 35 cycles (0.280 us), and the lock flag 64 clean cycles after
release at the earliest. Lock is LOCK's lock_count (64, 0.512 us)
clean cycles in a row, and the flag is shown in RUN only, so it comes at RUN
at the earliest; lol_count (2) unclean cycles in a row in RUN set the
sticky loss-of-lock flag. The model bench reports lock_time, reset to the
lock flag with the logic (RTL in Icarus) against the model at each corner's
block figures: 10.90 us at tt, 10.87 at ss, 10.94 at ff, 10.84 at ss_cold,
11.19 at ff_hot (the README's row lock_time, model, CI11; CI13 the same),
against the specification's 15 us; at tt that is about 80 cycles after RUN.

## Block figures

| block, figure | specification | result (schematic, tt) | run |
|---|---|---|---|
| VCO: Kvco at vctrl 0.6 V (0.55-0.65 V), band 0 to band 15 | (loop design: 150 MHz/V) | 136.6 to 180.2 MHz/V; band 8 154.6 MHz/V | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic, tt |
| VCO: band 8 at vctrl 0.6 V; the vctrl that gives 3.5875 GHz | | 3.5867 GHz; 0.605 V | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic, tt |
| VCO: core and buffers' current (the divider's differential buffer and the LO buffer); power with rafin_bias's reference (49.8 uA into the tail's diode) | | 1.470 mA + 3.022 mA; 5.45 mW | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic, tt |
| VCO: differential swing, band 8 (mean of 0.55 and 0.65 V); highest tank peak; least amplitude a side (band 0 at 0.3 V) | (design: tank below vdd + 0.45 V; the buffers' 0.28 V) | 1.522 Vpp; 1.587 V (ss 1.474, ff 1.726, ss_cold 1.465, ff_hot 1.704); 0.337 V (ss 0.282, ff 0.399, ss_cold 0.290, ff_hot 0.399) | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic |
| VCO: the largest voltages over a cycle: the pair's Vgs = Vds / Vgd, the tail's Vds, the varactors' Vgs, the band switches' Vgs / Vds, the divider buffer's input pair Vgs / Vgd / Vds | Vgs and Vgd at most 1.65 V (SG13G2 Process Specification, Rev. 1.2, section 2.1, NMOS: VGS <= 1,65 V at 125 C); BVDSS at least 2.0 V there; the sg13_lv models' 1.5 V drain-source range | 0.99 / 0.90, 0.67, 1.29, 1.29 / 0.77, 1.13 / 1.02 / 0.74 V at tt; the largest over the corners: the varactors' Vgs 1.43 V at ff (ss 1.16, ss_cold 1.15, ff_hot 1.41), the pair's Vds 1.08 V at ff, the buffer's Vgs 1.24 V at ff | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic |
| VCO: supply pushing, band 8 at 0.6 V, the core's supply 1.20 to 1.25 V | | -120 MHz/V (-119.9: the vco bench's deck at 4 ps, 2026-12-20 12:19-12:20 UTC, on this tree's varactor cells; this later run replaces the about -140 MHz/V of `signoff/pending`'s vco_pushing, the second pass's vco bench of 2026-12-19, whose VCO this tree does not carry; the model bench's +-2 % supply steps held 8 ns read -127.0 MHz/V at tt, 2026-12-20 18:12-18:43 UTC, the failure note on the model's measured inputs) | schematic |
| VCO: capacitance into vctrl (band 8, 0.6 V, 1 MHz) | (the filter's C3 takes it) | 407 fF (ss 378, ff 430, ss_cold 348, ff_hot 427) | vco bench on rafin_bias's reference, `signoff sim signoff/rafin.toml vco --corner C`, 2026-12-22 01:57-02:06 UTC, schematic |
| Divider: highest input frequency dividing by 29 correctly | (15 % above band 15's top: 4.39-4.40 GHz at ss and ss_cold) | 5.5 GHz at tt (6.0 GHz fails); ss and ss_cold 4.0 GHz right, 4.4 GHz divides 29 by 31 (not met: signoff/pending, mmd_speed_ss); ff and ff_hot right at 6.0 GHz | `make mmd` (`signoff sim signoff/rafin.toml mmd --corner C`, 2026-12-20 17:59-18:34 UTC) |
| Divider: ratio switching 28, 29, 30 from cycle to cycle; the output edge's spread over ratio histories (against the tank) | (design: no glitch; the ratio written at tick k sets interval k+1; at most 0.2 ps) | 0 wrong intervals of 26; spread 0.030 ps (ss 0.072, ff 0.020, ss_cold 0.060, ff_hot 0.027) | `make mmd_ratio` (2026-12-20 17:59-18:38 UTC) |
| Divider: output high time at 28; buffer and divider current at 3.5875 GHz | (design: at least 1.5 ns, so the DTC's edge leaves first) | 2.75 ns; 2.26 mA (ss 1.89, ff 2.66, ss_cold 1.86, ff_hot 2.76) | `make mmd` (same run) |
| Bias: pump reference (a current-mode bandgap over rppd) and its product with the filter's R1 over the corners; VCO reference (a 5x copy of the same bandgap branch, Mpv); vmid; power | (Icp x R1 flat: the loop gain; the tank's swing at ss_cold) | 9.94 uA (ss 9.11, ff 10.94, ss_cold 8.91, ff_hot 11.34; x R1 within +-3.4 %), 49.9 uA (ss 45.7, ff 54.9, ss_cold 44.7, ff_hot 56.9; it was the beta multiplier's 49.8 / 53.7 / 46.9 / 32.4 / 76.6, which left the tank decaying at ss_cold: the failure note on the VCO tail's reference); 0.600 V; 0.28 mW | `make bias` (`signoff sim signoff/rafin.toml bias --corner C`, 2026-12-20 17:23-17:25 UTC; the VCO reference 2026-12-22 01:56-01:57 UTC) |
| PFD: shortest up / dn pulse; charge at zero phase; gain | (design: no dead zone) | 255 / 226 ps; -0.02 fC; 0.229 fC/ps | `make pfd` |
| Flop (rafin_saff, an arbiter with a 6-bit offset trim): smallest offset read right both ways; its zero against the PFD-and-pump zero-charge point at trim code 32, and its spread over mismatch; the grant at a 5 ps lead and at the nearest tie; clock to q; power | (design: read 1 ps right either way at every corner) | 0.063 ps (ss 0.156, ff 0.017, ss_cold 0.045, ff_hot 0.064); -0.84 ps (ss -1.41, ff +0.04, ss_cold -8.30, ff_hot +1.82), sigma 3.55 ps over 16 mismatch samples at tt (mean -0.05, worst -6.43 ps); grant 244 ps at a 5 ps lead, 715 ps within 0.016 ps of the tie (ss_cold 370 and 1289 ps, where q crossed vdd/2 1.48 ns after the later edge and was not at its rail by the bench's 1.5 ns; the logic reads q 1.4 ns or more after the feedback edge); 380 ps (ss 552, ff 268, ss_cold 561, ff_hot 282); 33.3 uW | `make saff` (`signoff sim signoff/rafin.toml saff --corner C`, schematic, 2026-12-21 06:39-07:11 UTC; samples `--at saff_samples=8` and `--at saff_samples=16 --at saff_first=9`, 06:23-06:39) |
| Flop's trim: the step a code (the least-squares fit over codes 0, 15, 16, 32, 47, 48, 63); the step across the 16-unit groups' carries, 15 to 16 and 47 to 48; the reach from code 32 to codes 0 and 63 | (design: monotonic; the reach covers the corners' offsets plus 3 sigma) | 0.537 ps (ss 0.678, ff 0.453, ss_cold 0.607, ff_hot 0.491); 0.385 / 0.382 ps (ss 0.653 / 0.644, ff 0.176 / 0.177, ss_cold 0.705 / 0.638, ff_hot 0.084 / 0.085; each to 0.0625 ps): monotonic at every corner, the 16-unit groups giving less than 16 steps at tt and the fast corners; +17.2 / -16.7 ps (ss_cold +19.5 / -18.7 against -8.30 - 3 x 3.55 = -18.9 ps; ff_hot +15.7 / -15.2 against +12.5 ps) | `make saff` (same runs) |
| Pump: current at code 7; up/down mismatch at 0.6 V and worst over 0.3-0.9 V | | 200.6 uA (ss 179.5, ff 226.6); 0.08 %, 0.30 % | `make cp` (2026-12-20 18:00-18:05 UTC) |
| Filter: loop gain crossing, phase margin, closed-loop bandwidth (200 uA, 150 MHz/V, N = 28.7) | 2 MHz +-30 %, at least 50 deg (model rows, on every band) | 1.23 MHz, 58.1 deg, 2.07 MHz | `make lf` |
| DTC (drawn, extracted): the range code the logic picks; one VCO period (282 ps) in codes there; the LSB there | (170-195 codes) | 6, 187.6 codes, 1.503 ps (ss 13, 182.3, 1.547; ff 0, 182.8, 1.543; ss_cold 11, 185.7, 1.519; ff_hot 0, 180.3, 1.564) | D5 (the drawn DTC's section) |
| DTC (drawn, extracted): INL about the best-fit line over the codes spanning 282 ps at the pick, no mismatch; range at r = 0 | (with mismatch, 16 samples: at most 2 ps; dtc_range at least 300 ps) | 0.42 ps; 611.4 ps (ss 1.05, 928.2; ff 0.52, 393.3; ss_cold 1.12, 832.0; ff_hot 0.72, 399.7) | D5 |
| DTC and PFD: time noise at their switching points (.noise, the model bench's measured inputs) | (model input) | DTC (drawn, extracted, at its pick) 245 fs (ss 245, ff 308, ss_cold 178, ff_hot 457); PFD 293 fs (ss 453, ff 205, ss_cold 339, ff_hot 295) | model bench in CI19 |
| Coil: differential inductance and series resistance (AC at 100 MHz of its cell) | | 3.999 nH, 8.2 ohm | same |
| Loop: closed-loop bandwidth and phase margin over the 16 bands at the reset pump table (model) | 1.4-2.6 MHz, at least 50 deg | 1.88-2.15 MHz, 54.4 deg (ss 1.81-2.09, 53.0; ff 1.89-2.25, 55.1; ss_cold 1.82-2.11, 53.4; ff_hot 1.82-2.28, 54.9) | model bench, 2026-12-20 17:29-17:59 UTC |
| Logic against the plant: failed cases of the cocotb bench (reset, band search, lock at five corners, loss of lock and re-acquisition, the LMS from +30 % and -30 %, the flop's offset trimmed, the LMS near integer N, integer mode, a reference outside the plan) | 0 | 0 of 10 (model) | run G of the README's Results: the logic bench (`make logic`, `signoff sim signoff/rafin.toml logic`) in CI runs CI14, CI15 and CI16, 2026-12-21; the rows below marked "same" are the bench's run of 2026-12-19 (eight tests then); of them G printed the next two, 1 and 0 again, and no record holds its other figures |
| Logic: a reference outside the plan (150 and 100 MHz) ends in band_fail | 1 = yes | 1 (model) | same |
| Logic: outputs unknown (x or z) after reset, whole logic in Icarus | 0 | 0 | same |
| Logic: reset to lock, through bias, band search, close, DTC on, LMS on | (model row lock_time: at most 15 us) | 10.27 us at tt (ss 10.68, ff 10.77, ss_cold 10.54, ff_hot 11.42), frequency within 2.6 ppm (model: the logic against the plant with each corner's tuning curves) | same |
| Logic: LMS at N = 29.25 from +30 % and -30 %, error 150 us after it starts | (model row lms_settle: at most 2 %) | 0.038 % and 0.038 % against the optimum (model, tt curves) | same |
| Logic: LMS near integer N with the calibration channel (N = 29.0006, 75 kHz above; 28.99984, 20 kHz below; 28.9958), the -6.4 ps flop offset trimmed, from +30 % and -30 %: error 150 us after the switch to the target word (281.3 us after the LMS starts) | (model row lms_settle: at most 2 %) | -0.20 / -0.19 % (29.0006), -0.15 / -0.15 % (28.99984), 0.13 / 0.16 % (28.9958, its last quarter) against Tvco / LSB; without the calibration 29.0006 was 23.0 % off at 150 us and 22.4 % at 300 us (model, tt curves) | the logic bench, `signoff sim signoff/rafin.toml logic`, 2026-12-22 02:45:06-02:46:17 UTC (the logic of this tree; the earlier logic 01:44-01:45 UTC) |
| Logic: loss of lock after a 3 ns reference step; re-acquisition | | lock lost and lol set within 3 cycles; locked again after 1.40 us (model) | same |
| Loop: control voltage, mean and ripple (peak to peak) over the last 1 us | inside the pump's window, 0.3-0.9 V | 0.6266 V, 36.4 mV (ss 0.5005 V, 30.7 mV; ff 0.6157 V, 33.1 mV) | CI17 |
| Loop: the band and its reset pump code; Kvco at the preset (the open-loop runs' secant); the preset control voltage; the open-loop run that the reference follows, off 28.7 x 125 MHz | | band 8, code 5, 168.5 MHz/V, 0.6772 V, 4.9 ppm (ss band 11, code 5: 146.8, 0.5622, -8.4; ff band 5, code 6: 167.9, 0.6517, 4.0) | CI11 |
| Loop: DTC LSB of the script's DTC run at the range picked (every 8th code up to the first past Tvco, one code a reference period); the gain's optimum, Tvco / LSB | | range 6: 1.4944 ps, 186.52 codes (ss range 13: 1.5310, 182.07; ff range 0: 1.5442, 180.51); extracted | CI19 |
| Loop: the LMS from 10 % off (the flop's trim running, the reference's edges jittered), its end against the loop's own optimum (the gain that the loop's own edge errors say cancels the quantization error) | (lms_loop: within 2 %) | +0.17 % of 185.53 codes (ss -0.69 % of 180.07; ff -0.78 % of 181.49), the DTC extracted at its picked range; the DTC before its range, schematic, at the 4 ps bound -1.61 / -1.31 / -1.17 % | CI19; 4 ps: the step-bound section below |
| Loop: ngspice run time (every run of the bench; the closed run of 1.31 us alone) at the 6 ps bound | (the whole sign-off run within 60 minutes) | 2948 s, 2332 s (ss 2771, 2167; ff 2911, 2472): 1.777 / 1.650 / 1.886 s a closed-loop ns beside the other benches of both configurations (8 runs on 8 cores), the DTC's extraction folded into 93 instances | CI19 |

## Figures at each corner

Every figure below is from run **CI19**: `.ci/run` on a clean clone of
commit 2b393c3 with an empty HOME, 2026-12-22 from 09:30 UTC (both
configurations side by side), read from each bench's printed lines. Of: S
the schematic (every block but the DTC simulated from its netlist with its
estimated wire loads; the bench named where it is not the block's own), M the
phase-domain model on the blocks that its bench measured at that corner
(random jitter is an estimate from .noise and the ISF, labelled as one),
E the drawn DTC's extracted netlist (capacitance only), which every bench
of the DTC, the loop and the model simulates. The closed loop runs
at tt, ss and ff only. The mismatch figures (the DTC's 16 samples at tt)
are in the README's table; the flop's in the block figures above.

| figure | tt | ss | ff | ss_cold | ff_hot | of |
|---|---|---|---|---|---|---|
| VCO: band 0 at 0.3 V (GHz) | 3.3048 | 3.2011 | 3.4160 | 3.1972 | 3.4177 | S |
| VCO: band 15 at 0.9 V (GHz) | 3.9202 | 3.8282 | 4.0014 | 3.8340 | 3.9965 | S |
| VCO: least overlap of adjacent bands (%) | 113.5 | 92.7 | 127.4 | 101.4 | 111.3 | S |
| VCO: Kvco, least over the bands at 0.6 V (MHz/V) | 136.6 | 149.6 | 124.9 | 162.1 | 113.5 | S |
| VCO: Kvco, most over the bands at 0.6 V (MHz/V) | 180.2 | 179.1 | 177.2 | 195.3 | 168.1 | S |
| VCO: tail reference from rafin_bias (uA) | 49.8 | 45.6 | 54.7 | 44.5 | 56.7 | S |
| VCO: core and buffers with the bias's reference (mW) | 5.45 | 4.26 | 6.73 | 3.92 | 7.11 | S |
| VCO: differential swing, band 8 (Vpp) | 1.522 | 1.290 | 1.806 | 1.294 | 1.734 | S |
| VCO: least amplitude a side, band 0 at 0.3 V (V) | 0.337 | 0.282 | 0.399 | 0.290 | 0.399 | S |
| VCO: highest tank peak (V) | 1.587 | 1.474 | 1.726 | 1.465 | 1.704 | S |
| VCO: varactors' largest Vgs over a cycle (V; at most 1.65, SG13G2 Process Specification Rev. 1.2, section 2.1) | 1.29 | 1.16 | 1.43 | 1.15 | 1.41 | S |
| VCO: capacitance into vctrl (fF) | 407 | 378 | 430 | 348 | 427 | S |
| DTC: the range code the logic picks | 6 | 13 | 0 | 11 | 0 | E |
| DTC: one VCO period (282 ps) in codes at the pick | 187.6 | 182.3 | 182.8 | 185.7 | 180.3 | E |
| DTC: LSB about C0 at the pick (ps) | 1.503 | 1.547 | 1.543 | 1.519 | 1.564 | E |
| DTC: INL about C0 at the pick, no mismatch (ps) | 0.42 | 1.05 | 0.52 | 1.12 | 0.72 | E |
| DTC: delay of code 0 at the pick (ps) | 237.4 | 285.3 | 214.7 | 298.0 | 220.4 | E |
| DTC: code 0 to 255 at r = 0, the most range (ps; dtc_range) | 611.4 | 928.2 | 393.3 | 832.0 | 399.7 | E |
| DTC: time noise at C0 at the pick (fs rms) | 245 | 245 | 308 | 178 | 457 | E (.noise) |
| PFD: time noise (fs rms) | 293 | 453 | 205 | 339 | 295 | S (.noise) |
| PFD and pump: gain at code 7 (uA) | 225.5 | 201.2 | 258.6 | 189.9 | 271.9 | S (model bench) |
| Flop: zero against the PFD-and-pump zero, code 32 (ps) | -0.83 | -1.37 | +0.10 | -8.26 | +1.83 | S (model bench) |
| Divider: output edge spread over carry histories (ps) | 0.030 | 0.072 | 0.020 | 0.060 | 0.027 | S (model bench) |
| VCO: ISF rms (band at N = 29) | 0.407 | 0.422 | 0.392 | 0.435 | 0.392 | S (ISF) |
| Loop: least closed-loop bandwidth over the bands (MHz) | 1.82 | 1.87 | 1.74 | 1.94 | 1.70 | M |
| Loop: most closed-loop bandwidth over the bands (MHz) | 2.11 | 2.17 | 2.09 | 2.25 | 2.15 | M |
| Loop: least phase margin (deg) | 54.6 | 52.5 | 55.5 | 52.5 | 55.3 | M |
| Logic: reset to lock against the plant (us) | 10.74 | 10.79 | 10.27 | 10.76 | 10.90 | M |
| LMS (logic), N = 29.25, 150 us, against its end (%) | 0.032 | 0.028 | 0.032 | 0.120 | 0.015 | M |
| LMS (logic), its end against Tvco / LSB (%) | 0.20 | 0.35 | 0.76 | 0.14 | 0.46 | M |
| Fractional spur, worst over N, the LMS run at each near-integer N with its calibration channel (dBc) | -43.8 | -42.7 | -44.1 | -41.1 | -43.4 | M (DTC E) |
| Fractional spur, worst mismatch sample (dBc) | -35.0 | -34.4 | -34.9 | -34.7 | -35.2 | M (DTC E) |
| Fractional spur, flop offset 3 sigma off (dBc) | -43.8 | -42.6 | -44.2 | -41.1 | -43.2 | M (DTC E) |
| Random jitter, fractional, 10 kHz-30 MHz (ps rms, estimate) | 0.51 | 0.75 | 0.69 | 0.72 | 0.84 | M |
| Random jitter, integer N = 29 (ps rms, estimate) | 0.47 | 0.73 | 0.63 | 0.69 | 0.81 | M |
| Loop: the DTC's range code (the logic's pick from the loop bench's DTC run at range 0, preset and held) | 6 | 13 | 0 |  |  | E |
| Loop: mean LO frequency error over the last 1 us (ppm) | 3.12 | 2.48 | 3.41 |  |  | S and E |
| Loop: largest edge error over the last 1 us (ps) | 12.44 | 10.45 | 3.59 |  |  | S and E |
| Loop: lock detector set over the last 1 us | 1 | 1 | 1 |  |  | S and E |
| Loop: 125 MHz reference spur (dBc, the reference's edges jittered: 0.55 / 0.60 / 0.45 ps rms, seeded) | -74.1 | -76.5 | -79.1 |  |  | S and E |
| Loop: every analog block (mW) | 6.64 | 5.33 | 8.13 |  |  | S and E |
| Loop: model against transistors on the start error (%) | 13.8 | 13.7 | 12.9 |  |  | S and E, and M |
| Loop: LMS end against the loop's own optimum (%) | +0.17 | -0.69 | -0.78 |  |  | S and E |
| Loop: band at N = 28.7 | 8 | 11 | 5 |  |  | S and E |
| Loop: Kvco at the preset (MHz/V) | 158.4 | 152.0 | 140.2 |  |  | S and E |
| Loop: control voltage, mean over the last 1 us (V) | 0.6266 | 0.5005 | 0.6157 |  |  | S and E |
| Loop: control voltage ripple, peak to peak (mV) | 36.6 | 29.9 | 33.0 |  |  | S and E |
| Loop: a 50 ps start error (feedback late, the reference following the feedback's start-up) to within 20 ps (us) | 0.205 | 0.218 | 0.161 |  |  | S and E |
| Loop: closed-loop seconds a ns at the 6 ps bound (the host's speed) | 1.777 | 1.650 | 1.886 |  |  | run time |
| DTC drawn alone: code 0 to 255 at r = 0 (ps) | 611.4 | 928.2 | 393.3 | 832.0 | 399.7 | E (signoff/rafin_dtc.toml: the same netlist and figures) |

### The LMS's convergence against the fractional offset

The time from the LMS's start (the calibration's start on a near-integer
channel) until the gain register stays within 2 % / within 0.5 % of Tvco /
LSB to the run's end, in us, worst of a +30 % and a -30 % start, the flop's
measured offset and its trim, the logic's rule (rafin.model.lms_run, tested
tick by tick against the RTL); '-': not within the bound at the run's end
(431 us on a near-integer channel, 300 us elsewhere). Model, on each corner's
schematic block figures, CI17 (the model bench's model_lms_convergence.csv).
The 2 % time is the acquisition gear's 8192 updates (65.5 us) almost
everywhere; a '-' in the 0.5 % column is a gain that ends more than 0.5 %
from Tvco / LSB, where the DTC's INL moves the loop's own optimum, not a run
that has not settled.

| offset from 29 | near (calibration) | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| +20 kHz | yes | 66 / 67 | 66 / 275 | 65 / 66 | 66 / 175 | 65 / 131 |
| -20 kHz | yes | 66 / 67 | 67 / 237 | 65 / 131 | 65 / 138 | 66 / 131 |
| +50 kHz | yes | 66 / 66 | 66 / 149 | 65 / 96 | 65 / 131 | 65 / 66 |
| -50 kHz | yes | 66 / 67 | 67 / 134 | 65 / 130 | 65 / 67 | 65 / 131 |
| +100 kHz | yes | 66 / 131 | 66 / 67 | 65 / 66 | 65 / 131 | 65 / 67 |
| -100 kHz | yes | 65 / 131 | 66 / 66 | 65 / 131 | 65 / 66 | 65 / 143 |
| +200 kHz | yes | 66 / 131 | 66 / 131 | 65 / 130 | 65 / 131 | 65 / 161 |
| -200 kHz | yes | 65 / 131 | 67 / 131 | 65 / 131 | 65 / 66 | 65 / 192 |
| +500 kHz | yes | 65 / 66 | 66 / 141 | 65 / 98 | 66 / 427 | 65 / 143 |
| -500 kHz | yes | 65 / 66 | 65 / 140 | 65 / 131 | 65 / 416 | 66 / 142 |
| +1 MHz | yes | 66 / 404 | 66 / 346 | 65 / 66 | 65 / 375 | 65 / - |
| -1 MHz | yes | 66 / 68 | 67 / 389 | 65 / 151 | 66 / 402 | 66 / 184 |
| +2 MHz | no | 65 / 243 | 71 / 159 | 13 / 293 | 40 / - | 50 / - |
| -2 MHz | no | 58 / 229 | 66 / 69 | 13 / 290 | 60 / 299 | 39 / - |
| +5 MHz | no | 64 / 69 | 65 / 69 | 50 / - | 68 / 158 | 249 / - |
| -5 MHz | no | 64 / - | 65 / 66 | 63 / - | 65 / 67 | 74 / - |
| +10 MHz | no | 65 / - | 65 / 272 | 65 / 298 | 66 / 172 | 69 / - |
| -10 MHz | no | 65 / 287 | 67 / 136 | 65 / - | 65 / - | 69 / - |
| +20 MHz | no | 66 / 172 | 66 / 296 | 65 / 299 | 67 / 277 | 65 / - |
| -20 MHz | no | 65 / 66 | 66 / 284 | 66 / 290 | 67 / 299 | 65 / - |

## The loop bench's step bound

The transistor loop is a feedback system whose trajectory moves with the
transient's step bound, so the bench's bound is the coarsest at which its
rows' figures have stopped moving: lock, step_match and the reference spur
within 1 ppm, 2 points and 2 dB of the finest bound that runs.

Noiseless runs, the tree of 6409f14 with only T_MAXSTEP changed (Known facts
about the tools and the kit, section "Learned on the loop's step and the
hosts (2026-12-22)"; the 6 ps run at tt again here, `signoff sim
signoff/rafin.toml loop --corner tt`, 2026-12-22 01:26-01:53 UTC, the same
figures to the printed digit; at 4 ps that deck stopped at 1.062 us,
"timestep too small"); schematic:

| bound | tt: lock ppm / qnc ps / step_match % / ref spur dBc / LMS vs loop optimum % | ss | ff |
|---|---|---|---|
| 10 ps | 5.63 / 11.41 / 8.6 / -79.6 / -0.25 | 1.93 / 12.57 / 12.6 / -86.1 / -2.27 | 6.60 / 10.67 / 3.6 / -73.1 / -0.88 |
| 8 ps | 4.38 / 10.52 / 3.3 / -75.9 / -0.38 | 1.47 / 14.21 / 6.7 / - / -1.73 | 5.66 / 7.86 / 9.5 / - / -0.95 |
| 6 ps | 3.80 / 12.29 / 4.9 / -74.0 / +0.57 | 3.07 / 8.78 / 2.1 / -77.0 / -0.03 | 5.37 / 5.53 / 11.5 / -80.0 / -1.16 |
| 5 ps | 3.58 / 11.88 / 6.0 / -73.8 / +0.54 | 2.52 / 10.15 / 1.4 / -75.8 / -1.43 | 5.74 / 5.20 / 12.0 / -78.9 / -1.39 |

So 6 ps: within 0.6 ppm, 1.1 points and 1.2 dB of 5 ps at all three. The
LMS's end and qnc scatter at every bound in these noiseless runs (the LMS
rests anywhere in its dead zone, about LSB / (Tvco / 2), 2.4 % at ss); the
bench now dithers the flop's sign with a seeded jitter of the reference's
edges, the model's random jitter at the corner (0.55 / 0.60 / 0.45 ps rms),
and its XSPICE bridges' timing keeps their breakpoints apart, which let the
deck run at 4 ps (the failure note on the step study).

The bench as built (the jitter, the tail on the bias block's bandgap copy,
the logic of this tree), `signoff sim signoff/rafin.toml loop --corner C`
with T_MAXSTEP at 6 ps and, by RAFIN_LOOP_MAXSTEP, at 4 ps; schematic:

| bound | tt | ss | ff | run |
|---|---|---|---|---|
| 6 ps | 4.14 / 9.75 / 4.6 / -74.7 / -1.45 | 1.59 / 11.77 / 4.6 / -74.0 / -1.25 | 3.93 / 5.17 / 12.7 / -79.0 / -1.11 | 2026-12-22 02:47-03:16 UTC, 1.053 / 1.003 / 1.126 s a closed-loop ns |
| 4 ps | 3.82 / 10.74 / 7.0 / -74.4 / -1.61 | 0.67 / 11.42 / 2.2 / -73.3 / -1.31 | 4.19 / 6.73 / 13.5 / -76.3 / -1.17 | 2026-12-22 03:06-03:43 UTC, 1.340 / 1.263 / 1.394 s a closed-loop ns |

Against 4 ps, the finest bound run with this deck, 6 ps holds lock within
0.9 ppm and the spur within 0.7 dB at tt and ss, and step_match within 0.8
points at ff, but step_match moves 2.4 points at tt and ss and the spur 2.7
dB at ff: outside the criterion by 0.4 points and 0.7 dB (`signoff/pending`,
loop_step). Every row is met at both bounds. Beside them the LMS's end
against the loop's own optimum (lms_loop, within 2 %) spreads -1.45 / -1.61 %
(tt), -1.25 / -1.31 % (ss), -1.11 / -1.17 % (ff) over the two bounds, and
qnc 9.75 / 10.74, 11.77 / 11.42, 5.17 / 6.73 ps.

## Plots

Each PNG says in its Description field that it is generated, and by which
script; `make plots` redraws the first two from the last vco and loop runs
at tt. All three are redrawn from CI run CI14 (a clean clone of 3fd0944,
2026-12-21), whose blocks and logic are this tree's.

- `doc/vco_tuning.png`: the VCO's frequency against vctrl in each of the 16
  bands, the 0.3-0.9 V window and 3.55-3.70 GHz marked (schematic, tt;
  `benches/vco_plot.py` from the vco bench's `vco_tuning.csv`, CI14,
  08:30-08:34 UTC).
- `doc/loop_lock.png`: the transistor loop's lock transient at tt, N = 28.7:
  the feedback-to-reference edge error at each reference edge, and vctrl
  with its mean over each 8 ns period (schematic, the whole logic
  co-simulated; `benches/loop_plot.py` from the loop bench's
  `loop_edges.csv` and `loop_vctrl.csv`, CI14, 08:30-09:40 UTC). The edge
  error is of a noiseless run: it is the loop's settling and its
  deterministic residue, not random jitter.
- `doc/phase_noise.png`: the closed loop's output phase noise by source
  (VCO, pump, filter, reference, bias pushing, DTC, PFD) and their total, at
  the fractional N where the jitter is worst, N = 29.4, band 10, pump code 5,
  3.675 GHz (model, an estimate from schematic .noise and the VCO's impulse
  sensitivity; the DTC's residual adds 0.276 ps rms beside it;
  `benches/model_plot.py` from the model bench's `model_noise.csv`, CI14,
  tt, 09:03-09:15 UTC).
- `doc/dtc_layout.png`: the drawn DTC (below).
- `doc/logic_layout.png`: the logic's routed layout, run F1 (its section
  below; `flow/layout_png.py`).

## The drawn DTC (extracted)

`layout/rafin_dtc.py` draws rafin_dtc (`analog/rafin_dtc.spice`, one file:
the schematic carries no estimated wire loads) with the kit's SG13_dev
PCells: 887 MOS fingers and 8 MIMs, in one row of columns, the chain at
the left with the four range legs and their inverters above it, then one
column a bit (its two gate-buffer inverters, its switch above them, its MIM
in the cap band above); the script's header gives the floorplan and the
rules it leans on. `make layout` writes `build/layout/rafin_dtc.gds` and
`doc/dtc_layout.png`. Both configurations simulate its extraction
(capacitance only): `signoff/rafin.toml` (the dtc, loop and model benches:
the rows dtc_range, dtc_inl, ref_spur and the model's rows read the drawn
block) and `signoff/rafin_dtc.toml` (kind analog: DRC, LVS against the
schematic, the extraction, the row dtc_range on the drawn block alone, and
a planted cut in node a's Metal2 line, `tests/faults/layout_dtc_cut_strap.patch`,
that LVS must catch). The benches fold the extraction's parallel fingers
into m= instances (`rafin/netlist.py`; 93 instances): exact without
mismatch (the DTC before its range legs read codes 0, 254 and 255 within
0.001 ps of the unfolded 846-instance netlist, 5.5 s of ngspice against
30.0 s, tt, 2026-12-22 06:52-06:58 UTC), while a mismatch sample keeps each
set of switch fingers as 8 instances, since the kit draws its width and
length deviations once an instance (so those deviations are some 4 times
the 128 independent fingers' for bit 7: pessimistic).

![DTC layout](dtc_layout.png)

The range. The DTC's LSB at one drive moves some 2.4 times over the
corners, so four binary range legs beside I2's PMOS add drive (1 / LSB grows
as 10 + r, r = 0..15), and the logic picks r from the LMS's gain at range 0
(the range calibration, The logic). Run **CI19** (the drawn DTC's
configuration; run **D5**, `signoff sim signoff/rafin.toml dtc --corner
tt,ss,ff,ss_cold,ff_hot --samples 0` on the same tree's DTC, 2026-12-22
08:38-08:43 UTC, read every figure the same to the printed digit; the
extracted block; INL and LSB about the best-fit line over the span's
measured codes, every 4th with the codes before the carries,
`rafin.measure.inl_centred_sampled`):

| corner | K at r = 0, codes a period (LSB) | r picked | codes a VCO period (282 ps) at the pick | LSB at the pick | INL at the pick, no mismatch | range at r = 0 (dtc_range) | range at the pick |
|---|---|---|---|---|---|---|---|
| tt | 117.2 (2.406 ps) | 6 | 187.6 | 1.503 ps | 0.42 ps | 611.4 ps | 381.9 ps |
| ss | 77.5 (3.640) | 13 | 182.3 | 1.547 | 1.05 | 928.2 | 391.3 |
| ff | 182.4 (1.546) | 0 | 182.8 | 1.543 | 0.52 | 393.3 | 393.2 |
| ss_cold | 86.3 (3.267) | 11 | 185.7 | 1.519 | 1.12 | 832.0 | 385.8 |
| ff_hot | 179.6 (1.570) | 0 | 180.3 | 1.564 | 0.72 | 399.7 | 399.7 |

Every corner picks a range with 180-188 codes a period (170-195 asked; a
gain started 30 % high then asks at most 244 codes). The nominal INL at the
pick is under 1 ps at tt, ff and ff_hot but 1.05 and 1.12 ps at ss and
ss_cold, against the well-under-1 ps aimed at: the extracted curve's bow
and its bits' residual weights (below); `signoff/pending` (dtc_straight).

Straightness. Each bit's plate net carries a fixed wiring load (its via
stack to TopMetal1, its strap and its piece of the plate bus, about 1 fF to
vss on p0..p3), so with MIMs of 2^k units the first extraction stepped back
at every carry into bits 5-7 (INL 2.73 ps about C0, DNL 5.07 ps, tt); bits
1-7's MIMs are grown so that each weighs 2^k times bit 7's unit on the
extraction (four rounds of the every-code deck at tt), and bit 7 some 0.3 %
more for the step at code 128 (the failure note on the plates' fixed load).
The switches are 1 um and I3 8 / 4 um, against the bow at the picked range
(the failure note on the DTC's bow at the picked range).

| figure (extracted layout unless named) | result | run |
|---|---|---|
| area (bounding box) | 6293.0 um^2, 208.9 x 30.1 um (5768.5 um^2 before the range legs and the grown MIMs) | CI19 (lvs) |
| DRC; LVS | no violation; the devices and 16 ports match | CI19 |
| wiring capacitance, all nets | 439.3 fF (243 capacitors) | CI19 (pex) |
| node a; x1, x3, out | 83.7 fF (64.5 fF before the legs and the grown MIMs); 7.6, 4.0, 2.1 fF | CI19 (pex netlist) |
| bit 7's gate line g7, its buffer's e7, its plate p7; leg 3's middle node q3 | 78.3, 57.2, 45.7; 5.3 fF | CI19 (pex netlist) |
| supply sensitivity at r = 0, tt (1.19 against 1.21 V) | code 0 -0.029 ps/mV; code 128 about -0.51 ps/mV; the LSB -0.16 %/mV (2.444 against 2.368 ps); the range pick moves from 6 to 5 at 1.21 V | DV: `signoff sim signoff/rafin.toml dtc --corner tt --samples 0 --at vdd=1.19,1.21`, 2026-12-22 08:55-09:00 UTC |
| ngspice time a corner (folded extraction) | 96-115 s, two at a time beside the main configuration's runs | CI19 |
| mismatch, 16 samples at tt (dtc_inl, at most 2 ps), each its own gain run and pick | INL about C0 0.41 to 1.03 ps (mean plus three sigma 1.30 ps), every sample monotonic (least step 0.12 ps, at the carry into bit 7), DNL 0.37-1.44 ps, picks 5 (6 samples) and 6 (10), 176.3-187.4 codes a period, LSB 1.505-1.600 ps, power 128.7-129.6 uW at 125 MHz; 234-348 s of ngspice a sample. The DTC before its range and the grown MIMs (schematic, one instance a switch bit) read 0.46-2.26 ps, 2 above 2 ps, 5 stepping back (CI17); the drawn DTC with MIMs of bit 7's unit but bit 7 25 nm shorter stepped back in 4 of 16 (-0.30 ps at worst), INL 0.39-1.24 ps (2026-12-22 08:12-08:34 UTC) | CI19 |
| the DTC before its range, in the loop (no range legs, MIMs of 2^k units, extracted) | tt / ss: lock 3.28 / 0.43 ppm, qnc 11.84 / 9.86 ps, step_match 7.9 / 16.8 %, spur -74.1 / -74.5 dBc | X1: `signoff sim signoff/rafin.toml loop`, 2026-12-22 06:51-07:35 UTC |

## The logic

`rafin_core` (rtl/rafin_core.sv) is the top: the register block
`rafin_regs`, the start-up sequencer `rafin_seq` and the lock detector
`rafin_lockdet` run on the reference's rising edge; the accumulator
`rafin_accum` (the DTC code centred on C0 = 128), the LMS `rafin_lms`
(sign-error on the residue's first difference, with an acquisition and a
tracking gear and an IIR smoother of the gain before the DTC) and the flop's
offset trim `rafin_trim` (in rtl/rafin_lms.sv) run on the divider output's
falling edge. Each clock domain has its own reset synchroniser; the
crossings are listed in the core's header.

Registers (4-bit word address, 32-bit data, written on the reference clock;
the reset words are rafin_core's reset parameters as cfg_rdata reads them):

| address | register | fields | reset |
|---|---|---|---|
| 0x0 | CTRL | restart [0] (pulse), preset mode [1], integer mode [2], LMS fine gear [3], LMS freeze [4], LMS off [5], clear loss of lock [6] (pulse), gain snapshot [7] (pulse) | 0x00000000 |
| 0x1 | FREQ | N's integer part [24:20] (16..31), its 20-bit fraction [19:0] | 0x01CB3333 (N = 28.7) |
| 0x2, 0x3 | ICP_LO, ICP_HI | the pump code of each band, 4 bits a band, band 0 in ICP_LO[3:0] (reset: code 6 in bands 0-7, code 5 in bands 8-15, from the measured Kvco) | 0x66666666, 0x55555555 |
| 0x4 | LMS | step [3:0], tracking step [7:4] (each read as -4..11: mu = 2^-step codes, so 12-15 give 16, 8, 4, 2 codes), IIR shift [10:8], updates before the tracking gear [31:16] | 0x2000034F (field 15: mu = 2, tracking step 4, shift 3, 8192 updates) |
| 0x5 | GAIN_PRE | the DTC gain's preset, codes per VCO period in Q8.16 | 0x007A3333 (122.2 codes) |
| 0x6 | PRESET | band [3:0], pump code [7:4] (preset mode) | 0x00000078 (band 8, code 7) |
| 0x7 | SEQ0 | bias wait [7:0], settling [15:8], count window (log2, 4..10) [19:16], count tolerance [27:20] | 0x00480840 (64, 8, 256 cycles, 4) |
| 0x8 | SEQ1 | close wait [11:0], LMS delay [27:16] | 0x00200080 (128, 32) |
| 0x9 | LOCK | clean cycles to lock [7:0], unclean cycles to loss of lock [15:8] | 0x00000240 (64, 2) |
| 0xA | STATUS (read) | state [3:0], band [7:4], lock [8], loss of lock [9], band_fail [10], LMS gear [11], snapshot valid [12], in_cal [13] (the accumulator at the calibration word), near [14] (the channel is near integer N: it calibrates before RUN), last count [27:16] | |
| 0xB | GAIN (read) | the LMS gain's snapshot | 0x007A3333 |
| 0xC | TRIM | the sign flop's offset trim: preset [5:0] (reset 32, balanced), hold [6], load [7], T = 2^x in the acquisition [10:8] and tracking [14:12] gears; the live code [21:16] (read) | 0x00205220 (32; T = 4 and 32; code 32) |
| 0xD | RANGE | the DTC's range code preset [3:0], range hold [4] (1: the range stays at the preset, no range calibration), the range code now [11:8] (read); STATUS[15] reads 1 once the range is picked | 0x00000000 (range 0, calibrated) |

The sequence from reset, in reference cycles of 8 ns: bias on for 64; a
binary band search of four trials, each 8 cycles of settling and a count of
the divider's cycles over 256 reference cycles with the filter held at vmid
(one count is about 14 MHz); a check count when the search ends on band 0 or
15, and band_fail when that band misses the window by more than 4 counts;
the loop closed for 128, the DTC on for 32, then the LMS on. Lock is 64
clean cycles in a row (a clean cycle has the divider high at the reference
edge and one divider count in the cycle); two unclean cycles in a row drop
it and set the sticky loss-of-lock flag. In preset mode, as the transistor
loop starts, the search is skipped and the DTC is on one cycle after
release. Integer mode gives the accumulator fraction 0: p = N - 16 and DTC
code C0 = 128 (the mid code, the DTC's code while off) on every cycle, the
LMS held.

The range calibration (`rafin_range` in `rtl/rafin_core.sv`, in the
divider's domain): the DTC's LSB moves some 2.4 times over the corners at
one drive (1.56 ps at ff_hot to 3.63 ps at ss at range 0, extracted), so
the LMS starts at range 0 from GAIN_PRE and, when its acquisition gear
ends (gear_count updates), the logic holds the LMS and the trim for 45
ticks, picks the range r' whose gain K (10 + r') / (10 + r) lies nearest
182 codes a VCO period (a tie to the smaller r'; `rafin/dtc_range.py` is
the same rule in Python, and `rtl/tb/tb_range.sv` checks the RTL against it),
sets dtc_r and loads the LMS with the rescaled gain, then runs the
acquisition gear for gear_count / 8 more updates (8.2 us) before the
tracking gear. With RANGE[4] = 1 the range stays at RANGE[3:0] (the
transistor loop bench's case: it presets the range that the rule picks
from its own DTC run at range 0). The picks on the drawn DTC's extraction:
5 (tt), 13 (ss), 0 (ff), 11 (ss_cold), 0 (ff_hot), for 176-186 codes a
VCO period (the drawn DTC's section).

In ngspice the logic runs through d_cosim with Icarus Verilog
(`simulation="ivlng"`): Icarus keeps a wrapper's ports in the order written,
needs no build step beyond `iverilog`, and runs the same sources as the unit
benches, where Verilator's `vlnggen` reorders ports and needs a C++ build.
Each wrapper has one input vector and one output vector (rafin_core_cosim a
second output vector for the trim nets). The loop bench co-simulates the
whole logic through `rtl/rafin_core_cosim.sv`, which wraps `rafin_core` (din
= {sign, rst_n, clk_ref, clk_div}, dout = {dtc_r[3:0], p[3:0], dtc[7:0], band[3:0],
icp[3:0], hold, bias_en, lock, lol, band_fail} and a second output port
dtrim = {saff_sa[4:0], saff_sax, saff_sb[4:0]}, the flop's trim nets, most
significant bit first) with its register port tied off and the presets
(band, pump code, DTC gain, LMS gears, the DTC's range, held) as its reset values in preset mode;
its lock detector is bridged, so the loop prints lock_flag. The dynamic
outputs (dtc_r, p, dtc, lock) go through dac bridges, the trim nets through dac
bridges and 500 ohm each; the static ones (band, pump code, hold, bias
enable) are constant logic levels of the bench (each through 500 ohm), since
d_cosim gives no output in the operating point. `rtl/rafin_cosim.sv` (the
accumulator and the LMS alone) is the loop bench's other choice of its
constant `LOGIC`, for exploratory runs. Both wrappers write the LMS's gain
at every divider tick to a file when compiled with `RAFIN_GAIN_LOG` (the
loop bench's probe: it prints the gain at the LMS's start and end).

The logic's bench `logic` (cocotb on Icarus) runs `rafin_core` against the
plant of `rafin/plant.py` with each corner's tuning curves from
`tests/cases/` (the vco bench's runs, named in each file's first lines), and
an Icarus reset test of the whole logic; a planted fault (the LMS's sign
flipped, `tests/faults/logic_lms_sign.patch`) must make it fail.

## The logic's layout

`flow/run_flow.py` (`make flow`; not a bench of the sign-off run yet, as a run takes some 100 minutes) takes `rafin_core`
through the kit's stock OpenROAD-flow-scripts platform ihp-sg13g2
(`flow/config.mk`, `flow/rafin_core.sdc`): Yosys with its slang front end,
floorplan, placement, clock tree, global and detailed routing, fill cells,
OpenRCX extraction; then OpenROAD's timing at the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners, one session a corner, on the
routed database with the extracted parasitics and the SDC's 5 % derate
(late 1.05, early 0.95, cells and nets) at a 7.5 ns clock on clk_ref and
clk_div; then the kit's KLayout DRC deck (density rules left to the chip)
and the kit's KLayout LVS of the GDS against the routed netlist. Run **F1**:
`signoff sim signoff/rafin.toml flow` (with the bench then listed in the configuration), 2026-12-21
12:51-13:31 UTC for the flow (2362 s: 29.7 minutes of them detailed
routing), which then stopped at a parasitics check that counted the clock
tree's dummy loads; its timing, DRC and LVS were read again on its results
by `python3 flow/run_flow.py --checks` (from 13:32 UTC; stopped at 14:20 UTC in the DRC deck's last table, the LVS run by hand meanwhile with the same command). Figures of the
routed layout (extracted parasitics, OpenRCX with the platform's rules):

![The logic's routed layout](logic_layout.png)

| figure | result | run |
|---|---|---|
| die; core | 658.5 x 658.5 um; 623.0 x 619.9 um, 386235 um^2 | F1 |
| cells (no fill) | 11899: 601 flops, 7127 gates, 374 inverters, 3376 repair buffers, 147 clock buffers and 273 clock inverters, 1 antenna diode | F1 |
| cell area (logic_area's figure); utilisation | 141026 um^2; 37 % of the core | F1 |
| detailed routing | 0 violations | F1 |
| setup slack, worst (total) | slow -6.109 ns (-268.2 ns), fast -1.738 ns (-58.5 ns): the specification's "no negative slack" is not met | F1 (--checks) |
| hold slack, worst | slow 0.086 ns, fast 0.058 ns | F1 (--checks) |
| kit DRC (no density rules) | 37 of the deck's 38 tables: 0 markers; the sg13g2_maximal table unfinished after 48 minutes (stopped; 0 markers in its partial database), so no figure | F1 (--checks, 13:32-14:20 UTC) |
| kit LVS (deep, strict ports) | netlists match: 11899 instances, 115 signal ports and VDD, VSS | F1 (the bench's LVS command by hand, 14:03-14:12 UTC, 542 s) |

The worst setup paths start at the sign input and end in the LMS's gain
register (the update in one tick, with the sign 1.4 ns into clk_div's
cycle); the others are listed in the failure note on the flow's first run,
which names the fix: pipelining of those paths in the RTL. Open: setup at
both corners, the DRC deck's last table, and the bench's run time (39
minutes for the flow and more than 48 for the DRC deck on two threads,
against a CI of 60 minutes).

## The second design pass

Commit 8427b23 holds a second pass over the blocks and benches, measured on
their own benches on 2026-12-19 (schematic): a symmetric arbiter for the
flop, a DTC with 1 um switches and its units in 58 instances (nominal INL
0.21 ps at tt), a divider that retimes its output on the input clock (0.01 ps
between ratios), a shorter PFD reset path, filtered bias mirrors, an RC in
front of the varactors, the coil's temperature coefficient, a loop bench that
starts from the analog core's operating point, and the model bench. Its loop
did not lock in shortened runs, and its divider divided by 16 from the whole
loop's operating point. This tree takes from it the arbiter flop with its
bench (in the loop since run L) and the model bench; the other blocks are
those that lock in the loop. A third attempt at the divider's speed (commit
f33ba90, not merged and not in this repository) was no faster at ss and ss_cold; see
`signoff/pending`.

## Layout of the tree

| folder | what is in it |
|---|---|
| `analog/` | one SPICE subcircuit a block, its header giving the topology and every size's reason; `rafin_mmd` and `rafin_pll` are the levels above the leaves |
| `rtl/` | the logic in SystemVerilog: `rafin_core` and its modules, the two d_cosim wrappers; `rtl/tb/` their Icarus benches |
| `benches/` | one bench a block and analysis (`<block>_tb_<analysis>`), the logic's cocotb bench (`logic_tb_cocotb.py` runs `logic_tests.py`), and the plot scripts |
| `rafin/` | product code in Python: `measure` (edges, frequency, phase error, spur), `bench` (the benches' ngspice runner and reader), `plant` (the phase-domain plant the logic closes its loops around), `logic_run` (the logic in Icarus against the plant), `model` (the phase-domain noise and lock model); their tests are in `tests/` |
| `tests/` | the pytest tests; `tests/cases/` the tuning curves the logic bench uses, with their generator; `tests/faults/` the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `layout/` | `rafin_dtc.py`, the DTC's layout script (klayout.db with the kit's PCells; `make layout`) |
| `signoff/` | `rafin.limits.toml` and `rafin_dtc.limits.toml` (the specification's rows, locked), `rafin.toml` (cells, benches, faults), `rafin_dtc.toml` (the drawn DTC: kind analog), `pending` |
| `doc/` | the plots and `doc/failures/`, a note for each design failure met |
