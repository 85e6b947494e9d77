// rafin_lockdet: Rafin's lock and loss-of-lock detector, in the reference
// clock's domain.
//
// A reference cycle is clean when
//   (a) the divider output clk_div, sampled at the reference's rising edge,
//       is high: locked, the reference edge meets the DTC-delayed feedback,
//       which the divider's own rising edge leads by the DTC's delay
//       (about the delay of the mid code C0 = 128, code 0's offset of
//       0.16-0.34 ns plus 128 LSB of 1.49-3.36 ps, 0.35-0.77 ns from ff to
//       ss, and up to half a VCO period either side: rafin_accum's codes
//       C0 - gain / 2 .. C0 + gain / 2; the dtc bench's schematic figures)
//       while clk_div stays high for about 2.6 ns (the divider's high
//       time); a phase error that leaves that window, or a frequency error
//       that walks through it, gives low samples; and
//   (b) exactly one divider cycle was counted in that reference cycle (the
//       synchronised divider count dcnt rose by 1): a frequency error
//       shows as a cycle counted twice or not at all.
// The sample passes two more flops (metastability) before it is used; dcnt
// comes through rafin_core's Gray-code synchroniser. So the detector sees
// a phase window of about -0.3 .. +2.3 ns and any cycle slip.
//
// lock sets after lock_count clean cycles in a row (64: 0.51 us); once
// locked, lol_count unclean cycles in a row (2) clear lock and set the
// sticky loss-of-lock flag lol (cleared by lol_clear, a restart or reset);
// lock sets again after lock_count clean cycles (re-acquisition). With
// en = 0 (the loop not closed yet) both counts rest at 0 and lock is 0.
`timescale 1ps / 1ps

module rafin_lockdet (
    input  logic        clk_ref,
    input  logic        rst_n,        // synchronised reset, active low
    input  logic        en,           // the loop is closed
    input  logic        clk_div,      // divider output, sampled here as data
    input  logic [11:0] dcnt,         // divider cycles, synchronised to clk_ref
    input  logic [7:0]  lock_count,
    input  logic [7:0]  lol_count,
    input  logic        lol_clear,    // one-cycle pulse
    output logic        lock,
    output logic        lol
);

  // clk_div sampled at the reference edge, then two synchroniser flops
  logic [2:0] hi_s;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) hi_s <= '0;
    else hi_s <= {hi_s[1:0], clk_div};
  end

  logic [11:0] dcnt_q;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) dcnt_q <= '0;
    else dcnt_q <= dcnt;
  end

  logic clean;
  assign clean = hi_s[2] && (dcnt - dcnt_q == 12'd1);

  logic [7:0] good, bad;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
      lol  <= 1'b0;
    end else if (!en) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
      if (lol_clear) lol <= 1'b0;
    end else begin
      if (clean) begin
        bad <= '0;
        if (good != 8'hff) good <= good + 8'd1;
      end else begin
        good <= '0;
        if (bad != 8'hff) bad <= bad + 8'd1;
      end
      if (!lock && clean && good + 8'd1 >= lock_count) lock <= 1'b1;
      else if (lock && !clean && bad + 8'd1 >= lol_count) lock <= 1'b0;
      if (lock && !clean && bad + 8'd1 >= lol_count) lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
    end
  end

endmodule
