* pa_least2 with a signal port B that the LEF lacks: the counts are not this circuit's.
.subckt pa_least2 A B VGND VNB VPB VPWR Y
.ends
