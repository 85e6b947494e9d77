// tb_trim: self-checking Icarus bench of rafin_trim (rtl/rafin_lms.sv), the
// background trim of the sign flop's offset.
//
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    the x check sees x before reset; in reset code = CODE_RST (32),
//            no x
//   count    T = 4 (shift_acq 2, acquisition gear): a constant sign = 1 moves
//            the code up by exactly one every 4 ticks (32 -> 42 in 40 ticks),
//            sign = 0 down by one every 4 (42 -> 32 in 40); alternating signs
//            leave it where it is over 200 ticks; 3 signs = 1 then 3 signs
//            = 0 (a count of +3 then back to 0) move nothing
//   gear     in_fine = 1 with shift_fine 5: exactly one step in 32 ticks of
//            sign = 1 (none in the first 31)
//   clamp    the code stops at 63 and at 0 (no wrap)
//   hold     hold = 1 and en = 0 each keep the code over 50 ticks of sign = 1;
//            load = 1 sets the preset (19) at once, over en, and clears the count
//   loop     a flop model: the phase error is uniform on +-10 ps about the
//            loop's zero (0), the flop reads 1 (feedback led) when the error
//            is below its effective zero, offset - (code - 32) x 0.52 ps;
//            from an offset of -6.4 ps and of +4 ps the code ends (after
//            2000 ticks, T = 4 then 32) within about one code of 32 + offset /
//            0.52 ps (19..21 and 39..41) and the sign's mean over the last 1000 ticks within
//            0.05 of 1/2; with the sign swapped the code runs to a rail
//   nets     the registered trim nets (sa, sax, sb) are the decode of the
//            code (rafin_trim_dec) in reset and after every tick of every
//            check above, so they change on the code's own edge
`timescale 1ps / 1ps

module tb_trim;
  logic       clk_div = 1'b1;
  logic       rst_n;  // x until the bench asserts it
  logic       en = 1'b1, hold = 1'b0, load = 1'b0, sign = 1'b0, in_fine = 1'b0;
  logic [5:0] preset = 6'd19;
  logic [2:0] shift_acq = 3'd2, shift_fine = 3'd5;
  logic [5:0] code;
  logic [4:0] sa, sb;
  logic       sax;

  rafin_trim dut (.*);

  // the decode of the code now, to compare with the registered nets
  logic [4:0] sa_ref, sb_ref;
  logic       sax_ref;
  rafin_trim_dec u_ref (.code(code), .sa(sa_ref), .sax(sax_ref), .sb(sb_ref));
  int net_ticks = 0, net_bad = 0;
  always @(negedge clk_div) begin
    #1;
    if (rst_n === 1'b1) begin
      net_ticks++;
      if ({sa, sax, sb} !== {sa_ref, sax_ref, sb_ref}) net_bad++;
    end
  end

  `include "tb_common.svh"

  localparam real STEP_PS = 0.52;
  int seed = 7;

  // one tick with `s` as the sign
  task automatic tick(input logic s);
    sign = s;
    `TB_CYCLE
  endtask

  // the flop model of `loop`: returns the code after n ticks, and the number
  // of feedback-led signs over the last `last` ticks; swap inverts the sign
  task automatic run_loop(input real offset_ps, input bit swap, input int n, input int last,
                          output int code_end, output int ones);
    real err, zero;
    ones = 0;
    for (int k = 0; k < n; k++) begin
      in_fine = (k >= n / 4);
      err = (int'($urandom(seed) % 20001) - 10000) / 1000.0;  // uniform, +-10 ps
      zero = offset_ps - (int'(code) - 32) * STEP_PS;
      sign = (err < zero) ^ swap;
      if (k >= n - last) ones += sign;
      `TB_CYCLE
    end
    code_end = code;
  endtask

  initial begin
    int c0, bad, c_end, ones;
    #1;
    check(code === 6'bx, "reset: the x check sees x before reset");
    rst_n = 1'b0;
    #10;
    check(code == 6'd32 && ^code !== 1'bx, $sformatf("reset: code %0d in reset (32)", code));
    check({sa, sax, sb} === 11'h7FF, $sformatf("nets: in reset sa %b sax %b sb %b (all 1 at code 32)", sa, sax, sb));
    rst_n = 1'b1;
    #10;

    // ---- count ------------------------------------------------------------------
    bad = 0;
    for (int k = 1; k <= 40; k++) begin
      tick(1'b1);
      if (code != 32 + k / 4) bad++;
    end
    check(bad == 0 && code == 42, $sformatf("count: sign 1, T = 4: one step every 4 ticks to %0d (%0d wrong)", code, bad));
    bad = 0;
    for (int k = 1; k <= 40; k++) begin
      tick(1'b0);
      if (code != 42 - k / 4) bad++;
    end
    check(bad == 0 && code == 32, $sformatf("count: sign 0: one step down every 4 ticks to %0d (%0d wrong)", code, bad));
    for (int k = 0; k < 200; k++) tick(k[0]);
    check(code == 32, $sformatf("count: 200 alternating signs leave code %0d (32)", code));
    repeat (3) tick(1'b1);
    repeat (3) tick(1'b0);
    repeat (3) tick(1'b0);
    repeat (3) tick(1'b1);
    check(code == 32, $sformatf("count: +3, back, -3, back: code %0d (32)", code));

    // ---- gear -------------------------------------------------------------------
    in_fine = 1'b1;
    repeat (31) tick(1'b1);
    c0 = code;
    tick(1'b1);
    check(c0 == 32 && code == 33, $sformatf("gear: T = 32: code %0d after 31 signs, %0d after 32", c0, code));
    in_fine = 1'b0;

    // ---- clamp ------------------------------------------------------------------
    repeat (200) tick(1'b1);
    check(code == 63, $sformatf("clamp: 200 ticks of sign 1 stop at %0d (63)", code));
    repeat (300) tick(1'b0);
    check(code == 0, $sformatf("clamp: 300 ticks of sign 0 stop at %0d (0)", code));

    // ---- hold -------------------------------------------------------------------
    hold = 1'b1;
    repeat (50) tick(1'b1);
    c0 = code;
    hold = 1'b0;
    en = 1'b0;
    repeat (50) tick(1'b1);
    check(c0 == 0 && code == 0, $sformatf("hold: hold keeps %0d, en = 0 keeps %0d (0)", c0, code));
    en = 1'b0;
    load = 1'b1;
    tick(1'b1);
    load = 1'b0;
    en = 1'b1;
    c0 = code;
    repeat (3) tick(1'b1);
    check(c0 == 19 && code == 19, $sformatf("hold: load sets %0d (19) over en = 0; 3 signs after it: %0d", c0, code));
    tick(1'b1);
    check(code == 20, $sformatf("hold: the count was cleared by the load: the 4th sign steps to %0d (20)", code));

    // ---- loop -------------------------------------------------------------------
    `TB_RESET
    run_loop(-6.4, 1'b0, 2000, 1000, c_end, ones);
    check(c_end >= 32 - 13 && c_end <= 32 - 11 && ones >= 450 && ones <= 550,
          $sformatf("loop: offset -6.4 ps: code %0d (32 - 12.3 = 19.7, 19..21), %0d of the last 1000 signs 1", c_end, ones));
    `TB_RESET
    run_loop(4.0, 1'b0, 2000, 1000, c_end, ones);
    check(c_end >= 32 + 7 && c_end <= 32 + 9 && ones >= 450 && ones <= 550,
          $sformatf("loop: offset +4 ps: code %0d (32 + 7.7 = 39.7, 39..41), %0d of the last 1000 signs 1", c_end, ones));
    `TB_RESET
    run_loop(4.0, 1'b1, 2000, 1000, c_end, ones);
    check(c_end == 0 || c_end == 63, $sformatf("loop: the sign swapped runs to a rail: code %0d", c_end));

    check(net_ticks > 4000 && net_bad == 0,
          $sformatf("nets: the registered nets are the code's decode after %0d of %0d ticks", net_ticks - net_bad, net_ticks));

    finish_bench("tb_trim");
  end
endmodule
