# CI budget, measured

## av_cd2_1 and av_th23_1 as one complex gate (issue 29), commit d94c024

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at d94c024, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both started at 23:25 with nothing else of this session running.
Eleven cells, av_cd2_1 and av_th23_1 now one complex gate each, the array routed as signoff's
block with its Icarus runs, 9 faults.

| stage | 6 cores | 2 cores |
|---|---|---|
| venv | 28 s | 27 s |
| drawn, 11 cells | 18 s | 29 s |
| routeraccess | 9 s | 23 s |
| models | 110 s | 325 s |
| block | 109 s | 139 s |
| array | 21 s | 32 s |
| pytest (877 passed, 5 xfailed) | 156 s | 267 s |
| signoff run, faults included | 82 s | 159 s |
| whole .ci/run | 8 min 53 s | 16 min 41 s |

Both ended SIGNOFF PASS. The 2-core run had the machine's other six cores busy with the 6-core
run for its first 8 min 53 s. An earlier pair did not finish. The 2-core run at e1df340, beside
`make study` on the other six cores, failed in pytest on `test_the_ki_fork_must_be_isochronic`
(fixed in d94c024), and the 6-core run at e3a4838 was stopped by hand in its array stage once
that failure was known.

A second pair at b3ee46d (the second read of the change: the routing error where a pin has no
further pair of crossings, two tests), started together at 23:45 with nothing else running,
took 8 min 3 s on 6 cores and 15 min 44 s on 2, both SIGNOFF PASS with 878 passed and 5
xfailed.

