# Pin access of the kit's hd cells (the anchor for `pin_access`)

Every figure here comes from the run below.

## Run

    /tmp/lcv/bin/python -m avlatch pinaccess --kit-anchor \
        /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

- date: 2026-12-19 21:19 UTC (machine clock), from /work/main before its first commit
- klayout 0.30.12 (Python module), Python 3.11.7; the LEF's sha256 is 3a3ea4e9…a75264fa
- exit 0; stdout one `CELL PIN count` line per counted pin, last line `least_crossings = 0`;
  stderr one `note:` line per macro or pin that was not counted (below)
- only the macro LEF was read. The kit's tech LEF was not needed: no macro of this LEF has a
  PATH or VIA statement, so no wire width or via definition is looked up.

`--kit-anchor` exists for this run only: it turns "macro without a signal pin" and "pin without
li1" into notes instead of failures. The library's bench runs without it, and then either case
fails.

The rule of that run: a crossing is a point (0.23 + 0.46 i, 0.17 + 0.34 j) um where a 0.17 um
mcon square lies inside the pin's li1 and its 0.29 x 0.23 um met1 landing keeps 0.14 um (m1.2)
to every other met1 shape of the macro. The spec row asks for >= 2 on every signal pin.

Since issue 14 a crossing also needs a way out (doc/design.rst, "Pin access"): a minimum-width
met1 wire along the track grid to outside the cell or to a crossing where a via1 pad fits. The
run above was repeated with that rule on 2026-12-20 (same command, .venv of /work/main, the same
LEF by its sha256), and its 1707 `CELL PIN count` lines equal those of the landing-only rule
run the same day (empty diff). The kit's macros have almost no met1 besides their rails, so the
figures below hold under both rules.

## What was read

| item | count |
|---|---|
| macros read | 437 |
| macros with no signal pin (not counted) | 19: decap_3/4/6/8/12, fill_1/2/4/8, lpflow_decapkapwr_3/4/6/8/12, tap_1, tap_2, tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1 |
| signal pins | 1765 |
| signal pins with no li1 (met1 only; not counted) | 58, in 49 macros (e.g. the RESET_B/SET_B of the flip-flops, a211oi_4 B1, clkinv_16 A, fa_1 A and B); macro_sparecell has only such pins |
| signal pins counted | 1707, in 417 macros |

Supply pins are told apart by name (VPWR VGND VPB VNB KAPWR LOWLVPWR VPWRIN): KLayout's LEF
reader gives each pin shape its pin name but not its USE. In this LEF every USE POWER/GROUND pin
has one of those names, and 1707 + 58 = 1765 agrees with the LEF's USE SIGNAL and USE CLOCK
pins (1696 + 69, counted with grep).

## Result

Of the 1707 counted kit signal pins, **1180 (69.1 %) have >= 2 crossings**; counting the 58
met1-only pins as misses, 1180 of 1765 (66.9 %). The least over the library is 0.

| crossings | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7..12 | > 12 |
|---|---|---|---|---|---|---|---|---|---|
| kit signal pins | 160 | 367 | 445 | 287 | 164 | 55 | 120 | 89 | 20 |

The kit cells that are the single-cell equivalents of the library's first cells, and inv_1:

| kit cell | for | pin: crossings | least |
|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | av_c2 | A 0, B 2, C 2, X 3 | 0 |
| sky130_fd_sc_hd__dlxtp_1 | av_cfglat | D 1, GATE 2, Q 3 | 1 |
| sky130_fd_sc_hd__mux2_1 | av_drmux2 | A0 0, A1 4, S 2, X 3 | 0 |
| sky130_fd_sc_hd__ebufn_2 | av_sbtbuf | A 2, TE_B 1, Z 7 | 1 |
| sky130_fd_sc_hd__inv_1 | | A 0, Y 0 | 0 |

**The rule (>= 2 crossings on the 0.46 x 0.34 um grid) is stricter than many kit pins meet**:
527 of the 1707 counted kit pins (30.9 %) have fewer than 2, and each of the five cells above
has a pin below 2 (inv_1 A is 0.33 um wide, from x 0.32 to 0.65, and holds no x track's mcon:
0.145..0.315 and 0.605..0.775). Judged by the same `pin_access` row (min 2), the
kit's hd library would give least_crossings = 0 and fail; our cells are held to it all the same.

## Cross-check that was run

A throwaway script in /tmp (not in the repository: it reads the LEF text itself, which the
product must not do) counted the same rule with plain box arithmetic; its 1707 `CELL PIN count`
lines equal the run's (empty diff, run the same day). Nothing else was compared.

## The library's cells

Under the way-out rule, the views of commit 68c07c4 counted av_cfglat_1's D at 0: its two
crossings (2.99, 1.19) and (2.99, 1.53) sit in a met1 channel from y 0.935 to 1.785 that no
track wire leaves and where no via1 pad fits at a crossing. OpenROAD had still routed it in the
pipeline block, with a via stack off the track grid at (2.99, 1.305). The fallback generator now
reserves room for a via1 pad (via.1a, via.4a, via.5a of the rule table) at the two crossings it
keeps for each pin, instead of the bare landing, and all three cells were drawn again.

`avlatch pinaccess views/lef/*.lef` on the redrawn views (2026-12-20): av_c2_1 A 2, B 2, X 3;
av_c2r_1 A 2, B 2, RESET_B 2, X 2; av_cfglat_1 D 2, Q 2, WE 2; `least_crossings = 2`. The
generator reserves two crossings per pin, so 2 is what it aims at, not a margin above it.
