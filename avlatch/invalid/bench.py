"""INVALID bench of the dual-rail mux: one ngspice run walks every legal input change, and we count
the intervals in which both output rails are above vdd/2."""
import re
import sys
from pathlib import Path

from ..catalog import SUPPLIES
from ..characterize import runner
from ..hold import graph

CELLS = ("av_drmux2_1", "av_drmux2_2")
INPUTS = ("A0_T", "A0_F", "A1_T", "A1_F", "S")
OUTPUTS = ("X_T", "X_F")

# pair values as (T, F), states as (S, A0, A1)
NULL, DATA0, DATA1 = "NULL", "DATA0", "DATA1"
RAILS = {NULL: (0, 0), DATA0: (0, 1), DATA1: (1, 0)}
MOVES = ((NULL, DATA0), (DATA0, NULL), (NULL, DATA1), (DATA1, NULL))
START = (0, NULL, NULL)

# walk timing
# A schematic mux with 0.42 um AOI22 devices settles within 0.4 ns of an input change at ss with
# 5 fF. The 5 ns step leaves room for the extracted cell's wiring.
STEP_NS = 5.0
SLEW_NS = 0.05       # 20-80%
LOAD_PF = 0.005      # on each output
BAND = 0.10          # of vdd, for the inputs read back

# simulator
OPTIONS = "method=gear reltol=1e-4"
MAX_STEP_NS = 0.02   # so that MAX sees a 50 ps overlap


class BenchError(Exception):
    """An unknown cell, a netlist or header the bench cannot use, a failed ngspice run, or a
    stimulus that is not what the bench applies."""


def _state(s, pair, value, other):
    pairs = [other, other]
    pairs[pair] = value
    return (s, *pairs)


def cases():
    """Every legal input change as (before, after), 25 for each S: each pair's four moves with
    the other pair at each of its three values (the selected pair first), then S with both pairs
    NULL."""
    out = []
    for s in (0, 1):
        for pair in (s, 1 - s):
            for other in RAILS:
                out += [(_state(s, pair, a, other), _state(s, pair, b, other)) for a, b in MOVES]
        out.append(((s, NULL, NULL), (1 - s, NULL, NULL)))
    return out


def _preference(case):
    (s, *before), (s_after, *after) = case
    if s != s_after:
        return (2,)
    pair = 0 if before[0] != after[0] else 1
    if before[pair] == NULL:
        return (0, pair != s, after[pair])
    return (1, pair == s)


def walk(cover=None, allowed=None):
    """Input states from START that apply every case of `cover` (default: all) and move only along
    `allowed` cases (default: all)."""
    every = cases()
    allowed = set(every if allowed is None else allowed)
    # Moves away from NULL are taken first (the selected pair's before the other's, DATA0 before
    # DATA1), then returns to NULL (the other pair's first), then S. From START this order applies
    # each case once, in 50 steps.
    out_of = {}
    for case in sorted(every, key=_preference):
        if case in allowed:
            out_of.setdefault(case[0], []).append(case)
    todo = set(every if cover is None else cover)
    states = [START]
    while todo:
        path = graph.nearest(states[-1], out_of, todo)
        if path is None:
            raise graph.WalkError(f"{len(todo)} cases cannot be reached from {states[-1]}")
        here = path[-1][1] if path else states[-1]
        for case in path + [next(c for c in out_of[here] if c in todo)]:
            todo.discard(case)
            states.append(case[1])
    return states


def applied(states):
    """The cases that a sequence of input states applies; a change outside the legal set raises."""
    legal = set(cases())
    out = []
    for step, (before, after) in enumerate(zip(states, states[1:]), 1):
        if before == after:
            continue
        if (before, after) not in legal:
            raise BenchError(f"step {step} goes from {before} to {after}, which is no legal change")
        out.append((before, after))
    return out


def bits(state):
    """Input levels (0 or 1) of a state, in the order of INPUTS."""
    s, a0, a1 = state
    return (*RAILS[a0], *RAILS[a1], s)


def subckt_ports(netlist, cell, wanted=INPUTS + SUPPLIES + OUTPUTS):
    """The ports of `cell` in the order of its .subckt line; every port in `wanted` must be
    there, and no other."""
    text = re.sub(r"\n[ \t]*\+", " ", Path(netlist).read_text(errors="replace"))
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(words[2:])
    if not found:
        raise BenchError(f"{netlist} has no subckt {cell}")
    if len(found) > 1:
        raise BenchError(f"{netlist} defines {cell} {len(found)} times")
    ports = []
    for word in found[0]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.upper())
    missing = [p for p in wanted if p not in ports]
    unknown = [p for p in ports if p not in wanted]
    if missing or unknown or len(set(ports)) != len(ports):
        raise BenchError(f"{cell} in {netlist} has ports {' '.join(ports)}, not once each of "
                         f"{' '.join(wanted)}")
    return ports


def _net(port):
    if port in ("VGND", "VNB"):
        return "0"
    if port in ("VPB", "VPWR"):
        return "vdd"
    return port.lower()


