Design of the avlatch cells
===========================

Each cell starts as a function in ``avlatch/catalog.py``. A state-holding cell has one output,
given by the inputs that set it and the inputs that reset it, and otherwise the output holds. A
combinational cell gives an expression per output (``logic``), so a cell such as av_drmux2_1
has two outputs, X_T and X_F. The catalog also holds the transistor networks (series-parallel
pull-downs and pull-ups, one stage per node) sized for each drive. The netlist writer, the
characteriser, the Liberty writer and the Verilog writer all take the function per output from
the catalog, and nothing is read back from a layout into the netlist.

Template and layout
-------------------

The row template follows sky130_fd_sc_hd: 2.72 um high, a width in 0.46 um sites, met1 rails
0.48 um wide over li1 rails, and nwell, implants and hvtp as full-width strips where the kit's
cells draw them, so any pair of cells abuts in every flip. Signal pins are on li1.

``avlatch/tech/sky130a.py`` holds the one rule table, each value under the name the kit's DRC
decks give it. Both layout paths read it, so a rule cut there moves the drawn shapes of every
cell. The path of each cell (lclayout or the fallback generator) is recorded in the catalog and
never chosen from a DRC result. ``reports/layout-paths.md`` says which path each cell took and
why. Today every cell is drawn by the fallback generator ``avlatch/layout/fallback.py``, which
orders the devices into diffusion chains, pairs them in gate columns (full, split or one-row),
routes in li1 with met1 jumps, and draws the template over the result. Where its placement
search is slow, the catalog records the placement it found (``layout_order``), which the search
tries first.

A cell of many stages is drawn as groups of stages side by side (``layout_groups``), each group
ordered on its own and neighbouring groups sharing a diffusion strip where they meet at one node.
av_drmux2_1 is drawn as its true rail, the S inverter and its false rail. The pairing search
over all 22 of its devices at once had not finished after 13 minutes, while the grouped search
routes in about 10 s.

``avlatch build TYPE --drive N --search`` draws a cell as if the catalog recorded no placement,
and prints the placements it routed (``placements_tried``) and the wall time (``seconds``). It
places every candidate first, which takes a few seconds, and then routes them least crowded
first. The crowding of a placement is the number of signal nets that have contacts on both
sides of a gap between neighbouring gate columns, summed over the gaps, less the cell's width
in sites. For example, av_c2_1's first placement by width (``st A B B A X``, 7 sites) crosses 18
nets over its gaps and costs 11, while the 11-site placement the search now routes first costs
1. Placements of equal crowding keep the order in which they were enumerated, which puts rows
sharing one gate sequence and the fewest diffusion breaks first, and narrow before wide. The
search gives up after 200 placements (``--limit`` changes that), naming the last failure. Without
``--search`` the build is unchanged, so every committed view still rebuilds byte for byte.

Pin access
----------

Every signal pin must offer at least two met1 track crossings that a router can use. A crossing
is a point (0.23 + 0.46 i, 0.17 + 0.34 j) um where an mcon fits inside the pin's li1 and its
met1 landing keeps m1.2 to every other met1 shape of the LEF. It counts only if the router can
get away from it: a minimum-width met1 wire runs from it along the track grid to a point outside
the cell or to a crossing where a via1 pad (M1M2_PR, 0.32 x 0.26 um) also keeps m1.2.
``avlatch pinaccess`` counts them from the LEF, and the fallback generator reserves room for a
via1 at two crossings of every pin while it routes.

The count is a rule of thumb, and the router has the last word. ``avlatch routeraccess`` places
each cell alone in a small core, in R0 and MX, and runs OpenROAD's pin access on it. The first
drawing of av_drmux2_1 counted 2 crossings on A1_T, yet OpenROAD found no access point there,
because the via1 pads at both crossings kept exactly m1.2 to the met1 around them and OpenROAD
wanted about 0.02 um more on one side. The catalog now records the next placement that routes,
which OpenROAD accepts, and ``make test`` runs the router check on every cell after drawing.

A landing alone is not enough. av_c2r_1's B as first written had two clean landings in a pocket
of its own met1 (listed as OBS at the time). When that LEF was routed again in the pipeline
block (2026-12-20), the detailed router still held 36 to 70 met1 shorts and spacing violations
at B's net after 20 iterations, while the rule above counts B at 0.

Characterisation
----------------

``avlatch/characterize/`` runs ngspice on the netlist that ``signoff extract`` writes of the
layouts just drawn, with the continuous models of the kit's
``libs.tech/combined/sky130.lib.spice`` section for each corner. Axes (7 x 7 slew and load) and
thresholds (50% delay, 20-80% slew) are read from the kit's Liberty for the kit cell that the
catalog names (``kit_axes``).

