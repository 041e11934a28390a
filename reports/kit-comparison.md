# av cells beside their kit-only equivalents

Written by avlatch.compare (`make study`); the figures are those of the run named in each section. Do not edit by hand.

## av_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_1 10.0096 um2, kit-only 10.0096 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 335.8 | 370.3 | 0.91 |
| A -> X fall: transition (ps) | 71.6 | 94.4 | 0.76 |
| A -> X fall: internal energy (fJ) | 20.9 | 24.6 | 0.85 |
| A -> X rise: delay (ps) | 154.9 | 185.1 | 0.84 |
| A -> X rise: transition (ps) | 74.2 | 92.8 | 0.80 |
| A -> X rise: internal energy (fJ) | 11.8 | 14.1 | 0.83 |
| B -> X fall: delay (ps) | 343.6 | 369.9 | 0.93 |
| B -> X fall: transition (ps) | 71.6 | 93.1 | 0.77 |
| B -> X fall: internal energy (fJ) | 20.8 | 23.7 | 0.88 |
| B -> X rise: delay (ps) | 155.4 | 186.0 | 0.84 |
| B -> X rise: transition (ps) | 74.1 | 92.7 | 0.80 |
| B -> X rise: internal energy (fJ) | 10.6 | 15.6 | 0.68 |
| leakage, mean of states (pW) | 4.90 | 6.28 | 0.78 |
| leakage, largest state (pW) | 8.32 | 12.37 | 0.67 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 588.5 | 653.0 | 0.90 |
| A -> X fall: transition (ps) | 120.3 | 158.5 | 0.76 |
| A -> X fall: internal energy (fJ) | 16.5 | 19.3 | 0.86 |
| A -> X rise: delay (ps) | 268.7 | 322.5 | 0.83 |
| A -> X rise: transition (ps) | 120.5 | 148.0 | 0.81 |
| A -> X rise: internal energy (fJ) | 9.5 | 11.3 | 0.84 |
| B -> X fall: delay (ps) | 602.2 | 652.2 | 0.92 |
| B -> X fall: transition (ps) | 120.2 | 156.3 | 0.77 |
| B -> X fall: internal energy (fJ) | 16.4 | 18.8 | 0.87 |
| B -> X rise: delay (ps) | 272.2 | 321.2 | 0.85 |
| B -> X rise: transition (ps) | 120.5 | 147.8 | 0.82 |
| B -> X rise: internal energy (fJ) | 8.6 | 12.5 | 0.69 |
| leakage, mean of states (pW) | 7.93 | 10.26 | 0.77 |
| leakage, largest state (pW) | 10.10 | 12.90 | 0.78 |

## av_c2_2 beside sky130_fd_sc_hd__maj3_2 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_2`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_2 12.5120 um2, kit-only 11.2608 um2.

### tt_025C_1v80: input slew 53.1 ps, load 4.24 fF

| figure | av_c2_2 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 326.1 | 324.4 | 1.01 |
| A -> X fall: transition (ps) | 64.3 | 78.4 | 0.82 |
| A -> X fall: internal energy (fJ) | 30.3 | 33.1 | 0.91 |
| A -> X rise: delay (ps) | 182.5 | 194.9 | 0.94 |
| A -> X rise: transition (ps) | 59.4 | 69.4 | 0.86 |
| A -> X rise: internal energy (fJ) | 18.0 | 19.6 | 0.92 |
| B -> X fall: delay (ps) | 318.2 | 318.4 | 1.00 |
| B -> X fall: transition (ps) | 64.3 | 77.6 | 0.83 |
| B -> X fall: internal energy (fJ) | 29.4 | 31.7 | 0.93 |
| B -> X rise: delay (ps) | 177.0 | 198.2 | 0.89 |
| B -> X rise: transition (ps) | 59.5 | 69.4 | 0.86 |
| B -> X rise: internal energy (fJ) | 16.6 | 21.3 | 0.78 |
| leakage, mean of states (pW) | 5.14 | 6.02 | 0.85 |
| leakage, largest state (pW) | 5.59 | 8.16 | 0.68 |

### ss_100C_1v60: input slew 79.4 ps, load 5.45 fF

| figure | av_c2_2 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 517.1 | 522.9 | 0.99 |
| A -> X fall: transition (ps) | 99.7 | 124.0 | 0.80 |
| A -> X fall: internal energy (fJ) | 24.0 | 25.9 | 0.92 |
| A -> X rise: delay (ps) | 325.0 | 347.9 | 0.93 |
| A -> X rise: transition (ps) | 98.9 | 114.7 | 0.86 |
| A -> X rise: internal energy (fJ) | 14.6 | 15.8 | 0.93 |
| B -> X fall: delay (ps) | 505.4 | 511.6 | 0.99 |
| B -> X fall: transition (ps) | 99.8 | 122.1 | 0.82 |
| B -> X fall: internal energy (fJ) | 23.2 | 25.0 | 0.93 |
| B -> X rise: delay (ps) | 317.4 | 350.9 | 0.90 |
| B -> X rise: transition (ps) | 98.9 | 114.5 | 0.86 |
| B -> X rise: internal energy (fJ) | 13.6 | 17.2 | 0.79 |
| leakage, mean of states (pW) | 13.50 | 11.69 | 1.15 |
| leakage, largest state (pW) | 17.49 | 16.98 | 1.03 |

## av_c2_4 beside sky130_fd_sc_hd__maj3_4 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_4`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_4 16.2656 um2, kit-only 13.7632 um2.

