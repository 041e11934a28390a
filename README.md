# avlatch

Asynchronous (QDI, dual-rail, NULL Convention Logic) eFPGA standard cells for sky130A, drawn to
abut sky130_fd_sc_hd (2.72 um rows, site unithd, li1 pins). A cell type and a drive go in; every
view comes out: CDL written from the cell's function, layout (.mag committed, GDS under build/),
LEF, Liberty at tt_025C_1v80 and ss_100C_1v60 from our own ngspice runs, and Verilog with a
state-holding UDP and specify delays from that Liberty. The plan is in the project's architecture
document; the cells so far are listed by `avlatch/catalog.py`: av_c2_1 (TH22 Muller C-element),
av_c2r_1 (TH22 with RESET_B, reset to NULL) and av_cfglat_1 (configuration latch, transparent
while WE = 1).

## Set-up and the two commands

On a fresh machine of this kind (Magic, KLayout, Netgen, ngspice and the sky130A kit under
`PDK_ROOT=/opt/pdk`), from the repository's root:

    make         # the main job: creates .venv, draws and characterises every cell, installs the views under views/, routes the block
    make test    # redraws, recharacterises and routes under build/, runs the block's bench, pytest and `signoff run signoff/avlatch.toml`

Both create `.venv` and install what `pyproject.toml` names (lclayout, klayout, pytest) first.
The block needs OpenROAD-flow-scripts at `FLOW_HOME` (default /opt/orfs/flow), with Yosys and
OpenROAD on PATH.
`.ci/run` is what CI runs: it installs the Debian packages it needs, then `make test`, printing
each stage's time and the open items of `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`); it is the project's only
sign-off and the project never re-implements its checks. Only `SIGNOFF PASS` on the last line of
`signoff run signoff/avlatch.toml` is signed off. `SIGNOFF OPEN` means every failing item stands
in `signoff/pending` with its reason; that is not a sign-off. `signoff/avlatch.limits.toml` is the
specification, a locked copy that is never edited here.

