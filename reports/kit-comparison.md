# av cells beside their kit-only equivalents

Written by avlatch.compare (`make study`); the figures are those of the run named in each section. Do not edit by hand.

## av_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_1 10.0096 um2, kit-only 10.0096 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 336.1 | 370.5 | 0.91 |
| A -> X fall: transition (ps) | 71.7 | 94.3 | 0.76 |
| A -> X fall: internal energy (fJ) | 20.9 | 24.4 | 0.85 |
| A -> X rise: delay (ps) | 155.0 | 185.1 | 0.84 |
| A -> X rise: transition (ps) | 74.4 | 92.9 | 0.80 |
| A -> X rise: internal energy (fJ) | 11.8 | 13.9 | 0.85 |
| B -> X fall: delay (ps) | 343.8 | 370.0 | 0.93 |
| B -> X fall: transition (ps) | 71.7 | 93.0 | 0.77 |
| B -> X fall: internal energy (fJ) | 20.6 | 23.7 | 0.87 |
| B -> X rise: delay (ps) | 155.4 | 186.2 | 0.83 |
| B -> X rise: transition (ps) | 74.3 | 92.8 | 0.80 |
| B -> X rise: internal energy (fJ) | 10.6 | 15.7 | 0.67 |
| leakage, mean of states (pW) | 4.90 | 6.28 | 0.78 |
| leakage, largest state (pW) | 8.32 | 12.37 | 0.67 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 589.2 | 653.4 | 0.90 |
| A -> X fall: transition (ps) | 120.6 | 158.6 | 0.76 |
| A -> X fall: internal energy (fJ) | 16.5 | 19.1 | 0.87 |
| A -> X rise: delay (ps) | 268.9 | 322.6 | 0.83 |
| A -> X rise: transition (ps) | 120.7 | 148.2 | 0.81 |
| A -> X rise: internal energy (fJ) | 9.5 | 11.1 | 0.86 |
| B -> X fall: delay (ps) | 602.7 | 652.4 | 0.92 |
| B -> X fall: transition (ps) | 120.5 | 156.4 | 0.77 |
| B -> X fall: internal energy (fJ) | 16.2 | 18.7 | 0.87 |
| B -> X rise: delay (ps) | 272.2 | 321.5 | 0.85 |
| B -> X rise: transition (ps) | 120.7 | 148.1 | 0.81 |
| B -> X rise: internal energy (fJ) | 8.5 | 12.5 | 0.68 |
| leakage, mean of states (pW) | 7.93 | 10.26 | 0.77 |
| leakage, largest state (pW) | 10.10 | 12.90 | 0.78 |

