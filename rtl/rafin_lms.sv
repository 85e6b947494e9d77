// rafin_lms: Rafin's sign-error LMS that holds the DTC gain, with two gears
// and an IIR smoother of the gain before the DTC.
//
// This file also holds rafin_trim (below), the background trim of the sign
// flop's offset, which runs on this LMS's update ticks, and rafin_trim_dec,
// the decode of its code into the flop's trim nets.
//
// What it does. With the DTC gain K (codes per VCO period) and the DTC's LSB,
// the feedback edge j arrives at the phase detector at
//     t_fb(j) - t_ref(j) = c + acc(j-1) * (K * LSB - Tvco) through the loop,
// acc being the residue that set its code (rafin_accum) and c the offset
// that the loop settles. The residual is proportional to acc and to the gain
// error, so correlating the sign of the phase error with a regressor made
// of the residue and accumulating gives the gain (the LMS of "Digital
// Enhancement Techniques for Fractional-N Frequency Synthesizers", section
// 2.3.2, equations 2.5-2.8, here with a one-bit error, as in the bang-bang
// case of section 2.2):
//     K <= K + mu * sgn * d(j),   d(j) = acc(j-1) - acc(j-2),
//     mu = 2^-step codes, step -4..11,
// sgn = +1 when the feedback edge led the reference (the sense-amplifier
// flop's q = 1: the DTC delay was too short on that edge, so K is too small
// when the residue rose) and -1 otherwise. The optimum, K = Tvco / LSB
// (equation 2.5), is the only point where the correlation is zero on
// average.
//
// The regressor: the residue's first difference. The flop does not see the
// DTC's residual itself but the loop's answer to it: the part of the phase
// error that a gain error g makes is g Tvco acc through the loop's error
// transfer 1/(1+G). Far above the loop's bandwidth 1/(1+G) is 1 and the
// error is in phase with the residue; near integer N the residue's
// fundamental frac(N) fref sits near the closed loop's peak, where 1/(1+G)
// is about -0.12 + 0.46j (2 MHz, 54 deg), and below the bandwidth it tends
// to -(f / fc)^2: there the error is out of phase with (acc - m), the
// regressor of this LMS's earlier form, and once the sign carried any bias
// (the flop's offset, or its trim's median) that correlation pointed away
// from the optimum (an event model of the loop with that rule ended +36 %
// off at N = 28.9958 after 150 us, within 0.2 % at 28.7; "Digital
// Enhancement Techniques for Fractional-N Frequency Synthesizers", section
// 2.3.2, on the regressor and the error being correlated). The first
// difference d = (1 - z^-1) acc = alpha - carry leads the residue by
// 90 - 180 f / fref degrees: near and below the bandwidth that is close to
// the phase of 1/(1+G) (the product's real part, 0.46 x 2 pi f / fref at the
// peak, stays positive), and above it the in-phase part 1 - cos(2 pi f /
// fref) is never negative. Near integer N nearly all of the correlation
// comes from the tick after the residue wraps (d = alpha - 1), whose step
// reaches the flop before the loop can follow it. d sums to zero over the
// residue's period, so a constant sign (an offset between the flop's zero
// and the loop's, or an idle phase detector) moves the gain by nothing but
// rounding, with no running mean of the residue. A filtered-x LMS (the
// residue through a small digital model of 1/(1+G)) would be closer still,
// at the cost of a second multiplier and a loop-gain model to keep; the
// first difference costs one 20-bit register. With the residue uniform the
// mean step is about mu / 4 codes per tick while the gain error dominates
// the phase error (see "Stability" below for equation 2.8's condition); near
// integer N it is about mu (1 - alpha) per residue period.
//
// The calibration's regressor (centred = 1): the centred residue
//     K <= K + mu * sgn * x(j),   x(j) = acc(j-1) - 1/2 = res - 2^19,
// the same centring as the DTC's code (rafin_accum), in place of d, with the
// same shift, the same add-half rounding and the same clamp (|x| <= 2^19,
// within the 21-bit word of d). rafin_core drives centred with its
// calibration's word flag (rafin_cal's cal_word: CAL, and the product's hold
// MUL, where the LMS holds anyway), so only the updates at the calibration
// word take x; the first update (the tick that enters CAL) and every update
// at the target (and on a channel that is not near integer) take d.
// res_prev runs in both modes, so the first update after CAL has its pair.
// Why. At the calibration word 7/8 the residue's fundamental is fref / 8 =
// 15.6 MHz, far above the loop's 2 MHz bandwidth, where the loop's error
// transfer 1/(1+G) is about 1: the error is in phase with the centred
// residue, and x is the regressor of the classic LMS ("Digital Enhancement
// Techniques for Fractional-N Frequency Synthesizers", section 2.3.2,
// equations 2.5-2.8). Its equilibrium, sum x e = 0 over the eight residues
// spread across the range, is the least-squares line through the DTC codes
// used; d's puts most of its weight on the one tick in 8 after the wrap
// (|d| = 7/8 against 1/8), the code at residue 7/8..1, the DTC's top, so
// the LMS with d learns the chord to that code, and the fast corners' DTC
// bows there: at ff_hot the calibrated gain ended +0.41..+1.57 % off
// Tvco / LSB over 8 start phases of the accumulator x 2 starts x both
// sides of the integer, with x +0.09..+0.42 % (model: the calibration's
// 16384 updates replayed, 2026-12-22 02:42 UTC, on the parameters of the
// model bench's ff_hot run of 02:28-02:33 UTC; the failure note on the
// LMS's calibration regressor has the five corners). Near integer N (at the
// target) d stays the regressor: there the loop's phase makes it the right
// one (above). The cost of x: over the eight residues r0 + j/8 of the word
// 7/8 its mean is (r0 - 1/16) 2^20, not zero, so a constant sign (the
// flop's offset) moves the gain by mu (r0 - 1/16) a tick; the flop's trim
// (rafin_trim, below) nulls that bias in the background, as it does the
// dead zone.
//
// Alignment. The sense-amplifier flop samples the feedback at the reference
// edge matched to divider rising edge j and its q is stable before tick j
// (the falling edge of clk_div after rising edge j); at tick j rafin_accum's
// `res` still holds acc(j-1), the residue that set the code of edge j, and
// `res_prev` (this block's register of the previous tick's `res`) acc(j-2).
// So the update at tick j uses `sign`, `res` and `res_prev` as they are just
// before that tick.
//
// Fixed point. The gain is unsigned Q8.16 codes per VCO period (24 bits):
// 8 integer bits since the DTC code is 8 bits; 16 fraction bits so that the
// update d * 2^-step = (res - res_prev) * 2^(-20-step) codes, which
// is (res - res_prev) / 2^(4+step) in gain LSBs, keeps 16 bits of d at
// step 0 and 12 at step 4 (the reset gears, fields 15 and 4: 17 at step -1) and at least 5
// up to step 11 (Q8.8 would keep 8 fewer, none beyond step 11: a sign-sign
// LMS with a dead band), while the gain's own quantum (2^-16 code) stays
// far below the DTC code's floor.
//
// The step fields. step and step_fine are 4-bit fields read as a signed
// step of -4..11: the values 0..11 are steps 0..11 (mu = 1 .. 2^-11 codes)
// and 12..15 are steps -4..-1 (mu = 16, 8, 4, 2 codes). The shift is then
// shift = 4 + step = (field + 4) mod 16, 0..15: the update is the
// residue's difference, (res - res_prev), shifted right by 0..15 bits. With
// a step of 0 or more the update is below 2^16 LSB (one code) in magnitude,
// and at step -4 below 2^20 LSB (16 codes); the sum is formed in 26 bits,
// two more than the gain, so it cannot wrap before the clamp. (The fields
// 12..15 were steps 12..15 before, updates of at most 2^3 LSB that no
// setting used; the register block's reset values are 15 and 4.)
//
// Rounding and clamping. The update is rounded to nearest (add half,
// shift), so that +x and -x steps cancel and a balanced sign leaves no drift
// (a truncating shift would drift half an LSB a tick), but for exact halves,
// which go up (+1.5 LSB gives +2, -1.5 gives -1; tb_lms checks the table);
// at shift 0 the update is exact. The result is clamped to GAIN_MIN..GAIN_MAX, so that a large
// step near either end stops there instead of wrapping.
//
// Stability. Section 2.3.2 of "Digital Enhancement Techniques for
// Fractional-N Frequency Synthesizers" gives the mean gain of the linear
// LMS (equation 2.8) a geometric convergence, stable for
// 0 < mu K_TDC K_DTC sigma_EQ^2 < 2. Here the error is one bit, so the
// update's size does not grow with the gain error: while the gain error
// dominates the sign the gain moves toward the optimum by mu E|d| (in phase),
// about mu / 4 codes a tick (a slew, not a geometric step), and cannot
// diverge for any mu; near the optimum the sign decides on the other errors
// and the gain is left in a limit cycle about one step (mu / 2 codes at
// most a tick) wide around it. The linearised form of equation 2.8, with the
// one-bit detector's slope sqrt(2 / pi) / sigma_e for an other error of rms
// sigma_e, asks for mu LSB sigma_EQ^2 sqrt(2 / pi) / sigma_e < 2
// (sigma_EQ^2 = 1/12): a noiseless loop (small sigma_e) is always in the
// limit cycle, so the tracking gear's mu sets the steady dither, and a
// large acquisition step (mu of 2 to 16 codes, to cross a +-10..30 % start
// within tens of ticks) is only for the first gear_count updates.
//
// Gears. The update's step is 2^-step (the acquisition gear) for the first
// gear_count updates after reset or a load, then 2^-step_fine (the tracking
// gear); fine = 1 forces the tracking gear at once, and gear_count = 0
// starts in it. A large step crosses a +-30 % start quickly (about
// mu / 4 codes a tick while the gain error dominates the phase error), a
// small one leaves a small steady dither (the sign-error LMS's limit
// cycle is about one step wide); the trade-off of "Digital Enhancement
// Techniques for Fractional-N Frequency Synthesizers", section 2.3.1 (a
// large mu converges fast, with more noise on the steady gain). The gear
// counter counts updates (ticks with en = 1), 16 bits, and stops at
// gear_count.
//
// IIR smoother. The gain reaches the DTC through a first-order low-pass
// (section 2.4.3 of the same document: "an IIR low-pass filter is used to
// further smooth the scale factor signal"):
//     s <= s + (gain - s) * 2^-iir_shift,     gain_dtc = s,
// kept with 7 extra fraction bits (Q8.23) so that the smallest step of the
// largest shift still moves it; iir_shift = 0 passes the gain through
// (gain_dtc = gain, combinationally: no added delay), 1..7 set a time constant
// of about 2^iir_shift ticks. Reset and load set s to the gain at once, so
// a preset reaches the DTC without a transient. The smoother lies inside
// the LMS's loop (the DTC's code follows gain_dtc, and the sign judges that
// code): with a lag of 2^k ticks the gain overshoots by about 2^k steps,
// so keep 2^(iir_shift - step) well below a code (tb_lms checks
// convergence with both gears and the smoother on).
//
// Controls. load = 1 copies `preset` into the gain and the smoother and
// restarts the gear counter (register-block preset); otherwise en = 1 runs
// the update and en = 0 holds the gain. Reset gives GAIN_RST (gain and
// smoother) and the acquisition gear. Clocked, like the accumulator, on the
// falling edge of clk_div.
`timescale 1ps / 1ps

module rafin_lms #(
    parameter logic [23:0] GAIN_RST = 24'd10439885,  // 159.3 codes/period (Q8.16), this block's default: 278.7 ps / 1.75 ps, an earlier DTC's LSB; rafin_core passes its GAIN_RST, 8008499 (122.2 codes: 278.7 ps / 2.28 ps, tt)
    parameter logic [23:0] GAIN_MIN = 24'd2097152,   // 32.0 codes/period: far below any corner's Tvco / LSB
    parameter logic [23:0] GAIN_MAX = 24'd16777215   // 255.99998 codes/period: the code's full scale
) (
    input  logic        clk_div,     // divider output; the logic acts on its falling edge
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        en,          // 1: run the LMS update; 0: hold the gain
    input  logic        load,        // 1: load preset (has priority over en)
    input  logic        sign,        // sense-amplifier flop q: 1 = feedback led the reference
    input  logic [19:0] res,         // residue that set the code of the edge that sign judged
    input  logic        centred,     // 1: the regressor is x = res - 2^19 (the calibration), 0: d = res - res_prev
    input  logic [3:0]  step,        // acquisition gear: mu = 2^-step codes per tick per unit of d;
                                     //   0..11: step 0..11; 12..15: step -4..-1 (mu = 16, 8, 4, 2)
    input  logic [3:0]  step_fine,   // tracking gear: mu = 2^-step_fine, the same coding
    input  logic [15:0] gear_count,  // updates in the acquisition gear (0: tracking from the start)
    input  logic        fine,        // 1: the tracking gear now
    input  logic [2:0]  iir_shift,   // smoother weight 2^-iir_shift (0: no smoothing)
    input  logic [23:0] preset,      // gain loaded by load, Q8.16
    output logic [23:0] gain,        // the LMS's gain, DTC codes per VCO period, Q8.16
    output logic [23:0] gain_dtc,    // the smoothed gain that drives the DTC, Q8.16
    output logic        in_fine      // 1: the tracking gear is in use
);

  // ---- the regressor's previous residue ----------------------------------
  // res_prev is acc(j-2) at tick j; it runs whenever the logic is out of
  // reset (en only gates the gain), so the first update after a start
  // already has its pair.
  logic [19:0] res_prev;
  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) res_prev <= '0;
    else res_prev <= res;
  end

  // ---- gears ----------------------------------------------------------------
  logic [15:0] updates;
  assign in_fine = fine || (updates >= gear_count);

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) updates <= '0;
    else if (load) updates <= '0;
    else if (en && updates != 16'hffff && updates < gear_count) updates <= updates + 16'd1;
  end

  // d = res - res_prev in units of 2^-20, signed: -2^20 + 1 .. 2^20 - 1.
  logic signed [20:0] err;
  assign err = $signed({1'b0, res}) - $signed({1'b0, res_prev});

  // Apply the sign, then shift by 4 + step (0..15, the field plus 4 modulo
  // 16: see "The step fields") with rounding to nearest.
  logic signed [20:0] err_s;
  assign err_s = sign ? err : -err;

  logic [3:0] step_sel, shift;
  assign step_sel = in_fine ? step_fine : step;
  assign shift = step_sel + 4'd4;  // wraps: fields 12..15 (steps -4..-1) give shifts 0..3

  // The calibration's regressor (centred = 1): x = res - 2^19, -2^19 ..
  // 2^19 - 1, by the same sign; upd_s is the signed regressor that the
  // update shifts.
  logic signed [20:0] x, x_s, upd_s;
  assign x     = $signed({1'b0, res}) - 21'sd524288;
  assign x_s   = sign ? x : -x;
  assign upd_s = centred ? x_s : err_s;

  logic signed [21:0] rounded;
  assign rounded = (shift == 4'd0) ? {upd_s[20], upd_s}
                                   : {upd_s[20], upd_s} + (22'sd1 <<< (shift - 4'd1));

  logic signed [21:0] delta;  // |delta| <= 2^20 LSB (16 codes, at step -4)
  assign delta = rounded >>> shift;

  logic signed [25:0] next;
  assign next = $signed({2'b00, gain}) + {{4{delta[21]}}, delta};

  logic [23:0] next_clamped;
  assign next_clamped = (next < $signed({2'b00, GAIN_MIN})) ? GAIN_MIN :
                        (next > $signed({2'b00, GAIN_MAX})) ? GAIN_MAX : next[23:0];

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) gain <= GAIN_RST;
    else if (load) gain <= preset;
    else if (en) gain <= next_clamped;
  end

  // ---- IIR smoother, Q8.23 ------------------------------------------------
  logic [30:0] smooth;
  logic signed [31:0] sdiff;
  assign sdiff = $signed({1'b0, gain, 7'b0}) - $signed({1'b0, smooth});

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) smooth <= {GAIN_RST, 7'b0};
    else if (load) smooth <= {preset, 7'b0};
    else if (iir_shift == 3'd0) smooth <= {gain, 7'b0};
    else smooth <= 31'($signed({1'b0, smooth}) + (sdiff >>> iir_shift));
  end
  // iir_shift = 0: the gain itself, with no register between (as without a smoother)
  assign gain_dtc = (iir_shift == 3'd0) ? gain : smooth[30:7];

endmodule

// rafin_trim: the background trim of the sign flop's offset (rafin_saff's
// trim nets sa0..sa4, sax, sb0..sb4, decoded here from the code), in the
// divider's domain, on the LMS's update ticks.
//
// Why. The loop locks where the PFD and the pump deliver no net charge; the
// flop (rafin_saff) has its own zero some picoseconds from there (its
// edge catchers' mismatch against the PFD's and the pump's: -8.30 (ss_cold)
// to +1.82 ps (ff_hot) over the corners, -0.84 ps at tt, sigma 3.55 ps over
// 16 mismatch samples at tt (worst -6.43 ps); the saff bench, `signoff sim
// signoff/rafin.toml saff --corner C`, schematic, 2026-12-21 06:39-07:11 UTC,
// the samples 06:23-06:39). The sign that the LMS reads is then biased,
// and a sign-error LMS stops once |gain error x residue| is below that
// offset for every residue: a dead zone of offset / (Tvco x the largest
// centred residue), 1.0 % at ss (1.41 ps) and 6.0 % at ss_cold (8.30 ps;
// Tvco 278.7 ps, the residue 1/2). The loop holds the mean phase error at
// the pump's zero, so the sign's mean is zero only when the flop's zero
// sits there: a loop that drives the sign's mean to zero with the flop's
// trim puts the flop's zero on the loop's, and the dead zone goes (the calibration then takes its error
// at the loop's own zero, as the designs of "Digital Enhancement Techniques
// for Fractional-N Frequency Synthesizers", section 5.3.2, do by sharing one
// detector).
//
// Rule. On each tick with en = 1 (the ticks on which the LMS updates), an
// up/down count of the sign: +1 when sign = 1 (the feedback led), -1 when
// 0. When the count reaches +T the code goes up one step and the count
// clears; at -T the code goes down one step and the count clears. T =
// 2^shift, shift = shift_acq (default 2, T = 4) while the LMS is in its
// acquisition gear (in_fine = 0), shift_fine (default 5, T = 32) in its
// tracking gear. The code saturates at 0 and 63 (the count still clears).
//
// Polarity. A higher code loads the flop's feedback side (rafin_saff's
// header), so the feedback's request comes later and the feedback must lead
// by more to win: the flop's zero moves earlier (toward the feedback
// leading) by one step (about 0.52 ps) a code. A count of feedback-led signs
// means the flop's zero lies later than the loop's mean phase error; moving
// it earlier makes that sign less frequent. So +T raises the code.
//
// Dither. In steady state the code walks a limit cycle of about one code
// (one step of the flop's zero, 0.5 ps, a dead zone of 0.26 ps against
// up to 8.30 ps untrimmed); T sets how often it may move (a T-tick count of
// a balanced sign is a random walk of sqrt(T) steps, so a large T moves it
// rarely) and the time it takes to cross the range: 32 codes in 4 x 32 =
// 128 ticks (1 us at 125 MHz) at T = 4, 1024 ticks at T = 32.
//
// Controls. hold = 1 keeps the code and the count (the register block's
// TRIM[6]); load = 1 sets the code to `preset` and clears the count (TRIM[7];
// with the preset, a fixed trim, e.g. from a factory measurement); en = 0
// (the LMS off, frozen or in integer mode) keeps both. Reset gives
// CODE_RST (32: the trim balanced) and a clear count. Clocked, as the LMS,
// on the falling edge of clk_div.
//
// Outputs. `code` is the trim code (offset binary, for the register read);
// sa, sax and sb are the flop's 11 trim nets (rafin_saff's sa0..sa4, sax,
// sb0..sb4), the code decoded by rafin_trim_dec (below) and registered: each
// comes from a flop clocked with the code's own (the decode of the code's
// next value), so the nets are static levels with no decode glitch, and
// they change on the same edge as the code.

