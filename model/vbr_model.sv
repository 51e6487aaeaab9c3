`timescale 1ns/1ps
module vbr_model #(
  // master current; first cut, replaced by the fit at the corner
  parameter real R0_OHM  = 53.6e3,   // core resistor at 27 c
  parameter real TC1     = 0.0,      // 1/k
  parameter real TC2     = 0.0,      // 1/k^2
  parameter real K_DVBE  = 1.0,      // core delta-vbe over (kT/q) ln 8
  parameter real S_PER_V = 0.0,      // supply term
  parameter real K_TEST  = 1.0,      // test pin over master
  // wake-up
  parameter real T_KICK_NS  = 500.0,
  parameter real TAU_NS     = 400.0,
  parameter real F_TRIP     = 0.95,  // share of final at ready's trip
  parameter real T_READY_NS = 200.0, // ready's own delay
  parameter bit  KICK       = 1'b1,  // 0: a failed start
  parameter real STEP_NS    = 5.0
) (
  input  logic       en,
  input  logic [3:0] tsel,
  input  real        vdd,
  input  real        temp_c,
  output logic       ready,
  output real        iout1, iout2, iout3, iout4, iout5, iout6, iout7, iout8,
  output real        itest
);
  localparam real K_OVER_Q = 8.617333e-5;

  real i_final, r_t, i_now, t_en;
  logic running;

  // i = (kT/q) ln 8 / r(t) (1 + s (vdd - 1.8))
  assign r_t = R0_OHM * (1.0 + TC1*(temp_c - 27.0) + TC2*(temp_c - 27.0)**2);
  assign i_final = K_DVBE * K_OVER_Q * (temp_c + 273.15) * $ln(8.0) / r_t
                   * (1.0 + S_PER_V*(vdd - 1.8));

  // settling: kick, then one pole
  initial begin
    running = 1'b0;
    i_now = 0.0;
    ready = 1'b0;
    t_en = 0.0;
  end

  always @(en) begin
    if (en === 1'b1) begin
      t_en = $realtime;
      running = KICK;
    end else begin
      running = 1'b0;
      i_now = 0.0;
      ready = 1'b0;
    end
  end

  always #(STEP_NS) begin
    if (running) begin
      if ($realtime - t_en >= T_KICK_NS)
        i_now = i_final * (1.0 - $exp(-($realtime - t_en - T_KICK_NS) / TAU_NS));
      else
        i_now = 0.0;
      if ($realtime - t_en >= T_KICK_NS + TAU_NS*$ln(1.0/(1.0 - F_TRIP)) + T_READY_NS)
        ready = 1'b1;
    end
  end

  // test mux: 1 master copy, 2..9 output k-1 diverted, else off
  wire on = (en === 1'b1);
  assign iout1 = (on && tsel == 4'd2) ? 0.0 : i_now;
  assign iout2 = (on && tsel == 4'd3) ? 0.0 : i_now;
  assign iout3 = (on && tsel == 4'd4) ? 0.0 : i_now;
  assign iout4 = (on && tsel == 4'd5) ? 0.0 : i_now;
  assign iout5 = (on && tsel == 4'd6) ? 0.0 : i_now;
  assign iout6 = (on && tsel == 4'd7) ? 0.0 : i_now;
  assign iout7 = (on && tsel == 4'd8) ? 0.0 : i_now;
  assign iout8 = (on && tsel == 4'd9) ? 0.0 : i_now;
  assign itest = !on ? 0.0 :
                 (tsel == 4'd1) ? K_TEST * i_now :
                 (tsel >= 4'd2 && tsel <= 4'd9) ? i_now : 0.0;
endmodule
