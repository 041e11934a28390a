# CI budget, measured (DR-10, DR-13, DR-14; architecture section 6)

Runs: `env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of main (with a read-only
copy of shared/ beside it), on this machine (8 cores, 24 GiB), 2026-12-19: on 8 cores at commit
2294edb and under `taskset -c 0,1` (2 cores) at the commit before it, whose code and tests are
the same (the later commit changed only reports and docs). Times are those that .ci/run printed (tools/timed) and the
shell's `time` of the whole run. One cell (av_c2_1) is in the library.

| stage | 8 cores | 2 cores | what it runs |
|---|---|---|---|
| apt (Debian packages present) | 0 s | 0 s | checks make, patch, rsync, git; the EDA tools on PATH |
| venv (.venv, pip install -e .[test]) | 43 s | 45 s | lclayout 0.0.18, klayout, numpy, scipy, pytest |
| drawn, 1 cell (`make drawn`) | 11 s | 12 s | catalog -> CDL -> fallback layout -> GDS -> .mag, LEF, Verilog |
| pytest | 356 s | 368 s | 93 passed, 1 xfailed; the lclayout listed miss (about 3 min) and the poly.2 fault test (two fallback draws, the faulted one about 150 s) are most of it |
| signoff run, faults included | 159 s | 162 s | the poly.2 fault's build and drc take about 151 s of it |
| whole .ci/run | 9 min 29 s | 9 min 48 s | |

The stages are almost all serial (one Python or tool process at a time), so 2 cores cost about
the same as 8. The drawn stage of one cell takes 11 to 12 s, under the plan's 2 minutes; the
faulted build takes about 150 s because the fallback tries about 20 placements before one routes
with the cut rule. signoff's whole run is under 3 minutes, well under the plan's 30.

Not in CI yet: characterisation (issue 3), the fabric to GDS, Icarus. The plan's 2-core column
adds to 64 minutes (issue 5, case 4; signoff/pending budget:plan_2core_64min).

## Abutment (DR-14)

signoff's abutment check on this landing: "no violation on 15 side-by-side junctions in 6 rows"
(one cell with the kit's three neighbours, in every flip), against its limit of 500 (5,000 at a
release). The count is recorded here per release.