## av_c2r_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 with RESET_B

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1; xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2r_1 12.5120 um2, kit-only 16.2656 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 377.3 | 351.5 | 1.07 |
| A -> X fall: transition (ps) | 74.3 | 80.6 | 0.92 |
| A -> X fall: internal energy (fJ) | 27.0 | 36.0 | 0.75 |
| A -> X rise: delay (ps) | 202.3 | 166.4 | 1.22 |
| A -> X rise: transition (ps) | 81.8 | 76.7 | 1.07 |
| A -> X rise: internal energy (fJ) | 15.1 | 24.8 | 0.61 |
| B -> X fall: delay (ps) | 386.5 | 351.4 | 1.10 |
| B -> X fall: transition (ps) | 74.2 | 79.6 | 0.93 |
| B -> X fall: internal energy (fJ) | 27.2 | 35.3 | 0.77 |
| B -> X rise: delay (ps) | 200.7 | 167.7 | 1.20 |
| B -> X rise: transition (ps) | 81.7 | 76.6 | 1.07 |
| B -> X rise: internal energy (fJ) | 13.7 | 26.6 | 0.51 |
| RESET_B -> X fall: delay (ps) | 163.9 | 548.2 | 0.30 |
| RESET_B -> X fall: transition (ps) | 51.9 | 76.7 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 17.0 | 37.6 | 0.45 |
| leakage, mean of states (pW) | 4.41 | 10.25 | 0.43 |
| leakage, largest state (pW) | 7.88 | 20.69 | 0.38 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 609.5 | 623.7 | 0.98 |
| A -> X fall: transition (ps) | 118.0 | 135.8 | 0.87 |
| A -> X fall: internal energy (fJ) | 21.5 | 28.4 | 0.76 |
| A -> X rise: delay (ps) | 350.1 | 295.2 | 1.19 |
| A -> X rise: transition (ps) | 132.8 | 125.2 | 1.06 |
| A -> X rise: internal energy (fJ) | 12.3 | 19.8 | 0.62 |
| B -> X fall: delay (ps) | 625.6 | 623.3 | 1.00 |
| B -> X fall: transition (ps) | 118.0 | 133.9 | 0.88 |
| B -> X fall: internal energy (fJ) | 21.6 | 28.0 | 0.77 |
| B -> X rise: delay (ps) | 348.5 | 294.4 | 1.18 |
| B -> X rise: transition (ps) | 132.7 | 125.0 | 1.06 |
| B -> X rise: internal energy (fJ) | 11.2 | 21.3 | 0.53 |
| RESET_B -> X fall: delay (ps) | 268.2 | 948.7 | 0.28 |
| RESET_B -> X fall: transition (ps) | 85.9 | 127.1 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 13.5 | 29.9 | 0.45 |
| leakage, mean of states (pW) | 12.49 | 17.30 | 0.72 |
| leakage, largest state (pW) | 16.98 | 22.64 | 0.75 |

