# Layout paths

Which layout path each cell takes, and why. The path is recorded per cell in avlatch/catalog.py
(`layout_path`) and committed; the build never switches path on a DRC result (DR-2). This table
gives the finding behind each record.

| cell | path | reason |
|---|---|---|
| av_c2_1 | fallback | lclayout 0.0.18 does not lay it out at the hd template (2.72 um, unithd, li1 pins). It stops in routing: `lclayout_run: av_c2_1: lclayout exited 1: routing failed (Failed to route: reached maximum iterations (1000)); failed to create layout: Out of placement candidates.` Run: `python -m avlatch.layout.lclayout_run av_c2_1` (/tmp/lcv/bin/python, lclayout 0.0.18, klayout 0.30.12), 2026-12-19; log build/lclayout/av_c2_1/lclayout.log. |
| av_c2r_1 | fallback | lclayout 0.0.18 does not route it either: its first placement (8 columns, a gap column) reached PathFinder's 1000 iterations (`Failed to route: reached maximum iterations (1000)`, after 5 min 48 s), and the run of the second placement passed the 600 s limit of avlatch/layout/lclayout_run.py (`lclayout ran past 600 s`). Run: `python -m avlatch.layout.lclayout_run av_c2r_1` (.venv, lclayout 0.0.18), 2026-12-20 07:35 to 07:45; log build/lclayout/av_c2r_1/lclayout.log. |
| av_cfglat_1 | fallback | lclayout was not run on it; the record follows av_c2_1's and av_c2r_1's findings (lclayout 0.0.18 did not route either at the hd template). |
| av_drmux2_1 | fallback | lclayout was not run on it, for the same reason as av_cfglat_1. |
| av_sbtbuf_2 | fallback | lclayout was not run on it, for the same reason as av_cfglat_1. |
| av_cd2_1 | fallback | lclayout was not run on it, for the same reason as av_cfglat_1. |
| av_th23_1 | fallback | lclayout was not run on it, for the same reason as av_cfglat_1. |
| av_c2_2, av_c2_4, av_drmux2_2, av_sbtbuf_4 | fallback | lclayout was not run on them, for the same reason as av_cfglat_1. Each records its placement; the searches behind them are below. |

## What the fallback path gives for av_c2_1

`make views CELLS=av_c2_1` (2026-12-19, commit after ff77bd0): avlatch/layout/fallback.py places
the mirror gate and the inverter as chains with the gate order st B A X A B, routes in li1 with
two met1 jumps (nets X and B, OBS met1 in the LEF) and applies avlatch/layout/template.py:
8 sites, 3.68 x 2.72 um (10.01 um2, the width of sky130_fd_sc_hd__maj3_1). `signoff run
signoff/avlatch.toml` on the committed .mag: drc, abutment, lvs, pex, lef and original pass;
pin access A 2, B 2, X 2 crossings.

## What lclayout could not meet for av_c2_1 (runs of 2026-12-19, build/lclayout/)

lclayout finds a dense placement: 6 gate columns, 7 sites, 3.22 um. Routing is the wall:

- **li1 only** (the committed tech file): PathFinder does not converge in 1000 iterations. In the
  diagnostic runs (build/lclayout/exp/diag.py, 200 to 300 iterations), the nodes still shared at the limit were
  li1 and poly nodes in one band: the band between the diffusion rows (y 0.955 to 1.765 um)
  must hold a poly contact for each of the 6 gates and the li1 of the drains, which cross from the
  nfet to the pfet row (st, X). lclayout draws square pads (licon + li.5 0.08 um on all four sides, 0.33 um).
  Two poly pads on neighbouring gates (0.46 um apart) need 0.54 um in y (poly.2). A li1 pad
  on a gate needs 0.42 um to the li1 of the next contact column, and that column is only 0.23 um away. lclayout
  cannot add a routing column (cell width = placement columns + 1 site) and has no one-sided pad.
- **li1 + met1** (experiment build/lclayout/exp/tech_m1.py; not usable at this template, because
  lclayout would route met1 where the post-process draws the 0.48 um met1 rails, and it has one rail width for all power layers):
  it reported "Routing successful". Its own LVS then failed: nets n2 and p2 (each split over two
  diffusion islands) and the inverter drains of X got no wire. The PathFinder's last per-net
  pass left their trees empty. With `--ignore-lvs` and the post-process (template.py), the kit's
  KLayout deck (`klayout -b -r .../sky130A_mr.drc -rd feol=1 -rd beol=1`) gave
  **li.3: 12, poly.2: 5, m1.2: 1**. `signoff run build/lclayout/try.toml --only drc,lvs`: lvs fails
  (`port X lacks 1 nfet_01v8 source/drain ...; unmatched nets of the schematic: n2, p2`); drc did
  not run (`av_c2_1 has no lef`), so Magic's rules were not run on it.
  With the committed tech file plus met1, routing failed as well: PathFinder again reached its limit, after 7.5 min.
