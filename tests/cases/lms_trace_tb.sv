// lms_trace_tb: rafin_accum, rafin_lms (with its smoother) and rafin_trim
// wired as rafin_core wires them, driven tick by tick by a sign sequence
// read from signs.txt (one bit a line, the sign of tick 1, 2, ...; tick 0
// runs with en = 0, so that the residue that the LMS reads at tick i is
// the residue of the model's edge i - 1). Writes trace.txt, one line a
// tick: the tick, the residue the LMS read at it, and after it the gain,
// the smoothed gain, the code set at it and the trim code
// (tests/test_model.py compares it with rafin.model.lms_run). The LMS's
// centred input (the calibration's regressor res - 2^19) is 1 on the
// model's ticks CEN_FROM <= k < CEN_TO (the RTL's ticks k + 1), 0 else.
`timescale 1ps / 1ps

module lms_trace_tb;
  parameter logic [23:0] GAIN0 = 24'd8000000;
  parameter logic [23:0] GMIN = 24'd2097152;
  parameter logic [23:0] GMAX = 24'd16777215;
  parameter logic [4:0]  NINT = 5'd29;
  parameter logic [19:0] FRAC = 20'd734004;
  parameter logic [3:0]  STEP = 4'd15;
  parameter logic [3:0]  STEP_FINE = 4'd4;
  parameter logic [15:0] GEAR = 16'd300;
  parameter logic [2:0]  IIR = 3'd3;
  parameter int          N = 3000;
  parameter int          CEN_FROM = 0;
  parameter int          CEN_TO = 0;

  logic clk = 1'b1, rst_n = 1'b1, en = 1'b0, sign = 1'b0, centred = 1'b0;
  logic signs[N];
  logic [19:0] res, res_read;
  logic [23:0] gain, gain_dtc;
  logic [7:0]  dtc;
  logic [5:0]  code;
  logic        in_fine;

  rafin_accum u_acc (
      .clk_div(clk), .rst_n(rst_n), .nint(NINT), .frac(FRAC), .dtc_en(1'b1), .gain(gain_dtc),
      .p(), .dtc(dtc), .res(res), .carry()
  );
  rafin_lms #(.GAIN_RST(GAIN0), .GAIN_MIN(GMIN), .GAIN_MAX(GMAX)) u_lms (
      .clk_div(clk), .rst_n(rst_n), .en(en), .load(1'b0), .sign(sign), .res(res), .centred(centred), .step(STEP),
      .step_fine(STEP_FINE), .gear_count(GEAR), .fine(1'b0), .iir_shift(IIR), .preset(24'd0),
      .gain(gain), .gain_dtc(gain_dtc), .in_fine(in_fine)
  );
  rafin_trim u_trim (
      .clk_div(clk), .rst_n(rst_n), .en(en), .hold(1'b0), .load(1'b0), .preset(6'd32), .sign(sign),
      .in_fine(in_fine), .shift_acq(3'd2), .shift_fine(3'd5), .code(code), .sa(), .sax(), .sb()
  );

  integer fd;
  initial begin
    $readmemb("signs.txt", signs);
    fd = $fopen("trace.txt", "w");
    #10 rst_n = 1'b0;  // an edge for the asynchronous resets
    #990 rst_n = 1'b1;
    for (int i = 0; i <= N; i++) begin
      #4000 clk = 1'b1;
      en = (i >= 1);
      sign = (i >= 1) ? signs[i-1] : 1'b0;
      centred = (i >= CEN_FROM + 1) && (i < CEN_TO + 1);
      #3999 res_read = res;
      #1 clk = 1'b0;  // tick i
      #1 $fdisplay(fd, "%0d %0d %0d %0d %0d %0d", i, res_read, gain, gain_dtc, dtc, code);
    end
    $fclose(fd);
    $finish;
  end
endmodule
