// tb_common.svh: the code that the self-checking Icarus benches under rtl/tb/
// share. Each bench includes it inside its module, before its first check
// (compile with -I rtl/tb):
//
//   errors              the number of failed checks
//   check(ok, what)     prints "PASS <what>" or "FAIL <what>"; a FAIL counts
//                       in errors
//   finish_bench(name)  prints "ALL PASS <name>" when no check failed, else
//                       "FAILED <name>: <errors> checks", and ends the run
//
// The tests read these lines: a FAIL line or a missing "ALL PASS <name>"
// line fails the bench's test.
//
// For the benches that step the divider clock by hand (clk_div, rst_n):
//   `TB_CYCLE  one divider cycle: the rising edge 1 ns on, then the falling
//              edge (the tick) 2 ns after it, then 1 ps for the flops to settle
//   `TB_RESET  rst_n low for 100 ps, then high, then 100 ps
//
// For the benches that drive a register port (clk_ref, cfg_addr, cfg_wdata,
// cfg_we), with TB_CFG_PORT defined before the include:
//   wr(a, d)   writes d at address a: cfg_we high from one falling edge of
//              clk_ref to the next

`define TB_CYCLE begin #1000 clk_div = 1'b1; #2000 clk_div = 1'b0; #1; end
`define TB_RESET begin rst_n = 1'b0; #100; rst_n = 1'b1; #100; end

int errors = 0;

function automatic void check(input bit ok, input string what);
  if (ok) $display("PASS %s", what);
  else begin
    $display("FAIL %s", what);
    errors++;
  end
endfunction

task automatic finish_bench(input string name);
  if (errors == 0) $display("ALL PASS %s", name);
  else $display("FAILED %s: %0d checks", name, errors);
  $finish;
endtask

`ifdef TB_CFG_PORT
task automatic wr(input logic [3:0] a, input logic [31:0] d);
  @(negedge clk_ref);
  cfg_addr = a;
  cfg_wdata = d;
  cfg_we = 1'b1;
  @(negedge clk_ref);
  cfg_we = 1'b0;
endtask
`endif
