* pt_ck12__fill_1: filler, one site. No devices.
.SUBCKT pt_ck12__fill_1 VGND VNB VPB VPWR
.ENDS pt_ck12__fill_1
