* av_cd2_1: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_cd2_1 A_T A_F B_T B_F VGND VNB VPB VPWR X
*.PININFO A_T:I A_F:I B_T:I B_F:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 st A_T n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 st A_F n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 n1 B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 n1 B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 n1 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN5 st B_T n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN6 st B_F n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN7 n2 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN8 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 st A_T p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 p2 A_F p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 p1 B_F p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 p3 B_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 p1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP5 st X p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 p4 B_T p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP7 p5 B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP8 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_cd2_1
