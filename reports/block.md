# The NCL pipeline block, routed: av cells beside the kit-only twin

Written by avlatch.fabric.summary (`make study`) from the DEF and the final report of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, every instance dont_touch, each version's core sized by `avlatch block --floorplan` for 70% of cells and estimated taps); do not edit.

Run: `make study` at commit accd3fe-dirty, 2026-12-20: both versions through flow/config.mk (FLOW_VARIANT av and kit).

The utilisation reached differs from 70% where the platform placed fewer tap cells than the floorplan counted. signoff's routed check (DRC, LVS) judges the av block only; of the twin, only the detailed router's own count is given.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area (um2) | 570.547 | 664.387 | 0.86 |
| die area (um2) | 863.328 | 977.187 | 0.88 |
| placed cell area, taps included (um2) | 382 | 447 | 0.85 |
| utilisation reached (%) | 67 | 67 | 1.00 |
| logic instances | 40 | 56 | 0.71 |
| of them av cells | 24 | 0 | - |
| tap cells | 5 | 5 | 1.00 |
| fill and decap cells | 47 | 69 | 0.68 |
| violations left by the detailed router | 0 | 0 | - |
