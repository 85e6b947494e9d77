// rafin_cosim: the thin wrapper that puts Rafin's accumulator and LMS into
// ngspice through the d_cosim code model, with one input vector and one
// output vector. It only adapts ports: the register block and the start-up
// sequencer come later, so the frequency word, band, pump code, presets and
// LMS settings are compile-time parameters here.
//
// Simulator: Icarus Verilog (d_cosim simulation="ivlng"). Icarus keeps the
// module's ports and their order as written, needs no build step beyond
// iverilog, and runs the same source as the unit benches; Verilator's
// vlnggen reorders ports and needs a C++ build. The `timescale gives the
// co-simulation's tick (1 ps: the shim advances Icarus in units of the time
// unit).
//
// Vectors (d_cosim maps each Verilog vector big-endian: the first node of the
// instance's list is the vector's MOST significant bit):
//   din[3:0]   = {sign, rst_n, clk_ref, clk_div}
//                din[3] sign     sense-amplifier flop q (1: feedback led)
//                din[2] rst_n    asynchronous reset, active low
//                din[1] clk_ref  reference clock (unused by this first cut; kept
//                                for the sequencer and lock detector)
//                din[0] clk_div  divider output (accumulator and LMS: falling edge)
//   dout[21:0] = {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en}
//                dout[21:18] p     dout[17:10] dtc    dout[9:6] band
//                dout[5:2]   icp   dout[1]     hold   dout[0]   bias_en
// so the instance lists
//   [sign rst_n clk_ref clk_div]
//   [p3 p2 p1 p0 dtc7 .. dtc0 band3 .. band0 icp3 .. icp0 hold bias_en].
//
// Settings: each parameter takes its default from a define, so either
// iverilog -D<define>=<value> or -Prafin_cosim.<PARAM>=<value> sets it:
//   RAFIN_NINT (NINT, 28)           RAFIN_FRAC (FRAC, 734003 = round(0.7 * 2^20))
//   RAFIN_BAND (BAND, 8)            RAFIN_ICP (ICP, 7: 200 uA)
//   RAFIN_GAIN (GAIN, 10439885: 159.3 codes per VCO period, Q8.16 = round(gain * 65536))
//   RAFIN_LMS_EN (LMS_EN, 1)        RAFIN_LMS_SHIFT (LMS_SHIFT, 6: mu = 2^-6; rafin_lms's 4-bit
//                   step field: 0..11 are steps 0..11, 12..15 steps -4..-1, mu = 16, 8, 4, 2)
//   RAFIN_LMS_DELAY (LMS_DELAY, 0: divider ticks after reset before the LMS runs)
//   RAFIN_LMS_SHIFT_FINE (LMS_SHIFT_FINE, -1: the tracking gear's step; -1 = LMS_SHIFT; see rafin_lms)
//   RAFIN_LMS_GEAR (LMS_GEAR, 0: LMS updates in the acquisition gear, RAFIN_LMS_SHIFT, before
//                   the tracking gear; with the default fine step both gears are the same)
//   RAFIN_IIR_SHIFT (IIR_SHIFT, 0: the IIR smoother of the gain before the DTC, weight
//                   2^-IIR_SHIFT; 0 passes the gain through, as the loop bench has run)
//   RAFIN_DTC_EN (DTC_EN, 1)        RAFIN_HOLD (HOLD, 0: loop closed)
//   RAFIN_BIAS_EN (BIAS_EN, 1)
//   RAFIN_P_STAGES, RAFIN_RES_STAGES (P_STAGES, RES_STAGES, 0: see rafin_accum)
//   RAFIN_GAIN_LOG (unset: no log; a quoted file name: the bench's log of the LMS's gain,
//                   one line a divider tick: time in ps, gain in Q8.16, LMS running 0/1,
//                   and the residue that the LMS reads at that tick, in units of 2^-20)
// Compile (from the project root):
//   iverilog -g2012 -s rafin_cosim -o rafin_cosim.vvp [-D...]
//            rtl/rafin_accum.sv rtl/rafin_lms.sv rtl/rafin_cosim.sv
//
// Every output is defined during and after reset: p = NINT - 16 and dtc = 128 (C0)
// in reset; band, icp, hold and bias_en are the parameters' constants.
`timescale 1ps / 1ps

`ifndef RAFIN_NINT
`define RAFIN_NINT 28
`endif
`ifndef RAFIN_FRAC
`define RAFIN_FRAC 734003
`endif
`ifndef RAFIN_BAND
`define RAFIN_BAND 8
`endif
`ifndef RAFIN_ICP
`define RAFIN_ICP 7
`endif
`ifndef RAFIN_GAIN
`define RAFIN_GAIN 10439885
`endif
`ifndef RAFIN_LMS_EN
`define RAFIN_LMS_EN 1
`endif
`ifndef RAFIN_LMS_SHIFT
`define RAFIN_LMS_SHIFT 6
`endif
`ifndef RAFIN_LMS_DELAY
`define RAFIN_LMS_DELAY 0
`endif
`ifndef RAFIN_LMS_SHIFT_FINE
`define RAFIN_LMS_SHIFT_FINE -1
`endif
`ifndef RAFIN_LMS_GEAR
`define RAFIN_LMS_GEAR 0
`endif
`ifndef RAFIN_IIR_SHIFT
`define RAFIN_IIR_SHIFT 0
`endif
`ifndef RAFIN_DTC_EN
`define RAFIN_DTC_EN 1
`endif
`ifndef RAFIN_HOLD
`define RAFIN_HOLD 0
`endif
`ifndef RAFIN_BIAS_EN
`define RAFIN_BIAS_EN 1
`endif
`ifndef RAFIN_P_STAGES
`define RAFIN_P_STAGES 0
`endif
`ifndef RAFIN_RES_STAGES
`define RAFIN_RES_STAGES 0
`endif

module rafin_cosim #(
    parameter int NINT       = `RAFIN_NINT,
    parameter int FRAC       = `RAFIN_FRAC,
    parameter int BAND       = `RAFIN_BAND,
    parameter int ICP        = `RAFIN_ICP,
    parameter int GAIN       = `RAFIN_GAIN,
    parameter int LMS_EN     = `RAFIN_LMS_EN,
    parameter int LMS_SHIFT  = `RAFIN_LMS_SHIFT,
    parameter int LMS_DELAY  = `RAFIN_LMS_DELAY,
    parameter int LMS_SHIFT_FINE = `RAFIN_LMS_SHIFT_FINE,
    parameter int LMS_GEAR   = `RAFIN_LMS_GEAR,
    parameter int IIR_SHIFT  = `RAFIN_IIR_SHIFT,
    parameter int DTC_EN     = `RAFIN_DTC_EN,
    parameter int HOLD       = `RAFIN_HOLD,
    parameter int BIAS_EN    = `RAFIN_BIAS_EN,
    parameter int P_STAGES   = `RAFIN_P_STAGES,
    parameter int RES_STAGES = `RAFIN_RES_STAGES
) (
    input  wire [3:0]  din,   // {sign, rst_n, clk_ref, clk_div}
    output wire [21:0] dout   // {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en}
);

  wire sign    = din[3];
  wire rst_n   = din[2];
  /* verilator lint_off UNUSEDSIGNAL */  // clk_ref: for the sequencer; carry, gain, in_fine: probes
  wire clk_ref = din[1];
  wire clk_div = din[0];

  wire [3:0]  p;
  wire [7:0]  dtc;
  wire [19:0] res;
  wire [23:0] gain, gain_dtc;
  wire        carry, in_fine;
  /* verilator lint_on UNUSEDSIGNAL */

  // LMS start: LMS_DELAY divider ticks after reset (0: at once).
  reg  [15:0] ticks;
  wire        lms_run = (LMS_EN != 0) && (LMS_DELAY == 0 || ticks >= LMS_DELAY[15:0]);
  always @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) ticks <= 16'd0;
    else if (ticks != 16'hffff) ticks <= ticks + 16'd1;
  end

  rafin_accum #(
      .P_STAGES  (P_STAGES),
      .RES_STAGES(RES_STAGES)
  ) u_accum (
      .clk_div(clk_div),
      .rst_n  (rst_n),
      .nint   (NINT[4:0]),
      .frac   (FRAC[19:0]),
      .dtc_en (DTC_EN != 0),
      .gain   (gain_dtc),
      .p      (p),
      .dtc    (dtc),
      .res    (res),
      .carry  (carry)
  );

  rafin_lms #(
      .GAIN_RST    (GAIN[23:0])
  ) u_lms (
      .clk_div(clk_div),
      .rst_n  (rst_n),
      .en     (lms_run),
      .load   (1'b0),
      .sign   (sign),
      .res    (res),
      .centred(1'b0),  // no calibration channel here: the first difference always
      .step   (LMS_SHIFT[3:0]),
      .step_fine(LMS_SHIFT_FINE < 0 ? LMS_SHIFT[3:0] : LMS_SHIFT_FINE[3:0]),
      .gear_count(LMS_GEAR[15:0]),
      .fine   (1'b0),
      .iir_shift(IIR_SHIFT[2:0]),
      .preset (GAIN[23:0]),
      .gain   (gain),
      .gain_dtc(gain_dtc),
      .in_fine(in_fine)
  );

  // Static controls: constants from the parameters (the register block and
  // the sequencer come later), so they hold from time 0, reset included: the
  // bias runs and the band is set before the loop's reset is released.
  wire [3:0] band_c    = BAND[3:0];
  wire [3:0] icp_c     = ICP[3:0];
  wire       hold_c    = (HOLD != 0);
  wire       bias_en_c = (BIAS_EN != 0);

  assign dout = {p, dtc, band_c, icp_c, hold_c, bias_en_c};

`ifdef RAFIN_GAIN_LOG
  // A probe of the loop bench, not of the logic: with RAFIN_GAIN_LOG set to a
  // quoted file name, every divider tick out of reset writes the simulation
  // time (ps) and the LMS's gain register (Q8.16), so that the bench can
  // print the gain at the LMS's start and at the run's end against the
  // optimum; the residue (before the tick's update: the one the LMS reads
  // with the sign of the edge just before the tick) lets it regress the edge
  // errors on it. Flushed each line: ngspice ends the co-simulation without
  // $finish.
  integer gain_log;
  initial gain_log = $fopen(`RAFIN_GAIN_LOG, "w");
  always @(negedge clk_div) begin
    if (rst_n) begin
      $fwrite(gain_log, "%0t %0d %0d %0d\n", $time, gain, lms_run, res);
      $fflush(gain_log);
    end
  end
`endif

endmodule
