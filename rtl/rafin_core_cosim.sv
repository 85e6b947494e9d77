// rafin_core_cosim: the thin wrapper that puts the whole logic, rafin_core,
// into ngspice through the d_cosim code model, with one input vector and one
// output vector. It only adapts ports: the register port is tied off
// (cfg_we = 0), so the logic runs from its reset values, which the defines
// below set; by default it starts from the presets (preset mode), as the
// transistor loop does.
//
// Simulator: Icarus Verilog (d_cosim simulation="ivlng"), as rafin_cosim;
// the `timescale gives the co-simulation's tick (1 ps).
//
// Vectors (d_cosim maps each Verilog vector big-endian: the first node of the
// instance's list is the vector's MOST significant bit; the output ports
// follow one another in the instance's output list, dout first):
//   din[3:0]   = {sign, rst_n, clk_ref, clk_div}
//                din[3] sign     sense-amplifier flop q (1: feedback led)
//                din[2] rst_n    asynchronous reset, active low
//                din[1] clk_ref  reference clock (registers, sequencer, lock detector)
//                din[0] clk_div  divider output (accumulator and LMS: falling edge)
//   dout[28:0] = {dtc_r[3:0], p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en, lock, lol,
//                 band_fail}
//                dout[28:25] dtc_r, the DTC's range code (r3..r0)
//                dout[24:21] p    dout[20:13] dtc   dout[12:9] band   dout[8:5] icp
//                dout[4] hold     dout[3] bias_en   dout[2] lock      dout[1] lol
//                dout[0] band_fail
//                (the range bits were appended at the most significant end, so
//                bits 24..0 are where they were in the 25-bit dout before them)
//   dtrim[10:0] = {saff_sa[4:0], saff_sax, saff_sb[4:0]}: the flop's 11 trim
//                nets, the trim code decoded and registered (all 1 at code 32)
// so the instance lists
//   [sign rst_n clk_ref clk_div]
//   [r3 r2 r1 r0 p3 p2 p1 p0 dtc7 .. dtc0 band3 .. band0 icp3 .. icp0 hold bias_en lock lol
//    band_fail sa4 .. sa0 sax sb4 .. sb0].
// (after the range, dout's next 22 bits are in rafin_cosim's order; lock,
// lol and band_fail follow; then dtrim. The trim nets are a port of their
// own: with one output vector of 36 bits, ngspice's d_cosim with Icarus hung
// in the first transient step, a deck of 30 ns at 100 % CPU for 60 s and
// more, where the two ports of 25 and 11 bits ran it in 0.2 s; 2026-12-20
// 19:33 UTC. The trim code itself, saff_trim, is in neither; the trim log
// below writes it.)
//
// Settings: each parameter takes its default from a define (iverilog
// -D<define>=<value>, or -Prafin_core_cosim.<PARAM>=<value>):
//   RAFIN_NINT (28), RAFIN_FRAC (734003 = round(0.7 * 2^20))   frequency word (a fraction
//                               within 2^14 of an integer, not 0, is a near-integer channel:
//                               rafin_core then runs its calibration channel, rafin_cal, first)
//   RAFIN_INT_MODE (0)          1: integer mode (fraction 0, DTC code C0 = 128)
//   RAFIN_PRESET_MODE (1)       1: start from the presets below (no band search)
//   RAFIN_BAND (8), RAFIN_ICP (7)   preset band and pump code
//   RAFIN_ICP_TABLE (64'h5555555566666666, rafin_regs' reset table)  the per-band pump codes, band 0 in bits 3:0
//   RAFIN_GAIN (8008499: 122.2 codes per VCO period, Q8.16, 278.7 ps / 2.28 ps)   DTC gain preset
//   RAFIN_LMS_EN (1)            0: the LMS stays off (lms_off)
//   RAFIN_LMS_SHIFT (6)         acquisition gear, mu = 2^-step, rafin_lms's 4-bit step field
//                               (0..11: steps 0..11; 12..15: steps -4..-1, mu = 16, 8, 4, 2)
//   RAFIN_LMS_SHIFT_FINE (-1)   tracking gear; -1: the same as RAFIN_LMS_SHIFT
//   RAFIN_LMS_GEAR (0)          LMS updates in the acquisition gear (0: tracking from the start)
//                               (these three defaults are the wrapper's own: rafin_core's and
//                               the register block's reset values are field 15 (mu = 2) for 8192
//                               updates, then step 4, with iir_shift 3)
//   RAFIN_IIR_SHIFT (0)         the gain's smoother, weight 2^-RAFIN_IIR_SHIFT (0: off)
//   RAFIN_LMS_DELAY (0)         reference cycles from DTC on to LMS on (in preset mode
//                               DTC on is the first cycle after release; rafin_cosim's
//                               define of the same name counts divider ticks, the same
//                               number in lock)
//   RAFIN_LOCK_COUNT (8)        clean reference cycles for lock
//   RAFIN_LOL_COUNT (2)         unclean cycles in a row that lose lock
//   RAFIN_TRIM_SHIFT (2), RAFIN_TRIM_SHIFT_FINE (5)   the flop's trim: T = 2^shift
//                               signs in the LMS's acquisition and tracking gears
//   RAFIN_TRIM_PRE (32)         the trim's reset code (the register's preset too)
//   RAFIN_RANGE (0)             the DTC's range code after reset, dtc_r (RANGE[3:0]'s preset)
//   RAFIN_RANGE_HOLD (1)        1: the range stays at RAFIN_RANGE (no range calibration; the
//                               transistor loop's case, started at the range its bench gives);
//                               0: the logic picks the range at the end of the LMS's acquisition
//                               gear (rafin_core's rafin_range; never with RAFIN_LMS_GEAR 0)
//   RAFIN_GAIN_LOG (unset)      a quoted file name: the loop bench's log of the LMS's gain,
//                               one line a divider tick (time in ps, gain in Q8.16, LMS on 0/1, and the
//                               residue that the LMS reads at that tick, units of 2^-20);
//                               with it, the same name with ".trim" appended gets one line
//                               a divider tick: the time in ps, the flop's sign and the
//                               trim code
// With the defaults, from the release of rst_n: the reset synchroniser takes
// 2 reference cycles, DTC on 1 cycle later, RUN 1 cycle after that, and
// lock after 8 clean cycles, counted from the release through the lock
// detector's 3-flop sample and the Gray count's 2 flops: about 12 reference
// cycles (tb_core_cosim measures it).
// Compile (from the project root):
//   iverilog -g2012 -s rafin_core_cosim -o rafin_core_cosim.vvp [-D...]
//            rtl/rafin_accum.sv rtl/rafin_lms.sv rtl/rafin_regs.sv rtl/rafin_seq.sv
//            rtl/rafin_lockdet.sv rtl/rafin_core.sv rtl/rafin_core_cosim.sv
`timescale 1ps / 1ps

`ifndef RAFIN_NINT
`define RAFIN_NINT 28
`endif
`ifndef RAFIN_FRAC
`define RAFIN_FRAC 734003
`endif
`ifndef RAFIN_INT_MODE
`define RAFIN_INT_MODE 0
`endif
`ifndef RAFIN_PRESET_MODE
`define RAFIN_PRESET_MODE 1
`endif
`ifndef RAFIN_BAND
`define RAFIN_BAND 8
`endif
`ifndef RAFIN_ICP
`define RAFIN_ICP 7
`endif
`ifndef RAFIN_ICP_TABLE
`define RAFIN_ICP_TABLE 64'h5555555566666666
`endif
`ifndef RAFIN_GAIN
`define RAFIN_GAIN 8008499
`endif
`ifndef RAFIN_LMS_EN
`define RAFIN_LMS_EN 1
`endif
`ifndef RAFIN_LMS_SHIFT
`define RAFIN_LMS_SHIFT 6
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
`ifndef RAFIN_LMS_DELAY
`define RAFIN_LMS_DELAY 0
`endif
`ifndef RAFIN_LOCK_COUNT
`define RAFIN_LOCK_COUNT 8
`endif
`ifndef RAFIN_LOL_COUNT
`define RAFIN_LOL_COUNT 2
`endif
`ifndef RAFIN_TRIM_SHIFT
`define RAFIN_TRIM_SHIFT 2
`endif
`ifndef RAFIN_TRIM_SHIFT_FINE
`define RAFIN_TRIM_SHIFT_FINE 5
`endif
`ifndef RAFIN_TRIM_PRE
`define RAFIN_TRIM_PRE 32
`endif
`ifndef RAFIN_RANGE
`define RAFIN_RANGE 0
`endif
`ifndef RAFIN_RANGE_HOLD
`define RAFIN_RANGE_HOLD 1
`endif

