"""The NCL pipeline block as structural Verilog, and its floorplan."""
import argparse
import os
import re
import sys
from pathlib import Path

from ..catalog import all_cells, lookup

MODULE = "ncl_pipeline"
KIT = "sky130_fd_sc_hd"
KIT_CDL = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CFG_BITS = 4              # configuration latches of the block
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
UTILISATION = 0.70        # placed area over core area
SITE_W, ROW_H = 0.46, 2.72          # unithd site, um
TAP_W, TAP_EVERY = 0.46, 14.0       # tapvpwrvgnd_1 width; the platform's tapcell distance, um
MARGIN_X, MARGIN_Y = 2.76, 2.72     # die edge to core: 6 sites and 1 row, um

# An av_drmux2_1 ahead of stage 2's registers crosses the rails of data bit 0 while
# configuration latch 0 holds 1, so the block can pass that bit inverted.
INVERT_STAGE = 2
INVERT_BIT = 0
INVERT_LATCH = 0

# Output bit 1 leaves the block through one av_sbtbuf_2 per rail while configuration latch 1
# holds 1. While it holds 0 a second pair drives both rails to NULL from conb_1's LO, so each
# output net has exactly one driver enabled once the latch is written. The two pairs overlap
# for an inverter delay when the latch changes, which is harmless because it is written under
# reset, while the registers and conb_1 both give 0.
SWITCH_BIT = 1
SWITCH_LATCH = 1

# Bit 0 enters stage 3 as the carry of stage 2's two bits and a third dual-rail bit, k, each
# rail by its own av_th23_1, so the block passes maj(bit 0, bit 1, k): bit 0 AND bit 1 while
# configuration latch 2 holds 0, OR while it holds 1. k is DATA (latch 2's value) only while
# stage 2's completion says both bits are DATA and NULL once it says both are NULL, so the
# carry waits for both bits and is input-complete. The carry goes on bit 0, the pair that the
# receiver reads while bit 1 is parked: the slower path is the one it waits for.
CARRY_STAGE = 3
CARRY_BIT = 0
CARRY_LATCH = 2

# Bit 1 enters stage 3 through an av_drmux2_2, which crosses its rails while configuration
# latch 3 holds 1. Its rails drive the stage's registers and the carry's TH23s.
INVERT1_STAGE = 3
INVERT1_BIT = 1
INVERT1_LATCH = 3

# Stages 1 and 2 complete with an or2_1 per bit and a C-element joining them: av_c2_1 in stage
# 1, av_c2_2 in stage 2, whose completion also gates the carry's k. Stages 3 and 4 complete with
# one av_cd2_1.
JOINS = {1: "av_c2_1", 2: "av_c2_2"}

# Each stage's registers take ki = TH22(next stage's ko, own ko) from an av_c2_4 that drives
# all four, so no register is asked for NULL before the stage's own completion has seen DATA.
KI_JOIN = "av_c2_4"

# ki reaches every register of the stage, and a register whose rail stays NULL in a wave never
# acknowledges it, so a slow branch there can show a register the last wave's ki. The branches
# share one delay in the benches' draws (doc/design.rst, isochronic forks).
ISOCHRONIC = (("s*_kijoin", "X"),)

# Output bit 1's drivers, which leave the block, and the park drivers behind them
OUT_DRIVER = "av_sbtbuf_4"
PARK_DRIVER = "av_sbtbuf_2"

HEADER = """// {module}: a {bits}-bit dual-rail NCL pipeline of {stages} stages{twin}.
// Written by avlatch.fabric.pipeline (`avlatch block{args}`); do not edit.
"""


class BlockError(Exception):
    """A cell the block needs is missing from the catalog or the kit, or a malformed wrapper."""