### tt_025C_1v80: input slew 53.1 ps, load 5.11 fF

| figure | av_c2_4 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 422.9 | 330.9 | 1.28 |
| A -> X fall: transition (ps) | 86.3 | 74.6 | 1.16 |
| A -> X fall: internal energy (fJ) | 43.0 | 54.5 | 0.79 |
| A -> X rise: delay (ps) | 223.6 | 184.9 | 1.21 |
| A -> X rise: transition (ps) | 58.9 | 57.8 | 1.02 |
| A -> X rise: internal energy (fJ) | 30.6 | 32.9 | 0.93 |
| B -> X fall: delay (ps) | 429.0 | 326.5 | 1.31 |
| B -> X fall: transition (ps) | 86.3 | 74.1 | 1.16 |
| B -> X fall: internal energy (fJ) | 43.1 | 52.7 | 0.82 |
| B -> X rise: delay (ps) | 221.6 | 188.2 | 1.18 |
| B -> X rise: transition (ps) | 58.9 | 57.8 | 1.02 |
| B -> X rise: internal energy (fJ) | 29.1 | 35.6 | 0.82 |
| leakage, mean of states (pW) | 8.05 | 9.18 | 0.88 |
| leakage, largest state (pW) | 10.96 | 11.28 | 0.97 |

### ss_100C_1v60: input slew 79.4 ps, load 6.57 fF

| figure | av_c2_4 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 670.7 | 519.0 | 1.29 |
| A -> X fall: transition (ps) | 131.6 | 113.1 | 1.16 |
| A -> X fall: internal energy (fJ) | 33.4 | 42.6 | 0.78 |
| A -> X rise: delay (ps) | 401.6 | 311.7 | 1.29 |
| A -> X rise: transition (ps) | 100.5 | 93.2 | 1.08 |
| A -> X rise: internal energy (fJ) | 24.7 | 26.5 | 0.93 |
| B -> X fall: delay (ps) | 682.2 | 511.0 | 1.33 |
| B -> X fall: transition (ps) | 131.6 | 112.2 | 1.17 |
| B -> X fall: internal energy (fJ) | 33.5 | 41.5 | 0.81 |
| B -> X rise: delay (ps) | 400.3 | 315.7 | 1.27 |
| B -> X rise: transition (ps) | 100.4 | 93.0 | 1.08 |
| B -> X rise: internal energy (fJ) | 23.5 | 28.7 | 0.82 |
| leakage, mean of states (pW) | 18.43 | 23.04 | 0.80 |
| leakage, largest state (pW) | 27.17 | 28.65 | 0.95 |

## av_c2r_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 with RESET_B

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1; xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2r_1 12.5120 um2, kit-only 16.2656 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 377.1 | 351.4 | 1.07 |
| A -> X fall: transition (ps) | 74.2 | 80.6 | 0.92 |
| A -> X fall: internal energy (fJ) | 26.9 | 36.1 | 0.75 |
| A -> X rise: delay (ps) | 202.3 | 166.5 | 1.21 |
| A -> X rise: transition (ps) | 81.8 | 76.6 | 1.07 |
| A -> X rise: internal energy (fJ) | 15.1 | 25.0 | 0.61 |
| B -> X fall: delay (ps) | 386.4 | 351.3 | 1.10 |
| B -> X fall: transition (ps) | 74.2 | 79.6 | 0.93 |
| B -> X fall: internal energy (fJ) | 27.3 | 35.2 | 0.78 |
| B -> X rise: delay (ps) | 200.8 | 167.6 | 1.20 |
| B -> X rise: transition (ps) | 81.8 | 76.5 | 1.07 |
| B -> X rise: internal energy (fJ) | 13.7 | 26.5 | 0.52 |
| RESET_B -> X fall: delay (ps) | 163.8 | 547.9 | 0.30 |
| RESET_B -> X fall: transition (ps) | 51.8 | 76.8 | 0.67 |
| RESET_B -> X fall: internal energy (fJ) | 17.1 | 37.5 | 0.46 |
| leakage, mean of states (pW) | 4.41 | 10.25 | 0.43 |
| leakage, largest state (pW) | 7.88 | 20.69 | 0.38 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 608.9 | 623.5 | 0.98 |
| A -> X fall: transition (ps) | 117.9 | 135.9 | 0.87 |
| A -> X fall: internal energy (fJ) | 21.4 | 28.5 | 0.75 |
| A -> X rise: delay (ps) | 349.9 | 295.3 | 1.18 |
| A -> X rise: transition (ps) | 132.9 | 125.1 | 1.06 |
| A -> X rise: internal energy (fJ) | 12.3 | 20.0 | 0.61 |
| B -> X fall: delay (ps) | 625.4 | 623.2 | 1.00 |
| B -> X fall: transition (ps) | 117.8 | 133.9 | 0.88 |
| B -> X fall: internal energy (fJ) | 21.7 | 27.9 | 0.78 |
| B -> X rise: delay (ps) | 348.6 | 294.3 | 1.18 |
| B -> X rise: transition (ps) | 132.9 | 124.8 | 1.07 |
| B -> X rise: internal energy (fJ) | 11.2 | 21.2 | 0.53 |
| RESET_B -> X fall: delay (ps) | 267.9 | 948.2 | 0.28 |
| RESET_B -> X fall: transition (ps) | 85.8 | 127.3 | 0.67 |
| RESET_B -> X fall: internal energy (fJ) | 13.6 | 29.8 | 0.46 |
| leakage, mean of states (pW) | 12.49 | 17.30 | 0.72 |
| leakage, largest state (pW) | 16.98 | 22.64 | 0.75 |

