* av_th23_1: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_th23_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 st A n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 st B n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 n1 k VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 st A n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN6 st C n3 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN7 n3 k VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN8 k st VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 st C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 st k p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 p1 A p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 p3 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 p1 k p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP5 p4 C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP7 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP8 k st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_th23_1
