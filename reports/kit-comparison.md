# av cells beside their kit-only equivalents (architecture section 4)

Written by avlatch.compare (`make study`); the figures are those of the run named in each section. Do not edit by hand.

## av_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1` at commit 06408af, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_1 10.0096 um2, kit-only 10.0096 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 336.8 | 370.5 | 0.91 |
| A -> X fall: transition (ps) | 72.7 | 94.5 | 0.77 |
| A -> X fall: internal energy (fJ) | 20.7 | 24.3 | 0.85 |
| A -> X rise: delay (ps) | 155.2 | 185.1 | 0.84 |
| A -> X rise: transition (ps) | 74.7 | 93.6 | 0.80 |
| A -> X rise: internal energy (fJ) | 11.9 | 13.9 | 0.86 |
| B -> X fall: delay (ps) | 342.7 | 370.1 | 0.93 |
| B -> X fall: transition (ps) | 72.7 | 93.3 | 0.78 |
| B -> X fall: internal energy (fJ) | 20.5 | 23.6 | 0.87 |
| B -> X rise: delay (ps) | 155.4 | 186.2 | 0.83 |
| B -> X rise: transition (ps) | 74.6 | 93.6 | 0.80 |
| B -> X rise: internal energy (fJ) | 10.7 | 15.6 | 0.68 |
| leakage, mean of states (pW) | 4.90 | 6.28 | 0.78 |
| leakage, largest state (pW) | 8.32 | 12.37 | 0.67 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 590.6 | 653.5 | 0.90 |
| A -> X fall: transition (ps) | 122.1 | 158.6 | 0.77 |
| A -> X fall: internal energy (fJ) | 16.5 | 19.1 | 0.86 |
| A -> X rise: delay (ps) | 269.1 | 322.5 | 0.83 |
| A -> X rise: transition (ps) | 121.3 | 149.6 | 0.81 |
| A -> X rise: internal energy (fJ) | 9.5 | 11.1 | 0.86 |
| B -> X fall: delay (ps) | 600.9 | 652.7 | 0.92 |
| B -> X fall: transition (ps) | 121.6 | 156.4 | 0.78 |
| B -> X fall: internal energy (fJ) | 16.2 | 18.7 | 0.87 |
| B -> X rise: delay (ps) | 272.1 | 321.3 | 0.85 |
| B -> X rise: transition (ps) | 121.1 | 149.5 | 0.81 |
| B -> X rise: internal energy (fJ) | 8.5 | 12.5 | 0.68 |
| leakage, mean of states (pW) | 7.93 | 10.26 | 0.77 |
| leakage, largest state (pW) | 10.10 | 12.90 | 0.78 |

