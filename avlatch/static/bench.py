"""Static bench of a cell: one ngspice run applies every ordered pair (from, to) of legal input
vectors, and in each settled state we read the current drawn from VPWR and every driven output.
A pull-up that fights a pull-down can leave the output at a valid level while the cell draws
tens of uA, so the current is read as well as the levels."""
import sys
from pathlib import Path

from .. import function
from ..catalog import SUPPLIES, CatalogError, lookup
from ..characterize import runner
from ..invalid import bench as invalid

# fight limits
CURRENT_A = 1e-6      # largest settled draw from VPWR
BAND = 0.10           # of vdd, for a driven output and for the inputs read back

# step timing
# SETTLE_NS is the wait after each input edge before the read window opens. The slowest settling
# in the library is av_sbtbuf_2's Z at ss (three stages into 10 fF): its VPWR current falls
# under 1 uA within 0.87 ns of the input edge (tests/test_static.py, which holds it under a
# quarter of the window), so 5 ns leaves more than five times that. The load is 5 fF per unit
# of drive, which keeps the output's time constant that of drive 1.
SETTLE_NS = 5.0
READ_NS = 1.0         # min and max of the current and outputs over this window
SLEW_NS = 0.05        # 20-80%
LOAD_PF_PER_DRIVE = 0.005

# simulator
# gmin 1e-15 S keeps the solver's own conductances from adding current (1e-12 S at each node
# adds pA); abstol 1e-12 A solves the supply current to well under the 1 uA limit.
OPTIONS = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-12"
MAX_STEP_NS = 0.25    # four points or more in each read window


class BenchError(Exception):
    """An unknown cell, a missing or unusable netlist or header, a failed or short ngspice run,
    or an input read back off its rails or outside the legal set."""


def functions(ct):
    """{output: StateFunction} of the cell, and for each three-state output the expression that
    tells when it is off."""
    fns = function.of_outputs(ct)
    off = {out: function.Expr(ct.three_state[out][1], ct.inputs)
           for out in ct.outputs if out in ct.three_state}
    return fns, off


def legal_vectors(ct):
    """Every legal input vector as a tuple of bits in the order of the cell's inputs."""
    fn = function.of_output(ct, ct.outputs[0])
    return [tuple(vec[p] for p in ct.inputs) for vec in fn.vectors()]


def pairs(vectors):
    """Every ordered pair (from, to) of distinct vectors."""
    return [(a, b) for a in vectors for b in vectors if a != b]


def start_vector(ct):
    """The first legal vector that forces every output, so that the run starts in one state."""
    fns, off = functions(ct)
    for vec in legal_vectors(ct):
        named = dict(zip(ct.inputs, vec))
        if all(not fn.holds(named) for fn in fns.values()) and not any(e(named) for e in off.values()):
            return vec
    raise BenchError(f"{ct.name}: no legal vector forces every output")


def tour(vectors, start):
    """Vectors from `start` whose consecutive pairs are every ordered pair once. Each vector has
    as many pairs in as out, so the complete graph has an Euler circuit (Hierholzer's method)."""
    if start not in vectors:
        raise BenchError(f"start vector {start} is not among the legal vectors")
    left = {v: [w for w in vectors if w != v] for v in vectors}
    stack, circuit = [start], []
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def _bits(vec):
    return "".join(map(str, vec))


def _net(port):
    if port in ("VGND", "VNB"):
        return "0"
    if port == "VPB":
        return "vpb"
    if port == "VPWR":
        return "vpwr"
    return port.lower()


def deck(ct, cell, ports, drive, sequence, vdd, header, netlist):
    """The deck over `sequence`, one step per vector, and the names of its measures."""
    step_ns = SETTLE_NS + READ_NS
    ramp = SLEW_NS / 0.6
    load = LOAD_PF_PER_DRIVE * drive
    lines = [f"* static_{cell}: supply current and output levels of {cell} after each of "
             f"{len(sequence) - 1} input changes (written by avlatch.static.bench)",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".option {OPTIONS}", "",
             "* VPWR alone on the measured source; the n-well on its own",
             f"vpwr vpwr 0 {vdd}", f"vpb vpb 0 {vdd}", ""]

    # inputs
    lines.append(f"* inputs: {len(sequence)} steps of {step_ns:g} ns, a {SLEW_NS * 1000:g} ps ramp "
                 f"at each step's start")
    for i, port in enumerate(ct.inputs):
        pwl = runner.step_pwl([vec[i] * vdd for vec in sequence], step_ns, ramp)
        lines.append(f"v{port.lower()} {port.lower()} 0 {pwl}")
    lines.append(f"x1 {' '.join(_net(p) for p in ports)} {cell}")
    lines += [f"c{out.lower()} {out.lower()} 0 {load:g}p" for out in ct.outputs]
    lines.append("")

    # read window of each step
    names = []
    for step in range(len(sequence)):
        t0 = step * step_ns + SETTLE_NS
        t1 = (step + 1) * step_ns
        window = f"from={t0:.6g}n to={t1:.6g}n"
        lines += [f".meas tran ilo_{step} min i(vpwr) {window}",
                  f".meas tran ihi_{step} max i(vpwr) {window}"]
        names += [f"ilo_{step}", f"ihi_{step}"]
        for out in ct.outputs:
            o = out.lower()
            lines += [f".meas tran lo_{o}_{step} min v({o}) {window}",
                      f".meas tran hi_{o}_{step} max v({o}) {window}"]
            names += [f"lo_{o}_{step}", f"hi_{o}_{step}"]
        for port in ct.inputs:
            name = f"in_{port.lower()}_{step}"
            lines.append(f".meas tran {name} find v({port.lower()}) at={t0:.6g}n")
            names.append(name)
    end = len(sequence) * step_ns
    lines += ["", f".tran 0.1n {end:.6g}n 0 {MAX_STEP_NS}n", ".end", ""]
    return "\n".join(lines), names


