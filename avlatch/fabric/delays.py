"""Delay draws for the block benches: every input pin of every instance gets its own transport
delay, drawn from a seed, the instance's name and the pin's name, so the structural and the routed
netlist of one block take the same delays wherever their instances share a name. The loads of a
named isochronic fork share the delay drawn for its driver.

    avlatch delays NETLIST --seed 3 --out ANNOTATED.v [--low 0.001 --high 2]
"""
import argparse
import fnmatch
import math
import random
import re
import sys
from pathlib import Path

from ..catalog import CatalogError, lookup
from . import checks
from .pipeline import KIT, SUPPLY_PINS, BlockError, _kit_cdl

ROOT = Path(__file__).resolve().parents[2]
ELEMENT = ROOT / "tb" / "pin_delay.v"
SEEDS = ROOT / "tb" / "delay_seeds"
MODULE = "avlatch_pin_delay"
PREFIX = "avlatch_dly_"

# Each pin's delay is log-uniform from 1 ps to 2 ns (median 45 ps), so most pins are short and a
# few are as long as four to twelve av cell delays (0.16 to 0.47 ns at tt; the kit's
# combinational models have none). A uniform draw lengthens every loop along with the branch
# it skews: in a trial over seeds 1 to 64 and three configurations it caught the pipeline's
# completion that ignores the carry in 1 run of 192, the log-uniform draw in 10 (doc/design.rst).
LOW_NS, HIGH_NS = 0.001, 2.0

# The bench resolves 1 ps. The configuration writes and the reset release wait out the range's
# upper end, and 64 waves must end inside the bench's 100 us time-out.
FLOOR_NS, LIMIT_NS = 0.001, 5.0

INSTANCE = re.compile(r"^(\s*)(\w+)(\s+)(\\\S+\s|\w+)(\s*)\((.*?)\)(\s*);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)")
CONSTANT = re.compile(r"^\d*'[bhdo][0-9a-fxz_]+$|^\d+$", re.I)


class DelayError(Exception):
    """A range or a seed list the draw refuses, or a netlist it cannot annotate."""


def check_range(low, high):
    """Refuses a range under the bench's precision, empty, or longer than its waits allow."""
    if not (isinstance(low, (int, float)) and isinstance(high, (int, float))):
        raise DelayError(f"delay range {low!r} to {high!r} ns: not numbers")
    if low < FLOOR_NS:
        raise DelayError(f"delay range {low} to {high} ns: the lower end is under the bench's "
                         f"{FLOOR_NS} ns precision")
    if high <= low:
        raise DelayError(f"delay range {low} to {high} ns: the upper end must lie above the lower")
    if high > LIMIT_NS:
        raise DelayError(f"delay range {low} to {high} ns: over {LIMIT_NS} ns, which the bench's "
                         f"configuration and reset waits and its time-out do not allow")


def read_seeds(path=SEEDS):
    """The fixed list of draw seeds: one non-negative integer a line, # starts a comment."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DelayError(f"no seed list: {err}") from None
    seeds = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split("#")[0].strip()
        if not word:
            continue
        if not re.fullmatch(r"\d+", word):
            raise DelayError(f"{path}:{number}: not a seed: {line.strip()!r}")
        if int(word) in seeds:
            raise DelayError(f"{path}:{number}: seed {word} is listed twice")
        seeds.append(int(word))
    if not seeds:
        raise DelayError(f"{path}: the seed list is empty")
    return seeds


def plain(name):
    """An instance or net name without Verilog's escape, as both netlists spell it."""
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def draw(seed, instance, pin, low=LOW_NS, high=HIGH_NS):
    """One pin's delay in ns, log-uniform over the range and rounded to the bench's 1 ps
    precision. A string seed makes random.Random hash it with SHA-512, so the draw depends on
    neither the interpreter's hash seed nor the order of the netlist."""
    rng = random.Random(f"{seed}/{plain(instance)}/{pin}")
    return round(math.exp(rng.uniform(math.log(low), math.log(high))), 3)


