# Review table

Each finding of the plan's design review (../shared/design-review.md, DR-1 to DR-14) and of later
reviews (issue 5: cases R2-1 to R2-4; the review of 2026-12-20: R3-1 to R3-4; a probe of issue 9: B-1), with the test or run
that covers it and its state. States:
**done** (the named test or run exists and passes), **open** (listed in signoff/pending), **later**
(the part is not built yet; the issue or plan step that builds it is named).

| id | finding (short) | test or run | state |
|---|---|---|---|
| DR-1 | lclayout cannot read the CDL | `tests/test_netlist.py::test_both_decks_hold_the_same_devices` (the lclayout deck read through KLayout's SPICE reader as lclayout reads it; count, type, W, L, nets) and `test_device_compare_sees_a_changed_width` | done for av_c2_1 (every cell of the catalog is parametrised) |
| DR-2 | the poly-spacing fault cannot fail drc | layout path recorded in `avlatch/catalog.py` (`layout_path`, av_c2_1: fallback, reason in reports/layout-paths.md), never chosen from DRC; both paths read RULES of `avlatch/tech/sky130a.py`; `[[fault]] poly2_cut` (tests/faults/poly2_cut.patch) is caught by signoff's faults check as drc:av_c2_1/poly.2; `tests/test_fault_poly2.py` shows the faulted GDS differs and draws a poly gap under 0.21 um; `tests/test_fallback.py::test_poly2_cut_moves_the_series_gates_closer`, `tests/test_lclayout_tech.py` (lclayout's spacing follows a cut) | done (signoff run of .ci/run, 2026-12-19: faults 1 of 1 passed) |
| DR-3 | a missing feedback device is invisible to a walk | `avlatch/hold/bench.py` (signoff [[bench]] hold_av_c2_1): the walk and, in each held state, the labelled state node st started 0.5 V off its rail and read at 2 ns; spec rows hold_av_c2_1, _coverage, _active pass at tt and ss; `tests/test_hold.py::test_feedback_fault_netlist_fails_active_hold_and_exits_0` (the CDL without XMP2, and without XMN2: the walk passes, active_fails = 2 at tt and ss); [[fault]] c2_feedback_pfet and c2_feedback_nfet must fail spec:hold_av_c2_1_active | done for av_c2_1: in the signoff run of 2026-12-20 (issue 7) both faults were caught by spec:hold_av_c2_1_active (2 at tt and at ss) and the three hold rows passed at both corners |
| DR-4 | fault builds crash instead of failing a check | the Makefile keeps `drawn` (cdl, mag, lef) apart from `models` (extract, characterise, Liberty, Verilog); the poly.2 fault's build is `make views CELLS=av_c2_1`, which remakes only that cell's drawn views, so the copy keeps the clean Liberty and Verilog; signoff reports the fault caught by drc, not by a crash | done for the poly.2 fault (signoff run of 2026-12-20: faults 1 of 1 passed with liberty, logic and arcs in the run) |
| DR-5 | NULL leakage from a bare .op is arbitrary | study null_leakage (fabric). Per cell, the Liberty's leakage states come from an .op whose output is set by a nodeset to the state's value and checked at its rail (`avlatch/characterize/figures.py`, LEAK_STATE_BAND, with a just-past test); `tests/test_char_runs.py::test_leakage_by_state_agrees_with_a_long_transient` reaches the same three states by a 20 ms transient and agrees within 10% (the inner stack nodes take about 1 ms to settle) | per-cell states done; the fabric study later (architecture 7, step 8; signoff/pending study:null_leakage) |
| DR-6 | the fabric cannot be built in order | signoff's routed check on the NCL pipeline block, which uses every row cell (av_c2_1, av_c2r_1; `avlatch/fabric/pipeline.py` fails if a catalog cell is left out, `tests/test_pipeline.py::test_a_library_cell_left_out_of_the_block_fails`), routed by `make block` in CI; the fabric tile itself is later | done for the pipeline (issue 9); the tile later (architecture 7, steps 5-7; signoff/pending fabric:tile) |
| DR-7 | the committed .mag is not what is signed off | `avlatch/magic/gds2mag.tcl` (gds maskhints yes, timestamp fixed at 1); signoff layout = views/mag/{cell}.mag; `tests/test_views.py::test_mag_keeps_mask_hints_and_a_fixed_timestamp`; signoff drc, abutment and rebuilt (views/mag vs build/mag) pass on the .mag | done (signoff run of .ci/run, 2026-12-19) |
| DR-8 | the hd port order was wrong | `tests/test_netlist.py::test_cdl_port_order_is_the_kits` (every cell's CDL) and `test_port_rule_holds_on_kit_cells_and_refuses_the_old_order`; LEF: `tests/test_views.py::test_lef_pins_follow_the_cdl_port_order`; signoff lvs item av_c2_1/port_order | done |
| DR-9 | characterisation does not fit | `avlatch/characterize/`: one deck per arc and edge holding the 49 copies of the 7 x 7 grid (`decks.py`), each with its own supply; the slowest side state searched at the middle grid point only where the function allows several, then only it swept (`run.py`; `tests/test_char_plan.py`); each process loads only the continuous models of the kit's combined section (about 1 s of the 6.5 s; `tests/test_char_runs.py::test_model_subset_gives_the_whole_sections_delay`); decks run in parallel, one thread each. `.ci/run` prints the stage time (`=== stage models`) and, per corner, the ngspice runs and transients (`characterise:` lines); reports/budget.md has both at 8 and 2 cores and the projection to the eleven cells | done for av_c2_1 (tt and ss in CI on every run); the projection to eleven cells stays an estimate until they exist |
| DR-10 | fault builds are in no budget | the fault's build remakes one cell's drawn views; signoff's time with faults is printed by .ci/run (tools/timed) and written in reports/budget.md | done for three faults (203 s of signoff's 217 s on 8 cores, 181 of 201 on 2, runs of b02651d in reports/budget.md) |
| DR-11 | the utilisation sweep does not fit CI | `make study`, not CI | later (architecture 7, step 6) |
| DR-12 | the working loop was the whole CI | README lists `make drawn CELLS=`, `make views`, `make pytest`, `make signoff ONLY=`, `signoff run --only` | done (README.md) |
| DR-13 | 2 cores break the budget | .ci/run on 2 cores (`taskset -c 0,1`) and on more, on a clean clone, reports/budget.md | done for this landing: 22 min 42 s on 2 cores, 15 min 23 s on 6 (commit d043416, three cells with the latch's constraint search, the routed block and 6 faults, two runs at once); the plan's whole core is projected there (signoff/pending budget:plan_2core_64min) |
| DR-14 | abutment grows with the square of the cells | junction count printed by signoff's abutment check, recorded in reports/budget.md: 57 side-by-side junctions in 11 rows for three cells (d043416), against the limit of 500 | done for this landing; tracked per release |
| R2-1 | acknowledge joins are fixed while routing is configurable: most configurations deadlock | fabric not built; the rule (each join waits for exactly the tiles its configuration feeds) stands in signoff/pending fabric:ack_joins and fabric:icarus_xor (two routings, one with fan-out) | later (architecture 7, step 5) |
| R2-2 | the tile acknowledges without waiting for carry in | fabric not built; the rule (acknowledge joins the OR of carry in's rails when the carry is used) and a late-carry Icarus case stand in signoff/pending fabric:late_carry | later (architecture 7, step 5) |
| R2-3 | nothing checks that the configuration latch holds its bit actively | av_cfglat_1 with signoff [[bench]] hold_av_cfglat_1: in each held state (WE = 0, D either value, both stored values) and for each storage node (st, fb, labelled in the layout), one copy with the node started 0.5 V off its rail (`tests/test_cfglat_hold.py`: the 8 copies worked out by hand, 2 ns and 10% just inside and just past, missing or garbled lines, each feedback fault's netlist giving active_fails >= 1 at tt and ss); [[fault]] cfglat_feedback_pfet and cfglat_feedback_nfet must fail spec:hold_av_cfglat_1_active, cfglat_we_inverted must fail logic | done (issue 10) |
| R2-4 | the plan's 2-core CI budget is 64 minutes, over 60 | the arithmetic held for the first plan; CI now characterises every cell on every run (the earlier idea of characterising only when a cell changes is not taken: CI reuses no committed view), and the stage times of .ci/run on 8 and 2 cores, with the projection to the eleven cells, are in reports/budget.md | open until a 2-core CI of the whole core is measured (signoff/pending budget:plan_2core_64min) |

| R3-1 | the planned network faults cannot be built on the fallback path | the fallback pairs rows whose gates differ with split columns (poly cut between the rows, a pad each), one-row columns and breaks that differ between the rows (avlatch/layout/chain.py `alignments`, fallback.py; reports/layout-paths.md); `tests/test_fallback_split.py`: each fault patch builds and its CDL lacks exactly that device, and the test networks tests/cases/fallback/onerow_and2r.toml and split_einv.toml are drawn with the column kind they need; av_c2_1's views unchanged; both faulted cells passed signoff's drc and lvs in a copy | done |
| R3-2 | RESET_B walked as if it were a flip-flop's clear | RESET_B is an input of av_c2r_1's function with the legal set `RESET_B \| !A` (catalog), written into signoff/cells.toml by `avlatch signoff-cells` (`tests/test_c2r.py::test_signoffs_legal_for_av_c2r_1_is_the_catalogs_expression`, `::test_committed_cells_toml_is_what_the_catalog_writes` and [[rebuilt]]); its graph (8 states, 40 edges, 12 of them reset edges) against one worked out by hand (`::test_av_c2r_1_states_and_edges_as_worked_out`); the hold bench walks all 40 (hold_av_c2r_1_coverage 0); the Liberty has the arcs the function has under that set: A and B both edges, RESET_B fall as a clear; a RESET_B rise cannot raise X while A is NULL (`::test_av_c2r_1_arcs_as_worked_out`), and would with every vector legal (`::test_without_the_legal_set_reset_rise_would_raise_x`); the UDP against the function on the 35 edges whose changes do not race (`::test_udp_follows_the_function_on_every_order_free_edge`). `signoff run` in the CI runs of ef6acfe on 2 and 4 cores (reports/budget.md): logic with the configured legal, liberty, arcs and the three hold rows pass at both corners | done |
| R3-3 | under a feedback fault the hold bench may stop with an error, which is no catch | the bench measures only what always exists (MIN, MAX, FIND ... AT; no TRIG/TARG that a stuck node could leave undefined) and exits non-zero only on an ngspice error or a missing or garbled line (`tests/test_hold.py`: the faults' own netlists give active_fails = 2 with exit 0; a missing model, a missing netlist and garbled output exit non-zero) | done |
| R3-4 | configuration written after reset lets unwritten latches drive live gates | the block carries four av_cfglat_1 read back through buf_1; tb/ncl_pipeline_tb.v writes the configuration (tb/config.mem: each bit with both values, read back) while RESET_B = 0 and releases it after the last write; the x/z check runs from the release on; `tests/test_blockbench.py::test_releasing_reset_before_configuring_is_seen` (tests/cases/tb/release_first.mem) makes it fail, `::test_a_latch_on_the_wrong_data_bit_fails_the_read_back` fails the read-back | done for the pipeline block (issue 10); the fabric's own configuration later (signoff/pending fabric:*) |
| B-1 | (probe of issue 9, an ORFS trial) the LEF listed a pin's own met1 as OBS: the router took it as another net's metal and av_c2r_1's B, boxed in, could not be left without a short (42 to 96 met1 violations, LVS shorts); `avlatch pinaccess` still counted 2 crossings | avlatch/lef.py puts every li1 and met1 shape joined to a pin through mcon under the pin (`tests/test_lef.py::test_a_pin_holds_the_met1_and_li1_its_net_reaches_through_mcon`, `::test_two_pins_joined_through_met1_fail`); the routed block has 0 violations and passes routed; pinaccess still counts landings, not a way out: `tests/test_pinaccess.py::test_pin_boxed_in_by_obs_met1_has_no_way_out` (the first av_c2r_1 LEF) is a listed miss (xfail) | done for the LEF; the pinaccess miss listed |

## Second review of the plan (issue 5), in short

Read from the plan and the specification; nothing of the fabric or of av_cfglat exists yet, so no
simulation could show cases 1 to 3, and none was run. Each held when read against the plan:

- R2-1: the tile's data paths are chosen by configuration bits, but its acknowledge joins are
  plain av_c2 gates. A join that includes an unused neighbour never completes; one that leaves out
  a used neighbour lets data be overwritten. Each join must wait for exactly the tiles that its
  configuration feeds, and the Icarus bench must try at least two routings, one with fan-out.
- R2-2: the tile's completion (av_cd2 over its outputs) does not see carry in, so a carry that
  arrives after the outputs have cycled is taken into the next wave. When the carry is used, the
  acknowledge must also wait for carry in (an OR of its rails joined in an av_c2), with a
  late-carry case in the Icarus bench.
- R2-3: the active-hold rows cover only the C-element family; av_cfglat, which must hold longest,
  has none, and its only planted fault is an inverted WE. It needs its own active-hold bench (WE
  = 0, D opposite, both stored values, every corner) and one fault per missing feedback side.
- R2-4: the plan's own 2-core column adds to 64 minutes, over the 60-minute CI limit, with
  characterisation taking 20 of them though the Liberty is committed.