def read_back(ct, values, steps, vdd):
    """The input vectors that the run applied, each input read as its step's read window opens."""
    band = BAND * vdd
    legal = set(legal_vectors(ct))
    out = []
    for step in range(steps):
        vec = []
        for port in ct.inputs:
            v = values[f"in_{port.lower()}_{step}"]
            if not (abs(v) <= band or abs(v - vdd) <= band):
                raise BenchError(f"input {port} is {v:.3g} V in step {step}, off both rails")
            vec.append(int(v > vdd / 2))
        vec = tuple(vec)
        if vec not in legal:
            raise BenchError(f"step {step} applies {_bits(vec)}, which the legal set excludes")
        out.append(vec)
    return out


def judge(ct, values, steps, vdd):
    """(figures, rows, missed pairs) from the measures of a run of `steps` steps. A settled state
    is a fight when the VPWR current exceeds CURRENT_A either way or a driven output lies more
    than BAND of vdd from the rail its function gives."""
    fns, off = functions(ct)
    applied = read_back(ct, values, steps, vdd)
    first = dict(zip(ct.inputs, applied[0]))
    if any(fn.holds(first) for fn in fns.values()) or any(e(first) for e in off.values()):
        raise BenchError(f"the run starts at {_bits(applied[0])}, which does not force every output")
    done = {(a, b) for a, b in zip(applied, applied[1:]) if a != b}
    missed = [pair for pair in pairs(legal_vectors(ct)) if pair not in done]

    band = BAND * vdd
    q = {out: 0 for out in ct.outputs}
    rows, fights, largest = [], 0, None
    for step, vec in enumerate(applied):
        named = dict(zip(ct.inputs, vec))
        q = {out: fns[out].next_q(named, q[out]) for out in ct.outputs}
        draw = max(abs(values[f"ilo_{step}"]), abs(values[f"ihi_{step}"]))
        why = []
        if draw > CURRENT_A:
            why.append(f"{draw * 1e6:.3g} uA")
        levels = []
        for out in ct.outputs:
            lo, hi = values[f"lo_{out.lower()}_{step}"], values[f"hi_{out.lower()}_{step}"]
            if out in off and off[out](named):
                levels.append(f"{out}=off")
                continue
            rail = q[out] * vdd
            levels.append(f"{out}={q[out]}")
            worst = max(abs(lo - rail), abs(hi - rail))
            if worst > band:
                why.append(f"{out} {worst:.3g} V off its rail")
        if why:
            fights += 1
            if largest is None or draw > largest[0]:
                largest = (draw, step)
        before = _bits(applied[step - 1]) if step else "start"
        rows.append((step, before, _bits(vec), " ".join(levels), draw,
                     "; ".join(why) if why else "pass"))
    figures = {"fights": fights, "pairs_missed": len(missed)}
    return figures, rows, missed, largest


def run(cell, netlist, header, folder, vdd, sequence=None):
    """Write and run the bench in `folder`; return (figures, rows, missed pairs, largest fight
    as (current, step) or None)."""
    try:
        ct, drive = lookup(cell)
    except CatalogError as err:
        raise BenchError(str(err)) from None
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not Path(path).is_file():
            raise BenchError(f"no {what} {path}")
    try:
        ports = invalid.subckt_ports(netlist, cell, ct.inputs + SUPPLIES + ct.outputs)
    except invalid.BenchError as err:
        raise BenchError(str(err)) from None
    if sequence is None:
        sequence = tour(legal_vectors(ct), start_vector(ct))
    text, names = deck(ct, cell, ports, drive, sequence, vdd, header, netlist)

    # ngspice run
    try:
        deck_path, log_path, log = runner.run_bench(text, f"static_{cell}", folder)
    except runner.RunError as err:
        raise BenchError(str(err)) from None

    # figures
    try:
        values = runner.read_values(log, names, deck_path, log_path)
        figures, rows, missed, largest = judge(ct, values, len(sequence), vdd)
    except (BenchError, runner.RunError) as err:
        raise BenchError(f"{err} (deck {deck_path}, log {log_path})") from None
    with open(Path(folder) / f"static_{cell}.tsv", "w") as f:
        f.write("# written by avlatch.static.bench: step, from, to, outputs, largest VPWR "
                "current in the read window (A), verdict\n")
        for row in rows:
            f.write("\t".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in row) + "\n")
        for a, b in missed:
            f.write(f"missed\t{_bits(a)}\t{_bits(b)}\n")
    return figures, rows, missed, largest


def main(argv=None):
    """`avlatch static CELL --netlist N --header H --dir D`: the static bench of one cell, as a
    signoff [[bench]] command ($SIGNOFF_NETLIST, $SIGNOFF_HEADER, $SIGNOFF_DIR, $SIGNOFF_VDD)."""
    options = runner.bench_options("avlatch static", main.__doc__, argv)
    if options is None:
        return 1
    try:
        figures, rows, _missed, largest = run(*options)
    except (BenchError, function.FunctionError) as err:
        print(f"avlatch static: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if largest is not None:
        draw, step = largest
        print(f"largest_fight_ua = {draw * 1e6:.6g}")
        print(f"# largest fight at step {step}: {rows[step][1]} -> {rows[step][2]}, "
              f"{rows[step][5]}")
    return 0
