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
//                       (it moves one code at a time), for TRIM[21:16]
//   clk_ref -> clk_div  dtc_en, the LMS's run / load, freeze, tracking gear,
//                       integer mode and the trim's hold and load through
//                       two flops each; the trim's preset and shifts, the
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
// Outputs: lock is the lock detector's flag while the sequencer is in RUN
// (DTC on and LMS on), lol the sticky loss of lock (armed in RUN only), band_fail the band
// search's failure flag; band, icp, hold and bias_en come from the
// sequencer, p and dtc from the accumulator, saff_trim (the flop's trim code,
// offset binary) and its registered decode saff_sa, saff_sax, saff_sb (the
// flop's 11 trim nets, rafin_saff's sa4..sa0, sax, sb4..sb0; all high at
// code 32) from rafin_trim (reset to TRIM_PRE_RST, 32). All are defined in
// reset.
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
    parameter logic [2:0]  TRIM_SHIFT_FINE_RST = 3'd5    // T = 32 in its tracking gear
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
    output logic [4:0]  saff_sb      // rafin_saff's sb4..sb0 (yb's groups)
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

  rafin_regs #(
      .FREQ_RST(FREQ_RST), .ICP_TABLE_RST(ICP_TABLE_RST), .STEP_RST(STEP_RST),
      .STEP_FINE_RST(STEP_FINE_RST), .IIR_RST(IIR_RST), .GEAR_RST(GEAR_RST), .GAIN_RST(GAIN_RST),
      .BAND_RST(BAND_RST), .ICP_RST(ICP_RST), .PRESET_RST(PRESET_RST), .INT_RST(INT_RST),
      .LMS_OFF_RST(LMS_OFF_RST), .BIAS_RST(BIAS_RST), .SETTLE_RST(SETTLE_RST), .WIN_RST(WIN_RST),
      .TOL_RST(TOL_RST), .CLOSE_RST(CLOSE_RST), .LMS_DELAY_RST(LMS_DELAY_RST),
      .LOCK_RST(LOCK_RST), .LOL_RST(LOL_RST), .TRIM_PRE_RST(TRIM_PRE_RST),
      .TRIM_SHIFT_RST(TRIM_SHIFT_RST), .TRIM_SHIFT_FINE_RST(TRIM_SHIFT_FINE_RST)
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
      .trim_shift_fine(trim_shift_fine), .st_trim(trim_code_r)
  );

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
  logic dtc_en, lms_on, lock_en, running, lock_raw;

  rafin_seq #(.PRESET_RST(PRESET_RST), .BAND_RST(BAND_RST)) u_seq (
      .clk_ref(clk_ref), .rst_n(rst_ref_n), .restart(restart), .preset_mode(preset_mode),
      .lms_off(lms_off), .band_preset(band_preset), .icp_preset(icp_preset),
      .icp_table(icp_table), .bias_cycles(bias_cycles), .settle_cycles(settle_cycles),
      .win_log2(win_log2), .tol(tol), .close_cycles(close_cycles), .lms_delay(lms_delay),
      .dcnt(dcnt), .band(band), .icp(icp), .hold(hold), .bias_en(bias_en), .dtc_en(dtc_en),
      .lms_on(lms_on), .lock_en(lock_en), .running(running), .band_fail(band_fail),
      .state(st_state), .count(st_count)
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
  logic [1:0] s_dtc, s_lms, s_frz, s_fine, s_int, s_thold, s_tload;
  always_ff @(negedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      s_dtc   <= '0;
      s_lms   <= '0;
      s_frz   <= '0;
      s_fine  <= '0;
      s_int   <= {2{INT_RST}};
      s_thold <= '0;
      s_tload <= '0;
    end else begin
      s_dtc   <= {s_dtc[0], dtc_en};
      s_lms   <= {s_lms[0], lms_on};
      s_frz   <= {s_frz[0], lms_freeze};
      s_fine  <= {s_fine[0], lms_fine};
      s_int   <= {s_int[0], int_mode};
      s_thold <= {s_thold[0], trim_hold};
      s_tload <= {s_tload[0], trim_load};
    end
  end
  logic int_d;
  assign int_d = s_int[1];

  // ---- accumulator and LMS ------------------------------------------------------
  logic [19:0] res;
  logic [23:0] gain, gain_dtc;
  logic        carry, in_fine;

  rafin_accum u_accum (
      .clk_div(clk_div), .rst_n(rst_div_n), .nint(nint), .frac(int_d ? 20'd0 : frac),
      .dtc_en(s_dtc[1] && !int_d), .gain(gain_dtc), .p(p), .dtc(dtc), .res(res), .carry(carry)
  );

  logic lms_en;
  assign lms_en = s_lms[1] && !s_frz[1] && !int_d;

  rafin_lms #(.GAIN_RST(GAIN_RST)) u_lms (
      .clk_div(clk_div), .rst_n(rst_div_n), .en(lms_en),
      .load(!s_lms[1]), .sign(sign), .res(res), .step(step), .step_fine(step_fine),
      .gear_count(gear_count), .fine(s_fine[1]), .iir_shift(iir_shift), .preset(gain_preset),
      .gain(gain), .gain_dtc(gain_dtc), .in_fine(in_fine)
  );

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
  assign unused = carry;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
