// tb_cosim: self-checking Icarus bench of the d_cosim wrapper rafin_cosim.
//
// Compile it after rtl/rafin_cosim.sv (the wrapper's defines are then set,
// by -D or by the wrapper's defaults), with rafin_accum and rafin_lms.
// Checks, each printed as PASS or FAIL with its numbers:
//   reset   the x check sees x before reset; no x or z on dout in reset and
//           after it; p = NINT - 16 and dtc = C0 = 128 in reset
//   fields  a wrapper with distinct settings (NINT 29, FRAC 0.25, band 5,
//           icp 9, hold 1, LMS off) puts p in dout[21:18], dtc in dout[17:10],
//           band in dout[9:6], icp in dout[5:2], hold in dout[1], bias_en in
//           dout[0]; din[0] is clk_div (the falling edge ticks), din[2] is
//           rst_n; p steps 13, 13, 13, 14 and dtc 48, 88, 128, 167 (FRAC 0.25,
//           gain 159.3: 128 + floor((acc - 1/2) 159.3) for acc 0, 0.25, 0.5,
//           0.75) against rafin_accum's rule
//   defines a wrapper with no overrides takes band, icp, hold and bias_en
//           from the RAFIN_* defines (printed, so a run with -D can check)
//   sign    din[3] is sign: a wrapper with FRAC 0.5 (residues 0, 0.5: the
//           LMS's d = +-1/2 on alternate ticks) and the LMS on at mu = 1
//           (step field 0); with the sign following d (1 on the ticks with
//           d = +1/2, 0 on the others) the gain rises 1/2 code a tick from
//           the third tick on (d = 0 on the first two: res and res_prev are
//           0 after reset), with the sign against d it falls; the last code
//           of residue 0 in 40 ticks (set at the 40th tick, with the gain of
//           36 such moves, 159.3 +- 18 codes) is 128 + floor(-177.3 / 2) =
//           39, or 128 + floor(-141.3 / 2) = 57 (48 at reset); a constant
//           sign (1 or 0) leaves it at 48 on every tick (d sums to zero over
//           the residue's period)
`timescale 1ps / 1ps

// one divider cycle (rising edge, the reference's edge, the falling edge = tick)
`define TB_REF_CYCLE begin #1000 clk_div = 1'b1; #500 clk_ref = 1'b1; #1500 clk_div = 1'b0; #2000 clk_ref = 1'b0; #1; end

