# Fallback test network (R3-1): a split column. A three-state inverter with its enable inverted
# inside (the function of sky130_fd_sc_hd__einvp_1; a latch's clocked inverter has the same
# pair): the nfet gated by TE can stand in one column with the pfet gated by TE_B, as a latch's
# WE and WE_N.
name = "avt_einv"
inputs = ["A", "TE"]
outputs = ["Z"]
state_node = ""
holds = "split"              # the column kind the drawing must hold

[[stage]]                    # TE_B, the inverted enable
out = "TE_B"
nfets = "TE"
pfets = "TE"
wn = 0.42                    # um
wp = 0.42

[[stage]]                    # Z = !A while TE = 1, else high impedance
out = "Z"
nfets = ["S", "TE", "A"]
pfets = ["S", "TE_B", "A"]
wn = 0.42
wp = 0.42
