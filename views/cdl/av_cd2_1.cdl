* av_cd2_1: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_cd2_1 A_T A_F B_T B_F VGND VNB VPB VPWR X
*.PININFO A_T:I A_F:I B_T:I B_F:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 a_n A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 a_n A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 b_n B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 b_n B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 m a_n n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n1 b_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 m k n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n2 a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 n2 b_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 k m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 X k VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 a_n A_T p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 p1 A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 b_n B_T p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 m a_n p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 p3 b_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 m k p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 p4 a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 p4 b_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 k m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 X k VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_cd2_1
