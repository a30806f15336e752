// pt_ck12__tap_1: well and substrate ties; no logic.
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__tap_1 (VPWR, VGND);
  inout VPWR, VGND;
endmodule
`default_nettype wire
