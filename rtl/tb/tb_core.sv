// tb_core: self-checking Icarus bench of rafin_core and its d_cosim wrapper
// rafin_core_cosim.
//
// The bench drives the reference (125 MHz) and an ideal divider clock at
// the same frequency whose rising edge leads the reference's by 0.5 ns (a
// locked loop seen by the logic); sign is a seeded coin. Instances:
//   dut      rafin_core with its reset values (normal start-up, N = 28.7)
//   dut_int  integer mode (INT_RST = 1, N = 29.0), pump table 0x0123..CDEF
//   dut_pre  preset mode (PRESET_RST = 1, band 5, pump code 9, lock_count 8,
//            LMS delay 4)
//   wrap     rafin_core_cosim with band 5, pump code 9, lock_count 8, LMS delay 4
//            and the LMS's gears and smoother at rafin_core's reset values
//            (field 15, mu = 2, for 8192 updates, then step 4, iir_shift 3; the
//            wrapper's own defaults differ), so that it is dut_pre
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    every output of every instance is x before reset and known
//            (no x or z) in reset with the clocks stopped, in reset with the
//            clocks running, and after release, with the register port
//            driven; bias_en = 0 and hold = 1 (dut) and bias_en = 1, hold = 0
//            (dut_pre) in reset
//   regs     the pump table's reset values read through the register port
//            (dut_int: ICP_LO 0x89ABCDEF, ICP_HI 0x01234567; dut: ICP_HI 0x55555555, rafin_regs' reset table);
//            a written FREQ reads back
//   integer  dut_int: p = 13 (29 - 16) and dtc = C0 = 128 on every one of 300 ticks
//   frac     dut: over 1000 ticks (1000 = a multiple of 10) the ratios
//            16 + p add up to 28700 (N = 28.7: carries 7 of 10)
//   preset   dut_pre: lock sets within 20 reference cycles of the release,
//            with hold = 0 and bias_en = 1 all along
//   snap     a snapshot of the LMS gain (CTRL[7]) reads the preset gain
//            (LMS off in dut_int) with STATUS[12] = 1
//   wrap     rafin_core_cosim's {dout, dtrim} is {dtc_r, p, dtc, band, icp, hold,
//            bias_en, lock, lol, band_fail, saff_sa, saff_sax, saff_sb} of a
//            rafin_core with the same settings, dut_pre (in the bench's
//            40-bit dout = {dout, dtrim}: the range (0, held) in [39:36],
//            band 5 in [23:20], pump code 9 in
//            [19:16], lock in [13], the trim nets in [10:0], those of
//            dut_pre's trim, which counts T = 4 signs of the coin in the
//            LMS's acquisition gear); din = {sign, rst_n, clk_ref, clk_div}
//   trim     saff_trim is 32 and its nets {saff_sa, saff_sax, saff_sb} all 1
//            in reset on every instance; it stays 32 with the LMS off
//            (dut_int) while the coin's sign runs; TRIM (0xC) reads the reset
//            fields and, after a load of preset 45 (TRIM[7]), saff_trim = 45,
//            its nets 13 units on yb (sb = 10010, sa = 11111, sax = 1) and
//            TRIM[21:16] = 45 through the crossing; with the load cleared and
//            hold set it stays 45
`timescale 1ps / 1ps

module tb_core;
  logic        clk_ref = 1'b1, clk_div = 1'b0, rst_n, sign = 1'b0;
  logic        cfg_we = 1'b0;
  logic [3:0]  cfg_addr = 4'd0;
  logic [31:0] cfg_wdata = 32'd0;
  logic        run_clocks = 1'b0;

  logic [31:0] rd_a, rd_i, rd_p;
  logic [3:0]  band_a, icp_a, p_a, band_i, icp_i, p_i, band_p, icp_p, p_p;
  logic [7:0]  dtc_a, dtc_i, dtc_p;
  logic        hold_a, bias_a, lock_a, lol_a, fail_a;
  logic        hold_i, bias_i, lock_i, lol_i, fail_i;
  logic        hold_p, bias_p, lock_p, lol_p, fail_p;
  logic [5:0]  trim_a, trim_i, trim_p;
  logic [10:0] nets_a, nets_i, nets_p;   // {saff_sa, saff_sax, saff_sb}
  logic [3:0]  rng_a, rng_i, rng_p;      // dtc_r, the DTC's range code
  wire  [28:0] dout0;
  wire  [10:0] dtrim;
  wire  [39:0] dout;
  assign dout = {dout0, dtrim};

  rafin_core dut (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .sign(sign), .cfg_we(cfg_we),
      .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(rd_a), .band(band_a), .icp(icp_a),
      .p(p_a), .dtc(dtc_a), .hold(hold_a), .bias_en(bias_a), .lock(lock_a), .lol(lol_a),
      .band_fail(fail_a), .saff_trim(trim_a),
      .saff_sa(nets_a[10:6]), .saff_sax(nets_a[5]), .saff_sb(nets_a[4:0]), .dtc_r(rng_a)
  );
  rafin_core #(.INT_RST(1'b1), .FREQ_RST({5'd29, 20'd0}), .ICP_TABLE_RST(64'h0123456789ABCDEF),
               .LMS_OFF_RST(1'b1)) dut_int (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .sign(sign), .cfg_we(cfg_we),
      .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(rd_i), .band(band_i), .icp(icp_i),
      .p(p_i), .dtc(dtc_i), .hold(hold_i), .bias_en(bias_i), .lock(lock_i), .lol(lol_i),
      .band_fail(fail_i), .saff_trim(trim_i),
      .saff_sa(nets_i[10:6]), .saff_sax(nets_i[5]), .saff_sb(nets_i[4:0]), .dtc_r(rng_i)
  );
  rafin_core #(.PRESET_RST(1'b1), .BAND_RST(4'd5), .ICP_RST(4'd9), .LOCK_RST(8'd8),
               .LMS_DELAY_RST(12'd4)) dut_pre (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .sign(sign), .cfg_we(1'b0),
      .cfg_addr(4'd0), .cfg_wdata(32'd0), .cfg_rdata(rd_p), .band(band_p), .icp(icp_p),
      .p(p_p), .dtc(dtc_p), .hold(hold_p), .bias_en(bias_p), .lock(lock_p), .lol(lol_p),
      .band_fail(fail_p), .saff_trim(trim_p),
      .saff_sa(nets_p[10:6]), .saff_sax(nets_p[5]), .saff_sb(nets_p[4:0]), .dtc_r(rng_p)
  );
  rafin_core_cosim #(.BAND(5), .ICP(9), .LOCK_COUNT(8), .LMS_DELAY(4), .LMS_SHIFT(15), .LMS_SHIFT_FINE(4),
                     .LMS_GEAR(8192), .IIR_SHIFT(3)) wrap (
      .din({sign, rst_n, clk_ref, clk_div}), .dout(dout0), .dtrim(dtrim)
  );

  // clocks: the reference rises at k x 8 ns, the divider 0.5 ns before it
  always begin
    #4000;
    if (run_clocks) clk_ref = ~clk_ref;
  end
  initial begin
    #7500;
    forever begin
      if (run_clocks) clk_div = 1'b1;
      #2640;
      clk_div = 1'b0;
      #5360;
    end
  end
  int seed = 99;
  always @(posedge clk_ref) sign <= $urandom(seed) % 2;

  `define TB_CFG_PORT  // this bench drives the register port: tb_common.svh gives wr()
  `include "tb_common.svh"

  // number of output bits that are x or z
  function automatic int unknowns();
    logic [273:0] all;
    int n;
    all = {rd_a, band_a, icp_a, p_a, dtc_a, hold_a, bias_a, lock_a, lol_a, fail_a, trim_a, nets_a, rng_a,
           rd_i, band_i, icp_i, p_i, dtc_i, hold_i, bias_i, lock_i, lol_i, fail_i, trim_i, nets_i, rng_i,
           rd_p, band_p, icp_p, p_p, dtc_p, hold_p, bias_p, lock_p, lol_p, fail_p, trim_p, nets_p, rng_p, dout};
    n = 0;
    for (int i = 0; i < 258; i++) if (all[i] === 1'bx || all[i] === 1'bz) n++;
    return n;
  endfunction

  initial begin
    int n0, n1, n2, n3, bad, sum, t_lock;
    logic [31:0] v;
    #1;
    n0 = unknowns();
    check(n0 > 100, $sformatf("reset: %0d output bits are x before reset (the check sees x)", n0));
    rst_n = 1'b0;
    #10;
    n1 = unknowns();
    check(trim_a == 32 && trim_i == 32 && trim_p == 32 && nets_a === 11'h7FF && nets_i === 11'h7FF &&
          nets_p === 11'h7FF && dout[10:0] === 11'h7FF,
          $sformatf("trim: saff_trim in reset %0d %0d %0d (32), its nets %b %b %b, dout[10:0] %b (all 1)",
                    trim_a, trim_i, trim_p, nets_a, nets_i, nets_p, dout[10:0]));
    check(n1 == 0 && !bias_a && hold_a && bias_p && !hold_p && band_p == 5 && icp_p == 9,
          $sformatf("reset: %0d unknown bits in reset, clocks stopped; dut bias_en %0d hold %0d; dut_pre bias_en %0d hold %0d band %0d icp %0d",
                    n1, bias_a, hold_a, bias_p, hold_p, band_p, icp_p));
    run_clocks = 1'b1;
    repeat (20) @(posedge clk_ref);
    n2 = unknowns();
    check(n2 == 0, $sformatf("reset: %0d unknown bits in reset, clocks running", n2));

    // ---- preset: release, count reference cycles to lock --------------------
    @(negedge clk_ref);
    rst_n = 1'b1;
    t_lock = 0;
    bad = 0;
    for (int k = 1; k <= 60; k++) begin
      @(posedge clk_ref);
      #1;
      if (hold_p || !bias_p) bad++;
      if (lock_p && t_lock == 0) t_lock = k;
    end
    n3 = unknowns();
    check(n3 == 0, $sformatf("reset: %0d unknown bits after release", n3));
    check(t_lock > 0 && t_lock <= 20 && bad == 0,
          $sformatf("preset: lock %0d reference cycles after release (at most 20), hold/bias changed in %0d cycles",
                    t_lock, bad));
    check(dout[13] == lock_p && dout[23:20] == 4'd5 && dout[19:16] == 4'd9 && dout[15] == 1'b0 && dout[14] == 1'b1 &&
          dout[12:11] == 2'b00 && dout[35:32] == p_p && dout[31:24] == dtc_p && dout[10:0] == nets_p &&
          dout[39:36] == rng_p && rng_p == 4'd0,
          $sformatf("wrap: dout %b = p %0d dtc %0d band %0d icp %0d hold %0d bias_en %0d lock %0d lol %0d fail %0d trim nets %b",
                    dout, dout[35:32], dout[31:24], dout[23:20], dout[19:16], dout[15], dout[14], dout[13], dout[12],
                    dout[11], dout[10:0]));

    // ---- regs -----------------------------------------------------------------
    @(negedge clk_ref);
    cfg_addr = 4'h2;
    #1 v = rd_i;
    cfg_addr = 4'h3;
    #1;
    check(v == 32'h89ABCDEF && rd_i == 32'h01234567 && rd_a == 32'h55555555,
          $sformatf("regs: the pump table's reset values read %h_%h (dut_int), %h (dut, high half)", rd_i, v, rd_a));

    // ---- integer ----------------------------------------------------------------
    bad = 0;
    n0 = 0;
    repeat (300) begin
      @(posedge clk_div);
      if (p_i != 4'd13 || dtc_i != 8'd128) bad++;
      if (trim_i != 6'd32) n0++;
    end
    check(bad == 0, $sformatf("integer: p = 13 and dtc = C0 = 128 at every one of 300 edges (%0d wrong)", bad));
    check(n0 == 0, $sformatf("trim: the LMS off (dut_int): saff_trim off 32 on %0d of 300 edges", n0));

    // ---- trim through the register port (dut) -------------------------------------
    @(negedge clk_ref);
    cfg_addr = 4'hC;
    #1;
    check(rd_a == {10'd0, 6'd32, 1'b0, 3'd5, 1'b0, 3'd2, 2'b00, 6'd32},
          $sformatf("trim: TRIM reads %h at reset (preset 32, T 2^2 and 2^5, code 32)", rd_a));
    wr(4'hC, {17'd0, 3'd5, 1'b0, 3'd2, 1'b1, 1'b0, 6'd45});  // load preset 45
    repeat (12) @(posedge clk_ref);
    @(negedge clk_ref);
    cfg_addr = 4'hC;
    #1;
    check(trim_a == 45 && rd_a[21:16] == 45 && nets_a === {5'b11111, 1'b1, 5'b10010},
          $sformatf("trim: a load of 45: saff_trim %0d, its nets %b (11111 1 10010), TRIM[21:16] %0d",
                    trim_a, nets_a, rd_a[21:16]));
    wr(4'hC, {17'd0, 3'd5, 1'b0, 3'd2, 1'b0, 1'b1, 6'd45});  // load off, hold on
    bad = 0;
    repeat (100) begin
      @(posedge clk_div);
      if (trim_a != 6'd45) bad++;
    end
    check(bad == 0, $sformatf("trim: held at 45 for 100 edges (%0d off)", bad));

    // ---- frac -------------------------------------------------------------------
    sum = 0;
    repeat (1000) begin
      @(posedge clk_div);
      sum += 16 + p_a;
    end
    check(sum == 28700, $sformatf("frac: 1000 ratios add up to %0d (expected 28700)", sum));

    // ---- snap -------------------------------------------------------------------
    wr(4'h0, 32'h80 | 32'h24);  // snap, keeping int_mode and lms_off
    repeat (10) @(posedge clk_ref);
    @(negedge clk_ref);
    cfg_addr = 4'hA;
    #1 v = rd_i;
    cfg_addr = 4'hB;
    #1;
    check(v[12] && rd_i == 32'd8008499,
          $sformatf("snap: STATUS[12] = %0d, GAIN = %0d (the preset 8008499)", v[12], rd_i));

    // ---- a written FREQ reads back ----------------------------------------------
    wr(4'h1, {7'd0, 5'd29, 20'd262144});
    cfg_addr = 4'h1;
    #1;
    check(rd_a == {7'd0, 5'd29, 20'd262144},
          $sformatf("regs: FREQ written and read back %h", rd_a));

    finish_bench("tb_core");
  end
endmodule
