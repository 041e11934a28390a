* av_cfglat_1: CDL, written by avlatch.netlist from avlatch/catalog.py; do not edit
.SUBCKT av_cfglat_1 D WE VGND VNB VPB VPWR Q
*.PININFO D:I WE:I VGND:I VNB:I VPB:I VPWR:I Q:O
XMN0 WE_N WE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 st D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 WE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 st fb n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 WE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 fb st VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 Q st VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 WE_N WE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 st D p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 p1 WE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 st fb p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 p2 WE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 fb st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 Q st VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS av_cfglat_1
