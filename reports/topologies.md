# Topologies of av_cd2_1 and av_th23_1

Both cells are drawn as one complex gate on st and an output inverter of the kit's inv_1 size
(doc/design.rst, "Threshold gates"). This report gives what else was tried, before layout and in
layout, and why the drawn versions were chosen. The drawn cells beside their kit equivalents,
after extraction, are in reports/kit-comparison.md.

## Before layout

`make topologies` compares the chosen cells, and each trial of reports/topologies/ applied to a
copy of the committed tree, with the kit-only equivalent, using the schematic netlists (the CDL
that the catalog writes, the kit cells' own netlists, no wiring). The figures below are
`avlatch compare --schematic` at the comparison point of reports/kit-comparison.md, from the
slowest side state of each arc, and each is the slowest arc of its kind over the inputs.

Run: `make topologies` at commit 5d8d523, 2026-12-21 (`avlatch compare --schematic`, the trials from reports/topologies/ at that commit). Set is the slowest rising arc to X over the inputs and reset the slowest falling one, at 53.1 ps input slew and 3.39 fF (tt) or 79.4 ps and 4.36 fF (ss); the kit columns are the kit-only equivalent's at the same point. The per-trial reports are build/topologies/*/*.md of that run.

| cell | version | corner | set (ps) | reset (ps) | kit set (ps) | kit reset (ps) |
|---|---|---|---|---|---|---|
| av_cd2_1 | drawn: one complex gate (0.55/0.84 um) and output inverter | tt_025C_1v80 | 162 | 304 | 198 | 424 |
| av_cd2_1 | the same with 0.42 um nfets | tt_025C_1v80 | 175 | 289 | 198 | 424 |
| av_cd2_1 | NOR2s, C-element on an inner node, two inverters (drawn until 5d8d523) | tt_025C_1v80 | 277 | 284 | 198 | 424 |
| av_cd2_1 | C-element (0.42 um) driving X | tt_025C_1v80 | 308 | 197 | 198 | 424 |
| av_cd2_1 | C-element with 0.84 um pfets driving X | tt_025C_1v80 | 188 | 245 | 198 | 424 |
| av_cd2_1 | drawn: one complex gate (0.55/0.84 um) and output inverter | ss_100C_1v60 | 270 | 483 | 332 | 732 |
| av_cd2_1 | the same with 0.42 um nfets | ss_100C_1v60 | 306 | 459 | 332 | 732 |
| av_cd2_1 | NOR2s, C-element on an inner node, two inverters (drawn until 5d8d523) | ss_100C_1v60 | 477 | 472 | 332 | 732 |
| av_cd2_1 | C-element (0.42 um) driving X | ss_100C_1v60 | 570 | 337 | 332 | 732 |
| av_cd2_1 | C-element with 0.84 um pfets driving X | ss_100C_1v60 | 311 | 416 | 332 | 732 |
| av_th23_1 | drawn: one complex gate (0.55/0.84 um) reading k, output inverter | tt_025C_1v80 | 164 | 290 | 189 | 415 |
| av_th23_1 | the same with 0.42 um nfets | tt_025C_1v80 | 188 | 280 | 189 | 415 |
| av_th23_1 | one complex gate reading X itself | tt_025C_1v80 | 166 | 355 | 189 | 415 |
| av_th23_1 | majority and NOR3, set/reset/hold stage on y, two inverters (drawn until 5d8d523) | tt_025C_1v80 | 271 | 324 | 189 | 415 |
| av_th23_1 | set/reset/hold stage (0.42 um) driving X | tt_025C_1v80 | 298 | 236 | 189 | 415 |
| av_th23_1 | set/reset/hold stage (0.65/1.0 um) driving X, NOR3 pfets 0.64 um | tt_025C_1v80 | 190 | 224 | 189 | 415 |
| av_th23_1 | drawn: one complex gate (0.55/0.84 um) reading k, output inverter | ss_100C_1v60 | 282 | 463 | 311 | 696 |
| av_th23_1 | the same with 0.42 um nfets | ss_100C_1v60 | 339 | 446 | 311 | 696 |
| av_th23_1 | one complex gate reading X itself | ss_100C_1v60 | 276 | 567 | 311 | 696 |
| av_th23_1 | majority and NOR3, set/reset/hold stage on y, two inverters (drawn until 5d8d523) | ss_100C_1v60 | 468 | 565 | 311 | 696 |
| av_th23_1 | set/reset/hold stage (0.42 um) driving X | ss_100C_1v60 | 556 | 426 | 311 | 696 |
| av_th23_1 | set/reset/hold stage (0.65/1.0 um) driving X, NOR3 pfets 0.64 um | ss_100C_1v60 | 319 | 362 | 311 | 696 |

The complex gates set fastest, because a set passes two nfets in series and the output
inverter. They reset through four pfets in series, which is why those are 0.84 um; even so the
versions that drive X directly from a wide stage reset faster. Wider nfets speed the set and
slow the reset a little, through the larger drain capacitance on st. av_th23_1 reading X itself
resets slower than with its own k, because X then drives the four devices of the hold branch
besides the load. Before 5d8d523 a one-stage gate of each cell was compared here as well, with
the reset branch written apart from the hold branch (av_cd2_1, 0.84 um pfets) or as majority
and X (A + B + C) (av_th23_1, 0.42 um). At f25b093 they set in 165 and 133 ps and reset in 317
and 379 ps at tt; neither could be drawn then.

## In layout

The fallback's own search (`make drawn`) takes the first three orders of each layout group. To
find the placements in the first table we ran a copy of that search outside the project, split over 3 to 8
processes, with the routing stopped after 12 to 14 rounds a placement instead of 30 and, for
some searches, only on the placements whose C-element is ordered as av_c2_1's mirror. The counts
are from those runs of 2026-12-21, before 5d8d523, and no project command makes them again.

| cell and version | placements tried | routed |
|---|---|---|
| av_cd2_1, C-element driving X at 0.65/1.0 um | 81 of 13 to 15 sites | none |
| av_cd2_1, C-element driving X at 0.42 um | 5 of 14 sites | 1 |
| av_cd2_1, C-element driving X, pfets 0.84 um | 88 of 14 to 16 sites | 7, the first at 14 sites |
| av_cd2_1, the same with NOR2 pfets of 1.0 um | 126 of 14 to 16 sites | none |
| av_cd2_1, C-element on m and output inverter (drawn until 5d8d523) | 150 of 15 and 16 sites | 1 at 16 sites (recorded) |
| av_th23_1, output stage driving X at 0.65/1.0 um, NOR3 pfets 0.64 um | 310 of 16 to 18 sites, three groupings | none |
| av_th23_1, the same with a six-device majority (no shared node) | 19 of 17 sites | none |
| av_th23_1, one complex gate (0.42 um) and output inverter | about 280 of its 288, 13 to 15 sites | none |
| av_th23_1, C-element on (m_n, o_n) | 72 of 17 and 18 sites | none |
| av_th23_1, input inverters and one complex gate | 28 of 17 and 18 sites | none |
| av_th23_1, output stage driving X, every device 0.42 um | 18 of 16 sites | 5 |
| av_th23_1, output stage on y and output inverter (drawn until 5d8d523) | 113 of 17 and 18 sites | 2 at 18 sites (one recorded) |

### av_th23_1 as one 2-of-4 stage, as first tried

TH23 with hysteresis is the 2-of-4 threshold function of A, B, C and X, so one stage can drive
y = !X directly: the pull-down (A + B)(C + X) + AB + CX (8 nfets), its dual as the pull-up
(8 pfets, up to four in series), and the output inverter, 18 devices in all. Both rows share a
gate sequence only for some series orders inside the stacks. Of the 192 series orders of the two
networks, 16 share one (`avlatch.layout.chain.chains` over the first 3000 trails of each row).
With the pull-down as written, two pull-ups do (written from y to
VPWR): (BA + XC)(A + B)(C + X) and (C + X)(A + B)(AB + CX). The dual in the order
(AB + CX)(C + X)(A + B) shares none. We took the first, whose first shared sequence is
B A A C X B C X y.

We added that variant as a catalog cell in a scratch copy of the tree, not in the project, and
drew it with `python -m avlatch.layout.fallback av_th23x_1 --search` at 09f318b (one thread a
process, 2026-12-21). The runs with up to 7 extra sites changed `MAX_EXTRA_SITES` in that copy. The networks were checked by evaluating them over all 16 vectors of A, B,
C and X (exactly one network conducts, and y is low where two or more are 1), and nothing was
simulated.

| version | placements tried | sites | routed |
|---|---|---|---|
| one network, up to 3 extra sites | 272, every one the search has | 11 to 14 | none |
| one network, up to 7 extra sites | 200 (the limit) | 11 to 18 | none |
| layout groups y and X, up to 3 extra sites | 96, every one | 11 to 14 | none |
| layout groups y and X, up to 7 extra sites | 192, every one | 11 to 17 | none |

Of the 760 failures, 742 left nets too close after the router's rounds, y among them every
time and the inner nodes n1, p1 and p4 in 706, 591 and 609 of them. The other 18 found no path
to a terminal of X or B, or no two crossings for X. The inner nodes each join four devices, so a
diffusion trail passes each of them twice and the two places must be joined by a wire, which
the stages of the four-stage version do not need.

### The complex gates as drawn

What made the complex gates draw is in reports/layout-paths.md ("One complex gate"): the series
orders of both networks enumerated until the rows share a gate sequence, up to seven extra
sites, and a pin's next pair of crossings where its first walls a terminal in. The 2-of-4 gate
that av_th23_1 now draws has the pull-up (C + k)(AB + Ck)(A + B), from one of the 128 order
pairs whose rows share a sequence. `make generator` at 5d8d523 draws both cells without
their recorded placements, each at its sixth placement tried (reports/generator.md).

## Why these

Each of the versions that routed was extracted and run through the hold and static benches.

- av_cd2_1 with 0.84 um pfets in the C-element that drives X: the hold bench counted 4
  violations at tt. On the edges where one pair arrives while the other leaves, X rose to 0.30 V
  (doc/design_review.rst, P5-1). With 0.42 um pfets it passes the hold rows at both corners.
- av_th23_1 and av_cd2_1 with the 0.42 um stage driving X: both pass the hold and static rows,
  but X rises through two 0.42 um pfets in series. In a `make models` run of that version
  (uncommitted), av_th23_1's A -> X rise at
  ss into 0.33 pF (the largest load of maj3_1's axes) had reached only 1.551 V of 1.6 V 40 ns
  after the edge, and the characteriser stopped. A trial deck of av_cd2_1 at the same point
  gave a delay of 20.7 ns. A drive-1 cell must drive the kit's load range, so each version has
  the output inverter of inv_1's size.
- The four-stage versions drawn until 5d8d523 passed every row, but set 1.53 to 2.06 times
  slower than their kit-only equivalents after extraction (`make study` at 993296a).
- The complex gates pass the hold and static rows at tt and ss on the extracted cells and
  signoff's every check. After extraction every data arc is at or under 0.89 of the kit-only
  equivalent's delay for av_cd2_1 and 0.95 for av_th23_1, at both corners (`make study` at
  5d8d523, reports/kit-comparison.md). The nfet widths and the k inverter were chosen on
  extracted scratch runs of `avlatch compare` (doc/design.rst).
