* pt_ck12__clkbuf_2: X = A, two inverters. Schematic, written as a circuit (not from the layout).
* Stage 2 is two fingers of stage 1's size: drive 2, fanout 2 from stage 1.
.SUBCKT pt_ck12__clkbuf_2 A VGND VNB VPB VPWR X
* stage 1: A -> n1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* stage 2: n1 -> X, two fingers
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS pt_ck12__clkbuf_2
