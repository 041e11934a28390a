# Review table

Each finding of the plan's design review (../shared/design-review.md, DR-1 to DR-14) and of later
reviews (issue 5: cases R2-1 to R2-4), with the test or run that covers it and its state. States:
**done** (the named test or run exists and passes), **open** (listed in signoff/pending), **later**
(the part is not built yet; the issue or plan step that builds it is named).

| id | finding (short) | test or run | state |
|---|---|---|---|
| DR-1 | lclayout cannot read the CDL | `tests/test_netlist.py::test_both_decks_hold_the_same_devices` (the lclayout deck read through KLayout's SPICE reader as lclayout reads it; count, type, W, L, nets) and `test_device_compare_sees_a_changed_width` | done for av_c2_1 (every cell of the catalog is parametrised) |
| DR-2 | the poly-spacing fault cannot fail drc | layout path recorded in `avlatch/catalog.py` (`layout_path`), never chosen from DRC; `[[fault]] poly2_cut` in signoff/avlatch.toml must fail drc of av_c2_1; `tests/test_fault_poly2.py` shows the faulted GDS differs | FILLED_AT_END |
| DR-3 | a missing feedback device is invisible to a walk | active-hold rows hold_*_active; faults c2_feedback_pfet/nfet | later (architecture 7, step 2; signoff/pending) |
| DR-4 | fault builds crash instead of failing a check | Makefile keeps `drawn` apart from characterisation; the poly.2 fault's build is `make views CELLS=av_c2_1` (drawn views of that cell only) | FILLED_AT_END |
| DR-5 | NULL leakage from a bare .op is arbitrary | study null_leakage | later (architecture 7, step 6; signoff/pending study:null_leakage) |
| DR-6 | the fabric cannot be built in order | routed check with every cell | later (architecture 7, steps 4-5; signoff/pending avlatch:routed) |
| DR-7 | the committed .mag is not what is signed off | `avlatch/magic/gds2mag.tcl` (gds maskhints yes, fixed timestamp); signoff layout = views/mag/{cell}.mag; signoff drc, abutment and rebuilt on the .mag | FILLED_AT_END |
| DR-8 | the hd port order was wrong | `tests/test_netlist.py::test_cdl_port_order_is_the_kits` (every cell's CDL) and `test_port_rule_holds_on_kit_cells_and_refuses_the_old_order`; LEF order: `tests/test_views.py` | FILLED_AT_END |
| DR-9 | characterisation does not fit | transient count and stage time printed by .ci/run | later (issue 3) |
| DR-10 | fault builds are in no budget | the fault's build remakes one cell's drawn views; signoff's time (faults included) printed by .ci/run and written in reports/budget.md | FILLED_AT_END |
| DR-11 | the utilisation sweep does not fit CI | `make study`, not CI | later (architecture 7, step 6) |
| DR-12 | the working loop was the whole CI | README lists `make drawn CELLS=`, `make views`, `make pytest`, `make signoff ONLY=`, `signoff run --only` | done (README.md) |
| DR-13 | 2 cores break the budget | .ci/run on 2 cores (`taskset -c 0,1`), reports/budget.md | FILLED_AT_END |
| DR-14 | abutment grows with the square of the cells | junction count printed by signoff, recorded per release in reports/budget.md | FILLED_AT_END |
| R2-1 | acknowledge joins are fixed while routing is configurable: most configurations deadlock | fabric not built; the rule (each join waits for exactly the tiles its configuration feeds) stands in signoff/pending fabric:ack_joins and fabric:icarus_xor (two routings, one with fan-out) | later (architecture 7, step 5) |
| R2-2 | the tile acknowledges without waiting for carry in | fabric not built; the rule (acknowledge joins the OR of carry in's rails when the carry is used) and a late-carry Icarus case stand in signoff/pending fabric:late_carry | later (architecture 7, step 5) |
| R2-3 | nothing checks that the configuration latch holds its bit actively | av_cfglat not built; its active-hold bench (WE = 0, D opposite, both stored values, every corner) and two feedback faults stand in signoff/pending cell:av_cfglat_1, fault:cfglat_feedback_pfet/nfet | later (architecture 7, step 3) |
| R2-4 | the plan's 2-core CI budget is 64 minutes, over 60 | FILLED_AT_END | FILLED_AT_END |
