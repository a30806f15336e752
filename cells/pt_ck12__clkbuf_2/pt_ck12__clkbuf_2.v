// pt_ck12__clkbuf_2: X = A; delays come from the Liberty (verilog/pt_ck12.v).
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__clkbuf_2 (A, X, VPWR, VGND, VPB, VNB);
  input  A;
  output X;
  inout  VPWR, VGND, VPB, VNB;
  assign X = A;
endmodule
`default_nettype wire
