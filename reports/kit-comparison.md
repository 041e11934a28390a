# av cells beside their kit-only equivalents (architecture section 4)

Written by avlatch.compare (`make study`); the figures are those of the run named in each section. Do not edit by hand.

## av_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C

Run: `avlatch compare av_c2_1` at commit 7d382da, 2026-12-20. Both extracted with `signoff extract` (parasitic capacitance, the kit cell from its own layout); the kit-only equivalent is `xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1`. Each arc starts from its slowest side state; energy is the internal energy of avlatch/characterize/figures.py (supply energy over the edge, less leakage, less the load's C vdd^2 on a rise).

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
