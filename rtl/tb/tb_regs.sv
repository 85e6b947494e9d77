// tb_regs: self-checking Icarus bench of rafin_regs.
//
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    no x or z on any output in reset; every field reads its reset
//            parameter (given non-default values here, so a field wired to
//            the wrong parameter shows), through cfg_rdata and the outputs
//   write    each writable register takes a pattern and reads it back; each
//            field's output carries its bits (the pump table band by band)
//   pulse    CTRL's restart, lol_clear and snap bits give one-cycle pulses
//            and read 0; the other CTRL bits stay
//   trim     TRIM's reset (non-default parameters), write and read back,
//            its fields' outputs, and the trim code's status field
//   range    RANGE's reset (non-default parameters), write and read back,
//            its fields' outputs, and the range code's status field
//   status   STATUS and GAIN read the status inputs in their fields (in_cal
//            in [13], near in [14], range_done in [15], each alone); an
//            address outside the map reads 0; a write with cfg_we = 0 does
//            nothing
`timescale 1ps / 1ps

module tb_regs;
  logic        clk_ref = 1'b0, rst_n, cfg_we = 1'b0;
  logic [3:0]  cfg_addr = 4'd0;
  logic [31:0] cfg_wdata = 32'd0, cfg_rdata;
  logic        restart, preset_mode, int_mode, lms_fine, lms_freeze, lms_off, lol_clear, snap;
  logic [4:0]  nint;
  logic [19:0] frac;
  logic [63:0] icp_table;
  logic [3:0]  step, step_fine, band_preset, icp_preset, win_log2;
  logic [2:0]  iir_shift;
  logic [15:0] gear_count;
  logic [23:0] gain_preset;
  logic [7:0]  bias_cycles, settle_cycles, tol, lock_count, lol_count;
  logic [11:0] close_cycles, lms_delay;
  logic [3:0]  st_state = 4'd7, st_band = 4'd11;
  logic        st_lock = 1'b1, st_lol = 1'b0, st_band_fail = 1'b1, st_fine = 1'b1, st_snap_valid = 1'b0;
  logic        st_cal = 1'b1, st_near = 1'b0;
  logic [11:0] st_count = 12'd257;
  logic [23:0] st_gain = 24'hABCDEF;
  logic [5:0]  trim_preset, st_trim = 6'd45;
  logic        trim_hold, trim_load;
  logic [2:0]  trim_shift, trim_shift_fine;
  logic [3:0]  range_preset, st_range = 4'd6;
  logic        range_hold, st_rdone = 1'b0;

  localparam logic [63:0] TABLE = 64'hFEDCBA9876543210;

  rafin_regs #(
      .FREQ_RST({5'd29, 20'd262144}), .ICP_TABLE_RST(TABLE), .STEP_RST(4'd3), .STEP_FINE_RST(4'd9),
      .IIR_RST(3'd5), .GEAR_RST(16'd1234), .GAIN_RST(24'd8000000), .BAND_RST(4'd5), .ICP_RST(4'd10),
      .PRESET_RST(1'b1), .INT_RST(1'b1), .LMS_OFF_RST(1'b1), .BIAS_RST(8'd33), .SETTLE_RST(8'd7),
      .WIN_RST(4'd9), .TOL_RST(8'd6), .CLOSE_RST(12'd300), .LMS_DELAY_RST(12'd45),
      .LOCK_RST(8'd20), .LOL_RST(8'd3), .TRIM_PRE_RST(6'd29), .TRIM_SHIFT_RST(3'd3),
      .TRIM_SHIFT_FINE_RST(3'd6), .RANGE_RST(4'd9), .RANGE_HOLD_RST(1'b1)
  ) dut (.*);

  always #4000 clk_ref = ~clk_ref;

  `define TB_CFG_PORT  // this bench drives the register port: tb_common.svh gives wr()
  `include "tb_common.svh"

  function automatic bit known();
    return (^{cfg_rdata, restart, preset_mode, int_mode, lms_fine, lms_freeze, lms_off, lol_clear, snap,
              nint, frac, icp_table, step, step_fine, band_preset, icp_preset, win_log2, iir_shift,
              gear_count, gain_preset, bias_cycles, settle_cycles, tol, lock_count, lol_count,
              close_cycles, lms_delay, trim_preset, trim_hold, trim_load, trim_shift,
              trim_shift_fine, range_preset, range_hold}) !== 1'bx;
  endfunction

  // reads: every address in turn through the port, into rv[]
  logic [31:0] rv[16];
  task automatic read_all();
    for (int a = 0; a < 16; a++) begin
      cfg_addr = 4'(a);
      #1;
      rv[a] = cfg_rdata;
    end
  endtask

  initial begin
    logic [31:0] v;
    int bad;
    #1;
    check(!known(), "reset: the x check sees x before reset is asserted");
    rst_n = 1'b0;
    #10;
    read_all();
    check(known(), "reset: no x or z on any output in reset");
    #20000 rst_n = 1'b1;
    read_all();
    check(rv[4'h0] == 32'b100110 && rv[4'h1] == {7'd0, 5'd29, 20'd262144} && rv[4'h2] == TABLE[31:0] &&
          rv[4'h3] == TABLE[63:32],
          $sformatf("reset: CTRL %h FREQ %h ICP %h_%h", rv[4'h0], rv[4'h1], rv[4'h3], rv[4'h2]));
    read_all();
    check(rv[4'h4] == {16'd1234, 5'd0, 3'd5, 4'd9, 4'd3} && rv[4'h5] == 32'd8000000 &&
          rv[4'h6] == {24'd0, 4'd10, 4'd5},
          $sformatf("reset: LMS %h GAIN_PRE %h PRESET %h", rv[4'h4], rv[4'h5], rv[4'h6]));
    read_all();
    check(rv[4'h7] == {4'd0, 8'd6, 4'd9, 8'd7, 8'd33} && rv[4'h8] == {4'd0, 12'd45, 4'd0, 12'd300} &&
          rv[4'h9] == {16'd0, 8'd3, 8'd20},
          $sformatf("reset: SEQ0 %h SEQ1 %h LOCK %h", rv[4'h7], rv[4'h8], rv[4'h9]));
    check(preset_mode && int_mode && lms_off && !lms_fine && !lms_freeze && nint == 29 && frac == 262144 &&
          icp_table == TABLE && step == 3 && step_fine == 9 && iir_shift == 5 && gear_count == 1234 &&
          gain_preset == 8000000 && band_preset == 5 && icp_preset == 10 && bias_cycles == 33 &&
          settle_cycles == 7 && win_log2 == 9 && tol == 6 && close_cycles == 300 && lms_delay == 45 &&
          lock_count == 20 && lol_count == 3,
          "reset: every field output holds its reset parameter");

    // ---- trim -------------------------------------------------------------------
    read_all();
    check(rv[4'hC] == {10'd0, 6'd45, 1'b0, 3'd6, 1'b0, 3'd3, 1'b0, 1'b0, 6'd29} && trim_preset == 29 &&
          !trim_hold && !trim_load && trim_shift == 3 && trim_shift_fine == 6,
          $sformatf("trim: reset TRIM reads %h (preset 29, T 2^3 and 2^6, code 45)", rv[4'hC]));
    wr(4'hC, 32'hFFFF_FFFF);
    read_all();
    v = rv[4'hC];
    check(v == {10'd0, 6'd45, 1'b0, 3'd7, 1'b0, 3'd7, 1'b1, 1'b1, 6'd63} && trim_preset == 63 && trim_hold &&
          trim_load && trim_shift == 7 && trim_shift_fine == 7,
          $sformatf("trim: all ones written, TRIM reads %h (the status and gap bits stay)", v));
    wr(4'hC, {17'd0, 3'd4, 1'b0, 3'd1, 1'b0, 1'b1, 6'd17});
    st_trim = 6'd3;
    read_all();
    check(rv[4'hC] == {10'd0, 6'd3, 1'b0, 3'd4, 1'b0, 3'd1, 1'b0, 1'b1, 6'd17} && trim_preset == 17 &&
          trim_hold && !trim_load && trim_shift == 1 && trim_shift_fine == 4,
          $sformatf("trim: a pattern written, TRIM reads %h, the code field follows st_trim", rv[4'hC]));
    wr(4'hC, {17'd0, 3'd6, 1'b0, 3'd3, 1'b0, 1'b0, 6'd29});

    // ---- range ------------------------------------------------------------------
    read_all();
    check(rv[4'hD] == {20'd0, 4'd6, 3'd0, 1'b1, 4'd9} && range_preset == 9 && range_hold,
          $sformatf("range: reset RANGE reads %h (preset 9, hold 1, the range now 6)", rv[4'hD]));
    wr(4'hD, 32'hFFFF_FFFF);
    read_all();
    check(rv[4'hD] == {20'd0, 4'd6, 3'd0, 1'b1, 4'd15} && range_preset == 15 && range_hold,
          $sformatf("range: all ones written, RANGE reads %h (the status and gap bits stay)", rv[4'hD]));
    wr(4'hD, 32'h0000_0003);
    st_range = 4'd12;
    read_all();
    check(rv[4'hD] == {20'd0, 4'd12, 3'd0, 1'b0, 4'd3} && range_preset == 3 && !range_hold,
          $sformatf("range: a pattern written, RANGE reads %h, the range field follows st_range", rv[4'hD]));

    // ---- write ----------------------------------------------------------------
    wr(4'h1, {7'd0, 5'd28, 20'hABCDE});
    wr(4'h2, 32'h13579BDF);
    wr(4'h3, 32'h2468ACE0);
    wr(4'h4, {16'd777, 5'd0, 3'd2, 4'd7, 4'd5});
    wr(4'h5, 32'h00C0FFEE);
    wr(4'h6, 32'h0000003C);
    wr(4'h7, {4'd0, 8'd9, 4'd6, 8'd11, 8'd99});
    wr(4'h8, {4'd0, 12'd17, 4'd0, 12'd555});
    wr(4'h9, {16'd0, 8'd4, 8'd77});
    read_all();
    check(rv[4'h1] == {7'd0, 5'd28, 20'hABCDE} && nint == 28 && frac == 20'hABCDE,
          $sformatf("write: FREQ %h, nint %0d frac %h", rv[4'h1], nint, frac));
    bad = 0;
    for (int b = 0; b < 16; b++) if (icp_table[4*b+:4] != ((b < 8) ? 32'h13579BDF >> (4*b) : 32'h2468ACE0 >> (4*(b-8))) % 16) bad++;
    read_all();
    check(bad == 0 && rv[4'h2] == 32'h13579BDF && rv[4'h3] == 32'h2468ACE0,
          $sformatf("write: the pump table, band by band (%0d wrong)", bad));
    check(step == 5 && step_fine == 7 && iir_shift == 2 && gear_count == 777 && gain_preset == 24'hC0FFEE &&
          band_preset == 4'hC && icp_preset == 4'h3,
          $sformatf("write: LMS fields %0d %0d %0d %0d, gain preset %h, presets %0d %0d", step, step_fine,
                    iir_shift, gear_count, gain_preset, band_preset, icp_preset));
    check(bias_cycles == 99 && settle_cycles == 11 && win_log2 == 6 && tol == 9 && close_cycles == 555 &&
          lms_delay == 17 && lock_count == 77 && lol_count == 4,
          "write: the sequence and lock counts");

    // ---- pulse ------------------------------------------------------------------
    begin
      int n_restart, n_clear, n_snap;
      n_restart = 0;
      n_clear = 0;
      n_snap = 0;
      fork
        begin
          wr(4'h0, 32'b11000001 | 32'b11110);  // restart, lol_clear, snap; mode bits 1..4 on, lms_off 0
          wr(4'h0, 32'b11110);
        end
        repeat (8) begin
          @(posedge clk_ref);
          #1;
          n_restart += restart;
          n_clear += lol_clear;
          n_snap += snap;
        end
      join
    read_all();
      check(n_restart == 1 && n_clear == 1 && n_snap == 1,
            $sformatf("pulse: restart %0d, lol_clear %0d, snap %0d cycles high (expected 1 each)", n_restart,
                      n_clear, n_snap));
    read_all();
      check(rv[4'h0] == 32'b11110 && preset_mode && int_mode && lms_fine && lms_freeze && !lms_off,
            $sformatf("pulse: CTRL reads %b (the pulse bits read 0)", rv[4'h0]));
    end

    // ---- status -----------------------------------------------------------------
    read_all();
    v = rv[4'hA];
    read_all();
    check(v[3:0] == 7 && v[7:4] == 11 && v[8] && !v[9] && v[10] && v[11] && !v[12] && v[13] && !v[14] && !v[15] &&
          v[27:16] == 257 && rv[4'hB] == 32'h00ABCDEF,
          $sformatf("status: STATUS %h GAIN %h", v, rv[4'hB]));
    st_cal = 1'b0;
    st_near = 1'b1;
    read_all();
    check(!rv[4'hA][13] && rv[4'hA][14] && rv[4'hA][12:0] == v[12:0] && rv[4'hA][31:15] == v[31:15],
          $sformatf("status: in_cal in STATUS[13], near in STATUS[14]: %h", rv[4'hA]));
    st_near = 1'b0;
    st_rdone = 1'b1;
    read_all();
    check(rv[4'hA][15] && !rv[4'hA][14] && rv[4'hA][13:0] == {1'b0, v[12:0]} && rv[4'hA][31:16] == v[31:16],
          $sformatf("status: range_done in STATUS[15]: %h", rv[4'hA]));
    read_all();
    check(rv[4'hE] == 0 && rv[4'hF] == 0, "status: addresses outside the map read 0");
    cfg_addr = 4'h5;
    cfg_wdata = 32'h00123456;
    @(negedge clk_ref);
    @(negedge clk_ref);
    read_all();
    check(rv[4'h5] == 32'h00C0FFEE, "status: cfg_we = 0 writes nothing");

    finish_bench("tb_regs");
  end
endmodule
