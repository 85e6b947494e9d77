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
`timescale 1ps / 1ps

// one divider cycle: rising edge, then the falling edge (the tick)
`define TB_CYCLE begin #1000 clk_div = 1'b1; #2000 clk_div = 1'b0; #1; end
`define TB_RESET begin rst_n = 1'b0; #100; rst_n = 1'b1; #100; end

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

  rafin_lms #(.GAIN_RST(G1593)) dut (
      .clk_div(clk_div), .rst_n(rst_n), .en(en), .load(load), .sign(sign), .res(res),
      .step(step), .preset(preset), .gain(gain)
  );
  rafin_lms #(.GAIN_RST(G1593), .CENTRE_SHIFT(0)) dut_half (
      .clk_div(clk_div), .rst_n(rst_n), .en(en), .load(load), .sign(sign), .res(res),
      .step(step), .preset(preset), .gain(gain_h)
  );
  rafin_accum acc (
      .clk_div(clk_div), .rst_n(rst_n), .nint(5'd28), .frac(20'd734003), .dtc_en(1'b1),
      .gain(gain), .p(p), .dtc(dtc), .res(res_acc), .carry(carry)
  );

  int errors = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      errors++;
    end
  endfunction


  function automatic bit known();
    return (^{gain, gain_h, dtc, p, res_acc, carry}) !== 1'bx;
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
    step = 4'd15;  // the smallest step still moves: 0.25 * 2^-15 code = 0.5 LSB, rounded up
    res_drive = 20'd786432;
    g0 = gain_h;
    repeat (10) `TB_CYCLE
    check(gain_h == g0 + 24'd10,
          $sformatf("step: step = 15 moves +%0d LSB in 10 ticks (expected +10)", gain_h - g0));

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

    if (errors == 0) $display("ALL PASS tb_lms");
    else $display("FAILED tb_lms: %0d checks", errors);
    $finish;
  end
endmodule
