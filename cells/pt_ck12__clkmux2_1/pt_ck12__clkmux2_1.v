// pt_ck12__clkmux2_1: glitch-free GCLK from CLK0 (SEL low) or CLK1 (SEL high); timing comes
// from the Liberty (verilog/pt_ck12.v). The flops are unknown until each clock has fallen
// once with RESET_B low.
`timescale 1ns / 1ps
`default_nettype none
module pt_ck12__clkmux2_1 (CLK0, CLK1, GCLK, RESET_B, SEL, VPWR, VGND, VPB, VNB);
  input  CLK0, CLK1, RESET_B, SEL;
  output GCLK;
  inout  VPWR, VGND, VPB, VNB;
  reg    m0, en0, m1, en1;
  wire   d0, d1;

  // each side waits for the other's master and slave
  assign d0 = ~SEL & ~en1 & ~m1;
  assign d1 = SEL & ~en0 & ~m0;

  // masters open while their clock is high, cleared in both phases
  always @*
    if (!RESET_B)
      m0 = 1'b0;
    else if (CLK0)
      m0 = d0;
  always @*
    if (!RESET_B)
      m1 = 1'b0;
    else if (CLK1)
      m1 = d1;

  // slaves open while their clock is low
  always @*
    if (!CLK0)
      en0 = m0;
  always @*
    if (!CLK1)
      en1 = m1;

  assign GCLK = (CLK0 & en0) | (CLK1 & en1);
endmodule
`default_nettype wire
