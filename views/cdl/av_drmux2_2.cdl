* av_drmux2_2: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_drmux2_2 A0_T A0_F A1_T A1_F S VGND VNB VPB VPWR X_T X_F
*.PININFO A0_T:I A0_F:I A1_T:I A1_F:I S:I VGND:I VNB:I VPB:I VPWR:I X_T:O X_F:O
XMN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 m_T S n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 A1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 m_T S_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 A0_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X_T m_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 X_T m_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 m_F S n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 n3 A1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 m_F S_N n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n4 A0_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 X_F m_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 X_F m_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 m_T S p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 m_T A1_T p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p1 S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p1 A0_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 X_T m_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP6 X_T m_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP7 m_F S p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP8 m_F A1_F p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 p2 S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP10 p2 A0_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 X_F m_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP12 X_F m_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_drmux2_2