## av_cd2_1 beside two sky130_fd_sc_hd__or2_1 and sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xa A_T A_F VGND VNB VPB VPWR a sky130_fd_sc_hd__or2_1; xb B_T B_F VGND VNB VPB VPWR b sky130_fd_sc_hd__or2_1; xmaj a b X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cd2_1 20.0192 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_cd2_1 | kit-only | av / kit |
|---|---|---|---|
| A_F -> X fall: delay (ps) | 459.6 | 597.3 | 0.77 |
| A_F -> X fall: transition (ps) | 45.9 | 94.5 | 0.49 |
| A_F -> X fall: internal energy (fJ) | 34.5 | 36.4 | 0.95 |
| A_F -> X rise: delay (ps) | 440.0 | 281.5 | 1.56 |
| A_F -> X rise: transition (ps) | 56.3 | 93.2 | 0.60 |
| A_F -> X rise: internal energy (fJ) | 26.6 | 32.3 | 0.82 |
| A_T -> X fall: delay (ps) | 443.2 | 616.6 | 0.72 |
| A_T -> X fall: transition (ps) | 45.9 | 94.6 | 0.49 |
| A_T -> X fall: internal energy (fJ) | 33.2 | 37.4 | 0.89 |
| A_T -> X rise: delay (ps) | 435.9 | 285.5 | 1.53 |
| A_T -> X rise: transition (ps) | 56.3 | 93.4 | 0.60 |
| A_T -> X rise: internal energy (fJ) | 25.6 | 32.9 | 0.78 |
| B_F -> X fall: delay (ps) | 468.3 | 593.6 | 0.79 |
| B_F -> X fall: transition (ps) | 45.9 | 93.2 | 0.49 |
| B_F -> X fall: internal energy (fJ) | 34.1 | 35.7 | 0.95 |
| B_F -> X rise: delay (ps) | 450.0 | 279.2 | 1.61 |
| B_F -> X rise: transition (ps) | 56.3 | 93.3 | 0.60 |
| B_F -> X rise: internal energy (fJ) | 27.3 | 31.6 | 0.86 |
| B_T -> X fall: delay (ps) | 451.5 | 612.7 | 0.74 |
| B_T -> X fall: transition (ps) | 46.0 | 93.2 | 0.49 |
| B_T -> X fall: internal energy (fJ) | 32.7 | 36.8 | 0.89 |
| B_T -> X rise: delay (ps) | 445.5 | 283.2 | 1.57 |
| B_T -> X rise: transition (ps) | 56.3 | 93.3 | 0.60 |
| B_T -> X rise: internal energy (fJ) | 26.3 | 32.2 | 0.82 |
| leakage, mean of states (pW) | 8.02 | 12.51 | 0.64 |
| leakage, largest state (pW) | 13.58 | 20.89 | 0.65 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_cd2_1 | kit-only | av / kit |
|---|---|---|---|
| A_F -> X fall: delay (ps) | 777.6 | 1049.2 | 0.74 |
| A_F -> X fall: transition (ps) | 78.7 | 158.8 | 0.50 |
| A_F -> X fall: internal energy (fJ) | 27.3 | 28.7 | 0.95 |
| A_F -> X rise: delay (ps) | 771.9 | 475.5 | 1.62 |
| A_F -> X rise: transition (ps) | 94.5 | 149.0 | 0.63 |
| A_F -> X rise: internal energy (fJ) | 21.3 | 25.5 | 0.84 |
| A_T -> X fall: delay (ps) | 751.4 | 1082.5 | 0.69 |
| A_T -> X fall: transition (ps) | 78.7 | 158.9 | 0.50 |
| A_T -> X fall: internal energy (fJ) | 26.3 | 29.4 | 0.90 |
| A_T -> X rise: delay (ps) | 764.6 | 482.0 | 1.59 |
| A_T -> X rise: transition (ps) | 94.4 | 149.0 | 0.63 |
| A_T -> X rise: internal energy (fJ) | 20.4 | 26.0 | 0.78 |
| B_F -> X fall: delay (ps) | 794.6 | 1042.4 | 0.76 |
| B_F -> X fall: transition (ps) | 78.7 | 156.6 | 0.50 |
| B_F -> X fall: internal energy (fJ) | 26.9 | 28.3 | 0.95 |
| B_F -> X rise: delay (ps) | 789.5 | 469.6 | 1.68 |
| B_F -> X rise: transition (ps) | 94.4 | 148.8 | 0.63 |
| B_F -> X rise: internal energy (fJ) | 21.7 | 25.1 | 0.87 |
| B_T -> X fall: delay (ps) | 767.8 | 1075.7 | 0.71 |
| B_T -> X fall: transition (ps) | 78.8 | 156.4 | 0.50 |
| B_T -> X fall: internal energy (fJ) | 25.9 | 29.1 | 0.89 |
| B_T -> X rise: delay (ps) | 781.8 | 475.9 | 1.64 |
| B_T -> X rise: transition (ps) | 94.4 | 148.8 | 0.63 |
| B_T -> X rise: internal energy (fJ) | 20.8 | 25.6 | 0.81 |
| leakage, mean of states (pW) | 16.01 | 26.44 | 0.61 |
| leakage, largest state (pW) | 18.59 | 31.43 | 0.59 |

## av_cfglat_1 beside sky130_fd_sc_hd__dlxtp_1

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cfglat_1 13.7632 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.42 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 385.3 | 246.4 | 1.56 |
| D -> Q fall: transition (ps) | 92.2 | 30.2 | 3.05 |
| D -> Q fall: internal energy (fJ) | 22.6 | 29.4 | 0.77 |
| D -> Q rise: delay (ps) | 164.1 | 349.4 | 0.47 |
| D -> Q rise: transition (ps) | 64.5 | 53.8 | 1.20 |
| D -> Q rise: internal energy (fJ) | 18.8 | 23.0 | 0.82 |
| WE -> Q fall: delay (ps) | 462.6 | 290.8 | 1.59 |
| WE -> Q fall: transition (ps) | 90.8 | 30.4 | 2.99 |
| WE -> Q fall: internal energy (fJ) | 22.6 | 31.4 | 0.72 |
| WE -> Q rise: delay (ps) | 159.6 | 323.4 | 0.49 |
| WE -> Q rise: transition (ps) | 64.4 | 53.7 | 1.20 |
| WE -> Q rise: internal energy (fJ) | 19.9 | 29.7 | 0.67 |
| leakage, mean of states (pW) | 8.35 | 9.03 | 0.93 |
| leakage, largest state (pW) | 12.43 | 12.36 | 1.01 |