A deck covers one arc and edge, 49 copies of the cell on the grid. Each ngspice run writes one
copy's netlist and simulates up to 16 copies one after another in a control loop, which alters
the input sources and the load between transients, so that each copy gets a time step of its own
and the models are read once a run. The runs go in parallel with one ngspice thread each. We
first had all 49 copies in one matrix, where every copy took the steps of the fastest one. For
av_cd2_1's A_F fall table at tt that took 27.3 s, one process per copy 12.5 s and the loop 7.1 s
(runs of 2026-12-21). Note that the loop sets the simulator options again with ``option``,
because with the deck's ``.option`` line alone its transients took steps of 146 ps over a 69 ps
edge. Each entry of an arc's tables is that of the slowest side state the function allows.
The states are compared at nine grid points (the first, middle and last slew and load), and
every state that is the slowest at one of them is swept over the whole grid. av_drmux2_2's S ->
X_T fall at ss needed this, because its slowest state at the middle point was 6% faster than
another at the largest slew. Pin capacitance, leakage by state and
internal energy per pin are written as ``avlatch/characterize/figures.py`` defines them. A failed
run names its deck and log and leaves no Liberty.

A latch is written as the kit writes sky130_fd_sc_hd__dlxtp_1: a latch group, D -> Q and WE -> Q
arcs, setup and hold of D against WE falling, and the minimum pulse width of WE. Each constraint
is the boundary between capture and no capture, found by bisection
(``avlatch/characterize/constraints.py``).

A three-state output is written as the kit writes sky130_fd_sc_hd__ebufn_2: ``function``,
``three_state``, an A -> Z combinational arc, and TE -> Z three_state_enable and
three_state_disable arcs. The enable arcs start with the output at the other rail, set by an
initial condition with the inputs held from t = 0, because a preamble lets the inputs' edges
kick the floating output past its rail. The disable time is our own definition. The output is
held at vdd/2 by a source, an operating point gives the current the enabled driver pushes into
it, and the disable time runs from the enable pin's 50% point to that current falling to a
tenth. A clamp makes the figure independent of the load, much as the kit's own tables are. The
output's capacitance is measured with the driver off, from the charge of a ramp on Z, and its
leakage states name only the inputs, with the output left floating where it is off.

The Verilog's specify delays are the typical Liberty's cell_rise and cell_fall at the table
entry that ``avlatch/verilog.py`` names. A three-state enable pin gets one path with Verilog's
six delays, turning on from the enable arc and off from the disable arc.

Legal inputs
------------

