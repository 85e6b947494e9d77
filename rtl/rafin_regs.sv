// rafin_regs: Rafin's register block, in the reference clock's domain.
//
// Port. A write takes cfg_wdata into the register at cfg_addr on the rising
// edge of clk_ref while cfg_we = 1; cfg_rdata is the register at cfg_addr
// (combinational; an address not in the map reads 0). Word addresses, 32-bit
// data; fields not listed read 0. Reset values are parameters (rafin_core
// passes its own), so a build for the transistor loop starts from presets.
//
//   addr name      bits     field
//   0x0  CTRL      [0]      restart: writing 1 restarts the start-up sequence (reads 0)
//                  [1]      preset_mode: 1 = start from the presets (band, pump code,
//                           DTC gain) and skip the bias wait and the band search
//                  [2]      int_mode: 1 = integer mode (fraction 0 to the accumulator,
//                           DTC code C0 = 128, LMS held)
//                  [3]      lms_fine: 1 = the LMS's tracking gear at once
//                  [4]      lms_freeze: 1 = hold the LMS gain where it is
//                  [5]      lms_off: 1 = never start the LMS (the gain stays at the preset)
//                  [6]      lol_clear: writing 1 clears the sticky loss-of-lock flag (reads 0)
//                  [7]      snap: writing 1 takes a snapshot of the LMS gain into GAIN (reads 0)
//   0x1  FREQ      [24:20]  nint, integer part of N (16..31)
//                  [19:0]   frac, fractional part of N in units of 2^-20
//   0x2  ICP_LO    [4b+3:4b] pump code of band b, b = 0..7
//   0x3  ICP_HI    [4b+3:4b] pump code of band 8 + b, b = 0..7
//   0x4  LMS       [3:0]    step: acquisition gear, mu = 2^-step codes per unit of the
//                           regressor, the residue's first difference res - res_prev
//                           (rafin_lms); the field is a step of -4..11: 0..11 are steps
//                           0..11 (mu = 1 .. 2^-11), 12..15 are steps -4..-1 (mu = 16, 8,
//                           4, 2); reset STEP_RST (15: step -1, mu = 2 codes)
//                  [7:4]    step_fine: tracking gear, mu = 2^-step_fine, the same coding;
//                           reset STEP_FINE_RST (4: mu = 1/16 code)
//                  [10:8]   iir_shift: the gain's smoother, weight 2^-iir_shift (0: off);
//                           reset IIR_RST (3)
//                  [31:16]  gear_count: LMS updates in the acquisition gear; reset
//                           GEAR_RST (8192)
//   0x5  GAIN_PRE  [23:0]   DTC gain preset, codes per VCO period, unsigned Q8.16
//   0x6  PRESET    [3:0]    band preset; [7:4] pump-code preset (preset mode)
//   0x7  SEQ0      [7:0]    bias_cycles: reference cycles of bias settling
//                  [15:8]   settle_cycles: reference cycles after each band change
//                  [19:16]  win_log2: the band search's count window, 2^win_log2
//                           reference cycles (4..10; larger values read as 10)
//                  [27:20]  tol: divider counts that the edge bands (0, 15) may miss
//                           the window by before the search flags a failure
//   0x8  SEQ1      [11:0]   close_cycles: reference cycles from loop close to DTC on
//                  [27:16]  lms_delay: reference cycles from DTC on to LMS on
//   0x9  LOCK      [7:0]    lock_count: clean reference cycles in a row for lock
//                  [15:8]   lol_count: unclean cycles in a row that lose lock
//   0xA  STATUS    (read only) [3:0] sequencer state, [7:4] band, [8] lock,
//                  [9] lol, [10] band_fail, [11] LMS tracking gear,
//                  [12] snapshot valid, [13] in_cal: the accumulator runs at
//                  the calibration word (rafin_core's rafin_cal, through two
//                  flops), [14] near: the channel is near integer N (int_mode
//                  0, the fraction within 2^14 of an integer and not 0: it
//                  calibrates before RUN), [15] range_done: the DTC's range
//                  calibration has made its pick (rafin_core's rafin_range,
//                  through two flops), [27:16] the last band-search count
//   0xB  GAIN      (read only) [23:0] the LMS gain's snapshot (valid when STATUS[12])
//   0xC  TRIM      [5:0]    trim_preset: the sign flop's trim code that trim_load sets
//                           (offset binary, 32 = balanced; rafin_trim decodes it into rafin_saff's trim nets)
//                  [6]      trim_hold: 1 = hold the trim code where it is
//                  [7]      trim_load: 1 = the trim code is trim_preset (a level: the
//                           background trim stays off while it is 1)
//                  [10:8]   trim_shift: the trim's count threshold T = 2^trim_shift in
//                           the LMS's acquisition gear (rafin_trim)
//                  [14:12]  trim_shift_fine: T = 2^trim_shift_fine in the tracking gear
//                  [21:16]  (read only) the trim code now (rafin_trim's code through a
//                           Gray-coded two-flop crossing)
//   0xD  RANGE     [3:0]    range_preset: the DTC's coarse range code r (0..15, its
//                           inputs r0..r3; 1/LSB grows as 10 + r) while the LMS is off or
//                           loads its preset, and from which the range calibration starts;
//                           reset RANGE_RST (0). Static: written before a restart, as the
//                           other presets
//                  [4]      range_hold: 1 = the range stays at range_preset (no range
//                           calibration); reset RANGE_HOLD_RST (0: the logic calibrates
//                           the range at the end of the LMS's acquisition gear). Cleared
//                           while the LMS already tracks, with no pick made since its
//                           start, it lets the pick run at the LMS's next update
//                  [11:8]   (read only) the range code now (rafin_core's dtc_r through two
//                           flops, taken when two samples agree)
//
// Every register and every output has its reset value (asynchronous reset,
// active low, released through rafin_core's synchroniser).
`timescale 1ps / 1ps

module rafin_regs #(
    parameter logic [24:0] FREQ_RST      = {5'd28, 20'd734003},   // N = 28.7
    // ICP_TABLE_RST: the pump code of each band after reset (band 0 in bits 3:0): code 6
    // (175 uA) in bands 0-7, code 5 (150 uA) in bands 8-15, from each band's measured Kvco
    // at 0.6 V (120-188 MHz/V over the bands and corners, rising with the band) and the
    // pump's bandgap-referenced current (Icp x R1 within +-3.4 % over the corners): the
    // codes nearest 2 MHz at tt, band 7 between the two (code 6 reads 2.09-2.22 MHz over the
    // corners, code 5 about 1.8-1.9). Model bench on schematic blocks, N = 29, `signoff sim
    // signoff/rafin.toml model --corner C`, 2026-12-20 17:29-17:59 UTC: closed-loop bandwidth
    // 1.88-2.15 MHz (tt), 1.81-2.09 (ss), 1.89-2.25 (ff), 1.82-2.11 (ss_cold), 1.82-2.28
    // (ff_hot); least phase margin 54.4, 53.0, 55.1, 53.4, 54.9 deg.
    parameter logic [63:0] ICP_TABLE_RST = 64'h5555_5555_6666_6666,
    // STEP_RST, STEP_FINE_RST: the LMS's gears after reset, field 15 (step -1, mu = 2
    // codes) for GEAR_RST updates, then step 4 (mu = 1/16): with the residue's first difference as
    // the regressor (rafin_lms) near integer N nearly all of the correlation comes once a
    // residue period, so the steps are 16 times those of the earlier (residue - mean)
    // rule (4 and 8), which left the gain 28 % off at N = 28.9958 after 150 us from
    // +-30 % in the event model (rafin.model.lms_run, a 2.28 ps DTC, the flop 2 ps and
    // +-10 ps off, its trim at 0.5 ps a code); steps 0 and 4 ended within 0.85 % at
    // N = 28.4, 28.7, 28.9958, 29.0056, 29.25, 29.5 and 29.6 (model, 2026-12-21).
    // Step 0 (mu = 1 code) in acquisition left the gain 6.9 % off at ff_hot (196 codes a
    // VCO period) at N = 29.0046 after 300 us from +30 % (model bench, 2026-12-21 07:41-
    // 07:47 UTC): near integer N the gain moves about mu a residue period, 38 codes in
    // 8192 updates at N = 29.0046, short of the 57 codes of a 30 % start there. Field 15
    // (mu = 2) ended within 1.28 % at N = 28.4, 28.5001, 28.7, 28.9958, 29.0046, 29.0056,
    // 29.25, 29.5 and 29.6 with DTCs of 3.35, 2.28 and 1.45 ps (ss, tt, ff_hot), the flop
    // 2 ps and -10 ps off, from +-30 %, 150 us (rafin.model.lms_run, model, 2026-12-21).
    parameter logic [3:0]  STEP_RST      = 4'd15,
    parameter logic [3:0]  STEP_FINE_RST = 4'd4,
    parameter logic [2:0]  IIR_RST       = 3'd3,
    parameter logic [15:0] GEAR_RST      = 16'd8192,
    parameter logic [23:0] GAIN_RST      = 24'd8008499,           // 122.2 codes per period: 278.7 ps / 2.28 ps
    parameter logic [3:0]  BAND_RST      = 4'd8,
    parameter logic [3:0]  ICP_RST       = 4'd7,
    parameter logic        PRESET_RST    = 1'b0,
    parameter logic        INT_RST       = 1'b0,
    parameter logic        LMS_OFF_RST   = 1'b0,
    parameter logic [7:0]  BIAS_RST      = 8'd64,
    parameter logic [7:0]  SETTLE_RST    = 8'd8,
    parameter logic [3:0]  WIN_RST       = 4'd8,
    parameter logic [7:0]  TOL_RST       = 8'd4,
    parameter logic [11:0] CLOSE_RST     = 12'd128,
    parameter logic [11:0] LMS_DELAY_RST = 12'd32,
    parameter logic [7:0]  LOCK_RST      = 8'd64,
    parameter logic [7:0]  LOL_RST       = 8'd2,
    parameter logic [5:0]  TRIM_PRE_RST  = 6'd32,                  // the flop's balanced code
    parameter logic [2:0]  TRIM_SHIFT_RST      = 3'd2,             // T = 4 in the acquisition gear
    parameter logic [2:0]  TRIM_SHIFT_FINE_RST = 3'd5,             // T = 32 in the tracking gear
    // RANGE_RST: the DTC's range after reset. Range 0, the DTC's least drive: there
    // every corner's gain lies below the 8-bit code's full scale (the plant of the
    // logic bench, the dtc bench's LSBs taken as range 0's: 83 (ss) to 187 (ff)
    // codes a VCO period at N = 28.7), so the acquisition gear never meets the
    // gain's clamp, and GAIN_RST (tt's gain there) keeps its meaning; the
    // calibration then only adds drive where a corner needs it (rafin_core)
    parameter logic [3:0]  RANGE_RST      = 4'd0,
    parameter logic        RANGE_HOLD_RST = 1'b0
) (
    input  logic        clk_ref,
    input  logic        rst_n,       // synchronised reset, active low
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [31:0] cfg_wdata,
    output logic [31:0] cfg_rdata,
    // fields
    output logic        restart,     // one-cycle pulse
    output logic        preset_mode,
    output logic        int_mode,
    output logic        lms_fine,
    output logic        lms_freeze,
    output logic        lms_off,
    output logic        lol_clear,   // one-cycle pulse
    output logic        snap,        // one-cycle pulse
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [63:0] icp_table,
    output logic [3:0]  step,
    output logic [3:0]  step_fine,
    output logic [2:0]  iir_shift,
    output logic [15:0] gear_count,
    output logic [23:0] gain_preset,
    output logic [3:0]  band_preset,
    output logic [3:0]  icp_preset,
    output logic [7:0]  bias_cycles,
    output logic [7:0]  settle_cycles,
    output logic [3:0]  win_log2,
    output logic [7:0]  tol,
    output logic [11:0] close_cycles,
    output logic [11:0] lms_delay,
    output logic [7:0]  lock_count,
    output logic [7:0]  lol_count,
    output logic [5:0]  trim_preset,
    output logic        trim_hold,
    output logic        trim_load,
    output logic [2:0]  trim_shift,
    output logic [2:0]  trim_shift_fine,
    output logic [3:0]  range_preset,
    output logic        range_hold,
    // status
    input  logic [3:0]  st_state,
    input  logic [3:0]  st_band,
    input  logic        st_lock,
    input  logic        st_lol,
    input  logic        st_band_fail,
    input  logic        st_fine,
    input  logic        st_snap_valid,
    input  logic        st_cal,
    input  logic        st_near,
    input  logic        st_rdone,
    input  logic [3:0]  st_range,
    input  logic [11:0] st_count,
    input  logic [23:0] st_gain,
    input  logic [5:0]  st_trim
);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      restart       <= 1'b0;
      lol_clear     <= 1'b0;
      snap          <= 1'b0;
      preset_mode   <= PRESET_RST;
      int_mode      <= INT_RST;
      lms_fine      <= 1'b0;
      lms_freeze    <= 1'b0;
      lms_off       <= LMS_OFF_RST;
      {nint, frac}  <= FREQ_RST;
      icp_table     <= ICP_TABLE_RST;
      step          <= STEP_RST;
      step_fine     <= STEP_FINE_RST;
      iir_shift     <= IIR_RST;
      gear_count    <= GEAR_RST;
      gain_preset   <= GAIN_RST;
      band_preset   <= BAND_RST;
      icp_preset    <= ICP_RST;
      bias_cycles   <= BIAS_RST;
      settle_cycles <= SETTLE_RST;
      win_log2      <= WIN_RST;
      tol           <= TOL_RST;
      close_cycles  <= CLOSE_RST;
      lms_delay     <= LMS_DELAY_RST;
      lock_count    <= LOCK_RST;
      lol_count     <= LOL_RST;
      trim_preset   <= TRIM_PRE_RST;
      trim_hold     <= 1'b0;
      trim_load     <= 1'b0;
      trim_shift    <= TRIM_SHIFT_RST;
      trim_shift_fine <= TRIM_SHIFT_FINE_RST;
      range_preset  <= RANGE_RST;
      range_hold    <= RANGE_HOLD_RST;
    end else begin
      restart   <= cfg_we && cfg_addr == 4'h0 && cfg_wdata[0];
      lol_clear <= cfg_we && cfg_addr == 4'h0 && cfg_wdata[6];
      snap      <= cfg_we && cfg_addr == 4'h0 && cfg_wdata[7];
      if (cfg_we) begin
        case (cfg_addr)
          4'h0: {lms_off, lms_freeze, lms_fine, int_mode, preset_mode} <= cfg_wdata[5:1];
          4'h1: {nint, frac} <= cfg_wdata[24:0];
          4'h2: icp_table[31:0] <= cfg_wdata;
          4'h3: icp_table[63:32] <= cfg_wdata;
          4'h4: begin
            step       <= cfg_wdata[3:0];
            step_fine  <= cfg_wdata[7:4];
            iir_shift  <= cfg_wdata[10:8];
            gear_count <= cfg_wdata[31:16];
          end
          4'h5: gain_preset <= cfg_wdata[23:0];
          4'h6: {icp_preset, band_preset} <= cfg_wdata[7:0];
          4'h7: begin
            bias_cycles   <= cfg_wdata[7:0];
            settle_cycles <= cfg_wdata[15:8];
            win_log2      <= cfg_wdata[19:16];
            tol           <= cfg_wdata[27:20];
          end
          4'h8: begin
            close_cycles <= cfg_wdata[11:0];
            lms_delay    <= cfg_wdata[27:16];
          end
          4'h9: {lol_count, lock_count} <= cfg_wdata[15:0];
          4'hC: begin
            trim_preset     <= cfg_wdata[5:0];
            trim_hold       <= cfg_wdata[6];
            trim_load       <= cfg_wdata[7];
            trim_shift      <= cfg_wdata[10:8];
            trim_shift_fine <= cfg_wdata[14:12];
          end
          4'hD: {range_hold, range_preset} <= cfg_wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // (always @*: Icarus's always_comb does not take part-selects of a vector)
  always @* begin
    case (cfg_addr)
      4'h0: cfg_rdata = {26'd0, lms_off, lms_freeze, lms_fine, int_mode, preset_mode, 1'b0};
      4'h1: cfg_rdata = {7'd0, nint, frac};
      4'h2: cfg_rdata = icp_table[31:0];
      4'h3: cfg_rdata = icp_table[63:32];
      4'h4: cfg_rdata = {gear_count, 5'd0, iir_shift, step_fine, step};
      4'h5: cfg_rdata = {8'd0, gain_preset};
      4'h6: cfg_rdata = {24'd0, icp_preset, band_preset};
      4'h7: cfg_rdata = {4'd0, tol, win_log2, settle_cycles, bias_cycles};
      4'h8: cfg_rdata = {4'd0, lms_delay, 4'd0, close_cycles};
      4'h9: cfg_rdata = {16'd0, lol_count, lock_count};
      4'hA: cfg_rdata = {4'd0, st_count, st_rdone, st_near, st_cal, st_snap_valid, st_fine, st_band_fail, st_lol,
                         st_lock, st_band, st_state};
      4'hB: cfg_rdata = {8'd0, st_gain};
      4'hC: cfg_rdata = {10'd0, st_trim, 1'b0, trim_shift_fine, 1'b0, trim_shift, trim_load, trim_hold,
                         trim_preset};
      4'hD: cfg_rdata = {20'd0, st_range, 3'd0, range_hold, range_preset};
      default: cfg_rdata = 32'd0;
    endcase
  end

endmodule
