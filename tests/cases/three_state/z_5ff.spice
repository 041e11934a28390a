* tests/cases/three_state: a stand-in av_sbtbuf_2 whose Z is only a 5 fF capacitor, written by hand
.subckt av_sbtbuf_2 A TE VGND VNB VPB VPWR Z
ra A VGND 1meg
rte TE VGND 1meg
cz Z VGND 5f
.ends av_sbtbuf_2
