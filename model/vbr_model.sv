`timescale 1ns/1ps
module vbr_model #(
  // master current; defaults from the model bench at tt (build/sim-model-tt), each beside its run
  parameter real R0_OHM  = 53.49e3,  // core resistor at 27 c (core.sp)
  parameter real TC1     = 4.764e-4, // 1/k (core.sp)
  parameter real TC2     = 1.147e-6, // 1/k^2 (core.sp)
  parameter real K_DVBE  = 1.0121,   // core delta-vbe over (kT/q) ln 8 (core.sp)
  parameter real S_PER_V = 6.47e-3,  // supply term, 1/v (supply.sp)
  parameter real V_OS    = 0.945e-3, // the ota's systematic offset at the settled loop, v (supply.sp)
  parameter real K_TEST  = 1.0,      // test pin over master
  // wake-up
  parameter real T_KICK_NS  = 1187.0, // en to the kick line's collapse (kick.sp)
  parameter real X_KICK     = 0.248,  // share of final at the kick's end, vg's pre-charge (kick.sp)
  parameter real TAU_NS     = 397.2,  // 1 / (2 pi f_u) of the loop (benches/loop.sp)
  parameter real ZETA       = 0.504,  // two-pole damping for the loop's phase margin (benches/loop.sp)
  parameter real F_TRIP     = 0.873,  // ready's window, low edge, share of final (ready.sp)
  parameter real F_HI       = 1.047,  // ready's window, high edge (ready.sp)
  parameter real K_LO       = 0.0118, // low-side node's rate, 1/(share ns) (ready.sp)
  parameter real K_HI       = 0.0199, // high-side node's rate (ready.sp)
  parameter real T_READY_NS = 215.5,  // ready's filter: the window held this long (ready.sp)
  parameter bit  KICK       = 1'b1,   // 0: a failed start
  parameter real STEP_NS    = 2.0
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
  // natural frequency of the two-pole loop with unity gain 1/tau and damping zeta
  localparam real WN = 1.0 / (TAU_NS * $sqrt($sqrt(1.0 + 4.0*ZETA**4) - 2.0*ZETA**2));

  real i_final, r_t, i_now, t_en, t_win, t, x, y, na, nb;
  logic running, win;

  // i = (K (kT/q) ln 8 - vos) / r(t) (1 + s (vdd - 1.8)), r(t) = r0 (1 + tc1 dt + tc2 dt^2)
  assign r_t = R0_OHM * (1.0 + TC1*(temp_c - 27.0) + TC2*(temp_c - 27.0)**2);
  assign i_final = (K_DVBE * K_OVER_Q * (temp_c + 273.15) * $ln(8.0) - V_OS) / r_t
                   * (1.0 + S_PER_V*(vdd - 1.8));

  function automatic real clip(input real v);
    clip = (v < 0.0) ? 0.0 : (v > 1.0) ? 1.0 : v;
  endfunction

  initial begin
    running = 1'b0;
    ready = 1'b0;
    i_now = 0.0;
    x = 0.0; y = 0.0; na = 0.0; nb = 0.0;
    t_en = 0.0;
    t_win = -1.0;
  end

  // power-down clears all
  always @(en) begin
    if (en === 1'b1) begin
      t_en = $realtime;
      running = KICK;
    end else begin
      running = 1'b0;
      ready = 1'b0;
      i_now = 0.0;
      x = 0.0; y = 0.0; na = 0.0; nb = 0.0;
      t_win = -1.0;
    end
  end

  always #(STEP_NS) begin
    if (running) begin
      t = $realtime - t_en;
      if (t < T_KICK_NS) begin
        // the kick: vg's pre-charge share, ready's nodes held low
        x = X_KICK; y = 0.0; na = 0.0; nb = 0.0;
      end else begin
        // the loop: x'' = wn^2 (1 - x) - 2 zeta wn x'
        y = y + STEP_NS * (WN*WN*(1.0 - x) - 2.0*ZETA*WN*y);
        x = x + STEP_NS * y;
        // ready's comparator: each side integrates its overdrive, flips at half swing
        nb = clip(nb + STEP_NS * K_LO * (x - F_TRIP));
        na = clip(na + STEP_NS * K_HI * (x - F_HI));
      end
      i_now = x * i_final;
      // window: low side up, high side not; held for the filter's time, then stored
      win = (nb >= 0.5) && (na < 0.5);
      if (!win)
        t_win = -1.0;
      else if (t_win < 0.0)
        t_win = $realtime;
      if (win && $realtime - t_win >= T_READY_NS)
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
