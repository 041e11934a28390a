Design review
=============

Each finding of the reviews of the avlatch plan and of later probes, with the case that fails,
its severity, the fix, and the test or run that covers it. The state is given in the last
column: done (the test or run exists and passes), open (with its row in ``signoff/pending``) or
later (with the step of the plan that builds the part). Where a review gave no severity, it was
judged here from the failing case, and the row says "judged".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - lclayout types every ``sky130_fd_pr__*`` device as PMOS, reads X cards as subcircuits,
       takes unitless W in metres and makes VPB/VNB signal pins.
     - high (judged)
     - ``avlatch/netlist.py`` writes the CDL and a separate lclayout deck from one function.
     - ``tests/test_netlist.py::test_both_decks_hold_the_same_devices`` for every cell. Done.
   * - DR-2
     - A poly.2 cut changes nothing on a fixed gate pitch, and a cell made dirty would move to
       the fallback path, so the fault could never fail drc.
     - medium (judged)
     - Layout path recorded per cell in the catalog. Both paths read one rule table.
     - ``[[fault]] poly2_cut`` caught by drc:av_c2_1/poly.2; ``tests/test_fault_poly2.py``. Done.
   * - DR-3
     - With the X-gated pfet removed, leakage keeps st high, the .op finds two states and the
       walk passes.
     - high (judged)
     - Active hold: each labelled storage node started 0.5 V off its rail must return within
       10% in 2 ns.
     - Rows hold_av_c2_1_active at tt and ss; faults c2_feedback_pfet and c2_feedback_nfet
       fail it. Done for av_c2_1 and av_c2r_1.
   * - DR-4
     - A fault rebuilt by ``make`` crashes in characterisation, which is no catch.
     - medium (judged)
     - A fault's build remakes only the patched cell's drawn views.
     - signoff's faults check in every CI run. Done.
   * - DR-5
     - A bare .op of the array lands on arbitrary or metastable states and floating outputs.
     - medium (judged)
     - Transient leakage after reset, configuration and one wave. Liberty states from a
       nodeset checked at its rail.
     - ``tests/test_char_runs.py::test_leakage_by_state_agrees_with_a_long_transient``. The
       array's transient against its Liberty sum, both versions, within 1.5, in
       ``reports/array.md`` (``make study`` at 993296a and 5d8d523). Done.
   * - DR-6
     - av_cd2 came after the fabric and av_th23 had no job, so the routed check (every row
       cell) fails at every landing.
     - high (judged)
     - Cells built before the fabric, every cell given a job, av instances dont_touch.
     - signoff's routed check on the array, which holds every row cell, in every CI run
       (the clean-clone CI runs of 1c6f003). Done.
   * - DR-7
     - Magic regrows hvtp and implants when reading GDS, so the .mag fails hvtp.2 against a
       flipped kit row, and each save changes the timestamp.
     - high (judged)
     - ``gds maskhints yes`` and a fixed timestamp. signoff's layout is the committed .mag.
     - ``tests/test_views.py``; signoff drc, abutment and rebuilt. Done.
   * - DR-8
     - The plan put supplies after outputs, so a positional netlist wires outputs to supplies.
     - high (judged)
     - hd order: inputs, VGND VNB VPB VPWR, outputs.
     - ``tests/test_netlist.py::test_cdl_port_order_is_the_kits``; LEF order in
       ``tests/test_views.py``. Done.
   * - DR-9
     - About 5,200 transients per corner at 6.5 s of model load per process: 75 to 140 min on
       2 cores.
     - high (judged)
     - One deck per arc and edge holds all 49 points. The slowest side state is searched at one
       point. Continuous models only.
     - .ci/run prints the stage time and transient counts; ``reports/budget.md``. Done.
   * - DR-10
     - Four faults built with ``make`` cost 80 to 180 min inside signoff.
     - medium (judged)
     - Per-cell drawn builds for faults.
     - signoff's time printed by .ci/run, ``reports/budget.md``. Done.
   * - DR-11
     - Two versions with 4 to 6 full routes each do not fit CI.
     - medium (judged)
     - ``make study``, outside CI. Bisection with placement and global route, at most three
       full routes.
     - ``avlatch utilisation`` in ``make study``; ``reports/array.md`` names the run and the
       points tried (``make study`` at 993296a and 5d8d523). Done.
   * - DR-12
     - One iteration of ``make test`` took about an hour.
     - low (judged)
     - Per-cell and per-group targets.
     - README lists them. Done.
   * - DR-13
     - The stage figures were for 8 cores. On 2 the sum passed 120 min.
     - high (judged)
     - Budgets measured on 2 cores and on more.
     - .ci/run under ``taskset -c 0,1``, ``reports/budget.md``. Done at each landing.
   * - DR-14
     - 14 cells in two flips make 400 to 750 junctions, past signoff's 500.
     - low (judged)
     - One edge template for every cell. Count tracked per release.
     - Junction count of signoff's abutment check in ``reports/budget.md``. Done.
   * - R2-1
     - Tile 0 feeds only tile 1. A fixed join that waits for tile 2 never completes, and one
       that leaves it out loses data when it is fed.
     - high (judged)
     - Each receiver's acknowledge goes through a configured gate.
     - The array's bench with xor and fanout, 17 runs each, in ``make array`` (the clean-clone
       CI runs of b9aee32); ``tests/test_arraybench.py::
       test_a_join_that_ignores_use_s_fails_fanout``. On the routed netlist too in ``make block``
       (the clean-clone CI runs of 1c6f003). Done.
   * - R2-2
     - A = B = 0 with carry in still NULL completes the tile, and the late carry joins the next
       wave.
     - high (judged)
     - The acknowledge also waits for the OR of carry in's rails.
     - late_carry in ``make array`` (the clean-clone CI runs of b9aee32);
       ``tests/test_arraybench.py::test_ko_without_the_carry_fails_late_carry``. Done on the
       structural netlist.
   * - R2-3
     - A latch without one feedback device passes LVS and every delay run, then flips after
       milliseconds.
     - high (judged)
     - Active-hold row for av_cfglat_1, two feedback faults.
     - hold_av_cfglat_1_active at tt and ss; faults cfglat_feedback_pfet and
       cfglat_feedback_nfet fail it. Done.
   * - R2-4
     - The plan's 2-core column added to 64 min.
     - medium (judged)
     - Measured stage times, stages in parallel, every cell characterised on every run.
     - Open until a 2-core CI of the whole core fits (``budget:plan_2core_64min``).
   * - R3-1
     - Removing one device leaves nfet and pfet gate sets that differ, so the fallback stops and
       the fault's build fails.
     - medium (judged)
     - Split gate columns, one-row devices, breaks that differ between rows.
     - ``tests/test_fallback_split.py``: each fault patch builds without exactly its device.
       Done.
   * - R3-2
     - With RESET_B free, av_c2r_1's graph has 70 edges and a walk with RESET_B high covers 18.
     - medium (judged)
     - RESET_B is an input with the legal set ``RESET_B | !A``, in the catalog and in
       signoff's ``legal``.
     - ``tests/test_c2r.py`` (40 edges worked out by hand); hold_av_c2r_1 rows. Done.
   * - R3-3
     - A node that never returns leaves a WHEN measure undefined, and the bench exits 1, which
       signoff counts as an error.
     - medium (judged)
     - The node is read with FIND ... AT, a stuck node is a counted failure with exit 0.
     - ``tests/test_hold.py``: the faults' netlists give active_fails = 2 with exit 0. Done.
   * - R3-4
     - av_cfglat has no reset. Written after RESET_B rises, its x reaches a select or an
       enable and a floating pair becomes a token.
     - high (judged)
     - Configuration written while RESET_B = 0, released after the last write.
     - ``tests/test_blockbench.py::test_releasing_reset_before_configuring_is_seen`` and
       ``tests/test_arraybench.py::test_releasing_reset_before_the_configuration_fails_the_xz_check``,
       in the pytest stage of the clean-clone CI runs of b9aee32. Done for the pipeline and the
       structural array.
   * - B-1
     - The LEF listed a pin's own met1 as OBS. av_c2r_1's B was boxed in and ORFS left 42 to
       96 met1 shorts, while pinaccess still counted 2.
     - high (judged)
     - Every shape joined to a pin through mcon is part of the pin. pinaccess counts a crossing
       only when a wire or a via1 can leave it.
     - ``tests/test_lef.py::test_a_pin_holds_the_met1_and_li1_its_net_reaches_through_mcon``;
       ``tests/test_pinaccess.py::test_pin_boxed_in_by_obs_met1_has_no_way_out``. Done.
   * - B-2
     - Under the way-out rule, av_cfglat_1's D had no usable crossing: both sit in a met1
       channel 0.85 um high that no track wire leaves, with no room for a via1 at either.
     - medium (judged)
     - The fallback reserves a via1 pad, not the bare landing, at two crossings of every pin.
       All three cells redrawn at their old widths.
     - ``tests/test_pinaccess.py::test_library_cells_keep_two_ways_out``; signoff's pin_access
       row. Done.
   * - B-3
     - Drawn without its X-gated nfet, av_c2_1 got two neighbouring B columns with one pad and
       no poly bar between them. The second column floated, LVS failed and the hold bench
       stopped on a singular matrix, so the fault was not caught.
     - high (judged)
     - Every poly group is joined by bars, whichever column carries its pad.
     - ``tests/test_fallback.py::test_every_column_of_a_poly_group_reaches_its_one_pad``;
       fault c2_feedback_nfet in signoff's faults check. Done.
   * - B-4
     - Drawn without its pfet-side feedback device, av_cfglat_1 had two mcons of one net 0.02
       um apart (ct.2). The router keeps spacing only between nets.
     - medium (judged)
     - A placement whose cuts break ct.2 is refused and the search goes on.
     - ``tests/test_fallback.py::test_mcon_spacing_check``. Done.
   * - B-5
     - av_drmux2_1 (22 devices) drawn in one piece: the fallback's pairing search had not
       finished after 13 minutes, so the cell could not be built in CI.
     - high (judged)
     - The catalog draws it as groups of stages side by side (``layout_groups``), 10 s.
     - ``tests/test_fallback_split.py::test_grouped_cell_holds_every_device_once_in_each_order``;
       signoff drc and lvs of av_drmux2_1. Done.
   * - B-6
     - A swap fault that only relabels the true rail's gates made the faulted cell's placement
       search run past 5 minutes (the pins A0_T and A1_T landed in neighbouring columns), longer
       than a fault's build may take.
     - medium (judged)
     - The swap trades every gate of S and A0_T, so the faulted cell lays out as the clean one
       does, in 10 s.
     - ``tests/test_fallback_split.py::test_swap_fault_builds_and_trades_the_gates_of_s_and_a0_t``;
       fault drmux2_swap in signoff's faults check. Done.
   * - B-7
     - av_drmux2_1 as first drawn: pinaccess counted 2 crossings on A1_T, but OpenROAD's pin
       access found no access point in R0 or MX, so the block stopped before routing.
     - high (judged)
     - The catalog records the next placement that routes, which OpenROAD accepts.
       ``avlatch routeraccess`` runs OpenROAD's pin access on every cell in ``make test``.
     - ``tests/test_routeraccess.py``. The crossing rule's miss stays listed
       (``test:pinaccess_pocket``).
   * - B-8
     - av_sbtbuf_2's enable arcs reached their start state by a preamble. With TE = 0, A's
       edge kicked the floating Z to 1.91 V, so TE -> Z fall was 9% slower than signoff's run
       from Z at 1.8 V, and arcs failed.
     - medium (judged)
     - A copy whose three-state output is off starts there by an initial condition, its
       inputs held from t = 0.
     - ``tests/test_char_plan.py::test_enable_arc_starts_at_the_other_rail_by_an_initial_condition``;
       signoff arcs of av_sbtbuf_2 at both corners. Done.
   * - R4-1
     - T(1,0) passes n_in with zs_0 parked. If the environment acknowledges zs_0 and co_0
       together, s_0_ack never falls. If T(1,0) ignores it, a late carry is never captured.
     - high
     - ki = TH22(join, ko). The environment acknowledges exactly the live pairs.
     - fanout and late_carry in ``make array`` (the clean-clone CI runs of b9aee32); the patch
       without ko in ki fails carry_unused (``tests/test_arraybench.py::
       test_ki_without_the_tiles_own_ko_fails_carry_unused``). On the routed netlist too in
       ``make block`` (the clean-clone CI runs of 1c6f003). Done.
   * - R4-2
     - xor with cuse on T(0,0) and ci_0 late: ki00 falls before co_reg00 captures and the
       inputs are never acknowledged.
     - medium
     - The same ki = TH22(join, ko).
     - carry_unused in ``make array`` (the clean-clone CI runs of b9aee32), and the same patch.
       Done on the structural netlist.
   * - R4-3
     - No configuration drives s_out, ci_1 or T(0,1)'s carry, so crossed rails there pass.
     - medium
     - A fourth configuration, south.
     - south in ``make array`` (the clean-clone CI runs of b9aee32);
       ``tests/test_arraybench.py::test_crossed_carry_rails_into_t11_fail_south``. Done on the
       structural netlist.
   * - R4-4
     - The tile listed 4 latches for 11 bits, 28 latches short over the array.
     - low
     - 11 av_cfglat_1 per tile.
     - ``tests/test_array.py::test_each_tile_has_the_parts_of_its_table`` (44 av_cfglat_1).
       The routed array's count per cell, printed by ``avlatch blocksummary`` in ``make block``
       and listed in ``reports/array.md`` (``make study`` at 993296a and 5d8d523). Done.
   * - R4-5
     - 6 min of characterisation on 8 cores is up to 24 on 2.
     - low
     - Budgets measured on 2 cores and on more at each landing.
     - ``reports/budget.md``. Done at each landing.
   * - P4-1
     - av_sbtbuf_2 with the A_N gate of its third pull-up stack on TE_N passes drc, lvs, logic
       and every bench. With A = 0 and TE = 1, Z sits at 63 mV and the cell draws 43.7 uA at
       tt, against pA for the clean cell. av_drmux2_1 with m_T's A1_T pull-up gate on S_N draws
       35 uA with S = 1 and A1_T = 1 while X_T reads 1.
     - high
     - Static bench on every cell (``avlatch static``): every ordered pair of legal input
       vectors, at most 1 uA from VPWR and every driven output within 10% of its rail once
       settled.
     - Rows static_CELL and static_CELL_coverage at tt and ss for the five built cells;
       faults sbtbuf_pullup_fight and drmux2_pullup_fight fail their static rows in signoff's
       faults check of the clean-clone CI runs of 402b278 (``reports/budget.md``);
       ``tests/test_static.py``. Done for the built cells, the others come with their cells
       (``signoff/pending``).
   * - P4-2
     - S toggled with A0 = DATA0 and A1 = DATA1 held drives X_T and X_F both above vdd/2 for
       about 225 ps over the two S edges (tt, 5 fF). The rule that S changes only while both
       pairs are NULL was in the plan and nowhere in the project.
     - medium
     - The rule and its reason are written in README, ``doc/design.rst`` and the INVALID
       bench's section. A break-before-make select is not built.
     - ``tests/test_drmux2_select.py::test_select_under_data_never_drives_both_rails``, a
       listed miss (``test:drmux2_select_under_data``). Open.
   * - P4-3
     - README gave av_sbtbuf_2 as 4.60 um wide where its LEF says 5.52. reports/block.md named
       its run ``157e05a-dirty``, because the kit comparison had already rewritten a tracked
       report when the block report read ``git describe --dirty``.
     - low
     - README corrected. ``make study`` refuses a tree with uncommitted changes to tracked files
       and names the commit it started from in both reports.
     - ``tests/test_readme.py``, ``tests/test_study_tree.py``; the reports regenerated by
       ``make study`` from a committed tree. Done.
   * - P5-1
     - av_cd2_1 with 0.84 um pfets in its C-element (X driven by that gate, set in about 180
       ps before layout): where one pair arrives while the other leaves (A_F rising as B_F
       falls, X held at 0), the arriving pair's NOR output falls before the other's rises, both
       are low for a moment and X rose to 0.30 V, extracted at tt. The hold bench counted 4
       violations.
     - high
     - The C-element's pfets are 0.42 um, so the pull-up that the overlap turns on is weak.
       NOR pfets of 1.0 um, which shorten the overlap, did not route in any of 128 placements
       of 14 to 16 sites (a search with 14 routing rounds a placement).
     - Rows hold_av_cd2_1 at tt and ss on the extracted cell; the hold bench's walk covers
       every such edge. Done.
   * - P5-2
     - A hold node that is a pin (X of av_cd2_1 as first drawn) was started with
       ``.ic v(xh0.x)``, a name inside the instance that ngspice ignores with a warning ("IC on
       non-existent node"), and
       the characteriser's leakage deck set ``.nodeset`` on the same kind of name. An .ic on a
       renamed inner node was ignored the same way, and the run went on from an operating point
       the bench never asked for.
     - medium
     - The bench and the leakage deck set a pin node on the copy's own net. The runner
       treats "on non-existent node" as an error, for every bench and the characteriser.
     - ``tests/test_threshold.py::test_an_output_hold_node_is_started_on_the_copys_own_net``
       and ``::test_a_hold_node_missing_from_the_netlist_stops_the_bench``. Done.
   * - P5-3
     - With 16 active-hold copies in the walk's deck, av_cd2_1's hold bench ran past 15 min a
       corner, because every copy was simulated over the whole 1.36 us walk.
     - medium
     - The active-hold copies run in a deck of their own, 3 ns long. In a trial run at tt the
       bench took 22 s for av_cd2_1.
     - ``tests/test_hold.py``, ``tests/test_cfglat_hold.py``, and the hold rows of every cell
       in signoff. Done.
   * - P5-4
     - The fallback found a recorded ``layout_order`` only among the first three orders of each
       group, and the placements of av_cd2_1 and av_th23_1 that route use later ones (av_cd2_1's
       C-element as m b_n a_n k a_n b_n k, its mirror drawn as av_c2_1's).
     - low
     - With a recorded order the search also takes every order of each group and tries the
       chains with the recorded columns first.
     - ``tests/test_fallback.py::test_a_recorded_order_beyond_the_first_three_of_its_group_is_found``.
       Done.
   * - P5-5
     - Stage 3's av_cd2_1 wired to read bit 0 (the carry) twice, so that it completes without
       bit 1, passes the block's Icarus bench. Wired to read bit 1 twice it fails, because the
       carry is the later of the two pairs.
     - medium
     - The pin delay draws of P7-1. They catch the completion that ignores the carry. The
       one that ignores bit 1 passes every draw, because stage 4's completion reads bit 1.
     - ``tests/test_blockbench.py::test_a_completion_that_ignores_bit_1_fails``, a listed miss
       (``test:blockbench_completion_ignores_bit1``), and
       ``::test_a_completion_that_ignores_the_carry_fails_under_the_draws``. Open for bit 1.
   * - P5-6
     - signoff's arcs check failed av_cd2_1's X rise transition at ss, 0.5 fF and 79 ps input
       slew: 47.07 ps in the table, 44.81 ps in signoff's run (5.0%, 2.24 ps allowed). The
       characteriser's time-step control (trtol 1) made the fastest edges slow: the same deck
       gave 46.8 ps, 45.4 ps at trtol 0.3 and 45.1 ps at 0.15.
     - medium
     - trtol 0.3 in every characterisation deck, at about a fifth more ngspice time.
     - signoff's arcs check on every cell at both corners. Done.
   * - P6-1
     - A characterisation deck simulated its 49 copies in one matrix, so every copy took the
       time steps of the fastest one: av_cd2_1's A_F fall table at tt took 27.3 s, against
       12.5 s with one process per copy. With the four new drives the 2-core CI was heading
       past 60 minutes (3593 transients a corner before them).
     - medium
     - Each ngspice run writes one copy's netlist and runs up to 16 copies in a control loop
       that alters the PWL sources and the load between transients (7.1 s for that table);
       the settle window after the ramp is 20 ns, where it was 40.
     - ``tests/test_char_limits.py`` (runs, parts, alters), ``tests/test_char_runs.py::
       test_copies_run_in_one_loop_give_the_delays_of_plain_decks_in_either_order``, and
       signoff's arcs check on every cell at both corners. Done.
   * - P6-2
     - In the control loop, ngspice's ``tran`` command did not take the deck's ``.option``
       line: over a 69 ps edge it took steps of 146 ps, and av_cd2_1's X fall transition at
       tt, 0.5 fF came out 183 ps where a batch deck gives 69 ps.
     - high
     - The loop sets the options again with ``option`` before the first transient; trtol is
       0.15, signoff's own value, which costs no more time than 0.3 in the loop.
     - ``tests/test_char_runs.py::test_copies_run_in_one_loop_give_the_delays_of_plain_decks_in_either_order``
       (1% on delay, 2% on slew against a plain batch deck). Done.
   * - P6-3
     - The kit's widths for the inner stages of the drive 2 and 4 cells left placements that
       do not route. av_c2_1's own placement no longer routed with 0.64 um pfets in its
       majority, and with maj3_4's 0.65/1.0 um devices none of av_c2_4's 784 distinct
       placements of 10 to 14 sites routed (most had no two free met1 crossings on a pin,
       because every column's contacts reach into the rows the pins need). Six pull-up stacks of
       av_sbtbuf_4 routed in none of the placements tried up to 21 sites, and the 16-site
       placements with four that routed left A without an OpenROAD access point.
     - medium
     - av_c2_4's majority takes maj3_2's widths (0.42/0.64 um), and av_sbtbuf_4 has four
       pull-up stacks (2.8 um where ebufn_4 has 4 um) with A's inverter at the far end. The
       kit comparison gives what this costs in delay.
     - ``signoff run`` (drc, lvs, lef, abutment, pex, arcs) and ``make routeraccess`` on the
       four cells; reports/kit-comparison.md. Done.
   * - P6-4
     - Faulted builds searched for a placement: av_c2_1 without its X-gated feedback nfet took
       186 s, poly2_cut's av_c2_1 78 s, and av_c2_2's own recorded order was the 80th
       placement of its columns, most of them repeats that draw the same shapes.
     - low
     - av_c2_1 and av_cfglat_1 record their placements; each fault patch that changes a
       cell's devices records the placement the search found for the faulted cell; the
       search drops placements that draw alike; a recorded order may rank one placement of
       its columns first.
     - ``tests/test_fallback.py`` (repeats, ranks), ``tests/test_fallback_split.py``, and
       signoff's faults check. Done.
   * - P6-5
     - With the av_c2_4 ki joins, av_c2_2 in stage 2's completion and the av_drmux2_2 on bit 1
       ahead of stage 3, stage 3's av_cd2_1 wired to read bit 1 twice passes the block's
       Icarus bench with every configuration tried. The block of 8809fb2 lost 61 of 64 tokens
       with tb/config.mem.
     - medium
     - The pin delay draws of P7-1.
     - ``tests/test_blockbench.py::test_a_completion_that_ignores_the_carry_fails_under_the_draws``:
       the fixed draws of seeds 4, 10 and 14 fail it with tb/config.mem. Done.
   * - P7-1
     - The block bench gives the av cells their Liberty delays and the kit's combinational
       models none, so the order of arrivals inside the block never changes. Stage 3's
       av_cd2_1 wired to read one pair twice passes (P5-5, P6-5), and a tile of the array
       whose av_cd2 read one pair twice would pass the array's bench for the same reason.
     - high
     - Every input pin of every instance reads its net through a transport delay drawn
       log-uniform from 1 ps to 2 ns, seeded by the seed, the instance and the pin, so the
       routed netlist draws as the generator's (``avlatch/fabric/delays.py``,
       ``tb/pin_delay.v``). ``make block`` runs 16 fixed seeds with each configuration on
       both netlists. The ki fork to a stage's registers is isochronic, its loads share one
       delay, and seed 18 drawn without that shows why.
     - ``tests/test_delays.py`` (seeds, range limits, forks, the hand check of one pin's
       delay within 1 ps), ``tests/test_blockbench.py::test_the_ki_fork_must_be_isochronic``
       and ``::test_a_completion_that_ignores_the_carry_fails_under_the_draws``; the 102
       runs of ``make block`` in CI. Done for the pipeline. The array's bench takes the same
       draw (step 9).
   * - P7-2
     - The layout generator caps the library's speed. Ten of eleven cells lose a data arc to
       their kit-only equivalent, av_th23_1 by 1.93 (A -> X rise) and av_cd2_1 by 1.61
       (B_F -> X rise) at tt (``reports/kit-comparison.md`` at ec3c8cf), and av_cd2_1 is every
       tile's completion, in the array's cycle.
       Both set through four stages, and the fallback drew no one-stage complex gate: none of
       760 placements of a one-stage TH23 routed.
     - medium
     - Both drawn as one complex gate on st and an output inverter of inv_1's size, av_cd2_1
       in 17 sites and av_th23_1, reading its state from its own k = !st, in 19. The networks'
       series orders are the ones under which both rows share one gate sequence (enumerated in
       scratch searches). The fallback spreads up to the catalog's ``layout_extra_sites`` and
       routes a placement again with a pin's next pair of crossings where its first walls a
       terminal in. The other losing cells are step 11's next resizing.
     - ``make study`` at 5d8d523: every data arc of av_cd2_1 at or under 0.89 of its kit-only
       equivalent's delay and of av_th23_1 at or under 0.95, at tt and ss
       (``reports/kit-comparison.md``); ``make generator`` at 5d8d523 draws both without their
       recorded placement (``reports/generator.md``); signoff's checks in CI;
       ``tests/test_fallback.py`` (extra sites, crossings taken again),
       ``tests/test_threshold.py`` (hold bench on the schematics). Done for these two cells;
       their output transitions (up to 1.78) and some internal energies stand in
       ``signoff/pending``, with the other cells (``char:resizing``).
