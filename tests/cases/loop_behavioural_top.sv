// loop_behavioural_top: scratch top for the behavioural loop
// (tests/cases/loop_behavioural.spice). Not product logic.
//
// It holds the real wrapper rafin_cosim, unchanged, and beside it the
// behavioural divider's counter: the divider's rising edge j comes when the
// VCO's phase (in whole cycles, one per VCO rising edge) reaches the count
// thr; a fixed time HIGH_PS after that edge the counter reloads,
// thr <= thr + 16 + p, which ends the divider's high phase. The p read at
// that reload is the one written at the tick after the previous falling
// edge, so a p written at tick k sets the interval from rising edge k+1 to
// k+2: the reload contract of rafin_accum. The deck turns thr into a voltage
// and compares it with the phase, so the divider's edges are exact in time
// (no time-step quantization) while the count is exact in cycles.
//
// Ports (d_cosim maps each vector big-endian: first node = MSB):
//   din[3:0]   = {sign, rst_n, clk_ref, clk_div}    as rafin_cosim
//   dout[21:0] = {p, dtc, band, icp, hold, bias_en} as rafin_cosim
//   thr[15:0]  the divider's count, in VCO cycles (a second output port,
//              since the shim carries at most 32 bits a port)
// so the d_cosim instance lists the 4 inputs, then rafin_cosim's 22 outputs,
// then thr15 .. thr0.
//
// The LMS's gain is printed every 10 divider ticks ("lms ... gain_codes =").
`timescale 1ps / 1ps

module loop_behavioural_top #(
    parameter int NINT      = 28,
    parameter int FRAC      = 734003,
    parameter int GAIN      = 10439885,
    parameter int LMS_EN    = 1,
    parameter int LMS_SHIFT = 1,
    parameter int LMS_DELAY = 0,
    parameter int DTC_EN    = 1,
    parameter int THR0      = 28,    // VCO cycles to the first divider edge
    parameter int HIGH_PS   = 2000   // divider high time after its rising edge
) (
    input  wire [3:0]  din,
    output wire [21:0] dout,
    output reg  [15:0] thr
);

  rafin_cosim #(
      .NINT(NINT), .FRAC(FRAC), .GAIN(GAIN), .LMS_EN(LMS_EN), .LMS_SHIFT(LMS_SHIFT),
      .LMS_DELAY(LMS_DELAY), .DTC_EN(DTC_EN), .BAND(8), .ICP(7), .HOLD(0)
  ) u_logic (
      .din (din),
      .dout(dout)
  );

  wire       rst_n = din[2];
  wire       clk_div = din[0];
  wire [3:0] p = dout[21:18];

  initial thr = 16'(THR0);

  always @(posedge clk_div) begin
    if (rst_n === 1'b1) begin
      #(HIGH_PS) thr <= thr + 16'd16 + 16'(p);
    end
  end

  // the LMS's gain, for the deck's log
  integer ticks = 0;
  always @(negedge clk_div) begin
    if (rst_n === 1'b1) begin
      ticks = ticks + 1;
      if (ticks % 10 == 0)
        $display("lms tick = %0d t_ns = %0.3f gain_codes = %0.5f", ticks, $realtime / 1000.0,
                 $itor(u_logic.u_lms.gain) / 65536.0);
    end
  end

endmodule
