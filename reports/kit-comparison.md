# av cells beside their kit-only equivalents

Written by avlatch.compare (`make study`); the figures are those of the run named in each section. Do not edit by hand.

## av_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2` at commit 40ca326, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2_1 10.0096 um2, kit-only 10.0096 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 336.0 | 370.5 | 0.91 |
| A -> X fall: transition (ps) | 72.1 | 94.5 | 0.76 |
| A -> X fall: internal energy (fJ) | 20.8 | 24.3 | 0.85 |
| A -> X rise: delay (ps) | 155.1 | 185.1 | 0.84 |
| A -> X rise: transition (ps) | 74.9 | 93.6 | 0.80 |
| A -> X rise: internal energy (fJ) | 11.8 | 13.9 | 0.85 |
| B -> X fall: delay (ps) | 343.5 | 370.1 | 0.93 |
| B -> X fall: transition (ps) | 72.2 | 93.3 | 0.77 |
| B -> X fall: internal energy (fJ) | 20.6 | 23.6 | 0.87 |
| B -> X rise: delay (ps) | 155.6 | 186.2 | 0.84 |
| B -> X rise: transition (ps) | 74.9 | 93.6 | 0.80 |
| B -> X rise: internal energy (fJ) | 10.6 | 15.6 | 0.68 |
| leakage, mean of states (pW) | 4.90 | 6.28 | 0.78 |
| leakage, largest state (pW) | 8.32 | 12.37 | 0.67 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 588.9 | 653.5 | 0.90 |
| A -> X fall: transition (ps) | 121.3 | 158.6 | 0.77 |
| A -> X fall: internal energy (fJ) | 16.5 | 19.1 | 0.87 |
| A -> X rise: delay (ps) | 268.8 | 322.5 | 0.83 |
| A -> X rise: transition (ps) | 121.4 | 149.6 | 0.81 |
| A -> X rise: internal energy (fJ) | 9.5 | 11.1 | 0.86 |
| B -> X fall: delay (ps) | 602.4 | 652.7 | 0.92 |
| B -> X fall: transition (ps) | 120.9 | 156.4 | 0.77 |
| B -> X fall: internal energy (fJ) | 16.2 | 18.7 | 0.87 |
| B -> X rise: delay (ps) | 272.2 | 321.3 | 0.85 |
| B -> X rise: transition (ps) | 121.5 | 149.5 | 0.81 |
| B -> X rise: internal energy (fJ) | 8.5 | 12.5 | 0.68 |
| leakage, mean of states (pW) | 7.93 | 10.26 | 0.77 |
| leakage, largest state (pW) | 10.10 | 12.90 | 0.78 |

