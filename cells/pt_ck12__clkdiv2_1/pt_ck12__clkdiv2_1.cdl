* pt_ck12__clkdiv2_1: Q toggles on each CLK rise; RESET_B low clears Q at once.
* Schematic, written as a circuit (not from the layout).
* A master-slave flop of transmission gates whose master input is the slave's own copy of Q
* (qi), so the one inversion in the master makes the flop toggle. RESET_B acts in both loops:
* the slave's NAND clears Q in either clock phase, and the master's feedback NAND clears the
* master while CLK is high, so a release during CLK high leaves Q low until the next rise.
.SUBCKT pt_ck12__clkdiv2_1 CLK Q RESET_B VGND VNB VPB VPWR
* clock phases: ckn = !CLK, ckp = CLK
XMN0 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master input gate, open while CLK is low: qi -> ma
XMN2 ma ckn qi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ma ckp qi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward: mb = !ma
XMN3 mb ma VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 mb ma VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master feedback: mf = !(mb & RESET_B), back to ma while CLK is high
XMN4 mf mb mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 mn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 mf mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 mf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 ma ckp mf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 ma ckn mf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input gate, open while CLK is high: mb -> sa
XMN7 sa ckp mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 sa ckn mb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward: sb = !(sa & RESET_B)
XMN8 sb sa sn VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN9 sn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP8 sb sa VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP9 sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* slave feedback: qi = !sb, back to sa while CLK is low; qi also feeds the master
XMN10 qi sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 qi sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN11 sa ckn qi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 sa ckp qi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage: Q = !sb
XMN12 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.95 l=0.15
.ENDS pt_ck12__clkdiv2_1
