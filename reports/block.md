# The NCL pipeline block, routed: av cells beside the kit-only twin

Written by avlatch.fabric.summary (`make study`) from the DEF and the final report of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, CORE_UTILIZATION 70, every instance dont_touch); do not edit.

Run: `make study` at commit aee2925-dirty, 2026-12-20: both versions through flow/config.mk (FLOW_VARIANT av and kit).

CORE_UTILIZATION sets the core from the synthesised cell area; the flow then snaps the core's edges to the row and site grid and adds the tap cells, so the utilisation reached is higher than 70%. signoff's routed check (DRC, LVS) judges the av block only; of the twin, only the detailed router's own count is given.

| figure | av cells | kit-only twin | av / kit |
|---|---|---|---|
| core area (um2) | 385.37 | 420.403 | 0.92 |
| die area (um2) | 523.723 | 617.274 | 0.85 |
| placed cell area, taps included (um2) | 310 | 370 | 0.84 |
| utilisation reached (%) | 81 | 88 | 0.92 |
| logic instances | 32 | 48 | 0.67 |
| of them av cells | 20 | 0 | - |
| tap cells | 4 | 4 | 1.00 |
| fill and decap cells | 31 | 23 | 1.35 |
| violations left by the detailed router | 0 | 0 | - |
