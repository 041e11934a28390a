# avlatch

avlatch is a library of asynchronous standard cells for sky130A: the C-elements, threshold
gates, latches, muxes and switch-box drivers that a dual-rail NULL Convention Logic eFPGA fabric
is built from. The cells are drawn to the sky130_fd_sc_hd row (2.72 um, site unithd, li1 pins),
so they abut the kit's own cells and are placed and routed beside them. Every view is generated
from the cell's function by the Python package `avlatch`: the CDL netlist, the layout (.mag, with
GDS under build/), LEF, Verilog with a UDP for each state-holding cell, and Liberty at
tt_025C_1v80 and ss_100C_1v60 from our own ngspice runs on the extracted layout.

## Getting started

On a machine with Magic, KLayout, Netgen, ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`FLOW_HOME`, default /opt/orfs/flow) and the sky130A kit (`PDK_ROOT`, default /opt/pdk), from
the repository's root:

    make         # draw and characterise every cell, install the views under views/, route the
                 # array, run the benches
    make test    # rebuild everything under build/, route the array, run the benches, pytest,
                 # sign-off

Both create `.venv` and install what `pyproject.toml` names. `.ci/run` is what CI runs: it
installs the Debian packages it needs, prints `signoff/pending`, then runs `make test` and
prints each stage's time.

Sign-off is the machine's `signoff` command (`signoff help`), which the project needs and never
re-implements. Only `SIGNOFF PASS` on the last line of `signoff run signoff/avlatch.toml` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason. `signoff/avlatch.limits.toml` is the specification, a locked copy that is never edited
here.

## Cells

| cell | function | pins | size (um) | kit equivalent |
|---|---|---|---|---|
| av_c2_1 | TH22 C-element: X rises when A = B = 1, falls when A = B = 0, else holds | A B X | 3.68 x 2.72 | sky130_fd_sc_hd__maj3_1, X fed back |
| av_c2_2 | av_c2_1 at drive 2: an output stage of two inv_1 fingers | A B X | 4.60 x 2.72 | sky130_fd_sc_hd__maj3_2, X fed back |
| av_c2_4 | av_c2_1 at drive 4: an output stage of four inv_1 fingers | A B X | 5.98 x 2.72 | sky130_fd_sc_hd__maj3_4, X fed back |
| av_c2r_1 | TH22 with RESET_B, reset to NULL (RESET_B low only while A is 0) | A B RESET_B X | 4.60 x 2.72 | maj3_1 fed back through and2_1 |
| av_cd2_1 | completion of two dual-rail pairs: X rises when both are DATA, falls when both are NULL, else holds | A_T A_F B_T B_F X | 7.82 x 2.72 | two sky130_fd_sc_hd__or2_1 and maj3_1, X fed back |
| av_cfglat_1 | configuration latch, transparent while WE = 1 | D WE Q | 5.06 x 2.72 | sky130_fd_sc_hd__dlxtp_1 |
| av_drmux2_1 | dual-rail 2:1 mux: pair A1 while S = 1, else pair A0 | A0_T A0_F A1_T A1_F S X_T X_F | 7.36 x 2.72 | two sky130_fd_sc_hd__mux2_1 sharing S |
| av_drmux2_2 | av_drmux2_1 at drive 2: each output of two inv_1 fingers | A0_T A0_F A1_T A1_F S X_T X_F | 8.74 x 2.72 | two sky130_fd_sc_hd__mux2_2 sharing S |
| av_sbtbuf_2 | switch-box three-state buffer: Z = A while TE = 1, else high impedance | A TE Z | 5.52 x 2.72 | sky130_fd_sc_hd__ebufn_2 with inv_1 on TE |
| av_sbtbuf_4 | av_sbtbuf_2 at drive 4: four pull-down and four pull-up stacks | A TE Z | 7.82 x 2.72 | sky130_fd_sc_hd__ebufn_4 with inv_1 on TE |
| av_th23_1 | TH23 with hysteresis: X rises when two or three inputs are 1, falls when all are 0, else holds | A B C X | 8.74 x 2.72 | sky130_fd_sc_hd__maj3_1, or3_1 and a21o_1, X fed back |

av_drmux2_1's S may change only while both of its input pairs are NULL. Its select is
make-before-break, so S toggled under DATA drives both output rails high for a moment (about
225 ps at tt, `tests/test_drmux2_select.py`). In the array S is a configuration bit, written
under reset while every pair is NULL. No pair into av_cd2_1 may be INVALID.

Cells still to come are listed in `signoff/pending`. `reports/kit-comparison.md` gives each
cell's area, delay, energy and leakage beside its kit equivalent.

## While working

    make drawn CELLS="av_c2_1"            # one cell's drawn views under build/ (seconds)
    make views CELLS="av_c2_1"            # the same, copied into views/ for commit
    make models                           # extract, characterise, Liberty and Verilog under build/
    make install                          # models, then copied into views/
    make pytest                           # the unit tests
    make signoff ONLY=drc,lvs,lef         # some sign-off groups or checks
    make block                            # the routed array and its Icarus bench on the routed netlist
    make array                            # the array's and the pipeline's benches on their generators' netlists
    avlatch config tb/array/xor.toml      # an array configuration's bits and live pairs
    make study                            # every cell and the array beside their kit equivalents
    make topologies                       # av_cd2_1's and av_th23_1's trial topologies, before layout
    avlatch build av_cd2 --drive 1 --search   # drawn without its recorded placement: placements
                                          # tried and seconds
    make generator CELLS="av_c2_1 av_th23_1"   # that search per cell, into reports/generator.md
    signoff sim signoff/avlatch.toml hold_av_c2_1 --corner tt_025C_1v80
    signoff sim signoff/avlatch.toml static_av_sbtbuf_2 --corner ss_100C_1v60

`avlatch --help` lists the package's commands (build, characterize, verilog, pinaccess, hold,
static, compare, block, array, config, arraybench, delays, utilisation, nullstudy, arraysta and
others).

## Where things are

| path | contents |
|---|---|
| avlatch/ | the package: catalog, netlists, layout paths, LEF, pin access, characteriser, Verilog, hold, INVALID and static benches, fabric |
| views/ | committed views (cdl, mag, lef, lib, verilog), each naming its generator |
| flow/ | OpenROAD-flow-scripts configuration of the routed array |
| tb/ | the Icarus four-phase testbenches of the pipeline and the array, the array's configurations (tb/array) and the pin delay draws' seeds |
| signoff/ | signoff configuration, the locked specification, and `pending`, the list of what is not met yet |
| tests/ | pytest; cases/ holds our own inputs, fixtures/ files from elsewhere, faults/ the planted bugs |
| doc/ | `design.rst` (how the cells, benches, pipeline and array work), `design_review.rst` (the review record) |
| reports/ | short reports, each naming the run behind its figures; topologies/ holds the patches of the topology trials |