## Working targets (DR-12)

    make drawn CELLS="av_c2_1"                   # one cell's drawn views under build/ (under 2 minutes)
    make views CELLS="av_c2_1"                   # the same, copied into views/ for commit
    make models                                  # extract build/mag, characterise, Liberty and Verilog under build/
    make install                                 # models, then build/lib and build/verilog copied into views/
    make pytest                                  # unit tests only
    make signoff ONLY=drc,lvs,lef                # signoff run --only some groups or checks
    signoff run signoff/avlatch.toml --only drc,lvs,abutment
    avlatch build av_c2 --drive 1                # every view of one cell (in .venv)
    avlatch pinaccess views/lef/*.lef            # met1 track crossings per pin, and the least
    avlatch characterize av_c2_1 --jobs 8        # ngspice tables at the specification's corners, Liberty
    avlatch verilog av_c2_1 --lib build/lib/avlatch__tt_025C_1v80.lib
    avlatch signoff-cells --out build/cells.toml # signoff's [[cell]] legal sets, from the catalog
    signoff sim signoff/avlatch.toml hold_av_c2_1 --corner tt_025C_1v80   # the hold bench alone
    make block                                   # the NCL pipeline through OpenROAD-flow-scripts, then its Icarus bench
    make study                                   # each cell and the block beside their kit-only equivalents (not CI)
    avlatch blockbench NETLIST --dir build/block/tb   # the four-phase bench on any netlist of the block

## Characterisation

`avlatch/characterize/` runs ngspice on the netlist that `signoff extract` writes (of the layouts
just drawn under build/, `-D views=build`) with the continuous models of the kit's
`libs.tech/combined/sky130.lib.spice` section for each corner of the specification (tt_025C_1v80,
ss_100C_1v60). Axes (7 x 7 slew and load) and thresholds (50% delay, 20-80% slew) are read from
the kit's Liberty of that corner, for the kit cell that the catalog names (`kit_axes`). One deck
holds all the copies of the cell for one arc and edge (49 grid points), each copy with its own
supply; decks run in parallel, one ngspice thread each, a run folder per deck under build/char/.
Each arc starts from the slowest side state that the function allows (searched at the middle grid
point where there are several). Pin capacitance, leakage by state (DC, with the output's value in
`when` where it holds) and internal energy per pin are written as `avlatch/characterize/figures.py`
defines them. A failed run names its deck and log and leaves no Liberty. The Verilog's specify
delays are the typical Liberty's cell_rise and cell_fall at the entry that `avlatch/verilog.py`
names. A latch (the catalog's `latch`: data and enable pin) is written as the kit writes
sky130_fd_sc_hd__dlxtp_1: a latch group, D -> Q and WE -> Q (rising_edge) arcs, setup and hold
of D against WE falling on the kit cell's 3 x 3 axes, and WE's minimum pulse width
(`avlatch/characterize/constraints.py`: each the boundary between capture and no capture, found
by bisection, every probe of a corner a copy in one deck per step). Stage times and transient
counts: reports/budget.md.

## Hold bench

`avlatch/hold/` is the hysteresis bench of every state-holding cell, a signoff [[bench]]
(`hold_CELL`, run at each corner on the netlist that signoff extracts). Its state graph comes from
the cell's function and legal inputs in the catalog: every legal change of one or more inputs from
every reachable state. One ngspice run walks every edge (the output must stay within 10% of its
rail while the inputs disagree and reach the agreed rail within 3 ns), reads the stimulus back
from the simulation to count the edges it missed, and starts each labelled storage node (the
catalog's `hold_nodes`: av_c2's st; av_cfglat's st and fb) 0.5 V off its rail in each held state,
one copy per state and node (back within 10% by 2 ns, read with FIND ... AT). It prints
`violations`, `edges_missed` and `active_fails`, and exits non-zero only on an ngspice error or a
missing line. The feedback faults (tests/faults/c2_feedback_*.patch, cfglat_feedback_*.patch)
must fail its active row.

## Legal inputs

A cell whose inputs are restricted states it once, in the catalog (`legal`, an expression in
Liberty's operators): av_c2r_1's is `RESET_B | !A`, reset only while the data rail A is NULL.
The characteriser, the hold bench and the Liberty's arcs follow the state graph under it, and
`avlatch signoff-cells` writes the same text into signoff/cells.toml (included by
signoff/avlatch.toml, compared by [[rebuilt]]), so signoff's logic and arcs checks apply the same
set.

## The routed block

`avlatch/fabric/pipeline.py` writes the first block: a 2-bit dual-rail NCL pipeline of 4 stages,
each an NCL register of av_c2r_1 (one per rail; A the rail before, B the next stage's
acknowledge), the completion of each bit (the kit's or2_1) joined by av_c2_1, and the kit's inv_1
on the acknowledge; beside it a configuration register of four av_cfglat_1, written through
cfg_d and cfg_we and read back on cfg_q through the kit's buf_1. Every row cell of the library has a place in it (the generator fails
otherwise). `make block` runs it through OpenROAD-flow-scripts (flow/config.mk: sky130hd, the
cells' LEF, tt Liberty and GDS added, every instance dont_touch, a core of whole rows and sites
sized by `avlatch block --floorplan` so that the cells and the tap cells fill 70% of it, the
platform's tap cells, a power grid of our own for a core this small), prints its area,
instances and the utilisation reached, and runs the Icarus bench (tb/ncl_pipeline_tb.v) on the
routed netlist with the cells' Verilog and the kit's models: under reset, the configuration of
tb/config.mem (each bit written with both values and read back), then the release of RESET_B,
then 64 random tokens (seed 1) pushed in and drained with the bench's own acknowledge, counting
tokens dropped or out of order, INVALID pairs, instance inputs at x or z from the release on,
and configuration read-back errors. signoff's
[routed] check takes the routed odb and GDS (the block's DRC and LVS, every row cell as drawn).
`make study` routes the kit-only twin too and writes reports/block.md.

## Study

`make study` (not in CI) runs `avlatch compare`: each cell and its kit-only equivalent (the
catalog's `kit_wrapper`), both extracted with `signoff extract`, simulated with the
characteriser's decks at one slew and load at each corner, with the kit's whole model section
(dlxtp_1 uses its special devices), a latch twin's held states seeded from its forcing states;
it writes reports/kit-comparison.md, which names its run, and routes the block's kit-only twin
beside the av block (reports/block.md).
## Layout

`avlatch/tech/sky130a.py` holds the one rule table (each value named by its rule, as the kit's
DRC decks name it) and the lclayout technology derived from it. Each cell's layout path
(lclayout, or the fallback generator `avlatch/layout/fallback.py`) is recorded in the catalog and
committed, never chosen from a DRC result; `reports/layout-paths.md` says which path each cell
took and why. Where the fallback's full placement search is slow, the catalog records the
placement it found (`layout_order`: gate columns and sites), which the search tries first; the
rest of the search follows unchanged if that one no longer routes. `avlatch/layout/template.py` draws the row template (rails, wells, implants, hvtp,
npc, areaid.sc, labels) on either path's output.

## Folders

    avlatch/     the package (catalog, function, netlist, tech, layout, magic, lef, pinaccess,
                 characterize, verilog, build, fabric: the block, its bench checks and figures)
    flow/        OpenROAD-flow-scripts configuration of the block (config.mk, SDC, hooks, power grid)
    tb/          the block's Icarus four-phase bench
    views/       committed views (cdl, mag, lef, lib, verilog), each naming its generator
    signoff/     avlatch.toml, the locked avlatch.limits.toml, pending
    tests/       pytest; cases/ (inputs written here), faults/ (patches, each a deliberate test bug)
    reports/     short reports, each naming the run behind its figures
    docs/        review.md, the project's review table