- For scale, a single inverter (learning deck build/lclayout/inv/inv.sp, W 0.65/1.0 um) lays out
  and passes lclayout's LVS at 0.92 um. After the post-process, the KLayout deck gives **li.3: 10**
  (the square li1 pads: 4 notches against the li1 rails, 6 pad-to-pad gaps of 0.13 um). Magic's rules
  were not run on it.

Rules behind the routing failure, as the kit's deck names them: **li.5** (lclayout can only draw it
as a square pad) against **li.3** (pad to pad and pad to rail); **poly.2** and **licon.14**, which
limit where poly contacts can go between the rows; **licon.11** and **poly.4**. lclayout derives
poly.4 plus the contact's diffusion enclosure as a contact-to-poly clearance, which forced a gate end cap of 0.155 um instead of poly.8's 0.13.

## Split and one-row columns on the fallback path (R3-1)

avlatch/layout/chain.py and fallback.py now pair rows whose gates differ. First the fallback
tries, as before, every chain whose two rows share one gate sequence (straight poly columns
through both rows); only when none exists or routes does it try pairings with split columns
(the nfet's poly ends at its pad in the poly contact row; the pfet's poly ends poly.2 above
that pad and turns aside in a poly.1a stub to its own pad, poly.2 beside the first), one-row
columns (poly from the device's row to its pad; the other row has a break or no diffusion
there, and no poly) and strip breaks that differ between the rows. Every spacing comes from
RULES, and a split or one-row column whose poly outside its row would come within poly.4 of
diffusion is not placed. Runs of 2026-12-20: `make views CELLS=av_c2_1` writes the committed
views byte for byte (`git diff --stat views/` empty). In copies of the project,
tests/faults/c2_feedback_pfet.patch and c2_feedback_nfet.patch build (`make views
CELLS=av_c2_1`, exit 0, 15 s and 42 s): gates st B A X/- B A and st B A -/X B A, 8 sites, and
`signoff run signoff/avlatch.toml --only drc,lvs,lef` passes on each. In a scratch copy with
tests/cases/fallback/onerow_and2r.toml (gates st B A -/RESET_B, 7 sites), split_einv.toml
(TE/TE_B A TE, 5 sites) and a latch on WE/WE_N (qb D -/WE_N WE WE_N/- Q WE, 9 sites) added as
catalog cells, `signoff run ... --only drc,lvs,lef,abutment` passes. Not yet a cell: an av_c2r-like
network (av_c2 with a reset pfet from st to VPWR and a RESET_B nfet at the VGND end of the
pull-down) was placed with one-row columns but had not routed when its run was stopped
at 20 minutes (the last tries logged, at 11 sites, ended with nets too close; run before the
poly.4 check above was added). With that nfet at the st end instead, `chains` finds 104 shared
gate sequences (not drawn).

## What the fallback path gives for av_c2r_1

