`default_nettype none
module clock_fabric (
  input  wire CLK_A,
  input  wire CLK_B,
  input  wire RESET_B,
  input  wire SEL,
  output wire CLK_A_OUT,
  output wire CLK_B_OUT,
  output wire CLK_MUX,
  output wire CLK_A_DIV2,
  output wire CLK_A_DIV4,
  output wire CLK_A_DIV8,
  output wire TIE_HI,
  output wire TIE_LO
);
  wire clk_a_n, clk_a_buf, clk_b_n, clk_b_buf;
  wire div2, div4, div8;
  wire gclk;

  // clock A
  pt_ck12__clkinv_1 u_a_inv (.A(CLK_A), .Y(clk_a_n));
  pt_ck12__clkbuf_2 u_a_buf (.A(clk_a_n), .X(clk_a_buf));
  pt_ck12__clkbuf_4 u_a_out (.A(clk_a_buf), .X(CLK_A_OUT));

  // clock B
  pt_ck12__clkinv_1 u_b_inv (.A(CLK_B), .Y(clk_b_n));
  pt_ck12__clkbuf_2 u_b_buf (.A(clk_b_n), .X(clk_b_buf));
  pt_ck12__clkbuf_4 u_b_out (.A(clk_b_buf), .X(CLK_B_OUT));

  // glitch-free choice of the two buffered clocks: A while SEL is low, B while it is high
  pt_ck12__clkmux2_1 u_mux (.CLK0(clk_a_buf), .CLK1(clk_b_buf), .SEL(SEL), .RESET_B(RESET_B), .GCLK(gclk));
  pt_ck12__clkbuf_4 u_mux_out (.A(gclk), .X(CLK_MUX));

  // divide-by-2/4/8 of clock A
  pt_ck12__clkdiv2_1 u_div2 (.CLK(clk_a_buf), .RESET_B(RESET_B), .Q(div2));
  pt_ck12__clkdiv2_1 u_div4 (.CLK(div2), .RESET_B(RESET_B), .Q(div4));
  pt_ck12__clkdiv2_1 u_div8 (.CLK(div4), .RESET_B(RESET_B), .Q(div8));
  pt_ck12__clkbuf_4 u_div2_out (.A(div2), .X(CLK_A_DIV2));
  pt_ck12__clkbuf_4 u_div4_out (.A(div4), .X(CLK_A_DIV4));
  pt_ck12__clkbuf_4 u_div8_out (.A(div8), .X(CLK_A_DIV8));

  // constants
  pt_ck12__tiehi_1 u_hi (.HI(TIE_HI));
  pt_ck12__tielo_1 u_lo (.LO(TIE_LO));
endmodule
`default_nettype wire
