# avlatch

Asynchronous (QDI, dual-rail, NULL Convention Logic) eFPGA standard cells for sky130A, drawn to
abut sky130_fd_sc_hd (2.72 um rows, site unithd, li1 pins). A cell type and a drive go in; every
view comes out: CDL written from the cell's function, layout (.mag committed, GDS under build/),
LEF, Verilog with a state-holding UDP, and (next) Liberty from our own ngspice runs. The plan is
in the project's architecture document; the cells so far are listed by `avlatch/catalog.py`.

## Set-up and the two commands

On a fresh machine of this kind (Magic, KLayout, Netgen, ngspice and the sky130A kit under
`PDK_ROOT=/opt/pdk`), from the repository's root:

    make         # the main job: creates .venv, builds every cell's drawn views and installs them under views/
    make test    # rebuilds under build/, runs pytest and `signoff run signoff/avlatch.toml`

Both create `.venv` and install what `pyproject.toml` names (lclayout, klayout, pytest) first.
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
    make pytest                                  # unit tests only
    make signoff ONLY=drc,lvs,lef                # signoff run --only some groups or checks
    signoff run signoff/avlatch.toml --only drc,lvs,abutment
    avlatch build av_c2 --drive 1                # every view of one cell (in .venv)
    avlatch pinaccess views/lef/*.lef            # met1 track crossings per pin, and the least

## Layout

`avlatch/tech/sky130a.py` holds the one rule table (each value named by its rule, as the kit's
DRC decks name it) and the lclayout technology derived from it. Each cell's layout path
(lclayout, or the fallback generator `avlatch/layout/fallback.py`) is recorded in the catalog and
committed, never chosen from a DRC result; `reports/layout-paths.md` says which path each cell
took and why. `avlatch/layout/template.py` draws the row template (rails, wells, implants, hvtp,
npc, areaid.sc, labels) on either path's output.

## Folders

    avlatch/     the package (catalog, netlist, tech, layout, magic, lef, pinaccess, verilog, build)
    views/       committed views (cdl, mag, lef, verilog), each naming its generator
    signoff/     avlatch.toml, the locked avlatch.limits.toml, pending
    tests/       pytest; cases/ (inputs written here), faults/ (patches, each a deliberate test bug)
    reports/     short reports, each naming the run behind its figures
    docs/        review.md, the project's review table