module rafin_core_cosim #(
    parameter int          NINT           = `RAFIN_NINT,
    parameter int          FRAC           = `RAFIN_FRAC,
    parameter int          INT_MODE       = `RAFIN_INT_MODE,
    parameter int          PRESET_MODE    = `RAFIN_PRESET_MODE,
    parameter int          BAND           = `RAFIN_BAND,
    parameter int          ICP            = `RAFIN_ICP,
    parameter logic [63:0] ICP_TABLE      = `RAFIN_ICP_TABLE,
    parameter int          GAIN           = `RAFIN_GAIN,
    parameter int          LMS_EN         = `RAFIN_LMS_EN,
    parameter int          LMS_SHIFT      = `RAFIN_LMS_SHIFT,
    parameter int          LMS_SHIFT_FINE = `RAFIN_LMS_SHIFT_FINE,
    parameter int          LMS_GEAR       = `RAFIN_LMS_GEAR,
    parameter int          IIR_SHIFT      = `RAFIN_IIR_SHIFT,
    parameter int          LMS_DELAY      = `RAFIN_LMS_DELAY,
    parameter int          LOCK_COUNT     = `RAFIN_LOCK_COUNT,
    parameter int          LOL_COUNT      = `RAFIN_LOL_COUNT,
    parameter int          TRIM_SHIFT     = `RAFIN_TRIM_SHIFT,
    parameter int          TRIM_SHIFT_FINE = `RAFIN_TRIM_SHIFT_FINE,
    parameter int          TRIM_PRE       = `RAFIN_TRIM_PRE,
    parameter int          RANGE          = `RAFIN_RANGE,
    parameter int          RANGE_HOLD     = `RAFIN_RANGE_HOLD
) (
    input  wire [3:0]  din,   // {sign, rst_n, clk_ref, clk_div}
    output wire [28:0] dout,  // {dtc_r, p, dtc, band, icp, hold, bias_en, lock, lol, band_fail}
    output wire [10:0] dtrim  // {saff_sa, saff_sax, saff_sb}
);

  wire sign    = din[3];
  wire rst_n   = din[2];
  wire clk_ref = din[1];
  wire clk_div = din[0];

  wire [3:0] p, band, icp, dtc_r;
  wire [7:0] dtc;
  wire       hold, bias_en, lock, lol, band_fail;
  wire [5:0] saff_trim;
  wire [4:0] saff_sa, saff_sb;
  wire       saff_sax;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [31:0] cfg_rdata;  // the register port is tied off
  /* verilator lint_on UNUSEDSIGNAL */

  localparam logic [3:0] STEP_F = (LMS_SHIFT_FINE < 0) ? LMS_SHIFT[3:0] : LMS_SHIFT_FINE[3:0];

  rafin_core #(
      .FREQ_RST     ({NINT[4:0], FRAC[19:0]}),
      .ICP_TABLE_RST(ICP_TABLE),
      .STEP_RST     (LMS_SHIFT[3:0]),
      .STEP_FINE_RST(STEP_F),
      .IIR_RST      (IIR_SHIFT[2:0]),
      .GEAR_RST     (LMS_GEAR[15:0]),
      .GAIN_RST     (GAIN[23:0]),
      .BAND_RST     (BAND[3:0]),
      .ICP_RST      (ICP[3:0]),
      .PRESET_RST   (PRESET_MODE != 0),
      .INT_RST      (INT_MODE != 0),
      .LMS_OFF_RST  (LMS_EN == 0),
      .LMS_DELAY_RST(LMS_DELAY[11:0]),
      .LOCK_RST     (LOCK_COUNT[7:0]),
      .LOL_RST      (LOL_COUNT[7:0]),
      .TRIM_PRE_RST (TRIM_PRE[5:0]),
      .TRIM_SHIFT_RST(TRIM_SHIFT[2:0]),
      .TRIM_SHIFT_FINE_RST(TRIM_SHIFT_FINE[2:0]),
      .RANGE_RST    (RANGE[3:0]),
      .RANGE_HOLD_RST(RANGE_HOLD != 0)
  ) u_core (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .sign(sign),
      .cfg_we(1'b0), .cfg_addr(4'd0), .cfg_wdata(32'd0), .cfg_rdata(cfg_rdata),
      .band(band), .icp(icp), .p(p), .dtc(dtc), .hold(hold), .bias_en(bias_en),
      .lock(lock), .lol(lol), .band_fail(band_fail), .saff_trim(saff_trim),
      .saff_sa(saff_sa), .saff_sax(saff_sax), .saff_sb(saff_sb), .dtc_r(dtc_r)
  );

  assign dout  = {dtc_r, p, dtc, band, icp, hold, bias_en, lock, lol, band_fail};
  assign dtrim = {saff_sa, saff_sax, saff_sb};

`ifdef RAFIN_GAIN_LOG
  // A probe of the loop bench, not of the logic: with RAFIN_GAIN_LOG set to a
  // quoted file name, every divider tick out of reset writes the simulation
  // time (ps), the LMS's gain register (Q8.16) and whether the LMS is on
  // (its enable as synchronised to clk_div), so that the bench can print the
  // gain at the LMS's start and at the run's end against the optimum; the
  // residue (before the tick's update: the one the LMS reads with the sign of
  // the edge just before the tick) lets it regress the edge errors on it.
  // Flushed each line: ngspice ends the co-simulation without $finish.
  integer gain_log;
  initial gain_log = $fopen(`RAFIN_GAIN_LOG, "w");
  always @(negedge clk_div) begin
    if (rst_n) begin
      $fwrite(gain_log, "%0t %0d %0d %0d\n", $time, u_core.gain, u_core.s_lms[1], u_core.res);
      $fflush(gain_log);
    end
  end
  integer trim_log;
  initial trim_log = $fopen({`RAFIN_GAIN_LOG, ".trim"}, "w");
  always @(negedge clk_div) begin
    if (rst_n) begin
      $fwrite(trim_log, "%0t %0d %0d\n", $time, sign, saff_trim);
      $fflush(trim_log);
    end
  end
`endif

endmodule
