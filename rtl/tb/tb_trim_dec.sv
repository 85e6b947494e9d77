// tb_trim_dec: self-checking Icarus bench of rafin_trim_dec (rtl/rafin_lms.sv),
// the decode of the flop's trim code into rafin_saff's 11 trim nets (a group
// of 2^k units loads its node when its net is low: sa[k] on ya, the
// reference's side, sax ya's extra unit, sb[k] on yb, the feedback's side).
//
// Checks, each printed as PASS or FAIL with its numbers:
//   units    every code 0..63: codes 0..31 put 32 - code units on ya and
//            none on yb, code 32 none on either (every net high), codes
//            33..63 code - 32 on yb and none on ya
//   swap     the same check on a decode with the two sides swapped (sa and
//            sb exchanged, sax on yb) fails on 63 of the 64 codes (all but
//            32): the check sees a swapped side
// and one line per code, "TABLE <code> <sa4..sa0> <sax> <sb4..sb0>" (binary),
// which the Python test compares with rafin.sign.trim_nets.
`timescale 1ps / 1ps

module tb_trim_dec;
  logic [5:0] code;
  logic [4:0] sa, sb;
  logic       sax;

  rafin_trim_dec dut (.code(code), .sa(sa), .sax(sax), .sb(sb));

  `include "tb_common.svh"

  // units on (ya, yb) for a set of nets
  function automatic int units(input logic [4:0] s);
    int n;
    n = 0;
    for (int k = 0; k < 5; k++) if (s[k] == 1'b0) n += (1 << k);
    return n;
  endfunction

  // 1 when (on_a, on_b) is what `c` asks for
  function automatic bit right(input int c, input int on_a, input int on_b);
    if (c < 32) return on_a == 32 - c && on_b == 0;
    return on_a == 0 && on_b == c - 32;
  endfunction

  initial begin
    int bad, bad_swap, on_a, on_b;
    string wrong;
    bad = 0;
    bad_swap = 0;
    wrong = "";
    for (int c = 0; c < 64; c++) begin
      code = c[5:0];
      #1;
      on_a = units(sa) + (sax == 1'b0 ? 1 : 0);
      on_b = units(sb);
      if (^{sa, sax, sb} === 1'bx || !right(c, on_a, on_b)) begin
        bad++;
        wrong = {wrong, $sformatf(" %0d:%0d/%0d", c, on_a, on_b)};
      end
      // the sides swapped: sb's groups on ya, sa's and sax on yb
      if (!right(c, units(sb), units(sa) + (sax == 1'b0 ? 1 : 0))) bad_swap++;
      $display("TABLE %0d %b %b %b", c, sa, sax, sb);
    end
    check(bad == 0, $sformatf("units: 64 codes, %0d wrong (code:ya/yb)%s", bad, wrong));
    check(bad_swap == 63, $sformatf("swap: a decode with the sides swapped fails on %0d of 64 codes (63)", bad_swap));
    finish_bench("tb_trim_dec");
  end
endmodule
