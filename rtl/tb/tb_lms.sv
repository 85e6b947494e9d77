// tb_lms: self-checking Icarus bench of rafin_lms (with rafin_accum for the
// closed-correlation cases, and rafin_trim for the closed loop near integer
// N).
//
// The rule under test: K <= K + mu * sgn * d, d = res - res_prev (the
// residue's first difference, res_prev the residue of the previous tick),
// mu = 2^-step codes, the update rounded to nearest (add half, shift
// right), the gain clamped to GAIN_MIN..GAIN_MAX; with centred = 1 (the
// calibration's regressor, rafin_core's CAL) d is replaced by the centred
// residue x = res - 2^19, with the same shift, rounding and clamp.
//
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    the x check sees x before reset; in reset gain = GAIN_RST, no x
//   step     (dut) a constant residue (d = 0) leaves the gain, whatever the
//            sign; exact updates at step = 2 (mu = 1/4): d = +0.5 (residue
//            0.25 -> 0.75) moves the gain by +1/8 code (8192 LSB of Q8.16)
//            when the feedback led (sign = 1) and by -1/8 when it lagged;
//            d = -0.5 the opposite way; step = 11 (the smallest) still moves
//            8 LSB at d = +0.25
//   round    (dut) the rounding to nearest at field 14 (mu = 4 codes,
//            shift 2): updates of d / 4 LSB for d = +-1, +-2, +-5, +-6, +-7
//            (halves go up: +1.5 -> +2, -1.5 -> -1, +0.5 -> +1, -0.5 -> 0),
//            for both signs; and at step 4 (shift 8) d = 383, 384, -384
//   period   (dut) a constant sign over whole residue periods leaves the
//            gain where it was: the residue k/8 (d = +1/8 seven ticks, -7/8
//            on the wrap) at step 2, exact steps of +2048 and -14336 LSB, so
//            the gain is back at its start after each of 100 periods (and
//            moves 14336 LSB within one), for sign = 1 and sign = 0
//   bigstep  (dut) the fields 12..15 are steps -4..-1, the residue
//            alternating 0.5, 0.75 (|d| = 0.25) and the sign following d
//            (or against it): field 12 (mu = 16) moves exactly +-4 codes a
//            tick, field 15 (mu = 2) 0.5 code, field 13 (mu = 8) -2 codes;
//            the largest update (mu = 16, |d| = 2^20 - 1 LSB of residue:
//            16 codes) stops at GAIN_MAX from 249 codes and at GAIN_MIN from
//            40 codes without wrapping
//   hold     (dut) en = 0 holds the gain while d and the sign would move
//            it; load copies the preset, before en
//   clamp    (dut) updates stop at GAIN_MAX and GAIN_MIN
//   centred  (dut) centred = 1: at step 2 (shift 6) the residue 0.75 moves
//            the gain +4096 LSB (x = +1/4; d would give +8192, or 0 for the
//            repeat) on each tick, -4096 when the feedback lagged, 0.25
//            -4096, 0.5 nothing, 0 with sign 0 +8192, 1 - 2^-20 +8192
//            (rounded); back to centred = 0, the residue 0.25 after 1 - 2^-20
//            gives d = -786431, -12288 LSB (res_prev ran through the
//            centred ticks); the rounding at field 14 (x = +2 -2 +6 -6: 1 0
//            2 -1 LSB); a constant sign over 100 periods of the residue r0 +
//            k/8 moves the gain by mu (r0 - 1/16) 2^20 a period, -819200 LSB
//            at r0 = 0 and none at r0 = 1/16 (the mean of x, which the flop's
//            trim nulls in the logic); at mu = 16 x = -2^19 stops at GAIN_MIN
//            from 40 codes and x = 2^19 - 1 at GAIN_MAX from 249. Wrong
//            variants tried on copies of rafin_lms.sv (2026-12-22, Icarus
//            13.0) fail these checks: the centring at 2^18 (3 checks), the
//            centred input ignored (5), the sign reversed in the centred
//            path alone (5)
//   loop     (dut) the residue of rafin_accum at N = 28.7 drives a DTC of
//            1.75 ps per code against a 278.75 ps VCO period (optimum 159.28
//            codes per period); the phase error is
//            c + (dtc - 128) * LSB - (acc - 1/2) * Tvco plus +-1 ps of seeded
//            dither, c is settled by an accumulation as the loop's filter
//            would, and the sign is 1 when the error is negative (feedback
//            early). From 10 % low and from 10 % high the gain must move
//            toward the optimum and end within 0.5 % of it; with the sign
//            swapped it must run away from the optimum
//   offset   (dut) with the optimum gain and a constant sign at N = 28.7
//            over 10000 ticks at step 4, the gain moves by exactly the sum
//            of the rounded updates that the bench computes from the
//            residues it reads, and by less than 0.05 code: d telescopes,
//            so the unrounded updates sum to (last residue - first) * mu,
//            at most 1/16 code, and the rest is rounding
// A second instance with gears and smoother settable, dut_g:
//   gear     step 2 for gear_count = 100 updates, then step_fine 6: |d| =
//            0.25 with the sign following d moves +4096 LSB a tick for
//            exactly 100 updates, then +256 (409600, then 2560 in 10
//            ticks); fine = 1 forces the small step; a load restarts the
//            acquisition gear; gear_count = 0 starts in the tracking gear
//   iir      iir_shift = 0: gain_dtc = gain on every tick; iir_shift = 3:
//            a load reaches gain_dtc at once, a steady ramp of r LSB a tick
//            makes gain_dtc lag by 8 r (+-2 %), a held gain is reached within
//            1 LSB after 300 ticks
//   loop_gear (dut_g) with gears (step 3 for 3000 updates, then 7) and the
//            smoother (iir_shift 3) driving the DTC through the accumulator
//            in the phase model of `loop`: from 30 % low and 30 % high the
//            smoothed gain ends within 0.5 % of the optimum
//   loop_big (dut_g) mu = 8 codes (field 13) for 24 updates, then 1/16, in
//            the same phase model from 10 % low and high: within 5 % after
//            the 24 updates, within 0.5 % at the end
// The closed loop near integer N, dut_i with rafin_trim (trim_i) and its own
// accumulator (acc_i):
//   loop_int N = 28.9958 (FRAC 1044172 = round(0.9958 * 2^20)), whose
//            residue's fundamental, 0.0042 fref = 0.52 MHz, lies inside the
//            loop's bandwidth: the feedback edge's lateness x is the state
//            of a discrete type-II loop stepped per reference edge, the
//            matrix exponential of rafin.model.LoopSim for the filter as
//            built (R1 8 kohm, C1 75.09 pF, C2 3.602 pF, R3 15 kohm, C3
//            0.8 pF + 284.872 fF of varactor, tt), Kvco 160 MHz/V, a
//            PFD-and-pump gain of 224.8 uA at 125 MHz (unity gain at
//            1.42 MHz, 54.1 deg, closed-loop bandwidth 2.48 MHz:
//            rafin.model.loop_figures); each edge's error is
//            e = x + (dtc - 128) * LSB - (acc - 1/2) * Tvco, its charge
//            enters the filter, and the sign is that of a flop whose zero
//            is +2 ps from the loop's (e < zero: the feedback led), less
//            0.52 ps a code of trim_i's code above 32. The DTC's LSB is
//            2.28 ps (tt) against Tvco = 275.90 ps (optimum 121.01 codes);
//            the LMS at the register block's reset values (field 15, mu = 2, for 8192
//            updates, then step 4, iir_shift 3), the trim at shifts 2 and 5.
//            From 30 % high and 30 % low the smoothed gain must end within
//            2 % of the optimum after 12000 ticks (96 us) and the trim's
//            residual offset within 1 ps. The former (res - 1/2) regressor
//            in that loop runs to a clamp (tests/test_lms_mutants.py).
`timescale 1ps / 1ps

module tb_lms;
  localparam logic [23:0] G1593 = 24'd10439885;  // 159.3 (Q8.16)
  localparam real LSB_PS = 1.75;
  localparam real TVCO_PS = 278.745644599;  // 1 / 3.5875 GHz
  localparam real K_OPT = TVCO_PS / LSB_PS;  // 159.283
  localparam logic [19:0] HALF = 20'd524288;
  localparam logic [19:0] Q1 = 20'd262144, Q3 = 20'd786432;  // 0.25, 0.75

  // loop_int: N = 28 + 1044172 / 2^20, the DTC of 2.28 ps, the flop
  localparam int  FRAC_I = 1044172;
  localparam real LSB_I_PS = 2.28;
  localparam real TVCO_I_PS = 1.0e12 / (125.0e6 * (28.0 + 1044172.0 / 1048576.0));  // 275.902
  localparam real K_OPT_I = TVCO_I_PS / LSB_I_PS;  // 121.01
  localparam real SAFF_OFFSET_PS = 2.0;
  localparam real SAFF_STEP_PS = 0.52;
  // rafin.model.LoopSim(LoopParams(fref=125e6, n=28 + 1044172 / 2^20,
  // ieff=224.8e-6, kvco=160e6, r1=8e3, c1=75.09e-12, c2=3.602e-12, r3=15e3,
  // c3=0.8e-12 + 284.872e-15)): phi, the states' map over one reference
  // period (v1, vcp, vctrl in V; x in s), and b1, the pump's charge of an
  // edge error of 1 s on vcp (V / s); tests/test_rtl.py checks these
  // numbers against LoopSim's
  localparam real PHI00 = 0.9883772539424128, PHI01 = 0.010891253039688274, PHI02 = 0.0007314930178989456;
  localparam real PHI10 = 0.22704724895896508, PHI11 = 0.6781324230350065, PHI12 = 0.09482032800602834;
  localparam real PHI20 = 0.050630683356222485, PHI21 = 0.3148231510055694, PHI22 = 0.6345461656382081;
  localparam real PHI30 = -6.421446271360017e-12, PHI31 = -6.471344237365183e-11, PHI32 = -2.8201970593536e-10;
  localparam real B1 = 62409772.34869517;

  logic        clk_div = 1'b1;
  logic        rst_n;  // x until the bench asserts it
  logic        en = 1'b0, load = 1'b0, sign = 1'b0;
  logic [19:0] res_drive = 20'd0;
  logic        cen = 1'b0;  // dut's centred input (the calibration's regressor)
  logic        use_accum = 1'b0;  // 0: the bench drives res; 1: rafin_accum does
  logic [3:0]  step = 4'd2;
  logic [23:0] preset = G1593;
  logic [23:0] gain;

  logic [3:0]  p;
  logic [7:0]  dtc;
  logic [19:0] res_acc;
  logic        carry;
  wire  [19:0] res = use_accum ? res_acc : res_drive;

  // dut: one gear (gear_count 0, step_fine = step), no smoother
  logic [23:0] gdtc, gain_g, gdtc_g;
  logic        fine_a, fine_g;
  logic        en_g = 1'b0, load_g = 1'b0, fine_force = 1'b0, use_g = 1'b0;
  logic [3:0]  step_g = 4'd2, step_gf = 4'd6;
  logic [15:0] gear_g = 16'd100;
  logic [2:0]  iir_g = 3'd0;
  rafin_lms #(.GAIN_RST(G1593)) dut (
      .clk_div(clk_div), .rst_n(rst_n), .en(en), .load(load), .sign(sign), .res(res), .centred(cen),
      .step(step), .step_fine(step), .gear_count(16'd0), .fine(1'b0), .iir_shift(3'd0),
      .preset(preset), .gain(gain), .gain_dtc(gdtc), .in_fine(fine_a)
  );
  // dut_g: gears and smoother settable
  rafin_lms #(.GAIN_RST(G1593)) dut_g (
      .clk_div(clk_div), .rst_n(rst_n), .en(en_g), .load(load_g), .sign(sign), .res(res), .centred(1'b0),
      .step(step_g), .step_fine(step_gf), .gear_count(gear_g), .fine(fine_force),
      .iir_shift(iir_g), .preset(preset), .gain(gain_g), .gain_dtc(gdtc_g), .in_fine(fine_g)
  );
  rafin_accum acc (
      .clk_div(clk_div), .rst_n(rst_n), .nint(5'd28), .frac(20'd734003), .dtc_en(1'b1),
      .gain(use_g ? gdtc_g : gain), .p(p), .dtc(dtc), .res(res_acc), .carry(carry)
  );

  // loop_int: accumulator, LMS at the register block's reset values, trim
  logic        en_i = 1'b0, load_i = 1'b0, sign_i = 1'b0;
  logic [23:0] preset_i = 24'd8008499;
  logic [23:0] gain_i, gdtc_i;
  logic        fine_i;
  logic [3:0]  p_i;
  logic [7:0]  dtc_i;
  logic [19:0] res_i;
  logic        carry_i;
  logic [5:0]  tcode_i;
  logic [4:0]  tsa_i, tsb_i;
  logic        tsax_i;
  rafin_accum acc_i (
      .clk_div(clk_div), .rst_n(rst_n), .nint(5'd28), .frac(20'(FRAC_I)), .dtc_en(1'b1),
      .gain(gdtc_i), .p(p_i), .dtc(dtc_i), .res(res_i), .carry(carry_i)
  );
  rafin_lms #(.GAIN_RST(24'd8008499)) dut_i (
      .clk_div(clk_div), .rst_n(rst_n), .en(en_i), .load(load_i), .sign(sign_i), .res(res_i), .centred(1'b0),
      .step(4'd15), .step_fine(4'd4), .gear_count(16'd8192), .fine(1'b0), .iir_shift(3'd3),
      .preset(preset_i), .gain(gain_i), .gain_dtc(gdtc_i), .in_fine(fine_i)
  );
  rafin_trim trim_i (
      .clk_div(clk_div), .rst_n(rst_n), .en(en_i), .hold(1'b0), .load(load_i), .preset(6'd32),
      .sign(sign_i), .in_fine(fine_i), .shift_acq(3'd2), .shift_fine(3'd5), .code(tcode_i),
      .sa(tsa_i), .sax(tsax_i), .sb(tsb_i)
  );

  `include "tb_common.svh"

  function automatic bit known();
    return (^{gain, gdtc, gain_g, gdtc_g, fine_a, fine_g, dtc, p, res_acc, carry,
              gain_i, gdtc_i, fine_i, dtc_i, p_i, res_i, carry_i, tcode_i}) !== 1'bx;
  endfunction

  function automatic real codes(input logic [23:0] g);
    return real'(g) / 65536.0;
  endfunction

  // one tick with the residue r and the sign s before it (the LMS reads res
  // = r with res_prev = the residue of the tick before)
  task automatic tick(input logic [19:0] r, input logic s);
    res_drive = r;
    sign = s;
    `TB_CYCLE
  endtask

  // n ticks of the residue alternating a, b, starting with b (the previous
  // tick's residue being a); the sign follows d (1 when d > 0) when follow
  // is 1, and is against it when follow is 0
  task automatic alternate(input logic [19:0] a, input logic [19:0] b, input int n, input bit follow);
    for (int k = 0; k < n; k++) begin
      logic [19:0] r;
      logic up;
      r = (k % 2 == 0) ? b : a;
      up = (k % 2 == 0) ? (b > a) : (a > b);
      tick(r, follow ? up : !up);
    end
  endtask

  initial begin
    logic [23:0] g0;
    real g500[3], gend[3], d, k0, c, e, dither;
    int  ticks, seed;

    // ---- reset ----------------------------------------------------------
    #1;
    check(!known(), "reset: the x check sees x before reset is asserted");
    #4 rst_n = 1'b0;
    #10;
    check(known() && gain == G1593 && gain_i == 24'd8008499,
          $sformatf("reset: gain = %0.5f codes in reset, no x", codes(gain)));
    rst_n = 1'b1;
    #10;
    check(known(), "reset: no x after release");

    // ---- exact steps --------------------------------------------------------
    `TB_RESET
    step = 4'd2;
    en = 1'b0;
    tick(Q3, 1'b1);  // res_prev = 0.75 before the LMS runs
    en = 1'b1;
    g0 = gain;
    begin
      logic [23:0] g5;
      repeat (5) tick(Q3, 1'b1);
      g5 = gain;
      repeat (5) tick(Q3, 1'b0);
      check(g5 == g0 && gain == g0,
            $sformatf("step: a constant residue 0.75 (d = 0) leaves the gain: %0d LSB after 5 ticks of sign 1, %0d after 5 more of sign 0 (expected 0, 0)",
                      $signed({1'b0, g5}) - $signed({1'b0, g0}), $signed({1'b0, gain}) - $signed({1'b0, g0})));
    end
    tick(Q1, 1'b1);  // d = -0.5
    g0 = gain;
    tick(Q3, 1'b1);  // d = +0.5, feedback led
    check(gain == g0 + 24'd8192,
          $sformatf("step: d = +0.5 (0.25 -> 0.75), feedback led: %0d LSB (expected +8192, 1/8 code at mu = 1/4)",
                    $signed({1'b0, gain}) - $signed({1'b0, g0})));
    g0 = gain;
    tick(Q1, 1'b1);  // d = -0.5, feedback led
    check(gain == g0 - 24'd8192,
          $sformatf("step: d = -0.5 (0.75 -> 0.25), feedback led: %0d LSB (expected -8192)",
                    $signed({1'b0, gain}) - $signed({1'b0, g0})));
    g0 = gain;
    tick(Q3, 1'b0);  // d = +0.5, feedback lagged
    check(gain == g0 - 24'd8192,
          $sformatf("step: d = +0.5, feedback lagged: %0d LSB (expected -8192)",
                    $signed({1'b0, gain}) - $signed({1'b0, g0})));
    g0 = gain;
    tick(Q1, 1'b0);  // d = -0.5, feedback lagged
    check(gain == g0 + 24'd8192,
          $sformatf("step: d = -0.5, feedback lagged: %0d LSB (expected +8192)",
                    $signed({1'b0, gain}) - $signed({1'b0, g0})));
    step = 4'd11;  // the smallest step still moves: 0.25 * 2^-11 code = 8 LSB
    g0 = gain;
    tick(HALF, 1'b1);  // d = +0.25
    check(gain == g0 + 24'd8,
          $sformatf("step: step = 11, d = +0.25, feedback led: %0d LSB (expected +8)",
                    $signed({1'b0, gain}) - $signed({1'b0, g0})));

    // ---- rounding to nearest -------------------------------------------------
    begin
      // (d in LSB of residue, sign, expected update in LSB of gain) at field 14
      // (step -2, mu = 4 codes: the update is d / 4 LSB of Q8.16)
      static int dd[15] = '{5, 0, -7, 6, -6, 2, -2, -5, 7, 1, -1, 6, -6, 2, -2};
      static bit ss[15] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0};
      static int want[15] = '{1, 0, -2, 2, -1, 1, 0, -1, 2, 0, 0, -1, 2, 0, 1};
      int bad;
      logic [19:0] r;
      string wrong;
      step = 4'd14;
      r = HALF;
      tick(r, 1'b1);  // d = 0 (the previous residue is 0.5 too)
      bad = 0;
      wrong = " +1 0 -2 +2 -1 +1 0 -1 +2 0 0, -1 +2 0 +1 LSB as expected";
      for (int k = 0; k < 15; k++) begin
        g0 = gain;
        r = 20'($signed({1'b0, r}) + dd[k]);
        tick(r, ss[k]);
        if ($signed({1'b0, gain}) - $signed({1'b0, g0}) != want[k]) begin
          if (bad == 0) wrong = "";
          bad++;
          wrong = {wrong, $sformatf(" d %0d sign %0d: %0d (expected %0d);", dd[k], ss[k],
                                    $signed({1'b0, gain}) - $signed({1'b0, g0}), want[k])};
        end
      end
      check(bad == 0, $sformatf("round: field 14 (shift 2), d = +5 0 -7 +6 -6 +2 -2 -5 +7 +1 -1 (sign 1), +6 -6 +2 -2 (sign 0): updates%0s (%0d wrong)",
                                wrong, bad));
      // at step 4 (shift 8): 383 / 256 = 1.496 -> 1, 384 / 256 = 1.5 -> 2, -1.5 -> -1
      step = 4'd4;
      tick(HALF, 1'b1);
      begin
        int u[3];
        g0 = gain;
        tick(HALF + 20'd383, 1'b1);
        u[0] = $signed({1'b0, gain}) - $signed({1'b0, g0});
        tick(HALF, 1'b1);  // d = -383: -1
        g0 = gain;
        tick(HALF + 20'd384, 1'b1);
        u[1] = $signed({1'b0, gain}) - $signed({1'b0, g0});
        g0 = gain;
        tick(HALF, 1'b1);  // d = -384
        u[2] = $signed({1'b0, gain}) - $signed({1'b0, g0});
        check(u[0] == 1 && u[1] == 2 && u[2] == -1,
              $sformatf("round: step 4 (shift 8), d = +383, +384, -384: %0d %0d %0d LSB (expected 1 2 -1)",
                        u[0], u[1], u[2]));
      end
    end

    // ---- a constant sign over whole residue periods ------------------------
    step = 4'd2;  // shift 6: d = +2^17 gives +2048 LSB, d = -7 * 2^17 gives -14336, exact
    for (int sg = 1; sg >= 0; sg--) begin
      int off_ends, peak, k;
      logic [19:0] r;
      en = 1'b0;
      r = 20'd0;
      tick(r, 1'(sg));
      en = 1'b1;
      g0 = gain;
      off_ends = 0;
      peak = 0;
      k = 0;
      repeat (800) begin
        int dg;
        k++;
        r = 20'((k % 8) * 131072);
        tick(r, 1'(sg));
        dg = $signed({1'b0, gain}) - $signed({1'b0, g0});
        if (k % 8 == 0 && dg != 0) off_ends++;
        if ((dg < 0 ? -dg : dg) > peak) peak = (dg < 0 ? -dg : dg);
      end
      check(off_ends == 0 && peak == 14336,
            $sformatf("period: residue k/8, sign %0d on every tick: the gain off its start at %0d of 100 period ends (expected 0), within a period up to %0d LSB (expected 14336)",
                      sg, off_ends, peak));
    end

    // ---- big steps: fields 12..15 are steps -4..-1 (mu = 16, 8, 4, 2 codes) --
    step = 4'd12;  // step -4, mu = 16: 0.25 * 16 = 4 codes a tick, 262144 LSB, exact (shift 0)
    preset = 24'd6553600;  // 100 codes
    load = 1'b1;
    tick(HALF, 1'b0);
    load = 1'b0;
    g0 = gain;
    alternate(HALF, Q3, 10, 1'b1);
    check(gain == g0 + 24'd2621440,
          $sformatf("bigstep: field 12 (mu = 16), |d| = 0.25, the sign following d: +%0d LSB in 10 ticks (expected +2621440, 40 codes)",
                    gain - g0));
    g0 = gain;
    alternate(HALF, Q3, 10, 1'b0);
    check(gain == g0 - 24'd2621440,
          $sformatf("bigstep: field 12, the sign against d: -%0d LSB in 10 ticks (expected -2621440)", g0 - gain));
    step = 4'd15;  // step -1, mu = 2: +0.5 code a tick
    g0 = gain;
    alternate(HALF, Q3, 10, 1'b1);
    check(gain == g0 + 24'd327680,
          $sformatf("bigstep: field 15 (mu = 2) moves +%0d LSB in 10 ticks (expected +327680, 5 codes)", gain - g0));
    step = 4'd13;  // step -3, mu = 8, the sign against d: -2 codes a tick
    g0 = gain;
    alternate(HALF, Q3, 10, 1'b0);
    check(gain == g0 - 24'd1310720,
          $sformatf("bigstep: field 13 (mu = 8), the sign against d: -%0d LSB in 10 ticks (expected -1310720, 20 codes)",
                    g0 - gain));
    // the largest update, mu = 16 with |d| = 2^20 - 1 (16 codes a tick), near
    // either end: the gain stops at the clamp and does not wrap
    step = 4'd12;
    preset = 24'd16318464;  // 249 codes
    load = 1'b1;
    tick(20'd0, 1'b0);
    load = 1'b0;
    begin
      int wrapped;
      wrapped = 0;
      for (int k = 0; k < 10; k++) begin
        alternate(20'd0, 20'hFFFFF, 1, 1'b1);
        alternate(20'hFFFFF, 20'd0, 1, 1'b1);
        if (gain < 24'd16318464) wrapped++;
      end
      check(gain == 24'hFFFFFF && wrapped == 0,
            $sformatf("bigstep: mu = 16, |d| = 2^20 - 1, from 249 codes stops at GAIN_MAX (%0.5f codes, %0d ticks below the start)",
                      codes(gain), wrapped));
      preset = 24'd2621440;  // 40 codes
      load = 1'b1;
      tick(20'd0, 1'b0);
      load = 1'b0;
      wrapped = 0;
      for (int k = 0; k < 10; k++) begin
        alternate(20'd0, 20'hFFFFF, 1, 1'b0);
        alternate(20'hFFFFF, 20'd0, 1, 1'b0);
        if (gain > 24'd2621440) wrapped++;
      end
      check(gain == 24'd2097152 && wrapped == 0,
            $sformatf("bigstep: mu = 16 from 40 codes stops at GAIN_MIN (%0.5f codes, %0d ticks above the start)",
                      codes(gain), wrapped));
    end
    preset = G1593;

    // ---- hold and load ----------------------------------------------------
    step = 4'd2;
    en = 1'b0;
    g0 = gain;
    alternate(Q1, Q3, 10, 1'b1);
    check(gain == g0, $sformatf("hold: en = 0 holds the gain while d = +-0.5 and the sign would move it (%0d LSB)",
                                gain - g0));
    preset = 24'd9395896;
    load = 1'b1;
    en = 1'b1;
    tick(Q1, 1'b1);  // load has priority over en
    check(gain == 24'd9395896, $sformatf("hold: load gives the preset %0.5f codes", codes(gain)));
    load = 1'b0;

    // ---- clamp --------------------------------------------------------------
    preset = 24'hFFF000;  // 255.94 codes
    load = 1'b1;
    tick(Q1, 1'b1);
    load = 1'b0;
    alternate(Q1, Q3, 10, 1'b1);  // +1/8 code a tick
    check(gain == 24'hFFFFFF, $sformatf("clamp: the gain stops at GAIN_MAX (%0.5f codes)", codes(gain)));
    preset = 24'd2105344;  // 32.125 codes
    load = 1'b1;
    tick(Q1, 1'b1);
    load = 1'b0;
    alternate(Q1, Q3, 10, 1'b0);
    check(gain == 24'd2097152, $sformatf("clamp: the gain stops at GAIN_MIN (%0.5f codes)", codes(gain)));
    en = 1'b0;

    // ---- centred: the calibration's regressor x = res - 2^19 ------------------
    begin
      int u[8], v[4], dg[2];
      bit wrapped;
      step = 4'd2;  // shift 6: x = +-2^18 gives +-4096 LSB
      preset = G1593;
      load = 1'b1;
      tick(Q1, 1'b1);  // res_prev = 0.25
      load = 1'b0;
      en = 1'b1;
      cen = 1'b1;
      g0 = gain; tick(Q3, 1'b1); u[0] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = +1/4 (d = +1/2)
      g0 = gain; tick(Q3, 1'b1); u[1] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = +1/4 (d = 0)
      g0 = gain; tick(Q3, 1'b0); u[2] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // the feedback lagged
      g0 = gain; tick(Q1, 1'b1); u[3] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = -1/4 (d = -1/2)
      g0 = gain; tick(HALF, 1'b1); u[4] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = 0 (d = +1/4)
      g0 = gain; tick(20'd0, 1'b0); u[5] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = -2^19, lagged
      g0 = gain; tick(20'hFFFFF, 1'b1); u[6] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // x = 2^19 - 1
      cen = 1'b0;  // back to d: res_prev ran through the centred ticks
      g0 = gain; tick(Q1, 1'b1); u[7] = $signed({1'b0, gain}) - $signed({1'b0, g0});  // d = 2^18 - 2^20 + 1
      check(u[0] == 4096 && u[1] == 4096 && u[2] == -4096 && u[3] == -4096 && u[4] == 0 && u[5] == 8192 &&
            u[6] == 8192 && u[7] == -12288,
            $sformatf("centred: step 2 (shift 6), x = res - 2^19: res 0.75, 0.75 (sign 1, 1, 0), 0.25, 0.5, 0 (sign 0), 1 - 2^-20: %0d %0d %0d %0d %0d %0d %0d LSB (expected 4096 4096 -4096 -4096 0 8192 8192); then centred = 0, res 0.25 after 1 - 2^-20: d = -786431, %0d LSB (expected -12288)",
                      u[0], u[1], u[2], u[3], u[4], u[5], u[6], u[7]));
      // the rounding to nearest at field 14 (shift 2), x = +2, -2, +6, -6: 0.5 -> 1, -0.5 -> 0, 1.5 -> 2, -1.5 -> -1
      step = 4'd14;
      cen = 1'b1;
      g0 = gain; tick(HALF + 20'd2, 1'b1); v[0] = $signed({1'b0, gain}) - $signed({1'b0, g0});
      g0 = gain; tick(HALF - 20'd2, 1'b1); v[1] = $signed({1'b0, gain}) - $signed({1'b0, g0});
      g0 = gain; tick(HALF + 20'd6, 1'b1); v[2] = $signed({1'b0, gain}) - $signed({1'b0, g0});
      g0 = gain; tick(HALF - 20'd6, 1'b1); v[3] = $signed({1'b0, gain}) - $signed({1'b0, g0});
      check(v[0] == 1 && v[1] == 0 && v[2] == 2 && v[3] == -1,
            $sformatf("centred: field 14 (shift 2), x = +2 -2 +6 -6: %0d %0d %0d %0d LSB (expected 1 0 2 -1)",
                      v[0], v[1], v[2], v[3]));
      // a constant sign over whole periods of the residue r0 + k/8: the gain
      // moves mu (r0 - 1/16) 2^20 a period (the mean of x), -8192 LSB at r0 =
      // 0 (shift 6: 8 x (-1/16) 2^20 / 64), none at r0 = 1/16
      step = 4'd2;
      for (int ph = 0; ph < 2; ph++) begin
        g0 = gain;
        for (int k = 0; k < 800; k++) tick(20'((k % 8) * 131072 + ph * 65536), 1'b1);
        dg[ph] = $signed({1'b0, gain}) - $signed({1'b0, g0});
      end
      check(dg[0] == -819200 && dg[1] == 0,
            $sformatf("centred: the residue k/8 (r0 = 0) and k/8 + 1/16, sign 1 on 100 periods: %0d and %0d LSB (expected -819200: the mean of x, -2^20 / 16 a tick, and 0)",
                      dg[0], dg[1]));
      // the clamps: mu = 16 (shift 0), x = -2^19 (8 codes a tick) from 40 codes, x = 2^19 - 1 from 249
      step = 4'd12;
      preset = 24'd2621440;
      load = 1'b1;
      tick(20'd0, 1'b1);
      load = 1'b0;
      wrapped = 0;
      repeat (10) begin
        tick(20'd0, 1'b1);
        if (gain > 24'd2621440) wrapped = 1;
      end
      check(gain == 24'd2097152 && !wrapped, $sformatf("centred: x = -2^19, mu = 16, from 40 codes stops at GAIN_MIN (%0.5f codes)", codes(gain)));
      preset = 24'd16318464;
      load = 1'b1;
      tick(20'hFFFFF, 1'b1);
      load = 1'b0;
      wrapped = 0;
      repeat (10) begin
        tick(20'hFFFFF, 1'b1);
        if (gain < 24'd16318464) wrapped = 1;
      end
      check(gain == 24'hFFFFFF && !wrapped, $sformatf("centred: x = 2^19 - 1, mu = 16, from 249 codes stops at GAIN_MAX (%0.5f codes)", codes(gain)));
      cen = 1'b0;
      en = 1'b0;
      preset = G1593;
      step = 4'd2;
    end

    // ---- closed correlation -----------------------------------------------
    // `ticks` ticks of the phase model from the gain k0; run 2 swaps the
    // sign's meaning (a wrong-way LMS). The gain after 500 ticks is kept too.
    for (int run = 0; run < 3; run++) begin
      k0 = (run == 0) ? K_OPT * 0.9 : (run == 1) ? K_OPT * 1.1 : K_OPT * 0.95;
      ticks = (run == 2) ? 2000 : 4000;
      seed = 12345;
      c = 0.0;
      use_accum = 1'b1;
      step = 4'd4;  // mu = 1/16
      preset = 24'($rtoi(k0 * 65536.0));
      en = 1'b0;
      load = 1'b1;
      `TB_RESET
      `TB_CYCLE
      load = 1'b0;
      en = 1'b1;
      for (int k = 0; k < ticks; k++) begin
        // edge j: its code and residue are dtc and res_acc now (set at tick j-1)
        dither = (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;  // +-1 ps
        seed = seed + 1;
        e = c + (real'(dtc) - 128.0) * LSB_PS - (real'(res_acc) / 1048576.0 - 0.5) * TVCO_PS + dither;
        c = c - 0.05 * e;  // the loop's accumulation settles the mean error to 0
        sign = (run == 2) ? (e > 0.0) : (e < 0.0);
        `TB_CYCLE  // tick j: the LMS reads sign, res and res_prev
        if (k == 500) g500[run] = codes(gain);
      end
      gend[run] = codes(gain);
      en = 1'b0;
      use_accum = 1'b0;
    end
    d = (gend[0] - K_OPT) / K_OPT;
    check(g500[0] > K_OPT * 0.9 + 1.0 && d < 0.005 && d > -0.005,
          $sformatf("loop: from 10 %% low (%0.2f) the gain rises to %0.2f at 500 ticks and ends at %0.3f (%0.3f %%)",
                    K_OPT * 0.9, g500[0], gend[0], 100.0 * d));
    d = (gend[1] - K_OPT) / K_OPT;
    check(g500[1] < K_OPT * 1.1 - 1.0 && d < 0.005 && d > -0.005,
          $sformatf("loop: from 10 %% high (%0.2f) the gain falls to %0.2f at 500 ticks and ends at %0.3f (%0.3f %%)",
                    K_OPT * 1.1, g500[1], gend[1], 100.0 * d));
    check(gend[2] < K_OPT * 0.9,
          $sformatf("loop: with the sign swapped the gain runs away from 0.95 x optimum to %0.2f", gend[2]));

    // ---- constant sign, optimum gain: only rounding moves the gain --------
    use_accum = 1'b1;
    step = 4'd4;  // shift 8
    preset = 24'($rtoi(K_OPT * 65536.0));
    load = 1'b1;
    `TB_RESET
    `TB_CYCLE
    load = 1'b0;
    begin
      longint sum_rounded, r_first, r_prev, r_now;
      real exact;
      r_prev = longint'(res_acc);  // the res_prev of the first update, after the next tick
      `TB_CYCLE
      en = 1'b1;
      sign = 1'b1;
      g0 = gain;
      r_first = r_prev;
      sum_rounded = 0;
      repeat (10000) begin
        r_now = longint'(res_acc);
        sum_rounded += ((r_now - r_prev) + 128) >>> 8;
        r_prev = r_now;
        `TB_CYCLE
      end
      d = codes(gain) - codes(g0);
      exact = real'(r_prev - r_first) / 1048576.0 / 16.0;
      check(longint'(gain) - longint'(g0) == sum_rounded && d < 0.05 && d > -0.05,
            $sformatf("offset: constant sign, N = 28.7, 10000 ticks at step 4: the gain moved %0d LSB (%0.5f code; the rounded updates sum to %0d LSB, the unrounded to (last - first residue) / 16 = %0.5f code)",
                      longint'(gain) - longint'(g0), d, sum_rounded, exact));
    end
    en = 1'b0;
    use_accum = 1'b0;


    // ---- gears (dut_g) ------------------------------------------------------
    `TB_RESET
    use_g = 1'b0;
    step_g = 4'd2;
    step_gf = 4'd6;
    gear_g = 16'd100;
    iir_g = 3'd0;
    fine_force = 1'b0;
    tick(HALF, 1'b0);  // res_prev = 0.5 before dut_g runs
    en_g = 1'b1;
    begin
      logic [23:0] ga, gb, gc;
      int n_acq;
      n_acq = 0;
      ga = gain_g;
      // |d| = 0.25 with the sign following d: (0.25 * 2^-step) codes a tick
      while (!fine_g && n_acq < 1000) begin
        alternate(HALF, Q3, 1, 1'b1);
        n_acq++;
        if (!fine_g) begin
          alternate(Q3, HALF, 1, 1'b1);
          n_acq++;
        end
      end
      gb = gain_g;
      // the next residue pair continues from where the loop stopped
      if (n_acq % 2 == 1) alternate(Q3, HALF, 10, 1'b1);
      else alternate(HALF, Q3, 10, 1'b1);
      gc = gain_g;
      check(n_acq == 100 && gb - ga == 24'd409600 && gc - gb == 24'd2560,
            $sformatf("gear: %0d updates in the acquisition gear (expected 100), +%0d LSB over them (expected 409600), then +%0d in 10 tracking ticks (expected 2560)",
                      n_acq, gb - ga, gc - gb));
      load_g = 1'b1;
      `TB_CYCLE
      load_g = 1'b0;
      check(!fine_g && gain_g == preset, $sformatf("gear: a load restarts the acquisition gear (in_fine = %0d)", fine_g));
      fine_force = 1'b1;
      #1;
      check(fine_g, "gear: fine = 1 forces the tracking gear");
      fine_force = 1'b0;
      gear_g = 16'd0;
      #1;
      check(fine_g, "gear: gear_count = 0 starts in the tracking gear");
      gear_g = 16'd100;
    end
    en_g = 1'b0;

    // ---- iir (dut_g) ----------------------------------------------------------
    begin
      logic [23:0] lag;
      int bad;
      real r, want;
      iir_g = 3'd0;
      tick(HALF, 1'b0);
      en_g = 1'b1;
      fine_force = 1'b1;
      bad = 0;
      for (int k = 0; k < 50; k++) begin
        alternate(HALF, Q3, 1, k % 3 == 0);
        alternate(Q3, HALF, 1, k % 5 == 0);
        if (gdtc_g !== gain_g) bad++;
      end
      check(bad == 0, $sformatf("iir: iir_shift = 0 passes the gain through (%0d ticks differ)", bad));
      iir_g = 3'd3;
      preset = 24'd9000000;
      load_g = 1'b1;
      tick(HALF, 1'b0);
      load_g = 1'b0;
      check(gdtc_g == 24'd9000000 && gain_g == 24'd9000000,
            $sformatf("iir: a load reaches the smoothed gain at once (%0d)", gdtc_g));
      // a steady ramp: |d| = 0.25 at step 4 with the sign following d, 1024 LSB a tick
      step_gf = 4'd4;
      alternate(HALF, Q3, 300, 1'b1);
      begin
        logic [23:0] g1;
        g1 = gain_g;
        alternate(HALF, Q3, 1, 1'b1);
        r = real'(gain_g - g1);
      end
      lag = gain_g - gdtc_g;
      want = 8.0 * r;
      check(r > 0 && real'(lag) > 0.98 * want && real'(lag) < 1.02 * want,
            $sformatf("iir: iir_shift = 3 lags a ramp of %0.1f LSB a tick by %0d LSB (expected %0.1f)", r, lag, want));
      en_g = 1'b0;
      repeat (300) `TB_CYCLE
      check(gain_g - gdtc_g <= 1,
            $sformatf("iir: held gain reached within %0d LSB after 300 ticks", gain_g - gdtc_g));
      fine_force = 1'b0;
      preset = G1593;
    end

    // ---- loop_gear: gears and the smoother in the closed correlation --------
    for (int run = 0; run < 2; run++) begin
      k0 = (run == 0) ? K_OPT * 0.7 : K_OPT * 1.3;
      seed = 777;
      c = 0.0;
      use_accum = 1'b1;
      use_g = 1'b1;
      step_g = 4'd3;
      step_gf = 4'd7;
      gear_g = 16'd3000;
      iir_g = 3'd3;
      preset = 24'($rtoi(k0 * 65536.0));
      en_g = 1'b0;
      load_g = 1'b1;
      `TB_RESET
      `TB_CYCLE
      load_g = 1'b0;
      en_g = 1'b1;
      for (int k = 0; k < 6000; k++) begin
        dither = (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
        seed = seed + 1;
        e = c + (real'(dtc) - 128.0) * LSB_PS - (real'(res_acc) / 1048576.0 - 0.5) * TVCO_PS + dither;
        c = c - 0.05 * e;
        sign = (e < 0.0);
        `TB_CYCLE
      end
      d = (codes(gdtc_g) - K_OPT) / K_OPT;
      check(d < 0.005 && d > -0.005,
            $sformatf("loop_gear: from %0d %% (%0.2f) the smoothed gain ends at %0.3f (%0.3f %%), gear %0d",
                      (run == 0) ? -30 : 30, k0, codes(gdtc_g), 100.0 * d, fine_g));
      en_g = 1'b0;
      use_g = 1'b0;
      use_accum = 1'b0;
    end
    preset = G1593;

    // ---- loop_big: a large acquisition step in the closed correlation -------
    // mu = 8 codes (field 13) for 24 updates, then mu = 1/16 (step 4), no
    // smoother, the phase model of `loop`, from 10 % low and 10 % high
    // (16 codes): the gain crosses most of the start within the 24
    // acquisition updates (inside 5 %) and ends within 0.5 % of the optimum.
    for (int run = 0; run < 2; run++) begin
      real d24;
      k0 = (run == 0) ? K_OPT * 0.9 : K_OPT * 1.1;
      seed = 4242;
      c = 0.0;
      use_accum = 1'b1;
      use_g = 1'b1;
      step_g = 4'd13;
      step_gf = 4'd4;
      gear_g = 16'd24;
      iir_g = 3'd0;
      preset = 24'($rtoi(k0 * 65536.0));
      en_g = 1'b0;
      load_g = 1'b1;
      `TB_RESET
      `TB_CYCLE
      load_g = 1'b0;
      `TB_CYCLE  // res_prev holds a residue of the accumulator
      en_g = 1'b1;
      d24 = 1.0;
      for (int k = 0; k < 2000; k++) begin
        dither = (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
        seed = seed + 1;
        e = c + (real'(dtc) - 128.0) * LSB_PS - (real'(res_acc) / 1048576.0 - 0.5) * TVCO_PS + dither;
        c = c - 0.05 * e;
        sign = (e < 0.0);
        `TB_CYCLE
        if (k == 24) d24 = (codes(gdtc_g) - K_OPT) / K_OPT;
      end
      d = (codes(gdtc_g) - K_OPT) / K_OPT;
      check(d24 < 0.05 && d24 > -0.05 && d < 0.005 && d > -0.005,
            $sformatf("loop_big: mu = 8 from %0d %% (%0.2f): %0.3f %% after 24 updates, %0.3f %% at the end (%0.3f codes)",
                      (run == 0) ? -10 : 10, k0, 100.0 * d24, 100.0 * d, codes(gdtc_g)));
      en_g = 1'b0;
      use_g = 1'b0;
      use_accum = 1'b0;
    end
    preset = G1593;

    // ---- loop_int: the closed loop near integer N ----------------------------
    for (int run = 0; run < 2; run++) begin
      real s0, s1, s2, s3, n0, n1, n2, zero, resid;
      k0 = (run == 0) ? K_OPT_I * 1.3 : K_OPT_I * 0.7;
      preset_i = 24'($rtoi(k0 * 65536.0));
      s0 = 0.0;
      s1 = 0.0;
      s2 = 0.0;
      s3 = 0.0;
      en_i = 1'b0;
      load_i = 1'b1;
      `TB_RESET
      `TB_CYCLE
      load_i = 1'b0;
      en_i = 1'b1;
      for (int k = 0; k < 12000; k++) begin
        // edge j: the code and residue set at tick j-1; s3 the feedback's lateness (ps)
        e = s3 * 1.0e12 + (real'(dtc_i) - 128.0) * LSB_I_PS - (real'(res_i) / 1048576.0 - 0.5) * TVCO_I_PS;
        // the pump's charge of this edge, then one reference period
        s1 = s1 + B1 * e * 1.0e-12;
        n0 = PHI00 * s0 + PHI01 * s1 + PHI02 * s2;
        n1 = PHI10 * s0 + PHI11 * s1 + PHI12 * s2;
        n2 = PHI20 * s0 + PHI21 * s1 + PHI22 * s2;
        s3 = PHI30 * s0 + PHI31 * s1 + PHI32 * s2 + s3;
        s0 = n0;
        s1 = n1;
        s2 = n2;
        // the flop: its zero SAFF_OFFSET_PS from the loop's, less the trim
        zero = SAFF_OFFSET_PS - (real'(tcode_i) - 32.0) * SAFF_STEP_PS;
        sign_i = (e < zero);
        `TB_CYCLE  // tick j: the LMS and the trim read sign_i
      end
      d = (codes(gdtc_i) - K_OPT_I) / K_OPT_I;
      resid = SAFF_OFFSET_PS - (real'(tcode_i) - 32.0) * SAFF_STEP_PS;
      check(d < 0.02 && d > -0.02 && resid < 1.0 && resid > -1.0,
            $sformatf("loop_int: N = 28.9958 from %0d %% (%0.2f codes, optimum %0.2f): the smoothed gain ends at %0.3f (%0.3f %%) after 12000 ticks; trim code %0d, residual offset %0.2f ps",
                      (run == 0) ? 30 : -30, k0, K_OPT_I, codes(gdtc_i), 100.0 * d, tcode_i, resid));
      en_i = 1'b0;
    end

    finish_bench("tb_lms");
  end
endmodule