## av_cd2_1 beside two sky130_fd_sc_hd__or2_1 and sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xa A_T A_F VGND VNB VPB VPWR a sky130_fd_sc_hd__or2_1; xb B_T B_F VGND VNB VPB VPWR b sky130_fd_sc_hd__or2_1; xmaj a b X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cd2_1 21.2704 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_cd2_1 | kit-only | av / kit |
|---|---|---|---|
| A_F -> X fall: delay (ps) | 468.1 | 597.5 | 0.78 |
| A_F -> X fall: transition (ps) | 122.4 | 94.4 | 1.30 |
| A_F -> X fall: internal energy (fJ) | 31.4 | 36.6 | 0.86 |
| A_F -> X rise: delay (ps) | 244.1 | 281.5 | 0.87 |
| A_F -> X rise: transition (ps) | 115.0 | 93.3 | 1.23 |
| A_F -> X rise: internal energy (fJ) | 26.3 | 32.5 | 0.81 |
| A_T -> X fall: delay (ps) | 401.2 | 616.4 | 0.65 |
| A_T -> X fall: transition (ps) | 122.4 | 94.4 | 1.30 |
| A_T -> X fall: internal energy (fJ) | 29.4 | 37.7 | 0.78 |
| A_T -> X rise: delay (ps) | 232.6 | 285.4 | 0.82 |
| A_T -> X rise: transition (ps) | 114.4 | 93.4 | 1.23 |
| A_T -> X rise: internal energy (fJ) | 24.8 | 33.1 | 0.75 |
| B_F -> X fall: delay (ps) | 523.7 | 593.9 | 0.88 |
| B_F -> X fall: transition (ps) | 122.4 | 93.2 | 1.31 |
| B_F -> X fall: internal energy (fJ) | 35.6 | 35.7 | 1.00 |
| B_F -> X rise: delay (ps) | 248.1 | 279.3 | 0.89 |
| B_F -> X rise: transition (ps) | 114.9 | 93.3 | 1.23 |
| B_F -> X rise: internal energy (fJ) | 22.5 | 31.6 | 0.71 |
| B_T -> X fall: delay (ps) | 544.4 | 612.8 | 0.89 |
| B_T -> X fall: transition (ps) | 122.4 | 93.2 | 1.31 |
| B_T -> X fall: internal energy (fJ) | 37.4 | 36.8 | 1.02 |
| B_T -> X rise: delay (ps) | 240.5 | 283.2 | 0.85 |
| B_T -> X rise: transition (ps) | 114.1 | 93.2 | 1.22 |
| B_T -> X rise: internal energy (fJ) | 20.5 | 32.1 | 0.64 |
| leakage, mean of states (pW) | 3.59 | 12.51 | 0.29 |
| leakage, largest state (pW) | 5.51 | 20.89 | 0.26 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_cd2_1 | kit-only | av / kit |
|---|---|---|---|
| A_F -> X fall: delay (ps) | 770.0 | 1049.2 | 0.73 |
| A_F -> X fall: transition (ps) | 192.5 | 158.6 | 1.21 |
| A_F -> X fall: internal energy (fJ) | 25.2 | 28.9 | 0.87 |
| A_F -> X rise: delay (ps) | 410.2 | 475.6 | 0.86 |
| A_F -> X rise: transition (ps) | 180.3 | 148.9 | 1.21 |
| A_F -> X rise: internal energy (fJ) | 21.1 | 25.6 | 0.82 |
| A_T -> X fall: delay (ps) | 664.7 | 1082.0 | 0.61 |
| A_T -> X fall: transition (ps) | 192.7 | 158.7 | 1.21 |
| A_T -> X fall: internal energy (fJ) | 23.7 | 29.7 | 0.80 |
| A_T -> X rise: delay (ps) | 390.4 | 481.9 | 0.81 |
| A_T -> X rise: transition (ps) | 179.3 | 148.9 | 1.20 |
| A_T -> X rise: internal energy (fJ) | 19.8 | 26.2 | 0.75 |
| B_F -> X fall: delay (ps) | 847.2 | 1042.6 | 0.81 |
| B_F -> X fall: transition (ps) | 192.6 | 156.4 | 1.23 |
| B_F -> X fall: internal energy (fJ) | 28.0 | 28.3 | 0.99 |
| B_F -> X rise: delay (ps) | 417.0 | 469.8 | 0.89 |
| B_F -> X rise: transition (ps) | 180.0 | 148.8 | 1.21 |
| B_F -> X rise: internal energy (fJ) | 18.0 | 25.0 | 0.72 |
| B_T -> X fall: delay (ps) | 876.9 | 1075.5 | 0.82 |
| B_T -> X fall: transition (ps) | 192.6 | 156.4 | 1.23 |
| B_T -> X fall: internal energy (fJ) | 29.2 | 29.1 | 1.00 |
| B_T -> X rise: delay (ps) | 403.5 | 476.1 | 0.85 |
| B_T -> X rise: transition (ps) | 179.1 | 148.8 | 1.20 |
| B_T -> X rise: internal energy (fJ) | 16.4 | 25.5 | 0.64 |
| leakage, mean of states (pW) | 18.82 | 26.44 | 0.71 |
| leakage, largest state (pW) | 30.79 | 31.43 | 0.98 |

