// pt_ck12__clkbuf_2: X = A. Functional model, no delays.
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__clkbuf_2 (A, X, VPWR, VGND, VPB, VNB);
  input  A;
  output X;
  inout  VPWR, VGND, VPB, VNB;
  assign X = A;
endmodule
`default_nettype wire
