// tb_lockdet: self-checking Icarus bench of rafin_lockdet.
//
// The bench makes the reference (125 MHz, rising at k x 8 ns) and a divider
// clock of settable period whose rising edge leads the reference's by
// `lead` (high 2.64 ns); dcnt counts the divider's falling edges.
// Checks, each printed as PASS or FAIL with its numbers:
//   reset    no x or z in reset; lock = lol = 0
//   off      en = 0: no lock over 200 clean cycles
//   lock     lead 0.5 ns: lock sets between lock_count and lock_count + 4
//            cycles after en (the sample's 3 flops and the count's register)
//   glitch   one cycle whose divider edge comes 4 ns late (then back): with
//            lol_count = 2 lock holds and lol stays 0
//   lol      the divider's phase stepped by 4 ns: lock clears within
//            lol_count + 4 cycles and lol sets
//   reacq    the phase back: lock sets again after lock_count clean cycles;
//            lol stays set until lol_clear, which clears it
//   window   lead -0.3 ns (the divider after the reference) never locks;
//            lead 2.2 ns locks
//   freq     with lock_count 64 (rafin_core's reset value) a 1 % frequency
//            error (8.08 ns: 80 ps a cycle, through the 2.6 ns window in 33
//            cycles) never locks over 2000 cycles; a 0.1 % error (8 ps a
//            cycle) may set lock while the phase walks through the window,
//            but then loses it (lol = 1) within 400 cycles. The detector's
//            frequency resolution is the window over lock_count cycles
//            (about 0.5 % at 64): a locked type-II loop has no frequency
//            error, so what it misses is a slow drift, which lol catches
`timescale 1ps / 1ps

module tb_lockdet;
  logic        clk_ref = 1'b1, clk_div = 1'b0, rst_n, en = 1'b0, lol_clear = 1'b0;
  logic [11:0] dcnt = 12'd0;
  logic        lock, lol;
  logic [7:0] LOCK_N = 8'd16;

  rafin_lockdet dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .clk_div(clk_div), .dcnt(dcnt), .lock_count(LOCK_N),
      .lol_count(8'd2), .lol_clear(lol_clear), .lock(lock), .lol(lol)
  );

  // the reference: rising edges at k x 8000 ps
  always #4000 clk_ref = ~clk_ref;

  real lead = 500.0, period = 8000.0, t_rise = 8000.0 - 500.0, jump = 0.0;
  initial begin
    forever begin
      #(t_rise - $realtime);
      clk_div = 1'b1;
      #2640;
      clk_div = 1'b0;
      dcnt = dcnt + 12'd1;
      t_rise = t_rise + period + jump;
      jump = 0.0;
    end
  end

  `include "tb_common.svh"

  // cycles until lock reaches `want` (up to `limit`)
  task automatic wait_lock(input bit want, input int limit, output int n);
    n = 0;
    while (lock !== want && n < limit) begin
      @(posedge clk_ref);
      #1;
      n++;
    end
  endtask

  // sets the divider's lead against the reference, from its next edge
  task automatic set_lead(input real l);
    jump = lead - l;
    lead = l;
  endtask

  initial begin
    int n;
    #1;
    check(((^{lock, lol}) === 1'bx), "reset: the x check sees x before reset is asserted");
    rst_n = 1'b0;
    #10;
    check((^{lock, lol}) !== 1'bx && !lock && !lol, "reset: lock = lol = 0, no x");
    #5000 rst_n = 1'b1;

    wait_lock(1'b1, 200, n);
    check(n == 200 && !lock, "off: en = 0 gives no lock over 200 clean cycles");

    @(negedge clk_ref);
    en = 1'b1;
    wait_lock(1'b1, 500, n);
    check(lock && n >= LOCK_N && n <= LOCK_N + 4,
          $sformatf("lock: set %0d cycles after en (lock_count %0d)", n, LOCK_N));

    // glitch: one edge 4 ns late, the next back in place
    @(posedge clk_ref);
    set_lead(-3500.0);
    @(posedge clk_ref);
    set_lead(500.0);
    wait_lock(1'b0, 40, n);
    check(lock && !lol, $sformatf("glitch: one late edge leaves lock %0d, lol %0d", lock, lol));

    // loss of lock
    @(posedge clk_ref);
    set_lead(-3500.0);
    wait_lock(1'b0, 100, n);
    check(!lock && lol && n <= 2 + 4, $sformatf("lol: lock cleared %0d cycles after the phase step, lol = %0d", n, lol));

    // re-acquisition
    set_lead(500.0);
    wait_lock(1'b1, 500, n);
    check(lock && lol && n >= LOCK_N && n <= LOCK_N + 6,
          $sformatf("reacq: lock again %0d cycles after the phase came back; lol still %0d", n, lol));
    @(negedge clk_ref);
    lol_clear = 1'b1;
    @(negedge clk_ref);
    lol_clear = 1'b0;
    check(!lol && lock, "reacq: lol_clear clears lol, lock stays");

    // window
    set_lead(-300.0);
    wait_lock(1'b0, 50, n);
    wait_lock(1'b1, 500, n);
    check(!lock && n == 500, "window: a divider edge 0.3 ns after the reference never locks");
    set_lead(2200.0);
    wait_lock(1'b1, 500, n);
    check(lock, $sformatf("window: a lead of 2.2 ns locks (after %0d cycles)", n));

    // frequency errors
    LOCK_N = 8'd64;
    period = 8080.0;
    wait_lock(1'b0, 100, n);
    wait_lock(1'b1, 2000, n);
    check(n == 2000 && !lock, "freq: a 1 % frequency error never locks over 2000 cycles");
    @(negedge clk_ref);
    lol_clear = 1'b1;
    @(negedge clk_ref);
    lol_clear = 1'b0;
    period = 8008.0;
    wait_lock(1'b1, 2000, n);
    begin
      int m;
      wait_lock(1'b0, 400, m);
      check(!lock && lol, $sformatf("freq: a 0.1 %% error set lock after %0d cycles and lost it %0d later (lol %0d)",
                                    n, m, lol));
    end

    finish_bench("tb_lockdet");
  end
endmodule