def deck(cell, ports, states, vdd, header, netlist):
    """The deck over `states`, one step each, and the names of its measures."""
    ramp = SLEW_NS / 0.6
    lines = [f"* invalid_{cell}: both output rails of {cell} over {len(states) - 1} legal input "
             f"changes (written by avlatch.invalid.bench)",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".option {OPTIONS}", f"vdd vdd 0 {vdd}", ""]

    # inputs
    for i, port in enumerate(INPUTS):
        pwl = runner.step_pwl([bits(state)[i] * vdd for state in states], STEP_NS, ramp)
        lines.append(f"v{port.lower()} {port.lower()} 0 {pwl}")
    lines += [f"x1 {' '.join(_net(p) for p in ports)} {cell}",
              f"cxt x_t 0 {LOAD_PF}p", f"cxf x_f 0 {LOAD_PF}p"]

    # lower of the two output rails
    # ngspice allows at most 99 par() expressions in a deck, so a B source forms the lower rail
    # once and every measure reads its node. It senses the outputs without loading them.
    lines += ["blower lower 0 v=min(v(x_t),v(x_f))", ""]

    # measures per step
    names = []
    for step in range(len(states)):
        t0 = step * STEP_NS
        lines.append(f".meas tran peak_{step} max v(lower) from={t0:.6g}n "
                     f"to={t0 + STEP_NS:.6g}n")
        names.append(f"peak_{step}")
        if step:
            lines.append(f".meas tran edge_{step} find v(lower) at={t0:.6g}n")
            names.append(f"edge_{step}")
        for port in INPUTS:
            name = f"in_{port.lower()}_{step}"
            lines.append(f".meas tran {name} find v({port.lower()}) at={t0 + STEP_NS / 2:.6g}n")
            names.append(name)
    end = len(states) * STEP_NS
    lines += ["", f".tran 0.01n {end + 1:.6g}n 0 {MAX_STEP_NS}n", ".end", ""]
    return "\n".join(lines), names


def read_back(values, steps, vdd):
    """The input states that the run applied, each input read in the middle of each step."""
    band = BAND * vdd
    pair_of = {rails: value for value, rails in RAILS.items()}
    states = []
    for step in range(steps):
        level = {}
        for port in INPUTS:
            v = values[f"in_{port.lower()}_{step}"]
            if not (abs(v) <= band or abs(v - vdd) <= band):
                raise BenchError(f"input {port} is {v:.3g} V in the middle of step {step}, "
                                 f"off both rails")
            level[port] = int(v > vdd / 2)
        state = [level["S"]]
        for pair in ("A0", "A1"):
            rails = (level[f"{pair}_T"], level[f"{pair}_F"])
            if rails not in pair_of:
                raise BenchError(f"{pair} has both rails high in step {step}")
            state.append(pair_of[rails])
        states.append(tuple(state))
    return states


def judge(steps, values, vdd):
    """(figures, missed cases, rows) from the measures of a run of `steps` steps."""
    states = read_back(values, steps, vdd)
    done = set(applied(states))
    missed = [case for case in cases() if case not in done]

    # A step whose lower rail peaks above vdd/2 holds an overlap. One that is still above vdd/2 at
    # the next step's start continues there, so it is counted once.
    half = vdd / 2
    high = [values[f"peak_{step}"] > half for step in range(steps)]
    joined = sum(1 for step in range(1, steps)
                 if high[step - 1] and high[step] and values[f"edge_{step}"] > half)
    rows = [(step, *states[step], values[f"peak_{step}"], values.get(f"edge_{step}", ""))
            for step in range(steps)]
    return {"both_high": sum(high) - joined, "cases_missed": len(missed)}, missed, rows


def run(cell, netlist, header, folder, vdd, states=None):
    """Write and run the bench in `folder`; return (figures, missed cases)."""
    if cell not in CELLS:
        raise BenchError(f"unknown cell {cell} (the bench serves {', '.join(CELLS)})")
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not Path(path).is_file():
            raise BenchError(f"no {what} {path}")
    ports = subckt_ports(netlist, cell)
    states = walk() if states is None else states
    text, names = deck(cell, ports, states, vdd, header, netlist)

    # ngspice run
    try:
        deck_path, log_path, log = runner.run_bench(text, f"invalid_{cell}", folder)
    except runner.RunError as err:
        raise BenchError(str(err)) from None

    # figures
    values = runner.read_values(log, names, deck_path, log_path)
    try:
        figures, missed, rows = judge(len(states), values, vdd)
    except BenchError as err:
        raise BenchError(f"{err} (deck {deck_path}, log {log_path})") from None
    with open(Path(folder) / f"invalid_{cell}.tsv", "w") as f:
        f.write("# written by avlatch.invalid.bench: step S A0 A1, peak and edge of the lower "
                "output rail (V)\n")
        for row in rows:
            f.write("\t".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in row) + "\n")
        for case in missed:
            f.write(f"missed\t{case}\n")
    return figures, missed


def main(argv=None):
    """`avlatch invalid CELL --netlist N --header H --dir D`: the INVALID bench of a dual-rail
    mux, as a signoff [[bench]] command ($SIGNOFF_NETLIST, $SIGNOFF_HEADER, $SIGNOFF_DIR,
    $SIGNOFF_VDD)."""
    options = runner.bench_options("avlatch invalid", main.__doc__, argv)
    if options is None:
        return 1
    try:
        figures, _missed = run(*options)
    except (BenchError, runner.RunError, graph.WalkError) as err:
        print(f"avlatch invalid: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