module rafin_trim #(
    parameter logic [5:0] CODE_RST = 6'd32   // the flop's balanced code (offset binary)
) (
    input  logic       clk_div,     // divider output; the logic acts on its falling edge
    input  logic       rst_n,       // asynchronous reset, active low
    input  logic       en,          // 1: an LMS update tick (the count runs); 0: hold
    input  logic       hold,        // 1: hold the code and the count
    input  logic       load,        // 1: the code is `preset`, the count clear (priority)
    input  logic [5:0] preset,      // the code that load sets
    input  logic       sign,        // the flop's q: 1 = the feedback led the reference
    input  logic       in_fine,     // 1: the LMS is in its tracking gear
    input  logic [2:0] shift_acq,   // T = 2^shift_acq in the acquisition gear (0..7: T = 1..128)
    input  logic [2:0] shift_fine,  // T = 2^shift_fine in the tracking gear
    output logic [5:0] code,        // the trim code (offset binary, 32 = balanced)
    output logic [4:0] sa,          // rafin_saff's sa4..sa0 (registered decode)
    output logic       sax,         // rafin_saff's sax
    output logic [4:0] sb           // rafin_saff's sb4..sb0
);

  logic [2:0] shift;
  assign shift = in_fine ? shift_fine : shift_acq;

  // T = 2^shift, 1..128; the count runs -T+1 .. T-1 between ticks
  logic signed [8:0] thr, count, next, count_nx;
  logic [5:0] code_nx;
  assign thr  = 9'sd1 <<< shift;
  assign next = sign ? count + 9'sd1 : count - 9'sd1;

  always_comb begin
    code_nx  = code;
    count_nx = count;
    if (load) begin
      code_nx  = preset;
      count_nx = '0;
    end else if (en && !hold) begin
      if (next >= thr) begin
        count_nx = '0;
        if (code != 6'd63) code_nx = code + 6'd1;
      end else if (next <= -thr) begin
        count_nx = '0;
        if (code != 6'd0) code_nx = code - 6'd1;
      end else begin
        count_nx = next;
      end
    end
  end

  // the decode of the next code (registered below) and of the reset code
  logic [4:0] sa_nx, sb_nx, sa_rst, sb_rst;
  logic       sax_nx, sax_rst;
  rafin_trim_dec u_dec_nx  (.code(code_nx),  .sa(sa_nx),  .sax(sax_nx),  .sb(sb_nx));
  rafin_trim_dec u_dec_rst (.code(CODE_RST), .sa(sa_rst), .sax(sax_rst), .sb(sb_rst));

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      code  <= CODE_RST;
      count <= '0;
      sa    <= sa_rst;
      sax   <= sax_rst;
      sb    <= sb_rst;
    end else begin
      code  <= code_nx;
      count <= count_nx;
      sa    <= sa_nx;
      sax   <= sax_nx;
      sb    <= sb_nx;
    end
  end

endmodule

// rafin_trim_dec: the decode of the flop's trim code into rafin_saff's 11
// trim nets (combinational; rafin_trim registers its outputs). Each net
// switches one group of the flop's MOS capacitors: a group loads its timed
// node when its net is low. sb[k] (2^k units on yb, the feedback's side) =
// NOT(c[5] AND c[k]); sa[k] (2^k units on ya, the reference's side) =
// NOT(NOT c[5] AND NOT c[k]); sax (ya's extra unit) = c[5]. So codes 33..63
// put code - 32 units on yb, codes 0..31 put 32 - code units on ya, code 32
// none (every net high): the code-to-units map of the flop's former
// in-cell decode (rafin_saff's header).

module rafin_trim_dec (
    input  logic [5:0] code,
    output logic [4:0] sa,
    output logic       sax,
    output logic [4:0] sb
);
  assign sb  = ~({5{code[5]}} & code[4:0]);
  assign sa  = ~({5{~code[5]}} & ~code[4:0]);
  assign sax = code[5];
endmodule