def kit_ports(cell, cdl_text):
    """Port names of a kit cell, in its CDL order."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", cdl_text, re.M)
    if not m:
        raise BlockError(f"{cell}: no .SUBCKT in the kit's CDL")
    return m.group(1).split()


def _kit_cdl():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set (the kit's CDL gives the kit cells' ports)")
    try:
        return (Path(root) / KIT_CDL).read_text()
    except OSError as err:
        raise BlockError(f"cannot read the kit's CDL: {err}") from None


class Writer:
    """Instances of one block, named and connected; av cells are replaced in the twin."""

    def __init__(self, twin, cdl_text):
        self.twin = twin
        self.cdl = cdl_text
        self.lines = []
        self.wires = set()
        self.used = set()

    def wire(self, *names):
        self.wires.update(n for n in names if "[" not in n)

    def kit(self, cell, name, pins):
        """One kit cell instance; pins maps its signal ports to nets."""
        full = f"{KIT}__{cell}"
        ports = [p for p in kit_ports(full, self.cdl) if p not in SUPPLY_PINS]
        if sorted(ports) != sorted(pins):
            raise BlockError(f"{full}: ports {ports}, connected {sorted(pins)}")
        conns = ", ".join(f".{p}({pins[p]})" for p in ports)
        self.lines.append(f"    {full} {name} ({conns});")

    def av(self, cell, name, pins):
        """One av cell instance, or in the twin its kit-only equivalent from the catalog."""
        ct, _ = lookup(cell)
        if sorted(pins) != sorted(ct.inputs + ct.outputs):
            raise BlockError(f"{cell}: ports {ct.inputs + ct.outputs}, connected {sorted(pins)}")
        self.used.add(cell)
        if not self.twin:
            conns = ", ".join(f".{p}({pins[p]})" for p in ct.inputs + ct.outputs)
            self.lines.append(f"    {cell} {name} ({conns});")
            return
        if not ct.kit_wrapper:
            raise BlockError(f"{cell}: the catalog names no kit-only equivalent")
        for line in ct.kit_wrapper:
            inst, *nets, kit_cell = line.split()
            ports = kit_ports(kit_cell, self.cdl)
            if len(nets) != len(ports):
                raise BlockError(f"{cell}: wrapper line {line!r} does not fit {kit_cell}'s ports")
            conns = []
            for port, net in zip(ports, nets):
                if port in SUPPLY_PINS:
                    continue
                # a port net of the av cell is the instance's net; any other is local to it,
                # named apart from the wrapper's instances, which share Verilog's name space
                local = pins.get(net, f"{name}_{net}_net")
                if net not in pins:
                    self.wire(local)
                conns.append(f".{port}({local})")
            self.lines.append(f"    {kit_cell} {name}_{inst.lstrip('xX')} ({', '.join(conns)});")


def pipeline(stages=4, bits=2, twin=False, cdl_text=None):
    """The block's Verilog text."""
    if stages < 1 or bits < 2:
        raise BlockError(f"{stages} stages of {bits} bits: the completion joins two bits or more")
    if bits != 2:
        raise BlockError("completion of more than two bits needs a tree; only 2 bits are built")
    if stages < max(INVERT_STAGE, CARRY_STAGE, INVERT1_STAGE):
        raise BlockError(f"{stages} stages: the inverting muxes sit ahead of stages "
                         f"{INVERT_STAGE} and {INVERT1_STAGE} and the carry ahead of stage "
                         f"{CARRY_STAGE}")
    w = Writer(twin, _kit_cdl() if cdl_text is None else cdl_text)
    rail = lambda s, b, r: f"in_{r}[{b}]" if s == 0 else f"s{s}_{r}{b}"
    ko = lambda s: "in_ack" if s == 1 else f"s{s}_ko"
    next_ko = lambda s: "out_ack" if s == stages else ko(s + 1)

    def held(s, b, r):
        if s == stages and b != SWITCH_BIT:
            return f"out_{r}[{b}]"
        return rail(s, b, r)

    def into(s, b, r):
        if (s, b) in ((INVERT_STAGE, INVERT_BIT), (INVERT1_STAGE, INVERT1_BIT)):
            return f"s{s}_in_{r}{b}"
        if s == CARRY_STAGE and b == CARRY_BIT:
            return f"s{s}_carry_{r}"
        return rail(s - 1, b, r)

    # Each stage is one av_c2r_1 per rail (B is the stage's ki, and RESET_B clears it to NULL),
    # its completion c, inv_1 giving the stage's acknowledge ko (1 asks for DATA, 0 for NULL)
    # and the ki join.
    for s in range(1, stages + 1):
        for stage, b, latch, cell in ((INVERT_STAGE, INVERT_BIT, INVERT_LATCH, "av_drmux2_1"),
                                      (INVERT1_STAGE, INVERT1_BIT, INVERT1_LATCH, "av_drmux2_2")):
            if s != stage:
                continue
            t, f = rail(s - 1, b, "t"), rail(s - 1, b, "f")
            w.lines.append(f"    // bit {b} into stage {s}, rails crossed while cfg_l{latch} = 1")
            w.wire(into(s, b, "t"), into(s, b, "f"))
            w.av(cell, f"s{s}_invert{b}",
                 {"A0_T": t, "A0_F": f, "A1_T": f, "A1_F": t, "S": f"cfg_l{latch}",
                  "X_T": into(s, b, "t"), "X_F": into(s, b, "f")})
        if s == CARRY_STAGE:
            latch, latch_n = f"cfg_l{CARRY_LATCH}", f"cfg_n{CARRY_LATCH}"
            done = f"s{s - 1}_c"
            w.lines.append(f"    // bit {CARRY_BIT} into stage {s}: maj(bit 0, bit 1, k), "
                           f"k = {latch} while {done} = 1, a TH23 per rail")
            w.wire(latch_n, f"s{s}_k_t", f"s{s}_k_f", into(s, CARRY_BIT, "t"),
                   into(s, CARRY_BIT, "f"))
            w.kit("inv_1", f"s{s}_k_invert", {"A": latch, "Y": latch_n})
            w.kit("and2_1", f"s{s}_kgate_t", {"A": latch, "B": done, "X": f"s{s}_k_t"})
            w.kit("and2_1", f"s{s}_kgate_f", {"A": latch_n, "B": done, "X": f"s{s}_k_f"})
            # bit 1 as it enters the stage, crossed or not
            one = into(s, 1, "t") if s == INVERT1_STAGE else rail(s - 1, 1, "t")
            one_f = into(s, 1, "f") if s == INVERT1_STAGE else rail(s - 1, 1, "f")
            for r, b1 in (("t", one), ("f", one_f)):
                w.av("av_th23_1", f"s{s}_maj_{r}",
                     {"A": rail(s - 1, 0, r), "B": b1, "C": f"s{s}_k_{r}",
                      "X": into(s, CARRY_BIT, r)})
        w.lines.append(f"    // stage {s}: NCL register (one av_c2r_1 per rail), completion, ack")
        ki = f"s{s}_ki"
        for b in range(bits):
            for r in ("t", "f"):
                w.wire(held(s, b, r))
                w.av("av_c2r_1", f"s{s}_reg{b}{r}",
                     {"A": into(s, b, r), "B": ki, "RESET_B": "RESET_B", "X": held(s, b, r)})
        w.wire(f"s{s}_c")
        if s in JOINS:
            for b in range(bits):
                w.wire(f"s{s}_v{b}")
                w.kit("or2_1", f"s{s}_done{b}",
                      {"A": held(s, b, "t"), "B": held(s, b, "f"), "X": f"s{s}_v{b}"})
            w.av(JOINS[s], f"s{s}_join", {"A": f"s{s}_v0", "B": f"s{s}_v1", "X": f"s{s}_c"})
        else:
            w.av("av_cd2_1", f"s{s}_done",
                 {"A_T": held(s, 0, "t"), "A_F": held(s, 0, "f"), "B_T": held(s, 1, "t"),
                  "B_F": held(s, 1, "f"), "X": f"s{s}_c"})
        w.wire(ko(s), ki)
        w.kit("inv_1", f"s{s}_ack", {"A": f"s{s}_c", "Y": ko(s)})
        w.av(KI_JOIN, f"s{s}_kijoin", {"A": next_ko(s), "B": ko(s), "X": ki})

    # The last stage's completion reads bit 1 at its registers, ahead of the drivers, because
    # the parked port pair never carries DATA.
    b = SWITCH_BIT
    enable, park = f"cfg_l{SWITCH_LATCH}", f"cfg_n{SWITCH_LATCH}"
    w.lines.append(f"    // output bit {b}: driven while {enable} = 1, parked at NULL while 0")
    w.wire(park, "out_null")
    w.kit("conb_1", "out_tie", {"HI": "", "LO": "out_null"})
    w.kit("inv_1", f"out_park{b}_enable", {"A": enable, "Y": park})
    for r in ("t", "f"):
        w.av(OUT_DRIVER, f"out_drive{b}{r}",
             {"A": rail(stages, b, r), "TE": enable, "Z": f"out_{r}[{b}]"})
        w.av(PARK_DRIVER, f"out_park{b}{r}",
             {"A": "out_null", "TE": park, "Z": f"out_{r}[{b}]"})

    # The latches have no reset. They are written while RESET_B = 0 and RESET_B is released
    # after the last write, so the mux's S never changes while tokens flow. buf_1 carries an
    # unwritten latch's x to an instance input, where the bench's x/z check sees it.
    w.lines.append("    // configuration register: av_cfglat_1 per bit, read back through buf_1")
    for i in range(CFG_BITS):
        w.wire(f"cfg_l{i}")
        w.av("av_cfglat_1", f"cfg{i}", {"D": f"cfg_d[{i}]", "WE": "cfg_we", "Q": f"cfg_l{i}"})
        w.kit("buf_1", f"cfg{i}_out", {"A": f"cfg_l{i}", "X": f"cfg_q[{i}]"})

    missing = sorted(set(all_cells()) - w.used)
    if missing:
        raise BlockError(f"row cells of the library not in the block: {', '.join(missing)}")
    w.wires.discard("in_ack")
    args = (" --kit" if twin else "") + f" --stages {stages} --bits {bits}"
    head = HEADER.format(module=MODULE, bits=bits, stages=stages, args=args,
                         twin=" (kit-only twin)" if twin else "")
    ports = ["input  [1:0] in_t", "input  [1:0] in_f", "output in_ack",
             "output [1:0] out_t", "output [1:0] out_f", "input  out_ack", "input  RESET_B",
             f"input  [{CFG_BITS - 1}:0] cfg_d", "input  cfg_we", f"output [{CFG_BITS - 1}:0] cfg_q"]
    text = [head, f"module {MODULE} (", "    " + ",\n    ".join(ports), ");"]
    text += [f"    wire {n};" for n in sorted(w.wires)]
    text += w.lines + ["endmodule", ""]
    return "\n".join(text)