A cell whose inputs are restricted states it once in the catalog (``legal``, an expression in
Liberty's operators). av_c2r_1's is ``RESET_B | !A``: reset only while the data rail is NULL.
The characteriser, the hold bench and the Liberty's arcs follow the state graph under it, and
``avlatch signoff-cells`` writes the same text into ``signoff/cells.toml``, so signoff's logic
and arcs checks apply the same set.

Threshold gates
---------------

av_cd2_1 tells a stage that both of its dual-rail pairs are DATA (X = 1) or both NULL (X = 0),
and holds otherwise. av_th23_1 is the NCL full-adder carry: X rises when two or three inputs are
1 and falls only when all three are 0. The kit equivalents are two or2_1 and maj3_1 fed back, and
maj3_1, or3_1 and a21o_1 fed back.

A threshold gate with hysteresis is a threshold function of its inputs and its own state, so
each cell is drawn as one complex gate on st and an output inverter X = !st sized as the kit's
inv_1. av_cd2_1's gate is st = !maj(a, b, X) with a = A_T | A_F and b = B_T | B_F, written
a (b + X) + b X so that the A pair appears once. Its pull-up has the same form with each pair's
rails in series. av_th23_1 is the 2-of-4 function of A, B, C and its state: the pull-down is
(A + B)(C + k) + AB + Ck, and the pull-up is its dual, (A B + C k) with (A + B) and (C + k) in
series. av_th23_1 reads its state from k = !st, an inverter of its own, so that X drives only
the load. Each gate has 16 devices. av_cd2_1 has 18 in 17 sites and av_th23_1 20 in 19.

The fallback could draw these gates only once the pull-down and the pull-up shared one gate
sequence, so that every column is one straight poly. That depends on the order of the parts of
each series, so we enumerated the series orders of both networks, kept the pairs that share a
sequence, and routed their placements least crowded first in scratch searches
(``reports/layout-paths.md``). The catalog records the orders and the placement that routed.

Resetting X takes four pfets in series in both gates, so they are 0.84 um. The nfets are
0.55 um. At 0.42 um, av_cd2_1's B_F -> X rise at ss came out at 1.02 of its kit-only
equivalent's delay, and av_th23_1's rise arcs at 0.97 to 1.15 (extracted, scratch runs of
``avlatch compare``). av_th23_1 first read X itself, in 17 sites
(``reports/topologies/av_th23_1-x_feedback.patch``). Its B and C reset arcs at tt came out at
1.05 and 1.04, because X then also drives the four devices of the hold branch, 2.8 um of gate.
The inverter k takes that load off X.

The earlier versions put front gates and a C-element on an inner node ahead of two inverters,
four stages on the set edge (``reports/topologies/*-four_stage.patch``). Their C-element's
pfets stayed at 0.42 um because, when it drove X, 0.84 um pfets let X rise 0.30 V on an edge
where one pair arrives while the other leaves (P5-1). The complex gate reads the rails
directly, and the hold bench passes both cells at tt and ss on the extracted layouts.

In the study run at 5d8d523 (``reports/kit-comparison.md``, tt, 53 ps input slew, 3.39 fF),
av_cd2_1's set arcs take 233 to 248 ps against 279 to 285 ps for its kit-only equivalent, and
its reset arcs 401 to 544 ps against 594 to 616 ps. av_th23_1's set arcs take 220 to 234 ps
against 258 to 261 ps, and its reset arcs 371 to 469 ps against 545 to 602 ps. At ss every
delay of both cells is between 0.61 and 0.95 of the kit-only equivalent's. av_cd2_1 is smaller
than its kit-only equivalent (21.3 against 22.5 um2) and av_th23_1 the same size (23.8 um2),
and both leak less on the mean of their states at both corners. The output transitions are
slower than the kit-only equivalents', 1.20 to 1.31 times for av_cd2_1 and 1.77 times for
av_th23_1's fall, because st moves through four pfets or two nfets in series and the output
inverter is inv_1's. Some internal energies are above the kit's too, up to 1.02 for av_cd2_1 and
1.11 for av_th23_1, for a reason not traced. Both stand in ``signoff/pending``.

The Verilog model of each is a UDP written from the function
(``avlatch.verilog.udp_of_function``). A row is written wherever the output is known for every
reading of the inputs and the state that are x, over every input vector as the Liberty's
statetable does, and the rows are joined into b and ? where the output allows.

Drives
------

av_c2_2 and av_c2_4 give the array's completions and acknowledges their drive, av_drmux2_2
drives a LUT input (two minterms and a carry gate) and av_sbtbuf_4 the tracks that leave the
array. Each output stage is made of fingers of inv_1's size (0.65/1.0 um), two or four, because
the fallback draws no folded device.

The inner stages follow the kit's cell of the same drive where the layout lets them.
av_c2_2 and av_drmux2_2 widen the pfets of their inner gate to 0.64 um, as maj3_2 and mux2_2 do.
av_c2_4 keeps maj3_2's widths for its majority, because with maj3_4's 0.65/1.0 um devices no
placement of 10 to 14 sites routed. av_sbtbuf_4 has four pull-down and four pull-up stacks, 2.8
um of pull-up where ebufn_4 has 4 um, because six stacks routed in no placement up to 21 sites.
Its A inverter is drawn at the far end of the cell, where OpenROAD finds an access point on A
(``reports/layout-paths.md`` has the searches).

In the study run at ec3c8cf (``reports/kit-comparison.md``, tt, 53 ps input slew and the kit's
middle load), av_c2_2 is as fast as maj3_2 fed back (its fall arcs 318 to 326 ps against 318 to
324 ps) and av_drmux2_2 is within 0.96 to 1.20 of two mux2_2. av_c2_4 is 1.18 to 1.31 times
slower than maj3_4 fed back, because its 0.42 um majority drives four fingers, and av_sbtbuf_4's
A -> Z arcs are 1.27 to 1.41 times slower than ebufn_4's, the rise most, because of its smaller
pull-up. All four are larger than their kit-only equivalents, by 1.06 to 1.18 times in area
(av_c2_4 16.3 um2 against 13.8 um2), and leak less on the mean of their states at tt.

INVALID bench
-------------

``avlatch/invalid/`` checks that a dual-rail mux never drives both output rails high. It is the
signoff bench ``invalid_av_drmux2_1``, one ngspice run per corner on the extracted cell with
5 fF on each output. The stimulus walks every legal input change once: for each value of S,
each pair goes NULL to DATA0 to NULL to DATA1 to NULL with the other pair at each of its three
values, and S changes only while both pairs are NULL, 50 cases in 50 steps of 5 ns. ``both_high``
counts the intervals in which the lower of the two outputs is above vdd/2, read per step with
MAX and at each step boundary, so a faulted cell gives a count rather than an error.
``cases_missed`` counts the cases that the input voltages read back from the run did not apply.

The bench applies S only while both pairs are NULL, because that is the cell's rule of use. The
select is make-before-break: when S moves under DATA, the newly selected rail rises before S_N
has turned the old one off, and both outputs sit above vdd/2 for about 225 ps over two S edges
at tt with 5 fF (``tests/test_drmux2_select.py``, kept as a listed miss in ``signoff/pending``).
In the array S is a configuration bit, written under reset while every pair is NULL, so the
overlap never reaches a register.

Hold bench
----------

``avlatch/hold/`` checks the hysteresis of every state-holding cell. It is a signoff bench
(``hold_CELL``), run at each corner on the netlist that signoff extracts. Its state graph comes
from the catalog: every legal change of one or more inputs from every reachable state.

One ngspice run walks every edge. While the inputs disagree the output must stay within 10% of
its rail, and once they agree it must reach the agreed rail within 3 ns. The stimulus is read
back from the simulation to count the edges that were missed. A second, short run starts each
labelled storage node (the catalog's ``hold_nodes``) 0.5 V off its rail in each held state, one
copy per state and node, and the node must be back within 10% after 2 ns. The copies have a
run of their own because av_th23_1 has 12 of them (six held states, two storage nodes). Run
over the walk, the 16 copies of av_cd2_1 as first drawn made its bench about 17 times slower. A storage node that is a pin is started on the copy's own
net. The bench prints ``violations``,
``edges_missed`` and ``active_fails``, and exits non-zero only on an ngspice error or a missing
line, so a node that never returns is a counted failure. The feedback faults in ``tests/faults/``
must fail the active row.

Static bench
------------

``avlatch/static/`` looks for a pull-up and a pull-down that are on at once. Such a fight can
leave the output close enough to its rail that logic and every delay bench pass while the cell
draws tens of uA. The bench is the signoff bench ``static_CELL`` of every cell, one ngspice run
per corner on the extracted cell. The stimulus is an Euler circuit over the cell's legal input
vectors, so every ordered pair (from, to) is applied exactly once, and a state-holding cell
reaches each held state from both sides. For av_drmux2_1 that is 306 pairs. VPWR has its own
source (VPB another), each output carries 5 fF per unit of drive, and in each step we read the
minimum and maximum of the VPWR current and of every output over a 1 ns window that opens 5 ns
after the input edge.

A settled state counts as a fight when the current exceeds 1 uA either way or a driven output
lies more than 10% of vdd from the rail that the cell's function gives. A three-state output is
not read while its enable is off. ``pairs_missed`` counts the ordered pairs that the inputs read
back from the run did not apply, and ``largest_fight_ua`` names the worst draw. The slowest
settling in the library, av_sbtbuf_2 at ss, falls under 1 uA within 0.9 ns of its edge
(``tests/test_static.py``). In signoff's spec runs of the clean-clone CI at 44907a9 the clean
cells drew at most 22 nA in the read window (av_c2r_1 at ss), 45 times under the limit. In the faults check of the same run the two planted fights drew 43.7 uA
(``sbtbuf_pullup_fight``) and 34.9 uA (``drmux2_pullup_fight``) at tt, and 26.1 and 18.5 uA at
ss.

Pipeline block
--------------

``avlatch/fabric/pipeline.py`` writes a 2-bit dual-rail NCL pipeline of 4 stages. Each stage is
an NCL register of av_c2r_1 (one per rail, with A on the rail and B on the stage's ki), its
completion, and the kit's inv_1 giving the stage's acknowledge ko. Stages 1 and 2 complete each
bit with the kit's or2_1 and join the two with av_c2_1 and av_c2_2 (stage 2's completion also
gates the carry's k); stages 3 and 4 complete with one av_cd2_1. ki is TH22 of the next stage's
ko and the stage's own, from an av_c2_4 that drives the four registers, so no register is asked
for NULL before the stage's own completion has seen DATA, as in a tile of the array.

A configuration register of four av_cfglat_1 is written through cfg_d and cfg_we and read back
on cfg_q. Ahead of stage 2, bit 0 passes an av_drmux2_1 whose A1 pair is the same pair with its
rails crossed, selected by latch 0. Ahead of stage 3, bit 1 passes an av_drmux2_2 selected by
latch 3, whose rails drive the stage's registers and the carry. Bit 0 enters stage 3 as the
carry maj(bit 0, bit 1, k), one av_th23_1 per rail, where k is latch 2 gated by stage 2's
completion. Bit 1 leaves the block as it leaves the array: two av_sbtbuf_4 drive out_t[1] and
out_f[1] while latch 1 holds 1, and two av_sbtbuf_2, whose inputs come from the kit's conb_1
(NULL) and whose enable comes through the kit's inv_1, park the pair while it holds 0, so each
output net has exactly one enabled driver. Every row cell of the library has a place in the
block, and the generator fails otherwise.

The pipeline was the first routed block. The array has taken its place in the flow, and the
pipeline is kept for its bench, which tests what the array's does not: the configuration read
back on cfg_q, the faults of ``tests/test_blockbench.py`` and the isochronic ki fork below.
``make array`` runs ``tb/ncl_pipeline_tb.v`` in Icarus on the generator's netlist with the
cells' Verilog and the kit's models, once per configuration file:

.. list-table::
   :header-rows: 1

   * - file
     - latch 0 (cross bit 0)
     - latch 1 (drive bit 1)
     - latch 2 (carry k)
     - latch 3 (cross bit 1)
     - output bit 0
   * - ``tb/config.mem``
     - 0
     - 1
     - 0
     - 1
     - bit 0 AND crossed bit 1
   * - ``tb/config_invert.mem``
     - 1
     - 1
     - 1
     - 0
     - crossed bit 0 OR bit 1
   * - ``tb/config_park.mem``
     - 1
     - 0
     - 1
     - 0
     - crossed bit 0 OR bit 1

Each configuration is written and read back under reset, RESET_B is released, and 64 random
tokens (seed 1) are pushed through and drained. The testbench reads the latches back on cfg_q
before the release, computes each expected token from them, and while bit 1 is parked it
handshakes on bit 0 alone and counts every value of the parked pair other than NULL as an
error. The bench counts tokens dropped or out of order, INVALID pairs, instance
inputs at x or z after the release, and read-back errors.

Pin delay draws
---------------

With the cells' own delays alone, every run of the bench sees the same order of arrivals inside
the block, and a completion that ignores one of its pairs passes as long as that pair is never
the late one. The Verilog models give the av cells their Liberty delays and the kit's
combinational cells none. So the bench also runs with a delay on every input pin of every
instance, drawn by ``avlatch/fabric/delays.py``. Each pin reads its net through its own
transport delay element (``tb/pin_delay.v``), so the branches of a fork arrive at different
times and no edge is swallowed, as it would be by an inertial delay.

A pin's delay is log-uniform from 1 ps to 2 ns, so the median is 45 ps and a few pins are as
long as four to twelve av cell delays (0.16 to 0.47 ns at tt). We first drew uniformly from 0 to
2 ns. That lengthens every loop of the handshake together with the branch that it skews, and in
a trial run over seeds 1 to 64 with the three configurations it caught the completion that ignores
the carry (below) in 1 of 192 runs, where the log-uniform draw caught it in 10. The draw for a
pin is seeded by the seed, the instance's name and the pin's name, so it does not depend on the
order of the netlist. The routed netlist that OpenROAD writes keeps the generator's instance
names, and ``make block`` checks with ``avlatch delays --same-as`` that both netlists draw
every pin alike before it runs the bench on the routed one.

Each configuration runs once with the cells' delays alone and once for each seed of
``tb/delay_seeds`` (seeds 1 to 16). The configuration writes and the first token wait out the longest delay of the
draw, because configuration and reset are static while tokens flow and are not part of the
handshake. The bench prints the seed, and a failing run names the largest pin delays within
six cells of the output pairs of the first wave that failed.

Two kinds of fault show what the draws reach:

.. list-table::
   :header-rows: 1

   * - case
     - Liberty delays alone
     - fixed draws
   * - stage 3's av_cd2_1 reads bit 1 twice, so it acknowledges before the carry is in
     - passes
     - fails with seeds 4, 10 and 14 (tb/config.mem) and seed 5 (the other two)
   * - stage 3's av_cd2_1 reads bit 0 twice, so it acknowledges without bit 1
     - passes
     - passes every draw (listed miss)

The first fails where k reaches the carry's av_th23_1 late: stage 3 acknowledges on bit 1 alone,
stage 2 goes NULL, and the carry never sets. The second cannot be caught in this block. Stage 4's
completion reads bit 1, so the early acknowledge only lets stage 2 go NULL sooner, and that NULL
reaches stage 3's bit 1 registers through the same pins as the DATA before it.

Isochronic forks
~~~~~~~~~~~~~~~~

The loads of a fork named as isochronic share one delay, drawn for the fork's driver. The
pipeline names one fork, ki from each stage's av_c2_4 join to the stage's four registers
(``ISOCHRONIC`` in ``avlatch/fabric/pipeline.py``). A register whose rail stays NULL in a wave
never acknowledges its ki. With seed 18 and ``tb/config_invert.mem`` and the branches drawn
apart, s3_reg1f's ki is 1.863 ns late. In a wave that leaves bit 1's false rail NULL,
s3_reg1f still sees the previous wave's ki = 1 when the next DATA0 arrives. With the cells of
before 5d8d523 it set while stage 4 still held DATA1 and output bit 1 went INVALID. With the
one-gate av_cd2_1 and av_th23_1 the pipeline stops at wave 3 on bit 1 instead, and 3 of the 64
tokens arrive (``tests/test_blockbench.py::test_the_ki_fork_must_be_isochronic``). The array's tiles use the same draw: its generator names its own forks in the same form, and its
bench calls the same ``annotate``, so the draw and the structural and routed netlists are
handled the same way.

Array
-----

``avlatch/fabric/array.py`` writes the 2 by 2 array of tiles, T(r, c) with row r and column c,
as structural Verilog of library and kit cells, or its kit-only twin with each av cell replaced
by the catalog's ``kit_wrapper``. Each tile computes a LUT2 f(a, b) of two dual-rail inputs and
the NCL full-adder carry maj(a, b, ci), holds both in an NCL register, and sends f east and
south through its switch box. The carry goes straight down to the tile below.

.. list-table::
   :header-rows: 1

   * - part
     - cells
     - operation
   * - input select
     - 2 av_drmux2_2
     - a = sel_a ? north : west, b = sel_b ? west : north
   * - carry select
     - av_drmux2_1
     - ci_sel = cuse ? ci : a, so an unused carry still completes
   * - minterms
     - 4 av_c2_1
     - m_ij = TH22(a_i, b_j), one per pair of rails
   * - truth table
     - 4 av_drmux2_1, conb_1
     - each minterm steered to f_t where its bit is 1 and to f_f where it is 0
   * - output OR
     - 2 or4_1
     - f_t and f_f
   * - carry
     - 2 av_th23_1
     - co_t = TH23(a_t, b_t, ci_sel_t), co_f likewise
   * - register
     - 4 av_c2r_1
     - f and co, each rail a TH22 with ki, reset to NULL
   * - completion
     - av_cd2_1, or2_1, av_c2_2, inv_1
     - ko = !TH22(CD2(f_reg, co_reg), ci_sel_t + ci_sel_f)
   * - acknowledge join
     - 2 mux2_1, av_c2_1, av_c2_4
     - k_e = use_e ? ko_east : ko_south, k_s = use_s ? ko_south : ko_east,
       ki = TH22(TH22(k_e, k_s), ko)
   * - switch box
     - 4 av_sbtbuf_2 (av_sbtbuf_4 on a track that leaves the array), 4 av_sbtbuf_2 parks,
       2 inv_1
     - f_reg onto each enabled track, the park driver (NULL) onto each other
   * - configuration
     - 11 av_cfglat_1
     - the bits below, written through cfg_d[10:0] with the tile's cfg_we

ki waits for the tile's own ko as well as for its receivers, so no register rail is asked for
NULL before the tile's completion has seen it DATA. A tile has 49 instances, and the array 202
with the six buf_1 that copy the tiles' ko onto the input acknowledge ports, one port each.

.. list-table::
   :header-rows: 1

   * - cfg_d bit
     - name
     - meaning when 1
   * - 0 to 3
     - truth table
     - f(a, b) = 1 for a b = 00, 01, 10, 11
   * - 4
     - sel_a
     - a takes the north track
   * - 5
     - sel_b
     - b takes the west track
   * - 6
     - cuse
     - the carry in is used
   * - 7, 8
     - en_e, en_s
     - f_reg drives the east, south track
   * - 9, 10
     - use_e, use_s
     - the join waits for the east, south receiver

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - connection
   * - x_t[r], x_f[r], x_ack[r]
     - in, in, out
     - T(r,0)'s west track, and its ko
   * - y_t[c], y_f[c], y_ack[c]
     - in, in, out
     - T(0,c)'s north track, and its ko
   * - ci_t[c], ci_f[c], ci_ack[c]
     - in, in, out
     - T(0,c)'s carry in, and its ko
   * - z_t[r], z_f[r], z_ack[r]
     - out, out, in
     - T(r,1)'s east track, and its ko_east
   * - zs_t[c], zs_f[c], co_t[c], co_f[c], s_ack[c]
     - out, in
     - T(1,c)'s south track and carry out, and its ko_south over the live ones of the two
   * - cfg_d[10:0], cfg_we[3:0], RESET_B
     - in
     - the configuration (tile 2r + c on cfg_we), and reset

Configuration
~~~~~~~~~~~~~

``avlatch config`` reads a routing description, a TOML file with a table for each used tile
(``T00`` to ``T11``). It gives the LUT function ``f`` as an expression in a, b, 0, 1, ``~``,
``&``, ``|`` and ``^``, the track of each input (``a`` and ``b``, west or north), ``carry``, and
what the tile drives (``drive``, from e_0, e_1, s_0, s_1 between the tiles, z_0, z_1, zs_0, zs_1
at the edges, and co_0, co_1 for a bottom tile's carry out). The writer works out the eleven bits
of each tile, with use_e and use_s set where the east or south receiver takes what the tile
sends. An unused tile keeps every bit at 0. It lists the live pairs, and it computes the
reference value of each live output from the live inputs. It refuses a description that gives a
track two drivers, names a track a tile cannot reach, leaves a used input without a source,
drives a track into a tile that is not used (which would take it as its input with no
acknowledge that the driver's join waits for), or uses a tile that nothing reads.

The five configurations are in ``tb/array``:

.. list-table::
   :header-rows: 1

   * - file
     - live inputs
     - live outputs
     - what it shows
   * - ``xor.toml``
     - x_0 y_0
     - z_0
     - z_0 = x_0 XOR y_0 through T(0,1)
   * - ``fanout.toml``
     - x_0 y_0
     - z_0 z_1
     - T(0,0)'s join waits for T(0,1) and T(1,0)
   * - ``late_carry.toml``
     - x_0 x_1 y_0 ci_0
     - z_0 z_1 co_0
     - co_0 = maj(x_1, x_0 XOR y_0, maj(x_0, y_0, ci_0)) with ci_0 late
   * - ``south.toml``
     - x_0 x_1 y_1 ci_1
     - zs_0 zs_1 co_1
     - the south tracks, ci_1, T(0,1)'s carry into T(1,1) and a south-only join
   * - ``carry_unused.toml``
     - x_0 y_0 ci_0
     - z_0
     - a used carry that nothing reads, with ci_0 late

Array bench
~~~~~~~~~~~

``tb/ncl_array_tb.v`` writes each tile's word under reset and releases RESET_B after the last
write. Every live input pair is a channel of its own that waits for its acknowledge, sends the
next wave after a random 0 to 3 ns, and a carry input 20 ns later than that. The waves take
every combination of the live inputs' values, each round in a seeded order, for at least 32
waves. Each acknowledge group of live outputs (z_0, z_1, zs_0 with co_0, zs_1 with co_1) checks
every wave against the reference that ``avlatch config`` computed from the description, and the
bench counts lost and extra waves (200 ns after the last one), wrong values, INVALID output and
register pairs, and instance inputs at x or z after the release. ``avlatch arraybench`` runs it,
and ``make array`` runs each configuration with the cells' delays alone and with each draw of
``tb/delay_seeds``, 85 runs. The draw and its failure report are the pipeline's
(``avlatch/fabric/delays.py``), and the array names its ki forks the same way.

The planted faults of ``tests/faults/fabric_*.patch`` are applied to a copy of the project by
``tests/test_arraybench.py``, which runs the fixed list of draws on the configuration named:

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - caught by
   * - ``fabric_ki_without_ko``
     - ki from the join alone (R4-1, R4-2)
     - carry_unused
   * - ``fabric_join_ignores_use_s``
     - k_s always ko_east
     - fanout
   * - ``fabric_ko_without_carry``
     - ko = !done (second review, case 2)
     - late_carry
   * - ``fabric_carry_rails_crossed``
     - T(0,1)'s carry rails crossed into T(1,1) (R4-3)
     - south
   * - ``fabric_reset_before_config``
     - RESET_B released before the writes (R3-4)
     - the x/z check
   * - ``fabric_completion_ignores_f``
     - av_cd2_1 reads co_reg twice (P7-1)
     - xor
   * - ``fabric_completion_ignores_carry``
     - av_cd2_1 reads f_reg twice (P7-1)
     - late_carry, in 4 of its 17 runs

Routed array
------------

``make block`` takes the array through OpenROAD-flow-scripts (``flow/config.mk``: sky130hd with
our LEF, tt Liberty and GDS, the generator's netlist taken as synthesised, every instance
dont_touch, our own power grid, a core sized so that the cells and taps fill 70% of it). The
netlist skips Yosys because its ``check -assert`` refuses a net with two three-state drivers.
signoff's routed check takes the routed odb and GDS. ``avlatch delays --same-as`` checks that the
routed netlist draws every pin as the generator's, and the array's bench then runs on the routed
netlist as it does on the generator's, 85 runs.

Study
-----

``make study`` is not part of CI. ``avlatch compare`` extracts each cell and its kit-only
equivalent (the catalog's ``kit_wrapper``) with ``signoff extract``, simulates both with the
characteriser's decks at one slew and load per corner, and writes ``reports/kit-comparison.md``.
The array and its kit-only twin are routed through the same flow, and ``reports/array.md`` sets
them side by side.

The utilisation figure is the highest placement utilisation at which a version routes with no
DRC violation. ``avlatch utilisation`` bisects over 0.50 to 0.95 in steps of 0.01. Each point
is a flow variant of its own (``av_u72`` and so on) taken through placement and global routing
with the placer's target density 0.05 above the point, and it passes when both end without an
error, because the global router stops with an error on congestion that it cannot remove. From
the highest passing point down, at most three full routes follow, and the first that the
detailed router ends with no violation gives the figure.

The NULL leakage comes from one transient per version on the routed layout. Magic extracts the
routed GDS once and writes two netlists from it (``avlatch/magic/extract_block.tcl``): a flat one
with the parasitic capacitance, which is simulated, and one of the cell instances and their
ports, which the Liberty sum reads. A hierarchical netlist with capacitance corrects each cell's
coupling to the wiring above it with negative capacitors, 548 of them in the array and one of
-0.22 pF between the supplies, and the flat one has none.

``avlatch nullstudy`` writes the deck. It holds RESET_B low while it writes each tile's xor word,
releases it, and passes one wave with x_0 = 1 and y_0 = 0 from an environment that answers
every acknowledge at once. Each live input is a behavioural source that is DATA while its
acknowledge asks for DATA and a switch latch is still closed. The first acknowledge opens the
latch, so the input stays NULL from then on, and z_0's acknowledge is the NOR of its rails. The
supply current is averaged from 50 to 100 us after the wave, the array idle in NULL with every
track driven by its driver or its park. The Liberty sum reads every instance pin's voltage at
the end of the same transient, takes each instance's first leakage state whose ``when`` holds,
in our Liberty or the kit's at tt_025C_1v80, and adds them up. The two figures must agree within
a factor of 1.5.

The window is late because the nodes inside each transistor stack that the NULL wave turned off
settle by leakage alone, and until they have settled the supply current carries their charge as
well. In a trial run of the av array (2026-12-21, on the array of 8cfb6ff before it was
committed, not kept) the current fell from 17.9 nA at 50 to 100 ns after the
wave to 1.06 nA at 5 to 10 us, 0.77 nA at 20 to 50 us and 0.72 nA at 50 to 100 us. The deck
also sets gmin to 1e-15 S, as the cells' leakage runs do, because ngspice's own 1e-12 S adds a
few pA at each of the array's 2,900 devices. With ngspice's gmin and a window at 50 to 100 ns,
the first trial of the same day read 36.6 nW for the av array and 16.1 nW for the twin, against Liberty sums of
1.08 and 1.48 nW. The initial operating point, with RESET_B low and no word written yet, draws
591 uA in the av array and about 1 nA in the twin. We take it to be an av_cfglat_1 at its
metastable point, because a trial run with KLU stopped at a node of one, but that was not
traced further. The writes that follow set every latch.

The same transient gives the cycle time, from the wave's DATA on x_t[0] to x_ack[0] asking for
the next DATA, which is the period of a free-running environment with no delay of its own, and
the latency from x_t[0] to z_t[0]. ``avlatch arraysta`` finds both again with OpenSTA on the
routed netlist, its parasitics and the Liberty: the slowest x_t[0] rise to z_t[0] rise, and the
slowest x_t[0] rise to x_ack[0] fall plus x_t[0] fall to x_ack[0] rise. OpenSTA takes the
slowest path over every configuration and has no environment, and in ``make study`` at 993296a
and again at 5d8d523 its figures came out 6 to 21% below the transient's. The two must agree
within a factor of 1.5, which the av array's latency taken on the NULL edge (4.50 ns at
993296a, against 2.58 ns on the DATA edge) would fail.

Our first extraction turned capacitance extraction on by hand after ``extract no all``, and it
gave the av_cfglat_1 in the array 6.4 fF between D and its feedback node, where ``signoff
extract`` finds 0.18 fF. With those values the latches did not write in a 5 ns pulse, and the
array drew 181 uA in NULL. The script now keeps Magic's own extraction settings, as signoff
does.