## The routed array and its study (issue 20), with the placement search (issue 29, part), commit 1c6f003

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 1c6f003, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. `make study` at 993296a ran beside them for their
first 11 minutes (its utilisation searches and NULL transients, up to 10 threads on all cores), so
each figure is an upper one. Eleven cells, the array routed as signoff's block with 85 Icarus
runs on its routed netlist (five configurations, the Liberty's delays alone and 16 draws), 85 on
the generator's netlist and 51 on the pipeline's, 9 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 42 s | 41 s | |
| drawn, 11 cells | 29 s | 47 s | |
| routeraccess | 20 s | 49 s | |
| models | 244 s | 468 s | per corner 200 decks in 603 ngspice runs, 7308 transients |
| block | 196 s | 152 s | the array routed, then 85 Icarus runs on the routed netlist |
| array | 18 s | 31 s | 85 Icarus runs on the array's generator netlist, 51 on the pipeline's |
| pytest | 151 s | 280 s | 857 passed, 5 xfailed |
| signoff run, faults included | 87 s | 152 s | |
| whole .ci/run | 13 min 5 s | 20 min 18 s | |

Both ended SIGNOFF PASS. The block stage took longer on 6 cores than on 2. Both went through the
same 41 inflation reverts of ORFS's routability-driven global placement, and the 6-core one ran
while the study's utilisation searches were routing on the same cores, which we take to be the
cause. A run at 4bd9c1c (the array without the search) on 2 cores took 26 min 19 s, beside
`make study` on the other 6 cores and, for its first 8 minutes, a placement search on the same
2 cores.

The same pair of runs at 556c26d, whose tree differs from 1c6f003 only in reports and the review
record, ran with nothing else of this session beside them but edits to doc/design.rst:

| stage | 6 cores | 2 cores |
|---|---|---|
| venv | 46 s | 44 s |
| drawn, 11 cells | 24 s | 42 s |
| routeraccess | 16 s | 38 s |
| models | 166 s | 386 s |
| block | 123 s | 138 s |
| array | 20 s | 30 s |
| pytest (857 passed, 5 xfailed) | 142 s | 262 s |
| signoff run, faults included | 84 s | 165 s |
| whole .ci/run | 10 min 21 s | 18 min 26 s |

Both ended SIGNOFF PASS.

A third pair at 452bcbd (the second read of the change: error paths for runs that do not end,
one results-folder macro, 2 more tests), alone on the machine, took 9 min 27 s on 6 cores and
17 min 16 s on 2, both SIGNOFF PASS with 859 passed and 5 xfailed.

## The array in simulation (issue 19), commit b9aee32

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at b9aee32, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. Beside them ran this session's first route of the array
(ORFS with 2 threads, about 5 minutes, during the 6-core run's block stage and the 2-core run's
models stage), one Magic extraction and one ngspice run of the routed array (one thread, from the
2-core run's block stage to its end), so each figure is an upper one.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 61 s | 56 s | |
| drawn, 11 cells | 39 s | 66 s | |
| routeraccess | 26 s | 58 s | |
| models | 293 s | 754 s | per corner 200 decks in 603 ngspice runs, 7308 transients |
| block | 145 s | 234 s | the pipeline routed, then 102 Icarus runs |
| array | 24 s | 37 s | the array's 85 Icarus runs (five configurations, 16 draws) |
| pytest | 392 s | 634 s | 764 passed, 4 xfailed |
| signoff run, faults included | 178 s | 386 s | |
| whole .ci/run | 19 min 19 s | 37 min 7 s | |

Both ended SIGNOFF PASS.

## Pin delay draws in the block bench (issue 28), commit 0978a8c

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 0978a8c, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. This session's work on the array (Icarus runs of up to
8 jobs, pytest of the new tests) ran beside both runs for most of their length, so each figure is
an upper one. Eleven cells, the block with 102 bench runs (3 configurations, the Liberty's delays
alone and 16 draws, on the generator's and the routed netlist), 9 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 74 s | 74 s | |
| drawn, 11 cells | 46 s | 77 s | |
| routeraccess | 31 s | 64 s | |
| models | 277 s | 858 s | per corner 200 decks in 603 ngspice runs, 7308 transients |
| block | 170 s | 268 s | route, then 102 Icarus runs |
| pytest | 377 s | 591 s | 702 passed, 4 xfailed |
| signoff run, faults included | 191 s | 362 s | |
| whole .ci/run | 19 min 26 s | 38 min 14 s | |

Both ended SIGNOFF PASS.

## The whole core: eleven cells (issue 18), commit ec3c8cf

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at ec3c8cf, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. After the 6-core run ended, `make study` ran on cores
2 to 7 during the last 7 minutes of the 2-core run (the end of its pytest stage and its signoff
stage). Nothing else of this session ran during them. Eleven cells, the block, 9 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 70 s | 68 s | |
| drawn, 11 cells | 50 s | 76 s | every cell from its recorded placement |
| routeraccess | 28 s | 59 s | |
| models | 400 s | 782 s | per corner 200 decks in 603 ngspice runs, 7308 transients (side states at nine grid points), plus the latch's constraint search (154 runs); ngspice processes 735 s (tt) and 741 s (ss) on 2 cores |
| block | 184 s | 329 s | 53 instances, core 943.40 um2, 69.5% placed |
| pytest | 551 s | 442 s | 674 passed, 5 xfailed |
| signoff run, faults included | 165 s | 321 s | spec 78 s and 187 s; 9 faults 83 s and 119 s |
| whole .ci/run | 24 min 8 s | 34 min 37 s | |

Both ended SIGNOFF PASS. The 2-core run of 2955bd5 took 57 min 44 s with seven cells; with
eleven it takes 34 min 37 s. Three changes made the room:

- Characterisation runs each deck's copies one after another in control loops of up to 16
  copies a run, where all 49 had shared one matrix and every copy took the time steps of the
  fastest (P6-1 in doc/design_review.rst). models took 2051 s on 2 cores for 3593 transients a
  corner, and takes 782 s for 7308.
- The fallback builds faster: the cells and the fault patches record their placements, repeats
  that draw the same shapes are tried once, and the router's 0/1 area sums run in int32 (P6-4).
  In trial pytest runs of this session, the faulted av_c2_1 builds took 188 s (the X-gated
  feedback nfet removed) and 108 s (poly2_cut) before these changes, and 93 s and 22 s after.
- The longest test is the listed miss test:lclayout_av_c2_1, which runs lclayout until its
  router gives up (241 to 360 s in trial runs); it stays as it is.

The pytest stage took longer on 6 cores than on 2 in this pair of runs, although the tests ran
in 406 s and 440 s respectively; the 6-core run's stage includes 145 s outside the tests that
this run does not explain.

## av_cd2_1 and av_th23_1 (issue 17), commit 2955bd5

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 2955bd5, each with a
read-only copy of shared/ beside it, 2026-12-21, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. During the 2-core run's models stage, two trial
ngspice decks of this session ran on core 1 for about 160 s, so that stage's figure is an upper
one. After the 6-core run ended, `make study` and `make topologies` ran on cores 2 to 7. Seven
cells, the block, 9 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 69 s | 70 s | |
| drawn, 7 cells | 39 s | 72 s | av_cd2_1 and av_th23_1 from their recorded placements |
| routeraccess | 20 s | 45 s | |
| models | 837 s | 2051 s | per corner 115 runs and 3593 transients (av_cd2_1 665, av_th23_1 542), plus the latch's constraint search (90 runs); trtol 0.3 |
| block | 115 s | 142 s | core 784.50 um2, 69.4% placed |
| pytest | 332 s | 656 s | 621 passed, 4 xfailed |
| signoff run, faults included | 269 s | 428 s | spec 51 s and 123 s; 9 faults 216 s and 298 s |
| whole .ci/run | 28 min 1 s | 57 min 44 s | |

Both ended SIGNOFF OPEN, with only the spec rows of the four drives not drawn yet open. The
2-core run fits in 60 minutes with 2 min 16 s to spare, and it is past the 45 minutes at which
the stages must be made faster (issue 18). Characterisation grew most: two more cells of 22 and
26 devices add 1207 transients a corner (3593 in all), and the tighter time-step control (trtol 0.3
for 1, P5-6 in doc/design_review.rst) costs about a fifth more ngspice time per deck. On 2 cores
models is now 59% of the run.

## The static bench and two more faults (issue 23), commit 402b278

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 402b278, each with a
read-only copy of shared/ beside it, 2026-12-20, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. Nothing else of this session ran during them, apart
from one hold bench of about 8 s on core 5. Five cells, the block, 9 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 67 s | 66 s | |
| drawn, 5 cells | 22 s | 37 s | |
| routeraccess | 15 s | 32 s | |
| models | 450 s | 1141 s | per corner 78 runs and 2410 transients, plus the latch's constraint search (90 runs); ngspice processes 1058 s (tt) and 1179 s (ss) on 2 cores |
| block | 128 s | 135 s | core 700.67 um2, 69.6% placed |
| pytest | 371 s | 646 s | 573 passed, 3 xfailed |
| signoff run, faults included | 305 s | 493 s | static rows of 5 cells at 2 corners in spec (53 s and 124 s for the whole group); 9 faults 251 s and 366 s; abutment "no violation on 115 side-by-side junctions in 15 rows" |
| whole .ci/run | 22 min 39 s | 42 min 31 s | |

Both ended SIGNOFF OPEN, with only the spec rows of cells not drawn yet open. The same runs
of characterisation took 326 s and 682 s at 264ee6e, with the same count of runs and
transients and no change to the characteriser since. This machine's ngspice is slower: a hold
bench of av_c2_1 at tt with the continuous models alone took 7.8 s on one core here, where the
same bench with the kit's whole model section took 5.8 s at b02651d. The 2-core total is close
to the 45 minutes at which the stages must be made faster (issue 18).

The commit after it, 44907a9 (the three benches share their ngspice run, options and input
waves; the study reports), ran the same way: 21 min 29 s on 6 cores (models 410 s, pytest
401 s, signoff 274 s) and 40 min 2 s on 2 (models 1048 s, pytest 645 s, signoff 447 s), both
SIGNOFF OPEN with only the spec rows of cells not drawn yet open.

## av_sbtbuf_2, three-state characterisation (issue 16), commit 264ee6e

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 264ee6e, each with a
read-only copy of shared/ beside it, 2026-12-20, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once. For about 4 minutes of the 2-core run's models and
pytest stages, a layout search of this session also ran on core 1, so that run's figures are
upper ones. Five cells, the block with its inverting mux and switch-box drivers, 7 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 47 s | 47 s | |
| drawn, 5 cells | 11 s | 21 s | av_sbtbuf_2 on its recorded placement, about 4 s |
| routeraccess | 10 s | 19 s | |
| models | 326 s | 682 s | per corner 78 runs and 2410 transients, plus the latch's constraint search |
| block | 90 s | 92 s | core 700.67 um2, 67% reached, the bench with three configurations |
| pytest | 236 s | 455 s | |
| signoff run, faults included | 147 s | 259 s | 7 faults 119 s and 181 s; abutment "no violation on 115 side-by-side junctions in 15 rows" |
| whole .ci/run | 14 min 27 s | 26 min 14 s | |

Both ended SIGNOFF OPEN, with only the spec rows of cells not drawn yet open.

## av_drmux2_1 and the router access check (issue 15), commit 659171a

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at 659171a, each with a
read-only copy of shared/ beside it, 2026-12-20, under `taskset -c 0,1` (2 cores) and `taskset -c 2-7` (6 cores), both at once,
while this session's layout searches shared cores 2 to 7. Four cells, the block with its
inverting mux and 7 faults.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 40 s | 43 s | |
| drawn, 4 cells | 11 s | 23 s | av_drmux2_1 on its recorded placement, about 10 s |
| routeraccess | 10 s | 16 s | OpenROAD's pin access, 4 cells in R0 and MX |
| models | 267 s | 539 s | per corner 65 runs and 2028 transients (av_drmux2_1 alone 35 runs and 1090), plus the latch's constraint search |
| block | 51 s | 80 s | core 600.58 um2, 67% reached, the bench with both configurations |
| pytest | 218 s | 387 s | 463 passed, 2 xfailed |
| signoff run, faults included | 149 s | 269 s | 7 faults 111 s and 191 s; abutment "no violation on 84 side-by-side junctions in 13 rows" |
| whole .ci/run | 12 min 26 s | 22 min 37 s | |

Both ended SIGNOFF OPEN, with only the spec rows of cells not drawn yet open. The two-output
mux doubled the transients per corner, so `models` is now the largest stage on 2 cores.

## Pin access with a way out, cells redrawn (issue 14), commit a743b06

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones at a743b06, each with a
read-only copy of shared/ beside it, 2026-12-20, under `taskset -c 0,1` (2 cores) and
`taskset -c 2-7` (6 cores), both at once, while this session's own pytest and ngspice runs shared
the machine, so these times are upper figures. The same three cells, the block and 6 faults as
at d043416; the cells were redrawn with a via1 pad kept free at each pin's crossings.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 42 s | 41 s | |
| drawn, 3 cells | 9 s | 13 s | |
| models | 135 s | 260 s | per corner 30 runs and 938 transients, plus the latch's constraint search (90 runs, 1344 transients); characterisation 132 s and 256 s |
| block | 58 s | 70 s | core 570.55 um2, 69.3% placed |
| pytest | 168 s | 363 s | 378 passed, 1 xfailed |
| signoff run, faults included | 153 s | 234 s | 6 faults 121 s and 185 s; abutment "no violation on 57 side-by-side junctions in 11 rows" |
| whole .ci/run | 9 min 26 s | 16 min 21 s | |

Both ended SIGNOFF OPEN, with only the spec rows of cells not drawn yet open.

## Three cells and the block with its latches (issue 10), commit d043416

Runs: as below, fresh clones at d043416 under `taskset -c 0,1` (2 cores) and `taskset -c 2-7`
(6 cores), 2026-12-20, both at once. av_cfglat_1 adds the constraint search: 15 bisection steps,
each one deck per kind (setup, hold, width) and corner, 90 ngspice runs and 1344 transients for
both corners, run one step after another, so it uses at most 6 processes at a time.

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 59 s | 56 s | |
| drawn, 3 cells | 14 s | 22 s | av_cfglat_1 draws its first placement (about 10 s) |
| models | 193 s | 410 s | per corner 30 runs and 938 transients for the tables, leakage and pins, plus the constraint search; characterisation 189 s and 404 s |
| block | 88 s | 100 s | 40 logic instances (24 av cells), core 570.55 um2, 67% reached; Icarus: 2 configuration writes, 64 tokens |
| pytest | 335 s | 460 s | |
| signoff run, faults included | 235 s | 314 s | 6 faults 200 s and 251 s; abutment "no violation on 57 side-by-side junctions in 11 rows" |
| whole .ci/run | 15 min 23 s | 22 min 42 s | |

On 2 cores the constraint search is now the largest part of `models`; the levers are fewer
bisection steps (each halves the interval: 0.2 to 2.2 ps after 14) and a narrower first bracket
from a coarse grid.

## The routed block (issue 9), commit 0034112

Runs: as below, fresh clones at 0034112 under `taskset -c 0,1` (2 cores) and `taskset -c 2-7`
(6 cores), 2026-12-20, both at once, while other characterisation runs of this session shared
the machine (so these times are upper figures). CI now also routes the NCL pipeline block
(`make block`: generator, OpenROAD-flow-scripts on flow/config.mk, then the Icarus bench on the
routed netlist).

| stage | 6 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 50 s | 53 s | |
| drawn, 2 cells | 13 s | 13 s | |
| models | 51 s | 127 s | as for ef6acfe |
| block | 81 s | 123 s | synthesis to routed GDS (32 logic instances, core 385.37 um2, 81% reached), then 64 tokens in Icarus |
| pytest | 285 s | 463 s | |
| signoff run, faults included | 255 s | 236 s | routed (the block's DRC and LVS) 18 s and 19 s |
| whole .ci/run | 12 min 15 s | 16 min 55 s | |

## Two cells (issue 8: av_c2_1 and av_c2r_1), commit ef6acfe

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in fresh clones of main at ef6acfe (with a
read-only copy of shared/ beside each), 2026-12-20, under `taskset -c 0,1` (2 cores) and
`taskset -c 2,3,4,5` (4 cores), both at the same time (so each shared the disk and memory with
the other, and a helper's flow run held two more cores). CI draws, extracts and characterises both
cells at both corners.

| stage | 4 cores | 2 cores | what it runs |
|---|---|---|---|
| venv | 61 s | 54 s | as below |
| drawn, 2 cells | 17 s | 18 s | av_c2r_1 draws its recorded placement first (about 15 s); av_c2_1 as before |
| models | 80 s | 162 s | 21 ngspice runs and 658 transients per corner (av_c2r_1: 12 runs, 378 transients: 5 arc decks, 6 pin decks, leakage); characterisation 77 s and 158 s |
| pytest | 323 s | 508 s | 254 passed, 1 xfailed |
| signoff run, faults included | 261 s | 280 s | faults 225 s and 224 s; hold_av_c2r_1 is one run of 56 walk steps and 4 active-hold copies a corner |
| whole .ci/run | 12 min 22 s | 17 min 2 s | |

Abutment: "no violation on 34 side-by-side junctions in 10 rows" (two cells and the kit's three
neighbours, in every flip; limit 500).

## One cell (issue 7), commit b02651d

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of main (with a read-only
copy of shared/ beside it), on this machine (8 cores, 24 GiB), 2026-12-20, at commit b02651d
(issue 7: the hold bench, both feedback faults, pytest in parallel): on 8 cores, and under
`taskset -c 0,1` (2 cores, so `nproc`, pytest's workers and the characteriser's processes are 2).
Times are those that .ci/run printed (tools/timed) and the shell's `time` of the whole run. One
cell (av_c2_1) is in the library; CI draws it, extracts it and characterises it at both corners
on every run.

| stage | 8 cores | 2 cores | what it runs |
|---|---|---|---|
| apt (Debian packages present) | 0 s | 0 s | checks make, patch, rsync, git; the EDA tools on PATH |
| venv (.venv, pip install -e .[test]) | 55 s | 47 s | lclayout 0.0.18, klayout, numpy, scipy, pytest, pytest-xdist |
| drawn, 1 cell (`make drawn`) | 14 s | 11 s | catalog -> CDL -> fallback layout -> GDS -> .mag, LEF |
| models (`make models`) | 21 s | 39 s | `signoff extract` of build/mag (3 s), characterisation at tt and ss, Liberty, Verilog |
| pytest (`-n` one worker per core) | 282 s | 358 s | 221 passed, 1 xfailed; the longest single tests: the lclayout listed miss (about 3.5 min), the poly.2 fault test (about 3.5 min), the nfet feedback fault's build (about 1.3 min), the non-converging deck (about 1.3 min) |
| signoff run, faults included | 217 s | 201 s | faults 203 s (8 cores) and 181 s (2 cores): three faulted builds and their checks (poly.2: drc; the two feedback faults: the hold bench); the hold bench itself about 6 s a corner |
| whole .ci/run | 9 min 50 s | 10 min 56 s | |

The landing before (issue 3, commit 816288a on 8 cores and 5450594 on 2, pytest still serial)
took 14 min 9 s and 16 min 21 s: pytest 552 s and 634 s of it. Running the tests in parallel
(pytest-xdist, `make pytest`) brought pytest back inside the plan's 8 minutes on 8 and on 2 cores.

## Hold bench (issue 7)

hold_av_c2_1 is one ngspice run per corner (signoff runs it at tt_025C_1v80 and ss_100C_1v60, and
again for each feedback fault at both): 24 walk steps of 10 ns and 4 active-hold copies. Timed
alone on one core with signoff's header and netlist of the 8-core run: 5.8 s (tt) and 5.3 s (ss),
most of it the load of the kit's whole model section that signoff's header includes.

## Characterisation (DR-9)

Per corner, for av_c2_1: 9 ngspice runs, 280 transients (cell copies), printed by .ci/run in the
`characterise:` lines: 4 arc decks of 49 copies (A and B, output rise and fall, on the kit's
maj3_1 7 x 7 axes of that corner), 4 pin decks of 21 copies (3 states x 7 slews: capacitance and
input energy), and one operating-point deck of the 6 reachable states (leakage). No side-state
search runs: each arc of the TH22 has one start state. The models stage took 19 s on 8 cores (the
18 runs in parallel) and 51 s on 2 (characterisation 48 s of it) in the runs of issue 3, and
21 s and 39 s in those of b02651d.

ngspice seconds: in the 2-core CI run (5450594) the processes took 47 s (tt) and 48 s (ss), 5.3 s a
run; in an 8-core run of the same commit made for this report (`avlatch characterize av_c2_1`,
outside CI) 54 s and 59 s, 6.3 s a run with 8 at once. Each run loads only the continuous models
of the kit's combined section (about 1 s, against 6.5 s for the whole section with its legacy
discrete models, which no cell here uses; tests/test_char_runs.py shows the same delay either
way).

Projection to the eleven cells of the core (architecture section 2), counting runs per corner as
the characteriser plans them (an arc deck per input and output edge, a pin deck per input and
edge, a leakage deck, a side-state search where an edge has several start states) at the seconds a
run measured above; it is an estimate until the cells exist, and larger cells (drmux2, about 30
transistors) simulate slower per run:

| cells | runs per corner (estimate) |
|---|---|
| av_c2_1, _2, _4 | 3 x 9 = 27 |
| av_c2r_1 (3 inputs, reset arcs) | 12, measured (ef6acfe) |
| av_th23_1 (3 inputs, side searches) | about 19 |
| av_cd2_1 (4 inputs, side searches) | about 25 |
| av_cfglat_1 (latch arcs, setup, hold, pulse width) | about 27 |
| av_drmux2_1, _2 (5 inputs, 2 outputs) | about 2 x 51 = 102 |
| av_sbtbuf_2, _4 (three-state) | about 2 x 12 = 24 |
| total | about 240, so about 480 for tt and ss |

About 480 runs: 480 x 6.3 s / 8 = about 6.3 minutes on 8 cores and 480 x 5.3 s / 2 = about 21
minutes on 2, against the plan's 6 and 20. On 2 cores that, with the faults (each planted fault redraws its
cell: 15 to 210 s, seven in the plan), pytest and the fabric, would come near 60 minutes; signoff/pending keeps budget:plan_2core_64min open until a 2-core CI of the whole core
is measured. The levers, in order: fewer runs per cell (pin decks and side searches of a cell in
one deck each), and faults whose build draws one cell (the poly.2 fault's redraw is the
longest, about 200 s).

## Abutment (DR-14)

signoff's abutment check in the 8-core run of b02651d: "no violation on 15 side-by-side junctions in 6 rows"
(one cell with the kit's three neighbours, in every flip), against its limit of 500 (5,000 at a
release). The count is recorded here per release.