def cell_sizes(lef_texts):
    """{macro: (width, height)} from LEF texts."""
    out = {}
    for text in lef_texts:
        for name, w, h in re.findall(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                                     re.S):
            out[name] = (float(w), float(h))
    return out


def floorplan(verilog_text, sizes, utilisation=UTILISATION):
    """(CORE_AREA, DIE_AREA, placed um2, core um2): the smallest core of whole rows and sites,
    not over twice as wide as high or the reverse, whose cells and taps fill at most
    `utilisation` of it."""
    # We place the core on the row and site grid ourselves because CORE_UTILIZATION alone let
    # OpenROAD snap a row away (81% reached for 70% asked, and 89% failed detailed placement).
    cells = re.findall(r"^\s+(\S+) \S+ \(\.", verilog_text, re.M)
    missing = sorted({c for c in cells if c not in sizes})
    if missing:
        raise BlockError(f"no LEF size for {', '.join(missing)}")
    area = sum(sizes[c][0] * sizes[c][1] for c in cells)
    best = None
    for rows in range(1, 200):
        height = rows * ROW_H
        for sites in range(1, 2000):
            width = sites * SITE_W
            taps = rows * (1 + int(width // TAP_EVERY))
            placed = area + taps * TAP_W * ROW_H
            if placed <= utilisation * width * height + 1e-9:   # um2; at the limit is taken
                break
        else:
            continue
        if 0.5 <= width / height <= 2.0:
            key = (width * height, abs(width - height))
            if best is None or key < best[0]:
                best = (key, width, height, placed)
    if best is None:
        raise BlockError("no core of up to 200 rows holds the block")
    _key, width, height, placed = best
    core = (MARGIN_X, MARGIN_Y, MARGIN_X + width, MARGIN_Y + height)
    die = (0.0, 0.0, 2 * MARGIN_X + width, 2 * MARGIN_Y + height)
    fmt = lambda box: " ".join(f"{v:.2f}" for v in box)
    return fmt(core), fmt(die), placed, width * height


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch block", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--kit", action="store_true", help="the kit-only twin")
    ap.add_argument("--stages", type=int, default=4)
    ap.add_argument("--bits", type=int, default=2)
    ap.add_argument("--floorplan", help="write CORE_AREA and DIE_AREA for the flow here")
    ap.add_argument("--lef", default="build/lef", help="the av cells' LEF folder (for sizes)")
    args = ap.parse_args(argv)
    try:
        text = pipeline(args.stages, args.bits, args.kit)
        if args.floorplan:
            plan = floorplan_file(text, args.lef, UTILISATION, args.floorplan)
    except (BlockError, OSError) as err:
        print(f"avlatch block: error: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"avlatch block: wrote {args.out}")
    if args.floorplan:
        Path(args.floorplan).write_text(plan)
        print(f"avlatch block: wrote {args.floorplan}: {plan.splitlines()[0].split(': ', 1)[1]}")
    return 0


def floorplan_file(text, lef_folder, utilisation, name):
    """The flow's floorplan include for a block's Verilog: CORE_AREA and DIE_AREA, sized from the
    av cells' LEFs in lef_folder and the kit's LEF."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set (the kit's LEF gives the kit cells' sizes)")
    lefs = [p.read_text() for p in sorted(Path(lef_folder).glob("*.lef"))]
    sizes = cell_sizes(lefs + [(Path(root) / KIT_LEF).read_text()])
    core, die, placed, core_um2 = floorplan(text, sizes, utilisation)
    return (f"# {name}: core {core} um, cells and taps {placed:.2f} of {core_um2:.2f} um2 "
            f"({100 * placed / core_um2:.1f}%), written by avlatch.fabric\n"
            f"export CORE_AREA = {core}\nexport DIE_AREA = {die}\n")
