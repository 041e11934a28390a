* av_c2_4: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_c2_4 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 st A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 st X n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 X st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 st A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 st X p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP6 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP7 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 X st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_c2_4
