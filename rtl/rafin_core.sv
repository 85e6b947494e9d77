// rafin_core: the top of Rafin's logic.
//
//   rafin_regs     register block (clk_ref): frequency word, modes, pump table,
//                  LMS and smoother settings, presets, sequence counts, status
//   rafin_seq      start-up sequencer (clk_ref): bias, band search, close, DTC, LMS
//   rafin_lockdet  lock and loss of lock (clk_ref)
//   rafin_accum    20-bit error-feedback accumulator (falling edge of clk_div)
//   rafin_lms      sign-error LMS with gears and the IIR smoother (clk_div)
//   rafin_trim     the sign flop's background offset trim, saff_trim (clk_div,
//                  on the LMS's update ticks)
//   rafin_cal      the LMS's calibration channel for near-integer N (clk_div,
//                  below in this file): the word in front of the accumulator,
//                  the scaled gain loaded into the LMS
//   rafin_range    the DTC's coarse range (clk_div, below in this file): the
//                  range code dtc_r, picked from the LMS's gain at the end of
//                  its acquisition gear, and the gain rescaled to the new range
//
// Clock domains. The register block, the sequencer and the lock detector run
// on the rising edge of the reference clk_ref, the accumulator and the LMS on
// the falling edge of the divider output clk_div (see rafin_accum: no code
// changes while an edge is in the DTC). Each domain has its own reset
// synchroniser (asynchronous assertion, release after two clock edges of
// its domain), so every flop takes its reset value as soon as rst_n falls,
// clocks or not. Crossings:
//   clk_div -> clk_ref  the divider's cycle count, a 12-bit Gray code
//                       through two flops (one code step at a time, so a
//                       sample is never torn); the tracking-gear flag
//                       through two flops; the LMS gain by a toggle
//                       handshake (snap: the clk_div side captures the gain
//                       and toggles its ack; GAIN is valid once the ack is
//                       back, STATUS[12])
//                       the trim code, a 6-bit Gray code through two flops
//                       (it moves one code at a time), for TRIM[21:16];
//                       rafin_cal's done and its calibration word's flag
//                       (STATUS[13]) through two flops each; rafin_range's
//                       done (STATUS[15]) through two flops, and its range
//                       code (RANGE[11:8]) through two flops and a third
//                       that takes the code when the two agree (the code
//                       moves at most once a calibration, so a torn sample
//                       never lasts: the third flop waits it out)
//   clk_ref -> clk_div  dtc_en, the LMS's run / load, freeze, tracking gear,
//                       integer mode, the trim's hold and load, the
//                       range's hold and the sequencer's calibration
//                       request (CAL) through two flops each; the trim's
//                       preset and shifts, the range's preset, the
//                       frequency word and the LMS settings are static
//                       (written before a restart), used as they are
// The LMS's gain is held at the preset (load) until the sequencer reaches
// RUN, so the gain starts from GAIN_PRE in either start-up mode.
//
// Integer mode (CTRL[2]): the accumulator gets fraction 0, so p = nint - 16
// on every cycle and the DTC code is C0 = 128 (rafin_accum); the LMS is held.
//
// The trim runs on the ticks on which the LMS updates (its en: the LMS on,
// not frozen, not in integer mode), with the LMS's gear; it holds its code
// while the LMS is off, and starts from 32 (balanced) at reset.
//
// Near-integer N (rafin_cal, below, has the equations and their reasons).
// A channel is near integer (NEAR, STATUS[14]) when int_mode = 0 and its
// fraction f satisfies 0 < f < W_NEAR or f > 2^20 - W_NEAR, W_NEAR = 2^14
// (offsets below 1.953 MHz). With the LMS on, such a channel goes through
// the sequencer's CAL: the accumulator runs at the calibration channel
// N_cal = M - 1/8 below the integer M nearest N, one channel per integer for
// both sides (the word f_cal = 7 x 2^17, and the integer nint - 1 when
// f < 2^19, else nint; STATUS[13] while it does) and the LMS from its preset
// in its gears for CAL_TICKS = 16384 updates (131 us), its regressor the
// centred residue res - 2^19 while the accumulator takes the calibration's
// word (rafin_lms's centred = cal_word: every update in CAL but the entry
// tick's; rafin_lms has the reason); then, on one tick,
// the word becomes f, the integer nint, and the LMS loads
//     K_t = clamp(K_c + ((K_c * D * R29) >>> 36)),  R29 = 2260,
//     D = 7 x 2^17 - f - (f < 2^19 ? 2^20 : 0)  (= (N_cal - N_t) x 2^20),
// and stays in its tracking gear; the sequencer's SWITCH gives the loop
// close_cycles to re-settle, then RUN (the lock detector rests in CAL and
// SWITCH and counts again from RUN). A channel that is not NEAR never
// raises the request: rafin_cal rests in its idle state, the word is f and
// the integer nint, the LMS's load, preset, enable and gear inputs are
// those of the logic without it, so every output runs as before, tick for
// tick (checked against the previous logic at N = 28.7 and 29.25 in preset
// mode).
//
// The DTC's coarse range (rafin_range, below, has the rule and its
// integers). The DTC's 1/LSB grows as (10 + r) with its range code r =
// 0..15 (inputs r0..r3, the output dtc_r): the range moves the LMS's
// optimum gain K = Tvco / LSB by (10 + r') / (10 + r). The range is
// range_preset (RANGE[3:0], reset RANGE_RST) while the LMS is off or loads
// its preset; once the LMS's acquisition gear has ended (gear_count updates
// from the preset, the gear's own end, not a forced tracking gear), the
// logic holds the LMS and the trim for 45 ticks, picks r' with K (10 + r')
// nearest 182 (10 + r) codes (a tie to the smaller r'), sets the range and
// loads the LMS with K (10 + r') / (10 + r), rounded; the LMS goes on in
// its acquisition gear for gear_count / 8 updates (1024 with the reset
// values: 8.2 us), then in its tracking gear. Why the acquisition gear
// again: the rescale is exact only as far as the DTC's range legs keep
// their (10 + r) design ratio; a ratio some percent off leaves the gain
// that far from the new optimum, which the acquisition gear's step (mu = 2
// codes, about mu / 4 codes a tick) crosses in tens of ticks and the
// tracking gear's (mu = 1/16) only in thousands, or, near integer N, once a
// residue period. One pick a start: it runs again only after the LMS has
// been off (a restart). With range_hold (RANGE[4]) the range stays at
// range_preset and nothing of this runs: every output but dtc_r, which
// stays at the preset, is that of the logic without rafin_range, tick for
// tick; so it is with gear_count = 0 or lms_fine (no acquisition gear: no
// pick) and while the LMS is frozen or in integer mode (the pick waits for
// an update). On a near-integer channel the pick falls inside CAL (at the
// calibration word, whose residue spans the range) when gear_count < the
// CAL's updates, the default: rafin_cal then leaves CAL only once the pick
// is done, so its product reads the rescaled gain; in TRACK (the tracking
// gear forced) no pick starts.
//
// Outputs: lock is the lock detector's flag while the sequencer is in RUN
// (DTC on and LMS on), lol the sticky loss of lock (armed in RUN only), band_fail the band
// search's failure flag; band, icp, hold and bias_en come from the
// sequencer, p and dtc from the accumulator, saff_trim (the flop's trim code,
// offset binary) and its registered decode saff_sa, saff_sax, saff_sb (the
// flop's 11 trim nets, rafin_saff's sa4..sa0, sax, sb4..sb0; all high at
// code 32) from rafin_trim (reset to TRIM_PRE_RST, 32), dtc_r (the DTC's
// range code, from a flop on clk_div's falling edge, the edge on which the
// DTC code changes: rafin_accum) from rafin_range (reset RANGE_RST). All are
// defined in reset.
`timescale 1ps / 1ps

module rafin_core #(
    parameter logic [24:0] FREQ_RST      = {5'd28, 20'd734003},
    parameter logic [63:0] ICP_TABLE_RST = 64'h5555_5555_6666_6666,  // the same as rafin_regs' ICP_TABLE_RST (its reasons there)
    parameter logic [3:0]  STEP_RST      = 4'd15,   // the LMS's step fields (rafin_regs: 0..11 steps 0..11, 12..15 steps -4..-1)
    parameter logic [3:0]  STEP_FINE_RST = 4'd4,
    parameter logic [2:0]  IIR_RST       = 3'd3,
    parameter logic [15:0] GEAR_RST      = 16'd8192,
    parameter logic [23:0] GAIN_RST      = 24'd8008499,   // 122.2 codes per period: 278.7 ps / 2.28 ps (tt)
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
    parameter logic [5:0]  TRIM_PRE_RST  = 6'd32,   // the flop's trim: balanced code, TRIM's preset
    parameter logic [2:0]  TRIM_SHIFT_RST      = 3'd2,   // T = 4 in the LMS's acquisition gear
    parameter logic [2:0]  TRIM_SHIFT_FINE_RST = 3'd5,   // T = 32 in its tracking gear
    parameter int          CAL_TICKS     = 16384,  // LMS updates at the calibration word (131 us): rafin_cal
    parameter logic [3:0]  RANGE_RST     = 4'd0,   // the DTC's range after reset (rafin_regs has the reason)
    parameter logic        RANGE_HOLD_RST = 1'b0   // 1: the range held at its preset from reset (RANGE[4])
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        sign,
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [31:0] cfg_wdata,
    output logic [31:0] cfg_rdata,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [3:0]  p,
    output logic [7:0]  dtc,
    output logic        hold,
    output logic        bias_en,
    output logic        lock,
    output logic        lol,
    output logic        band_fail,
    output logic [5:0]  saff_trim,   // the flop's trim code (offset binary, 32 = balanced)
    output logic [4:0]  saff_sa,     // rafin_saff's sa4..sa0 (ya's groups: a group loads when low)
    output logic        saff_sax,    // rafin_saff's sax (ya's extra unit)
    output logic [4:0]  saff_sb,     // rafin_saff's sb4..sb0 (yb's groups)
    output logic [3:0]  dtc_r        // the DTC's range code, its inputs r3..r0 (1/LSB grows as 10 + r)
);

  // ---- reset synchronisers --------------------------------------------------
  logic [1:0] rr, rd;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rr <= '0;
    else rr <= {rr[0], 1'b1};
  end
  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) rd <= '0;
    else rd <= {rd[0], 1'b1};
  end
  logic rst_ref_n, rst_div_n;
  assign rst_ref_n = rr[1];
  assign rst_div_n = rd[1];

  // ---- registers --------------------------------------------------------------
  logic        restart, preset_mode, int_mode, lms_fine, lms_freeze, lms_off, lol_clear, snap;
  logic [4:0]  nint;
  logic [19:0] frac;
  logic [63:0] icp_table;
  logic [3:0]  step, step_fine, band_preset, icp_preset, win_log2;
  logic [2:0]  iir_shift;
  logic [15:0] gear_count;
  logic [23:0] gain_preset, gain_snap;
  logic [7:0]  bias_cycles, settle_cycles, tol, lock_count, lol_count;
  logic [11:0] close_cycles, lms_delay;
  logic [3:0]  st_state;
  logic [11:0] st_count;
  logic        fine_r, snap_valid;
  logic [5:0]  trim_preset, trim_code_r;
  logic        trim_hold, trim_load;
  logic [2:0]  trim_shift, trim_shift_fine;
  logic        cal_near, st_cal;
  logic [3:0]  range_preset, st_range;
  logic        range_hold, st_rdone;

  rafin_regs #(
      .FREQ_RST(FREQ_RST), .ICP_TABLE_RST(ICP_TABLE_RST), .STEP_RST(STEP_RST),
      .STEP_FINE_RST(STEP_FINE_RST), .IIR_RST(IIR_RST), .GEAR_RST(GEAR_RST), .GAIN_RST(GAIN_RST),
      .BAND_RST(BAND_RST), .ICP_RST(ICP_RST), .PRESET_RST(PRESET_RST), .INT_RST(INT_RST),
      .LMS_OFF_RST(LMS_OFF_RST), .BIAS_RST(BIAS_RST), .SETTLE_RST(SETTLE_RST), .WIN_RST(WIN_RST),
      .TOL_RST(TOL_RST), .CLOSE_RST(CLOSE_RST), .LMS_DELAY_RST(LMS_DELAY_RST),
      .LOCK_RST(LOCK_RST), .LOL_RST(LOL_RST), .TRIM_PRE_RST(TRIM_PRE_RST),
      .TRIM_SHIFT_RST(TRIM_SHIFT_RST), .TRIM_SHIFT_FINE_RST(TRIM_SHIFT_FINE_RST),
      .RANGE_RST(RANGE_RST), .RANGE_HOLD_RST(RANGE_HOLD_RST)
  ) u_regs (
      .clk_ref(clk_ref), .rst_n(rst_ref_n), .cfg_we(cfg_we), .cfg_addr(cfg_addr),
      .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata),
      .restart(restart), .preset_mode(preset_mode), .int_mode(int_mode), .lms_fine(lms_fine),
      .lms_freeze(lms_freeze), .lms_off(lms_off), .lol_clear(lol_clear), .snap(snap),
      .nint(nint), .frac(frac), .icp_table(icp_table), .step(step), .step_fine(step_fine),
      .iir_shift(iir_shift), .gear_count(gear_count), .gain_preset(gain_preset),
      .band_preset(band_preset), .icp_preset(icp_preset), .bias_cycles(bias_cycles),
      .settle_cycles(settle_cycles), .win_log2(win_log2), .tol(tol), .close_cycles(close_cycles),
      .lms_delay(lms_delay), .lock_count(lock_count), .lol_count(lol_count),
      .st_state(st_state), .st_band(band), .st_lock(lock), .st_lol(lol), .st_band_fail(band_fail),
      .st_fine(fine_r), .st_snap_valid(snap_valid), .st_count(st_count), .st_gain(gain_snap),
      .trim_preset(trim_preset), .trim_hold(trim_hold), .trim_load(trim_load), .trim_shift(trim_shift),
      .trim_shift_fine(trim_shift_fine), .st_trim(trim_code_r), .st_cal(st_cal), .st_near(cal_near),
      .range_preset(range_preset), .range_hold(range_hold), .st_rdone(st_rdone), .st_range(st_range)
  );

  // ---- near-integer N: the channel calibrates before RUN (static fields) --------
  localparam logic [19:0] W_NEAR = 20'd16384;    // 2^14: 1/64, offsets below 1.953 MHz
  localparam logic [19:0] W_FAR  = 20'd1032192;  // 2^20 - W_NEAR
  assign cal_near = !int_mode && (frac != 20'd0) && ((frac < W_NEAR) || (frac > W_FAR));

  // ---- the divider's cycle count, Gray-coded across to clk_ref ----------------
  logic [11:0] dcount, dgray, g1, g2, dcnt;
  always_ff @(negedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      dcount <= '0;
      dgray  <= '0;
    end else begin
      dcount <= dcount + 12'd1;
      dgray  <= (dcount + 12'd1) ^ ((dcount + 12'd1) >> 1);
    end
  end
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      g1 <= '0;
      g2 <= '0;
    end else begin
      g1 <= dgray;
      g2 <= g1;
    end
  end
  // Gray to binary: bit i is the XOR of Gray bits i and up
  generate
    for (genvar i = 0; i < 12; i++) begin : g_bin
      assign dcnt[i] = ^g2[11:i];
    end
  endgenerate

  // ---- sequencer and lock detector --------------------------------------------
  logic dtc_en, lms_on, lock_en, running, lock_raw, cal_req, cal_done_r;

  rafin_seq #(.PRESET_RST(PRESET_RST), .BAND_RST(BAND_RST)) u_seq (
      .clk_ref(clk_ref), .rst_n(rst_ref_n), .restart(restart), .preset_mode(preset_mode),
      .lms_off(lms_off), .band_preset(band_preset), .icp_preset(icp_preset),
      .icp_table(icp_table), .bias_cycles(bias_cycles), .settle_cycles(settle_cycles),
      .win_log2(win_log2), .tol(tol), .close_cycles(close_cycles), .lms_delay(lms_delay),
      .dcnt(dcnt), .cal_near(cal_near), .cal_done(cal_done_r), .band(band), .icp(icp), .hold(hold),
      .bias_en(bias_en), .dtc_en(dtc_en), .lms_on(lms_on), .lock_en(lock_en), .running(running),
      .cal_req(cal_req), .band_fail(band_fail), .state(st_state), .count(st_count)
  );

  rafin_lockdet u_lockdet (
      .clk_ref(clk_ref), .rst_n(rst_ref_n), .en(lock_en), .clk_div(clk_div), .dcnt(dcnt),
      // lol is held clear until the sequencer reaches RUN: the start-up's own
      // steps (the loop closing, the DTC switching on) are no loss of lock.
      .lock_count(lock_count), .lol_count(lol_count), .lol_clear(lol_clear | restart | !running),
      .lock(lock_raw), .lol(lol)
  );
  assign lock = lock_raw && running;

  // ---- controls across to clk_div ---------------------------------------------
  logic [1:0] s_dtc, s_lms, s_frz, s_fine, s_int, s_thold, s_tload, s_cal, s_rhold;
  always_ff @(negedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      s_dtc   <= '0;
      s_lms   <= '0;
      s_frz   <= '0;
      s_fine  <= '0;
      s_int   <= {2{INT_RST}};
      s_thold <= '0;
      s_tload <= '0;
      s_cal   <= '0;
      s_rhold <= {2{RANGE_HOLD_RST}};
    end else begin
      s_dtc   <= {s_dtc[0], dtc_en};
      s_lms   <= {s_lms[0], lms_on};
      s_frz   <= {s_frz[0], lms_freeze};
      s_fine  <= {s_fine[0], lms_fine};
      s_int   <= {s_int[0], int_mode};
      s_thold <= {s_thold[0], trim_hold};
      s_tload <= {s_tload[0], trim_load};
      s_cal   <= {s_cal[0], cal_req};
      s_rhold <= {s_rhold[0], range_hold};
    end
  end
  logic int_d;
  assign int_d = s_int[1];

  // ---- accumulator and LMS ------------------------------------------------------
  logic [19:0] res;
  logic [23:0] gain, gain_dtc;
  logic        carry, in_fine;

  // the calibration channel (NEAR only; idle otherwise, so the word is frac,
  // the integer nint, the LMS's load is !s_lms[1], its preset gain_preset,
  // its enable lms_en and its gear s_fine[1], as without it)
  localparam logic [23:0] GAIN_MIN = 24'd2097152;   // rafin_lms's clamps (its defaults)
  localparam logic [23:0] GAIN_MAX = 24'd16777215;
  logic [19:0] f_cal, word;
  logic [4:0]  nint_cal, nint_word;
  logic [23:0] gain_cal;
  logic        cal_word, cal_hold, cal_load, cal_track, cal_done;
  // the range (rafin_range): its hold of the LMS, its load, its claim on the
  // LMS (busy, or starting on this tick) and its pick's flag
  logic [23:0] gain_rng;
  logic [3:0]  rng_r;
  logic        rng_busy, rng_claim, rng_load, rng_done, rng_trig;

  rafin_cal #(.CAL_TICKS(CAL_TICKS), .GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)) u_cal (
      .clk_div(clk_div), .rst_n(rst_div_n), .req(s_cal[1]), .lms_on(s_lms[1]), .nint(nint), .frac(frac),
      .gain(gain), .defer(rng_claim), .f_cal(f_cal), .nint_cal(nint_cal), .cal_word(cal_word), .hold(cal_hold),
      .load(cal_load), .k_t(gain_cal), .track(cal_track), .done(cal_done)
  );
  // the calibration's word and integer in the same ticks (CAL and MUL)
  assign word      = cal_word ? f_cal : frac;
  assign nint_word = cal_word ? nint_cal : nint;

  rafin_accum u_accum (
      .clk_div(clk_div), .rst_n(rst_div_n), .nint(nint_word), .frac(int_d ? 20'd0 : word),
      .dtc_en(s_dtc[1] && !int_d), .gain(gain_dtc), .p(p), .dtc(dtc), .res(res), .carry(carry)
  );

  logic lms_en, lms_fine_in;
  logic [15:0] gear_lms;
  assign lms_en      = s_lms[1] && !s_frz[1] && !int_d && !cal_hold && !rng_busy;
  assign lms_fine_in = s_fine[1] || cal_track;
  // after the range's load, the acquisition gear's short settle: gear_count / 8
  assign gear_lms    = rng_done ? {3'd0, gear_count[15:3]} : gear_count;

  rafin_lms #(.GAIN_RST(GAIN_RST), .GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)) u_lms (
      .clk_div(clk_div), .rst_n(rst_div_n), .en(lms_en),
      .load(!s_lms[1] || cal_load || rng_load), .sign(sign), .res(res), .centred(cal_word), .step(step),
      .step_fine(step_fine), .gear_count(gear_lms), .fine(lms_fine_in), .iir_shift(iir_shift),
      .preset(cal_load ? gain_cal : rng_load ? gain_rng : gain_preset),
      .gain(gain), .gain_dtc(gain_dtc), .in_fine(in_fine)
  );

  // ---- the DTC's range ------------------------------------------------------------
  // the acquisition gear's own end: an update in the tracking gear that no
  // forced gear (lms_fine, rafin_cal's TRACK) and no gear_count of 0 made
  assign rng_trig = lms_en && in_fine && !lms_fine_in && (gear_count != 16'd0);

  rafin_range #(.RANGE_RST(RANGE_RST), .GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)) u_range (
      .clk_div(clk_div), .rst_n(rst_div_n), .lms_on(s_lms[1]), .hold(s_rhold[1]), .preset(range_preset),
      .trig(rng_trig), .gain(gain), .r(rng_r), .dtc_r(dtc_r), .busy(rng_busy), .claim(rng_claim),
      .load(rng_load), .k_new(gain_rng), .done(rng_done)
  );

  // its done and its code to clk_ref
  logic [1:0] s_rdone;
  logic [3:0] s_rg1, s_rg2;
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      s_rdone  <= '0;
      s_rg1    <= RANGE_RST;
      s_rg2    <= RANGE_RST;
      st_range <= RANGE_RST;
    end else begin
      s_rdone <= {s_rdone[0], rng_done};
      s_rg1   <= dtc_r;
      s_rg2   <= s_rg1;
      if (s_rg1 == s_rg2) st_range <= s_rg2;
    end
  end
  assign st_rdone = s_rdone[1];

  // rafin_cal's done and its word's flag to clk_ref
  logic [1:0] s_done, s_incal;
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      s_done  <= '0;
      s_incal <= '0;
    end else begin
      s_done  <= {s_done[0], cal_done};
      s_incal <= {s_incal[0], cal_word};
    end
  end
  assign cal_done_r = s_done[1];
  assign st_cal     = s_incal[1];

  // ---- the sign flop's offset trim ------------------------------------------------
  rafin_trim #(.CODE_RST(TRIM_PRE_RST)) u_trim (
      .clk_div(clk_div), .rst_n(rst_div_n), .en(lms_en), .hold(s_thold[1]), .load(s_tload[1]),
      .preset(trim_preset), .sign(sign), .in_fine(in_fine), .shift_acq(trim_shift),
      .shift_fine(trim_shift_fine), .code(saff_trim), .sa(saff_sa), .sax(saff_sax), .sb(saff_sb)
  );

  // the trim code to clk_ref, Gray-coded (it moves one code at a time)
  logic [5:0] tgray, tg1, tg2;
  always_ff @(negedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) tgray <= TRIM_PRE_RST ^ (TRIM_PRE_RST >> 1);
    else tgray <= saff_trim ^ (saff_trim >> 1);
  end
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      tg1 <= TRIM_PRE_RST ^ (TRIM_PRE_RST >> 1);
      tg2 <= TRIM_PRE_RST ^ (TRIM_PRE_RST >> 1);
    end else begin
      tg1 <= tgray;
      tg2 <= tg1;
    end
  end
  generate
    for (genvar i = 0; i < 6; i++) begin : g_tbin
      assign trim_code_r[i] = ^tg2[5:i];
    end
  endgenerate

  // ---- status across to clk_ref -------------------------------------------------
  logic [1:0] s_inf, s_ack;
  logic       req, ack;
  logic [1:0] s_req;
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      s_inf <= '0;
      s_ack <= '0;
      req   <= 1'b0;
    end else begin
      s_inf <= {s_inf[0], in_fine};
      s_ack <= {s_ack[0], ack};
      if (snap) req <= ~req;
    end
  end
  assign fine_r     = s_inf[1];
  assign snap_valid = (s_ack[1] == req);

  always_ff @(negedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      s_req     <= '0;
      ack       <= 1'b0;
      gain_snap <= GAIN_RST;
    end else begin
      s_req <= {s_req[0], req};
      if (s_req[1] != ack) begin
        gain_snap <= gain;
        ack       <= s_req[1];
      end
    end
  end

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = carry ^ (^rng_r);
  /* verilator lint_on UNUSEDSIGNAL */

endmodule

// rafin_cal: the LMS's calibration channel for near-integer N, in the
// divider's domain (the falling edge of clk_div, as the accumulator and the
// LMS). rafin_core instantiates it; it is idle unless the sequencer is in
// CAL, which only a near-integer channel with the LMS on enters.
//
// Why. The LMS (rafin_lms) correlates the flop's sign with the residue's
// first difference d = alpha - carry. Near integer N nearly all of that
// correlation comes from the tick after each wrap of the residue, once a
// residue period 1 / (frac fref): at a fractional offset of 20-150 kHz
// from the integer the period is 7-50 us, and from a +-30 % start the gain
// is still 12-25 % off after 300 us. In the terms of "Digital Enhancement
// Techniques for Fractional-N Frequency Synthesizers", section 2.3 (the LMS
// of equations 2.5-2.8), the rate of the gain's convergence scales with the
// regressor's power (sigma_EQ^2 of equation 2.8), and near integer N the
// residue's first difference has almost none (E|d| = 2 alpha (1 - alpha),
// 0.004 at an offset of 20 kHz). So the channel does not start its LMS
// there: it calibrates at a nearby well-conditioned word and carries the
// gain over. The optimum gain is K = Tvco / LSB = Tref / (N LSB) (equation
// 2.5), so K N does not depend on the channel, and the gain learnt at
// N_cal serves N_t scaled by N_cal / N_t.
//
// Equations (integers; K in Q8.16 codes per VCO period, as rafin_lms):
//   the channel: one calibration channel per integer, below it. With M the
//           integer nearest N (M = nint + 1 when f >= 2^19, else M = nint),
//           N_cal = M - 1/8:
//   f_cal = 7 x 2^17 (7/8) on both sides
//   nint_cal = nint - 1 when f < 2^19 (a channel just above the integer
//           M = nint), else nint; the accumulator takes nint_cal in the
//           same ticks as f_cal (CAL and MUL, cal_word = 1). In the plan
//           (N 28.4-29.6) such a channel has nint = 29, so nint_cal = 28;
//           the 5-bit nint - 1 does not wrap for any nint >= 1 (the FREQ
//           register's field takes 16..31), and the divider's ratio in
//           CAL is 16 + p, p = nint_cal - 16 + carry (rafin_accum), so it
//           reaches N_cal for nint >= 17 (at nint = 16 rafin_accum's clamp
//           would hold the ratio at 16: N = 16.0x is outside the plan).
//           N_cal lies within 1/8 + 1/64 of the target (17.6 MHz of the
//           VCO, about 0.11 V of vctrl at 160 MHz/V); at 7/8 the
//           residue's period is 8 ticks and E|d| = 2 x 1/8 x 7/8 = 0.22
//           (0.42 at N = 28.7)
//   D     = (N_cal - N_t) x 2^20 = 7 x 2^17 - f - (f < 2^19 ? 2^20 : 0)
//           (signed): 7 x 2^17 - f for f >= 2^19, -(2^17 + f) for f < 2^19;
//           on a NEAR channel D < 0 and |D| <= 2^17 + 2^14 (for any f,
//           -655359 <= D <= 393216)
//   K_t   = clamp(K_c + ((K_c * D * R29) >>> 36)),   R29 = 2260
//           (>>> an arithmetic shift: floor; clamp to GAIN_MIN..GAIN_MAX,
//           rafin_lms's). N_cal / N_t = 1 + D / (2^20 N_t), and R29 =
//           round(2^16 / 29) stands for 2^16 / M, M the integer nearest N:
//           using 29 for M costs at most |M - 29| / 29 of a correction of
//           at most 0.49 %, under 2e-4 relative anywhere in N = 28.4-29.6.
//   Why below the integer, at 7/8. The LMS takes most of its sign's
//   weight on the one tick in 8 with |d| = 7/8 (the wrap edge), so it
//   learns the chord of the DTC's curve to the code that edge sits at.
//   At f_cal = 1/8 that edge sits at residue 0, the DTC's bottom code
//   C0 - K/2, where the fast corners' DTC bows most; at 7/8 it sits at
//   residue 7/8, code C0 + 3K/8, nearer the middle and on the straighter
//   side. The model bench's ff_hot run (model, 2026-12-22, ended 01:54
//   UTC) with the 1/8 word learnt -1.97 % of Tvco / LSB and read frac_spur
//   -33.09 dBc at N = 29.000153 against the -35 dBc limit; a replay of the
//   LMS on that run's parameters with the 7/8 word (model, 2026-12-22,
//   02:02-02:15 UTC) learnt +0.15 to +0.34 % and read -37.93 dBc at the
//   same N. Both sides of an integer then share one calibration channel.
//   That reasoning is the first difference's, the regressor in CAL then;
//   with the centred residue in CAL (since; rafin_lms) the weight spreads
//   over the eight codes, and the 7/8 word stays (at ff_hot the model's
//   calibrated gain +0.09..+0.42 % against +0.41..+1.57 % with the first
//   difference at 7/8: rafin_lms's header names the run).
//   K_c is the LMS's gain register (not the smoother) at the switch; the
//   load sets the smoother to K_t as any load does.
//
// Sequence (states of this block; ticks are clk_div falling edges):
//   IDLE   the word is f (the integer nint); no output acts. With the
//          request (the sequencer in CAL, through two flops) and the LMS
//          on: CAL. That tick is the LMS's first update (its load released
//          on the same tick).
//   CAL    the accumulator takes f_cal and nint_cal; the LMS runs from its
//          preset in its ordinary gears (acquisition for gear_count
//          updates, then tracking), its regressor the centred residue
//          res - 2^19 (cal_word drives rafin_lms's centred, in CAL and MUL;
//          the entry tick, in IDLE, takes the first difference, as does
//          every update from TRACK on). Why (rafin_lms's header): at 7/8
//          the residue's fundamental, 15.6 MHz, lies far above the loop's
//          bandwidth, where the error is in phase with the centred residue,
//          whose equilibrium is the least-squares line through the eight
//          codes used; the first difference's is the chord to the code
//          after the wrap, at the DTC's top, where the fast corners' DTC
//          bows. The tick of update CAL_TICKS (16384,
//          131.07 us at 125 MHz) ends it, or, while the DTC's range
//          calibration (rafin_range) holds the LMS or starts on that tick
//          (defer), the first tick after it: the product then reads the
//          rescaled gain. The count runs on the ticks with
//          the LMS on, which are its updates unless frozen: a freeze holds
//          the gain, not the sequence, so CAL ends in bounded time.
//   MUL    24 ticks (192 ns), the word still f_cal (and nint_cal), the LMS
//          and the trim held (so K_c, the gain register, stands still):
//          the product P = K_c * (D * R29) by shift and add over K_c's 24
//          bits, most significant first (acc <= 2 acc + K_c[i] (D R29);
//          D R29 is a product with a constant of a static word). On the
//          24th tick the LMS loads K_t, and the state becomes TRACK: from
//          the next tick the accumulator takes f and nint. (The word and
//          the gain change on the same tick: the last f_cal step and the
//          load are both made at it.)
//   TRACK  the word is f (the integer nint), the LMS in its tracking gear
//          (the acquisition gear's large step would kick the gain by
//          +-mu (1 - alpha) codes at every wrap, about 1.6 % with mu = 2
//          codes), the flop's trim going on from its code; done = 1 while
//          the request stands, so the sequencer moves on to SWITCH and RUN.
// The LMS off (a restart, lms_off) returns every state to IDLE. A new
// request seen rising while in TRACK (a restart whose LMS-off the
// synchroniser missed) starts CAL again. From the LMS's start to the
// switch: 16384 + 24 ticks, 131.26 us at 125 MHz; the sequencer's SWITCH
// then waits close_cycles (128 reference cycles, 1.02 us) before RUN.
`timescale 1ps / 1ps

