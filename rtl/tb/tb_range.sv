// tb_range: self-checking Icarus bench of the DTC's range calibration:
// rafin_range alone, and rafin_core with it (rtl/rafin_core.sv).
//
// The rule under test (rafin_range's header): at the end of the LMS's
// acquisition gear, r' = argmin |K (10 + r') - 182 x 2^16 (10 + r)| (a tie
// to the smaller r'), K' = clamp(floor((K (10 + r') + floor((10 + r) / 2)) /
// (10 + r))), the LMS loads K', the range becomes r' on the load and the
// DTC's range output dtc_r one tick later.
//
// rafin_range alone (dut_r), the clock stepped by hand:
//   load     for each (K, r) of a list (the corners' gains at range 0, both
//            clamps of the pick, two exact ties, the gain's ends) and 300
//            random pairs: one trigger tick, then load 46 ticks after it
//            (busy on each of them, claim from the trigger tick), k_new
//            and the pick printed as RANGELOAD K r r' K' (tests/test_rtl.py
//            checks every line against rafin.range_cal), r = r' from the
//            load tick on, dtc_r one tick later, done set
//   once     a second trigger after the pick starts nothing
//   hold     with hold = 1 a trigger starts nothing (range, busy, done)
//   abort    lms_on = 0 in the middle of PICK and of DIV: back to IDLE at
//            once, r = the preset, done = 0, and no load
//   preset   with lms_on = 0 the range follows the preset, dtc_r a tick later
// rafin_core (preset mode, N = 28.7, LMS delay 4, gear_count 256, the
// smoother off), a coin for the sign:
//   core     dut (the range not held, preset 3): the pick's trigger is the
//            first update after the acquisition gear's 256 (the LMS's
//            update counter at 256, in_fine 1), the LMS holds (gain and
//            trim) for the 46 ticks, loads K' = the rule's of the gain it
//            held (RANGELOAD again), its gear counter restarts and its
//            acquisition gear lasts 256 / 8 = 32 updates, then the
//            tracking gear; dtc_r = r' from one tick after the load, and
//            the DTC's code of that tick is the first made from K';
//            RANGE[11:8] reads r' and STATUS[15] 1 after the crossing
//   code     the DTC's code of the load tick is still made from K (the
//            gain before the load), that of the next tick from K', the
//            tick on which dtc_r becomes r' (rafin_accum's code C0 +
//            floor((res - 2^19) K / 2^36) recomputed here)
//   held     dut_h (the same with RANGE_HOLD_RST 1): dtc_r 3 on every
//            edge, no pick, STATUS[15] 0; every output but the register
//            port's equals dut's on every edge up to dut's trigger, and
//            some differ after it (the pick acts)
//   near     dut_n (N = 29 + 629 / 2^20, a near-integer channel, CAL_TICKS
//            260, gear_count 240): the pick's 46 ticks straddle CAL's end,
//            so rafin_cal's product starts only after the range's load,
//            and the scaled gain it loads is the calibration's formula of
//            the gain after it (CALLOAD K_c f K_t; tests/test_rtl.py checks
//            it with cal_formula)
// Wrong variants, each tried on a copy of rafin_core.sv (2026-12-22, Icarus
// 13.0), each failing here: the tie to the larger r' (<= for <: load, the
// two ties), the division without its half (truncation: load, 135 of 311,
// and core), dtc_r on the load tick instead of a tick later (load, code),
// CAL ending without the defer (near: the product inside the pick), and
// the full gear_count again after the load (core: 199 updates in the
// acquisition gear).
`timescale 1ps / 1ps

module tb_range;
  // ---------------------------------------------------------------- rafin_range alone
  logic        clk_div = 1'b1, rst_n;
  logic        lms_on = 1'b0, hold = 1'b0, trig = 1'b0;
  logic [3:0]  preset = 4'd0;
  logic [23:0] gain = 24'd8008499;
  logic [3:0]  r, dtc_r;
  logic        busy, claim, load, done;
  logic [23:0] k_new;

  rafin_range dut_r (
      .clk_div(clk_div), .rst_n(rst_n), .lms_on(lms_on), .hold(hold), .preset(preset), .trig(trig),
      .gain(gain), .r(r), .dtc_r(dtc_r), .busy(busy), .claim(claim), .load(load), .k_new(k_new), .done(done)
  );

  // ---------------------------------------------------------------- rafin_core
  logic        clk_ref = 1'b1, clk_dv = 1'b0, rst_c, sign = 1'b0;
  logic        cfg_we = 1'b0;
  logic [3:0]  cfg_addr = 4'hA;
  logic [31:0] cfg_wdata = 32'd0;
  logic        run_core = 1'b0;
  // per instance: the outputs
  logic [31:0] rd[4];
  logic [3:0]  band[4], icp[4], p[4], rng[4];
  logic [7:0]  dtc[4];
  logic [3:0]  flags[4];
  logic        bias[4];
  logic [5:0]  trim[4];
  logic [10:0] nets[4];

  // dut: the range not held, preset 3; dut_h: held at 3 by its reset value;
  // dut_n: a near-integer channel (index 2 unused)
  rafin_core #(.PRESET_RST(1'b1), .LMS_DELAY_RST(12'd4), .GEAR_RST(16'd256), .IIR_RST(3'd0),
               .RANGE_RST(4'd3), .RANGE_HOLD_RST(1'b0)) dut (
      .clk_ref(clk_ref), .clk_div(clk_dv), .rst_n(rst_c), .sign(sign), .cfg_we(cfg_we),
      .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(rd[0]), .band(band[0]), .icp(icp[0]), .p(p[0]),
      .dtc(dtc[0]), .hold(flags[0][3]), .bias_en(bias[0]), .lock(flags[0][2]), .lol(flags[0][1]),
      .band_fail(flags[0][0]), .saff_trim(trim[0]), .saff_sa(nets[0][10:6]), .saff_sax(nets[0][5]),
      .saff_sb(nets[0][4:0]), .dtc_r(rng[0])
  );
  rafin_core #(.PRESET_RST(1'b1), .LMS_DELAY_RST(12'd4), .GEAR_RST(16'd256), .IIR_RST(3'd0),
               .RANGE_RST(4'd3), .RANGE_HOLD_RST(1'b1)) dut_h (
      .clk_ref(clk_ref), .clk_div(clk_dv), .rst_n(rst_c), .sign(sign), .cfg_we(1'b0),
      .cfg_addr(4'hD), .cfg_wdata(32'd0), .cfg_rdata(rd[1]), .band(band[1]), .icp(icp[1]), .p(p[1]),
      .dtc(dtc[1]), .hold(flags[1][3]), .bias_en(bias[1]), .lock(flags[1][2]), .lol(flags[1][1]),
      .band_fail(flags[1][0]), .saff_trim(trim[1]), .saff_sa(nets[1][10:6]), .saff_sax(nets[1][5]),
      .saff_sb(nets[1][4:0]), .dtc_r(rng[1])
  );
  rafin_core #(.PRESET_RST(1'b1), .LMS_DELAY_RST(12'd4), .GEAR_RST(16'd240), .IIR_RST(3'd0),
               .FREQ_RST({5'd29, 20'd629}), .CAL_TICKS(260), .RANGE_RST(4'd0), .RANGE_HOLD_RST(1'b0)) dut_n (
      .clk_ref(clk_ref), .clk_div(clk_dv), .rst_n(rst_c), .sign(sign), .cfg_we(1'b0),
      .cfg_addr(4'hA), .cfg_wdata(32'd0), .cfg_rdata(rd[3]), .band(band[3]), .icp(icp[3]), .p(p[3]),
      .dtc(dtc[3]), .hold(flags[3][3]), .bias_en(bias[3]), .lock(flags[3][2]), .lol(flags[3][1]),
      .band_fail(flags[3][0]), .saff_trim(trim[3]), .saff_sa(nets[3][10:6]), .saff_sax(nets[3][5]),
      .saff_sb(nets[3][4:0]), .dtc_r(rng[3])
  );

  // the core's clocks: the reference at 125 MHz, the divider's edge 0.5 ns before it
  always begin
    #4000;
    if (run_core) clk_ref = ~clk_ref;
  end
  initial begin
    #7500;
    forever begin
      if (run_core) clk_dv = 1'b1;
      #2640;
      clk_dv = 1'b0;
      #5360;
    end
  end
  int seed = 11;
  always @(posedge clk_ref) sign <= $urandom(seed) % 2;

  `define TB_CFG_PORT
  `include "tb_common.svh"

  // ---------------------------------------------------------------- the reference
  function automatic int pick_ref(input longint k, input int rn);
    longint want, e, best_e;
    int best;
    want = longint'(182) * 65536 * (10 + rn);
    best = 0;
    best_e = -1;
    for (int c = 0; c < 16; c++) begin
      e = k * (10 + c) - want;
      if (e < 0) e = -e;
      if (best_e < 0 || e < best_e) begin
        best = c;
        best_e = e;
      end
    end
    return best;
  endfunction
  function automatic logic [23:0] rescale_ref(input longint k, input int rn, input int rp);
    longint q;
    q = (k * (10 + rp) + (10 + rn) / 2) / (10 + rn);
    if (q < 2097152) q = 2097152;
    if (q > 16777215) q = 16777215;
    return q[23:0];
  endfunction

  // ---------------------------------------------------------------- rafin_range's runs
  // the range register set to rn: a tick with the LMS off at preset rn
  task automatic set_range(input int rn);
    lms_on = 1'b0;
    preset = 4'(rn);
    `TB_CYCLE
    lms_on = 1'b1;
  endtask

  int n_bad_load = 0, n_bad_time = 0, n_bad_seq = 0, n_loads = 0;
  task automatic one_load(input logic [23:0] k, input int rn);
    int ticks, rp;
    logic busy_all, claim0;
    set_range(rn);
    gain = k;
    trig = 1'b1;
    #1 claim0 = claim;
    `TB_CYCLE
    trig = 1'b0;
    ticks = 1;
    busy_all = 1'b1;
    while (!load && ticks < 100) begin
      busy_all &= busy;
      `TB_CYCLE
      ticks++;
    end
    rp = pick_ref(k, rn);
    $display("RANGELOAD %0d %0d %0d %0d", k, rn, dut_r.best, k_new);
    n_loads++;
    if (k_new != rescale_ref(k, rn, rp) || dut_r.best != 4'(rp)) n_bad_load++;
    // load on the 46th tick after the trigger's (the trigger tick is 1)
    if (ticks != 46 || !busy_all || !claim0 || r != 4'(rn)) n_bad_time++;
    `TB_CYCLE  // the load tick
    if (r != 4'(rp) || !done || busy || dtc_r != 4'(rn)) n_bad_seq++;
    `TB_CYCLE
    if (dtc_r != 4'(rp) || r != 4'(rp)) n_bad_seq++;
  endtask

  // ---------------------------------------------------------------- rafin_core's runs
  // a monitor of dut: the trigger tick, the LMS's counter, the hold, the load
  int t_tick = 0, t_trig = -1, t_load = -1, upd_at_trig = -1, n_held = 0, n_held_bad = 0;
  int gear_acq_after = 0, t_fine_after = -1;
  logic [23:0] k_trig, k_loaded;
  logic [3:0]  r_loaded;
  logic [5:0]  trim_at_trig;
  logic        code_ok = 1'b0, rng_seen = 1'b0;
  logic [23:0] gdtc_next;
  always @(negedge clk_dv) begin
    if (rst_c && run_core) begin
      t_tick++;
      // the state before this tick
      if (t_trig < 0 && dut.rng_trig) begin
        t_trig = t_tick;
        upd_at_trig = dut.u_lms.updates;
        trim_at_trig = dut.saff_trim;
      end
      if (dut.u_range.busy && dut.u_range.st != 2'd3) n_held++;
      if (dut.rng_load) begin
        t_load = t_tick;
        k_trig = dut.gain;
        r_loaded = dut.u_range.best;
        k_loaded = dut.gain_rng;
        $display("RANGELOAD %0d %0d %0d %0d", dut.gain, dut.u_range.r, dut.u_range.best, dut.gain_rng);
      end
      if (t_load > 0 && t_tick > t_load && t_fine_after < 0) begin
        if (dut.in_fine) t_fine_after = t_tick;
        else if (dut.lms_en) gear_acq_after++;
      end
    end
  end
  // the gain and the trim stand still while the range is busy
  logic [23:0] g_prev;
  logic [5:0]  tr_prev;
  logic        busy_prev = 1'b0;
  always @(negedge clk_dv) begin
    #10;
    if (busy_prev && (dut.gain != g_prev || dut.saff_trim != tr_prev)) n_held_bad++;
    busy_prev = dut.u_range.busy && dut.u_range.st != 2'd3;
    g_prev = dut.gain;
    tr_prev = dut.saff_trim;
  end

  // dut_h against dut: every output but the register port's, on every clock
  // edge, before dut's trigger and after it
  int n_diff = 0, n_cmp = 0, n_rng_h = 0, n_diff_after = 0;
  always @(clk_dv or clk_ref) begin
    #100;
    if (run_core && rst_c) begin
      if ({band[1], icp[1], p[1], dtc[1], flags[1], bias[1], trim[1], nets[1], rng[1]} !==
          {band[0], icp[0], p[0], dtc[0], flags[0], bias[0], trim[0], nets[0], rng[0]}) begin
        if (t_trig < 0) n_diff++;
        else n_diff_after++;
      end
      if (t_trig < 0) n_cmp++;
      if (rng[1] !== 4'd3) n_rng_h++;
    end
  end

  // the DTC's code on the load tick and the next
  function automatic logic [7:0] code_of(input logic [19:0] res, input logic [23:0] k);
    longint prod;
    prod = (longint'(res) - 524288) * longint'(k);
    return 8'(128 + (prod >>> 36));
  endfunction
  int n_code_ok = 0;
  always @(negedge clk_dv) begin
    #10;
    if (t_load > 0 && t_tick == t_load && dtc[0] == code_of(dut.u_accum.res, k_trig) && rng[0] == 4'd3) n_code_ok++;
    if (t_load > 0 && t_tick == t_load + 1 && dtc[0] == code_of(dut.u_accum.res, k_loaded) && rng[0] == r_loaded
        && code_of(dut.u_accum.res, k_loaded) != code_of(dut.u_accum.res, k_trig)) n_code_ok++;
  end

  // dut_n: the calibration's product and the range's load
  int n_t_load = -1, n_t_mul = -1, n_t_calend = -1;
  logic [23:0] n_kc;
  always @(negedge clk_dv) begin
    if (rst_c && run_core) begin
      if (dut_n.rng_load) n_t_load = t_tick;
      if (dut_n.u_cal.c == 2'd1 && dut_n.u_cal.cnt >= 16'd259 && n_t_calend < 0) n_t_calend = t_tick;
      if (dut_n.u_cal.c == 2'd2 && n_t_mul < 0) begin
        n_t_mul = t_tick;
        n_kc = dut_n.gain;
      end
      if (dut_n.cal_load) $display("CALLOAD %0d %0d %0d", dut_n.gain, 629, dut_n.gain_cal);
    end
  end

  initial begin
    logic [23:0] k;
    int rn;
    // ================================================================ rafin_range
    rst_n = 1'b0;
    #100;
    check(r == 0 && dtc_r == 0 && !busy && !claim && !load && !done, "reset: rafin_range in reset");
    rst_n = 1'b1;
    #100;
    // the list: tt, ss and ff at range 0 (122.3, 83.0, 187.1 codes), the pick's
    // clamps (40 codes at 0 -> 15; 250 at 0 -> 0), the gain's ends, on target
    // at range 7, and two exact ties in integers (K (10 + a) and K (11 + a)
    // equally far from 182 x 2^16 x 12 at range 2: K = 2 x 182 x 2^16 x 12 /
    // (21 + 2 a), whole for a = 0, 13631488, and a = 9, 7340032: the smaller
    // r' wins, 0 and 9)
    one_load(24'd13631488, 2);
    one_load(24'd7340032, 2);
    one_load(24'd8015053, 0);
    one_load(24'd5439488, 0);
    one_load(24'd12261990, 0);
    one_load(24'd2621440, 0);
    one_load(24'd16384000, 0);
    one_load(24'd2097152, 15);
    one_load(24'd16777215, 15);
    one_load(24'd16777215, 0);
    one_load(24'd11927552, 7);
    for (int i = 0; i < 300; i++) begin
      k = 24'(2097152 + $urandom(seed) % (16777215 - 2097152 + 1));
      rn = $urandom(seed) % 16;
      one_load(k, rn);
    end
    check(n_bad_load == 0, $sformatf("load: %0d loads, %0d with a pick or K' off the rule", n_loads, n_bad_load));
    check(n_bad_time == 0, $sformatf("load: the load 46 ticks after the trigger, busy all along, claim on the trigger tick (%0d off)", n_bad_time));
    check(n_bad_seq == 0, $sformatf("load: r = r' from the load, dtc_r a tick later, done (%0d off)", n_bad_seq));

    // once: a second trigger after the pick
    trig = 1'b1;
    #1;
    check(!claim, "once: no claim on a trigger after the pick");
    `TB_CYCLE
    trig = 1'b0;
    check(!busy && done, "once: a second trigger starts nothing");

    // hold
    set_range(5);
    hold = 1'b1;
    trig = 1'b1;
    #1;
    check(!claim, "hold: no claim with hold");
    repeat (60) `TB_CYCLE
    trig = 1'b0;
    check(!busy && !done && r == 5 && dtc_r == 5 && !load, $sformatf("hold: range %0d, busy %0d, done %0d", r, busy, done));
    hold = 1'b0;

    // abort in PICK and in DIV
    for (int at = 5; at <= 30; at += 25) begin
      set_range(2);
      gain = 24'd5439488;
      trig = 1'b1;
      `TB_CYCLE
      trig = 1'b0;
      repeat (at) `TB_CYCLE
      check(busy && dut_r.st == ((at < 16) ? 2'd1 : 2'd2), $sformatf("abort: busy in %0d before the abort", dut_r.st));
      preset = 4'd9;
      lms_on = 1'b0;
      #1;
      check(!load, "abort: no load with the LMS off");
      `TB_CYCLE
      check(!busy && !done && r == 9 && !load, $sformatf("abort after %0d ticks: busy %0d done %0d range %0d (9)", at, busy, done, r));
      `TB_CYCLE
      check(dtc_r == 9, $sformatf("preset: dtc_r follows the preset a tick later (%0d)", dtc_r));
      lms_on = 1'b1;
    end

    // ================================================================ rafin_core
    rst_c = 1'b0;
    #20000;
    rst_c = 1'b1;
    run_core = 1'b1;
    repeat (40) @(posedge clk_ref);
    check(rng[0] == 3 && rng[1] == 3, $sformatf("core: the range at its preset 3 before the pick (%0d %0d)", rng[0], rng[1]));
    wait (t_load > 0);
    repeat (200) @(posedge clk_dv);
    check(upd_at_trig == 256 && t_load == t_trig + 46 && n_held == 45 && n_held_bad == 0,
          $sformatf("core: the trigger at the LMS's update 256 (%0d), the load 46 ticks later (%0d), the LMS and the trim held on the %0d ticks between (45), moving on %0d",
                    upd_at_trig, t_load - t_trig, n_held, n_held_bad));
    check(r_loaded == 4'(pick_ref(k_trig, 3)) && k_loaded == rescale_ref(k_trig, 3, pick_ref(k_trig, 3)) &&
          dut.u_range.r == r_loaded && rng[0] == r_loaded,
          $sformatf("core: K %0d at range 3 -> r' %0d, K' %0d (the rule's %0d, %0d); dtc_r %0d",
                    k_trig, r_loaded, k_loaded, pick_ref(k_trig, 3), rescale_ref(k_trig, 3, pick_ref(k_trig, 3)), rng[0]));
    check(gear_acq_after == 32 && t_fine_after > 0,
          $sformatf("core: after the load, %0d updates in the acquisition gear (256 / 8 = 32), then the tracking gear", gear_acq_after));
    cfg_addr = 4'hD;
    #1;
    check(rd[0][11:8] == r_loaded && rd[0][4] == 1'b0 && rd[0][3:0] == 4'd3,
          $sformatf("core: RANGE reads %h (the range now %0d, hold 0, preset 3)", rd[0], r_loaded));
    cfg_addr = 4'hA;
    #1;
    check(rd[0][15] == 1'b1, $sformatf("core: STATUS[15] (range_done) %0d after the pick", rd[0][15]));
    check(rd[1][15] == 1'b0 && rng[1] == 3 && !dut_h.rng_done && n_rng_h == 0,
          $sformatf("held: dut_h's range 3 on every edge (%0d off), no pick (STATUS[15] %0d)", n_rng_h, rd[1][15]));
    check(n_diff == 0 && n_cmp > 1000 && n_diff_after > 0,
          $sformatf("held: the held core's outputs as dut's on the %0d edges before dut's trigger (%0d differ), %0d edges differing after it",
                    n_cmp, n_diff, n_diff_after));
    check(n_code_ok == 2, $sformatf("code: the load tick's code from K, the next one's from K' with the new range (%0d of 2)", n_code_ok));
    wait (n_t_mul > 0);
    repeat (50) @(posedge clk_dv);
    check(n_t_load > 0 && n_t_calend > 0 && n_t_calend < n_t_load && n_t_mul == n_t_load + 2,
          $sformatf("near: CAL's count ends at tick %0d inside the range's pick, the range loads at %0d, the product's first step at %0d (after one update at K')",
                    n_t_calend, n_t_load, n_t_mul));
    check(dut_n.u_cal.c == 2'd3 && dut_n.gain == dut_n.u_lms.gain && rng[3] == dut_n.u_range.r,
          $sformatf("near: TRACK after the product, range %0d", rng[3]));

    finish_bench("tb_range");
  end
endmodule
