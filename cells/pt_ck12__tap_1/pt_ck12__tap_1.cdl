* pt_ck12__tap_1: well and substrate ties. No devices.
* The n-well is tied to VPWR and the p-substrate to VGND inside the cell; as in the
* kit's tap cell, they are not separate ports.
.SUBCKT pt_ck12__tap_1 VGND VPWR
.ENDS pt_ck12__tap_1
