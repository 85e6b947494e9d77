// rafin_seq: Rafin's start-up sequencer, in the reference clock's domain.
//
// Sequence from reset (or a restart), counts in reference cycles (the
// registers of rafin_regs; reset values of rafin_core, 8 ns a cycle):
//   IDLE    in reset: bias off, hold = 1 (the filter at vmid), band 8
//   BIAS    bias_en = 1, hold = 1 for bias_cycles (64: 0.51 us)
//   SETTLE  a band is set; settle_cycles (8) for the VCO and the divider
//   COUNT   divider cycles are counted over W = 2^win_log2 reference cycles
//           (256: 2.05 us). With hold = 1 the VCO runs at vctrl = vmid and
//           the accumulator gives the divider its mean ratio N, so the count
//           is W f_band(vmid) / (N fref): more than W means the band is
//           too fast. A successive approximation over the 4 band bits (8,
//           then +-4, +-2, +-1, a bit kept when its band is not too fast)
//           ends on the highest band b whose count is at most W: then
//           f_b(vmid) <= N fref < f_b+1(vmid), and b + 1 was measured too
//           fast, so the loop reaches N fref in band b (the bands overlap by
//           more than a step). One count resolves fref N / W, 14 MHz at
//           3.59 GHz with W = 256, under half a band step (33 MHz at tt).
//   VERIFY  only when the search ends at an edge band (0 or 15), whose far
//           side no trial measured: one more SETTLE and COUNT of it. Band 15
//           counting fewer than W - tol, or band 0 more than W + tol (tol 4:
//           1.6 %, 56 MHz, about the pull of vctrl over 0.3-0.9 V), means
//           that no band reaches N fref: band_fail = 1, and the sequence
//           stops in FAIL with hold = 1 (until a restart or reset).
//   CLOSE   hold = 0 for close_cycles (128: 1.02 us, the loop acquires)
//   DTC     dtc_en = 1 for lms_delay (32) cycles
//   RUN     lms_on = 1 (unless lms_off); the lock output is read here
// A channel near integer N (cal_near, rafin_core: int_mode = 0 and the
// fraction within 2^14 of an integer, not 0) with the LMS on goes from DTC
// through two more states to RUN instead:
//   CAL     lms_on = 1, cal_req = 1: rafin_core's calibration controller
//           (rafin_cal, clk_div) runs the accumulator at the calibration
//           word and the LMS for CAL_TICKS updates (16384: 131 us), then
//           switches to the target word and loads the scaled gain; its
//           cal_done (through two flops) ends CAL. A write of lms_off in
//           CAL goes to RUN at once (the controller then drops the
//           calibration word)
//   SWITCH  the target word, the LMS on in its tracking gear, for
//           close_cycles (128: 1.02 us; the loop re-settles from the
//           calibration channel, 1/8 below the integer and at most 9/64
//           from the target, as it acquires in CLOSE), then RUN
// lock_en is 0 in CAL and SWITCH: the lock detector rests (its counts and
// lock at 0) while the word steps to f_cal and back, and counts again from
// RUN, so lock sets lock_count cycles into RUN and neither step can show as
// a loss of lock (the detector's lol, set before it is cleared, would
// otherwise pulse for a cycle when its lock fell outside RUN). A channel
// that is not near integer never enters CAL or SWITCH: its sequence, and
// every output of this block, is the same as without them, cycle for cycle.
// In-plan timing with the reset values: 1 (IDLE) + 64 + 4 x (8 + 256) = 1121
// cycles to the loop's close, + 128 + 32 = 1281 cycles, 10.25 us, to RUN (a
// search ending at band 0 or 15 adds 264 cycles); rafin_core's reset
// synchroniser adds 2. The lock count runs from CLOSE, so lock is read at
// RUN: 10.27 us after reset in the logic bench (model, tb_seq checks the
// counts).
//
// Preset mode (preset_mode = 1, as the transistor loop starts): the reset
// state PRESET already has bias_en = 1, hold = 0 and the preset band and
// pump code, so the loop runs from its preset voltages during reset too;
// after release DTC (dtc_en = 1 at once) then, after lms_delay, RUN (or
// CAL, SWITCH, RUN for a near-integer channel).
// Which reset state applies is the parameter PRESET_RST (the reset value
// of the preset_mode register, since the state's reset must be a
// constant); a restart follows the register.
//
// The pump code is the per-band table's entry of the present band, or the
// preset pump code in preset mode. lock_en (to rafin_lockdet) is 1 from CLOSE
// on (and in PRESET, DTC, RUN), but for CAL and SWITCH.
`timescale 1ps / 1ps

module rafin_seq #(
    parameter logic       PRESET_RST = 1'b0,  // reset state: PRESET (1) or IDLE (0)
    parameter logic [3:0] BAND_RST   = 4'd8   // the band in the PRESET reset state
) (
    input  logic        clk_ref,
    input  logic        rst_n,         // synchronised reset, active low
    input  logic        restart,       // one-cycle pulse: start again
    input  logic        preset_mode,
    input  logic        lms_off,
    input  logic [3:0]  band_preset,
    input  logic [3:0]  icp_preset,
    input  logic [63:0] icp_table,
    input  logic [7:0]  bias_cycles,
    input  logic [7:0]  settle_cycles,
    input  logic [3:0]  win_log2,
    input  logic [7:0]  tol,
    input  logic [11:0] close_cycles,
    input  logic [11:0] lms_delay,
    input  logic [11:0] dcnt,          // divider cycles, binary, synchronised to clk_ref
    input  logic        cal_near,      // the channel is near integer N (rafin_core): CAL before RUN
    input  logic        cal_done,      // the calibration controller's done, synchronised to clk_ref
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic        hold,
    output logic        bias_en,
    output logic        dtc_en,
    output logic        lms_on,
    output logic        lock_en,
    output logic        running,
    output logic        cal_req,       // 1 in CAL: the controller calibrates (to clk_div through two flops)
    output logic        band_fail,
    output logic [3:0]  state,
    output logic [11:0] count          // the last window's count
);

  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_BIAS   = 4'd1,
    S_SETTLE = 4'd2,
    S_COUNT  = 4'd3,
    S_FAIL   = 4'd4,
    S_CLOSE  = 4'd5,
    S_DTC    = 4'd6,
    S_RUN    = 4'd7,
    S_PRESET = 4'd8,
    S_CAL    = 4'd9,
    S_SWITCH = 4'd10
  } state_t;

  state_t      st;
  logic [11:0] timer;
  logic [3:0]  trial_bit;  // one-hot bit under trial; 0 once the search is done
  logic        verify;     // the COUNT in progress is the edge band's check
  logic [11:0] c0;         // dcnt at the window's start
  logic [3:0]  band_q;

  // the window W = 2^win_log2, 16..1024
  logic [3:0]  wl;
  logic [11:0] window;
  assign wl = (win_log2 < 4'd4) ? 4'd4 : (win_log2 > 4'd10) ? 4'd10 : win_log2;
  assign window = 12'd1 << wl;

  logic [11:0] diff;
  assign diff = dcnt - c0;

  logic        too_fast;
  assign too_fast = diff > window;

  // edge-band check: band 15 too slow or band 0 too fast by more than tol
  logic        edge_miss;
  assign edge_miss = (band_q == 4'd15) ? ({4'd0, tol} + diff < window) : (diff > window + {4'd0, tol});

  logic [3:0] band_next;  // the band after a trial's verdict
  assign band_next = too_fast ? (band_q & ~trial_bit) : band_q;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      if (PRESET_RST) st <= S_PRESET;
      else st <= S_IDLE;
      timer     <= '0;
      trial_bit <= 4'b1000;
      verify    <= 1'b0;
      c0        <= '0;
      band_q    <= PRESET_RST ? BAND_RST : 4'd8;
      band_fail <= 1'b0;
      count     <= '0;
    end else if (restart) begin
      if (preset_mode) st <= S_PRESET;
      else st <= S_IDLE;
      timer     <= '0;
      trial_bit <= 4'b1000;
      verify    <= 1'b0;
      band_q    <= preset_mode ? band_preset : 4'd8;
      band_fail <= 1'b0;
    end else begin
      case (st)
        S_IDLE: begin
          st    <= S_BIAS;
          timer <= '0;
        end
        S_PRESET: begin
          band_q <= band_preset;
          st     <= S_DTC;
          timer  <= '0;
        end
        S_BIAS: begin
          if (timer + 12'd1 >= {4'd0, bias_cycles}) begin
            st        <= S_SETTLE;
            timer     <= '0;
            band_q    <= 4'b1000;
            trial_bit <= 4'b1000;
            verify    <= 1'b0;
          end else timer <= timer + 12'd1;
        end
        S_SETTLE: begin
          if (timer + 12'd1 >= {4'd0, settle_cycles}) begin
            st    <= S_COUNT;
            timer <= '0;
            c0    <= dcnt;
          end else timer <= timer + 12'd1;
        end
        S_COUNT: begin
          if (timer + 12'd1 >= window) begin
            count <= diff;
            timer <= '0;
            if (verify) begin
              if (edge_miss) begin
                st        <= S_FAIL;
                band_fail <= 1'b1;
              end else st <= S_CLOSE;
            end else begin
              band_q <= band_next | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              if (trial_bit != 4'b0001) st <= S_SETTLE;
              else if (band_next == 4'd0 || band_next == 4'd15) begin
                verify <= 1'b1;
                st     <= S_SETTLE;
              end else st <= S_CLOSE;
            end
          end else timer <= timer + 12'd1;
        end
        S_FAIL: ;
        S_CLOSE: begin
          if (timer + 12'd1 >= close_cycles) begin
            st    <= S_DTC;
            timer <= '0;
          end else timer <= timer + 12'd1;
        end
        S_DTC: begin
          if (timer + 12'd1 >= lms_delay) begin
            if (cal_near && !lms_off) st <= S_CAL;
            else st <= S_RUN;
            timer <= '0;
          end else timer <= timer + 12'd1;
        end
        S_CAL: begin
          if (lms_off) st <= S_RUN;
          else if (cal_done) begin
            st    <= S_SWITCH;
            timer <= '0;
          end
        end
        S_SWITCH: begin
          if (timer + 12'd1 >= close_cycles) begin
            st    <= S_RUN;
            timer <= '0;
          end else timer <= timer + 12'd1;
        end
        S_RUN: ;
        default: st <= S_IDLE;
      endcase
    end
  end

  assign state   = st;
  assign band    = band_q;
  assign icp     = preset_mode ? icp_preset : icp_table[{band_q, 2'b00} +: 4];
  assign bias_en = (st != S_IDLE);
  assign hold    = (st == S_IDLE) || (st == S_BIAS) || (st == S_SETTLE) || (st == S_COUNT) || (st == S_FAIL);
  assign dtc_en  = (st == S_DTC) || (st == S_RUN) || (st == S_CAL) || (st == S_SWITCH);
  assign lms_on  = ((st == S_RUN) || (st == S_CAL) || (st == S_SWITCH)) && !lms_off;
  assign lock_en = (st == S_CLOSE) || (st == S_DTC) || (st == S_RUN) || (st == S_PRESET);
  assign running = (st == S_RUN);
  assign cal_req = (st == S_CAL);

endmodule
