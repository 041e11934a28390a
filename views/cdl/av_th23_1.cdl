* av_th23_1: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_th23_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 m_n A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 m_n C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 o_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 o_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 o_n C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 y o_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 y k n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n3 m_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 k y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 X k VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 m_n A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 m_n C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 o_n A p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 p3 B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 p4 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 y o_n p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 p5 k VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 p5 m_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 k y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP12 X k VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_th23_1