## av_c2r_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 with RESET_B

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2` at commit 40ca326, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1; xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_c2r_1 12.5120 um2, kit-only 16.2656 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.39 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 377.2 | 351.4 | 1.07 |
| A -> X fall: transition (ps) | 74.5 | 81.1 | 0.92 |
| A -> X fall: internal energy (fJ) | 26.8 | 36.0 | 0.75 |
| A -> X rise: delay (ps) | 202.3 | 166.6 | 1.21 |
| A -> X rise: transition (ps) | 82.1 | 77.1 | 1.06 |
| A -> X rise: internal energy (fJ) | 15.2 | 24.8 | 0.61 |
| B -> X fall: delay (ps) | 386.5 | 351.4 | 1.10 |
| B -> X fall: transition (ps) | 75.1 | 80.0 | 0.94 |
| B -> X fall: internal energy (fJ) | 27.1 | 35.3 | 0.77 |
| B -> X rise: delay (ps) | 200.8 | 167.8 | 1.20 |
| B -> X rise: transition (ps) | 82.0 | 77.0 | 1.06 |
| B -> X rise: internal energy (fJ) | 13.7 | 26.6 | 0.52 |
| RESET_B -> X fall: delay (ps) | 163.8 | 547.8 | 0.30 |
| RESET_B -> X fall: transition (ps) | 52.2 | 77.0 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 17.0 | 37.5 | 0.45 |
| leakage, mean of states (pW) | 4.41 | 10.25 | 0.43 |
| leakage, largest state (pW) | 7.88 | 20.69 | 0.38 |

### ss_100C_1v60: input slew 79.4 ps, load 4.36 fF

| figure | av_c2r_1 | kit-only | av / kit |
|---|---|---|---|
| A -> X fall: delay (ps) | 609.4 | 623.3 | 0.98 |
| A -> X fall: transition (ps) | 119.0 | 136.6 | 0.87 |
| A -> X fall: internal energy (fJ) | 21.5 | 28.4 | 0.76 |
| A -> X rise: delay (ps) | 350.0 | 294.9 | 1.19 |
| A -> X rise: transition (ps) | 133.4 | 125.9 | 1.06 |
| A -> X rise: internal energy (fJ) | 12.2 | 19.8 | 0.62 |
| B -> X fall: delay (ps) | 625.6 | 623.5 | 1.00 |
| B -> X fall: transition (ps) | 118.8 | 134.7 | 0.88 |
| B -> X fall: internal energy (fJ) | 21.6 | 28.0 | 0.77 |
| B -> X rise: delay (ps) | 348.5 | 294.1 | 1.19 |
| B -> X rise: transition (ps) | 133.5 | 125.6 | 1.06 |
| B -> X rise: internal energy (fJ) | 11.1 | 21.2 | 0.52 |
| RESET_B -> X fall: delay (ps) | 268.0 | 948.5 | 0.28 |
| RESET_B -> X fall: transition (ps) | 86.5 | 128.0 | 0.68 |
| RESET_B -> X fall: internal energy (fJ) | 13.5 | 29.8 | 0.45 |
| leakage, mean of states (pW) | 12.49 | 17.30 | 0.72 |
| leakage, largest state (pW) | 16.98 | 22.64 | 0.75 |

## av_cfglat_1 beside sky130_fd_sc_hd__dlxtp_1

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2` at commit 40ca326, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_cfglat_1 13.7632 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.42 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 385.1 | 246.6 | 1.56 |
| D -> Q fall: transition (ps) | 93.1 | 30.5 | 3.06 |
| D -> Q fall: internal energy (fJ) | 22.4 | 29.4 | 0.76 |
| D -> Q rise: delay (ps) | 164.1 | 349.6 | 0.47 |
| D -> Q rise: transition (ps) | 64.9 | 54.0 | 1.20 |
| D -> Q rise: internal energy (fJ) | 18.8 | 23.0 | 0.82 |
| WE -> Q fall: delay (ps) | 462.6 | 290.8 | 1.59 |
| WE -> Q fall: transition (ps) | 91.6 | 30.6 | 3.00 |
| WE -> Q fall: internal energy (fJ) | 22.6 | 31.4 | 0.72 |
| WE -> Q rise: delay (ps) | 159.6 | 323.3 | 0.49 |
| WE -> Q rise: transition (ps) | 65.0 | 53.8 | 1.21 |
| WE -> Q rise: internal energy (fJ) | 20.0 | 29.7 | 0.67 |
| leakage, mean of states (pW) | 8.35 | 9.03 | 0.93 |
| leakage, largest state (pW) | 12.43 | 12.36 | 1.01 |

### ss_100C_1v60: input slew 79.4 ps, load 4.40 fF

