"""Characterisation of cells at the specification's corners, and one Liberty per corner."""
import json
import re
import sys
import time
from pathlib import Path

from .. import function
from ..catalog import lookup
from . import constraints, decks, figures, runner
from .corners import CornerError, kit_axes, kit_constraint_axes, spec_corners

MID = 3                  # middle index of the 7-point axes
# Grid points (slew, load index) where side states are compared. A state that is the slowest at
# any of them gets a table of its own, and each entry of the arc is the slowest state's there:
# av_drmux2_2's S -> X_T fall at ss had its slowest state at the middle point 6% faster than
# another at the largest slew.
SIDE_POINTS = tuple((i, j) for i in (0, MID, 6) for j in (0, MID, 6))


class CharError(Exception):
    """A characterisation that could not finish; the message says where."""


def macro_area(text, macro):
    """Width x height (um2) of a MACRO in a LEF text (the library's or the kit's)."""
    m = re.search(rf"MACRO\s+{re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise CharError(f"{macro}: no MACRO with a SIZE in its LEF")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def lef_area(lef_path, cell):
    """Width x height (um2) of the cell's MACRO in its own LEF file."""
    try:
        text = Path(lef_path).read_text()
    except OSError as err:
        raise CharError(f"{cell}: cannot read its LEF for the area: {err}") from None
    return macro_area(text, cell)


def disable_cases(ct, fns):
    """{(pin, output, out_edge): (in_edge, vec, q)} of each edge that turns a driven three-state
    output off; out_edge is rise where it was low (0 to Z), as Liberty names it."""
    cases = {}
    for output, (_driven, off) in ct.three_state.items():
        fn, is_off = fns[output], function.Expr(off, ct.inputs)
        for vec, q in fn.states():
            if is_off(vec):
                continue
            for pin in ct.inputs:
                after = dict(vec, **{pin: 1 - vec[pin]})
                if fn.legal(after) and is_off(after):
                    key = (pin, output, "rise" if q == 0 else "fall")
                    cases.setdefault(key, ("rise" if vec[pin] == 0 else "fall", vec, q))
    return cases


def start_path(ct, fn, vec, q):
    """(path, held) of a copy starting in state (vec, q). A three-state output that is off there
    starts at its value by an initial condition, with the inputs held at vec from t = 0: a
    preamble would leave it floating where the inputs' edges kick it, up to 0.1 V past its
    rail, where signoff starts it at the rail."""
    if ct.three_state:
        off = function.Expr(ct.three_state[ct.outputs[0]][1], ct.inputs)
        if off(vec):
            return [vec], True
    return fn.path_to(vec, q), False


def leakage_states(ct, fn):
    """(inputs, q) of each leakage state; a three-state cell's once per input vector, with q
    None where its output is off."""
    if not ct.three_state:
        return fn.states()
    off = function.Expr(ct.three_state[ct.outputs[0]][1], ct.inputs)
    return [(vec, None if off(vec) else fn.next_q(vec, 0)) for vec in fn.vectors()]


class CellJob:
    """The decks and figures of one cell at one corner."""

    def __init__(self, cell, corner, netlist, out):
        self.cell = cell
        self.corner = corner
        self.ct, _ = lookup(cell)
        if len(self.ct.outputs) != 1 and not self.ct.combinational:
            raise CharError(f"{cell}: a cell with several outputs must be combinational")
        self.output = self.ct.outputs[0]
        self.fns = function.of_outputs(self.ct)
        self.fn = self.fns[self.output]
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise CharError(f"{cell}: no extracted netlist {netlist} (run `signoff extract`)")
        if not self.ct.kit_axes:
            raise CharError(f"{cell}: the catalog names no kit cell for its axes (kit_axes)")
        try:
            self.axes = kit_axes(corner.name, self.ct.kit_axes)
        except CornerError as err:
            raise CharError(f"{cell} at {corner.name}: {err}") from None
        self.folder = Path(out) / corner.name / cell
        self.side = {}        # (pin, output, out_edge) -> (in_edge, vec, q, candidates, delays)
        self.disable = {}     # (pin, output, out_edge) -> (in_edge, vec, q, enabled current)
        self.probes = []
        if self.ct.latch:
            try:
                self.con_axes = kit_constraint_axes(corner.name, self.ct.kit_axes)
            except CornerError as err:
                raise CharError(f"{cell} at {corner.name}: {err}") from None
            self.probes = constraints.probes(self.con_axes.related_ns,
                                             self.con_axes.constrained_ns,
                                             self.con_axes.width_ns, self.axes.thresholds)

    def _where(self, deck):
        """The deck's run folder; a deck of several runs has a folder for each in it."""
        return str(self.folder / deck.name)

    def _tran(self, name, title, copies, output=None):
        return decks.transient(name, f"{self.cell} {title}", self.cell, self.ct.ports,
                               self.ct.inputs, output or self.output, copies, self.corner,
                               self.netlist, self.axes.thresholds, outputs=self.ct.outputs)

    def _copy(self, tag, pin, in_edge, vec, q, slew, load, output=None, **extra):
        fn = self.fns[output or self.output]
        after = dict(vec, **{pin: 1 if in_edge == "rise" else 0})
        path, held = start_path(self.ct, fn, vec, q)
        return decks.Copy(tag, path, q, pin, in_edge, fn.next_q(after, q), slew, load,
                          dict(extra, vec=vec, q=q, held=held))

    def _off(self, vec, pin, in_edge):
        """Whether a three-state output is off before or after `pin` moves."""
        if not self.ct.three_state:
            return False
        off = function.Expr(self.ct.three_state[self.output][1], self.ct.inputs)
        return bool(off(vec) or off(dict(vec, **{pin: 1 if in_edge == "rise" else 0})))

    def _quiet(self, vec, pin, in_edge):
        """Whether `pin` moving in `in_edge` leaves every output of a combinational cell."""
        after = dict(vec, **{pin: 1 if in_edge == "rise" else 0})
        return all(fn.next_q(after, 0) == fn.next_q(vec, 0) for fn in self.fns.values())

    # phase 1: side states, and the enabled currents of three-state outputs
    def side_decks(self):
        out = []
        cases = disable_cases(self.ct, self.fns)
        if cases:
            keys = sorted(cases)
            deck = decks.clamp_op("clamp", f"{self.cell} enabled outputs held at vdd/2",
                                  self.cell, self.ct.ports, self.ct.inputs, keys[0][1],
                                  [cases[k][1:] for k in keys], self.corner, self.netlist,
                                  outputs=self.ct.outputs)
            out.append((deck, ("clamp", keys, cases)))
        for output, fn in self.fns.items():
            for pin in self.ct.inputs:
                for out_edge in ("rise", "fall"):
                    cands = fn.arcs(pin, out_edge)
                    if not cands:
                        continue
                    if len(cands) == 1:
                        self.side[(pin, output, out_edge)] = (*cands[0], 1, None, [cands[0]])
                        continue
                    copies = [self._copy(f"c{i}p{k}", pin, ie, vec, q, self.axes.slews_ns[si],
                                         self.axes.loads_pf[lj], output, candidate=i, point=k)
                              for i, (ie, vec, q) in enumerate(cands)
                              for k, (si, lj) in enumerate(SIDE_POINTS)]
                    out.append((self._tran(self._name("side", pin, output, out_edge),
                                           f"side states of {pin} -> {output} {out_edge}",
                                           copies, output),
                                ("side", pin, output, out_edge, cands)))
        return out

    def _name(self, kind, pin, output, out_edge):
        """Deck name; the output is named only where the cell has several."""
        if len(self.ct.outputs) == 1:
            return f"{kind}_{pin}_{out_edge}"
        return f"{kind}_{pin}_{output}_{out_edge}"

    def take_side(self, deck, info, values):
        if info[0] == "clamp":
            _, keys, cases = info
            for key, copy in zip(keys, deck.copies):
                self.disable[key] = (*cases[key], values[f"iref_{copy.tag}"])
            return
        _, pin, output, out_edge, cands = info
        delays = {}
        for copy in deck.copies:
            fig = figures.edge_figures(values, copy, self.corner.vdd, deck.t_edge_ns,
                                       deck.t_stop_ns, self._where(deck))
            delays[(copy.extra["candidate"], copy.extra["point"])] = fig["delay_ns"]
        winners = []
        for k in range(len(SIDE_POINTS)):
            best = figures.slowest([(delays[(i, k)],) for i in range(len(cands))])
            if best not in winners:
                winners.append(best)
        mid = SIDE_POINTS.index((MID, MID))
        at_mid = [delays[(i, mid)] for i in range(len(cands))]
        first = figures.slowest([(d,) for d in at_mid])
        states = [cands[first]] + [cands[w] for w in winners if w != first]
        self.side[(pin, output, out_edge)] = (*cands[first], len(cands), at_mid, states)

    # phase 1b: constraints of a latch, step by step
    def constraint_decks(self, step):
        """[(deck, points)] of one bisection step: step 0 checks both ends of each interval."""
        points = (constraints.bounds_points(self.probes) if step == 0
                  else constraints.mid_points(self.probes))
        out = []
        for kind in ("setup", "hold", "width"):
            pts = [(p, x) for p, x in points if p.kind == kind]
            if pts:
                name = f"con_{kind}_{step:02d}"
                out.append((constraints.deck(name, f"{self.cell} {kind} search, step {step}",
                                             self.cell, self.ct, pts, self.corner,
                                             self.netlist, self.axes.thresholds), pts))
        return out

    def take_constraints(self, step, deck, pts, values):
        try:
            found = constraints.read_step(pts, values, self.corner.vdd, self.axes.thresholds,
                                          self._where(deck))
            (constraints.take_bounds if step == 0 else constraints.take_mid)(found)
        except constraints.ConstraintError as err:
            raise CharError(f"{self.cell} at {self.corner.name}: {err}") from None

    # phase 2: tables
    def table_decks(self):
        out = []
        slews, loads = self.axes.slews_ns, self.axes.loads_pf
        for (pin, output, out_edge), (*_first, states) in sorted(self.side.items()):
            for k, (in_edge, vec, q) in enumerate(states):
                copies = [self._copy(f"g{i}{j}", pin, in_edge, vec, q, s, c, output, i=i, j=j)
                          for i, s in enumerate(slews) for j, c in enumerate(loads)]
                name = self._name("arc", pin, output, out_edge) + (f"_s{k}" if k else "")
                title = f"{pin} -> {output} {out_edge}, 7 x 7 grid" + (
                    f", side state {k + 1} of {len(states)}" if len(states) > 1 else "")
                out.append((self._tran(name, title, copies, output),
                            ("arc", pin, output, out_edge, k)))
        for pin in self.ct.inputs:
            for in_edge in ("rise", "fall"):
                before = 0 if in_edge == "rise" else 1
                states = [(v, q) for v, q in self.fn.states() if v[pin] == before
                          and self.fn.legal(dict(v, **{pin: 1 - before}))]
                copies = [self._copy(f"p{k}s{i}", pin, in_edge, vec, q, s, loads[0], i=i, k=k,
                                     quiet=self.ct.combinational and self._quiet(vec, pin, in_edge))
                          for k, (vec, q) in enumerate(states) for i, s in enumerate(slews)]
                for copy in copies:     # an output left off floats, so its level is not checked
                    if self._off(copy.path[-1], pin, in_edge):
                        copy.q_before = copy.q_after = None
                if copies:
                    out.append((self._tran(f"pin_{pin}_{in_edge}",
                                           f"pin {pin} {in_edge}: capacitance and energy", copies),
                                ("pin", pin, in_edge)))
        for (pin, output, out_edge), (in_edge, vec, q, iref) in sorted(self.disable.items()):
            copies = [self._copy(f"d{i}{j}", pin, in_edge, vec, q, s, c, output, i=i, j=j)
                      for i, s in enumerate(slews) for j, c in enumerate(loads)]
            deck = decks.disable(self._name("disable", pin, output, out_edge),
                                 f"{self.cell} {pin} {in_edge} turns {output} off from {q}",
                                 self.cell, self.ct.ports, self.ct.inputs, output, copies,
                                 [iref] * len(copies), self.corner, self.netlist,
                                 self.axes.thresholds, outputs=self.ct.outputs)
            out.append((deck, ("disable", pin, output, out_edge, iref)))
        for output, (_driven, off) in sorted(self.ct.three_state.items()):
            is_off = function.Expr(off, self.ct.inputs)
            cases = [(vec, edge) for vec in self.fn.vectors() if is_off(vec)
                     for edge in ("rise", "fall")]
            deck = decks.output_capacitance(f"outcap_{output}", f"{self.cell} {output} driven "
                                            f"while off", self.cell, self.ct.ports, self.ct.inputs,
                                            output, cases, self.corner, self.netlist,
                                            self.axes.thresholds, slews[MID],
                                            outputs=self.ct.outputs)
            out.append((deck, ("outcap", output)))
        deck = decks.leakage("leakage", f"{self.cell} leakage by state", self.cell, self.ct.ports,
                             self.ct.inputs, self.output, leakage_states(self.ct, self.fn), self.corner,
                             self.netlist, self.ct.storage_nodes, outputs=self.ct.outputs)
        out.append((deck, ("leakage",)))
        return out

    def assemble(self, planned, results, area):
        vdd = self.corner.vdd
        arcs, pins, leak, disables, outputs = [], {}, [], [], {}
        grids = {}          # (pin, output, out_edge) -> {(i, j): figures of the slowest state}
        for deck, info in planned:
            values = results[deck.name]
            where = self._where(deck)
            if info[0] == "arc":
                grid = grids.setdefault(info[1:4], {})
                for copy in deck.copies:
                    fig = figures.edge_figures(values, copy, vdd, deck.t_edge_ns, deck.t_stop_ns,
                                               where)
                    point = (copy.extra["i"], copy.extra["j"])
                    if point not in grid or fig["delay_ns"] > grid[point]["delay_ns"]:
                        grid[point] = fig
            elif info[0] == "pin":
                _, pin, in_edge = info
                caps, quiet = [], {}
                for copy in deck.copies:
                    fig = figures.edge_figures(values, copy, vdd, deck.t_edge_ns, deck.t_stop_ns,
                                               where)
                    if copy.extra["i"] == MID:
                        caps.append(fig["cap_pf"])
                    if copy.extra["quiet"] if self.ct.combinational else not fig["moves"]:
                        quiet.setdefault(copy.extra["i"], []).append(fig["energy_pj"])
                entry = pins.setdefault(pin, {})
                entry[f"{in_edge}_capacitance_pf"] = figures.pin_capacitance(caps)
                entry[f"{in_edge}_capacitance_states_pf"] = caps
                if quiet:
                    entry[f"{in_edge}_energy_pj"] = [sum(quiet[i]) / len(quiet[i])
                                                      for i in sorted(quiet)]
            elif info[0] == "disable":
                _, pin, output, out_edge, iref = info
                n = len(self.axes.slews_ns)
                delay = [[None] * n for _ in range(n)]
                for copy in deck.copies:
                    delay[copy.extra["i"]][copy.extra["j"]] = figures.disable_figure(
                        values, copy, iref, where)
                disables.append({"pin": pin, "output": output, "out_edge": out_edge,
                                 "in_edge": self.disable[(pin, output, out_edge)][0],
                                 "enabled_current_ma": iref * 1e3, "delay_ns": delay})
            elif info[0] == "outcap":
                caps = [figures.output_capacitance(values, copy, vdd, where)
                        for copy in deck.copies]
                outputs[info[1]] = {"capacitance_pf": figures.pin_capacitance(caps),
                                    "capacitance_states_pf": caps}
            else:
                for copy in deck.copies:
                    leak.append({"inputs": copy.extra["vec"], "q": copy.extra["q"],
                                 "nw": figures.leakage_figure(values, copy, vdd, where)})
        n = len(self.axes.slews_ns)
        for (pin, output, out_edge), grid in sorted(grids.items()):
            table = {name: [[grid[(i, j)][name] for j in range(n)] for i in range(n)]
                     for name in ("delay_ns", "transition_ns", "energy_pj")}
            in_edge, vec, q, ncand, cand_delays, states = self.side[(pin, output, out_edge)]
            arcs.append({"pin": pin, "output": output, "out_edge": out_edge,
                         "in_edge": in_edge, "side": {"inputs": vec, "q": q},
                         "candidates": ncand, "candidate_delays_ns": cand_delays,
                         "tabulated_states": len(states), **table})
        for pin in pins.values():
            pin["capacitance_pf"] = figures.pin_capacitance(
                [pin[k] for k in ("rise_capacitance_pf", "fall_capacitance_pf") if k in pin])
        transients = sum(len(d.copies) for d, info in planned if d.kind == "tran")
        extra = {}
        if self.ct.latch:
            extra = {"latch": {"data": self.ct.latch[0], "enable": self.ct.latch[1]},
                     "constraint_axes": {"related_ns": list(self.con_axes.related_ns),
                                         "constrained_ns": list(self.con_axes.constrained_ns),
                                         "width_ns": list(self.con_axes.width_ns)},
                     "constraints": {f"{k}_{e}": v for (k, e), v in
                                     constraints.tables(self.probes).items()}}
        return {**extra,
            "cell": self.cell, "corner": self.corner.name, "process": self.corner.process,
            "vdd": vdd, "temp": self.corner.temp, "area_um2": area,
            "inputs": list(self.ct.inputs), "outputs": list(self.ct.outputs),
            "function": {"set": self.ct.set_when, "reset": self.ct.reset_when,
                         "legal": self.ct.legal, "logic": dict(self.ct.logic),
                         "three_state": {o: list(e) for o, e in self.ct.three_state.items()}},
            "kit_axes": self.ct.kit_axes, "slews_ns": list(self.axes.slews_ns),
            "loads_pf": list(self.axes.loads_pf), "thresholds": self.axes.thresholds,
            "arcs": arcs, "pins": pins, "leakage": leak, "disable": disables,
            "output_pins": outputs,
            "counts": {"decks": len(planned), "runs": sum(len(d.parts) for d, _ in planned),
                       "transients": transients},
        }


def characterise(cells, corners, netlists, lefs, out, cores, log=print):
    """Run every deck; return {corner name: [cell results]}. Raises CharError or RunError."""
    jobs = {(c.name, cell): CellJob(cell, c, Path(netlists) / f"{cell}.spice", out)
            for c in corners for cell in cells}
    areas = {cell: lef_area(Path(lefs) / f"{cell}.lef", cell) for cell in cells}
    t0 = time.time()
    busy = {c.name: 0.0 for c in corners}       # ngspice seconds per corner, summed over runs
    side = [(job, deck, info) for job in jobs.values() for deck, info in job.side_decks()]
    if side:
        res, secs = runner.run_all([(d, job.folder / d.name) for job, d, _ in side], cores)
        for (job, deck, info), values, s in zip(side, res, secs):
            job.take_side(deck, info, values)
            busy[job.corner.name] += s
    con_runs = con_copies = 0
    latches = [job for job in jobs.values() if job.probes]
    for step in range(1 + constraints.STEPS if latches else 0):
        batch = [(job, deck, pts) for job in latches for deck, pts in job.constraint_decks(step)]
        res, secs = runner.run_all([(d, job.folder / d.name) for job, d, _ in batch], cores)
        for (job, deck, pts), values, s in zip(batch, res, secs):
            job.take_constraints(step, deck, pts, values)
            busy[job.corner.name] += s
        con_runs += sum(len(deck.parts) for _, deck, _ in batch)
        con_copies += sum(len(pts) for _, _, pts in batch)
    if latches:
        log(f"characterise: constraints of {len(latches)} latch/corner jobs: {con_runs} ngspice "
            f"runs, {con_copies} transients, {1 + constraints.STEPS} steps")
    planned = {key: job.table_decks() for key, job in jobs.items()}
    order = [(key, deck) for key in jobs for deck, _ in planned[key]]
    res, secs = runner.run_all([(deck, jobs[key].folder / deck.name) for key, deck in order],
                               cores)
    for (key, _deck), s in zip(order, secs):
        busy[key[0]] += s
    by_key = {}
    for (key, deck), values in zip(order, res):
        by_key.setdefault(key, {})[deck.name] = values
    results = {}
    for key, job in jobs.items():
        results.setdefault(key[0], []).append(job.assemble(planned[key], by_key[key],
                                                           areas[key[1]]))
    for corner_name, cell_results in results.items():
        side_here = [d for job, d, _ in side if job.corner.name == corner_name]
        n_decks = sum(r["counts"]["decks"] for r in cell_results) + len(side_here)
        n_runs = (sum(r["counts"]["runs"] for r in cell_results)
                  + sum(len(d.parts) for d in side_here))
        n_tran = (sum(r["counts"]["transients"] for r in cell_results)
                  + sum(len(d.copies) for d in side_here if d.kind == "tran"))
        log(f"characterise: {corner_name}: {len(cell_results)} cells, {n_decks} decks in {n_runs} "
            f"ngspice runs, "
            f"{n_tran} transients (cell copies), {busy[corner_name]:.0f} s of ngspice processes")
    log(f"characterise: {time.time() - t0:.0f} s on {cores} cores, all corners")
    return results


def main(argv=None):
    """`avlatch characterize CELL...`: every deck of the cells at the specification's corners,
    then one Liberty per corner. A failure names the deck and log and leaves no Liberty."""
    import argparse
    import os
    from .liberty import LIB_NAME, library_text
    from .runner import RunError
    from .figures import FigureError
    ap = argparse.ArgumentParser(prog="avlatch characterize", description=main.__doc__)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--netlists", default="build/extracted", help="CELL.spice of `signoff extract`")
    ap.add_argument("--lef", default="build/lef", help="CELL.lef, for the area")
    ap.add_argument("--out", default="build/char", help="run folders and CELL.json results")
    ap.add_argument("--lib", default="build/lib", help="where avlatch__CORNER.lib goes")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="ngspice processes at once (one thread each)")
    ap.add_argument("--corners", help="comma-separated corner names (default: the specification's)")
    ap.add_argument("--limits", default="signoff/avlatch.limits.toml",
                    help="the specification, whose [[corner]] entries give the corners")
    args = ap.parse_args(argv)
    try:
        corners = spec_corners(args.limits)
        if args.corners:
            wanted = args.corners.split(",")
            unknown = [w for w in wanted if w not in {c.name for c in corners}]
            if unknown:
                raise CornerError(f"corners not in the specification: {', '.join(unknown)}")
            corners = [c for c in corners if c.name in wanted]
    except CornerError as err:
        print(f"avlatch characterize: error: {err}", file=sys.stderr)
        return 1
    lib_dir = Path(args.lib)
    for c in corners:       # a failed run must leave no Liberty of its corner behind
        (lib_dir / f"{LIB_NAME.format(corner=c.name)}.lib").unlink(missing_ok=True)
        for cell in args.cells:
            (Path(args.out) / c.name / f"{cell}.json").unlink(missing_ok=True)
    try:
        results = characterise(args.cells, corners, args.netlists, args.lef, args.out, args.jobs,
                               log=lambda msg: print(msg, flush=True))
    except (CharError, RunError, FigureError, CornerError, function.FunctionError) as err:
        print(f"avlatch characterize: error: {err}", file=sys.stderr)
        return 1
    lib_dir.mkdir(parents=True, exist_ok=True)
    for corner_name, cell_results in results.items():
        for res in cell_results:
            path = Path(args.out) / corner_name / f"{res['cell']}.json"
            path.write_text(json.dumps(res, indent=1) + "\n")
        lib = lib_dir / f"{LIB_NAME.format(corner=corner_name)}.lib"
        lib.write_text(library_text(cell_results))
        print(f"avlatch characterize: wrote {lib}")
    return 0
