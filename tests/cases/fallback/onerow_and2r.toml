# Fallback test network (R3-1): a one-row column. An and2 whose inverted node st also has a
# reset pfet to VPWR gated by RESET_B, as av_c2r_1's reset pfet, with no nfet beside it (RESET_B
# is low only while A is low, so the pull-down is off during reset): the pfet row has one
# device more than the nfet row, so one column holds a pfet alone.
name = "avt_and2r"
inputs = ["A", "B", "RESET_B"]
outputs = ["X"]
state_node = "st"
holds = "p"                  # the column kind the drawing must hold: a pfet alone

[[stage]]
out = "st"
nfets = ["S", "A", "B"]
pfets = ["P", "A", "B", "RESET_B"]
wn = 0.42                    # um
wp = 0.42

[[stage]]                    # the output inverter, at the kit's inv_1 widths
out = "X"
nfets = "st"
pfets = "st"
wn = 0.65
wp = 1.0
