# The NCL pipeline block, routed: av cells beside the kit-only twin

Written by avlatch.fabric.summary (`make study`) from the DEF and the final report of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, every instance dont_touch, each version's core sized by `avlatch block --floorplan` for 70% of cells and estimated taps); do not edit.

Run: `make study` at commit 40ca326, 2026-12-20: both versions through flow/config.mk (FLOW_VARIANT av and kit).

The utilisation reached differs from 70% where the platform placed fewer tap cells than the floorplan counted. signoff's routed check (DRC, LVS) judges the av block only; of the twin, only the detailed router's own count is given.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area (um2) | 700.672 | 798.266 | 0.88 |
| die area (um2) | 1020.98 | 1138.59 | 0.90 |
| placed cell area, taps included (um2) | 470 | 538 | 0.87 |
| utilisation reached (%) | 67 | 67 | 1.00 |
| logic instances | 47 | 68 | 0.69 |
| of them av cells | 29 | 0 | - |
| tap cells | 6 | 6 | 1.00 |
| fill and decap cells | 57 | 74 | 0.77 |
| violations left by the detailed router | 0 | 0 | - |
