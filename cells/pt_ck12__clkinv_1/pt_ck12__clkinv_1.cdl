* pt_ck12__clkinv_1: Y = !A. Schematic, written as a circuit (not from the layout).
.SUBCKT pt_ck12__clkinv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ENDS pt_ck12__clkinv_1
