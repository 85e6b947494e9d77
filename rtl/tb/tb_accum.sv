// tb_accum: self-checking Icarus bench of rafin_accum.
//
// Checks, each printed as PASS or FAIL with its numbers:
//   reset     no x or z on any output in reset and after it; p = NINT - 16,
//             dtc = C0 = 128 and res = 0 in reset
//   ratio     the mean ratio is exactly N: over 2^20 ticks at FRAC = 734003
//             (round(0.7 * 2^20)) the ratios 16 + p add up to 28 * 2^20 + FRAC
//             and the accumulator is back at 0
//   carry     the first 20 carries at FRAC = 734003 are 0110110110 1110110110
//             (typed in), and every carry matches floor((k+1)F/2^20) - floor(kF/2^20)
//   dtc       dtc = C0 + floor((acc - 1/2) * gain), C0 = 128, on known values:
//             acc 0.5 gives 128 at gains 159.3, 32 and 255.99998; acc 0 at
//             159.3 gives 128 + floor(-79.65) = 48, acc 0.25 88, acc 0.75 167;
//             at full-scale gain acc 0 gives 0 and acc 2^20-1 gives 255 (the
//             code's ends, no wrap); and on 5000 ticks at FRAC = 734003 with
//             a seeded random gain of 0..2^24-1 each tick against
//             C0 + floor((res - 2^19) gain / 2^36) in 64-bit signed arithmetic
//   integer   FRAC = 0: p = NINT - 16 and dtc = C0 = 128 on every tick
//   dtc_en    dtc_en = 0: dtc = C0 = 128 on every tick while the residue runs
//   align     the divider contract of the header (p written at tick k sets
//             the interval from edge k+1 to k+2): the edge phase plus the
//             DTC delay, dtc / gain periods, stays within one code of a line
//             of slope N; the same bench with the residue delayed a tick
//             (RES_STAGES = 1, wrong for this divider) and with no DTC
//             (gain 0) must spread over most of a VCO period, and the
//             stage rule RES_STAGES = P_STAGES (P_STAGES = RES_STAGES = 1)
//             must align again
`timescale 1ps / 1ps

module tb_accum;
  localparam int F07 = 734003;  // round(0.7 * 2^20)
  localparam logic [23:0] G1593 = 24'd10439885;  // 159.3 codes per period, Q8.16

  logic        clk_div = 1'b1;
  logic        rst_n;  // x until the bench asserts it
  logic [4:0]  nint = 5'd28;
  logic [19:0] frac = 20'(F07);
  logic        dtc_en = 1'b1;
  logic [23:0] gain = G1593;
  logic [3:0]  p, p_b, p_c;
  logic [7:0]  dtc, dtc_b, dtc_c;
  logic [19:0] res, res_b, res_c;
  logic        carry, carry_b, carry_c;

  // Device under test, default pipeline (P_STAGES = RES_STAGES = 0).
  rafin_accum dut (
      .clk_div(clk_div), .rst_n(rst_n), .nint(nint), .frac(frac), .dtc_en(dtc_en),
      .gain(gain), .p(p), .dtc(dtc), .res(res), .carry(carry)
  );
  // Misaligned on purpose: the residue one tick late for this divider.
  rafin_accum #(.P_STAGES(0), .RES_STAGES(1)) dut_late (
      .clk_div(clk_div), .rst_n(rst_n), .nint(nint), .frac(frac), .dtc_en(dtc_en),
      .gain(gain), .p(p_b), .dtc(dtc_b), .res(res_b), .carry(carry_b)
  );
  // One extra stage on p and on the residue: aligned by the header's rule.
  rafin_accum #(.P_STAGES(1), .RES_STAGES(1)) dut_p1 (
      .clk_div(clk_div), .rst_n(rst_n), .nint(nint), .frac(frac), .dtc_en(dtc_en),
      .gain(gain), .p(p_c), .dtc(dtc_c), .res(res_c), .carry(carry_c)
  );

  // the first 20 carries at FRAC = 734003, typed in
  // (bit 19 is the carry of tick 0)
  localparam logic [19:0] WANT = 20'b0110110110_1110110110;

  `include "tb_common.svh"

  function automatic bit known_outputs();
    // the XOR of all bits is x when any bit is x or z
    return (^{p, dtc, res, carry, p_b, dtc_b, res_b, carry_b, p_c, dtc_c, res_c, carry_c}) !== 1'bx;
  endfunction

  initial begin
    longint sum_ratio;
    longint exp_sum;
    int     bad;
    int     seen, hi;
    bit     pattern_ok;
    logic [19:0] acc_model;
    real    spread[4], kreal, n_real, c, cmin, cmax;
    longint phase;      // VCO count of the present rising edge
    int     p_hist[4];  // p written at the last ticks: p_hist[0] newest
    int     code;
    bit     carries[20];

    n_real = 28.0 + real'(F07) / 1048576.0;
    // ---- reset ----------------------------------------------------------
    #1;
    check(!known_outputs(), "reset: the x check sees the flops' x before reset is asserted");
    #4 rst_n = 1'b0;
    #10;
    check(known_outputs() && p == 4'd12 && dtc == 8'd128 && res == 20'd0,
          $sformatf("reset: outputs known in reset, p=%0d dtc=%0d res=%0d (expected 12 128 0)", p, dtc, res));
    rst_n = 1'b1;
    #100;
    check(known_outputs(), "reset: outputs known after release");

    // ---- ratio over 2^20 ticks, and the carry pattern ------------------------
    `TB_RESET
    sum_ratio = 0;
    bad = 0;
    acc_model = '0;
    for (int k = 0; k < (1 << 20); k++) begin
      `TB_CYCLE
      // the carry of tick k, against floor((k+1)F / 2^20) - floor(kF / 2^20)
      if (carry !== 1'(((longint'(k) + 1) * F07 >> 20) - (longint'(k) * F07 >> 20))) bad++;
      if (k < 20) carries[k] = carry;
      sum_ratio += 16 + p;
    end
    exp_sum = 28 * (longint'(1) << 20) + F07;
    check(sum_ratio == exp_sum,
          $sformatf("ratio: sum of 16+p over 2^20 ticks = %0d, expected %0d (mean %0.9f)",
                    sum_ratio, exp_sum, real'(sum_ratio) / 1048576.0));
    `TB_CYCLE  // one more tick moves the accumulator's value into res
    check(res == 20'd0, $sformatf("ratio: accumulator back at 0 after 2^20 ticks (res=%0d)", res));
    pattern_ok = 1'b1;
    for (int k = 0; k < 20; k++) if (carries[k] != WANT[19-k]) pattern_ok = 1'b0;
    check(pattern_ok && bad == 0,
          $sformatf("carry: first 20 carries %0b%0b%0b%0b%0b%0b%0b%0b%0b%0b %0b%0b%0b%0b%0b%0b%0b%0b%0b%0b, %0d mismatches over 2^20 ticks",
                    carries[0], carries[1], carries[2], carries[3], carries[4], carries[5], carries[6],
                    carries[7], carries[8], carries[9], carries[10], carries[11], carries[12],
                    carries[13], carries[14], carries[15], carries[16], carries[17], carries[18],
                    carries[19], bad));

    // ---- dtc on known values -----------------------------------------------
    // acc 0.5 is the centre: C0 whatever the gain
    frac = 20'h80000;  // 0.5: the accumulator alternates 0, 0.5
    for (int gi = 0; gi < 3; gi++) begin
      int code0;
      gain = (gi == 0) ? G1593 : (gi == 1) ? 24'd2097152 : 24'hFFFFFF;  // 159.3, 32, 255.99998
      code0 = (gi == 0) ? 48 : (gi == 1) ? 112 : 0;  // 128 + floor(-gain / 2)
      `TB_RESET
      `TB_CYCLE  // tick 0: code from acc 0, acc -> 0.5
      check(dtc == 8'(code0), $sformatf("dtc: acc 0, gain %0.5f -> code %0d (expected %0d)",
                                         real'(gain) / 65536.0, dtc, code0));
      `TB_CYCLE  // tick 1: code from acc 0.5
      check(dtc == 8'd128, $sformatf("dtc: acc 0.5, gain %0.5f -> code %0d (expected C0 = 128)",
                                      real'(gain) / 65536.0, dtc));
    end
    // acc 0, 0.25, 0.5, 0.75 at 159.3: 128 + floor(-79.65, -39.825, 0, 39.825)
    frac = 20'h40000;
    gain = G1593;
    `TB_RESET
    begin
      int got[4];
      for (int k = 0; k < 4; k++) begin
        `TB_CYCLE
        got[k] = dtc;
      end
      check(got[0] == 48 && got[1] == 88 && got[2] == 128 && got[3] == 167,
            $sformatf("dtc: acc 0, 0.25, 0.5, 0.75 at gain 159.3 -> codes %0d %0d %0d %0d (expected 48 88 128 167)",
                      got[0], got[1], got[2], got[3]));
    end
    frac = 20'hFFFFF;  // acc runs 0, 2^20-1, 2^20-2, ...
    gain = 24'hFFFFFF;  // full scale
    `TB_RESET
    `TB_CYCLE
    check(dtc == 8'd0, $sformatf("dtc: acc 0, gain 255.99998 -> code %0d (expected 0)", dtc));
    `TB_CYCLE
    check(dtc == 8'd255, $sformatf("dtc: acc 2^20-1, gain 255.99998 -> code %0d (expected 255)", dtc));
    // every tick against 64-bit signed arithmetic, with a seeded random gain
    // of 0 .. 2^24-1 each tick (set before the tick that forms the code)
    frac = 20'(F07);
    `TB_RESET
    acc_model = '0;
    bad = 0;
    seen = 0;
    begin
      int gseed;
      longint want;
      gseed = 2024;
      hi = 0;
      for (int k = 0; k < 5000; k++) begin
        gain = 24'($urandom(gseed));
        gseed = gseed + 1;
        want = 128 + (((longint'(acc_model) - 64'sd524288) * longint'(gain)) >>> 36);
        `TB_CYCLE
        if (longint'(dtc) != want || res != acc_model) bad++;
        if (want < 64) seen++;
        if (want > 191) hi++;
        acc_model = acc_model + 20'(F07);
      end
    end
    check(bad == 0 && seen > 100 && hi > 100,
          $sformatf("dtc: C0 + floor((res - 2^19) gain / 2^36) on 5000 ticks with random gains, %0d mismatches (%0d codes below 64, %0d above 191)",
                    bad, seen, hi));

    // ---- integer mode and DTC off -------------------------------------------
    frac = 20'd0;
    gain = G1593;
    `TB_RESET
    bad = 0;
    for (int k = 0; k < 100; k++) begin
      `TB_CYCLE
      if (dtc != 8'd128 || p != 4'd12 || carry != 1'b0) bad++;
    end
    check(bad == 0, $sformatf("integer: FRAC = 0 gives p = 12 and dtc = C0 = 128, %0d bad ticks", bad));
    nint = 5'd29;
    #10;
    check(p == 4'd13, $sformatf("integer: NINT = 29 gives p = %0d (expected 13)", p));
    nint = 5'd28;
    frac = 20'(F07);
    dtc_en = 1'b0;
    `TB_RESET
    bad = 0;
    seen = 0;
    for (int k = 0; k < 100; k++) begin
      `TB_CYCLE
      if (dtc != 8'd128) bad++;
      if (res != 20'd0) seen++;
    end
    check(bad == 0 && seen > 50,
          $sformatf("dtc_en: dtc_en = 0 gives dtc = C0 = 128 (%0d bad ticks) while the residue runs (%0d ticks nonzero)",
                    bad, seen));
    dtc_en = 1'b1;

    // ---- alignment with the divider contract ---------------------------------
    // The divider as a model: the spread, in VCO periods, of (edge phase +
    // DTC delay - j * N) over 3000 edges. Runs: 0 dut; 1 dut_p1 (the
    // divider is the same, D = 1, so its extra p stage makes D + P = 2);
    // 2 dut_late; 3 dut with no DTC (gain taken as 0).
    gain = G1593;
    for (int run = 0; run < 4; run++) begin
      phase = 0;
      cmin = 1.0e9;
      cmax = -1.0e9;
      kreal = (run == 3) ? 0.0 : real'(gain) / 65536.0;
      `TB_RESET
      for (int k = 0; k < 4; k++) p_hist[k] = 12;
      for (int j = 0; j < 3000; j++) begin
        // rising edge j at `phase`: the code set at tick j-1 delays it
        #1000 clk_div = 1'b1;
        code = (run == 1) ? dtc_c : (run == 2) ? dtc_b : dtc;
        if (kreal > 0.0) c = real'(phase) + real'(code) / kreal - real'(j) * n_real;
        else c = real'(phase) - real'(j) * n_real;
        if (j >= 8) begin  // past the pipeline's start-up
          if (c < cmin) cmin = c;
          if (c > cmax) cmax = c;
        end
        // tick j
        #2000 clk_div = 1'b0;
        #1;
        for (int k = 3; k > 0; k--) p_hist[k] = p_hist[k-1];
        p_hist[0] = (run == 1) ? p_c : (run == 2) ? p_b : p;
        // interval from edge j to j+1: set by the p written at tick j-1
        phase = phase + 16 + p_hist[1];
      end
      spread[run] = cmax - cmin;
    end
    kreal = real'(gain) / 65536.0;
    check(spread[0] < 1.0 / kreal + 1.0e-9,
          $sformatf("align: default pipeline, edge + DTC spread %0.5f VCO periods (limit one code, %0.5f)",
                    spread[0], 1.0 / kreal));
    check(spread[1] < 1.0 / kreal + 1.0e-9,
          $sformatf("align: P_STAGES = RES_STAGES = 1 spread %0.5f VCO periods (limit %0.5f)", spread[1],
                    1.0 / kreal));
    check(spread[2] > 0.5,
          $sformatf("align: residue a tick late (RES_STAGES = 1 alone) spreads %0.3f periods (must exceed 0.5)",
                    spread[2]));
    check(spread[3] > 0.85,
          $sformatf("align: without the DTC the edge error spreads %0.3f periods (must exceed 0.85)", spread[3]));

    finish_bench("tb_accum");
  end
endmodule
