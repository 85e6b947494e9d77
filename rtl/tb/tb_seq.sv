// tb_seq: self-checking Icarus bench of rafin_seq.
//
// The bench stands in for the VCO and the divider: with hold = 1 the VCO of
// band b runs at F0 + b * STEP (STEP = 33 MHz, about the band step at tt),
// and clk_div is that frequency over N = 28.7, an ideal clock; dcnt counts
// its falling edges. The reference is 125 MHz, so the target is 3.5875 GHz.
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    no x or z in reset; IDLE: bias_en = 0, hold = 1, band 8
//   search   for every band b = 0..15, F0 set so that the target lies half
//            a step above band b: the search ends on band b, with no
//            band_fail; the pump code follows the table's entry of the band
//   timing   from release: hold falls after 1 + 64 + 4 x (8 + 256) = 1121
//            reference cycles (band 7), 1385 with the edge-band check (band
//            0); DTC on 128 cycles later, LMS on 32 after that
//   edge     the target 1 step below band 0 (within tol = 4 counts): band 0,
//            no failure; 3 steps below band 0 or 3 steps above band 15:
//            band_fail = 1, the sequence rests in FAIL with hold = 1 and the
//            LMS and DTC off
//   preset   PRESET_RST = 1: in reset bias_en = 1, hold = 0 and the preset
//            band and pump code; DTC on at the first cycle after release and
//            LMS on lms_delay cycles later, with no band search
//   restart  a restart in mid-search goes back to IDLE (bias off, hold 1) and
//            searches again to the same band
//   cal      a near-integer channel (cal_near = 1, dut_c, preset mode, lms_delay
//            10, close_cycles 128): after DTC the state CAL (9) with cal_req,
//            dtc_en and lms_on 1 and lock_en and running 0 until cal_done (the
//            bench raises it after 500 cycles), then SWITCH (10) for 128
//            cycles with the LMS on and lock_en 0, then RUN (lock_en 1); a
//            second run with lms_off
//            written in CAL goes to RUN at the next cycle; the instances with
//            cal_near = 0 never raise cal_req
`timescale 1ps / 1ps

module tb_seq;
  localparam real FREF = 125.0e6;
  localparam real NDIV = 28.7;
  localparam real STEP = 33.0e6;
  localparam real TARGET = NDIV * FREF;

  logic        clk_ref = 1'b0, clk_div = 1'b0, rst_n;
  logic        restart = 1'b0;
  logic [11:0] dcnt = 12'd0;
  logic [63:0] table_v = 64'h0123456789ABCDEF;  // band b's code is 15 - b
  real         f0 = 3.3e9;

  logic [3:0]  band, icp, state, band_p, icp_p, state_p;
  logic        hold, bias_en, dtc_en, lms_on, lock_en, running, band_fail;
  logic        hold_p, bias_en_p, dtc_en_p, lms_on_p, lock_en_p, running_p, band_fail_p;
  logic [11:0] count, count_p;
  logic [3:0]  band_c, icp_c, state_c;
  logic        hold_c, bias_en_c, dtc_en_c, lms_on_c, lock_en_c, running_c, band_fail_c, cal_req_c, cal_req_n,
               cal_req_p;
  logic        cal_done = 1'b0, lms_off_c = 1'b0;
  logic [11:0] count_c;

  rafin_seq dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .restart(restart), .preset_mode(1'b0), .lms_off(1'b0),
      .band_preset(4'd5), .icp_preset(4'd9), .icp_table(table_v), .bias_cycles(8'd64),
      .settle_cycles(8'd8), .win_log2(4'd8), .tol(8'd4), .close_cycles(12'd128), .lms_delay(12'd32),
      .dcnt(dcnt), .cal_near(1'b0), .cal_done(1'b0), .band(band), .icp(icp), .hold(hold), .bias_en(bias_en),
      .dtc_en(dtc_en), .lms_on(lms_on), .lock_en(lock_en), .running(running), .cal_req(cal_req_n),
      .band_fail(band_fail), .state(state), .count(count)
  );
  rafin_seq #(.PRESET_RST(1'b1), .BAND_RST(4'd5)) dut_p (
      .clk_ref(clk_ref), .rst_n(rst_n), .restart(1'b0), .preset_mode(1'b1), .lms_off(1'b0),
      .band_preset(4'd5), .icp_preset(4'd9), .icp_table(table_v), .bias_cycles(8'd64),
      .settle_cycles(8'd8), .win_log2(4'd8), .tol(8'd4), .close_cycles(12'd128), .lms_delay(12'd10),
      .dcnt(dcnt), .cal_near(1'b0), .cal_done(1'b1), .band(band_p), .icp(icp_p), .hold(hold_p),
      .bias_en(bias_en_p), .dtc_en(dtc_en_p), .lms_on(lms_on_p), .lock_en(lock_en_p), .running(running_p),
      .cal_req(cal_req_p), .band_fail(band_fail_p), .state(state_p), .count(count_p)
  );
  rafin_seq #(.PRESET_RST(1'b1), .BAND_RST(4'd5)) dut_c (
      .clk_ref(clk_ref), .rst_n(rst_n), .restart(1'b0), .preset_mode(1'b1), .lms_off(lms_off_c),
      .band_preset(4'd5), .icp_preset(4'd9), .icp_table(table_v), .bias_cycles(8'd64),
      .settle_cycles(8'd8), .win_log2(4'd8), .tol(8'd4), .close_cycles(12'd128), .lms_delay(12'd10),
      .dcnt(dcnt), .cal_near(1'b1), .cal_done(cal_done), .band(band_c), .icp(icp_c), .hold(hold_c),
      .bias_en(bias_en_c), .dtc_en(dtc_en_c), .lms_on(lms_on_c), .lock_en(lock_en_c), .running(running_c),
      .cal_req(cal_req_c), .band_fail(band_fail_c), .state(state_c), .count(count_c)
  );
  int n_req_other = 0;
  always @(posedge clk_ref) if (cal_req_n || cal_req_p) n_req_other++;

  always #4000 clk_ref = ~clk_ref;

  // the divider: an ideal clock at (F0 + band STEP) / N, edge times kept in real
  // arithmetic so that the rounding to 1 ps does not accumulate
  real t_next = 0.0;
  initial begin
    forever begin
      real period_ps;
      period_ps = 1.0e12 * NDIV / (f0 + real'(band) * STEP);
      t_next = t_next + 0.5 * period_ps;
      #(t_next - $realtime);
      clk_div = ~clk_div;
      if (!clk_div) dcnt = dcnt + 12'd1;
    end
  end

  `include "tb_common.svh"

  function automatic bit known();
    return (^{band, icp, hold, bias_en, dtc_en, lms_on, lock_en, running, band_fail, state, count,
              band_p, icp_p, hold_p, bias_en_p, dtc_en_p, lms_on_p, lock_en_p, running_p, band_fail_p,
              state_p, count_p}) !== 1'bx;
  endfunction

  // Runs the sequence from a reset with the target half a step (frac_steps)
  // above band `want`'s frequency; returns the cycles to hold = 0 (or to FAIL).
  int t_hold, t_dtc, t_lms;
  task automatic run(input real offset_steps, output int cycles);
    f0 = TARGET - offset_steps * STEP;
    rst_n = 1'b0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles = 0;
    t_dtc = 0;
    t_lms = 0;
    while (hold && state != 4'd4 && cycles < 3000) begin
      @(posedge clk_ref);
      #1;
      cycles++;
    end
    t_hold = cycles;
    while (!lms_on && state != 4'd4 && cycles < 3000) begin
      @(posedge clk_ref);
      #1;
      cycles++;
      if (dtc_en && t_dtc == 0) t_dtc = cycles;
      if (lms_on) t_lms = cycles;
    end
  endtask

  initial begin
    int cyc, bad, bad_icp;
    #1;
    check(!known(), "reset: the x check sees x before reset is asserted");
    rst_n = 1'b0;
    #10;
    check(known() && !bias_en && hold && band == 8 && state == 0 && !band_fail,
          $sformatf("reset: known; bias_en %0d hold %0d band %0d state %0d", bias_en, hold, band, state));

    // ---- preset (dut_p), from this reset --------------------------------------
    check(bias_en_p && !hold_p && band_p == 5 && icp_p == 9 && !dtc_en_p && !lms_on_p,
          $sformatf("preset: in reset bias_en %0d hold %0d band %0d icp %0d dtc_en %0d", bias_en_p, hold_p,
                    band_p, icp_p, dtc_en_p));
    begin
      int cd, cl;
      cd = 0;
      cl = 0;
      @(negedge clk_ref);
      rst_n = 1'b1;
      for (int k = 1; k <= 40; k++) begin
        @(posedge clk_ref);
        #1;
        if (dtc_en_p && cd == 0) cd = k;
        if (lms_on_p && cl == 0) cl = k;
      end
      check(cd == 1 && cl == 11 && !hold_p && bias_en_p && band_p == 5,
            $sformatf("preset: DTC on at cycle %0d (expected 1), LMS on at %0d (expected 11), hold %0d",
                      cd, cl, hold_p));
    end

    // ---- search -----------------------------------------------------------------
    bad = 0;
    bad_icp = 0;
    for (int b = 0; b < 16; b++) begin
      run(real'(b) + 0.5, cyc);
      if (band != b || band_fail || hold) begin
        bad++;
        $display("INFO search: target above band %0d ended on band %0d (fail %0d, hold %0d, count %0d)", b,
                 band, band_fail, hold, count);
      end
      if (icp != 4'(15 - b)) bad_icp++;
      if (b == 7) check(t_hold == 1121 && t_dtc == 1121 + 128 && t_lms == 1121 + 128 + 32,
                        $sformatf("timing: band 7: hold falls at cycle %0d (1121), DTC on %0d (1249), LMS on %0d (1281)",
                                  t_hold, t_dtc, t_lms));
      if (b == 0) check(t_hold == 1385,
                        $sformatf("timing: band 0 with the edge check: hold falls at cycle %0d (1385)", t_hold));
    end
    check(bad == 0, $sformatf("search: %0d of 16 targets ended on the wrong band", bad));
    check(bad_icp == 0, $sformatf("search: the pump code was not the table's in %0d cases", bad_icp));

    // ---- edge -------------------------------------------------------------------
    run(-1.0, cyc);
    check(band == 0 && !band_fail && !hold,
          $sformatf("edge: 1 step below band 0 (count %0d of 256): band %0d, band_fail %0d", count, band, band_fail));
    run(-3.0, cyc);
    repeat (50) @(posedge clk_ref);
    #1;
    check(band == 0 && band_fail && hold && state == 4 && !dtc_en && !lms_on,
          $sformatf("edge: 3 steps below band 0 (count %0d): band %0d, band_fail %0d, hold %0d, state %0d", count,
                    band, band_fail, hold, state));
    run(18.0, cyc);
    repeat (50) @(posedge clk_ref);
    #1;
    check(band == 15 && band_fail && hold && state == 4 && !dtc_en && !lms_on,
          $sformatf("edge: 3 steps above band 15 (count %0d): band %0d, band_fail %0d, hold %0d", count, band,
                    band_fail, hold));

    // ---- restart ----------------------------------------------------------------
    f0 = TARGET - 6.5 * STEP;
    rst_n = 1'b0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (400) @(posedge clk_ref);
    @(negedge clk_ref);
    restart = 1'b1;
    @(negedge clk_ref);
    restart = 1'b0;
    check(state == 0 && !bias_en && hold && !band_fail,
          $sformatf("restart: back in IDLE (state %0d, bias_en %0d, hold %0d)", state, bias_en, hold));
    cyc = 0;
    while (hold && cyc < 3000) begin
      @(posedge clk_ref);
      #1;
      cyc++;
    end
    check(band == 6 && cyc == 1121, $sformatf("restart: searched again to band %0d in %0d cycles", band, cyc));

    // ---- cal (dut_c) ------------------------------------------------------------
    begin
      int c_dtc, c_cal, c_sw, c_run, bad_cal, bad_sw;
      rst_n = 1'b0;
      cal_done = 1'b0;
      @(negedge clk_ref);
      rst_n = 1'b1;
      c_dtc = 0;
      c_cal = 0;
      c_sw = 0;
      c_run = 0;
      bad_cal = 0;
      bad_sw = 0;
      for (int k = 1; k <= 1000; k++) begin
        @(posedge clk_ref);
        #1;
        if (k == 500) cal_done = 1'b1;
        if (state_c == 4'd6) c_dtc++;
        if (state_c == 4'd9) begin
          c_cal++;
          if (!cal_req_c || !dtc_en_c || !lms_on_c || lock_en_c || running_c || hold_c) bad_cal++;
        end
        if (state_c == 4'd10) begin
          c_sw++;
          if (cal_req_c || !dtc_en_c || !lms_on_c || lock_en_c || running_c) bad_sw++;
        end
        if (state_c == 4'd7) begin
          c_run++;
          if (cal_req_c || !running_c || !lms_on_c || !lock_en_c) bad_sw++;
        end
      end
      check(c_dtc == 10 && c_cal == 490 && bad_cal == 0 && c_sw == 128 && bad_sw == 0 && c_run == 1000 - 10 - 490 - 128,
            $sformatf("cal: DTC %0d cycles (10), CAL %0d (490, until cal_done), SWITCH %0d (128), RUN %0d (372); outputs off in %0d + %0d cycles",
                      c_dtc, c_cal, c_sw, c_run, bad_cal, bad_sw));
      rst_n = 1'b0;
      cal_done = 1'b0;
      @(negedge clk_ref);
      rst_n = 1'b1;
      repeat (100) @(posedge clk_ref);
      #1;
      c_cal = state_c;
      lms_off_c = 1'b1;
      @(posedge clk_ref);
      #1;
      check(c_cal == 9 && state_c == 4'd7 && !lms_on_c && !cal_req_c,
            $sformatf("cal: lms_off in CAL (state %0d): state %0d (RUN) at the next cycle, lms_on %0d", c_cal, state_c,
                      lms_on_c));
      lms_off_c = 1'b0;
      check(n_req_other == 0, $sformatf("cal: the instances with cal_near = 0 raised cal_req on %0d cycles", n_req_other));
    end

    finish_bench("tb_seq");
  end
endmodule