### ss_100C_1v60: input slew 79.4 ps, load 4.40 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 682.5 | 424.7 | 1.61 |
| D -> Q fall: transition (ps) | 155.7 | 51.9 | 3.00 |
| D -> Q fall: internal energy (fJ) | 17.8 | 23.3 | 0.76 |
| D -> Q rise: delay (ps) | 293.4 | 579.5 | 0.51 |
| D -> Q rise: transition (ps) | 110.8 | 89.9 | 1.23 |
| D -> Q rise: internal energy (fJ) | 15.1 | 18.4 | 0.82 |
| WE -> Q fall: delay (ps) | 818.7 | 508.1 | 1.61 |
| WE -> Q fall: transition (ps) | 153.4 | 52.1 | 2.94 |
| WE -> Q fall: internal energy (fJ) | 17.7 | 25.0 | 0.71 |
| WE -> Q rise: delay (ps) | 287.4 | 548.2 | 0.52 |
| WE -> Q rise: transition (ps) | 110.7 | 89.8 | 1.23 |
| WE -> Q rise: internal energy (fJ) | 16.0 | 23.9 | 0.67 |
| leakage, mean of states (pW) | 12.84 | 21.31 | 0.60 |
| leakage, largest state (pW) | 15.67 | 21.95 | 0.71 |

## av_drmux2_1 beside two sky130_fd_sc_hd__mux2_1 sharing S

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_1; xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_drmux2_1 20.0192 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.51 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 332.2 | 301.5 | 1.10 |
| A0_F -> X_F fall: transition (ps) | 62.2 | 63.5 | 0.98 |
| A0_F -> X_F fall: internal energy (fJ) | 16.4 | 15.6 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 152.0 | 138.9 | 1.09 |
| A0_F -> X_F rise: transition (ps) | 58.8 | 61.3 | 0.96 |
| A0_F -> X_F rise: internal energy (fJ) | 9.3 | 7.2 | 1.29 |
| A0_T -> X_T fall: delay (ps) | 328.1 | 301.5 | 1.09 |
| A0_T -> X_T fall: transition (ps) | 63.0 | 63.5 | 0.99 |
| A0_T -> X_T fall: internal energy (fJ) | 14.7 | 15.6 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 151.9 | 138.9 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 59.2 | 61.3 | 0.97 |
| A0_T -> X_T rise: internal energy (fJ) | 10.9 | 7.2 | 1.52 |
| A1_F -> X_F fall: delay (ps) | 285.8 | 309.4 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 61.9 | 63.6 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 14.8 | 15.8 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 131.2 | 141.3 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 57.5 | 61.4 | 0.94 |
| A1_F -> X_F rise: internal energy (fJ) | 7.1 | 7.4 | 0.96 |
| A1_T -> X_T fall: delay (ps) | 284.2 | 309.4 | 0.92 |
| A1_T -> X_T fall: transition (ps) | 62.7 | 63.6 | 0.99 |
| A1_T -> X_T fall: internal energy (fJ) | 14.5 | 15.8 | 0.92 |
| A1_T -> X_T rise: delay (ps) | 131.5 | 141.3 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 57.8 | 61.4 | 0.94 |
| A1_T -> X_T rise: internal energy (fJ) | 7.6 | 7.4 | 1.03 |
| S -> X_F fall: delay (ps) | 350.9 | 329.2 | 1.07 |
| S -> X_F fall: transition (ps) | 61.9 | 63.5 | 0.98 |
| S -> X_F fall: internal energy (fJ) | 16.2 | 36.8 | 0.44 |
| S -> X_F rise: delay (ps) | 284.1 | 220.0 | 1.29 |
| S -> X_F rise: transition (ps) | 59.2 | 59.2 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 26.4 | 32.0 | 0.82 |
| S -> X_T fall: delay (ps) | 362.2 | 329.2 | 1.10 |
| S -> X_T fall: transition (ps) | 62.7 | 63.5 | 0.99 |
| S -> X_T fall: internal energy (fJ) | 15.8 | 36.8 | 0.43 |
| S -> X_T rise: delay (ps) | 289.2 | 220.0 | 1.31 |
| S -> X_T rise: transition (ps) | 59.5 | 59.2 | 1.01 |
| S -> X_T rise: internal energy (fJ) | 27.9 | 32.0 | 0.87 |
| leakage, mean of states (pW) | 9.17 | 11.65 | 0.79 |
| leakage, largest state (pW) | 15.19 | 19.21 | 0.79 |

