`timescale 1ns/1ps
// the model's master current against temperature (at 1.8 V) and supply (at 27 C)
module vbr_curve_top;
  parameter real R0_OHM = 53.6e3, TC1 = 0.0, TC2 = 0.0, K_DVBE = 1.0, S_PER_V = 0.0, V_OS = 0.0;

  logic en = 1'b1;
  logic [3:0] tsel = 4'd0;
  real vdd = 1.8, temp_c = 27.0;
  logic ready;
  real i1, i2, i3, i4, i5, i6, i7, i8, itest;

  vbr_model #(.R0_OHM(R0_OHM), .TC1(TC1), .TC2(TC2), .K_DVBE(K_DVBE), .S_PER_V(S_PER_V)) dut (
    .en(en), .tsel(tsel), .vdd(vdd), .temp_c(temp_c), .ready(ready),
    .iout1(i1), .iout2(i2), .iout3(i3), .iout4(i4), .iout5(i5), .iout6(i6), .iout7(i7),
    .iout8(i8), .itest(itest));

  initial begin
    for (int k = 0; k <= 66; k++) begin
      temp_c = -40.0 + 2.5*k;
      #1 $display("point temp %0.2f vdd %0.3f master_ua %0.6f", temp_c, vdd, dut.i_final*1e6);
    end
    temp_c = 27.0;
    for (int k = 0; k <= 36; k++) begin
      vdd = 1.62 + 0.01*k;
      #1 $display("point temp %0.2f vdd %0.3f master_ua %0.6f", temp_c, vdd, dut.i_final*1e6);
    end
    $finish;
  end
endmodule
