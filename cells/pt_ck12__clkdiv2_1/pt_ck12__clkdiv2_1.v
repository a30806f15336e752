// pt_ck12__clkdiv2_1: Q toggles on each CLK rise; RESET_B low clears Q at once.
// Q is unknown until the first clear; timing comes from the Liberty (verilog/pt_ck12.v).
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__clkdiv2_1 (CLK, RESET_B, Q, VPWR, VGND, VPB, VNB);
  input  CLK, RESET_B;
  output Q;
  inout  VPWR, VGND, VPB, VNB;
  reg    state;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= ~state;
  assign Q = state;
endmodule
`default_nettype wire
