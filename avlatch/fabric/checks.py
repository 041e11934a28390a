"""The checker's netlist part of the block's Icarus bench (tb/ncl_pipeline_tb.v): from the netlist
under test (the generator's, or the routed one that OpenROAD writes), one check for each input pin
of each instance, that it reads neither x nor z once RESET_B has risen, and one for each register
pair of the pipeline, that its two rails are never high together (INVALID).

    avlatch tbchecks NETLIST --out build/block/checks.vh [--stages 4 --bits 2]
"""
import argparse
import os
import re
import sys
from pathlib import Path

from ..catalog import CatalogError, lookup
from .pipeline import BlockError, KIT, KIT_CDL, SUPPLY_PINS

HEADER = ("// checks.vh: x/z and INVALID checks of {netlist}, included by tb/ncl_pipeline_tb.v.\n"
          "// Written by avlatch.fabric.checks; do not edit.\n")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class CheckError(Exception):
    """A netlist the checks cannot be written from: unknown cells, no instances, a missing pair."""


def kit_pins(cdl_text, kind="I"):
    """{kit cell: its signal pins of one kind (I or O)}, from the *.PININFO lines of the kit's
    CDL."""
    out, cell = {}, None
    for line in cdl_text.splitlines():
        m = re.match(r"\.SUBCKT\s+(\S+)", line, re.I)
        if m:
            cell = m.group(1)
        elif line.startswith("*.PININFO") and cell:
            out[cell] = [t.split(":")[0] for t in line.split()[1:]
                         if t.endswith(f":{kind}") and t.split(":")[0] not in SUPPLY_PINS]
    return out


def kit_inputs(cdl_text):
    """{kit cell: its input pins}."""
    return kit_pins(cdl_text, "I")


def instances(text):
    """(cell, name, {pin: net}) of each cell instance of the one module in a netlist."""
    body = re.sub(r"//.*", "", text)
    body = re.sub(r"/\*.*?\*/", "", body, flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*?)\bendmodule\b", body, re.S)
    if not m:
        raise CheckError("no module ... endmodule in the netlist")
    out = []
    for cell, name, conns in INSTANCE.findall(m.group(1)):
        if cell in ("wire", "input", "output", "inout", "assign", "reg"):
            continue
        out.append((cell, name, dict(PIN.findall(conns))))
    if not out:
        raise CheckError("the netlist has no cell instance")
    return out


def _ref(name, pin):
    """A hierarchical reference to an instance pin; escaped names keep their trailing space."""
    inst = f"{name} " if name.startswith("\\") else name
    return f"dut.{inst}.{pin}"


def pipeline_pairs(stages=4, bits=2):
    """(true, false) register instances of each pair of the pipeline."""
    return [(f"s{s}_reg{b}t", f"s{s}_reg{b}f") for s in range(1, stages + 1) for b in range(bits)]


def checks(netlist_text, netlist_name, cdl_text, stages=4, bits=2, pairs=None):
    """The checks' Verilog: x/z on every instance input, and INVALID on each register pair of
    `pairs` (by default the pipeline's of `stages` and `bits`)."""
    kit = kit_inputs(cdl_text)
    lines = [HEADER.format(netlist=netlist_name)]
    insts = instances(netlist_text)
    by_name = {name: cell for cell, name, _ in insts}
    n = 0
    for cell, name, pins in insts:
        if cell.startswith(f"{KIT}__"):
            if cell not in kit:
                raise CheckError(f"{name}: {cell} is not in the kit's CDL")
            ins = kit[cell]
        else:
            try:
                ct, _ = lookup(cell)
            except CatalogError as err:
                raise CheckError(f"{name}: {err}") from None
            ins = list(ct.inputs)
        for pin in ins:           # a pin left open reads z, which the check sees too
            ref = _ref(name, pin)
            lines.append(f"always @({ref} or released) if (released && (({ref} ^ {ref}) !== 1'b0)) "
                         f"begin xz_inputs = xz_inputs + 1; "
                         f"$display(\"XZ at %0t ns: {name}.{pin} = %b\", $time, {ref}); end")
            n += 1
    for t, f in pipeline_pairs(stages, bits) if pairs is None else pairs:
        if t not in by_name or f not in by_name:
            raise CheckError(f"register pair {t}/{f} is not in the netlist")
        rt, rf = _ref(t, "X"), _ref(f, "X")
        lines.append(f"always @({rt} or {rf}) if (released && (({rt} & {rf}) === 1'b1)) "
                     f"begin invalid = invalid + 1; "
                     f"$display(\"INVALID at %0t ns: {t}/{f}\", $time); end")
    if n == 0:
        raise CheckError("no instance input to check")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch tbchecks", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--out", required=True)
    ap.add_argument("--stages", type=int, default=4)
    ap.add_argument("--bits", type=int, default=2)
    args = ap.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set (the kit's CDL gives the kit cells' inputs)")
        cdl = (Path(root) / KIT_CDL).read_text()
        text = checks(Path(args.netlist).read_text(), Path(args.netlist).name, cdl,
                      args.stages, args.bits)
    except (OSError, CheckError, BlockError) as err:
        print(f"avlatch tbchecks: error: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"avlatch tbchecks: wrote {args.out}")
    return 0