module rafin_cal #(
    parameter int          CAL_TICKS = 16384,        // LMS updates at f_cal (2..65535)
    parameter logic [23:0] GAIN_MIN  = 24'd2097152,  // the clamp of K_t: rafin_lms's
    parameter logic [23:0] GAIN_MAX  = 24'd16777215
) (
    input  logic        clk_div,   // divider output; the logic acts on its falling edge
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        req,       // the sequencer in CAL (through two flops)
    input  logic        lms_on,    // the LMS on (through two flops)
    input  logic [4:0]  nint,      // the target's integer (static, >= 1; 28 or 29 in the plan)
    input  logic [19:0] frac,      // the target fraction f (static)
    input  logic [23:0] gain,      // the LMS's gain register, Q8.16 (K_c at the switch)
    input  logic        defer,     // 1: CAL does not end on this tick (rafin_range holds the LMS or starts to)
    output logic [19:0] f_cal,     // the calibration word (7 x 2^17)
    output logic [4:0]  nint_cal,  // the calibration's integer (nint - 1 when f < 2^19, else nint)
    output logic        cal_word,  // 1: the accumulator takes f_cal (CAL, MUL)
    output logic        hold,      // 1: the LMS and the trim hold (MUL)
    output logic        load,      // 1 on the switch tick: the LMS loads k_t
    output logic [23:0] k_t,       // the scaled gain K_t (valid on the switch tick)
    output logic        track,     // 1: the LMS's tracking gear (TRACK)
    output logic        done       // the switch is made and the request stands
);

  typedef enum logic [1:0] {C_IDLE = 2'd0, C_CAL = 2'd1, C_MUL = 2'd2, C_TRACK = 2'd3} cal_t;
  cal_t        c, c_nx;
  logic [15:0] cnt;    // LMS updates in CAL, the entry tick's included
  logic [4:0]  bit_i;  // the bit of K_c that the product's next step takes
  logic        req_q;  // req a tick before, for its rising edge

  // N_cal = M - 1/8 on both sides: 7/8 above nint (f >= 2^19) or above nint - 1
  assign f_cal    = 20'd917504;                          // 7 x 2^17
  assign nint_cal = frac[19] ? nint : nint - 5'd1;       // nint >= 1: no wrap

  // D = f_cal - f - (f < 2^19 ? 2^20 : 0) and D * R29, both signed
  // (-655359 <= D <= 393216, |D R29| < 2^31)
  localparam logic signed [12:0] R29 = 13'sd2260;    // round(2^16 / 29)
  logic signed [21:0] d_word;
  logic signed [33:0] dr;
  assign d_word = $signed({2'b00, f_cal}) - $signed({2'b00, frac}) - (frac[19] ? 22'sd0 : 22'sd1048576);
  assign dr     = d_word * R29;

  // the product's step: acc <= 2 acc + K_c[bit_i] D R29 (|P| < 2^56)
  logic signed [57:0] acc, acc_nx;
  assign acc_nx = (acc <<< 1) + (gain[bit_i] ? {{24{dr[33]}}, dr} : 58'sd0);

  // K_t = clamp(K_c + floor(P / 2^36)), P = acc_nx on the last step
  logic signed [21:0] corr;
  logic signed [26:0] k_sum;
  assign corr  = acc_nx[57:36];
  assign k_sum = $signed({3'b000, gain}) + {{5{corr[21]}}, corr};
  assign k_t   = (k_sum < $signed({3'b000, GAIN_MIN})) ? GAIN_MIN :
                 (k_sum > $signed({3'b000, GAIN_MAX})) ? GAIN_MAX : k_sum[23:0];

  always_comb begin
    c_nx = c;
    case (c)
      C_IDLE:  if (req && lms_on) c_nx = C_CAL;
      C_CAL:   if (!lms_on) c_nx = C_IDLE;
               else if (cnt >= 16'(CAL_TICKS - 1) && !defer) c_nx = C_MUL;
      C_MUL:   if (!lms_on) c_nx = C_IDLE;
               else if (bit_i == 5'd0) c_nx = C_TRACK;
      C_TRACK: if (!lms_on) c_nx = C_IDLE;
               else if (req && !req_q) c_nx = C_CAL;
      default: c_nx = C_IDLE;
    endcase
  end

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      c     <= C_IDLE;
      cnt   <= '0;
      bit_i <= '0;
      acc   <= '0;
      req_q <= 1'b0;
      done  <= 1'b0;
    end else begin
      c     <= c_nx;
      req_q <= req;
      done  <= (c_nx == C_TRACK) && req;
      if (c_nx == C_CAL && c != C_CAL) cnt <= 16'd1;
      else if (c == C_CAL) cnt <= cnt + 16'd1;
      if (c_nx == C_MUL && c != C_MUL) begin
        bit_i <= 5'd23;
        acc   <= '0;
      end else if (c == C_MUL) begin
        bit_i <= bit_i - 5'd1;
        acc   <= acc_nx;
      end
    end
  end

  assign cal_word = (c == C_CAL) || (c == C_MUL);
  assign hold     = (c == C_MUL);
  assign load     = (c == C_MUL) && (bit_i == 5'd0) && lms_on;
  assign track    = (c == C_TRACK);

endmodule

// rafin_range: the DTC's coarse range, in the divider's domain (the falling
// edge of clk_div, as the accumulator and the LMS). rafin_core instantiates
// it.
//
// Why. The DTC's delay per code moves about 2.3 times over the corners with
// one fixed drive, while the LMS's gain K = Tvco / LSB has to stay within
// the 8-bit code's full scale and the fractional spur wants one VCO period
// to span about the same number of codes everywhere (170-195 asked). The
// DTC has a range code r = 0..15 that adds drive to its timed node in
// binary-weighted legs, by design 1/LSB proportional to (RANGE_C + r),
// RANGE_C = 10; the optimum gain scales the same way. So the gain that the
// LMS has learnt at range r predicts the gain at every other range.
//
// Rule (integers; K the LMS's gain register, unsigned Q8.16 codes per VCO
// period, T = 182 codes the target):
//   r'    = argmin over r' = 0..15 of | K (10 + r') - (182 x 2^16) (10 + r) |,
//           a tie to the smaller r' (the longer LSB)
//   K'    = clamp(floor((K (10 + r') + floor((10 + r) / 2)) / (10 + r))),
//           K (10 + r') / (10 + r) rounded to nearest (a half, which only an
//           even 10 + r can give, goes up), clamped to GAIN_MIN..GAIN_MAX
//           (rafin_lms's; K' lies within half a range step of the target,
//           or at most K when r' is clamped, so the clamp does not act for
//           any gain the LMS can hold)
// rafin.range_cal mirrors both (the range pick itself is rafin.dtc_range's
// range_pick_q16, the rule the benches use to preset the range).
//
// Sequence (ticks are clk_div falling edges):
//   IDLE  the range register r is the preset while the LMS is off (lms_on
//         = 0: the LMS loads its preset gain then, at the preset's range);
//         with the LMS on it keeps its value. With trig (rafin_core: the
//         LMS's acquisition gear has just ended, an update in the tracking
//         gear that no forced gear made), hold = 0 and no pick made yet
//         since the LMS came on: PICK. (claim = 1 on that tick already, so
//         that rafin_cal does not start its product on it.)
//   PICK  16 ticks, r' = 0..15 in turn: the product K (10 + r') (made by
//         adding K tick by tick from 10 K), its distance to the target,
//         the least kept (a strictly smaller distance replaces it: the tie
//         to the smaller r'). The LMS and the trim hold (busy), so K stands.
//   DIV   29 ticks: the restoring division of K (10 + r') + floor((10 +
//         r) / 2) (below 2^29) by 10 + r, a quotient bit a tick, most
//         significant first.
//   LOAD  1 tick: load = 1 (the LMS takes k_new, its smoother too, and its
//         gear counter restarts), r becomes r', done = 1; then IDLE.
// 46 ticks from the trigger to the load (368 ns at 125 MHz; the trigger's
// tick is an update in the tracking gear, the 45 between hold the LMS). The range
// output dtc_r is r one tick later: the DTC code of the tick after the load
// is the first made from K' (rafin_accum's code register takes the gain of
// the tick before), so the code and the range change together on the DTC's
// edge. The LMS off (a restart, lms_off) returns the block to IDLE with
// done = 0 from any state. With hold the pick never starts.
module rafin_range #(
    parameter logic [3:0]  RANGE_RST = 4'd0,         // the range after reset
    parameter logic [23:0] GAIN_MIN  = 24'd2097152,  // the clamp of K': rafin_lms's
    parameter logic [23:0] GAIN_MAX  = 24'd16777215
) (
    input  logic        clk_div,   // divider output; the logic acts on its falling edge
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        lms_on,    // the LMS on (through two flops); 0: r is the preset
    input  logic        hold,      // RANGE[4] (through two flops): no pick
    input  logic [3:0]  preset,    // RANGE[3:0] (static)
    input  logic        trig,      // the LMS's acquisition gear has ended on this tick (rafin_core)
    input  logic [23:0] gain,      // the LMS's gain register, Q8.16 (it holds while busy)
    output logic [3:0]  r,         // the range of the LMS's gain
    output logic [3:0]  dtc_r,     // the DTC's range inputs: r one tick later
    output logic        busy,      // 1: the LMS and the trim hold (PICK, DIV, LOAD)
    output logic        claim,     // busy, or starting on this tick
    output logic        load,      // 1 on the load tick: the LMS loads k_new
    output logic [23:0] k_new,     // K', valid on the load tick
    output logic        done       // the pick is made (until the LMS is off)
);

  typedef enum logic [1:0] {R_IDLE = 2'd0, R_PICK = 2'd1, R_DIV = 2'd2, R_LOAD = 2'd3} rng_t;
  rng_t        st;
  logic [4:0]  idx;      // PICK: r' under trial; DIV: the quotient bit being made
  logic [28:0] prod_q;   // K (10 + idx) for the next PICK tick
  logic [28:0] best_p;   // K (10 + best)
  logic [29:0] best_e;   // its distance to the target
  logic [3:0]  best;
  logic [28:0] num;      // DIV: the dividend's bits still to take, the quotient's bits coming in
  logic [4:0]  rem;      // DIV: the partial remainder (< 10 + r)

  logic        start;
  assign start = (st == R_IDLE) && lms_on && trig && !hold && !done;

  // 10 + r, the divisor, and the target (182 x 2^16) (10 + r) (below 2^29)
  logic [4:0]  d;
  logic [12:0] t182;
  logic [28:0] want;
  assign d    = 5'd10 + {1'b0, r};
  assign t182 = 13'd182 * {8'd0, d};
  assign want = {t182, 16'd0};

  // PICK: the product at idx (10 K on the first tick), its distance (gap), the least
  logic [28:0] prod;
  logic signed [29:0] diff;
  logic [29:0] gap;
  logic        better;
  assign prod   = (idx == 5'd0) ? ({2'b00, gain, 3'b000} + {4'b0000, gain, 1'b0}) : prod_q;
  assign diff   = $signed({1'b0, prod}) - $signed({1'b0, want});
  assign gap   = diff[29] ? 30'(-diff) : 30'(diff);
  assign better = (idx == 5'd0) || (gap < best_e);

  logic [28:0] best_p_nx;
  assign best_p_nx = better ? prod : best_p;

  // DIV: one step of the restoring division
  logic [5:0] trial;
  logic       qbit;
  assign trial = {rem, num[28]};
  assign qbit  = (trial >= {1'b0, d});

  // K' = the quotient, clamped
  assign k_new = (num < {5'd0, GAIN_MIN}) ? GAIN_MIN : (num > {5'd0, GAIN_MAX}) ? GAIN_MAX : num[23:0];

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      st     <= R_IDLE;
      idx    <= '0;
      prod_q <= '0;
      best_p <= '0;
      best_e <= '0;
      best   <= '0;
      num    <= '0;
      rem    <= '0;
      r      <= RANGE_RST;
      dtc_r  <= RANGE_RST;
      done   <= 1'b0;
    end else begin
      dtc_r <= r;
      if (!lms_on) begin
        st   <= R_IDLE;
        idx  <= '0;
        r    <= preset;
        done <= 1'b0;
      end else begin
        case (st)
          R_IDLE: if (start) begin
            st  <= R_PICK;
            idx <= '0;
          end
          R_PICK: begin
            prod_q <= prod + {5'd0, gain};
            if (better) begin
              best   <= idx[3:0];
              best_p <= prod;
              best_e <= gap;
            end
            if (idx == 5'd15) begin
              st  <= R_DIV;
              idx <= 5'd28;
              num <= best_p_nx + {25'd0, d[4:1]};
              rem <= '0;
            end else idx <= idx + 5'd1;
          end
          R_DIV: begin
            rem <= qbit ? 5'(trial - {1'b0, d}) : trial[4:0];
            num <= {num[27:0], qbit};
            if (idx == 5'd0) st <= R_LOAD;
            else idx <= idx - 5'd1;
          end
          R_LOAD: begin
            st   <= R_IDLE;
            idx  <= '0;
            r    <= best;
            done <= 1'b1;
          end
          default: st <= R_IDLE;
        endcase
      end
    end
  end

  assign busy  = (st != R_IDLE);
  assign claim = busy || start;
  assign load  = (st == R_LOAD) && lms_on;

endmodule