### ss_100C_1v60: input slew 79.4 ps, load 4.52 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 587.3 | 537.2 | 1.09 |
| A0_F -> X_F fall: transition (ps) | 105.6 | 108.6 | 0.97 |
| A0_F -> X_F fall: internal energy (fJ) | 13.2 | 12.5 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 272.7 | 249.3 | 1.09 |
| A0_F -> X_F rise: transition (ps) | 100.2 | 105.2 | 0.95 |
| A0_F -> X_F rise: internal energy (fJ) | 7.6 | 6.0 | 1.27 |
| A0_T -> X_T fall: delay (ps) | 580.4 | 537.2 | 1.08 |
| A0_T -> X_T fall: transition (ps) | 106.7 | 108.6 | 0.98 |
| A0_T -> X_T fall: internal energy (fJ) | 11.8 | 12.5 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 272.7 | 249.3 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 100.7 | 105.2 | 0.96 |
| A0_T -> X_T rise: internal energy (fJ) | 8.9 | 6.0 | 1.48 |
| A1_F -> X_F fall: delay (ps) | 507.4 | 551.7 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 105.5 | 108.6 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 11.8 | 12.6 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 235.8 | 253.7 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 98.1 | 105.3 | 0.93 |
| A1_F -> X_F rise: internal energy (fJ) | 5.9 | 6.2 | 0.96 |
| A1_T -> X_T fall: delay (ps) | 504.2 | 551.7 | 0.91 |
| A1_T -> X_T fall: transition (ps) | 106.7 | 108.6 | 0.98 |
| A1_T -> X_T fall: internal energy (fJ) | 11.5 | 12.6 | 0.92 |
| A1_T -> X_T rise: delay (ps) | 236.3 | 253.7 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 98.5 | 105.3 | 0.94 |
| A1_T -> X_T rise: internal energy (fJ) | 6.3 | 6.2 | 1.02 |
| S -> X_F fall: delay (ps) | 621.9 | 587.1 | 1.06 |
| S -> X_F fall: transition (ps) | 105.4 | 108.4 | 0.97 |
| S -> X_F fall: internal energy (fJ) | 13.0 | 29.2 | 0.44 |
| S -> X_F rise: delay (ps) | 491.6 | 386.0 | 1.27 |
| S -> X_F rise: transition (ps) | 100.5 | 100.6 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 21.2 | 25.6 | 0.83 |
| S -> X_T fall: delay (ps) | 641.5 | 587.1 | 1.09 |
| S -> X_T fall: transition (ps) | 106.7 | 108.4 | 0.98 |
| S -> X_T fall: internal energy (fJ) | 12.7 | 29.2 | 0.43 |
| S -> X_T rise: delay (ps) | 500.7 | 386.0 | 1.30 |
| S -> X_T rise: transition (ps) | 101.1 | 100.6 | 1.00 |
| S -> X_T rise: internal energy (fJ) | 22.4 | 25.6 | 0.88 |
| leakage, mean of states (pW) | 18.48 | 21.12 | 0.88 |
| leakage, largest state (pW) | 21.95 | 25.28 | 0.87 |

