// tb_core_sig: a signature of rafin_core_cosim's outputs over 30000 divider
// ticks, for the check that a channel that is not near integer runs as the
// logic did before the calibration channel (rafin_core's rafin_cal).
//
// The wrapper runs from its defines (-D as the loop bench gives them; preset
// mode by default); the bench drives the reference at 125 MHz, the divider's
// edge 0.5 ns before it with a wander of -3..+3 ps a cycle, and the sign from
// a 31-bit LFSR (x^31 + x^28 + 1) weighed against the DTC code, so that the
// LMS and the trim move (no $urandom: its sequence may change with the
// simulator's version). After every edge of either clock it folds {dout,
// dtrim} (40 bits: dout's 29 with the DTC's range at its top, four bits
// that were 0 in the 36 bits before the range, so a constant range 0 folds
// the same five bytes) into a 32-bit FNV-1a signature (from 10 ns on, in reset, to the
// end) and prints
//   SIG <nint> <frac> <ticks> <signature in hex> <gain's least> <largest> <trim's least> <largest>
// tests/test_rtl.py compares the signature with the one that the logic of
// commit 6409f14 (before rafin_cal) gave on the same bench. There is no
// PASS or FAIL here: the test reads the SIG line.
`timescale 1ps / 1ps

module tb_core_sig;
  logic sign = 1'b0, rst_n = 1'b0, clk_ref = 1'b0, clk_div = 1'b0;
  wire [3:0]  din = {sign, rst_n, clk_ref, clk_div};
  wire [28:0] dout;
  wire [10:0] dtrim;
  rafin_core_cosim u (.din(din), .dout(dout), .dtrim(dtrim));

  logic [30:0] lfsr = 31'h2545F491;
  logic [31:0] sig = 32'h811C9DC5;  // FNV-1a's offset basis
  int ticks = 0, gmin = 1 << 30, gmax = 0, tmin = 63, tmax = 0;

  always #4000 clk_ref = ~clk_ref;
  initial begin
    #3500;
    forever begin
      clk_div = 1'b1;
      #2640;
      clk_div = 1'b0;
      #(5357 + lfsr[2:0] % 7);
    end
  end
  always @(posedge clk_ref) begin
    lfsr <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};
    sign <= (lfsr[7:0] < (dout[20:13] ^ 8'h55));
  end

  task automatic fold();
    logic [39:0] v;
    v = {dout, dtrim};  // 40 bits, five bytes: the range in the top byte's high half
    for (int b = 0; b < 5; b++) begin
      sig = (sig ^ {24'd0, 8'(v >> (8 * b))}) * 32'h01000193;
    end
  endtask
  // (from 10 ns on: in reset, once both clocks have had an edge, every output is known)
  always @(posedge clk_ref or negedge clk_ref) #100 if ($time >= 10000) fold();
  always @(negedge clk_div) begin
    #100 if ($time >= 10000) fold();
    if (rst_n) begin
      ticks++;
      if (u.u_core.gain < gmin) gmin = u.u_core.gain;
      if (u.u_core.gain > gmax) gmax = u.u_core.gain;
      if (u.u_core.saff_trim < tmin) tmin = u.u_core.saff_trim;
      if (u.u_core.saff_trim > tmax) tmax = u.u_core.saff_trim;
    end
  end

  initial begin
    #20000 rst_n = 1'b1;
    wait (ticks >= 30000);
    #200;
    $display("SIG %0d %0d %0d %h %0d %0d %0d %0d", `RAFIN_NINT, `RAFIN_FRAC, ticks, sig, gmin, gmax, tmin, tmax);
    $finish;
  end
endmodule