## av_cfglat_1 beside sky130_fd_sc_hd__dlxtp_1

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cfglat_1 13.7632 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.42 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 385.2 | 246.3 | 1.56 |
| D -> Q fall: transition (ps) | 92.3 | 30.2 | 3.06 |
| D -> Q fall: internal energy (fJ) | 22.6 | 29.4 | 0.77 |
| D -> Q rise: delay (ps) | 164.0 | 349.6 | 0.47 |
| D -> Q rise: transition (ps) | 64.3 | 53.7 | 1.20 |
| D -> Q rise: internal energy (fJ) | 18.7 | 23.0 | 0.81 |
| WE -> Q fall: delay (ps) | 462.5 | 291.1 | 1.59 |
| WE -> Q fall: transition (ps) | 90.6 | 30.3 | 2.99 |
| WE -> Q fall: internal energy (fJ) | 22.8 | 31.4 | 0.73 |
| WE -> Q rise: delay (ps) | 159.5 | 323.4 | 0.49 |
| WE -> Q rise: transition (ps) | 64.2 | 53.8 | 1.19 |
| WE -> Q rise: internal energy (fJ) | 20.1 | 29.7 | 0.68 |
| leakage, mean of states (pW) | 8.35 | 9.03 | 0.93 |
| leakage, largest state (pW) | 12.43 | 12.36 | 1.01 |

### ss_100C_1v60: input slew 79.4 ps, load 4.40 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 682.0 | 424.5 | 1.61 |
| D -> Q fall: transition (ps) | 155.4 | 51.8 | 3.00 |
| D -> Q fall: internal energy (fJ) | 17.8 | 23.3 | 0.76 |
| D -> Q rise: delay (ps) | 293.1 | 579.7 | 0.51 |
| D -> Q rise: transition (ps) | 110.7 | 89.8 | 1.23 |
| D -> Q rise: internal energy (fJ) | 15.1 | 18.4 | 0.82 |
| WE -> Q fall: delay (ps) | 818.7 | 508.7 | 1.61 |
| WE -> Q fall: transition (ps) | 153.2 | 52.0 | 2.94 |
| WE -> Q fall: internal energy (fJ) | 18.0 | 25.0 | 0.72 |
| WE -> Q rise: delay (ps) | 287.3 | 548.7 | 0.52 |
| WE -> Q rise: transition (ps) | 110.5 | 89.8 | 1.23 |
| WE -> Q rise: internal energy (fJ) | 16.2 | 23.9 | 0.68 |
| leakage, mean of states (pW) | 12.84 | 21.31 | 0.60 |
| leakage, largest state (pW) | 15.67 | 21.95 | 0.71 |

## av_drmux2_1 beside two sky130_fd_sc_hd__mux2_1 sharing S

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_1; xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_drmux2_1 20.0192 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.51 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 331.9 | 301.2 | 1.10 |
| A0_F -> X_F fall: transition (ps) | 62.4 | 63.7 | 0.98 |
| A0_F -> X_F fall: internal energy (fJ) | 16.4 | 15.6 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 152.0 | 138.9 | 1.09 |
| A0_F -> X_F rise: transition (ps) | 58.8 | 61.3 | 0.96 |
| A0_F -> X_F rise: internal energy (fJ) | 9.2 | 7.2 | 1.29 |
| A0_T -> X_T fall: delay (ps) | 327.8 | 301.2 | 1.09 |
| A0_T -> X_T fall: transition (ps) | 63.1 | 63.7 | 0.99 |
| A0_T -> X_T fall: internal energy (fJ) | 14.7 | 15.6 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 151.9 | 138.9 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 59.1 | 61.3 | 0.96 |
| A0_T -> X_T rise: internal energy (fJ) | 10.8 | 7.2 | 1.51 |
| A1_F -> X_F fall: delay (ps) | 285.5 | 309.1 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 62.0 | 63.7 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 14.8 | 15.8 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 131.3 | 141.3 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 57.6 | 61.3 | 0.94 |
| A1_F -> X_F rise: internal energy (fJ) | 7.1 | 7.4 | 0.96 |
| A1_T -> X_T fall: delay (ps) | 283.9 | 309.1 | 0.92 |
| A1_T -> X_T fall: transition (ps) | 62.8 | 63.7 | 0.99 |
| A1_T -> X_T fall: internal energy (fJ) | 14.5 | 15.8 | 0.92 |
| A1_T -> X_T rise: delay (ps) | 131.5 | 141.3 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 57.8 | 61.3 | 0.94 |
| A1_T -> X_T rise: internal energy (fJ) | 7.6 | 7.4 | 1.03 |
| S -> X_F fall: delay (ps) | 351.0 | 329.1 | 1.07 |
| S -> X_F fall: transition (ps) | 62.1 | 63.6 | 0.98 |
| S -> X_F fall: internal energy (fJ) | 16.1 | 36.7 | 0.44 |
| S -> X_F rise: delay (ps) | 283.7 | 219.9 | 1.29 |
| S -> X_F rise: transition (ps) | 59.2 | 59.2 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 26.3 | 46.1 | 0.57 |
| S -> X_T fall: delay (ps) | 362.2 | 329.1 | 1.10 |
| S -> X_T fall: transition (ps) | 62.8 | 63.6 | 0.99 |
| S -> X_T fall: internal energy (fJ) | 15.8 | 36.7 | 0.43 |
| S -> X_T rise: delay (ps) | 288.8 | 219.9 | 1.31 |
| S -> X_T rise: transition (ps) | 59.5 | 59.2 | 1.01 |
| S -> X_T rise: internal energy (fJ) | 27.8 | 46.1 | 0.60 |
| leakage, mean of states (pW) | 9.17 | 11.65 | 0.79 |
| leakage, largest state (pW) | 15.19 | 19.21 | 0.79 |

