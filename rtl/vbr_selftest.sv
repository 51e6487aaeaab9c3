module vbr_selftest #(
  parameter int CW        = 12,
  parameter int T_OFF     = 500,   // en low: 10 us at 50 MHz
  parameter int T_TIMEOUT = 1000,  // 20 us, four times the 5 us limit
  parameter int T_MUX     = 2500   // each code: 50 us for the tester's reading
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [CW-1:0] late_limit,
  input  logic          ready,        // from the macro, asynchronous
  output logic          en,
  output logic [3:0]    tsel,
  output logic [CW-1:0] count,        // cycles from en to synchronised ready
  output logic          busy,
  output logic          done,
  output logic          pass,
  output logic          err_stuck,
  output logic          err_late,
  output logic          err_timeout
);
  localparam int TMAX = (T_OFF > T_MUX) ? T_OFF : T_MUX;
  localparam int TW   = $clog2(TMAX + 1);

  // count must hold T_TIMEOUT
  if (T_TIMEOUT >= 2**CW) begin : g_fit
    $error("vbr_selftest: T_TIMEOUT does not fit in CW bits");
  end

  typedef enum logic [2:0] {IDLE, OFF, ON, MUX, DONE} state_t;
  state_t state;
  logic [TW-1:0] timer;
  logic r1, r2;

  // ready synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {r2, r1} <= 2'b00;
    else        {r2, r1} <= {r1, ready};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      count       <= '0;
      en          <= 1'b0;
      tsel        <= 4'd0;
      done        <= 1'b0;
      err_stuck   <= 1'b0;
      err_late    <= 1'b0;
      err_timeout <= 1'b0;
    end else begin
      case (state)
        IDLE, DONE: if (start) begin
          state       <= OFF;
          timer       <= '0;
          count       <= '0;
          en          <= 1'b0;
          done        <= 1'b0;
          err_stuck   <= 1'b0;
          err_late    <= 1'b0;
          err_timeout <= 1'b0;
        end
        // power-down: ready must be low by the end
        OFF: if (timer == TW'(T_OFF - 1)) begin
          err_stuck <= r2;
          state     <= ON;
          en        <= 1'b1;
        end else
          timer <= timer + 1'b1;
        // enable to synchronised ready
        ON: if (r2) begin
          err_late <= (count > late_limit);
          state    <= MUX;
          timer    <= '0;
          tsel     <= 4'd1;
        end else if (count == CW'(T_TIMEOUT - 1)) begin
          count       <= count + 1'b1;   // cycles to the timeout, as for ready
          err_timeout <= 1'b1;
          state       <= MUX;
          timer       <= '0;
          tsel        <= 4'd1;
        end else
          count <= count + 1'b1;
        // codes 1 to 9, each held for the tester
        MUX: if (timer == TW'(T_MUX - 1)) begin
          timer <= '0;
          if (tsel == 4'd9) begin
            tsel  <= 4'd0;
            en    <= 1'b0;
            done  <= 1'b1;
            state <= DONE;
          end else
            tsel <= tsel + 1'b1;
        end else
          timer <= timer + 1'b1;
        default: state <= IDLE;
      endcase
    end
  end

  assign busy = (state == OFF) || (state == ON) || (state == MUX);
  assign pass = done && !err_stuck && !err_late && !err_timeout;
endmodule
