// tb_lms: self-checking Icarus bench of rafin_lms (with rafin_accum for the
// closed-correlation cases).
//
// Checks, each printed as PASS or FAIL with its numbers:
// Two LMS instances: dut_half with the plain centre 1/2 (CENTRE_SHIFT = 0),
// for the exact-step cases, and dut with the default running-mean centre.
//   reset    the x check sees x before reset; in reset gain = GAIN_RST, no x
//   step     (dut_half) exact updates at step = 2 (mu = 1/4): residue 0.75 moves the gain
//            by +1/16 code (4096 LSB of Q8.16) per tick when the feedback led
//            (sign = 1) and by -1/16 when it lagged; residue 0.25 the
//            opposite way; residue 0.5 not at all
//            step = 11 (the smallest) still moves 8 LSB a tick
//   bigstep  (dut_half) the fields 12..15 are steps -4..-1: field 12 (mu = 16)
//            moves exactly +-4 codes a tick at residue 0.75, field 15 (mu = 2)
//            0.5 code, field 13 (mu = 8) -2 codes at residue 0.25; the largest
//            update (mu = 16, residue at its top, 8 codes) stops at GAIN_MAX
//            from 249 codes and at GAIN_MIN from 40 codes without wrapping
//   hold     (dut_half) en = 0 holds the gain; load copies the preset, before en
//   clamp    (dut_half) updates stop at GAIN_MAX and GAIN_MIN
//   centre   (dut) a constant residue 0.75 stops moving the gain once the
//            running mean has reached it
//   loop     (dut) the residue drives a DTC of 1.75 ps per code against a 278.75 ps
//            VCO period (optimum 159.29 codes per period); the phase error is
//            c + dtc * LSB - acc * Tvco plus +-1 ps of seeded dither, c is
//            settled by an accumulation as the loop's filter would, and the
//            sign is 1 when the error is negative (feedback early). From 10 %
//            low and from 10 % high the gain must move toward the optimum
//            and end within 0.5 % of it; with the sign swapped it must run
//            away from the optimum
//   offset   with the optimum gain and a constant sign (an offset larger
//            than the residual), dut must not drift by more than 0.02 code
//            over 10000 ticks at N = 28.7; dut_half drifts (the residue's
//            mean over its short period is not 1/2): more than 10 codes
// Two more instances with gears and smoother settable, dut_g (plain centre)
// and dut_gm (running-mean centre):
//   gear     step 2 for gear_count = 100 updates, then step_fine 6: residue
//            0.75, sign 1 moves +4096 LSB a tick for exactly 100 updates,
//            then +256 (409600, then 2560 in 10 ticks); fine = 1 forces the small step; a load restarts the
//            acquisition gear; gear_count = 0 starts in the tracking gear
//   iir      iir_shift = 0: gain_dtc = gain on every tick; iir_shift = 3:
//            a load reaches gain_dtc at once, a steady ramp of r LSB a tick
//            makes gain_dtc lag by 8 r (+-2 %), a held gain is reached within
//            1 LSB after 300 ticks
//   loop_gear (dut_gm, the running-mean centre) with gears (step 3 for 3000
//            updates, then 7) and the smoother (iir_shift 3) driving the DTC through the accumulator in the
//            phase model of `loop`: from 30 % low and 30 % high the smoothed
//            gain ends within 0.5 % of the optimum
//   loop_big (dut_gm) mu = 8 codes (field 13) for 24 updates, then 1/16, in
//            the same phase model from 10 % low and high: within 5 % after
//            the 24 updates (from 10 %), within 0.5 % at the end
`timescale 1ps / 1ps

module tb_lms;
  localparam logic [23:0] G1593 = 24'd10439885;  // 159.3 (Q8.16)
  localparam real LSB_PS = 1.75;
  localparam real TVCO_PS = 278.745644599;  // 1 / 3.5875 GHz
  localparam real K_OPT = TVCO_PS / LSB_PS;  // 159.283

  logic        clk_div = 1'b1;
  logic        rst_n;  // x until the bench asserts it
  logic        en = 1'b0, load = 1'b0, sign = 1'b0;
  logic [19:0] res_drive = 20'd0;
  logic        use_accum = 1'b0;  // 0: the bench drives res; 1: rafin_accum does
  logic [3:0]  step = 4'd2;
  logic [23:0] preset = G1593;
  logic [23:0] gain, gain_h;

  logic [3:0]  p;
  logic [7:0]  dtc;
  logic [19:0] res_acc;
  logic        carry;
  wire  [19:0] res = use_accum ? res_acc : res_drive;

  // dut and dut_half: one gear (gear_count 0, step_fine = step), no smoother
  logic [23:0] gdtc, gdtc_h, gain_g, gdtc_g;
  logic        fine_a, fine_h, fine_g;
  logic        en_g = 1'b0, load_g = 1'b0, fine_force = 1'b0, use_g = 1'b0;
  logic [3:0]  step_g = 4'd2, step_gf = 4'd6;
  logic [15:0] gear_g = 16'd100;
  logic [2:0]  iir_g = 3'd0;
  rafin_lms #(.GAIN_RST(G1593)) dut (
      .clk_div(clk_div), .rst_n(rst_n), .en(en), .load(load), .sign(sign), .res(res),
      .step(step), .step_fine(step), .gear_count(16'd0), .fine(1'b0), .iir_shift(3'd0),
      .preset(preset), .gain(gain), .gain_dtc(gdtc), .in_fine(fine_a)
  );
  rafin_lms #(.GAIN_RST(G1593), .CENTRE_SHIFT(0)) dut_half (
      .clk_div(clk_div), .rst_n(rst_n), .en(en), .load(load), .sign(sign), .res(res),
      .step(step), .step_fine(step), .gear_count(16'd0), .fine(1'b0), .iir_shift(3'd0),
      .preset(preset), .gain(gain_h), .gain_dtc(gdtc_h), .in_fine(fine_h)
  );
  // dut_g: plain centre, for exact gear and smoother steps; dut_gm: the
  // default running-mean centre, for the closed correlation
  logic [23:0] gain_gm, gdtc_gm;
  logic        fine_gm;
  rafin_lms #(.GAIN_RST(G1593), .CENTRE_SHIFT(0)) dut_g (
      .clk_div(clk_div), .rst_n(rst_n), .en(en_g), .load(load_g), .sign(sign), .res(res),
      .step(step_g), .step_fine(step_gf), .gear_count(gear_g), .fine(fine_force),
      .iir_shift(iir_g), .preset(preset), .gain(gain_g), .gain_dtc(gdtc_g), .in_fine(fine_g)
  );
  rafin_lms #(.GAIN_RST(G1593)) dut_gm (
      .clk_div(clk_div), .rst_n(rst_n), .en(en_g), .load(load_g), .sign(sign), .res(res),
      .step(step_g), .step_fine(step_gf), .gear_count(gear_g), .fine(fine_force),
      .iir_shift(iir_g), .preset(preset), .gain(gain_gm), .gain_dtc(gdtc_gm), .in_fine(fine_gm)
  );
  rafin_accum acc (
      .clk_div(clk_div), .rst_n(rst_n), .nint(5'd28), .frac(20'd734003), .dtc_en(1'b1),
      .gain(use_g ? gdtc_gm : gain), .p(p), .dtc(dtc), .res(res_acc), .carry(carry)
  );

  `include "tb_common.svh"

  function automatic bit known();
    return (^{gain, gain_h, gdtc, gdtc_h, gain_g, gdtc_g, gain_gm, gdtc_gm, fine_gm, fine_a, fine_h, fine_g, dtc, p, res_acc, carry}) !== 1'bx;
  endfunction

  function automatic real codes(input logic [23:0] g);
    return real'(g) / 65536.0;
  endfunction

  initial begin
    logic [23:0] g0, g0h;
    real g500[3], gend[3], d, dh, k0, c, e, dither;
    int  ticks, seed;

    // ---- reset ----------------------------------------------------------
    #1;
    check(!known(), "reset: the x check sees x before reset is asserted");
    #4 rst_n = 1'b0;
    #10;
    check(known() && gain == G1593, $sformatf("reset: gain = %0.5f codes in reset, no x", codes(gain)));
    rst_n = 1'b1;
    #10;
    check(known(), "reset: no x after release");

    // ---- exact steps --------------------------------------------------------
    `TB_RESET
    en = 1'b1;
    step = 4'd2;
    res_drive = 20'd786432;  // 0.75
    sign = 1'b1;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd40960,
          $sformatf("step: residue 0.75, feedback led: +%0d LSB in 10 ticks (expected +40960)", gain_h - g0));
    sign = 1'b0;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 - 24'd40960,
          $sformatf("step: residue 0.75, feedback lagged: -%0d LSB in 10 ticks (expected -40960)", g0 - gain_h));
    res_drive = 20'd262144;  // 0.25
    sign = 1'b1;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 - 24'd40960,
          $sformatf("step: residue 0.25, feedback led: -%0d LSB in 10 ticks (expected -40960)", g0 - gain_h));
    sign = 1'b0;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd40960,
          $sformatf("step: residue 0.25, feedback lagged: +%0d LSB in 10 ticks (expected +40960)", gain_h - g0));
    res_drive = 20'd524288;  // 0.5
    sign = 1'b1;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0, $sformatf("step: residue 0.5 leaves the gain (moved %0d LSB)", gain_h - g0));
    step = 4'd11;  // the smallest step still moves: 0.25 * 2^-11 code = 8 LSB a tick
    res_drive = 20'd786432;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd80,
          $sformatf("step: step = 11 moves +%0d LSB in 10 ticks (expected +80)", gain_h - g0));

    // ---- big steps: fields 12..15 are steps -4..-1 (mu = 16, 8, 4, 2 codes) --
    res_drive = 20'd786432;  // 0.75: (0.75 - 0.5) * mu codes a tick
    sign = 1'b1;
    step = 4'd12;  // step -4, mu = 16: +4 codes a tick, 262144 LSB, exact (shift 0)
    preset = 24'd6553600;  // 100 codes
    load = 1'b1;
    `TB_CYCLE
    load = 1'b0;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd2621440,
          $sformatf("bigstep: field 12 (mu = 16) moves +%0d LSB in 10 ticks (expected +2621440, 40 codes)", gain_h - g0));
    sign = 1'b0;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 - 24'd2621440,
          $sformatf("bigstep: field 12, feedback lagged: -%0d LSB in 10 ticks (expected -2621440)", g0 - gain_h));
    step = 4'd15;  // step -1, mu = 2: +0.5 code a tick
    sign = 1'b1;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd327680,
          $sformatf("bigstep: field 15 (mu = 2) moves +%0d LSB in 10 ticks (expected +327680, 5 codes)", gain_h - g0));
    step = 4'd13;  // step -3, mu = 8, residue 0.25: -2 codes a tick
    res_drive = 20'd262144;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 - 24'd1310720,
          $sformatf("bigstep: field 13 (mu = 8), residue 0.25: -%0d LSB in 10 ticks (expected -1310720, 20 codes)", g0 - gain_h));
    // the largest update, mu = 16 with the residue at its top (8 codes a tick
    // against the plain centre), near either end: the gain stops at the clamp
    // and does not wrap
    step = 4'd12;
    res_drive = 20'hFFFFF;
    preset = 24'd16318464;  // 249 codes
    load = 1'b1;
    `TB_CYCLE
    load = 1'b0;
    sign = 1'b1;
    begin
      int wrapped;
      wrapped = 0;
      repeat (10) begin
        `TB_CYCLE
        if (gain_h < 24'd16318464) wrapped++;
      end
      check(gain_h == 24'hFFFFFF && wrapped == 0,
            $sformatf("bigstep: mu = 16 from 249 codes stops at GAIN_MAX (%0.5f codes, %0d ticks below the start)",
                      codes(gain_h), wrapped));
      preset = 24'd2621440;  // 40 codes
      load = 1'b1;
      `TB_CYCLE
      load = 1'b0;
      sign = 1'b0;
      wrapped = 0;
      repeat (10) begin
        `TB_CYCLE
        if (gain_h > 24'd2621440) wrapped++;
      end
      check(gain_h == 24'd2097152 && wrapped == 0,
            $sformatf("bigstep: mu = 16 from 40 codes stops at GAIN_MIN (%0.5f codes, %0d ticks above the start)",
                      codes(gain_h), wrapped));
    end
    preset = G1593;

    // ---- hold and load ----------------------------------------------------
    step = 4'd2;
    en = 1'b0;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0, "hold: en = 0 holds the gain");
    preset = 24'd9395896;
    load = 1'b1;
    en = 1'b1;
    `TB_CYCLE
    check(gain_h == 24'd9395896, $sformatf("hold: load gives the preset %0.5f codes", codes(gain_h)));
    load = 1'b0;

    // ---- clamp --------------------------------------------------------------
    preset = 24'hFFF000;  // 255.94 codes
    load = 1'b1;
    `TB_CYCLE
    load = 1'b0;
    res_drive = 20'd786432;
    sign = 1'b1;
    repeat (10) `TB_CYCLE
    check(gain_h == 24'hFFFFFF, $sformatf("clamp: the gain stops at GAIN_MAX (%0.5f codes)", codes(gain_h)));
    preset = 24'd2105344;  // 32.125 codes
    load = 1'b1;
    `TB_CYCLE
    load = 1'b0;
    sign = 1'b0;
    repeat (10) `TB_CYCLE
    check(gain_h == 24'd2097152, $sformatf("clamp: the gain stops at GAIN_MIN (%0.5f codes)", codes(gain_h)));
    en = 1'b0;

    // ---- centre: the running mean follows a constant residue ---------------
    step = 4'd2;
    `TB_RESET
    en = 1'b1;
    res_drive = 20'd786432;  // 0.75
    sign = 1'b1;
    repeat (2000) `TB_CYCLE
    g0 = gain;
    repeat (100) `TB_CYCLE
    check(gain == g0 && gain > G1593,
          $sformatf("centre: residue 0.75 moved dut first (+%0.3f code), then %0d LSB in 100 ticks once the mean reached it",
                    codes(g0) - codes(G1593), gain - g0));
    en = 1'b0;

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
        e = c + real'(dtc) * LSB_PS - (real'(res_acc) / 1048576.0) * TVCO_PS + dither;
        c = c - 0.05 * e;  // the loop's accumulation settles the mean error to 0
        sign = (run == 2) ? (e > 0.0) : (e < 0.0);
        `TB_CYCLE  // tick j: the LMS reads sign and res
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

    // ---- constant sign, optimum gain: no drift ---------------------------
    use_accum = 1'b1;
    step = 4'd4;
    preset = 24'($rtoi(K_OPT * 65536.0));
    load = 1'b1;
    `TB_RESET
    `TB_CYCLE
    load = 1'b0;
    repeat (1000) `TB_CYCLE  // the running mean settles
    en = 1'b1;
    sign = 1'b1;
    g0 = gain;
    g0h = gain_h;
    repeat (10000) `TB_CYCLE
    d = codes(gain) - codes(g0);
    dh = codes(gain_h) - codes(g0h);
    check(d < 0.02 && d > -0.02,
          $sformatf("offset: constant sign over 10000 ticks moves dut's gain by %0.5f code", d));
    check(dh > 10.0 || dh < -10.0,
          $sformatf("offset: the plain centre 1/2 (dut_half) drifts by %0.2f codes in the same run", dh));
    en = 1'b0;
    use_accum = 1'b0;


    // ---- gears (dut_g) ------------------------------------------------------
    `TB_RESET
    use_g = 1'b0;
    res_drive = 20'd786432;  // 0.75, plain centre: (0.75 - 0.5) * 2^-step codes a tick
    sign = 1'b1;
    step_g = 4'd2;
    step_gf = 4'd6;
    gear_g = 16'd100;
    iir_g = 3'd0;
    fine_force = 1'b0;
    en_g = 1'b1;
    begin
      logic [23:0] ga, gb, gc;
      int n_acq;
      n_acq = 0;
      ga = gain_g;
      while (!fine_g && n_acq < 1000) begin
        `TB_CYCLE
        n_acq++;
      end
      gb = gain_g;
      repeat (10) `TB_CYCLE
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
      en_g = 1'b1;
      fine_force = 1'b1;
      bad = 0;
      repeat (50) begin
        `TB_CYCLE
        if (gdtc_g !== gain_g) bad++;
      end
      check(bad == 0, $sformatf("iir: iir_shift = 0 passes the gain through (%0d ticks differ)", bad));
      iir_g = 3'd3;
      preset = 24'd9000000;
      load_g = 1'b1;
      `TB_CYCLE
      load_g = 1'b0;
      check(gdtc_g == 24'd9000000 && gain_g == 24'd9000000,
            $sformatf("iir: a load reaches the smoothed gain at once (%0d)", gdtc_g));
      // a steady ramp: residue 0.75 at step 4, 1024 LSB a tick
      step_gf = 4'd4;
      res_drive = 20'd786432;
      sign = 1'b1;
      repeat (300) `TB_CYCLE
      begin
        logic [23:0] g1;
        g1 = gain_g;
        `TB_CYCLE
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
        e = c + real'(dtc) * LSB_PS - (real'(res_acc) / 1048576.0) * TVCO_PS + dither;
        c = c - 0.05 * e;
        sign = (e < 0.0);
        `TB_CYCLE
      end
      d = (codes(gdtc_gm) - K_OPT) / K_OPT;
      check(d < 0.005 && d > -0.005,
            $sformatf("loop_gear: from %0d %% (%0.2f) the smoothed gain ends at %0.3f (%0.3f %%), gear %0d",
                      (run == 0) ? -30 : 30, k0, codes(gdtc_gm), 100.0 * d, fine_gm));
      en_g = 1'b0;
      use_g = 1'b0;
      use_accum = 1'b0;
    end
    preset = G1593;

    // ---- loop_big: a large acquisition step in the closed correlation -------
    // mu = 8 codes (field 13) for 24 updates, then mu = 1/16 (step 4), no
    // smoother, the running-mean centre, the phase model of `loop`, from
    // 10 % low and 10 % high (16 codes): the gain crosses most of the start
    // within the 24 acquisition updates (inside 5 %: the sign-error LMS's
    // limit cycle at mu = 8 is up to 4 codes, 2.5 %, a tick) and ends within
    // 0.5 % of the optimum.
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
      repeat (300) `TB_CYCLE  // the running mean settles before the LMS starts
      en_g = 1'b1;
      d24 = 1.0;
      for (int k = 0; k < 2000; k++) begin
        dither = (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
        seed = seed + 1;
        e = c + real'(dtc) * LSB_PS - (real'(res_acc) / 1048576.0) * TVCO_PS + dither;
        c = c - 0.05 * e;
        sign = (e < 0.0);
        `TB_CYCLE
        if (k == 24) d24 = (codes(gdtc_gm) - K_OPT) / K_OPT;
      end
      d = (codes(gdtc_gm) - K_OPT) / K_OPT;
      check(d24 < 0.05 && d24 > -0.05 && d < 0.005 && d > -0.005,
            $sformatf("loop_big: mu = 8 from %0d %% (%0.2f): %0.3f %% after 24 updates, %0.3f %% at the end (%0.3f codes)",
                      (run == 0) ? -10 : 10, k0, 100.0 * d24, 100.0 * d, codes(gdtc_gm)));
      en_g = 1'b0;
      use_g = 1'b0;
      use_accum = 1'b0;
    end
    preset = G1593;

    finish_bench("tb_lms");
  end
endmodule