`make views CELLS=av_c2r_1` (2026-12-20): the RESET_B nfet sits at the st end of the pull-down,
so both rows share a gate order. The full search tries 944 placements narrowest first; the 24 of
9 sites failed to route (nets too close after 10 to 20 rip-up rounds, about 15 s each), and the
25th, gate order st B A X A B RESET_B at 10 sites (4.60 x 2.72 um, 12.51 um2, the width of
sky130_fd_sc_hd__maj3_1), routed. That was a scratch search on 4 cores with the widths then
0.42 um; the catalog records the placement (`layout_order`), which the build tries first, so the
cell draws in about 15 s; at the 0.55 um widths it took, the same placement routed first time.
`signoff run`: drc, abutment (with av_c2_1 and the kit's cells in every flip), lvs, pex, lef and
original pass; pin access (`avlatch pinaccess views/lef/*.lef`): 2 met1 crossings on each of A, B,
RESET_B and X.

Where the RESET_B nfet goes, and the widths (scratch runs of 2026-12-20). With the nfet in the
feedback branch only (the data path A & B -> st left as av_c2's), none of the first 48
placements routed: the one of 10 sites, 45 of the 48 of 11 and 2 of 12 (4 cores, stopped after
4 minutes). At the st end of the whole pull-down the rows share a gate order and the 10-site
placement above routes. Scratch `avlatch compare` runs at tt (53 ps, 3.39 fF) gave A -> X rise
and fall delay over the kit twin's of 1.33 and 1.22 with 0.42/0.42 um (nfet/pfet widths of the
st stage), 1.18 and 1.33 with 0.55/0.42, and 1.23 and 1.08 with 0.55/0.55, which was kept.
0.65/0.55 had drawn nothing after 2 minutes (the recorded placement did not route, and that
search was stopped).

## What the fallback path gives for av_cfglat_1

`make views CELLS=av_cfglat_1` (2026-12-20): the first placement of the full search routes, at
11 sites (5.06 x 2.72 um, 13.76 um2; sky130_fd_sc_hd__dlxtp_1 is 12 sites, 15.01 um2), gate
columns st WE WE -/fb D fb/- WE_N st (the label of each column, as `avlatch.layout.fallback -v`
prints it; -/fb and fb/- are one-row columns of the mux's fb-gated devices), in about 10 s, so the catalog records no layout_order for it. Its storage nodes st and fb are labelled on
li1 for the hold bench. `signoff run`: drc, abutment, lvs, pex, lef and original pass.

## Room for a via1 at each pin (issue 14)

Since issue 14 the fallback reserves, at the two crossings it keeps for each signal pin, met1
room for a via1 pad (0.32 x 0.26 um from via.1a, via.4a and via.5a of the rule table) instead of
the bare mcon landing, so that a router can always leave the pin upwards. `make views` of the
three cells (2026-12-20) drew each at its old width (av_c2_1 8 sites, av_c2r_1 10 on its
recorded placement, av_cfglat_1 11) with routing that moved, and `avlatch pinaccess` counts 2 or
more ways out on every pin (reports/pin-access.md).

## What the fallback path gives for av_drmux2_1

`make views CELLS=av_drmux2_1` (2026-12-20): 22 devices in five stages (the S inverter, and per
rail an AOI22 and its output inverter). Searched as one network, the pairing of the rows had
printed no placement after 13 minutes of CPU and was stopped. The catalog now draws it as three
groups side by side (`layout_groups`: true rail, S inverter, false rail). The eighth placement
tried routes, in about 10 s: 16 sites (7.36 x 2.72 um, 20.02 um2), gate columns
`m_T A0_T S_N/- S A1_T -/S_N S -/S_N A1_F S S_N/- A0_F m_F`. `signoff run --only
drc,lvs,lef,abutment,original,pex` passes, and pin access gives 2 crossings on every pin.

## What the fallback path gives for av_sbtbuf_2

Runs of 2026-12-20 with `python -m avlatch.layout.fallback av_sbtbuf_2 -v`. The output stage's
enable devices are gated by TE below and TE_N above, so their columns are split.

- Output fingers as the kit's ebufn_2 (two of 0.65 um below, 1.0 um above, sharing the node
  between data and enable device): no placement, because a split column's pfet poly ended less
  than poly.8 below a 1.0 um pfet. Split columns fit pfets up to 0.8 um, and with the side pads
  beside 0.8 um pfets none kept poly.4, so 0.7 um was taken.
- Two fingers of 0.65 and 0.7 um sharing that node: 128 placements tried up to 13 sites, none
  routed (the shared node appears on both sides of the output and its li1 crosses the rest).
- Each finger a whole stack of its own, so no node between data and enable device needs a wire:
  with two stacks above and two below, the placement `TE A TE/TE_N A_N A_N TE/TE_N` routes at
  10 sites, but the pull-up of 2 x 0.7 um gave A -> Z rise 1.20 times the kit twin's delay and
  1.39 times its transition (a scratch `avlatch compare` at tt).
- Three stacks above (3 x 0.7 um, against the kit's 2 x 1.0 and 2 x 0.94 um) and two below: the
  ninth placement tried, `TE A TE/TE_N A_N A_N TE/TE_N -/TE_N -/A_N`, routes at 12 sites
  (5.52 x 2.72 um, 15.01 um2, the width of the kit's ebufn_2 with inv_1), in 37 s. The catalog
  records it (`layout_order`), so the build takes about 4 s. `signoff run --only
  drc,lvs,lef,abutment,original,pex` passes, and pin access gives A 2, TE 4 and Z 4 crossings.

## The drive 2 and 4 cells (issue 18, 2026-12-21)

Each new drive draws its output stage as fingers of inv_1's size, because the fallback draws no
folded device. The searches were run outside the project, with strided copies of
`fallback.candidates`, and no project command makes their counts again. Each recorded placement
was then built with `make views` and checked with `signoff run` (drc, lvs, lef, abutment, pex)
and `avlatch routeraccess`.

| cell | recorded placement | sites | what the searches found |
|---|---|---|---|
| av_c2_2 | `A B B A X st st`, rank 24, groups st and X | 10 | 496 placements of the ungrouped search (8 to 12 sites) failed. With groups st and X in every order, 10 placements of 10 and 11 sites routed, all with the fingers drawn X st VGND st X after a break; all 24 at 9 sites failed. |
| av_c2_4 | `B A X A B st st st st`, groups st and X | 13 | With maj3_4's 0.65/1.0 um majority none of 784 distinct placements of 10 to 14 sites routed, most for want of two met1 crossings on a pin. With maj3_2's 0.42/0.64 um the grouped search routed the first placement of 13 sites. |
| av_drmux2_2 | `m_T m_T A0_T S_N S A1_T S A0_F S_N S A1_F m_F m_F`, groups X_T, m_T, S_N, m_F, X_F | 19 | Many placements of 19 sites routed; the recorded one gives every pin OpenROAD access. |
| av_sbtbuf_4 | `TE TE/TE_N A_N A_N TE/TE_N TE/TE_N A_N A_N TE/TE_N A`, rank 6, groups TE_N, Z, A_N | 17 | Six pull-up stacks of 0.7 um routed in none of the placements tried up to 21 sites. With four, placements of 16 sites routed with A's inverter beside TE's, and in each OpenROAD found no access point on A; with A's inverter at the far end the first that routed at 17 sites gives every pin access. |

The fallback now drops placements that draw the same shapes as one before (placements that differ
only in which finger or which of two like pads is which), and a recorded order may rank one
placement of its columns first: av_c2_2's recorded placement was the 80th of its columns
before, 25th after the repeats were dropped, and is now built first (137 s to 15 s).

## Drawing without the recorded placement (issue 29)

`avlatch build TYPE --drive N --search` leaves out the catalog's `layout_order` and routes the
placements of the cell least crowded first, as doc/design.rst describes, up to 200 of them. We
ran it on five cells before and after the ranking, each cell in a process of its own with one
thread (`OMP_NUM_THREADS=1`), one process per core and two at a time, `--limit 200`, on
2026-12-21. Before is the search as it stood at 8e1a6df with the `--search` flag added, which
routes the placements narrowest first. After is 09f318b, which adds the ranking.

| cell | before: tried | before: seconds | before: sites | after: tried | after: seconds | after: sites |
|---|---|---|---|---|---|---|
| av_c2_1 | 2 | 6 | 8 | 1 | 6 | 11 |
| av_c2_2 | 48 | 162 | 12 | 14 | 91 | 12 |
| av_drmux2_1 | 8 | 7 | 16 | 3 | 60 | 17 |
| av_cd2_1 | 144 | 1061 | 17 | 27 | 340 | 18 |
| av_th23_1 | 114 | 990 | 20 | 4 | 81 | 20 |

The placements tried are the same in every run of a commit, but the seconds are not, because
other jobs share the machine. `make generator` (reports/generator.md, all eleven cells, two at a
time) took 245 s for av_cd2_1, 44 s for av_th23_1 and 47 s for av_c2_2 at 09f318b, and 195 s,
39 s and 40 s at e344491, after the router change below, with the same placements tried. In both
runs ten of the eleven cells were drawn, eight of them within 200 placements and 2 minutes.
av_c2r_1 took 67 placements (149 s at e344491) and av_cd2_1 27, and av_drmux2_2 was not drawn
(`test_the_search_draws_av_drmux2_2`, signoff/pending). The earlier baseline of the search on
four cores side by side had drawn av_c2_4 after 55 placements, av_c2r_1 after 25, av_sbtbuf_2
after 7 and av_sbtbuf_4 after 155. The ranking draws them after 1, 67, 6 and 9.

The search now finds wider cells than the recorded ones (av_c2_1 at 11 sites against 8),
because one more site offsets one more crossing. It can also take longer while routing fewer
placements. The narrow placements of av_drmux2_1 fail in well under a second, for want of two
met1 crossings on a pin, and the wide ones it now tries first take 5 to 20 s each to fail in
the router. A placement that routed took 3 to 9 router rounds in these runs, and one that
failed took 7 to 21. In a profile of one route of av_cd2_1 (9.8 s), 6.0 s went into the
router's summed-area tables, which it builds over the whole cell for every net in every round.
Those of the 0/1 rasters now stay in int32 instead of being copied to float64, which took that
route to 8.8 s and leaves every committed view the same byte for byte (`make drawn`, then
`cmp` of build/ against views/ for every cdl, mag and lef). The figures above were measured
before that change.

We also tried these orders, on the placements whose outcome the runs above had already shown:

- The diffusion breaks and the split and one-row columns as keys after the crowding. The search
  of av_drmux2_1 routed its 13th placement (159 s) instead of its 3rd, and av_th23_1's order
  reached a placement that routes at its 14th instead of its 4th (a scratch run that routed
  that order one placement after another, outside the build).
- A penalty of a quarter crossing for each placement of the same gate columns routed before.
  av_cd2_1 would route at its 11th placement and av_c2_2 at its 9th, but av_th23_1 at its 10th,
  whose placements take about 20 s each.
- The chains of a cell's layout groups taken with their orders spread over every group, instead
  of the first 48 of their product. av_th23_1 had routed nothing after 13 minutes, and
  av_drmux2_2 failed in its 56 new placements as in the others.

The enumeration already puts rows sharing a gate sequence and the fewest breaks first, so the
ranking keeps that order among placements of equal crowding.

## One complex gate: av_cd2_1 and av_th23_1 (issue 29)

Both cells are now drawn as one complex gate and an output inverter (doc/design.rst, "Threshold
gates"). The fallback had drawn no such gate before: the catalog's networks, written as the
function reads, share no gate sequence between the rows, so every placement had split and
one-row columns, and none of the 760 placements of the earlier one-stage TH23 routed
(reports/topologies.md). Three changes made them draw.

- The networks' series orders. Whether a pull-down and a pull-up share a gate sequence depends
  on the order of the parts of each series. We enumerated every series order of both networks
  (for av_th23_1, of three ways to write its function), kept the pairs whose fewest-break trails
  share a sequence, and ranked all their placements by `cost()`. For av_cd2_1 written a (b + X) + b X,
  64 of the order pairs share one. With at most three extra sites their best placement costs
  14, against 22 for the mirror-shaped networks and 35 for the form first tried. For av_th23_1
  as 2-of-4, 128 pairs share one.
- Up to seven extra sites for a cell that asks for them in its catalog entry
  (`layout_extra_sites`). The placements that routed are five (av_cd2_1) and six (av_th23_1)
  sites wider than the narrowest placement of their networks, where the fallback had stopped
  at three.
- Crossings taken again. Where a terminal has no path, the crossings reserved nearest it can be
  what walls it in. In a first 2-of-4 search, 24 of 91 placements ended with no path to a
  terminal of X. In the one we drew out, the output pin's two landings sat beside its own pfet
  pad at the cell's side, and the pad's only way out was met1.
  The fallback now routes such a placement again with that pin's next pair, at most
  `RESERVE_RETRIES` (3) times.

The searches ran outside the project, in a copy of the tree with the router's patience raised
from 5 rounds to 25 or 40 and one process per core, 2026-12-21. Each routed placement was then
recorded in the catalog and drawn by `make views` with the project's router as it stands, which
routes the recorded column order and width at the rank the catalog gives.

| cell and networks | placements tried | routed | drawn |
|---|---|---|---|
| av_cd2_1, a (b + X) + b X, nfets 0.42 um | 192 of 12 to 17 sites (patience 5) | none | |
| the same, the 96 of 15 to 17 sites (patience 40) | 96 | 1, at 17 sites | `B_T B_F X B_F B_T X A_T A_F st`, 17 sites |
| av_th23_1, 2-of-4 reading X, nfets 0.42 um | 199 of 12 to 17 sites (patience 25, crossings taken again) | 1, at 17 sites | a trial (reports/topologies/av_th23_1-x_feedback.patch) |
| av_th23_1, majority and X (A + B + C), nfets 0.55 um | 74 of 17 to 19 sites (patience 25) | none | |
| av_th23_1, 2-of-4 reading k = !st, nfets 0.42 um | 250 of 13 to 19 sites (patience 25, crossings taken again) | 1, at 19 sites | `B A B A C k k C st st`, 19 sites |

With 0.55 um nfets both recorded placements route again, av_cd2_1's at the sixth placement of
its columns and width and av_th23_1's at the second (the ranks in `layout_order`). `signoff run
--only drc,lvs,lef,original,pex,abutment` passes on both. With 0.65 um nfets, or 0.94 or 1.0 um
pfets in av_th23_1 reading X, the recorded placement did not route, and a search of the 192
placements of the 0.94 um version routed none.