## av_sbtbuf_2 beside sky130_fd_sc_hd__ebufn_2 with sky130_fd_sc_hd__inv_1 on TE

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1; xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_sbtbuf_2 15.0144 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 5.91 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 181.5 | 160.2 | 1.13 |
| A -> Z fall: transition (ps) | 53.5 | 45.7 | 1.17 |
| A -> Z fall: internal energy (fJ) | 23.3 | 19.6 | 1.19 |
| A -> Z rise: delay (ps) | 158.8 | 146.6 | 1.08 |
| A -> Z rise: transition (ps) | 99.1 | 94.9 | 1.04 |
| A -> Z rise: internal energy (fJ) | 16.6 | 12.9 | 1.29 |
| TE -> Z fall: delay (ps) | 50.9 | 156.3 | 0.33 |
| TE -> Z fall: transition (ps) | 39.8 | 40.0 | 1.00 |
| TE -> Z fall: internal energy (fJ) | 15.8 | 27.4 | 0.57 |
| TE -> Z rise: delay (ps) | 159.0 | 141.2 | 1.13 |
| TE -> Z rise: transition (ps) | 99.5 | 94.7 | 1.05 |
| TE -> Z rise: internal energy (fJ) | 17.6 | 26.3 | 0.67 |
| TE -> Z off from high: disable time (ps) | 137.4 | 105.7 | 1.30 |
| TE -> Z off from low: disable time (ps) | 11.3 | 138.6 | 0.08 |
| leakage, mean of states (pW) | 4.73 | 5.59 | 0.85 |
| leakage, largest state (pW) | 10.46 | 8.25 | 1.27 |
| leakage, mean of states driving (pW) | 8.02 | 7.01 | 1.14 |
| leakage, mean of states off (pW) | 1.45 | 4.18 | 0.35 |

### ss_100C_1v60: input slew 79.4 ps, load 6.65 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 286.7 | 253.7 | 1.13 |
| A -> Z fall: transition (ps) | 87.4 | 75.8 | 1.15 |
| A -> Z fall: internal energy (fJ) | 18.4 | 15.5 | 1.19 |
| A -> Z rise: delay (ps) | 263.8 | 242.7 | 1.09 |
| A -> Z rise: transition (ps) | 157.0 | 148.3 | 1.06 |
| A -> Z rise: internal energy (fJ) | 13.4 | 10.5 | 1.28 |
| TE -> Z fall: delay (ps) | 90.6 | 256.0 | 0.35 |
| TE -> Z fall: transition (ps) | 71.0 | 69.4 | 1.02 |
| TE -> Z fall: internal energy (fJ) | 12.5 | 21.7 | 0.58 |
| TE -> Z rise: delay (ps) | 263.9 | 227.5 | 1.16 |
| TE -> Z rise: transition (ps) | 157.5 | 148.3 | 1.06 |
| TE -> Z rise: internal energy (fJ) | 14.0 | 20.9 | 0.67 |
| TE -> Z off from high: disable time (ps) | 205.5 | 157.6 | 1.30 |
| TE -> Z off from low: disable time (ps) | 15.5 | 215.8 | 0.07 |
| leakage, mean of states (pW) | 11.91 | 15.50 | 0.77 |
| leakage, largest state (pW) | 17.27 | 19.14 | 0.90 |
| leakage, mean of states driving (pW) | 14.57 | 14.71 | 0.99 |
| leakage, mean of states off (pW) | 9.24 | 16.29 | 0.57 |

## av_th23_1 beside sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__or3_1 and sky130_fd_sc_hd__a21o_1 with X fed back (X = maj(A, B, C) | X & (A | B | C))