### ss_100C_1v60: input slew 79.4 ps, load 4.52 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 586.6 | 536.7 | 1.09 |
| A0_F -> X_F fall: transition (ps) | 105.8 | 108.8 | 0.97 |
| A0_F -> X_F fall: internal energy (fJ) | 13.1 | 12.5 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 272.8 | 249.3 | 1.09 |
| A0_F -> X_F rise: transition (ps) | 100.0 | 105.2 | 0.95 |
| A0_F -> X_F rise: internal energy (fJ) | 7.5 | 6.0 | 1.26 |
| A0_T -> X_T fall: delay (ps) | 579.4 | 536.7 | 1.08 |
| A0_T -> X_T fall: transition (ps) | 107.0 | 108.8 | 0.98 |
| A0_T -> X_T fall: internal energy (fJ) | 11.7 | 12.5 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 272.8 | 249.3 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 100.7 | 105.2 | 0.96 |
| A0_T -> X_T rise: internal energy (fJ) | 8.8 | 6.0 | 1.47 |
| A1_F -> X_F fall: delay (ps) | 506.9 | 551.1 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 105.7 | 108.9 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 11.8 | 12.6 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 235.9 | 253.7 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 98.1 | 105.3 | 0.93 |
| A1_F -> X_F rise: internal energy (fJ) | 5.9 | 6.1 | 0.95 |
| A1_T -> X_T fall: delay (ps) | 503.6 | 551.1 | 0.91 |
| A1_T -> X_T fall: transition (ps) | 107.0 | 108.9 | 0.98 |
| A1_T -> X_T fall: internal energy (fJ) | 11.5 | 12.6 | 0.91 |
| A1_T -> X_T rise: delay (ps) | 236.4 | 253.7 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 98.5 | 105.3 | 0.94 |
| A1_T -> X_T rise: internal energy (fJ) | 6.3 | 6.1 | 1.02 |
| S -> X_F fall: delay (ps) | 621.8 | 586.8 | 1.06 |
| S -> X_F fall: transition (ps) | 105.7 | 108.8 | 0.97 |
| S -> X_F fall: internal energy (fJ) | 12.9 | 36.7 | 0.35 |
| S -> X_F rise: delay (ps) | 490.9 | 385.8 | 1.27 |
| S -> X_F rise: transition (ps) | 100.7 | 100.7 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 21.1 | 36.8 | 0.57 |
| S -> X_T fall: delay (ps) | 641.5 | 586.8 | 1.09 |
| S -> X_T fall: transition (ps) | 106.9 | 108.8 | 0.98 |
| S -> X_T fall: internal energy (fJ) | 12.7 | 36.7 | 0.35 |
| S -> X_T rise: delay (ps) | 500.1 | 385.8 | 1.30 |
| S -> X_T rise: transition (ps) | 101.1 | 100.7 | 1.00 |
| S -> X_T rise: internal energy (fJ) | 22.3 | 36.8 | 0.61 |
| leakage, mean of states (pW) | 18.48 | 21.12 | 0.88 |
| leakage, largest state (pW) | 21.95 | 25.28 | 0.87 |

