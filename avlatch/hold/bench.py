"""Hold bench of a state-holding cell: walk and coverage in one ngspice run, active hold in
a second."""
import sys
from pathlib import Path

from .. import function
from ..catalog import lookup
from ..characterize import runner
from . import graph

# walk timing
STEP_NS = 10.0       # hold window: ten settle windows, so a fight or a leak shows as a move past BAND
SETTLE_NS = 3.0      # av_c2_1's slowest delay here is 0.8 ns (ss, 5 fF, 50 ps)
PROBE_NS = 0.25      # about the output's 50% point at tt
SLEW_NS = 0.05       # 20-80%
LOAD_PF = 0.005      # about two hd inputs

# pass band and active hold
BAND = 0.10          # of vdd
OFFSET_V = 0.5
RETURN_NS = 2.0

# simulator
OPTIONS = "method=gear reltol=1e-4"
MAX_STEP_NS = 0.02   # so that MIN and MAX see a 50 ps glitch


class BenchError(Exception):
    """ngspice failed, or its output lacks or garbles a line the bench reads."""


def ramp_ns():
    return SLEW_NS / 0.6


def held_states(fn):
    """States whose input vector holds the output: (inputs dict, q)."""
    return [(v, q) for v, q in fn.states() if fn.holds(v)]


def node_rail(ct, node, inverts, q):
    """The rail (0 or 1) of hold node `node` when the output is q."""
    if inverts is None:
        raise BenchError(f"{ct.name}: the catalog does not say whether {node} inverts")
    return 1 - q if inverts else q


def hold_copies(ct, fn):
    """The active-hold copies, in deck order: (inputs dict, q, node, rail) for each held state
    and, within it, each hold node of the catalog; copy j is measured as act_j."""
    nodes = ct.hold_nodes
    if not nodes:
        raise BenchError(f"{ct.name}: the catalog names no hold node to start off its rail")
    return [(vec, q, node, node_rail(ct, node, inverts, q))
            for vec, q in held_states(fn) for node, inverts in nodes]


def _nets(ct, tag, vdd_net):
    nets = []
    for p in ct.ports:
        if p in ct.inputs or p in ct.outputs:
            nets.append(f"{p.lower()}_{tag}")
        elif p in ("VGND", "VNB"):
            nets.append("0")
        else:
            nets.append(vdd_net)
    return nets


def _head(cell, what, vdd, header, netlist):
    return [f"* hold_{cell}: {what} of {cell} (written by avlatch.hold.bench)",
            f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".option {OPTIONS}", f"vdd vdd 0 {vdd}", ""]


def deck(cell, vectors, vdd, header, netlist):
    """The walk deck: one copy of the cell over `vectors` (tuples of input bits). Returns
    (text, measure names)."""
    ct, _ = lookup(cell)
    fn = function.of_cell(ct)
    out = ct.outputs[0].lower()
    lines = _head(cell, "walk and coverage", vdd, header, netlist)
    lines[1:1] = [f"* hold window {STEP_NS} ns (the whole step after a change that leaves the "
                  f"inputs disagreeing: ten settle windows, for a fight or a leak to show)",
                  f"* settle window {SETTLE_NS} ns (after the inputs agree: about 4 times the "
                  f"slowest delay at this load, 0.8 ns at ss); band {BAND:.0%} of vdd"]
    names = []
    meas = []
    t_end = len(vectors) * STEP_NS
    # walk copy: input p follows the walk, each change a straight ramp at the step's start
    lines.append(f"* walk: {len(vectors)} steps of {STEP_NS} ns, one change of one or more "
                 f"inputs each")
    for i, p in enumerate(ct.inputs):
        pwl = runner.step_pwl([vec[i] * vdd for vec in vectors], STEP_NS, ramp_ns())
        lines.append(f"v{p.lower()}_w {p.lower()}_w 0 {pwl}")
    lines.append(f"xw {' '.join(_nets(ct, 'w', 'vdd'))} {cell}")
    lines.append(f"cw {out}_w 0 {LOAD_PF}p")
    for k in range(len(vectors)):
        t0 = k * STEP_NS
        vec = dict(zip(ct.inputs, vectors[k]))
        start = t0 + (SETTLE_NS if (k == 0 or not fn.holds(vec)) else 0.0)
        meas += [f".meas tran lo_{k} min v({out}_w) from={start:.6g}n to={t0 + STEP_NS:.6g}n",
                 f".meas tran hi_{k} max v({out}_w) from={start:.6g}n to={t0 + STEP_NS:.6g}n",
                 f".meas tran mid_{k} find v({out}_w) at={t0 + PROBE_NS:.6g}n"]
        names += [f"lo_{k}", f"hi_{k}", f"mid_{k}"]
        for p in ct.inputs:
            meas.append(f".meas tran in_{p.lower()}_{k} find v({p.lower()}_w) "
                        f"at={t0 + STEP_NS / 2:.6g}n")
            names.append(f"in_{p.lower()}_{k}")
    lines += ["", *meas, "",
              f".tran 0.01n {t_end + 1:.6g}n 0 {MAX_STEP_NS}n", ".end", ""]
    return "\n".join(lines), names


