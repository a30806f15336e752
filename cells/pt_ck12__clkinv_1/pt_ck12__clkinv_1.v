// pt_ck12__clkinv_1: Y = !A; delays come from the Liberty (verilog/pt_ck12.v).
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__clkinv_1 (A, Y, VPWR, VGND, VPB, VNB);
  input  A;
  output Y;
  inout  VPWR, VGND, VPB, VNB;
  assign Y = ~A;
endmodule
`default_nettype wire