| figure | av_cfglat_1 | kit-only | av / kit |
|---|---|---|---|
| D -> Q fall: delay (ps) | 682.0 | 424.9 | 1.61 |
| D -> Q fall: transition (ps) | 156.5 | 52.2 | 3.00 |
| D -> Q fall: internal energy (fJ) | 17.7 | 23.3 | 0.76 |
| D -> Q rise: delay (ps) | 293.2 | 580.0 | 0.51 |
| D -> Q rise: transition (ps) | 111.8 | 90.0 | 1.24 |
| D -> Q rise: internal energy (fJ) | 15.1 | 18.3 | 0.82 |
| WE -> Q fall: delay (ps) | 818.3 | 508.2 | 1.61 |
| WE -> Q fall: transition (ps) | 154.1 | 52.5 | 2.93 |
| WE -> Q fall: internal energy (fJ) | 17.7 | 25.0 | 0.71 |
| WE -> Q rise: delay (ps) | 287.2 | 547.7 | 0.52 |
| WE -> Q rise: transition (ps) | 111.5 | 90.1 | 1.24 |
| WE -> Q rise: internal energy (fJ) | 16.0 | 23.9 | 0.67 |
| leakage, mean of states (pW) | 12.84 | 21.31 | 0.60 |
| leakage, largest state (pW) | 15.67 | 21.95 | 0.71 |

