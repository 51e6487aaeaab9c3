`timescale 1ns/1ps
module vbr_selftest_reset_tb;
  localparam real T_CLK = 20.0;
  localparam int  CW    = 12;

  logic clk, rst_n, start, ready;
  logic [CW-1:0] late_limit;
  wire  en, busy, done, pass, err_stuck, err_late, err_timeout;
  wire  [3:0] tsel;
  wire  [CW-1:0] count;

  // rtl or the gate netlist, same ports
  vbr_selftest dut (
    .clk(clk), .rst_n(rst_n), .start(start), .late_limit(late_limit), .ready(ready),
    .en(en), .tsel(tsel), .count(count), .busy(busy), .done(done), .pass(pass),
    .err_stuck(err_stuck), .err_late(err_late), .err_timeout(err_timeout));

  localparam int N_OUT = 9;
  bit    seen [N_OUT];
  int    samples = 0;
  string phase;

  task automatic check_known();
    logic [CW-1:0] v [N_OUT];
    string name [N_OUT];
    v = '{CW'(en), CW'(tsel), count, CW'(busy), CW'(done), CW'(pass),
          CW'(err_stuck), CW'(err_late), CW'(err_timeout)};
    name = '{"en", "tsel", "count", "busy", "done", "pass", "err_stuck", "err_late", "err_timeout"};
    samples++;
    for (int i = 0; i < N_OUT; i++)
      if ((^v[i]) === 1'bx) begin   // $isunknown of a concatenation is wrong in icarus 13
        if (!seen[i]) $display("UNKNOWN %s: %s is %b at %0t", phase, name[i], v[i], $realtime);
        seen[i] = 1;
      end
  endtask

  // n clock cycles, outputs checked after each when asked
  task automatic cycles(input int n, input bit check);
    repeat (n) begin
      #(T_CLK/2) clk = 1'b1;
      #(T_CLK/2) clk = 1'b0;
      if (check) check_known();
    end
  endtask

  int unknown = 0;

  initial begin
    // reset held, clock and every input unknown
    phase = "reset, clock unknown";
    rst_n = 1'b0; clk = 1'bx; start = 1'bx; ready = 1'bx; late_limit = 'x;
    #(5*T_CLK);
    check_known();

    // reset held, clock running, inputs unknown
    phase = "reset, clock running";
    clk = 1'b0;
    cycles(20, 1);

    // release mid-cycle; start driven low, ready and late_limit still unknown
    phase = "after release";
    start = 1'b0;
    #(T_CLK/4) rst_n = 1'b1;
    #(T_CLK/4);
    cycles(50, 1);

    // a run under way, then reset between edges: outputs must clear at once
    phase = "run, then reset";
    ready = 1'b0; late_limit = CW'(250);
    start = 1'b1;
    #(T_CLK/2) clk = 1'b1;
    #(T_CLK/2) clk = 1'b0;
    start = 1'b0;
    cycles(30, 0);
    if (busy !== 1'b1) $fatal(1, "bench premise broken: busy %b during the run", busy);
    #(T_CLK/4) rst_n = 1'b0; start = 1'bx; ready = 1'bx; late_limit = 'x;
    #1;
    check_known();
    cycles(10, 1);
    phase = "after second release";
    start = 1'b0;
    rst_n = 1'b1;
    cycles(20, 1);

    for (int i = 0; i < N_OUT; i++) unknown += seen[i];
    $display("%0d samples of 9 outputs", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
