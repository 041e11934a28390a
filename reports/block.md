# The NCL pipeline block, routed: av cells beside the kit-only twin

Written by avlatch.fabric.summary (`make study`) from the DEF and the final report of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, every instance dont_touch, each version's core sized by `avlatch block --floorplan` for 70% of cells and estimated taps); do not edit.

Run: `make study` at commit 2955bd5, 2026-12-21: both versions through flow/config.mk (FLOW_VARIANT av and kit).

The utilisation reached differs from 70% where the platform placed fewer tap cells than the floorplan counted. signoff's routed check (DRC, LVS) judges the av block only; of the twin, only the detailed router's own count is given.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area (um2) | 784.502 | 900.864 | 0.87 |
| die area (um2) | 1122.33 | 1261.21 | 0.89 |
| placed cell area, taps included (um2) | 524 | 603 | 0.87 |
| utilisation reached (%) | 67 | 67 | 1.00 |
| logic instances | 46 | 77 | 0.60 |
| of them av cells | 31 | 0 | - |
| tap cells | 6 | 7 | 0.86 |
| fill and decap cells | 62 | 90 | 0.69 |
| violations left by the detailed router | 0 | 0 | - |
