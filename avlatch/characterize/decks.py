"""ngspice decks of the characteriser. A deck covers one table: a copy of the cell per grid point
or state. The copies of a transient deck run one after another, each with a time step of its
own: a run writes one copy's netlist, and a control loop alters its PWL sources and load for
each copy, runs the transient and measures it. In one matrix, as before, every copy took the
steps of the fastest, and av_cd2_1's A_F fall table at tt took 27.3 s; one process per copy took
12.5 s, and the loop 7.1 s (runs of 2026-12-21). Operating-point decks run whole.

Stimulus: every copy starts from an input vector that forces its output (solved at t = 0), then
walks one input change per PRE_STEP_NS to the state the measured edge starts from (its path in
the state graph, avlatch.function), then the measured input moves at T_edge with a straight ramp
whose 20-80% time is the table's slew (the kit's `ramp` driver: 0 to 100% in slew / 0.6).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .corners import MODELS, pdk_root

PRE_STEP_NS = 5.0      # time per preamble vector: the output settles at ss with 0.33 pF (the kit's ss axis)
PRE_SLEW_NS = 0.05     # 20-80% slew of preamble edges, ns
# After the slowest ramp ends. A copy whose output has not settled by then fails its figures
# (figures.edge_figures reads the output at the window's end).
SETTLE_NS = 20.0
QUIET_NS = 1.0         # window before the edge whose mean supply current is the leakage subtracted
TRAN_STEP_NS = 0.02    # .tran print step; the time step is set by the error control (trtol)
TRAN_MAX_NS = 0.5      # largest time step, ns
# Simulator options: gear with reltol 1e-4 gave delays within 0.5 ps of a run with a 1 ps step
# (26 to 1458 ps, av_c2_1 at tt; run of 2026-12-20 in reports/budget.md). trtol is 0.15, because
# at 1 the fastest edges came out slow: av_cd2_1's X rise at ss into 0.5 fF was 46.8 ps against
# 45.1 ps at trtol 0.15 and 44.8 ps in signoff's own run (runs of 2026-12-21). The control loop
# sets them again with `option`: with the deck's .option line alone, its transients took steps
# of 146 ps over a 69 ps edge.
TRAN_OPTIONS = "klu method=gear reltol=1e-4 trtol=0.15"
# Leakage: gmin 1e-15 S so that the solver's conductances add no current (ngspice's 1e-12 S adds
# pW, as much as the cell leaks), abstol 1e-16 A so that pA currents are solved to a few digits
OP_OPTIONS = "klu gmin=1e-15 abstol=1e-16 itl1=500"


def model_lines(process):
    """The .param and .include lines of the kit's combined/sky130.lib.spice section for the
    process, keeping its continuous models (every device of a cell) and leaving out the legacy
    discrete ones (RF devices, vpp capacitors, SONOS, SRAM cells), which no cell here uses and
    which take about 5.4 s of the 6.5 s load. tests/test_char_decks.py compares a delay with a run
    that loads the whole section."""
    lib = pdk_root() / MODELS
    text = lib.read_text()
    m = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text,
                  re.M | re.S)
    if not m:
        raise ValueError(f"{lib} has no section {process}")
    out = []
    for line in m.group(1).splitlines():
        line = line.strip()
        if line.startswith(".param"):
            out.append(line)
        elif line.startswith(".include"):
            rel = line.split(None, 1)[1].strip().strip('"')
            if rel.startswith("continuous/"):
                out.append(f".include {lib.parent / rel}")
    if not any("models_fet" in line for line in out):
        raise ValueError(f"{lib} section {process} includes no continuous fet models")
    return out


@dataclass
class Copy:
    """One copy of the cell in a deck: its preamble path, the measured input and its edge, the
    slew and load of its grid point, and what it measures."""
    tag: str                  # suffix of its nets and measures
    path: list                # input vectors (dicts) from a forcing vector to the start state
    q_before: int             # output value the path leaves
    pin: str                  # the input that moves at T_edge
    in_edge: str              # 'rise' or 'fall'
    q_after: int              # output value the function gives after the edge
    slew_ns: float
    load_pf: float
    extra: dict = field(default_factory=dict)   # grid indices, state words: carried to results


@dataclass
class Part:
    """One ngspice run of a deck: its text and the names that must appear in its log, each
    with a number. tag is the copy's, or empty where the deck runs whole."""
    tag: str
    text: str
    measures: list


