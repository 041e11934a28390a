"""Each av cell beside its kit-only equivalent, both extracted, at one slew and load per corner.
With --schematic both are the schematic netlists (the av cell's CDL from the catalog, the kit
cells' own), which is how a topology is judged before it is drawn.

    avlatch compare av_c2_1 [--out build/compare] [--report reports/kit-comparison.md]
"""
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from . import function, netlist
from .catalog import lookup
from .characterize import decks, figures, runner
from .characterize.corners import kit_axes, pdk_root, spec_corners
from .characterize.run import CharError, disable_cases, leakage_states, macro_area, start_path

SLEW_I, LOAD_J = 2, 2     # grid point of the comparison: the Verilog specify's (avlatch/verilog.py)
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class CompareError(Exception):
    """A cell with no kit equivalent in the catalog, or a failed extraction."""


def lef_area(text, macro):
    """Area of a MACRO in a LEF text, as the characteriser reads it for the Liberty."""
    try:
        return macro_area(text, macro)
    except CharError as err:
        raise CompareError(str(err)) from None


def kit_area(ct, lef_text):
    """Area of the kit-only equivalent: each instance of its wrapper, by its kit cell."""
    return sum(lef_area(lef_text, line.split()[-1]) for line in ct.kit_wrapper)


def extract(cell, kit_cells, out):
    """Flat netlists of the cell and of the kit cells, as `signoff extract` writes them."""
    net = Path(out) / "net"
    run = subprocess.run(["signoff", "extract", "signoff/avlatch.toml", cell, *kit_cells,
                          "--out", str(Path(out) / "extract"), "--to", str(net)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise CompareError(f"signoff extract failed: {run.stderr.strip()[-300:]}")
    return net


def schematics(cell, out):
    """The av cell's CDL, written from the catalog, and the kit's schematic netlist file."""
    net = Path(out) / "net"
    net.mkdir(parents=True, exist_ok=True)
    (net / f"{cell}.spice").write_text(netlist.cdl(cell))
    kit = pdk_root() / KIT_SPICE
    if not kit.is_file():
        raise CompareError(f"no kit schematic netlist {kit}")
    return net, [kit]


def kit_twin(ct, cell, net, includes=None):
    """A netlist of the kit-only equivalent under the av cell's name and ports; the kit cells
    come from their extracted netlists in net, or from `includes`."""
    parts = [f"* {cell}'s kit-only equivalent: {ct.kit_equivalent} (written by avlatch.compare)"]
    if includes is None:
        includes = [net / f"{k}.spice" for k in ct.kit_cells]
    parts += [f".include {Path(path).resolve()}" for path in includes]
    parts += [f".subckt {cell} {' '.join(ct.ports)}", *ct.kit_wrapper, f".ends {cell}", ""]
    path = net / f"{cell}__kit.spice"
    path.write_text("\n".join(parts))
    return path


def plan(cell, netlist, version, c, axes, out):
    """One transient deck per output (a copy per arc and side state at the comparison point),
    then the leakage deck."""
    ct, _ = lookup(cell)
    slew, load = axes.slews_ns[SLEW_I], axes.loads_pf[LOAD_J]
    folder = Path(out) / c.name
    jobs = []
    for output, fn in function.of_outputs(ct).items():
        copies = []
        for pin in ct.inputs:
            for out_edge in ("rise", "fall"):
                cands = fn.arcs(pin, out_edge)
                for k, (in_edge, vec, q) in enumerate(cands):
                    after = dict(vec, **{pin: 1 if in_edge == "rise" else 0})
                    path, held = start_path(ct, fn, vec, q)
                    copies.append(decks.Copy(f"{pin.lower()}{out_edge[0]}{k}", path, q, pin,
                                             in_edge, fn.next_q(after, q), slew, load,
                                             {"pin": pin, "output": output, "edge": out_edge,
                                              "held": held}))
        # both versions load the kit's whole model section: kit cells such as dlxtp_1 use its
        # special devices, which the characteriser's decks leave out
        name = f"{version}_arcs" if len(ct.outputs) == 1 else f"{version}_arcs_{output}"
        tran = decks.transient(name, f"{cell} ({version}) arcs to {output} at one point", cell,
                               ct.ports, ct.inputs, output, copies, c, netlist, axes.thresholds,
                               whole_models=True, outputs=ct.outputs)
        jobs.append((tran, folder / tran.name))
    # the av cell's storage nodes are named in its extracted netlist; the kit cell's are not
    fn = function.of_output(ct, ct.outputs[0])
    leak = decks.leakage(f"{version}_leakage", f"{cell} ({version}) leakage", cell, ct.ports,
                         ct.inputs, ct.outputs[0], leakage_states(ct, fn), c, netlist,
                         ct.storage_nodes if version == "av" else (), whole_models=True,
                         outputs=ct.outputs)
    return jobs + [(leak, folder / leak.name)]


def disable_times(cell, ct, netlist, version, c, axes, folder, cores):
    """{(pin, output, out_edge): disable time, ns} at the comparison point, as the
    characteriser defines it: the enabled currents into a vdd/2 clamp first, then the edges."""
    cases = disable_cases(ct, function.of_outputs(ct))
    if not cases:
        return {}
    keys = sorted(cases)
    op = decks.clamp_op(f"{version}_clamp", f"{cell} ({version}) enabled outputs held at vdd/2",
                        cell, ct.ports, ct.inputs, keys[0][1], [cases[k][1:] for k in keys], c,
                        netlist, outputs=ct.outputs, whole_models=True)
    (values,), _s = runner.run_all([(op, Path(folder) / op.name)], 1)
    irefs = [values[f"iref_{copy.tag}"] for copy in op.copies]
    fns = function.of_outputs(ct)
    copies = []
    for k, key in enumerate(keys):
        pin, output, _edge = key
        in_edge, vec, q = cases[key]
        copies.append(decks.Copy(f"d{k}", fns[output].path_to(vec, q), q, pin, in_edge, q,
                                 axes.slews_ns[SLEW_I], axes.loads_pf[LOAD_J]))
    deck = decks.disable(f"{version}_disable", f"{cell} ({version}) disable edges", cell,
                         ct.ports, ct.inputs, keys[0][1], copies, irefs, c, netlist,
                         axes.thresholds, outputs=ct.outputs, whole_models=True)
    (values,), _s = runner.run_all([(deck, Path(folder) / deck.name)], 1)
    where = str(Path(folder) / deck.name)
    return {key: figures.disable_figure(values, copy, iref, where)
            for key, copy, iref in zip(keys, copies, irefs)}


def seeds_kit(ct):
    """Whether the kit twin's held states are seeded: every cell with a state, because the
    twin holds it in a loop of kit cells whatever the av cell stores it in. av_th23_1, drawn
    with one state node, left the twin's X at the wrong rail in a bare operating point."""
    return bool(ct.set_when or ct.reset_when)


def seed_kit_leakage(cell, ct, fn, leak, c, netlist, folder):
    """Nodesets for the kit twin's held states, whose storage nodes have no names we know: an
    operating point of each copy at a vector that forces the same output (a latch: WE = 1, D =
    Q), its every node printed; those voltages then seed the held state's operating point
    (else ngspice may settle a latch between its rails, as dlxtp_1 did at 1.44 V)."""
    states = fn.states()
    forcing = {}
    for vec in fn.vectors():
        if not fn.holds(vec):
            forcing.setdefault(fn.next_q(vec, 0), vec)
    seed_states = [(forcing[q] if fn.holds(vec) else vec, q) for vec, q in states]
    seed = decks.leakage("kit_seed", f"{cell} (kit) node voltages at forcing vectors", cell,
                         ct.ports, ct.inputs, ct.outputs[0], seed_states, c, netlist,
                         whole_models=True, outputs=ct.outputs)
    seed.parts[0].text = seed.text.replace(".endc", "print all\n.endc")
    seed.parts[0].measures = []     # read below from the log, node by node
    runner.run_deck(seed, Path(folder) / "kit_seed")
    log = (Path(folder) / "kit_seed" / "kit_seed.log").read_text()
    sets = []
    for i, (vec, q) in enumerate(states):
        if not fn.holds(vec):
            continue
        for node, value in re.findall(rf"^(xs{i}\.\S+) = (\S+)$", log, re.M):
            sets.append(f".nodeset v({node})={float(value):.6g}")
    if any(fn.holds(vec) for vec, _ in states) and not sets:
        raise CompareError(f"{cell}: the seed run printed no node of the kit twin")
    leak.parts[0].text = leak.text.replace(".control", "\n".join(sets) + "\n.control", 1)


def figures_of(trans, leak, lvals, vdd, leak_where):
    """Arcs (the slowest side state of each) and leakage by state. trans: (deck, values, where)
    of each transient deck; each figure's error names the deck it came from."""
    arcs = {}
    for tran, tvals, where in trans:
        for copy in tran.copies:
            f = figures.edge_figures(tvals, copy, vdd, tran.t_edge_ns, tran.t_stop_ns, where)
            key = (copy.extra["pin"], copy.extra["output"], copy.extra["edge"])
            if key not in arcs or f["delay_ns"] > arcs[key]["delay_ns"]:   # slowest side state
                arcs[key] = f
    leaks = [figures.leakage_figure(lvals, copy, vdd, leak_where) for copy in leak.copies]
    return arcs, leaks


def compare(cell, out, cores, schematic=False):
    ct, _ = lookup(cell)
    if not ct.kit_cells:
        raise CompareError(f"{cell}: the catalog names no kit-only equivalent")
    out = Path(out)
    if schematic:
        net, includes = schematics(cell, out)
    else:
        net, includes = extract(cell, ct.kit_cells, out), None
    versions = {"av": net / f"{cell}.spice", "kit": kit_twin(ct, cell, net, includes)}
    lef = (pdk_root() / KIT_LEF).read_text()
    areas = {"av": None if schematic else lef_area(Path(f"views/lef/{cell}.lef").read_text(), cell),
             "kit": kit_area(ct, lef)}
    results = {}
    for c in spec_corners():
        axes = kit_axes(c.name, ct.kit_axes)
        jobs = {v: plan(cell, n, v, c, axes, out) for v, n in versions.items()}
        if seeds_kit(ct):
            seed_kit_leakage(cell, ct, function.of_cell(ct), jobs["kit"][-1][0], c,
                             versions["kit"], Path(out) / c.name)
        flat = [j for v in versions for j in jobs[v]]
        vals, _secs = runner.run_all(flat, cores)
        found = dict(zip((str(folder) for _deck, folder in flat), vals))
        for v in versions:
            *trans, (leak, lf) = jobs[v]
            arcs, leaks = figures_of([(d, found[str(f)], str(f)) for d, f in trans],
                                     leak, found[str(lf)], c.vdd, str(lf))
            off = [copy.q_before is None for copy in leak.copies]
            results[(c.name, v)] = (arcs, leaks, off,
                                    disable_times(cell, ct, versions[v], v, c, axes,
                                                  Path(out) / c.name, cores))
        results[(c.name, "point")] = (axes.slews_ns[SLEW_I], axes.loads_pf[LOAD_J], c.vdd)
    return ct, areas, results


def report(cell, ct, areas, results, run_line, schematic=False):
    how = ("Both are schematic netlists (the av cell's CDL from the catalog, the kit cells' "
           "own, no wiring)" if schematic else "Both extracted with `signoff extract` (parasitic "
           "capacitance, the kit cell from its own layout)")
    lines = [f"## {cell} beside {ct.kit_equivalent}", "",
             f"Run: {run_line}. {how}; the kit-only equivalent is "
             f"`{'; '.join(ct.kit_wrapper)}`. Each arc starts from its slowest side state; "
             f"energy is the internal energy of avlatch/characterize/figures.py (supply energy "
             f"over the edge, less leakage, less the load's C vdd^2 on a rise).", ""]
    if areas["av"] is None:
        lines += [f"Area: {cell} not drawn, kit-only {areas['kit']:.4f} um2.", ""]
    else:
        lines += [f"Area: {cell} {areas['av']:.4f} um2, kit-only {areas['kit']:.4f} um2.", ""]
    for corner_name in sorted({k[0] for k in results}, reverse=True):
        slew, load, vdd = results[(corner_name, "point")]
        av_arcs, av_leak, off, av_dis = results[(corner_name, "av")]
        kit_arcs, kit_leak, _off, kit_dis = results[(corner_name, "kit")]
        lines += [f"### {corner_name}: input slew {slew * 1000:.1f} ps, load {load * 1000:.2f} fF",
                  "", "| figure | " + cell + " | kit-only | av / kit |", "|---|---|---|---|"]
        for key in sorted(av_arcs):
            pin, output, edge = key
            for name, unit, scale, field in (("delay", "ps", 1000, "delay_ns"),
                                              ("transition", "ps", 1000, "transition_ns"),
                                              ("internal energy", "fJ", 1000, "energy_pj")):
                a, k = av_arcs[key][field] * scale, kit_arcs[key][field] * scale
                ratio = f"{a / k:.2f}" if abs(k) > 1e-9 else "-"
                lines.append(f"| {pin} -> {output} {edge}: {name} ({unit}) | {a:.1f} | {k:.1f} | {ratio} |")
        for (pin, output, edge), a in sorted(av_dis.items()):
            a, k = a * 1000, kit_dis[(pin, output, edge)] * 1000
            lines.append(f"| {pin} -> {output} off from {'low' if edge == 'rise' else 'high'}: "
                         f"disable time (ps) | {a:.1f} | {k:.1f} | {a / k:.2f} |")
        mean = lambda values: sum(values) / len(values) * 1000
        rows = [("leakage, mean of states (pW)", mean(av_leak), mean(kit_leak)),
                ("leakage, largest state (pW)", max(av_leak) * 1000, max(kit_leak) * 1000)]
        if any(off):
            pick = lambda values, want: [x for x, o in zip(values, off) if o == want]
            rows += [("leakage, mean of states driving (pW)", mean(pick(av_leak, False)),
                      mean(pick(kit_leak, False))),
                     ("leakage, mean of states off (pW)", mean(pick(av_leak, True)),
                      mean(pick(kit_leak, True)))]
        for name, a, k in rows:
            lines.append(f"| {name} | {a:.2f} | {k:.2f} | {a / k:.2f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build/compare")
    ap.add_argument("--report", default=None, help="write the markdown here (default: stdout)")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--schematic", action="store_true",
                    help="compare the schematic netlists, before layout")
    ap.add_argument("--commit", default=None,
                    help="the commit the study started from (default: git describe --dirty now)")
    args = ap.parse_args(argv)
    head = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"],
                                         capture_output=True, text=True).stdout.strip() or "unknown"
    flag = " --schematic" if args.schematic else ""
    run_line = (f"`avlatch compare{flag} {' '.join(args.cells)}` at commit {head}, "
                f"{datetime.date.today().isoformat()}")
    parts = ["# av cells beside their kit-only equivalents", "",
             "Written by avlatch.compare (`make study`); the figures are those of the run named "
             "in each section. Do not edit by hand.", ""]
    try:
        for cell in args.cells:
            ct, areas, results = compare(cell, Path(args.out) / cell, args.jobs, args.schematic)
            parts.append(report(cell, ct, areas, results, run_line, args.schematic))
    except (CompareError, runner.RunError, figures.FigureError) as err:
        print(f"avlatch compare: error: {err}", file=sys.stderr)
        return 1
    text = "\n".join(parts)
    if args.report:
        Path(args.report).write_text(text)
        print(f"avlatch compare: wrote {args.report}")
    else:
        print(text)
    return 0
