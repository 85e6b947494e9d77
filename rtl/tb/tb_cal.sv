// tb_cal: self-checking Icarus bench of the LMS's calibration channel for
// near-integer N: rafin_cal alone, and rafin_core with it (rtl/rafin_core.sv).
//
// The rule under test (rafin_cal's header): a channel is NEAR when int_mode
// = 0 and 0 < f < 2^14 or f > 2^20 - 2^14; it runs the accumulator at the
// calibration channel N_cal = M - 1/8 below the integer M nearest N (the
// word f_cal = 7 x 2^17 on both sides, the integer nint - 1 when f < 2^19,
// else nint) and the LMS for CAL_TICKS updates, then on one tick takes the
// word f and the integer nint and loads
//     K_t = clamp(K_c + ((K_c * D * 2260) >>> 36)),
//     D = 7 x 2^17 - f - (f < 2^19 ? 2^20 : 0),
// and stays in the tracking gear. The bench's own formula (kt_formula, in
// 64-bit integers) is the reference; every load prints a CALLOAD line
// (K_c, f, K_t) that tests/test_rtl.py checks again in Python.
//
// rafin_cal alone (dut_c, CAL_TICKS = 4), the clock stepped by hand:
//   seq      from the request with the LMS on: the entry tick, then
//            CAL_TICKS - 1 ticks with the word f_cal and no hold (CAL_TICKS
//            LMS updates in all), 24 ticks of hold (the product), the load on
//            the 24th, the word back to f and the tracking gear from the next
//            tick; done only after the switch and while the request stands
//   load     K_t against kt_formula for K_c at 32.0, 122.2, 159.3, 255.99
//            codes and others, f on both sides of the integer at the NEAR
//            band's edges (D < 0 on every NEAR channel), and words that are
//            not NEAR, which rafin_cal computes all the same: 524287 (the
//            most negative D, -655359), 524288 (the largest, +393216) and
//            786432 (+2^17); both clamps (GAIN_MAX from 255.99 codes and
//            D > 0, GAIN_MIN from 32.0 codes and D < 0) and a gain just
//            inside each, and 200 seeded random NEAR (K_c, f) pairs
//   word     f_cal = 917504 for every f (1, 16383, 524287, 524288, 1032193,
//            1048575); the integer nint - 1 (28 at nint 29, 16 at 17) for
//            f < 2^19, nint from 2^19 on
//   abort    the LMS off in CAL or in the product: back to idle, no load, the
//            word f; a new request rising in TRACK starts CAL again
// rafin_core (dut, preset mode, LMS delay 4, its reset gears: field 15 for
// 8192 updates, then step 4; CAL_TICKS 16384; the DTC's range held at its
// preset, RANGE_HOLD_RST 1), a coin for the sign:
//   near     STATUS[14] for f = 16383 (1), 16384 (0), 1032192 (0), 1032193
//            (1), 0 (0), 100 (1) and 100 in integer mode (0)
//   core     a NEAR channel from a restart (29 + 629 / 2^20, 75 kHz above
//            29; and 28 + 1048408 / 2^20, 20 kHz below): the states DTC,
//            CAL, SWITCH, RUN in that order; STATUS[13] (in_cal) in CAL;
//            the accumulator's word f_cal and its integer 28 on both sides
//            in CAL (nint - 1 above the integer), its carries 7 in 8 and
//            its ratio 16 + p summing to 800 x 28.875 over 800 ticks; the
//            word f and the integer nint on every other tick (before CAL
//            and from the switch on); the LMS in its acquisition gear at
//            the start; exactly 16384 LMS updates before the switch; the loaded gain
//            and the smoother kt_formula of the gain register just before;
//            the tracking gear from the load on;
//            SWITCH lasting close_cycles (128) reference cycles
//   centred  (both core runs above, and plain below) a monitor of the LMS:
//            on every tick the gain against the rule from the LMS's own
//            inputs: the preset on a load, held without en, the update with
//            the centred residue res - 2^19 in CAL (all 16383 of its
//            updates, the two rules differing on every one), the first
//            difference on the entry tick (1) and in TRACK; held on the 23
//            ticks of the product before its load; the LMS's centred input
//            equal to (CAL or MUL) on every tick. On the plain channels every
//            update takes the first difference and centred is never set.
//            Tried on copies of rafin_core.sv (2026-12-22, Icarus 13.0), each
//            failing both core runs: centred tied to 0; centred also in
//            TRACK (cal_word || cal_track: 182 and 183 ticks off); centred
//            cleared in the product (cal_word && !cal_hold: the flag's check)
//   lms_off  lms_off written in CAL: RUN at once, the controller idle, the
//            word f and the integer nint (29 + 629 / 2^20)
// Wrong variants, each tried on a copy of rafin_core.sv (2026-12-22, Icarus
// 13.0) and failing this bench: D without the 2^20 term (load: K_t off the
// formula in 40 of 100 pairs and 103 of the 200 random, the clamps' counts
// 6 and 22; core 29 + 629); nint not decremented (word; core 29 + 629: the
// integer 29 in CAL, the ratio's sum 23900 against 23100); the decrement on
// the wrong side (word; core on both sides: 23900 and 22300); the
// calibration's integer on every tick, not only with the word (core,
// lms_off, plain); the former word 2^17 below 2^19 (load, word, core). The
// same slip of the 2^20 term in kt_formula (a copy of this bench) fails the
// known values, load and core. A truncating shift (toward zero) in
// rafin_cal fails load (all 200 random pairs, every NEAR D being negative)
// and core on both sides (one LSB); in kt_formula, the known values
// (-34687 for -34688 at f = 629, -34477 for -34478 at f = 1048408).
//   plain    channels that are not NEAR (f = 16384, 1032192, 734003 (28.7),
//            262144 (29.25), 0, and 100 in integer mode), each 3000 ticks
//            from a restart: the sequencer never in CAL or SWITCH, the
//            controller idle, its outputs (word, hold, load, tracking gear)
//            0 on every tick, the accumulator's word and integer the
//            register's (the word 0 in integer mode), the LMS's load !s_lms and its preset GAIN_PRE
`timescale 1ps / 1ps

module tb_cal;
  // ---------------------------------------------------------------- rafin_cal alone
  logic        clk_div = 1'b1, rst_n;
  logic        req = 1'b0, lms_on = 1'b0;
  logic [19:0] frac = 20'd629;
  logic [23:0] gain = 24'd8008499;
  logic [4:0]  nint = 5'd29, nint_cal;
  logic [19:0] f_cal;
  logic [23:0] k_t;
  logic        cal_word, hold, load, track, done;

  rafin_cal #(.CAL_TICKS(4)) dut_c (
      .clk_div(clk_div), .rst_n(rst_n), .req(req), .lms_on(lms_on), .nint(nint), .frac(frac), .gain(gain), .defer(1'b0),
      .f_cal(f_cal), .nint_cal(nint_cal), .cal_word(cal_word), .hold(hold), .load(load), .k_t(k_t), .track(track), .done(done)
  );

  // ---------------------------------------------------------------- rafin_core
  logic        clk_ref = 1'b1, clk_dv = 1'b0, rst_c, sign = 1'b0;
  logic        cfg_we = 1'b0;
  logic [3:0]  cfg_addr = 4'hA;
  logic [31:0] cfg_wdata = 32'd0, rd;
  logic [3:0]  band, icp, p;
  logic [7:0]  dtc;
  logic        hold_o, bias_en, lock, lol, band_fail;
  logic [5:0]  saff_trim;
  logic [4:0]  saff_sa, saff_sb;
  logic        saff_sax;
  logic        run_core = 1'b0;

  // (the DTC's range held at its preset: this bench judges the calibration
  // channel alone, tick for tick; tb_range runs it with the range's pick)
  rafin_core #(.PRESET_RST(1'b1), .LMS_DELAY_RST(12'd4), .RANGE_HOLD_RST(1'b1)) dut (
      .clk_ref(clk_ref), .clk_div(clk_dv), .rst_n(rst_c), .sign(sign), .cfg_we(cfg_we),
      .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(rd), .band(band), .icp(icp), .p(p), .dtc(dtc),
      .hold(hold_o), .bias_en(bias_en), .lock(lock), .lol(lol), .band_fail(band_fail), .saff_trim(saff_trim),
      .saff_sa(saff_sa), .saff_sax(saff_sax), .saff_sb(saff_sb)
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
  int seed = 5;
  always @(posedge clk_ref) sign <= $urandom(seed) % 2;

  `define TB_CFG_PORT
  `include "tb_common.svh"

  // ---------------------------------------------------------------- the reference
  function automatic logic [23:0] kt_formula(input logic [23:0] k, input logic [19:0] f);
    longint d, prod, corr, kt;
    // (N_cal - N_t) x 2^20: N_cal = nint - 1 + 7/8 for f < 2^19, nint + 7/8 else
    d = 917504 - longint'(f) - ((f < 20'd524288) ? 1048576 : 0);
    prod = longint'(k) * d * 2260;
    corr = prod >>> 36;  // floor: prod is a signed longint
    kt = longint'(k) + corr;
    if (kt < 2097152) kt = 2097152;
    if (kt > 16777215) kt = 16777215;
    return kt[23:0];
  endfunction

  // ---------------------------------------------------------------- the LMS's regressor in the core
  // A monitor of rafin_core's LMS, tick by tick while mon_on: 40 ps before
  // each falling edge of the divider's clock it takes the LMS's inputs (res,
  // its res_prev, the sign, the shift, en, load, the preset) and the
  // controller's state, and after the edge compares the gain with the rule's:
  // the preset on a load, the gain held without en, else the update with the
  // centred residue x = res - 2^19 when the controller is in CAL and the
  // first difference d = res - res_prev on every other tick (the entry tick,
  // TRACK, and channels that are not NEAR). It counts the updates by kind and
  // state, the ticks whose two rules differ (so that the comparison decides),
  // and the ticks where the LMS's centred input is not (CAL or MUL).
  bit mon_on = 1'b0;
  int m_bad, m_cen_flag_bad, m_cal_upd, m_cal_differs, m_idle_upd, m_track_upd, m_track_differs, m_mul_held,
      m_other_upd, m_loads;

  function automatic logic [23:0] lms_rule(input logic [23:0] g, input longint r, input bit s, input int sh);
    longint e, dl, nx;
    e = s ? r : -r;
    dl = (sh == 0) ? e : ((e + (64'sd1 <<< (sh - 1))) >>> sh);
    nx = longint'(g) + dl;
    if (nx < 2097152) nx = 2097152;
    if (nx > 16777215) nx = 16777215;
    return nx[23:0];
  endfunction

  task automatic mon_clear();
    m_bad = 0;
    m_cen_flag_bad = 0;
    m_cal_upd = 0;
    m_cal_differs = 0;
    m_idle_upd = 0;
    m_track_upd = 0;
    m_track_differs = 0;
    m_mul_held = 0;
    m_other_upd = 0;
    m_loads = 0;
  endtask

  always @(posedge clk_dv) begin
    logic [23:0] g, want, nx_x, nx_d, pre;
    logic [1:0]  st;
    bit          e_en, e_ld, s;
    int          sh;
    longint      x, d;
    #2600;  // 40 ps before the falling edge (the clock is high 2640 ps)
    if (mon_on) begin
      st   = dut.u_cal.c;
      e_en = dut.u_lms.en;
      e_ld = dut.u_lms.load;
      s    = dut.u_lms.sign;
      sh   = dut.u_lms.shift;
      g    = dut.u_lms.gain;
      pre  = dut.u_lms.preset;
      x    = longint'(dut.u_lms.res) - 524288;
      d    = longint'(dut.u_lms.res) - longint'(dut.u_lms.res_prev);
      if (dut.u_lms.centred !== (st == 2'd1 || st == 2'd2) || dut.u_lms.centred !== dut.cal_word) m_cen_flag_bad++;
      nx_x = lms_rule(g, x, s, sh);
      nx_d = lms_rule(g, d, s, sh);
      // the counts from the first load on (the restart's LMS off), so that a
      // run's counts are its own; the comparison on every tick
      if (e_ld) begin
        want = pre;
        m_loads++;
      end else if (!e_en) begin
        want = g;
        if (st == 2'd2 && m_loads > 0) m_mul_held++;
      end else if (st == 2'd1) begin
        want = nx_x;
        if (m_loads > 0) m_cal_upd++;
        if (m_loads > 0 && nx_x != nx_d) m_cal_differs++;
      end else begin
        want = nx_d;
        if (m_loads == 0) ;
        else if (st == 2'd0) m_idle_upd++;
        else if (st == 2'd3) begin
          m_track_upd++;
          if (nx_x != nx_d) m_track_differs++;
        end else m_other_upd++;
      end
      @(negedge clk_dv);
      #1;
      if (dut.u_lms.gain !== want) m_bad++;
    end
  end

  // ---------------------------------------------------------------- rafin_cal's runs
  // one tick, with its outputs sampled just before it
  logic s_word, s_hold, s_load, s_track;
  logic [23:0] s_kt;
  task automatic tick_c();
    s_word = cal_word;
    s_hold = hold;
    s_load = load;
    s_track = track;
    s_kt = k_t;
    `TB_CYCLE
  endtask

  // a calibration from idle with (k, f); returns the counts of ticks in
  // each phase and the loaded value
  task automatic cal_c(input logic [23:0] k, input logic [19:0] f, output int n_cal, output int n_hold,
                       output int n_load, output int load_at, output logic [23:0] kt, output bit after_ok);
    lms_on = 1'b0;
    req = 1'b0;
    tick_c();
    tick_c();
    gain = k;
    frac = f;
    req = 1'b1;
    lms_on = 1'b1;
    n_cal = 0;
    n_hold = 0;
    n_load = 0;
    load_at = 0;
    kt = 'x;
    for (int t = 1; t <= 40 && !track; t++) begin
      tick_c();
      if (s_word && !s_hold) n_cal++;
      if (s_hold) n_hold++;
      if (s_load) begin
        n_load++;
        load_at = t;
        kt = s_kt;
      end
    end
    // the tick after the switch: the target word, the tracking gear, done
    after_ok = track && !cal_word && !hold && !load && done;
    $display("CALLOAD %0d %0d %0d", k, f, kt);
  endtask

  // ---------------------------------------------------------------- rafin_core's runs
  localparam logic [3:0] CTRL = 4'h0, FREQ = 4'h1, STATUS = 4'hA;

  task automatic restart_core(input logic [4:0] nint, input logic [19:0] f, input bit int_mode);
    wr(FREQ, {7'd0, nint, f});
    wr(CTRL, {26'd0, 3'b000, int_mode, 1'b1, 1'b1});  // preset mode (+ integer mode), restart
    cfg_addr = STATUS;
    repeat (2) @(posedge clk_ref);  // the restart taken: the sequencer left RUN
    #1;
  endtask

  initial begin
    int n_cal, n_hold, n_load, load_at, bad, n, lo_kt, hi_kt;
    logic [23:0] kt;
    bit after_ok;
    #1;
    rst_n = 1'b0;
    rst_c = 1'b0;
    #100 rst_n = 1'b1;
    #100;

    // ---- seq --------------------------------------------------------------------
    check(!cal_word && !hold && !load && !track && !done,
          "seq: out of reset the controller is idle (no word, hold, load, tracking gear or done)");
    cal_c(24'd8008499, 20'd629, n_cal, n_hold, n_load, load_at, kt, after_ok);
    check(n_cal == 3 && n_hold == 24 && n_load == 1 && load_at == 28 && after_ok,
          $sformatf("seq: entry tick + %0d ticks at f_cal (3), %0d held (24), %0d load at tick %0d (1 at 28), then target word, tracking gear, done: %0d",
                    n_cal, n_hold, n_load, load_at, after_ok));
    req = 1'b0;
    tick_c();
    tick_c();
    check(track && !done, $sformatf("seq: the request dropped: done %0d (0), the tracking gear kept %0d", done, track));

    // ---- load -------------------------------------------------------------------
    begin
      logic [23:0] ks[10];
      logic [19:0] fs[10];
      ks = '{24'd2097152, 24'd2106000, 24'd2200000, 24'd8008499, 24'd10439885, 24'd12345678, 24'd16700000,
             24'd16705000, 24'd16750000, 24'd16777215};
      fs = '{20'd1, 20'd629, 20'd16383, 20'd524287, 20'd524288, 20'd786432, 20'd1032193, 20'd1044172, 20'd1048408,
             20'd1048575};
      bad = 0;
      n = 0;
      lo_kt = 0;
      hi_kt = 0;
      foreach (ks[i]) foreach (fs[j]) begin
        cal_c(ks[i], fs[j], n_cal, n_hold, n_load, load_at, kt, after_ok);
        n++;
        if (kt !== kt_formula(ks[i], fs[j]) || n_load != 1 || !after_ok) begin
          bad++;
          $display("INFO load: K_c %0d f %0d: K_t %0d, formula %0d", ks[i], fs[j], kt, kt_formula(ks[i], fs[j]));
        end
        if (kt == 24'd2097152) lo_kt++;
        if (kt == 24'd16777215) hi_kt++;
      end
      check(bad == 0, $sformatf("load: K_t = kt_formula in %0d of %0d (K_c, f) pairs", n - bad, n));
      // the clamps: 32.0 codes with D < 0 (every f but 524288 and 786432) and
      // 2106000 (D < 0 takes it below 32.0 codes for |D| above 127740: f = 1,
      // 629, 16383, 524287, 1048408, 1048575), 14 in all; 255.99 codes and
      // 16750000 with D > 0 (f = 524288 and 786432), 16700000 and 16705000
      // with the largest D (524288 only), 6 in all
      check(kt_formula(24'd2097152, 20'd1048575) == 24'd2097152 && kt_formula(24'd16777215, 20'd786432) == 24'd16777215 &&
            kt_formula(24'd16700000, 20'd786432) < 24'd16777215 && kt_formula(24'd2200000, 20'd1048575) > 24'd2097152 &&
            lo_kt == 14 && hi_kt == 6,
            $sformatf("load: the clamps reached (%0d at GAIN_MIN, %0d at GAIN_MAX), gains just inside them not clamped",
                      lo_kt, hi_kt));
      // known values, worked by hand: 122.2 codes (8008499) at f = 629 (nint
      // 29, N_cal = 28.875: D = -(131072 + 629) = -131701): floor(8008499 x
      // -131701 x 2260 / 2^36) = -34688 LSB (-0.433 %; the exact N_cal / N_t
      // gives -34684.3); at f = 1048408 (nint 28, N_cal = 28.875: D = 917504
      // - 1048408 = -130904): -34478 (exact: -34475.3). kt_formula with a D
      // without the 2^20 term gives 8249983 at f = 629 and fails here (see
      // the header's wrong variants)
      check(kt_formula(24'd8008499, 20'd629) == 24'd7973811 && kt_formula(24'd8008499, 20'd1048408) == 24'd7974021,
            $sformatf("load: known values: %0d (7973811) and %0d (7974021)", kt_formula(24'd8008499, 20'd629),
                      kt_formula(24'd8008499, 20'd1048408)));
      bad = 0;
      for (int r = 0; r < 200; r++) begin
        logic [23:0] kr;
        logic [19:0] fr;
        kr = 24'd2097152 + 24'($urandom(seed) % (16777215 - 2097152 + 1));
        fr = ($urandom(seed) % 2) ? 20'd1 + 20'($urandom(seed) % 16383) : 20'd1032193 + 20'($urandom(seed) % 16383);
        cal_c(kr, fr, n_cal, n_hold, n_load, load_at, kt, after_ok);
        if (kt !== kt_formula(kr, fr) || n_load != 1) bad++;
      end
      check(bad == 0, $sformatf("load: 200 random NEAR pairs, %0d K_t off the formula", bad));
    end

    // ---- word -------------------------------------------------------------------
    begin
      bit ok;
      ok = 1'b1;
      nint = 5'd29;
      frac = 20'd1;       #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd28);
      frac = 20'd16383;   #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd28);
      frac = 20'd524287;  #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd28);
      frac = 20'd524288;  #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd29);
      frac = 20'd1032193; #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd29);
      frac = 20'd1048575; #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd29);
      nint = 5'd17;
      frac = 20'd1;       #1 ok &= (f_cal == 20'd917504 && nint_cal == 5'd16);
      nint = 5'd29;
      check(ok, "word: f_cal = 917504 (7/8) for every f; the integer nint - 1 (28 at 29, 16 at 17) below 2^19, nint from 2^19 on");
    end

    // ---- abort ------------------------------------------------------------------
    begin
      int loads;
      lms_on = 1'b0;
      req = 1'b0;
      tick_c();
      tick_c();
      frac = 20'd629;
      req = 1'b1;
      lms_on = 1'b1;
      loads = 0;
      repeat (2) begin
        tick_c();
        loads += s_load;
      end
      lms_on = 1'b0;  // in CAL
      tick_c();
      check(!cal_word && !hold && !track && loads == 0,
            $sformatf("abort: the LMS off in CAL: word %0d hold %0d track %0d (idle), %0d loads", cal_word, hold, track, loads));
      lms_on = 1'b1;
      repeat (10) begin
        tick_c();
        loads += s_load;
      end
      check(hold && cal_word, "abort: the request again: CAL, then the product's hold");
      lms_on = 1'b0;  // in the product
      tick_c();
      loads += s_load;
      repeat (30) begin
        tick_c();
        loads += s_load;
      end
      check(!cal_word && !hold && !track && !done && loads == 0,
            $sformatf("abort: the LMS off in the product: idle (word %0d hold %0d track %0d done %0d), %0d loads",
                      cal_word, hold, track, done, loads));
      cal_c(24'd8008499, 20'd629, n_cal, n_hold, n_load, load_at, kt, after_ok);
      req = 1'b0;
      tick_c();
      req = 1'b1;  // a new request rising in TRACK
      tick_c();
      check(cal_word && !track && !hold, $sformatf("abort: a request rising in TRACK starts CAL again (word %0d)", cal_word));
    end

    // ================================================================ rafin_core
    rst_c = 1'b0;
    run_core = 1'b1;
    repeat (10) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_c = 1'b1;
    repeat (10) @(posedge clk_ref);

    // ---- near -------------------------------------------------------------------
    begin
      int got[7];
      logic [19:0] fs[7];
      bit ims[7];
      fs  = '{20'd16383, 20'd16384, 20'd1032192, 20'd1032193, 20'd0, 20'd100, 20'd100};
      ims = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
      foreach (fs[i]) begin
        wr(FREQ, {7'd0, 5'd29, fs[i]});
        wr(CTRL, {26'd0, 3'b000, ims[i], 1'b1, 1'b0});  // no restart: STATUS[14] is combinational
        cfg_addr = STATUS;
        #1 got[i] = rd[14];
      end
      check(got[0] == 1 && got[1] == 0 && got[2] == 0 && got[3] == 1 && got[4] == 0 && got[5] == 1 && got[6] == 0,
            $sformatf("near: STATUS[14] for f = 16383 %0d (1), 16384 %0d (0), 1032192 %0d (0), 1032193 %0d (1), 0 %0d (0), 100 %0d (1), 100 in integer mode %0d (0)",
                      got[0], got[1], got[2], got[3], got[4], got[5], got[6]));
    end

    // ---- core: both sides ---------------------------------------------------------
    for (int side = 0; side < 2; side++) begin
      logic [4:0]  ni;
      logic [19:0] f, fc;
      int t, n_upd, carries, ratio_sum, n_carry_ticks, seen_cal, seen_sw, seen_run, order_ok, t_sw0, t_sw1, incal_seen;
      int words_bad, fine_bad, fine_at_start, t_lms;
      bit lms_was_off;
      logic [23:0] kc, kt_g, kt_s;
      bit loaded;
      ni = side ? 5'd28 : 5'd29;
      f  = side ? 20'd1048408 : 20'd629;
      fc = 20'd917504;  // N_cal = 28.875 on both sides: 28 + 7/8
      restart_core(ni, f, 1'b0);
      n_upd = 0;
      carries = 0;
      ratio_sum = 0;
      n_carry_ticks = 0;
      seen_cal = 0;
      seen_sw = 0;
      seen_run = 0;
      order_ok = 1;
      incal_seen = 0;
      words_bad = 0;
      fine_bad = 0;
      fine_at_start = -1;
      t_lms = -1;
      loaded = 0;
      lms_was_off = 0;
      t_sw0 = 0;
      t_sw1 = 0;
      mon_clear();
      mon_on = 1'b1;
      // sampled mid-cycle (the clk_div domain steady until the falling edge)
      for (t = 0; t < 20000 && !(loaded && seen_run > 50); t++) begin
        @(posedge clk_dv);
        #1;
        if (dut.s_lms[1] && t_lms < 0) t_lms = t;
        if (dut.st_state == 4'd9) begin
          if (seen_sw || seen_run) order_ok = 0;
          seen_cal++;
          if (rd[13]) incal_seen++;
        end
        if (dut.st_state == 4'd10) begin
          if (!seen_cal || seen_run) order_ok = 0;
          seen_sw++;
        end
        if (dut.st_state == 4'd7) begin
          if (!seen_sw) order_ok = 0;
          seen_run++;
        end
        if (!dut.s_lms[1]) lms_was_off = 1;  // the restart's LMS off: count its updates from here
        if (!loaded && lms_was_off && dut.u_lms.en) begin
          n_upd++;
          if (fine_at_start < 0) fine_at_start = dut.u_lms.in_fine;
        end
        // CAL and the product: the calibration's word and integer; every other
        // tick (before CAL, and from the switch on) the target's
        if (dut.cal_word ? (dut.u_accum.frac !== fc || dut.u_accum.nint !== 5'd28)
                         : (dut.u_accum.frac !== f || dut.u_accum.nint !== ni)) words_bad++;
        if (loaded && dut.cal_word) words_bad++;
        if (loaded && !dut.u_lms.in_fine) fine_bad++;
        if (dut.u_cal.c == 2'd1 && n_upd > 4000 && n_carry_ticks < 800) begin
          n_carry_ticks++;
          carries += dut.u_accum.carry;
          ratio_sum += 16 + dut.u_accum.p;
        end
        if (dut.u_cal.load) begin
          kc = dut.u_lms.gain;
          @(negedge clk_dv);
          #1;
          kt_g = dut.u_lms.gain;
          kt_s = dut.u_lms.smooth[30:7];
          loaded = 1;
          $display("CALLOAD %0d %0d %0d", kc, f, kt_g);
        end
      end
      check(order_ok && seen_cal > 0 && seen_sw > 0 && seen_run > 0 && incal_seen > 0,
            $sformatf("core %0d + %0d: the states CAL (%0d ticks, STATUS[13] on %0d), SWITCH (%0d), RUN (%0d) in order: %0d",
                      ni, f, seen_cal, incal_seen, seen_sw, seen_run, order_ok));
      check(carries == 700 && ratio_sum == 23100 && n_carry_ticks == 800 && words_bad == 0,
            $sformatf("core %0d + %0d: the word %0d and the integer 28 in CAL, %0d and %0d after: %0d carries in %0d ticks (700), the ratio's sum %0d (23100, 28.875 a tick), %0d ticks off the word or the integer",
                      ni, f, fc, f, ni, carries, n_carry_ticks, ratio_sum, words_bad));
      check(loaded && n_upd == 16384 && fine_at_start == 0,
            $sformatf("core %0d + %0d: %0d LMS updates before the switch (16384), the first in the acquisition gear (in_fine %0d)",
                      ni, f, n_upd, fine_at_start));
      check(loaded && kt_g == kt_formula(kc, f) && kt_s == kt_g,
            $sformatf("core %0d + %0d: K_c %0d -> gain %0d, smoother %0d (formula %0d)", ni, f, kc, kt_g, kt_s,
                      kt_formula(kc, f)));
      check(fine_bad == 0 && seen_run > 0 && rd[11] && !rd[13],
            $sformatf("core %0d + %0d: the tracking gear from the load on (%0d ticks not), STATUS[11] %0d, STATUS[13] %0d after",
                      ni, f, fine_bad, rd[11], rd[13]));
      @(negedge clk_dv);
      #2;
      mon_on = 1'b0;
      // the restart's own LMS-off ticks are loads too (the preset): 1 more than the switch's
      check(m_bad == 0 && m_cen_flag_bad == 0 && m_cal_upd == 16383 && m_cal_differs > 8000 && m_idle_upd == 1 &&
            m_mul_held == 23 && m_loads >= 2 && m_track_upd > 50 && m_track_differs > 10 && m_other_upd == 0,
            $sformatf("centred %0d + %0d: the LMS's gain against the rule on every tick (%0d off): the centred residue res - 2^19 on the %0d updates in CAL (16383; the two rules differ on %0d), the first difference on the entry tick (%0d, 1) and on the %0d in TRACK (differing on %0d); held on %0d ticks of the product (23), %0d loads; the centred input off (CAL or MUL) on %0d ticks",
                      ni, f, m_bad, m_cal_upd, m_cal_differs, m_idle_upd, m_track_upd, m_track_differs, m_mul_held,
                      m_loads, m_cen_flag_bad));
    end

    // SWITCH's length: a third NEAR run, counted in reference cycles
    begin
      int c_sw, t;
      restart_core(5'd29, 20'd629, 1'b0);
      c_sw = 0;
      for (t = 0; t < 20000 && dut.st_state != 4'd7 || t < 10; t++) begin
        @(posedge clk_ref);
        #1;
        if (dut.st_state == 4'd10) c_sw++;
      end
      check(c_sw == 128, $sformatf("core: SWITCH lasts %0d reference cycles (close_cycles 128)", c_sw));
    end

    // ---- lms_off ------------------------------------------------------------------
    begin
      int t;
      restart_core(5'd29, 20'd629, 1'b0);
      repeat (1000) @(posedge clk_ref);
      check(dut.st_state == 4'd9 && dut.cal_word, $sformatf("lms_off: in CAL after 1000 cycles (state %0d)", dut.st_state));
      wr(CTRL, {26'd0, 1'b1, 4'b0001, 1'b0});  // lms_off, preset mode
      cfg_addr = STATUS;
      repeat (10) @(posedge clk_ref);
      #1;
      check(dut.st_state == 4'd7 && dut.u_cal.c == 2'd0 && !dut.cal_word && dut.u_accum.frac == 20'd629 &&
            dut.u_accum.nint == 5'd29 && !rd[13],
            $sformatf("lms_off: in CAL: state %0d (RUN, 7), controller %0d (idle), word %0d (629), integer %0d (29)",
                      dut.st_state, dut.u_cal.c, dut.u_accum.frac, dut.u_accum.nint));
    end

    // ---- plain: not NEAR ----------------------------------------------------------
    begin
      logic [4:0]  nis[6];
      logic [19:0] fs[6];
      bit ims[6];
      int bad_state, bad_ctl, bad_word, bad_lms, ran;
      nis = '{5'd29, 5'd28, 5'd28, 5'd29, 5'd29, 5'd29};
      fs  = '{20'd16384, 20'd1032192, 20'd734003, 20'd262144, 20'd0, 20'd100};
      ims = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
      bad_state = 0;
      bad_ctl = 0;
      bad_word = 0;
      bad_lms = 0;
      ran = 0;
      mon_clear();
      mon_on = 1'b1;
      foreach (fs[i]) begin
        restart_core(nis[i], fs[i], ims[i]);
        repeat (3000) begin
          @(posedge clk_dv);
          #1;
          if (dut.st_state == 4'd9 || dut.st_state == 4'd10) bad_state++;
          if (dut.u_cal.c != 2'd0 || dut.cal_word || dut.cal_hold || dut.cal_load || dut.cal_track || dut.cal_done ||
              rd[13] || rd[14])
            bad_ctl++;
          if (dut.u_accum.frac !== (ims[i] ? 20'd0 : fs[i]) || dut.u_accum.nint !== nis[i]) bad_word++;
          if (dut.u_lms.load !== !dut.s_lms[1] || dut.u_lms.preset !== dut.gain_preset ||
              dut.u_lms.fine !== dut.s_fine[1] ||
              dut.u_lms.en !== (dut.s_lms[1] && !dut.s_frz[1] && !dut.int_d))
            bad_lms++;
          if (dut.st_state == 4'd7) ran++;
        end
      end
      check(bad_state == 0 && bad_ctl == 0 && bad_word == 0 && bad_lms == 0 && ran > 6 * 2900,
            $sformatf("plain: 6 channels not NEAR, 3000 ticks each: CAL or SWITCH on %0d ticks, the controller or STATUS[14:13] on %0d, the word or the integer off on %0d, the LMS's inputs off on %0d; RUN on %0d ticks",
                      bad_state, bad_ctl, bad_word, bad_lms, ran));
      @(negedge clk_dv);
      #2;
      mon_on = 1'b0;
      // the five with the LMS running (integer mode holds it): the first difference on every update
      check(m_bad == 0 && m_cen_flag_bad == 0 && m_cal_upd == 0 && m_mul_held == 0 && m_track_upd == 0 &&
            m_idle_upd > 5 * 2000,
            $sformatf("centred: plain: the LMS's gain against the first-difference rule on every tick (%0d off), %0d updates, none centred (%0d in CAL, %0d held in the product), the centred input set on %0d ticks",
                      m_bad, m_idle_upd, m_cal_upd, m_mul_held, m_cen_flag_bad));
    end

    finish_bench("tb_cal");
  end
endmodule