module tb_cosim;
  logic        sign = 1'b0, rst_n, clk_ref = 1'b0, clk_div = 1'b1;
  wire  [3:0]  din = {sign, rst_n, clk_ref, clk_div};
  wire  [21:0] dout_a, dout_d, dout_l;

  // distinct settings, LMS off
  rafin_cosim #(
      .NINT(29), .FRAC(262144), .BAND(5), .ICP(9), .HOLD(1), .BIAS_EN(1),
      .GAIN(10439885), .LMS_EN(0), .DTC_EN(1)
  ) u_a (.din(din), .dout(dout_a));
  // defaults from the defines
  rafin_cosim u_d (.din(din), .dout(dout_d));
  // LMS on with a large step (mu = 1 code), to see the sign's effect at once
  rafin_cosim #(
      .NINT(28), .FRAC(524288), .LMS_EN(1), .LMS_SHIFT(0), .GAIN(10439885)
  ) u_l (.din(din), .dout(dout_l));

  `include "tb_common.svh"

  function automatic bit known();
    return (^{dout_a, dout_d, dout_l}) !== 1'bx;
  endfunction

  // u_l from a reset, 40 ticks. mode 0: the sign s on the ticks whose d is
  // +1/2 (the present code is residue 0.5's, 128, so the next tick reads
  // res = 0.5 after res_prev = 0) and !s on the others; mode 1: s on every
  // tick. d: the last code of residue 0 (the code that is not 128); lo, hi:
  // the least and largest code of residue 0 over the run
  task automatic sign_run(input logic s, input bit constant, output int d, output int lo, output int hi);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    d = 0;
    lo = 255;
    hi = 0;
    repeat (40) begin
      sign = constant ? s : ((dout_l[17:10] == 8'd128) ? s : !s);
      `TB_REF_CYCLE
      if (dout_l[17:10] != 8'd128) begin
        d = dout_l[17:10];
        if (d < lo) lo = d;
        if (d > hi) hi = d;
      end
    end
  endtask

  initial begin
    int p_seq[4];
    int d_seq[4];
    int d0, d1, lo, hi, lo1, hi1, lo0, hi0;
    #1;
    check(!known(), "reset: the x check sees x before reset is asserted");
    #4 rst_n = 1'b0;
    #10;
    check(known() && dout_a[21:18] == 4'd13 && dout_a[17:10] == 8'd128,
          $sformatf("reset: dout known in reset, p=%0d dtc=%0d (expected 13 128)", dout_a[21:18], dout_a[17:10]));
    #100 rst_n = 1'b1;
    #10;
    check(known(), "reset: dout known after release");

    // ---- fields ---------------------------------------------------------
    check(dout_a[9:6] == 4'd5 && dout_a[5:2] == 4'd9 && dout_a[1] == 1'b1 && dout_a[0] == 1'b1,
          $sformatf("fields: band=%0d icp=%0d hold=%0d bias_en=%0d (expected 5 9 1 1)",
                    dout_a[9:6], dout_a[5:2], dout_a[1], dout_a[0]));
    for (int k = 0; k < 4; k++) begin
      `TB_REF_CYCLE
      p_seq[k] = dout_a[21:18];
      d_seq[k] = dout_a[17:10];
    end
    check(p_seq[0] == 13 && p_seq[1] == 13 && p_seq[2] == 13 && p_seq[3] == 14,
          $sformatf("fields: p after ticks 0-3 = %0d %0d %0d %0d (expected 13 13 13 14)",
                    p_seq[0], p_seq[1], p_seq[2], p_seq[3]));
    check(d_seq[0] == 48 && d_seq[1] == 88 && d_seq[2] == 128 && d_seq[3] == 167,
          $sformatf("fields: dtc after ticks 0-3 = %0d %0d %0d %0d (expected 48 88 128 167)",
                    d_seq[0], d_seq[1], d_seq[2], d_seq[3]));

    // ---- defines -----------------------------------------------------------
    $display("INFO defines: band=%0d icp=%0d hold=%0d bias_en=%0d p=%0d", dout_d[9:6], dout_d[5:2],
             dout_d[1], dout_d[0], dout_d[21:18]);
    check(dout_d[9:6] == 4'(`RAFIN_BAND) && dout_d[5:2] == 4'(`RAFIN_ICP) &&
          dout_d[1] == 1'(`RAFIN_HOLD) && dout_d[0] == 1'(`RAFIN_BIAS_EN),
          "defines: the default wrapper's band, icp, hold, bias_en are the RAFIN_* defines");

    // ---- sign --------------------------------------------------------------
    sign_run(1'b1, 1'b0, d1, lo, hi);
    sign_run(1'b0, 1'b0, d0, lo, hi);
    check(d1 == 39 && d0 == 57,
          $sformatf("sign: code of residue 0 after 40 ticks: %0d with the sign following d, %0d against it (expected 39 and 57; 48 at reset)",
                    d1, d0));
    sign_run(1'b1, 1'b1, d1, lo1, hi1);
    sign_run(1'b0, 1'b1, d0, lo0, hi0);
    check(lo1 == 48 && hi1 == 48 && lo0 == 48 && hi0 == 48,
          $sformatf("sign: a constant sign leaves the code of residue 0 at 48: %0d..%0d with sign = 1, %0d..%0d with sign = 0",
                    lo1, hi1, lo0, hi0));

    finish_bench("tb_cosim");
  end
endmodule
