* av_sbtbuf_4: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_sbtbuf_4 A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:I VNB:I VPB:I VPWR:I Z:O
XMN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 TE_N TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Z A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Z A_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 n2 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 Z A_N n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 n3 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 Z A_N n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 n4 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 TE_N TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 Z A_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP3 p1 TE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP4 Z A_N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP5 p2 TE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP6 Z A_N p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP7 p3 TE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP8 Z A_N p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XMP9 p4 TE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
.ENDS av_sbtbuf_4
