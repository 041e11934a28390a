"""The 2 by 2 array of NCL tiles as structural Verilog, av cells or their kit-only equivalents.

Each tile computes a LUT2 of two dual-rail inputs chosen from its west and north tracks, and the
NCL full-adder carry of them and a carry in. Both results are held in an NCL register whose ki
waits for the tile's own completion and for exactly the receivers that the configuration feeds.
The result leaves on the east and south tracks through three-state drivers, each track parked at
NULL while its driver is off, and the carry goes straight down to the tile below.
"""
import argparse
import sys
from pathlib import Path

from .pipeline import UTILISATION, BlockError, Writer, _kit_cdl, floorplan_file
from ..catalog import all_cells

MODULE = "ncl_array"
ROWS = COLS = 2

# configuration bits of a tile, the index of each on cfg_d
TRUTH = (0, 1, 2, 3)       # f(a, b) for a b = 00, 01, 10, 11
SEL_A, SEL_B, CUSE, EN_E, EN_S, USE_E, USE_S = 4, 5, 6, 7, 8, 9, 10
TILE_BITS = 11

# ki reaches the tile's four registers, and a register whose rail stays NULL in a wave never
# acknowledges it (doc/design.rst, isochronic forks)
ISOCHRONIC = (("t*_kijoin", "X"),)

HEADER = """// {module}: a {rows} by {cols} array of dual-rail NCL tiles{twin}.
// Written by avlatch.fabric.array (`avlatch array{args}`); do not edit.
"""


def tile_name(r, c):
    return f"t{r}{c}"


def pair(prefix):
    return f"{prefix}_t", f"{prefix}_f"