@dataclass
class Deck:
    name: str
    parts: list
    copies: list
    t_edge_ns: float = 0.0
    t_stop_ns: float = 0.0
    kind: str = "tran"

    @property
    def measures(self):
        return [n for part in self.parts for n in part.measures]

    @property
    def text(self):
        """The text of a deck that runs whole."""
        if len(self.parts) != 1:
            raise ValueError(f"deck {self.name} runs as {len(self.parts)} parts")
        return self.parts[0].text


def whole(name, text, copies, measures, kind):
    """A deck that runs as one ngspice process."""
    return Deck(name, [Part("", text, measures)], copies, kind=kind)


COPIES_PER_RUN = 16    # most copies of one ngspice run
NET = "c"              # suffix of the nets and sources of a run's one copy
_PWL = re.compile(r"^(v\S+) \S+ \S+ pwl\((.*)\)$")
_CAP = re.compile(r"^(c\S+) \S+ \S+ (\S+)$")
_SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}


def _number(token):
    """'10.5n' -> '10.5e-9', as the control language's vectors take a number"""
    if token and token[-1] in _SCALE:
        return token[:-1] + _SCALE[token[-1]]
    return token


def _alters(lines):
    out = []
    for line in lines:
        pwl, cap = _PWL.match(line), _CAP.match(line)
        if pwl:
            values = " ".join(_number(t) for t in pwl.group(2).split())
            out.append(f"alter @{pwl.group(1)}[pwl] = [ {values} ]")
        elif cap:
            out.append(f"alter {cap.group(1)} = {_number(cap.group(2))}")
    return out


