* pt_ck12__clkmux2_1: glitch-free GCLK from CLK0 (SEL low) or CLK1 (SEL high).
* Schematic, written as a circuit (not from the layout).
* Flop x samples on the fall of its own clock CLKx: its master is open while CLKx is high, its
* slave while CLKx is low. D0 = !(SEL | EN1 | M1), D1 = !(!SEL | EN0 | M0), where Mx is master
* x's output (mfx) and ENx the slave's (enx). RESET_B sits in each master's forward NAND, so a
* low RESET_B clears the master in both clock phases and, through the open slave, clears ENx
* while CLKx is low; while CLKx is high the slave holds, so no pulse is cut.
* GCLK = (CLK0 & EN0) | (CLK1 & EN1).
.SUBCKT pt_ck12__clkmux2_1 CLK0 CLK1 GCLK RESET_B SEL VGND VNB VPB VPWR
* select inverter
XMS0 selb SEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS1 selb SEL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* flop 0: clock inverter
XMA0 ckn0 CLK0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1 ckn0 CLK0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 0: d0 = !(SEL | en1 | mf1)
XMA2 d0 SEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3 d0 en1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA4 d0 mf1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA5 pa0 SEL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA6 pb0 mf1 pa0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA7 d0 en1 pb0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 0: master input gate, open while CLK0 is high
XMA8 ma0 CLK0 d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA9 ma0 ckn0 d0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 0: master forward, mb0 = !(ma0 & RESET_B)
XMA10 mb0 ma0 mn0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA11 mn0 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA12 mb0 ma0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA13 mb0 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 0: master feedback mf0 = !mb0 (M0), back to ma0 while CLK0 is low
XMA14 mf0 mb0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA15 mf0 mb0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA16 ma0 ckn0 mf0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA17 ma0 CLK0 mf0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 0: slave input gate, open while CLK0 is low
XMA18 sa0 ckn0 mb0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA19 sa0 CLK0 mb0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 0: slave forward en0 = !sa0 (EN0)
XMA20 en0 sa0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA21 en0 sa0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* flop 0: slave feedback sf0 = !en0, back to sa0 while CLK0 is high
XMA22 sf0 en0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA23 sf0 en0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMA24 sa0 CLK0 sf0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA25 sa0 ckn0 sf0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* flop 1: clock inverter
XMB0 ckn1 CLK1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB1 ckn1 CLK1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 1: d1 = !(selb | en0 | mf0)
XMB2 d1 selb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB3 d1 en0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB4 d1 mf0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB5 pa1 selb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMB6 pb1 mf0 pa1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMB7 d1 en0 pb1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 1: master input gate, open while CLK1 is high
XMB8 ma1 CLK1 d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB9 ma1 ckn1 d1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* flop 1: master forward, mb1 = !(ma1 & RESET_B)
XMB10 mb1 ma1 mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB11 mn1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB12 mb1 ma1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMB13 mb1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 1: master feedback mf1 = !mb1 (M1), back to ma1 while CLK1 is low
XMB14 mf1 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB15 mf1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMB16 ma1 ckn1 mf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB17 ma1 CLK1 mf1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 1: slave input gate, open while CLK1 is low
XMB18 sa1 ckn1 mb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB19 sa1 CLK1 mb1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* flop 1: slave forward en1 = !sa1 (EN1)
XMB20 en1 sa1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB21 en1 sa1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* flop 1: slave feedback sf1 = !en1, back to sa1 while CLK1 is high
XMB22 sf1 en1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB23 sf1 en1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMB24 sa1 CLK1 sf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB25 sa1 ckn1 sf1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* gating, NAND into NAND: ga = !(CLK0 & en0), gb = !(CLK1 & en1), GCLK = !(ga & gb). Each
* edge passes one series nfet pair and one pfet, so rise and fall track over temperature and
* process; each clock sits next to its NAND's output node.
XMG0 ga CLK0 gn0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG1 gn0 en0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG2 ga CLK0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMG3 ga en0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMG4 gb CLK1 gn1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG5 gn1 en1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG6 gb CLK1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMG7 gb en1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
* output NAND, two fingers a device
XMO0 GCLK ga go VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMO1 GCLK ga go VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMO2 go gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMO3 go gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMO4 GCLK ga VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMO5 GCLK ga VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMO6 GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
XMO7 GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.29 l=0.15
.ENDS pt_ck12__clkmux2_1