Run: `avlatch compare av_c2_1 av_c2r_1 av_cd2_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2 av_th23_1` at commit 2955bd5, 2026-12-21. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B C VGND VNB VPB VPWR m sky130_fd_sc_hd__maj3_1; xor A B C VGND VNB VPB VPWR o sky130_fd_sc_hd__or3_1; xao X o m VGND VNB VPB VPWR X sky130_fd_sc_hd__a21o_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_th23_1 22.5216 um2, kit-only 23.7728 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_th23_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 545.8 | 601.6 | 0.91 |
| A -> X fall: transition (ps) | 46.9 | 49.8 | 0.94 |
| A -> X fall: internal energy (fJ) | 33.8 | 41.7 | 0.81 |
| A -> X rise: delay (ps) | 496.4 | 257.6 | 1.93 |
| A -> X rise: transition (ps) | 56.8 | 76.7 | 0.74 |
| A -> X rise: internal energy (fJ) | 26.8 | 25.1 | 1.07 |
| B -> X fall: delay (ps) | 581.0 | 580.3 | 1.00 |
| B -> X fall: transition (ps) | 46.9 | 49.8 | 0.94 |
| B -> X fall: internal energy (fJ) | 34.2 | 41.4 | 0.83 |
| B -> X rise: delay (ps) | 497.4 | 258.8 | 1.92 |
| B -> X rise: transition (ps) | 56.8 | 76.7 | 0.74 |
| B -> X rise: internal energy (fJ) | 25.2 | 25.5 | 0.99 |
| C -> X fall: delay (ps) | 585.4 | 544.8 | 1.07 |
| C -> X fall: transition (ps) | 46.8 | 49.9 | 0.94 |
| C -> X fall: internal energy (fJ) | 31.8 | 40.9 | 0.78 |
| C -> X rise: delay (ps) | 489.1 | 260.7 | 1.88 |
| C -> X rise: transition (ps) | 56.8 | 76.7 | 0.74 |
| C -> X rise: internal energy (fJ) | 26.2 | 25.9 | 1.01 |
| leakage, mean of states (pW) | 8.45 | 9.89 | 0.86 |
| leakage, largest state (pW) | 16.50 | 19.55 | 0.84 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_th23_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 990.6 | 1032.5 | 0.96 |
| A -> X fall: transition (ps) | 79.7 | 81.1 | 0.98 |
| A -> X fall: internal energy (fJ) | 26.7 | 32.5 | 0.82 |
| A -> X rise: delay (ps) | 886.0 | 432.8 | 2.05 |
| A -> X rise: transition (ps) | 95.6 | 120.0 | 0.80 |
| A -> X rise: internal energy (fJ) | 21.3 | 20.2 | 1.05 |
| B -> X fall: delay (ps) | 1050.2 | 995.9 | 1.05 |
| B -> X fall: transition (ps) | 79.7 | 81.2 | 0.98 |
| B -> X fall: internal energy (fJ) | 27.0 | 32.1 | 0.84 |
| B -> X rise: delay (ps) | 889.8 | 431.9 | 2.06 |
| B -> X rise: transition (ps) | 95.7 | 120.0 | 0.80 |
| B -> X rise: internal energy (fJ) | 19.7 | 20.4 | 0.97 |
| C -> X fall: delay (ps) | 1053.1 | 937.1 | 1.12 |
| C -> X fall: transition (ps) | 79.7 | 81.2 | 0.98 |
| C -> X fall: internal energy (fJ) | 24.8 | 32.0 | 0.78 |
| C -> X rise: delay (ps) | 874.0 | 435.9 | 2.01 |
| C -> X rise: transition (ps) | 95.7 | 120.1 | 0.80 |
| C -> X rise: internal energy (fJ) | 20.8 | 20.7 | 1.00 |
| leakage, mean of states (pW) | 18.15 | 31.44 | 0.58 |
| leakage, largest state (pW) | 21.74 | 32.50 | 0.67 |