def tile(w, r, c, ports):
    """One tile's instances; `ports` maps its edges to nets: w, n, ci (pairs in), e, s (pairs out,
    the tracks), co (pair out), ko, ko_east, ko_south, and the tile's write enable."""
    p = tile_name(r, c)
    n = lambda name: f"{p}_{name}"
    cfg = lambda bit: n(f"cfg{bit}")
    w.lines.append(f"    // tile T({r},{c})")
    w.wire(*(cfg(b) for b in range(TILE_BITS)), n("zero"))
    w.kit("conb_1", n("tie"), {"HI": "", "LO": n("zero")})
    for bit in range(TILE_BITS):
        w.av("av_cfglat_1", n(f"cfglat{bit}"), {"D": f"cfg_d[{bit}]", "WE": ports["we"],
                                                 "Q": cfg(bit)})

    # input select: a = sel_a ? n : w, b = sel_b ? w : n
    west, north = ports["w"], ports["n"]
    a, b = pair(n("a")), pair(n("b"))
    w.wire(*a, *b)
    w.av("av_drmux2_2", n("sela"), {"A1_T": north[0], "A1_F": north[1], "A0_T": west[0],
                                     "A0_F": west[1], "S": cfg(SEL_A), "X_T": a[0], "X_F": a[1]})
    w.av("av_drmux2_2", n("selb"), {"A1_T": west[0], "A1_F": west[1], "A0_T": north[0],
                                     "A0_F": north[1], "S": cfg(SEL_B), "X_T": b[0], "X_F": b[1]})

    # carry select: an unused carry is replaced by a, so the carry gates still complete
    ci = pair(n("cisel"))
    w.wire(*ci)
    w.av("av_drmux2_1", n("selci"), {"A1_T": ports["ci"][0], "A1_F": ports["ci"][1],
                                      "A0_T": a[0], "A0_F": a[1], "S": cfg(CUSE),
                                      "X_T": ci[0], "X_F": ci[1]})

    # minterms, each steered to f's true rail where its truth bit is 1 and to the false rail
    # where it is 0
    steered = {"t": [], "f": []}
    for ia, ra in ((1, "t"), (0, "f")):
        for ib, rb in ((1, "t"), (0, "f")):
            m = n(f"m{ra}{rb}")
            st, sf = n(f"m{ra}{rb}_t"), n(f"m{ra}{rb}_f")
            w.wire(m, st, sf)
            w.av("av_c2_1", n(f"min{ra}{rb}"), {"A": a[0 if ra == "t" else 1],
                                               "B": b[0 if rb == "t" else 1], "X": m})
            w.av("av_drmux2_1", n(f"lut{ra}{rb}"), {"A1_T": m, "A1_F": n("zero"),
                                                    "A0_T": n("zero"), "A0_F": m,
                                                    "S": cfg(TRUTH[2 * ia + ib]),
                                                    "X_T": st, "X_F": sf})
            steered["t"].append(st)
            steered["f"].append(sf)
    f = pair(n("f"))
    w.wire(*f)
    for rail, net in zip("tf", f):
        w.kit("or4_1", n(f"or{rail}"), dict(zip("ABCD", steered[rail]), X=net))

    # carry, the NCL full adder's: co = maj(a, b, ci)
    co = pair(n("co"))
    w.wire(*co)
    for k, rail in enumerate("tf"):
        w.av("av_th23_1", n(f"carry{rail}"), {"A": a[k], "B": b[k], "C": ci[k], "X": co[k]})

    # register, reset to NULL
    ki = n("ki")
    f_reg, co_reg = pair(n("freg")), ports["co"]
    w.wire(ki, *f_reg)
    for k, rail in enumerate("tf"):
        w.av("av_c2r_1", n(f"freg{rail}"), {"A": f[k], "B": ki, "RESET_B": "RESET_B",
                                              "X": f_reg[k]})
        w.av("av_c2r_1", n(f"coreg{rail}"), {"A": co[k], "B": ki, "RESET_B": "RESET_B",
                                               "X": co_reg[k]})

    # completion: ko = !TH22(done, ci_sel valid), so a late carry in holds the acknowledge
    done, civ, c = n("done"), n("civ"), n("c")
    w.wire(done, civ, c)
    w.av("av_cd2_1", n("cd"), {"A_T": f_reg[0], "A_F": f_reg[1], "B_T": co_reg[0],
                               "B_F": co_reg[1], "X": done})
    w.kit("or2_1", n("civalid"), {"A": ci[0], "B": ci[1], "X": civ})
    w.av("av_c2_2", n("cijoin"), {"A": done, "B": civ, "X": c})
    w.kit("inv_1", n("ack"), {"A": c, "Y": ports["ko"]})

    # acknowledge join: wait for exactly the receivers that the configuration feeds
    ke, ks, join = n("ke"), n("ks"), n("joined")
    w.wire(ke, ks, join)
    w.kit("mux2_1", n("kemux"), {"A0": ports["ko_south"], "A1": ports["ko_east"],
                                 "S": cfg(USE_E), "X": ke})
    w.kit("mux2_1", n("ksmux"), {"A0": ports["ko_east"], "A1": ports["ko_south"],
                                 "S": cfg(USE_S), "X": ks})
    w.av("av_c2_1", n("join"), {"A": ke, "B": ks, "X": join})
    w.av("av_c2_4", n("kijoin"), {"A": join, "B": ports["ko"], "X": ki})

    # switch box: f_reg onto each enabled track, the track's park driver (NULL) otherwise
    for side, bit in (("e", EN_E), ("s", EN_S)):
        off = n(f"en{side}_n")
        w.wire(off)
        w.kit("inv_1", n(f"en{side}inv"), {"A": cfg(bit), "Y": off})
        driver = "av_sbtbuf_4" if ports[f"{side}_leaves"] else "av_sbtbuf_2"
        for k, rail in enumerate("tf"):
            w.av(driver, n(f"drive{side}{rail}"), {"A": f_reg[k], "TE": cfg(bit),
                                                   "Z": ports[side][k]})
            w.av("av_sbtbuf_2", n(f"park{side}{rail}"), {"A": n("zero"), "TE": off,
                                                        "Z": ports[side][k]})


