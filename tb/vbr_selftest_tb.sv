`timescale 1ns/1ps
module vbr_selftest_tb;
  localparam real T_CLK      = 20.0;    // tester's bench clock, 50 MHz
  localparam int  LATE_LIMIT = 250;     // 5 us, the specification's wake-up
  localparam real KICK_LATE  = 6000.0;  // late macro: kick alone past 5 us
  localparam real REL_TOL    = 1e-3;    // settled current against final
  localparam int  CW         = 12;

  localparam int GOOD = 0, LATE = 1, DEAD = 2;

  logic clk, rst_n, start;
  int   late_limit = LATE_LIMIT;
  logic sys_en;                          // the macro's en outside test
  int   sel;                             // which macro sits in the socket
  logic en, busy, done, pass, err_stuck, err_late, err_timeout;
  logic [3:0] tsel;
  logic [CW-1:0] count;
  wire  ready;                           // forced by the stuck cases
  real  vdd = 1.8, temp_c = 27.0;

  // three macros: typical, late kick, no kick
  wire  en_macro = en | sys_en;
  logic g_ready, l_ready, d_ready;
  real  g_io1, g_io2, g_io3, g_io4, g_io5, g_io6, g_io7, g_io8, g_it;
  real  l_io1, l_io2, l_io3, l_io4, l_io5, l_io6, l_io7, l_io8, l_it;
  real  d_io1, d_io2, d_io3, d_io4, d_io5, d_io6, d_io7, d_io8, d_it;

  vbr_model m_good (
    .en(en_macro && sel == GOOD), .tsel(tsel), .vdd(vdd), .temp_c(temp_c), .ready(g_ready),
    .iout1(g_io1), .iout2(g_io2), .iout3(g_io3), .iout4(g_io4),
    .iout5(g_io5), .iout6(g_io6), .iout7(g_io7), .iout8(g_io8), .itest(g_it));
  vbr_model #(.T_KICK_NS(KICK_LATE)) m_late (
    .en(en_macro && sel == LATE), .tsel(tsel), .vdd(vdd), .temp_c(temp_c), .ready(l_ready),
    .iout1(l_io1), .iout2(l_io2), .iout3(l_io3), .iout4(l_io4),
    .iout5(l_io5), .iout6(l_io6), .iout7(l_io7), .iout8(l_io8), .itest(l_it));
  vbr_model #(.KICK(1'b0)) m_dead (
    .en(en_macro && sel == DEAD), .tsel(tsel), .vdd(vdd), .temp_c(temp_c), .ready(d_ready),
    .iout1(d_io1), .iout2(d_io2), .iout3(d_io3), .iout4(d_io4),
    .iout5(d_io5), .iout6(d_io6), .iout7(d_io7), .iout8(d_io8), .itest(d_it));

  wire macro_ready = (sel == GOOD) ? g_ready : (sel == LATE) ? l_ready : d_ready;
  assign ready = macro_ready;

`ifdef GATES
  vbr_selftest dut (
`else
  vbr_selftest #(.CW(CW)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .start(start), .late_limit(CW'(late_limit)), .ready(ready),
    .en(en), .tsel(tsel), .count(count), .busy(busy), .done(done), .pass(pass),
    .err_stuck(err_stuck), .err_late(err_late), .err_timeout(err_timeout));

  // the product's own counts; a netlist keeps none, so its run is given the rtl's
  int T_OFF, T_TIMEOUT, T_MUX;
  initial begin
`ifdef GATES
    T_OFF = `GATES_T_OFF;
    T_TIMEOUT = `GATES_T_TIMEOUT;
    T_MUX = `GATES_T_MUX;
`else
    T_OFF = dut.T_OFF;
    T_TIMEOUT = dut.T_TIMEOUT;
    T_MUX = dut.T_MUX;
    $display("product counts: T_OFF %0d T_TIMEOUT %0d T_MUX %0d", T_OFF, T_TIMEOUT, T_MUX);
`endif
  end

  function automatic real iout(input int k);
    real g[1:8], l[1:8], d[1:8];
    g = '{g_io1, g_io2, g_io3, g_io4, g_io5, g_io6, g_io7, g_io8};
    l = '{l_io1, l_io2, l_io3, l_io4, l_io5, l_io6, l_io7, l_io8};
    d = '{d_io1, d_io2, d_io3, d_io4, d_io5, d_io6, d_io7, d_io8};
    return (sel == GOOD) ? g[k] : (sel == LATE) ? l[k] : d[k];
  endfunction

  function automatic real itest();
    return (sel == GOOD) ? g_it : (sel == LATE) ? l_it : d_it;
  endfunction

  // the socket's model: final current, test-pin gain
  function automatic real i_final();
    return (sel == GOOD) ? m_good.i_final : (sel == LATE) ? m_late.i_final : m_dead.i_final;
  endfunction

  function automatic real k_test();
    return (sel == GOOD) ? m_good.K_TEST : (sel == LATE) ? m_late.K_TEST : m_dead.K_TEST;
  endfunction

  // edges at 1.25 ns past 20 ns multiples: never on a model step of 0.5 ns or a multiple
  initial begin
    clk = 1'b0;
    #1.25;
    forever begin clk = 1'b1; #(T_CLK/2); clk = 1'b0; #(T_CLK/2); end
  end

  int    failures = 0;
  string run = "reset";

  task automatic fail(input string what);
    failures++;
    if (failures <= 200) $display("FAIL %s: %s", run, what);
    if (failures == 200) $display("further failures counted, not printed");
  endtask

  function automatic bit near(input real a, input real b);
    real d;
    d = a - b;
    if (d < 0.0) d = -d;
    return d <= REL_TOL * ((b < 0.0) ? -b : b);
  endfunction

  // run bookkeeping, shared with the monitor
  bit    in_run = 0;
  bit    live;                           // macro gives current in this run
  real   t_start, e0, t_en, t_rdy;
  int    en_high_cycles, codes_seen, hold, last_code;
  int    last_want;                      // the bench's own count of the last run

  always @(posedge macro_ready) if (in_run && en_macro) t_rdy = $realtime;
  always @(posedge en) if (in_run) t_en = $realtime;

  // every cycle of a run, sampled mid-cycle
  always @(negedge clk) if (in_run && done !== 1'b1) begin
    if (busy !== 1'b1) fail($sformatf("busy %b at %0t before done", busy, $realtime));
    if (pass !== 1'b0) fail($sformatf("pass %b at %0t before done", pass, $realtime));
    if (done !== 1'b0) fail($sformatf("done %b at %0t", done, $realtime));
    if ((^{en, tsel}) === 1'bx) fail($sformatf("en %b tsel %b at %0t", en, tsel, $realtime));
    if (en === 1'b1) en_high_cycles++;
    if (tsel != 4'd0 && en !== 1'b1) fail($sformatf("tsel %0d with en low", tsel));
    if (tsel !== last_code) begin
      if (last_code != 0 && hold != T_MUX)
        fail($sformatf("code %0d held %0d cycles, expected %0d", last_code, hold, T_MUX));
      if (tsel != last_code + 1)
        fail($sformatf("code %0d followed code %0d", tsel, last_code));
      if (tsel != 4'd0) codes_seen++;
      last_code = tsel;
      hold = 1;
    end else if (tsel != 4'd0)
      hold++;
    // the tester reads itest at the end of each hold
    if (tsel != 4'd0 && hold == T_MUX) check_mux(tsel);
  end

  task automatic check_mux(input int code);
    real it, io_k, ref_i;
    it = itest();
    ref_i = live ? i_final() : 0.0;
    if (code == 1) begin
      if (!near(it, k_test() * ref_i) || (live && it <= 0.0))
        fail($sformatf("code 1: itest %g A, master copy %g A", it, k_test() * ref_i));
      for (int k = 1; k <= 8; k++)
        if (!near(iout(k), ref_i) || (live && iout(k) <= 0.0))
          fail($sformatf("code 1: iout%0d %g A, expected %g A", k, iout(k), ref_i));
    end else begin
      if (!near(it, ref_i) || (live && it <= 0.0))
        fail($sformatf("code %0d: itest %g A, output %0d gives %g A", code, it, code - 1, ref_i));
      for (int k = 1; k <= 8; k++) begin
        io_k = iout(k);
        if (k == code - 1) begin
          if (io_k != 0.0) fail($sformatf("code %0d: iout%0d %g A while diverted", code, k, io_k));
        end else if (!near(io_k, ref_i) || (live && io_k <= 0.0))
          fail($sformatf("code %0d: iout%0d %g A, expected %g A", code, k, io_k, ref_i));
      end
    end
  endtask

  // one run from start to done; exp_count < 0: from the macro's ready edge
  task automatic run_case(input string name, input int socket, input bit is_live,
                          input bit exp_stuck, input bit exp_late, input bit exp_timeout,
                          input int exp_count);
    int  n, want;
    real d;
    run = name;
    sel = socket;
    live = is_live;
    t_rdy = -1.0;
    en_high_cycles = 0; codes_seen = 0; hold = 0; last_code = 0;
    @(negedge clk);
    if (busy !== 1'b0) fail($sformatf("busy %b before start", busy));
    start = 1'b1;
    @(posedge clk) t_start = $realtime;
    in_run = 1;
    t_en = -1.0;
    e0 = t_start + T_OFF * T_CLK;        // the edge that raises en

    // power-down: en low for T_OFF cycles
    n = 0;
    @(negedge clk) start = 1'b0;
    while (en !== 1'b1 && n < T_OFF + 10) begin n++; @(negedge clk); end
    if (en !== 1'b1) begin fail("en never rose"); in_run = 0; return; end
    if (n != T_OFF) fail($sformatf("en low %0d cycles after start, expected %0d", n, T_OFF));
    if (t_en < e0 || t_en > e0 + T_CLK/4)
      fail($sformatf("en rose %0.1f ns after the start edge, expected %0.1f ns", t_en - t_start, T_OFF * T_CLK));

    n = 0;
    while (done !== 1'b1 && n < T_TIMEOUT + 9*T_MUX + 100) begin @(negedge clk); n++; end
    if (done !== 1'b1) begin fail("done never rose"); in_run = 0; return; end

    // the last hold ends with done
    if (tsel !== 4'd0) fail($sformatf("done with tsel %0d, expected 0", tsel));
    if (last_code != 9) fail($sformatf("last code %0d before done, expected 9", last_code));
    else if (hold != T_MUX) fail($sformatf("code 9 held %0d cycles, expected %0d", hold, T_MUX));
    if (codes_seen != 9) fail($sformatf("%0d codes seen, expected 9", codes_seen));
    if (en !== 1'b0) fail($sformatf("en %b at done", en));
    if (busy !== 1'b0) fail($sformatf("busy %b at done", busy));

    if (exp_count < 0) begin
      if (t_rdy < 0.0) begin
        fail("the macro never raised ready");
        want = -1;
      end else begin
        d = t_rdy - e0;
        // first edge after ready, and the second flop one edge later
        want = $floor(d / T_CLK) + 2;
        if ($abs(d / T_CLK - $floor(d / T_CLK + 0.5)) < 1e-6)
          fail("ready on a clock edge: bench timing premise broken");
      end
    end else
      want = exp_count;
    last_want = want;
    if (exp_count < 0 && want >= 0 && exp_late != (want > late_limit))
      fail($sformatf("bench premise: the macro's ready gives %0d cycles against the limit %0d", want, late_limit));
    if (want >= 0 && count !== want)
      fail($sformatf("count %0d, expected %0d", count, want));
    if (err_stuck !== exp_stuck)     fail($sformatf("err_stuck %b, expected %b", err_stuck, exp_stuck));
    if (err_late !== exp_late)       fail($sformatf("err_late %b, expected %b", err_late, exp_late));
    if (err_timeout !== exp_timeout) fail($sformatf("err_timeout %b, expected %b", err_timeout, exp_timeout));
    if (pass !== !(exp_stuck || exp_late || exp_timeout))
      fail($sformatf("pass %b, expected %b", pass, !(exp_stuck || exp_late || exp_timeout)));
    // en high from its rise to the end of the last code
    if (want >= 0 && en_high_cycles != cycles_to_mux(want) + 9*T_MUX)
      fail($sformatf("en high %0d cycles, expected %0d", en_high_cycles, cycles_to_mux(want) + 9*T_MUX));
    in_run = 0;

    // everything off after
    repeat (3) @(negedge clk);
    if (en !== 1'b0 || tsel !== 4'd0 || busy !== 1'b0 || done !== 1'b1)
      fail($sformatf("after done: en %b tsel %0d busy %b done %b", en, tsel, busy, done));
    if (itest() != 0.0) fail($sformatf("after done: itest %g A", itest()));
    for (int k = 1; k <= 8; k++)
      if (iout(k) != 0.0 && !sys_en) fail($sformatf("after done: iout%0d %g A", k, iout(k)));
    $display("run %s: count %0d, limit %0d, stuck %b late %b timeout %b, pass %b", name, count,
             late_limit, err_stuck, err_late, err_timeout, pass);
  endtask

  // cycles with en high before code 1: the count, plus the cycle that sees synchronised ready
  function automatic int cycles_to_mux(input int want);
    return (want >= T_TIMEOUT) ? T_TIMEOUT : want + 1;
  endfunction

  initial begin
    rst_n = 1'b0; start = 1'b0; sys_en = 1'b0; sel = GOOD;
    #1;
    repeat (5) @(negedge clk);
    if (en !== 1'b0 || tsel !== 4'd0 || count !== '0 || busy !== 1'b0 || done !== 1'b0 ||
        pass !== 1'b0 || err_stuck !== 1'b0 || err_late !== 1'b0 || err_timeout !== 1'b0)
      fail("outputs not at their reset values in reset");
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    if (T_OFF * T_CLK < 5000.0)
      fail("bench premise: T_OFF shorter than the 5 us that ready's clear may take");

    // good start
    run_case("good", GOOD, 1, 0, 0, 0, -1);

    // late start: kick raised past the limit
    run_case("late", LATE, 1, 0, 1, 0, -1);

    // no start: no kick, ready never rises
    run_case("no_start", DEAD, 0, 0, 0, 1, T_TIMEOUT);

    // ready stuck high: the bench holds ready high throughout
    force ready = 1'b1;
    repeat (5) @(negedge clk);
    run_case("stuck_high", GOOD, 1, 1, 0, 0, 0);
    release ready;

    // ready not cleared in power-down: the macro runs, then ready stays high once en falls
    repeat (5) @(negedge clk);
    run = "not_cleared";
    sel = GOOD;
    sys_en = 1'b1;
    wait (g_ready === 1'b1);
    fork
      begin
        @(negedge en_macro) force ready = 1'b1;
        #1 if (g_ready !== 1'b0) fail("bench premise: the model kept ready in power-down");
      end
      begin
        @(posedge busy) begin
          if (g_ready !== 1'b1) fail("bench premise: ready low when the self-test started");
          sys_en = 1'b0;                 // the tester takes en at start
        end
      end
    join_none
    run_case("not_cleared", GOOD, 1, 1, 0, 0, 0);
    release ready;

    // the mux sequence once more, after failed runs: a good run clears every flag
    run_case("mux", GOOD, 1, 0, 0, 0, -1);

    // the limit's edge: a count equal to the limit is in time, one over is late
    late_limit = last_want;
    run_case("limit_equal", GOOD, 1, 0, 0, 0, -1);
    late_limit = last_want - 1;
    run_case("limit_one_under", GOOD, 1, 0, 1, 0, -1);
    late_limit = LATE_LIMIT;

    $display("failures = %0d", failures);
    $finish;
  end

  // a hung run must still print the figure
  initial begin
    #1;
    #(30 * (T_OFF + T_TIMEOUT + 9*T_MUX) * T_CLK);
    fail("watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