def active_deck(cell, vdd, header, netlist):
    """The active-hold deck: one copy per held state and hold node, DC inputs, the node started
    off its rail. A deck of its own, because its copies need only RETURN_NS, and in the walk's
    deck they made av_cd2_1's run about 17 times slower. Returns (text, measure names)."""
    ct, _ = lookup(cell)
    fn = function.of_cell(ct)
    out = ct.outputs[0].lower()
    lines = _head(cell, "active hold", vdd, header, netlist)
    names, meas = [], []
    for i, (vec, q, node, rail_bit) in enumerate(hold_copies(ct, fn)):
        tag = f"h{i}"
        rail = rail_bit * vdd
        start = rail + OFFSET_V if rail == 0 else rail - OFFSET_V
        lines.append(f"* active hold {tag}: inputs {vec}, output {q}, {node} starts at "
                     f"{start:.3g} V, {OFFSET_V} V off its rail {rail:.3g} V")
        for p in ct.inputs:
            lines.append(f"v{p.lower()}_{tag} {p.lower()}_{tag} 0 {vec[p] * vdd}")
        lines.append(f"x{tag} {' '.join(_nets(ct, tag, 'vdd'))} {cell}")
        lines.append(f"c{tag} {out}_{tag} 0 {LOAD_PF}p")
        # a hold node that is a pin is the copy's own net
        probe = f"{node.lower()}_{tag}" if node in ct.outputs else f"x{tag}.{node}"
        lines.append(f".ic v({probe})={start:.6g}")
        meas.append(f".meas tran act_{i} find v({probe}) at={RETURN_NS:.6g}n")
        names.append(f"act_{i}")
    lines += ["", *meas, "", f".tran 0.01n {RETURN_NS + 1:.6g}n 0 {MAX_STEP_NS}n", ".end", ""]
    return "\n".join(lines), names


def read_values(text, names):
    """{name: float} of every expected measure, read as the characteriser reads its logs: an
    error line, or a measure missing, doubled or garbled, raises BenchError."""
    try:
        return runner.read_values(text, names, "the bench deck", "its log")
    except runner.RunError as err:
        raise BenchError(str(err)) from None


def judge(cell, vectors, values, vdd):
    """(figures, rows): the three figures, and one detail row per walk step and held state."""
    ct, _ = lookup(cell)
    fn = function.of_cell(ct)
    band = BAND * vdd
    rows = []
    # what was simulated: each input read back at the middle of each step
    simulated = []
    for k in range(len(vectors)):
        vec = []
        for p in ct.inputs:
            v = values[f"in_{p.lower()}_{k}"]
            if not (abs(v) <= band or abs(v - vdd) <= band):
                raise BenchError(f"input {p} is {v:.3g} V in the middle of step {k}, off both rails")
            vec.append(1 if v > vdd / 2 else 0)
        simulated.append(tuple(vec))
    walked = graph.walked(fn, simulated)
    missed = set(graph.edges(fn)) - set(walked)
    # violations, step by step, against the state the function gives for what was simulated
    violations = 0
    q = None
    for k, vec in enumerate(simulated):
        d = dict(zip(ct.inputs, vec))
        holds = k > 0 and fn.holds(d)
        q = fn.next_q(d, 0 if q is None else q)
        rail = q * vdd
        worst = max(abs(values[f"lo_{k}"] - rail), abs(values[f"hi_{k}"] - rail))
        ok = worst <= band
        violations += not ok
        rows.append(("walk", k, "".join(map(str, vec)), q, "hold" if holds else "settle",
                     values[f"lo_{k}"], values[f"hi_{k}"], values[f"mid_{k}"],
                     "pass" if ok else "violation"))
    fails = 0
    for i, (vec, q, node, rail_bit) in enumerate(hold_copies(ct, fn)):
        rail = rail_bit * vdd
        v = values[f"act_{i}"]
        ok = abs(v - rail) <= band
        fails += not ok
        rows.append(("active", i, "".join(str(vec[p]) for p in ct.inputs), q,
                     f"{node} at {RETURN_NS} ns", v, rail, "", "pass" if ok else "fail"))
    figures = {"violations": violations, "edges_missed": len(missed), "active_fails": fails}
    return figures, rows, sorted(missed)


def run(cell, netlist, header, folder, vdd, vectors=None):
    """Write and run the bench in `folder`; return (figures, rows, missed edges)."""
    ct, _ = lookup(cell)
    fn = function.of_cell(ct)
    hold_copies(ct, fn)           # fails early on a cell without hold nodes
    vectors = graph.walk(fn) if vectors is None else vectors
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not Path(path).is_file():
            raise BenchError(f"no {what} {path}")
    values = {}
    for name, (text, names) in ((f"hold_{cell}", deck(cell, vectors, vdd, header, netlist)),
                                (f"hold_{cell}_active", active_deck(cell, vdd, header, netlist))):
        try:
            deck_path, log_path, log = runner.run_bench(text, name, folder)
        except runner.RunError as err:
            raise BenchError(str(err)) from None
        try:
            values.update(read_values(log, names))
        except BenchError as err:
            raise BenchError(f"{err} (deck {deck_path}, log {log_path})") from None
    try:
        figures, rows, missed = judge(cell, vectors, values, vdd)
    except (BenchError, graph.WalkError) as err:
        raise BenchError(f"{err} (decks hold_{cell}.sp and hold_{cell}_active.sp in "
                         f"{folder})") from None
    with open(folder / f"hold_{cell}.tsv", "w") as f:
        f.write("# written by avlatch.hold.bench: kind step/state vector q window lo/value "
                "hi/rail mid result\n")
        for r in rows:
            f.write("\t".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in r) + "\n")
        for e in missed:
            f.write(f"missed\t{e}\n")
    return figures, rows, missed


def main(argv=None):
    """`avlatch hold CELL --netlist N --header H --dir D`: the hold bench of one cell, as a
    signoff [[bench]] command ($SIGNOFF_NETLIST, $SIGNOFF_HEADER, $SIGNOFF_DIR, $SIGNOFF_VDD)."""
    options = runner.bench_options("avlatch hold", main.__doc__, argv)
    if options is None:
        return 1
    try:
        figures, _rows, _missed = run(*options)
    except (BenchError, graph.WalkError, KeyError) as err:
        print(f"avlatch hold: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
