* a hand-written netlist in the form Magic writes: two cells of the array and a fill cell
.subckt av_c2_1 VNB VPB VGND VPWR A B X
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 VNB VPB VGND VPWR A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt sky130_fd_sc_hd__fill_1 VNB VPB VGND VPWR
.ends
.subckt top a b y VDD VSS
Xc2 VSS VDD VSS VDD a b
+ m av_c2_1
Xinv VSS VDD VSS VDD m y sky130_fd_sc_hd__inv_1
Xfill VSS VDD VSS VDD sky130_fd_sc_hd__fill_1
.ends