## av_c2r_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 with RESET_B

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1` at commit 06408af, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1; xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2r_1 12.5120 um2, kit-only 16.2656 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 379.5 | 351.4 | 1.08 |
| A -> X fall: transition (ps) | 75.7 | 81.1 | 0.93 |
| A -> X fall: internal energy (fJ) | 27.3 | 36.0 | 0.76 |
| A -> X rise: delay (ps) | 204.6 | 166.6 | 1.23 |
| A -> X rise: transition (ps) | 81.9 | 77.1 | 1.06 |
| A -> X rise: internal energy (fJ) | 15.0 | 24.8 | 0.61 |
| B -> X fall: delay (ps) | 389.5 | 351.4 | 1.11 |
| B -> X fall: transition (ps) | 75.3 | 80.0 | 0.94 |
| B -> X fall: internal energy (fJ) | 27.4 | 35.3 | 0.78 |
| B -> X rise: delay (ps) | 201.0 | 167.8 | 1.20 |
| B -> X rise: transition (ps) | 82.2 | 77.0 | 1.07 |
| B -> X rise: internal energy (fJ) | 13.8 | 26.6 | 0.52 |
| RESET_B -> X fall: delay (ps) | 164.5 | 547.8 | 0.30 |
| RESET_B -> X fall: transition (ps) | 52.6 | 77.0 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 17.4 | 37.5 | 0.46 |
| leakage, mean of states (pW) | 4.41 | 10.25 | 0.43 |
| leakage, largest state (pW) | 7.88 | 20.69 | 0.38 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 613.0 | 623.3 | 0.98 |
| A -> X fall: transition (ps) | 120.3 | 136.6 | 0.88 |
| A -> X fall: internal energy (fJ) | 21.8 | 28.4 | 0.77 |
| A -> X rise: delay (ps) | 353.7 | 294.9 | 1.20 |
| A -> X rise: transition (ps) | 133.5 | 125.9 | 1.06 |
| A -> X rise: internal energy (fJ) | 12.2 | 19.8 | 0.62 |
| B -> X fall: delay (ps) | 630.4 | 623.5 | 1.01 |
| B -> X fall: transition (ps) | 119.7 | 134.7 | 0.89 |
| B -> X fall: internal energy (fJ) | 21.7 | 28.0 | 0.78 |
| B -> X rise: delay (ps) | 348.6 | 294.1 | 1.19 |
| B -> X rise: transition (ps) | 133.2 | 125.6 | 1.06 |
| B -> X rise: internal energy (fJ) | 11.4 | 21.2 | 0.54 |
| RESET_B -> X fall: delay (ps) | 269.0 | 948.5 | 0.28 |
| RESET_B -> X fall: transition (ps) | 87.1 | 128.0 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 13.7 | 29.8 | 0.46 |
| leakage, mean of states (pW) | 12.49 | 17.30 | 0.72 |
| leakage, largest state (pW) | 16.98 | 22.64 | 0.75 |

## av_cfglat_1 beside sky130_fd_sc_hd__dlxtp_1

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1` at commit 06408af, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cfglat_1 13.7632 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.42 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 382.6 | 246.6 | 1.55 |
| D -> Q fall: transition (ps) | 92.2 | 30.5 | 3.03 |
| D -> Q fall: internal energy (fJ) | 22.3 | 29.4 | 0.76 |
| D -> Q rise: delay (ps) | 163.1 | 349.6 | 0.47 |
| D -> Q rise: transition (ps) | 64.7 | 54.0 | 1.20 |
| D -> Q rise: internal energy (fJ) | 18.6 | 23.0 | 0.81 |
| WE -> Q fall: delay (ps) | 453.0 | 290.8 | 1.56 |
| WE -> Q fall: transition (ps) | 90.6 | 30.6 | 2.97 |
| WE -> Q fall: internal energy (fJ) | 21.9 | 31.4 | 0.70 |
| WE -> Q rise: delay (ps) | 160.0 | 323.3 | 0.50 |
| WE -> Q rise: transition (ps) | 64.6 | 53.8 | 1.20 |
| WE -> Q rise: internal energy (fJ) | 19.7 | 29.7 | 0.66 |
| leakage, mean of states (pW) | 8.35 | 9.03 | 0.93 |
| leakage, largest state (pW) | 12.43 | 12.36 | 1.01 |

### ss_100C_1v60: input slew 79.4 ps, load 4.40 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 677.4 | 424.9 | 1.59 |
| D -> Q fall: transition (ps) | 156.0 | 52.2 | 2.99 |
| D -> Q fall: internal energy (fJ) | 17.5 | 23.3 | 0.75 |
| D -> Q rise: delay (ps) | 291.3 | 580.0 | 0.50 |
| D -> Q rise: transition (ps) | 111.2 | 90.0 | 1.24 |
| D -> Q rise: internal energy (fJ) | 15.0 | 18.3 | 0.82 |
| WE -> Q fall: delay (ps) | 801.8 | 508.2 | 1.58 |
| WE -> Q fall: transition (ps) | 153.3 | 52.5 | 2.92 |
| WE -> Q fall: internal energy (fJ) | 17.2 | 25.0 | 0.69 |
| WE -> Q rise: delay (ps) | 288.0 | 547.7 | 0.53 |
| WE -> Q rise: transition (ps) | 110.6 | 90.1 | 1.23 |
| WE -> Q rise: internal energy (fJ) | 15.8 | 23.9 | 0.66 |
| leakage, mean of states (pW) | 12.84 | 21.31 | 0.60 |
| leakage, largest state (pW) | 15.67 | 21.95 | 0.71 |
