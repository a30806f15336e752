* pt_ck12__clkbuf_4: X = A, two inverters. Schematic, written as a circuit (not from the layout).
* Stage 1's pfet is wider than stage 2's: stage 1 drives a light load and stage 2 a heavy one,
* so one p/n ratio cannot give both the same rise and fall.
.SUBCKT pt_ck12__clkbuf_4 A VGND VNB VPB VPWR X
* stage 1: A -> n1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* stage 2: n1 -> X, four fingers
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS pt_ck12__clkbuf_4