def array(twin=False, cdl_text=None):
    """The array's Verilog text."""
    w = Writer(twin, _kit_cdl() if cdl_text is None else cdl_text)
    track_e = lambda r, c: (f"z_t[{r}]", f"z_f[{r}]") if c == COLS - 1 else pair(f"e{r}{c}")
    track_s = lambda r, c: (f"zs_t[{c}]", f"zs_f[{c}]") if r == ROWS - 1 else pair(f"s{r}{c}")
    ko = lambda r, c: f"ko{r}{c}"
    for r in range(ROWS):
        for c in range(COLS):
            w.wire(ko(r, c))
            if c < COLS - 1:
                w.wire(*track_e(r, c))
            if r < ROWS - 1:
                w.wire(*track_s(r, c), *pair(f"co{r}{c}"))
    for r in range(ROWS):
        for c in range(COLS):
            ports = {
                "w": (f"x_t[{r}]", f"x_f[{r}]") if c == 0 else track_e(r, c - 1),
                "n": (f"y_t[{c}]", f"y_f[{c}]") if r == 0 else track_s(r - 1, c),
                "ci": (f"ci_t[{c}]", f"ci_f[{c}]") if r == 0 else pair(f"co{r - 1}{c}"),
                "e": track_e(r, c), "s": track_s(r, c),
                "co": (f"co_t[{c}]", f"co_f[{c}]") if r == ROWS - 1 else pair(f"co{r}{c}"),
                "ko": ko(r, c),
                "ko_east": f"z_ack[{r}]" if c == COLS - 1 else ko(r, c + 1),
                "ko_south": f"s_ack[{c}]" if r == ROWS - 1 else ko(r + 1, c),
                "we": f"cfg_we[{COLS * r + c}]",
                "e_leaves": c == COLS - 1, "s_leaves": r == ROWS - 1,
            }
            tile(w, r, c, ports)

    # the input acknowledges: T(r,0)'s ko for x_r, T(0,c)'s for y_c and ci_c, a buf_1 a port
    w.lines.append("    // acknowledges of the array's inputs")
    for r in range(ROWS):
        w.kit("buf_1", f"xack{r}", {"A": ko(r, 0), "X": f"x_ack[{r}]"})
    for c in range(COLS):
        w.kit("buf_1", f"yack{c}", {"A": ko(0, c), "X": f"y_ack[{c}]"})
        w.kit("buf_1", f"ciack{c}", {"A": ko(0, c), "X": f"ci_ack[{c}]"})

    missing = sorted(set(all_cells()) - w.used)
    if missing:
        raise BlockError(f"row cells of the library not in the array: {', '.join(missing)}")
    head = HEADER.format(module=MODULE, rows=ROWS, cols=COLS, args=" --kit" if twin else "",
                         twin=" (kit-only twin)" if twin else "")
    bus = lambda n: f"[{n - 1}:0]"
    ports = [f"input  {bus(ROWS)} x_t", f"input  {bus(ROWS)} x_f", f"output {bus(ROWS)} x_ack",
             f"input  {bus(COLS)} y_t", f"input  {bus(COLS)} y_f", f"output {bus(COLS)} y_ack",
             f"input  {bus(COLS)} ci_t", f"input  {bus(COLS)} ci_f",
             f"output {bus(COLS)} ci_ack",
             f"output {bus(ROWS)} z_t", f"output {bus(ROWS)} z_f", f"input  {bus(ROWS)} z_ack",
             f"output {bus(COLS)} zs_t", f"output {bus(COLS)} zs_f",
             f"output {bus(COLS)} co_t", f"output {bus(COLS)} co_f", f"input  {bus(COLS)} s_ack",
             f"input  [{TILE_BITS - 1}:0] cfg_d", f"input  {bus(ROWS * COLS)} cfg_we",
             "input  RESET_B"]
    text = [head, f"module {MODULE} (", "    " + ",\n    ".join(ports), ");"]
    text += [f"    wire {name};" for name in sorted(w.wires)]
    text += w.lines + ["endmodule", ""]
    return "\n".join(text)


def register_pairs():
    """(true, false) instance names of every register pair, for the bench's INVALID checks."""
    return [(f"{tile_name(r, c)}_{reg}t", f"{tile_name(r, c)}_{reg}f")
            for r in range(ROWS) for c in range(COLS) for reg in ("freg", "coreg")]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch array", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--kit", action="store_true", help="the kit-only twin")
    ap.add_argument("--floorplan", help="write CORE_AREA and DIE_AREA for the flow here")
    ap.add_argument("--utilisation", type=float, default=UTILISATION,
                    help="cells and taps over the core's area (default %(default)s)")
    ap.add_argument("--lef", default="build/lef", help="the av cells' LEF folder (for sizes)")
    args = ap.parse_args(argv)
    try:
        text = array(args.kit)
        if args.floorplan:
            plan = floorplan_file(text, args.lef, args.utilisation, args.floorplan)
    except (BlockError, OSError) as err:
        print(f"avlatch array: error: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"avlatch array: wrote {args.out}")
    if args.floorplan:
        Path(args.floorplan).write_text(plan)
        print(f"avlatch array: wrote {args.floorplan}: {plan.splitlines()[0].split(': ', 1)[1]}")
    return 0
