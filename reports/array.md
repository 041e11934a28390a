# The 2 by 2 array, routed: av cells beside the kit-only twin

Written by avlatch.fabric.arrayreport (`make study`) from each version's OpenROAD-flow-scripts runs (flow/config.mk), its utilisation search (`avlatch utilisation`) and its NULL transient on the layout extracted by Magic (`avlatch nullstudy`); do not edit.

Run: `make study` at commit 5d8d523, 2026-12-21.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area at 70% (um2) | 4169.0 | 4374.2 | 0.95 |
| placed cell area, taps included (um2) | 2831 | 2988 | 0.95 |
| logic instances | 202 | 302 | 0.67 |
| of them av cells | 160 | 0 | - |
| tap cells | 45 | 62 | 0.73 |
| violations left by the detailed router at 70% | 0 | 0 | - |
| highest utilisation routed with no violation | 0.87 | 0.95 or more (the grid's top) | - |
| NULL leakage, transient (nW) | 1.261 | 1.458 | 0.86 |
| NULL leakage, Liberty sum (nW) | 1.043 | 1.482 | 0.70 |
| transient over Liberty sum | 1.21 | 0.98 | 1.23 |
| xor DATA-to-DATA cycle (ns) | 6.01 | 6.03 | 1.00 |
| xor input DATA to z_0 DATA (ns) | 2.85 | 2.66 | 1.07 |
| cycle by OpenSTA, slowest paths (ns) | 4.90 | 4.78 | 1.03 |
| input DATA to z_0 DATA by OpenSTA (ns) | 2.69 | 2.23 | 1.20 |

Logic instances per cell, taps and fill left out:

| version | cell | instances |
|---|---|---|
| av | av_c2_1 | 20 |
| av | av_c2_2 | 4 |
| av | av_c2_4 | 4 |
| av | av_c2r_1 | 16 |
| av | av_cd2_1 | 4 |
| av | av_cfglat_1 | 44 |
| av | av_drmux2_1 | 20 |
| av | av_drmux2_2 | 8 |
| av | av_sbtbuf_2 | 24 |
| av | av_sbtbuf_4 | 8 |
| av | av_th23_1 | 8 |
| av | sky130_fd_sc_hd__buf_1 | 6 |
| av | sky130_fd_sc_hd__conb_1 | 4 |
| av | sky130_fd_sc_hd__inv_1 | 12 |
| av | sky130_fd_sc_hd__mux2_1 | 8 |
| av | sky130_fd_sc_hd__or2_1 | 4 |
| av | sky130_fd_sc_hd__or4_1 | 8 |
| kit | sky130_fd_sc_hd__a21o_1 | 8 |
| kit | sky130_fd_sc_hd__and2_1 | 16 |
| kit | sky130_fd_sc_hd__buf_1 | 6 |
| kit | sky130_fd_sc_hd__conb_1 | 4 |
| kit | sky130_fd_sc_hd__dlxtp_1 | 44 |
| kit | sky130_fd_sc_hd__ebufn_2 | 24 |
| kit | sky130_fd_sc_hd__ebufn_4 | 8 |
| kit | sky130_fd_sc_hd__inv_1 | 44 |
| kit | sky130_fd_sc_hd__maj3_1 | 48 |
| kit | sky130_fd_sc_hd__maj3_2 | 4 |
| kit | sky130_fd_sc_hd__maj3_4 | 4 |
| kit | sky130_fd_sc_hd__mux2_1 | 48 |
| kit | sky130_fd_sc_hd__mux2_2 | 16 |
| kit | sky130_fd_sc_hd__or2_1 | 12 |
| kit | sky130_fd_sc_hd__or3_1 | 8 |
| kit | sky130_fd_sc_hd__or4_1 | 8 |

The utilisation search bisects with placement and global routing, then routes in full from the highest point that passed, at most three times:

- av: points 0.50:pass 0.72:pass 0.83:pass 0.86:pass 0.87:pass 0.88:fail 0.89:fail 0.95:fail; full routes (utilisation:violations) 0.87:0
- kit: points 0.50:pass 0.95:pass; full routes (utilisation:violations) 0.95:0

The NULL leakage is the supply current averaged over the transient's idle window, times 1.8 V, beside the sum of each instance's Liberty leakage (ours, the kit's tt_025C_1v80) in the state that the same transient recorded at its end. The two agree when their ratio lies within 1.5 either way.
- av: ratio 1.21, within the bound
- kit: ratio 0.98, within the bound

The cycle and the latency come from the same transient, whose environment answers every acknowledge at once. OpenSTA gives them again on the routed netlist with its parasitics and the Liberty (`avlatch arraysta`): the slowest x_t[0] rise to z_t[0] rise, and the slowest x_t[0] rise to x_ack[0] fall plus x_t[0] fall to x_ack[0] rise, over every configuration and with no environment. The two agree when each ratio lies within 1.5 either way.
- av: cycle 1.23, latency 1.06, within the bound
- kit: cycle 1.26, latency 1.19, within the bound
