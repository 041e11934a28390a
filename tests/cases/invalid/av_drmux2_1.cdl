* av_drmux2_1: dual-rail 2:1 mux as CDL, written by hand for tests/test_invalid.py
.SUBCKT av_drmux2_1 A0_T A0_F A1_T A1_F S VGND VNB VPB VPWR X_T X_F
*.PININFO A0_T:I A0_F:I A1_T:I A1_F:I S:I VGND:I VNB:I VPB:I VPWR:I X_T:O X_F:O
* select inverter
XMN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* true rail
XMN1 yt S nt1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 nt1 A1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 yt S_N nt2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 nt2 A0_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 pt1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 pt1 A1_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 yt S_N pt1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 yt A0_T pt1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 X_T yt VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 X_T yt VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* false rail
XMN6 yf S nf1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 nf1 A1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 yf S_N nf2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 nf2 A0_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 pf1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP7 pf1 A1_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 yf S_N pf1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP9 yf A0_F pf1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 X_F yf VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 X_F yf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_drmux2_1
