# The NCL pipeline block, routed: av cells beside the kit-only twin

Written by avlatch.fabric.summary (`make study`) from the DEF and the final report of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, every instance dont_touch, each version's core sized by `avlatch block --floorplan` for 70% of cells and estimated taps); do not edit.

Run: `make study` at commit ec3c8cf, 2026-12-21: both versions through flow/config.mk (FLOW_VARIANT av and kit).

The utilisation reached differs from 70% where the platform placed fewer tap cells than the floorplan counted. signoff's routed check (DRC, LVS) judges the av block only; of the twin, only the detailed router's own count is given.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area (um2) | 943.405 | 1024.73 | 0.92 |
| die area (um2) | 1313.76 | 1417.61 | 0.93 |
| placed cell area, taps included (um2) | 632 | 703 | 0.90 |
| utilisation reached (%) | 67 | 69 | 0.97 |
| logic instances | 53 | 83 | 0.64 |
| of them av cells | 36 | 0 | - |
| tap cells | 7 | 16 | 0.44 |
| fill and decap cells | 77 | 88 | 0.88 |
| violations left by the detailed router | 0 | 0 | - |