## av_drmux2_2 beside two sky130_fd_sc_hd__mux2_2 sharing S

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_2; xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_2`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_drmux2_2 23.7728 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 4.21 fF

| figure | av_drmux2_2 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 297.0 | 271.6 | 1.09 |
| A0_F -> X_F fall: transition (ps) | 58.2 | 55.1 | 1.06 |
| A0_F -> X_F fall: internal energy (fJ) | 23.0 | 21.1 | 1.09 |
| A0_F -> X_F rise: delay (ps) | 176.9 | 159.4 | 1.11 |
| A0_F -> X_F rise: transition (ps) | 52.7 | 48.2 | 1.09 |
| A0_F -> X_F rise: internal energy (fJ) | 17.8 | 14.5 | 1.23 |
| A0_T -> X_T fall: delay (ps) | 302.2 | 271.6 | 1.11 |
| A0_T -> X_T fall: transition (ps) | 58.3 | 55.1 | 1.06 |
| A0_T -> X_T fall: internal energy (fJ) | 23.0 | 21.1 | 1.09 |
| A0_T -> X_T rise: delay (ps) | 180.2 | 159.4 | 1.13 |
| A0_T -> X_T rise: transition (ps) | 52.7 | 48.2 | 1.09 |
| A0_T -> X_T rise: internal energy (fJ) | 18.3 | 14.5 | 1.26 |
| A1_F -> X_F fall: delay (ps) | 261.5 | 269.7 | 0.97 |
| A1_F -> X_F fall: transition (ps) | 58.1 | 55.2 | 1.05 |
| A1_F -> X_F fall: internal energy (fJ) | 22.4 | 21.4 | 1.05 |
| A1_F -> X_F rise: delay (ps) | 151.1 | 157.0 | 0.96 |
| A1_F -> X_F rise: transition (ps) | 51.0 | 47.8 | 1.07 |
| A1_F -> X_F rise: internal energy (fJ) | 13.5 | 13.5 | 1.00 |
| A1_T -> X_T fall: delay (ps) | 262.1 | 269.7 | 0.97 |
| A1_T -> X_T fall: transition (ps) | 58.2 | 55.2 | 1.05 |
| A1_T -> X_T fall: internal energy (fJ) | 22.3 | 21.4 | 1.04 |
| A1_T -> X_T rise: delay (ps) | 151.7 | 157.0 | 0.97 |
| A1_T -> X_T rise: transition (ps) | 51.1 | 47.8 | 1.07 |
| A1_T -> X_T rise: internal energy (fJ) | 13.7 | 13.5 | 1.01 |
| S -> X_F fall: delay (ps) | 337.2 | 326.6 | 1.03 |
| S -> X_F fall: transition (ps) | 58.1 | 55.2 | 1.05 |
| S -> X_F fall: internal energy (fJ) | 22.4 | 36.1 | 0.62 |
| S -> X_F rise: delay (ps) | 280.9 | 236.4 | 1.19 |
| S -> X_F rise: transition (ps) | 52.8 | 48.2 | 1.09 |
| S -> X_F rise: internal energy (fJ) | 38.3 | 57.9 | 0.66 |
| S -> X_T fall: delay (ps) | 344.8 | 326.6 | 1.06 |
| S -> X_T fall: transition (ps) | 58.2 | 55.2 | 1.05 |
| S -> X_T fall: internal energy (fJ) | 22.6 | 36.1 | 0.62 |
| S -> X_T rise: delay (ps) | 284.8 | 236.4 | 1.20 |
| S -> X_T rise: transition (ps) | 52.8 | 48.2 | 1.10 |
| S -> X_T rise: internal energy (fJ) | 39.0 | 57.9 | 0.67 |
| leakage, mean of states (pW) | 11.04 | 12.62 | 0.88 |
| leakage, largest state (pW) | 13.70 | 16.24 | 0.84 |

### ss_100C_1v60: input slew 79.4 ps, load 5.41 fF

| figure | av_drmux2_2 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 476.1 | 438.5 | 1.09 |
| A0_F -> X_F fall: transition (ps) | 90.4 | 86.5 | 1.05 |
| A0_F -> X_F fall: internal energy (fJ) | 18.3 | 16.8 | 1.09 |
| A0_F -> X_F rise: delay (ps) | 319.9 | 288.9 | 1.11 |
| A0_F -> X_F rise: transition (ps) | 89.6 | 83.1 | 1.08 |
| A0_F -> X_F rise: internal energy (fJ) | 14.5 | 11.8 | 1.23 |
| A0_T -> X_T fall: delay (ps) | 484.7 | 438.5 | 1.11 |
| A0_T -> X_T fall: transition (ps) | 90.6 | 86.5 | 1.05 |
| A0_T -> X_T fall: internal energy (fJ) | 18.3 | 16.8 | 1.09 |
| A0_T -> X_T rise: delay (ps) | 325.9 | 288.9 | 1.13 |
| A0_T -> X_T rise: transition (ps) | 89.7 | 83.1 | 1.08 |
| A0_T -> X_T rise: internal energy (fJ) | 14.9 | 11.8 | 1.26 |
| A1_F -> X_F fall: delay (ps) | 420.1 | 435.8 | 0.96 |
| A1_F -> X_F fall: transition (ps) | 90.4 | 86.7 | 1.04 |
| A1_F -> X_F fall: internal energy (fJ) | 17.8 | 17.0 | 1.05 |
| A1_F -> X_F rise: delay (ps) | 272.7 | 283.7 | 0.96 |
| A1_F -> X_F rise: transition (ps) | 86.6 | 82.5 | 1.05 |
| A1_F -> X_F rise: internal energy (fJ) | 11.0 | 11.1 | 1.00 |
| A1_T -> X_T fall: delay (ps) | 421.2 | 435.8 | 0.97 |
| A1_T -> X_T fall: transition (ps) | 90.7 | 86.7 | 1.05 |
| A1_T -> X_T fall: internal energy (fJ) | 17.7 | 17.0 | 1.04 |
| A1_T -> X_T rise: delay (ps) | 273.8 | 283.7 | 0.97 |
| A1_T -> X_T rise: transition (ps) | 86.7 | 82.5 | 1.05 |
| A1_T -> X_T rise: internal energy (fJ) | 11.1 | 11.1 | 1.01 |
| S -> X_F fall: delay (ps) | 550.4 | 534.1 | 1.03 |
| S -> X_F fall: transition (ps) | 90.5 | 86.7 | 1.04 |
| S -> X_F fall: internal energy (fJ) | 17.9 | 29.1 | 0.61 |
| S -> X_F rise: delay (ps) | 472.8 | 409.2 | 1.16 |
| S -> X_F rise: transition (ps) | 89.6 | 83.1 | 1.08 |
| S -> X_F rise: internal energy (fJ) | 30.9 | 46.0 | 0.67 |
| S -> X_T fall: delay (ps) | 562.6 | 534.1 | 1.05 |
| S -> X_T fall: transition (ps) | 90.7 | 86.7 | 1.05 |
| S -> X_T fall: internal energy (fJ) | 18.0 | 29.1 | 0.62 |
| S -> X_T rise: delay (ps) | 479.8 | 409.2 | 1.17 |
| S -> X_T rise: transition (ps) | 89.7 | 83.1 | 1.08 |
| S -> X_T rise: internal energy (fJ) | 31.5 | 46.0 | 0.68 |
| leakage, mean of states (pW) | 27.55 | 24.57 | 1.12 |
| leakage, largest state (pW) | 31.16 | 29.11 | 1.07 |

## av_sbtbuf_2 beside sky130_fd_sc_hd__ebufn_2 with sky130_fd_sc_hd__inv_1 on TE

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1; xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_sbtbuf_2 15.0144 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 5.91 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 181.2 | 160.1 | 1.13 |
| A -> Z fall: transition (ps) | 53.4 | 45.7 | 1.17 |
| A -> Z fall: internal energy (fJ) | 23.3 | 19.6 | 1.19 |
| A -> Z rise: delay (ps) | 158.8 | 146.7 | 1.08 |
| A -> Z rise: transition (ps) | 99.2 | 95.0 | 1.04 |
| A -> Z rise: internal energy (fJ) | 16.6 | 12.9 | 1.28 |
| TE -> Z fall: delay (ps) | 50.9 | 156.4 | 0.33 |
| TE -> Z fall: transition (ps) | 39.9 | 40.0 | 1.00 |
| TE -> Z fall: internal energy (fJ) | 15.7 | 27.4 | 0.57 |
| TE -> Z rise: delay (ps) | 159.0 | 141.3 | 1.13 |
| TE -> Z rise: transition (ps) | 99.4 | 94.8 | 1.05 |
| TE -> Z rise: internal energy (fJ) | 17.6 | 26.3 | 0.67 |
| TE -> Z off from high: disable time (ps) | 137.5 | 105.7 | 1.30 |
| TE -> Z off from low: disable time (ps) | 10.7 | 138.8 | 0.08 |
| leakage, mean of states (pW) | 4.73 | 5.59 | 0.85 |
| leakage, largest state (pW) | 10.46 | 8.25 | 1.27 |
| leakage, mean of states driving (pW) | 8.02 | 7.01 | 1.14 |
| leakage, mean of states off (pW) | 1.45 | 4.18 | 0.35 |

### ss_100C_1v60: input slew 79.4 ps, load 6.65 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 286.1 | 253.5 | 1.13 |
| A -> Z fall: transition (ps) | 87.3 | 75.7 | 1.15 |
| A -> Z fall: internal energy (fJ) | 18.4 | 15.5 | 1.19 |
| A -> Z rise: delay (ps) | 263.7 | 242.8 | 1.09 |
| A -> Z rise: transition (ps) | 157.2 | 148.4 | 1.06 |
| A -> Z rise: internal energy (fJ) | 13.4 | 10.5 | 1.27 |
| TE -> Z fall: delay (ps) | 90.6 | 256.1 | 0.35 |
| TE -> Z fall: transition (ps) | 71.0 | 69.4 | 1.02 |
| TE -> Z fall: internal energy (fJ) | 12.5 | 21.7 | 0.58 |
| TE -> Z rise: delay (ps) | 263.9 | 227.6 | 1.16 |
| TE -> Z rise: transition (ps) | 157.7 | 148.4 | 1.06 |
| TE -> Z rise: internal energy (fJ) | 14.0 | 20.9 | 0.67 |
| TE -> Z off from high: disable time (ps) | 205.5 | 157.7 | 1.30 |
| TE -> Z off from low: disable time (ps) | 15.0 | 215.9 | 0.07 |
| leakage, mean of states (pW) | 11.91 | 15.50 | 0.77 |
| leakage, largest state (pW) | 17.27 | 19.14 | 0.90 |
| leakage, mean of states driving (pW) | 14.57 | 14.71 | 0.99 |
| leakage, mean of states off (pW) | 9.24 | 16.29 | 0.57 |

## av_sbtbuf_4 beside sky130_fd_sc_hd__ebufn_4 with sky130_fd_sc_hd__inv_1 on TE

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1; xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_sbtbuf_4 21.2704 um2, kit-only 20.0192 um2.

### tt_025C_1v80: input slew 53.1 ps, load 9.01 fF

| figure | av_sbtbuf_4 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 213.5 | 167.5 | 1.27 |
| A -> Z fall: transition (ps) | 58.1 | 43.9 | 1.32 |
| A -> Z fall: internal energy (fJ) | 33.9 | 34.1 | 0.99 |
| A -> Z rise: delay (ps) | 195.6 | 139.1 | 1.41 |
| A -> Z rise: transition (ps) | 115.9 | 79.0 | 1.47 |
| A -> Z rise: internal energy (fJ) | 24.6 | 25.0 | 0.98 |
| TE -> Z fall: delay (ps) | 49.0 | 169.3 | 0.29 |
| TE -> Z fall: transition (ps) | 34.4 | 35.9 | 0.96 |
| TE -> Z fall: internal energy (fJ) | 24.1 | 51.1 | 0.47 |
| TE -> Z rise: delay (ps) | 192.0 | 142.5 | 1.35 |
| TE -> Z rise: transition (ps) | 116.2 | 79.7 | 1.46 |
| TE -> Z rise: internal energy (fJ) | 26.7 | 49.3 | 0.54 |
| TE -> Z off from high: disable time (ps) | 176.7 | 126.5 | 1.40 |
| TE -> Z off from low: disable time (ps) | 13.7 | 170.3 | 0.08 |
| leakage, mean of states (pW) | 5.52 | 7.36 | 0.75 |
| leakage, largest state (pW) | 13.06 | 13.97 | 0.94 |
| leakage, mean of states driving (pW) | 9.53 | 10.21 | 0.93 |
| leakage, mean of states off (pW) | 1.51 | 4.50 | 0.33 |

### ss_100C_1v60: input slew 79.4 ps, load 9.87 fF

| figure | av_sbtbuf_4 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 333.6 | 255.1 | 1.31 |
| A -> Z fall: transition (ps) | 90.0 | 68.3 | 1.32 |
| A -> Z fall: internal energy (fJ) | 26.6 | 27.0 | 0.99 |
| A -> Z rise: delay (ps) | 322.6 | 221.0 | 1.46 |
| A -> Z rise: transition (ps) | 181.4 | 121.0 | 1.50 |
| A -> Z rise: internal energy (fJ) | 19.9 | 20.3 | 0.98 |
| TE -> Z fall: delay (ps) | 87.0 | 271.0 | 0.32 |
| TE -> Z fall: transition (ps) | 60.4 | 60.2 | 1.00 |
| TE -> Z fall: internal energy (fJ) | 18.9 | 40.2 | 0.47 |
| TE -> Z rise: delay (ps) | 317.8 | 227.4 | 1.40 |
| TE -> Z rise: transition (ps) | 181.8 | 122.4 | 1.49 |
| TE -> Z rise: internal energy (fJ) | 21.3 | 39.0 | 0.55 |
| TE -> Z off from high: disable time (ps) | 265.0 | 184.4 | 1.44 |
| TE -> Z off from low: disable time (ps) | 21.8 | 255.1 | 0.09 |
| leakage, mean of states (pW) | 16.50 | 26.03 | 0.63 |
| leakage, largest state (pW) | 28.02 | 35.00 | 0.80 |
| leakage, mean of states driving (pW) | 20.04 | 29.10 | 0.69 |
| leakage, mean of states off (pW) | 12.96 | 22.97 | 0.56 |

## av_th23_1 beside sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__or3_1 and sky130_fd_sc_hd__a21o_1 with X fed back (X = maj(A, B, C) | X & (A | B | C))

Run: `avlatch compare av_c2_1 av_c2_2 av_c2_4 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_drmux2_2 av_sbtbuf_2 av_sbtbuf_4 av_th23_1` at commit 5d8d523, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B C VGND VNB VPB VPWR m sky130_fd_sc_hd__maj3_1; xor A B C VGND VNB VPB VPWR o sky130_fd_sc_hd__or3_1; xao X o m VGND VNB VPB VPWR X sky130_fd_sc_hd__a21o_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_th23_1 23.7728 um2, kit-only 23.7728 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_th23_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 468.8 | 601.5 | 0.78 |
| A -> X fall: transition (ps) | 88.7 | 49.8 | 1.78 |
| A -> X fall: internal energy (fJ) | 39.8 | 42.6 | 0.94 |
| A -> X rise: delay (ps) | 233.8 | 257.7 | 0.91 |
| A -> X rise: transition (ps) | 75.6 | 76.6 | 0.99 |
| A -> X rise: internal energy (fJ) | 27.7 | 25.1 | 1.10 |
| B -> X fall: delay (ps) | 466.2 | 580.0 | 0.80 |
| B -> X fall: transition (ps) | 88.7 | 49.8 | 1.78 |
| B -> X fall: internal energy (fJ) | 38.9 | 42.3 | 0.92 |
| B -> X rise: delay (ps) | 233.8 | 258.7 | 0.90 |
| B -> X rise: transition (ps) | 75.7 | 76.7 | 0.99 |
| B -> X rise: internal energy (fJ) | 27.6 | 25.7 | 1.07 |
| C -> X fall: delay (ps) | 370.6 | 544.6 | 0.68 |
| C -> X fall: transition (ps) | 88.6 | 49.8 | 1.78 |
| C -> X fall: internal energy (fJ) | 38.8 | 41.6 | 0.93 |
| C -> X rise: delay (ps) | 220.1 | 260.6 | 0.84 |
| C -> X rise: transition (ps) | 72.1 | 76.5 | 0.94 |
| C -> X rise: internal energy (fJ) | 23.4 | 26.1 | 0.90 |
| leakage, mean of states (pW) | 5.47 | 9.89 | 0.55 |
| leakage, largest state (pW) | 7.17 | 19.55 | 0.37 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_th23_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 762.7 | 1032.2 | 0.74 |
| A -> X fall: transition (ps) | 143.7 | 81.1 | 1.77 |
| A -> X fall: internal energy (fJ) | 31.5 | 33.5 | 0.94 |
| A -> X rise: delay (ps) | 408.3 | 432.8 | 0.94 |
| A -> X rise: transition (ps) | 129.6 | 120.0 | 1.08 |
| A -> X rise: internal energy (fJ) | 22.5 | 20.3 | 1.11 |
| B -> X fall: delay (ps) | 758.3 | 995.3 | 0.76 |
| B -> X fall: transition (ps) | 143.7 | 81.1 | 1.77 |
| B -> X fall: internal energy (fJ) | 30.5 | 33.2 | 0.92 |
| B -> X rise: delay (ps) | 409.5 | 431.7 | 0.95 |
| B -> X rise: transition (ps) | 129.7 | 119.8 | 1.08 |
| B -> X rise: internal energy (fJ) | 22.4 | 20.6 | 1.09 |
| C -> X fall: delay (ps) | 613.8 | 936.6 | 0.66 |
| C -> X fall: transition (ps) | 143.5 | 81.1 | 1.77 |
| C -> X fall: internal energy (fJ) | 30.9 | 32.8 | 0.94 |
| C -> X rise: delay (ps) | 383.9 | 435.7 | 0.88 |
| C -> X rise: transition (ps) | 119.9 | 120.1 | 1.00 |
| C -> X rise: internal energy (fJ) | 20.2 | 20.9 | 0.96 |
| leakage, mean of states (pW) | 19.65 | 31.44 | 0.62 |
| leakage, largest state (pW) | 32.92 | 32.50 | 1.01 |