## av_drmux2_1 beside two sky130_fd_sc_hd__mux2_1 sharing S

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2` at commit 40ca326, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_1; xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_drmux2_1 20.0192 um2, kit-only 22.5216 um2.

### tt_025C_1v80: input slew 53.1 ps, load 3.51 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 332.2 | 301.3 | 1.10 |
| A0_F -> X_F fall: transition (ps) | 62.5 | 64.0 | 0.98 |
| A0_F -> X_F fall: internal energy (fJ) | 16.4 | 15.6 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 152.1 | 138.9 | 1.10 |
| A0_F -> X_F rise: transition (ps) | 59.3 | 61.5 | 0.96 |
| A0_F -> X_F rise: internal energy (fJ) | 9.4 | 7.2 | 1.30 |
| A0_T -> X_T fall: delay (ps) | 328.1 | 301.3 | 1.09 |
| A0_T -> X_T fall: transition (ps) | 63.1 | 64.0 | 0.99 |
| A0_T -> X_T fall: internal energy (fJ) | 14.7 | 15.6 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 152.0 | 138.9 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 59.4 | 61.5 | 0.97 |
| A0_T -> X_T rise: internal energy (fJ) | 11.0 | 7.2 | 1.52 |
| A1_F -> X_F fall: delay (ps) | 285.7 | 309.2 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 62.1 | 63.8 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 14.8 | 15.7 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 131.3 | 141.3 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 57.8 | 61.6 | 0.94 |
| A1_F -> X_F rise: internal energy (fJ) | 7.1 | 7.4 | 0.97 |
| A1_T -> X_T fall: delay (ps) | 284.0 | 309.2 | 0.92 |
| A1_T -> X_T fall: transition (ps) | 62.9 | 63.8 | 0.99 |
| A1_T -> X_T fall: internal energy (fJ) | 14.4 | 15.7 | 0.92 |
| A1_T -> X_T rise: delay (ps) | 131.6 | 141.3 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 58.0 | 61.6 | 0.94 |
| A1_T -> X_T rise: internal energy (fJ) | 7.7 | 7.4 | 1.04 |
| S -> X_F fall: delay (ps) | 350.9 | 329.1 | 1.07 |
| S -> X_F fall: transition (ps) | 62.1 | 63.8 | 0.97 |
| S -> X_F fall: internal energy (fJ) | 16.1 | 36.6 | 0.44 |
| S -> X_F rise: delay (ps) | 284.3 | 220.1 | 1.29 |
| S -> X_F rise: transition (ps) | 59.4 | 59.5 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 26.3 | 31.9 | 0.82 |
| S -> X_T fall: delay (ps) | 362.1 | 329.1 | 1.10 |
| S -> X_T fall: transition (ps) | 62.9 | 63.8 | 0.99 |
| S -> X_T fall: internal energy (fJ) | 15.8 | 36.6 | 0.43 |
| S -> X_T rise: delay (ps) | 289.3 | 220.1 | 1.31 |
| S -> X_T rise: transition (ps) | 59.7 | 59.5 | 1.00 |
| S -> X_T rise: internal energy (fJ) | 27.8 | 31.9 | 0.87 |
| leakage, mean of states (pW) | 9.17 | 11.65 | 0.79 |
| leakage, largest state (pW) | 15.19 | 19.21 | 0.79 |

### ss_100C_1v60: input slew 79.4 ps, load 4.52 fF

| figure | av_drmux2_1 | kit-only | av / kit |
|---|---|---|---|
| A0_F -> X_F fall: delay (ps) | 587.0 | 536.8 | 1.09 |
| A0_F -> X_F fall: transition (ps) | 105.9 | 109.3 | 0.97 |
| A0_F -> X_F fall: internal energy (fJ) | 13.1 | 12.4 | 1.05 |
| A0_F -> X_F rise: delay (ps) | 272.8 | 249.2 | 1.09 |
| A0_F -> X_F rise: transition (ps) | 100.8 | 105.7 | 0.95 |
| A0_F -> X_F rise: internal energy (fJ) | 7.6 | 6.0 | 1.27 |
| A0_T -> X_T fall: delay (ps) | 580.1 | 536.8 | 1.08 |
| A0_T -> X_T fall: transition (ps) | 107.2 | 109.3 | 0.98 |
| A0_T -> X_T fall: internal energy (fJ) | 11.7 | 12.4 | 0.94 |
| A0_T -> X_T rise: delay (ps) | 272.8 | 249.2 | 1.09 |
| A0_T -> X_T rise: transition (ps) | 101.2 | 105.7 | 0.96 |
| A0_T -> X_T rise: internal energy (fJ) | 8.9 | 6.0 | 1.48 |
| A1_F -> X_F fall: delay (ps) | 507.0 | 551.2 | 0.92 |
| A1_F -> X_F fall: transition (ps) | 105.7 | 109.1 | 0.97 |
| A1_F -> X_F fall: internal energy (fJ) | 11.8 | 12.6 | 0.94 |
| A1_F -> X_F rise: delay (ps) | 235.8 | 253.6 | 0.93 |
| A1_F -> X_F rise: transition (ps) | 98.4 | 106.0 | 0.93 |
| A1_F -> X_F rise: internal energy (fJ) | 5.9 | 6.2 | 0.96 |
| A1_T -> X_T fall: delay (ps) | 503.8 | 551.2 | 0.91 |
| A1_T -> X_T fall: transition (ps) | 107.1 | 109.1 | 0.98 |
| A1_T -> X_T fall: internal energy (fJ) | 11.5 | 12.6 | 0.92 |
| A1_T -> X_T rise: delay (ps) | 236.3 | 253.6 | 0.93 |
| A1_T -> X_T rise: transition (ps) | 98.9 | 106.0 | 0.93 |
| A1_T -> X_T rise: internal energy (fJ) | 6.3 | 6.2 | 1.02 |
| S -> X_F fall: delay (ps) | 621.9 | 586.6 | 1.06 |
| S -> X_F fall: transition (ps) | 105.7 | 109.0 | 0.97 |
| S -> X_F fall: internal energy (fJ) | 12.9 | 29.1 | 0.44 |
| S -> X_F rise: delay (ps) | 491.6 | 386.0 | 1.27 |
| S -> X_F rise: transition (ps) | 100.9 | 101.1 | 1.00 |
| S -> X_F rise: internal energy (fJ) | 21.2 | 25.5 | 0.83 |
| S -> X_T fall: delay (ps) | 641.4 | 586.6 | 1.09 |
| S -> X_T fall: transition (ps) | 107.1 | 109.0 | 0.98 |
| S -> X_T fall: internal energy (fJ) | 12.7 | 29.1 | 0.44 |
| S -> X_T rise: delay (ps) | 500.7 | 386.0 | 1.30 |
| S -> X_T rise: transition (ps) | 101.5 | 101.1 | 1.00 |
| S -> X_T rise: internal energy (fJ) | 22.4 | 25.5 | 0.88 |
| leakage, mean of states (pW) | 18.48 | 21.12 | 0.88 |
| leakage, largest state (pW) | 21.95 | 25.28 | 0.87 |

## av_sbtbuf_2 beside sky130_fd_sc_hd__ebufn_2 with sky130_fd_sc_hd__inv_1 on TE

Run: `avlatch compare av_c2_1 av_c2r_1 av_cfglat_1 av_drmux2_1 av_sbtbuf_2` at commit 40ca326, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1; xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

Area: av_sbtbuf_2 15.0144 um2, kit-only 15.0144 um2.

### tt_025C_1v80: input slew 53.1 ps, load 5.91 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 181.5 | 160.0 | 1.13 |
| A -> Z fall: transition (ps) | 53.8 | 45.9 | 1.17 |
| A -> Z fall: internal energy (fJ) | 23.2 | 19.6 | 1.19 |
| A -> Z rise: delay (ps) | 158.8 | 146.4 | 1.08 |
| A -> Z rise: transition (ps) | 99.2 | 94.8 | 1.05 |
| A -> Z rise: internal energy (fJ) | 16.6 | 12.9 | 1.29 |
| TE -> Z fall: delay (ps) | 50.9 | 156.2 | 0.33 |
| TE -> Z fall: transition (ps) | 40.0 | 40.2 | 1.00 |
| TE -> Z fall: internal energy (fJ) | 15.8 | 27.4 | 0.58 |
| TE -> Z rise: delay (ps) | 159.1 | 141.0 | 1.13 |
| TE -> Z rise: transition (ps) | 99.5 | 94.7 | 1.05 |
| TE -> Z rise: internal energy (fJ) | 17.6 | 26.2 | 0.67 |
| TE -> Z off from high: disable time (ps) | 138.0 | 105.3 | 1.31 |
| TE -> Z off from low: disable time (ps) | 12.7 | 138.5 | 0.09 |
| leakage, mean of states (pW) | 4.73 | 5.59 | 0.85 |
| leakage, largest state (pW) | 10.46 | 8.25 | 1.27 |
| leakage, mean of states driving (pW) | 8.02 | 7.01 | 1.14 |
| leakage, mean of states off (pW) | 1.45 | 4.18 | 0.35 |

### ss_100C_1v60: input slew 79.4 ps, load 6.65 fF

| figure | av_sbtbuf_2 | kit-only | av / kit |
|---|---|---|---|
| A -> Z fall: delay (ps) | 286.7 | 252.8 | 1.13 |
| A -> Z fall: transition (ps) | 87.9 | 75.9 | 1.16 |
| A -> Z fall: internal energy (fJ) | 18.4 | 15.5 | 1.19 |
| A -> Z rise: delay (ps) | 263.7 | 242.1 | 1.09 |
| A -> Z rise: transition (ps) | 157.2 | 148.4 | 1.06 |
| A -> Z rise: internal energy (fJ) | 13.4 | 10.4 | 1.28 |
| TE -> Z fall: delay (ps) | 90.4 | 255.8 | 0.35 |
| TE -> Z fall: transition (ps) | 71.1 | 69.6 | 1.02 |
| TE -> Z fall: internal energy (fJ) | 12.5 | 21.6 | 0.58 |
| TE -> Z rise: delay (ps) | 263.9 | 227.2 | 1.16 |
| TE -> Z rise: transition (ps) | 157.6 | 148.3 | 1.06 |
| TE -> Z rise: internal energy (fJ) | 13.9 | 20.8 | 0.67 |
| TE -> Z off from high: disable time (ps) | 206.6 | 157.1 | 1.31 |
| TE -> Z off from low: disable time (ps) | 18.0 | 215.8 | 0.08 |
| leakage, mean of states (pW) | 11.91 | 15.50 | 0.77 |
| leakage, largest state (pW) | 17.27 | 19.14 | 0.90 |
| leakage, mean of states driving (pW) | 14.57 | 14.71 | 0.99 |
| leakage, mean of states off (pW) | 9.24 | 16.29 | 0.57 |