def runs(head, blocks):
    """Parts of a transient deck. blocks are (tag, netlist lines, measure lines, names, .tran
    line) of each copy, its nets and sources named with NET. Copies whose netlists differ only
    in PWL sources and load capacitors share a run, at most COPIES_PER_RUN, split evenly."""
    groups = {}
    for block in blocks:
        fixed = tuple(line for line in block[1] if not line.startswith("*")
                      and not _PWL.match(line) and not _CAP.match(line))
        groups.setdefault(fixed, []).append(block)
    parts = []
    for members in groups.values():
        count = -(-len(members) // COPIES_PER_RUN)
        sizes = [len(members) // count + (k < len(members) % count) for k in range(count)]
        for k, size in enumerate(sizes):
            chunk = members[sum(sizes[:k]):sum(sizes[:k + 1])]
            netlist = [line for line in chunk[0][1] if not line.startswith("*")]
            control = [".control", f"option {TRAN_OPTIONS}"]
            for tag, lines, meas, _names, tran in chunk:
                control += [line for line in lines if line.startswith("*")]
                control += _alters(lines)
                control += [tran.lstrip("."), *(m.lstrip(".") for m in meas), "destroy all"]
            text = "\n".join([head, *netlist, "", *control, ".endc", ".end", ""])
            parts.append(Part(chunk[0][0], text, [n for block in chunk for n in block[3]]))
    return parts


def _ramp_ns(slew_ns, th, edge="rise"):
    """0-100% time of a straight ramp whose lower-upper threshold time is slew_ns."""
    frac = (th[f"slew_upper_threshold_pct_{edge}"] - th[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ns / frac


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _input_wave(copy, pin, vdd, t_edge, th):
    """PWL points of one input of one copy: the preamble path, then the measured edge."""
    pre = _ramp_ns(PRE_SLEW_NS, th)
    value = copy.path[0][pin]
    pts = [(0.0, value * vdd)]
    for i, vec in enumerate(copy.path[1:], start=1):
        if vec[pin] != value:
            t = i * PRE_STEP_NS
            pts += [(t, value * vdd), (t + pre, vec[pin] * vdd)]
            value = vec[pin]
    if pin == copy.pin:
        target = 1 if copy.in_edge == "rise" else 0
        if value == target:
            raise ValueError(f"copy {copy.tag}: {pin} is already {target} before its {copy.in_edge}")
        ramp = _ramp_ns(copy.slew_ns, th, copy.in_edge)
        pts += [(t_edge, value * vdd), (t_edge + ramp, target * vdd)]
    return pts


def header(title, corner, netlist, options, whole_models=False):
    """Title, models, netlist, temperature and options. whole_models loads the kit's whole
    combined section (for kit cells, such as dlxtp_1, that use its special devices)."""
    models = ([f".lib {pdk_root() / MODELS} {corner.process}"] if whole_models
              else model_lines(corner.process))
    return "\n".join([
        f"* {title}",
        f"* corner {corner.name}: models {corner.process}, {corner.vdd} V, {corner.temp} C; "
        "written by avlatch.characterize.decks",
        *models,
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp}",
        f".option {options}",
        "",
    ])


def _instance(cell_ports, tag, inputs, outputs):
    """X line of one copy; supplies of copy `tag` come from its own source vdd_TAG."""
    nets = []
    for p in cell_ports:
        if p in inputs or p in outputs:
            nets.append(f"{p.lower()}_{tag}")
        elif p in ("VGND", "VNB"):
            nets.append("0")
        elif p in ("VPWR", "VPB"):
            nets.append(f"vdd_{tag}")
        else:
            raise ValueError(f"port {p} is neither a signal nor an hd supply")
    return nets


def transient(name, title, cell, cell_ports, inputs, output, copies, corner, netlist, th,
              whole_models=False, outputs=()):
    """A transient deck: every copy walks its path, then its pin moves at T_edge. Only `output`
    is loaded and measured; the cell's other outputs (all of `outputs`) are left open."""
    vdd = corner.vdd
    steps = max(len(c.path) for c in copies)
    t_edge = steps * PRE_STEP_NS
    t_stop = t_edge + max(_ramp_ns(c.slew_ns, th, c.in_edge) for c in copies) + SETTLE_NS
    head = header(title, corner, netlist, TRAN_OPTIONS, whole_models)
    tran = f".tran {TRAN_STEP_NS}n {t_stop + 1:.6g}n 0 {TRAN_MAX_NS}n"
    blocks = []
    td = f"td={t_edge:.6g}n"
    for c in copies:
        tag = c.tag
        lines, meas, names = [], [], []
        lines.append(f"* copy {tag}: {c.pin} {c.in_edge} from {c.path[-1]} with output "
                     f"{c.q_before}, slew {c.slew_ns} ns, load {c.load_pf} pF")
        lines.append(f"vdd_{NET} vdd_{NET} 0 {vdd}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{NET} {p.lower()}_{NET} 0 "
                         + _pwl(_input_wave(c, p, vdd, t_edge, th)))
        nets = _instance(cell_ports, NET, inputs, outputs or (output,))
        lines.append(f"x{NET} {' '.join(nets)} {cell}")
        out = f"{output.lower()}_{NET}"
        lines.append(f"cl_{NET} {out} 0 {c.load_pf:.6g}p")
        if c.extra.get("held") and c.q_before is not None:
            lines.append(f".ic v({out})={c.q_before * vdd}")
        src = f"v{c.pin.lower()}_{NET}"
        pin_net = f"{c.pin.lower()}_{NET}"
        meas += [
            f".meas tran vbe_{tag} find v({out}) at={t_edge:.6g}n",
            f".meas tran ven_{tag} find v({out}) at={t_stop:.6g}n",
            f".meas tran eng_{tag} integ i(vdd_{NET}) from={t_edge:.6g}n to={t_stop:.6g}n",
            f".meas tran lkg_{tag} avg i(vdd_{NET}) from={t_edge - QUIET_NS:.6g}n to={t_edge:.6g}n",
            f".meas tran qin_{tag} integ i({src}) from={t_edge:.6g}n to={t_stop:.6g}n",
        ]
        names += [f"vbe_{tag}", f"ven_{tag}", f"eng_{tag}", f"lkg_{tag}", f"qin_{tag}"]
        if c.q_after != c.q_before:
            ie = c.in_edge
            oe = "rise" if c.q_after == 1 else "fall"
            vin = th[f"input_threshold_pct_{ie}"] / 100 * vdd
            vout = th[f"output_threshold_pct_{oe}"] / 100 * vdd
            lo = th[f"slew_lower_threshold_pct_{oe}"] / 100 * vdd
            hi = th[f"slew_upper_threshold_pct_{oe}"] / 100 * vdd
            first, last = (lo, hi) if oe == "rise" else (hi, lo)
            meas += [
                f".meas tran dly_{tag} trig v({pin_net}) val={vin:.6g} {ie}=1 {td} "
                f"targ v({out}) val={vout:.6g} {oe}=1 {td}",
                f".meas tran trn_{tag} trig v({out}) val={first:.6g} {oe}=1 {td} "
                f"targ v({out}) val={last:.6g} {oe}=1 {td}",
            ]
            names += [f"dly_{tag}", f"trn_{tag}"]
        blocks.append((tag, lines, meas, names, tran))
    return Deck(name, runs(head, blocks), copies, t_edge, t_stop, "tran")


def leakage(name, title, cell, cell_ports, inputs, output, states, corner, netlist,
            hold_nodes=(), whole_models=False, outputs=()):
    """An operating-point deck: one copy per reachable state, each with DC inputs; held states
    are found from a nodeset of the output at its stored value, and of each storage node
    (hold_nodes: (node, inverts), named in the extracted netlist) at its rail. Prints pwr_TAG
    (W, from every source) and vout_TAG."""
    vdd = corner.vdd
    lines = [header(title, corner, netlist, OP_OPTIONS, whole_models)]
    ctl = [".control", "op"]
    names = []
    copies = []
    for i, (vec, q) in enumerate(states):
        tag = f"s{i}"
        lines.append(f"* copy {tag}: inputs {vec}, output {q}")
        lines.append(f"vdd_{tag} vdd_{tag} 0 {vdd}")
        terms = [f"{vdd}*i(vdd_{tag})"]
        for p in inputs:
            lines.append(f"v{p.lower()}_{tag} {p.lower()}_{tag} 0 {vec[p] * vdd}")
            terms.append(f"{vec[p] * vdd}*i(v{p.lower()}_{tag})")
        nets = _instance(cell_ports, tag, inputs, outputs or (output,))
        lines.append(f"x{tag} {' '.join(nets)} {cell}")
        if q is not None:       # a disabled three-state output floats where it settles
            lines.append(f".nodeset v({output.lower()}_{tag})={q * vdd}")
            for node, inverts in hold_nodes:
                if node in (outputs or (output,)):
                    continue        # the output pin, set on the copy's own net above
                lines.append(f".nodeset v(x{tag}.{node})={(1 - q if inverts else q) * vdd}")
        ctl.append(f"let pwr_{tag} = -({' + '.join(terms)})")
        ctl.append(f"let vout_{tag} = v({output.lower()}_{tag})")
        ctl.append(f"print pwr_{tag} vout_{tag}")
        names += [f"pwr_{tag}", f"vout_{tag}"]
        copies.append(Copy(tag, [vec], q, "", "", q, 0.0, 0.0, {"vec": vec, "q": q}))
    lines += ["", *ctl, ".endc", ".end", ""]
    return whole(name, "\n".join(lines), copies, names, "op")


# three-state outputs
DISABLE_FRACTION = 0.10   # of the enabled current into the clamp


def clamp_op(name, title, cell, cell_ports, inputs, output, cases, corner, netlist, outputs=(),
             whole_models=False):
    """An operating-point deck: one copy per enabled state, the output held at vdd/2 by a source
    vc_TAG; prints iref_TAG, the current the driver pushes into it (A, as i(vc_TAG))."""
    vdd = corner.vdd
    lines = [header(title, corner, netlist, OP_OPTIONS, whole_models)]
    ctl = [".control", "op"]
    names, copies = [], []
    for i, (vec, q) in enumerate(cases):
        tag = f"s{i}"
        lines.append(f"* copy {tag}: inputs {vec}, output {q}, held at vdd/2")
        lines.append(f"vdd_{tag} vdd_{tag} 0 {vdd}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{tag} {p.lower()}_{tag} 0 {vec[p] * vdd}")
        lines.append(f"x{tag} {' '.join(_instance(cell_ports, tag, inputs, outputs or (output,)))} {cell}")
        lines.append(f"vc_{tag} {output.lower()}_{tag} 0 {vdd / 2}")
        ctl.append(f"let iref_{tag} = i(vc_{tag})")
        ctl.append(f"print iref_{tag}")
        names.append(f"iref_{tag}")
        copies.append(Copy(tag, [vec], q, "", "", q, 0.0, 0.0, {"vec": vec, "q": q}))
    lines += ["", *ctl, ".endc", ".end", ""]
    return whole(name, "\n".join(lines), copies, names, "op")


def disable(name, title, cell, cell_ports, inputs, output, copies, irefs, corner, netlist, th,
            outputs=(), whole_models=False):
    """A transient deck of disable edges: each copy walks its path to an enabled state with its
    output held at vdd/2 by vc_TAG, then its pin moves at T_edge; dis_TAG is the time from the
    pin's input threshold to the current into vc_TAG falling to DISABLE_FRACTION of irefs[k],
    the copy's enabled current."""
    vdd = corner.vdd
    steps = max(len(c.path) for c in copies)
    t_edge = steps * PRE_STEP_NS
    t_stop = t_edge + max(_ramp_ns(c.slew_ns, th, c.in_edge) for c in copies) + SETTLE_NS
    head = header(title, corner, netlist, TRAN_OPTIONS, whole_models)
    tran = f".tran {TRAN_STEP_NS}n {t_stop + 1:.6g}n 0 {TRAN_MAX_NS}n"
    blocks = []
    td = f"td={t_edge:.6g}n"
    for c, iref in zip(copies, irefs):
        tag = c.tag
        lines = []
        lines.append(f"* copy {tag}: {c.pin} {c.in_edge} from {c.path[-1]}, output {c.q_before} "
                     f"held at vdd/2, slew {c.slew_ns} ns")
        lines.append(f"vdd_{NET} vdd_{NET} 0 {vdd}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{NET} {p.lower()}_{NET} 0 "
                         + _pwl(_input_wave(c, p, vdd, t_edge, th)))
        lines.append(f"x{NET} {' '.join(_instance(cell_ports, NET, inputs, outputs or (output,)))} {cell}")
        lines.append(f"vc_{NET} {output.lower()}_{NET} 0 {vdd / 2}")
        ie = c.in_edge
        vin = th[f"input_threshold_pct_{ie}"] / 100 * vdd
        limit = DISABLE_FRACTION * iref
        direction = "fall" if iref > 0 else "rise"
        meas = [f".meas tran dis_{tag} trig v({c.pin.lower()}_{NET}) val={vin:.6g} {ie}=1 {td} "
                f"targ i(vc_{NET}) val={limit:.6g} {direction}=1 {td}",
                f".meas tran ion_{tag} find i(vc_{NET}) at={t_edge:.6g}n",
                f".meas tran ioff_{tag} find i(vc_{NET}) at={t_stop:.6g}n"]
        blocks.append((tag, lines, meas, [f"dis_{tag}", f"ion_{tag}", f"ioff_{tag}"], tran))
    return Deck(name, runs(head, blocks), copies, t_edge, t_stop, "tran")


def output_capacitance(name, title, cell, cell_ports, inputs, output, cases, corner, netlist, th,
                       slew_ns, outputs=()):
    """A transient deck of a disabled output driven by a ramp: one copy per (state, edge);
    qout_TAG is the charge the ramp source delivers over the edge."""
    vdd = corner.vdd
    t_edge = PRE_STEP_NS
    t_stop = t_edge + max(_ramp_ns(slew_ns, th, edge) for _v, edge in cases) + SETTLE_NS
    head = header(title, corner, netlist, TRAN_OPTIONS)
    tran = f".tran {TRAN_STEP_NS}n {t_stop + 1:.6g}n 0 {TRAN_MAX_NS}n"
    blocks, copies = [], []
    for i, (vec, edge) in enumerate(cases):
        tag = f"o{i}"
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        ramp = _ramp_ns(slew_ns, th, edge)
        lines = [f"* copy {tag}: inputs {vec}, {output} driven {edge}"]
        lines.append(f"vdd_{NET} vdd_{NET} 0 {vdd}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{NET} {p.lower()}_{NET} 0 {_pwl([(0.0, vec[p] * vdd)])}")
        lines.append(f"x{NET} {' '.join(_instance(cell_ports, NET, inputs, outputs or (output,)))} {cell}")
        lines.append(f"vo_{NET} {output.lower()}_{NET} 0 "
                     + _pwl([(0.0, start), (t_edge, start), (t_edge + ramp, end)]))
        blocks.append((tag, lines, [f".meas tran qout_{tag} integ i(vo_{NET}) from={t_edge:.6g}n "
                                    f"to={t_stop:.6g}n"], [f"qout_{tag}"], tran))
        copies.append(Copy(tag, [vec], 0, output, edge, 0, slew_ns, 0.0, {"vec": vec}))
    return Deck(name, runs(head, blocks), copies, t_edge, t_stop, "tran")