def _cell_pins(cell, kit, name):
    """(inputs, outputs) of one instance's cell; supplies are left out."""
    if cell.startswith(f"{KIT}__"):
        if cell not in kit:
            raise DelayError(f"{plain(name)}: {cell} is not in the kit's CDL")
        return kit[cell]
    try:
        ct, _ = lookup(cell)
    except CatalogError as err:
        raise DelayError(f"{plain(name)}: {err}") from None
    return list(ct.inputs), list(ct.outputs)


def kit_pins(cdl_text):
    """{kit cell: (inputs, outputs)} from the kit's CDL."""
    ins, outs = checks.kit_pins(cdl_text, "I"), checks.kit_pins(cdl_text, "O")
    return {cell: (ins[cell], outs[cell]) for cell in ins}


def _body(text):
    """The netlist without comments, and the span of its one module's body."""
    text = re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", text), flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise DelayError("no module ... endmodule in the netlist")
    return text, m.start(1), m.end(1)


def instances(text, cdl_text):
    """(cell, name, {pin: net}, inputs, outputs) of every cell instance of the netlist."""
    text, start, end = _body(text)
    kit = kit_pins(cdl_text)
    out = []
    for m in INSTANCE.finditer(text, start, end):
        cell, name, conns = m.group(2), m.group(4), m.group(6)
        if cell in ("wire", "input", "output", "inout", "assign", "reg", "supply0", "supply1"):
            continue
        ins, outs = _cell_pins(cell, kit, name)
        pins = {p: n.strip() for p, n in PIN.findall(conns)}
        out.append((cell, plain(name), pins, ins, outs))
    if not out:
        raise DelayError("the netlist has no cell instance")
    return out


def delayed(net):
    """Whether a pin's connection is a net that a delay element can take."""
    return bool(net) and not CONSTANT.match(net)


def fork_nets(instances_, forks):
    """{net: (driver, pin)} of the isochronic forks, each given as (instance pattern, output pin);
    a pattern that matches no driver is refused, so a renamed instance cannot drop its fork."""
    out = {}
    for pattern, port in forks:
        hits = [(name, pins[port]) for _cell, name, pins, _ins, outs in instances_
                if fnmatch.fnmatchcase(name, pattern) and port in outs and pins.get(port)]
        if not hits:
            raise DelayError(f"isochronic fork {pattern}.{port}: no such driver in the netlist")
        for name, net in hits:
            out[plain(net)] = (name, port)
    return out


def annotate(netlist_text, cdl_text, seed, low=LOW_NS, high=HIGH_NS, forks=()):
    """(annotated text, {(instance, pin): ns}): every input pin of every instance reads its net
    through a delay element of its own draw, except that the loads of each isochronic fork in
    `forks` ((instance pattern, output pin) of its drivers) share their driver's draw."""
    check_range(low, high)
    shared = fork_nets(instances(netlist_text, cdl_text), forks)
    text, start, end = _body(netlist_text)
    kit = kit_pins(cdl_text)
    drawn, wires, elements = {}, [], []

    def rewrite(m):
        cell, name, conns = m.group(2), m.group(4), m.group(6)
        if cell in ("wire", "input", "output", "inout", "assign", "reg", "supply0", "supply1"):
            return m.group(0)
        ins, _outs = _cell_pins(cell, kit, name)

        def pin(p):
            port, net = p.group(1), p.group(2).strip()
            if port not in ins or not delayed(net):
                return p.group(0)
            d = draw(seed, *shared.get(plain(net), (name, port)), low, high)
            wire = f"{PREFIX}{len(drawn)}"
            drawn[(plain(name), port)] = d
            wires.append(f"    wire {wire};")
            term = f"{net} " if net.startswith("\\") else net
            elements.append(f"    {MODULE} #(.D({d:.3f})) {wire}_i (.A({term}), .X({wire}));")
            return f".{port}({wire})"

        return m.group(1) + cell + m.group(3) + m.group(4) + m.group(5) + \
            "(" + PIN.sub(pin, conns) + ")" + m.group(7) + ";"

    body = INSTANCE.sub(rewrite, text[start:end])
    if not drawn:
        raise DelayError("no instance input to delay")
    head = (f"// pin delays of seed {seed}, {low} to {high} ns, by avlatch.fabric.delays; "
            f"do not edit\n")
    # the delay wires ahead of the instances, their elements after every net is declared
    out = (head + text[:start] + "\n" + "\n".join(wires) + "\n" + body + "\n"
           + "\n".join(elements) + "\n" + text[end:])
    return out, drawn


