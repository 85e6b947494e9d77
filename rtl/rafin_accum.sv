// rafin_accum: Rafin's 20-bit first-order error-feedback accumulator.
//
// What it does. The frequency word is N = NINT + FRAC / 2^20 (NINT = 28 or 29,
// FRAC 20 bits). On every tick the accumulator adds FRAC; its carry steps the
// multi-modulus divider (MMD) between NINT and NINT + 1, so the mean ratio is
// exactly N, and p[3:0] = NINT + carry - 16 because the MMD divides by 16 + p.
// Its sum, the residue acc in [0, 1) of a VCO period, is the phase by which the
// divider's edge is early against the ideal N.f edge; scaled by the LMS gain
// it sets the DTC code about a fixed mid code,
//     dtc = C0 + floor((acc - 1/2) * gain),   C0 = 128,
// so that the DTC delays that edge by acc VCO periods (plus a fixed delay)
// and the quantization error of the fractional divider is cancelled in
// time (the DTC-based fractional divider of "Digital
// Enhancement Techniques for Fractional-N Frequency Synthesizers", sections
// 2.3.1 and 2.4.3: a first-order error-feedback accumulator gives the divider
// control as its carry and the accumulated quantization error as its sum, and
// needs a DTC range of one VCO period).
//
// Clock. The logic acts on the FALLING edge of the divider output clk_div.
// The DTC delays the rising edge; the falling edge comes a fixed time after
// it, when the delayed edge has left the DTC, so no code changes while an
// edge is in flight, and p changes well before the MMD reloads it.
//
// Timing contract with the divider (as built by default, P_STAGES = 0). Let
// tick m be the falling edge that follows rising edge m of clk_div. The MMD
// reloads p once a cycle, so a p written at tick k sets the interval from
// rising edge k+1 to rising edge k+2:
//     I(k+1) = t(k+2) - t(k+1) = (NINT + c(k)) * Tvco,                    (1)
// where c(k) is the carry made at tick k. The accumulator's update at tick m
// is acc(m+1) = acc(m) + alpha - c(m), alpha = FRAC / 2^20. Measure the error
// e(j) of rising edge j against the ideal edge train of spacing N * Tvco:
//     e(j+1) - e(j) = I(j) / Tvco - N = c(j-1) - alpha = -(acc(j) - acc(j-1)),
// so e(j) = -acc(j-1) + constant:                                        (2)
// rising edge j is early by acc(j-1) VCO periods. acc(j-1) sits in the
// accumulator register between tick j-2 and tick j-1, and tick j-1 is the
// last tick before edge j, so at every tick the pipeline does
//     dtc <= gain * acc_reg / 2^20   (acc_reg = acc(j-1), BEFORE the update)
//     acc_reg <= acc_reg + FRAC,  p <= NINT + carry - 16,
// and the code set at tick j-1 delays edge j by acc(j-1) periods when
// gain * LSB = Tvco. The register `res` holds the residue that set the
// present code, for the LMS: the sense-amplifier flop judges edge j at the
// reference edge matched to it, its q is stable before tick j, and at tick j
// `res` still holds acc(j-1) (rafin_lms correlates the two at that tick).
// Checked by rtl/tb/tb_accum.sv (case align: with this contract the edge
// plus its DTC delay stays within one code of a line of slope N, and a
// residue one tick late spreads over a whole VCO period) and in the
// behavioural loop, tests/cases/loop_behavioural.spice.
//
// Pipeline depths. P_STAGES extra registers on the carry delay p by that
// many ticks, which moves the interval it sets one edge later per stage;
// RES_STAGES extra registers on the residue delay the code the same way.
// With a divider whose p written at tick k sets the interval from edge k+D
// to k+D+1 (D = 1 above), (2) becomes e(j) = -acc(j-D-P_STAGES), so the rule
// is RES_STAGES = D - 1 + P_STAGES; the defaults (0, 0) serve D = 1.
//
// The mid code. A code of floor(acc * gain) would have a mean delay of
// about gain * mean(acc) LSB, so every move of the LMS's gain, and the DTC's
// switching on, would be a phase step for the loop to track (one code of
// gain moved the mean feedback delay by 0.45 LSB at N = 28.7, and the
// steps of the LMS's acquisition gear left the loop's start error a slow
// tail: methods, "Fractional spur from the DTC"). Centred on C0, the code's
// mean is C0 + gain * (mean(acc) - 1/2), which does not depend on the gain
// for a uniform residue (within gain / (2 b) codes for a fraction of period
// b: 0.05 gain at N = 28.7), so neither the LMS nor the DTC's switching on
// moves the loop's phase. C0 = 128 is the middle of the 8-bit code: with
// acc - 1/2 in [-1/2, 1/2) and the gain below 256, C0 + floor((acc - 1/2)
// gain) lies in 0..255 for every gain the register can hold, so no clamp
// is needed (a gain started 30 % high at ff, 246 codes, uses codes 5..250).
// The DTC spans the codes C0 - gain / 2 .. C0 + gain / 2 of its range.
//
// Integer mode: FRAC = 0 holds the accumulator at 0, so the carry is 0, p is
// NINT - 16 and dtc is C0. dtc_en = 0 holds the code at C0 (DTC off) while
// the accumulator still runs: the same mean delay as with the DTC on.
//
// Gain format: unsigned Q8.16 in DTC codes per VCO period (see rafin_lms):
// 8 integer bits because the code is 8 bits (the gain never exceeds 256), 16
// fraction bits so that the LMS's smallest steps still resolve the residue.
// With res and gain as integers, dtc = C0 + floor((res - 2^19) * gain /
// 2^36): the centred residue res - 2^19 is a signed 21-bit word of
// -2^19 .. 2^19 - 1, its product with the gain a signed 45-bit word of
// magnitude below 2^43, whose bits 44..36 (an arithmetic shift: floor) are
// -128 .. 127; adding C0 = 128 gives 0..255, the code's low 8 bits. The
// product runs from the accumulator register to the dtc register, a full
// divider period (8 ns).
//
// Ports: clk_div, rst_n (asynchronous, active low), nint[4:0], frac[19:0],
// dtc_en, gain[23:0] in; p[3:0], dtc[7:0], res[19:0] (residue that set the
// present dtc code), carry (the carry that sets the present p) out. After
// reset: acc = 0, carry = 0, p = NINT - 16 (a steady ratio from the first
// reload, since p follows the static word), dtc = C0 = 128, res = 0.
`timescale 1ps / 1ps

module rafin_accum #(
    parameter int P_STAGES   = 0,  // extra ticks of delay of p (see header)
    parameter int RES_STAGES = 0,  // extra ticks of delay of the residue (see header)
    parameter logic [7:0] C0 = 8'd128  // the mid code: the DTC's code while off and its centre while on
) (
    input  logic        clk_div,  // divider output; the logic acts on its falling edge
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic [4:0]  nint,     // integer part of N (28 or 29; 16..31 allowed)
    input  logic [19:0] frac,     // fractional part of N, in units of 2^-20
    input  logic        dtc_en,   // 1: the residue drives the DTC; 0: code C0
    input  logic [23:0] gain,     // DTC codes per VCO period, unsigned Q8.16
    output logic [3:0]  p,        // MMD ratio is 16 + p
    output logic [7:0]  dtc,      // DTC code of the next rising edge
    output logic [19:0] res,      // residue that set the present dtc code
    output logic        carry     // carry that sets the present p
);

  // ---- accumulator: acc <= acc + frac, carry out -------------------------
  logic [19:0] acc_q;
  logic        carry_q;
  logic [20:0] sum;

  assign sum = {1'b0, acc_q} + {1'b0, frac};

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      acc_q   <= '0;
      carry_q <= 1'b0;
    end else if (frac == '0) begin
      acc_q   <= '0;  // integer mode: no residue, no carry
      carry_q <= 1'b0;
    end else begin
      acc_q   <= sum[19:0];
      carry_q <= sum[20];
    end
  end

  // ---- optional extra delay of the carry (P_STAGES) ----------------------
  generate
    if (P_STAGES == 0) begin : g_p0
      assign carry = carry_q;
    end else begin : g_pn
      // carry_pipe[0] is one tick behind carry_q, carry_pipe[P_STAGES-1] the last
      logic [P_STAGES-1:0] carry_pipe;
      always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) carry_pipe <= '0;
        else carry_pipe <= P_STAGES'({carry_pipe, carry_q});
      end
      assign carry = carry_pipe[P_STAGES-1];
    end
  endgenerate

  // p = NINT + carry - 16, held to the MMD's range 16..31 (p = 0..15).
  logic [5:0] ratio;
  assign ratio = {1'b0, nint} + {5'b0, carry};
  assign p = (ratio < 6'd16) ? 4'd0 : (ratio > 6'd31) ? 4'd15 : ratio[3:0];

  // ---- optional extra delay of the residue (RES_STAGES) ------------------
  logic [19:0] res_src;  // the residue that the next code is made from
  generate
    if (RES_STAGES == 0) begin : g_r0
      assign res_src = acc_q;
    end else begin : g_rn
      logic [19:0] res_pipe[RES_STAGES];
      always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
          for (int i = 0; i < RES_STAGES; i++) res_pipe[i] <= '0;
        end else begin
          res_pipe[0] <= acc_q;
          for (int i = 1; i < RES_STAGES; i++) res_pipe[i] <= res_pipe[i-1];
        end
      end
      assign res_src = res_pipe[RES_STAGES-1];
    end
  endgenerate

  // ---- DTC code: dtc <= C0 + floor((residue - 1/2) * gain), gain in Q8.16 --
  logic signed [20:0] res_c;  // residue - 1/2, units of 2^-20: -2^19 .. 2^19 - 1
  assign res_c = $signed({1'b0, res_src}) - 21'sd524288;
  /* verilator lint_off UNUSEDSIGNAL */  // bits 35..0 are the code's discarded fraction, bit 44 its sign
  logic signed [44:0] prod;
  /* verilator lint_on UNUSEDSIGNAL */
  assign prod = res_c * $signed({1'b0, gain});  // both signed, widened to 45 bits by the assignment

  logic [7:0] code_c;  // C0 + floor(prod / 2^36), modulo 256 (never wraps: see header)
  assign code_c = C0 + prod[43:36];

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      dtc <= C0;
      res <= '0;
    end else begin
      res <= res_src;
      dtc <= (dtc_en && frac != '0) ? code_c : C0;
    end
  end

endmodule
