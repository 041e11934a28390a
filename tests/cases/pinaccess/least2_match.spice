* The circuit of pa_least2 (tests/cases/pinaccess/least2.lef): signal ports A and Y.
.subckt pa_least2 A VGND VNB VPB VPWR Y
.ends