def cone(instances_, nets, depth=None):
    """{(instance, pin): cells back} of the input pins behind `nets`, breadth first through the
    instances that drive them; a three-state net has several drivers and each is followed."""
    drivers = {}
    for _cell, name, pins, ins, outs in instances_:
        for port in outs:
            if pins.get(port):
                drivers.setdefault(pins[port], []).append((name, pins, ins))
    found, level, frontier = {}, 1, [plain(n) for n in nets]
    while frontier and (depth is None or level <= depth):
        following = []
        for net in frontier:
            for name, pins, ins in drivers.get(net, []):
                for port in ins:
                    if (name, port) in found or not delayed(pins.get(port, "")):
                        continue
                    found[(name, port)] = level
                    following.append(plain(pins[port]))
        frontier, level = following, level + 1
    return found


def slowest(instances_, drawn, nets, count=8, depth=6):
    """The `count` largest drawn delays on the paths into `nets`, within `depth` cells, as
    (instance.pin, ns, cells back); the largest first, the nearer first where two are equal."""
    back = cone(instances_, nets, depth)
    ranked = sorted(back, key=lambda key: (-drawn.get(key, 0.0), back[key], key))
    return [(f"{i}.{p}", drawn.get((i, p), 0.0), back[(i, p)]) for i, p in ranked[:count]]


def same_draw(text, other_text, cdl_text, seed, forks=()):
    """Pins that the two netlists draw differently: those of one only, and those whose delays
    differ. Cells without inputs (taps, fill) are left out by the draw itself."""
    _, mine = annotate(text, cdl_text, seed, forks=forks)
    _, theirs = annotate(other_text, cdl_text, seed, forks=forks)
    only = sorted(set(mine) ^ set(theirs))
    differ = sorted(k for k in set(mine) & set(theirs) if mine[k] != theirs[k])
    return [f"{i}.{p}" for i, p in only], [f"{i}.{p}" for i, p in differ]


def kit_cdl():
    try:
        return _kit_cdl()
    except BlockError as err:
        raise DelayError(str(err)) from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch delays", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--low", type=float, default=LOW_NS, help="ns")
    ap.add_argument("--high", type=float, default=HIGH_NS, help="ns")
    ap.add_argument("--out", help="the annotated netlist")
    ap.add_argument("--same-as", metavar="NETLIST",
                    help="fail unless this netlist draws every pin as NETLIST does")
    ap.add_argument("--forks", choices=("array", "pipeline", "none"), default="array",
                    help="the block whose isochronic forks share a delay")
    args = ap.parse_args(argv)
    from . import array, pipeline
    forks = {"array": array.ISOCHRONIC, "pipeline": pipeline.ISOCHRONIC, "none": ()}[args.forks]
    try:
        cdl = kit_cdl()
        text = Path(args.netlist).read_text()
        annotated, drawn = annotate(text, cdl, args.seed, args.low, args.high, forks)
        if args.same_as:
            only, differ = same_draw(text, Path(args.same_as).read_text(), cdl, args.seed, forks)
            if only or differ:
                raise DelayError(f"{args.netlist} and {args.same_as} draw apart: "
                                 f"{len(only)} pins in one only ({' '.join(only[:6])}), "
                                 f"{len(differ)} with other delays ({' '.join(differ[:6])})")
    except (OSError, DelayError) as err:
        print(f"avlatch delays: error: {err}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(annotated)
        print(f"avlatch delays: wrote {args.out}")
    print(f"avlatch delays: {args.netlist}: {len(drawn)} pins, seed {args.seed}, "
          f"{args.low} to {args.high} ns" + (f", drawn as {args.same_as}" if args.same_as else ""))
    return 0
