"""NULL leakage and cycle time of the routed array in the xor configuration, from one transient on
its extracted layout; beside the transient's idle current, the sum of each instance's Liberty
leakage in the state the same transient recorded.

    avlatch nullstudy --gds 6_final.gds --out DIR [--lib LIB ...]

The transient resets the array, writes the xor configuration under reset, releases it, and
passes one DATA and NULL wave from an environment that answers every acknowledge at once. It then
leaves the array idle in NULL and averages the supply current over a late window.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..characterize.libparse import LibertyError, parse
from .array import COLS, ROWS, TILE_BITS
from .config import ConfigError, read

ROOT = Path(__file__).resolve().parents[2]
TCL = ROOT / "avlatch" / "magic" / "extract_block.tcl"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OWN_LIB = ROOT / "views" / "lib" / "avlatch__tt_025C_1v80.lib"
XOR = ROOT / "tb" / "array" / "xor.toml"
VDD = 1.8
WAVE = {"x_0": 1, "y_0": 0}         # the one DATA wave: x_0 XOR y_0 = 1

# times, ns
RESET_NS = 5.0
WRITE_NS = (1.0, 5.0, 2.0)            # data to WE rise, WE high, WE fall to the next data
RELEASE_GAP_NS = 5.0                  # last write to RESET_B rise, and RESET_B rise to the wave
# The idle window starts 50 us after the wave, because the nodes inside each stack that the NULL
# wave turned off settle by leakage alone. In a trial run of the av array the supply current fell
# from 17.9 nA 50 to 100 ns after the wave to 1.06 nA at 5 to 10 us and 0.72 nA at 50 to 100 us.
IDLE_NS = (50000.0, 100000.0)
EDGE_NS = 0.05
MAX_STEP_NS = 100.0                   # the transient's largest time step
READ_BEFORE_END_NS = 1.0
# gmin 1e-15 S as in the cells' leakage runs, because ngspice's own 1e-12 S adds a few pA at each
# of the array's 2,900 devices. ngspice's own sparse solver, not KLU: with KLU the av array's
# initial operating point stopped at an av_cfglat_1 node (default gmin), or had not ended when
# the same deck had ended without it (gmin 1e-15)
OPTIONS = "method=gear reltol=1e-3 gmin=1e-15 abstol=1e-15"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class StudyError(Exception):
    """A netlist, run or Liberty the study cannot read, or a state it cannot decide."""


# -- the extracted netlist ------------------------------------------------------------------

def extract(gds, top, out, cells):
    """The routed block's flat SPICE netlist with its parasitic capacitance (out), and its
    netlist of cell instances (cells), from one Magic extraction."""
    if shutil.which("magic") is None:
        raise StudyError("magic is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    folder = Path(out).parent
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, GDS=str(Path(gds).resolve()), TOP=top, OUT=str(Path(out).resolve()),
               OUT_CELLS=str(Path(cells).resolve()))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                              f"{root}/sky130A/libs.tech/magic/sky130A.magicrc", str(TCL)],
                             env=env, cwd=folder, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise StudyError(f"Magic did not extract {gds} within 1800 s") from None
    if run.returncode != 0 or not Path(out).is_file() or not Path(cells).is_file():
        raise StudyError(f"Magic did not extract {gds} (exit {run.returncode}): "
                         f"{(run.stderr or run.stdout).strip()[-400:]}")
    return Path(out), Path(cells)


def read_netlist(text, top):
    """(ports of each subcircuit, devices in each, the top's ports, the top's instances as
    (name, cell, nets))."""
    text = re.sub(r"\n\+", " ", text)
    ports, devices, instances, current = {}, {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            ports[current] = words[2:]
            devices[current] = 0
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            if current == top:
                instances.append((words[0], words[-1], words[1:-1]))
            else:
                devices[current] += 1
    if top not in ports:
        raise StudyError(f"no subcircuit {top} in the netlist")
    for name, cell, nets in instances:
        if cell not in ports:
            raise StudyError(f"{name}: no subcircuit {cell}")
        if len(nets) != len(ports[cell]):
            raise StudyError(f"{name}: {len(nets)} nets for the {len(ports[cell])} ports of {cell}")
    return ports, devices, ports[top], instances


def subckt_ports(text, top):
    """The ports of one subcircuit, in order."""
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", re.sub(r"\n\+", " ", text),
                  re.M | re.I)
    if not m:
        raise StudyError(f"no subcircuit {top} in the netlist")
    return m.group(1).split()


# -- the deck --------------------------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}n {v:g}" for t, v in points) + ")"


def step(level_at):
    """PWL points of a signal that takes each (time, level) in turn with EDGE_NS edges."""
    points, level = [(0.0, level_at[0][1])], level_at[0][1]
    for t, v in level_at[1:]:
        if v != level:
            points += [(t, level), (t + EDGE_NS, v)]
            level = v
    return points


def schedule(cfg):
    """{port: PWL points} of reset and configuration, and the time the wave starts."""
    we = {i: [(0.0, 0.0)] for i in range(ROWS * COLS)}
    data = {b: [(0.0, 0.0)] for b in range(TILE_BITS)}
    t = RESET_NS
    for index, word in enumerate(cfg.bits):
        for b in range(TILE_BITS):
            data[b].append((t, VDD * word[b]))
        we[index] += [(t + WRITE_NS[0], VDD), (t + WRITE_NS[0] + WRITE_NS[1], 0.0)]
        t += sum(WRITE_NS)
    release = t + RELEASE_GAP_NS
    signals = {f"cfg_we[{i}]": step(v) for i, v in we.items()}
    signals.update({f"cfg_d[{b}]": step(v) for b, v in data.items()})
    signals["RESET_B"] = step([(0.0, 0.0), (release, VDD)])
    return signals, release + RELEASE_GAP_NS


def deck(netlist, top, top_ports, cfg, nets, title):
    """The transient's deck: the array, reset and configuration, the one-wave environment, and
    the measurements (wave start, ready for the next, idle current, and each net's voltage)."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    signals, start = schedule(cfg)
    stop = start + IDLE_NS[1]
    lines = [f"* {title}", f'.lib "{root}/{MODELS}" tt', f'.include "{netlist}"',
             f".option {OPTIONS}", ".temp 25", "",
             "* supplies; the current of VPWR is the array's", f"Vpwr VDD 0 {VDD}", "Vgnd VSS 0 0"]
    node = {p: f"p_{re.sub(r'[^A-Za-z0-9]', '_', p)}" for p in top_ports}
    lines.append(f"Xarray {' '.join(node[p] if p not in ('VDD', 'VSS') else p for p in top_ports)} "
                 f"{top}")
    lines += ["", "* reset and the configuration's writes"]
    for port, points in sorted(signals.items()):
        if port in node:
            lines.append(f"V{node[port]} {node[port]} 0 {pwl(points)}")
    lines += ["", "* the wave: each live input is DATA while its acknowledge asks for it and its "
              "latch is set;", "* the latch falls with the first acknowledge and holds the "
              "input at NULL from then on",
              f"Vstart start 0 {pwl([(0, 0), (start, 0), (start + EDGE_NS, VDD)])}",
              ".model latchsw sw vt=0.9 vh=0.1 ron=100 roff=1e12"]
    sig = lambda v: f"(1/(1+exp(-40*({v}-0.9))))"
    for name in cfg.live_inputs:
        kind, index = name.split("_")
        ack, t, f = node[f"{kind}_ack[{index}]"], node[f"{kind}_t[{index}]"], node[f"{kind}_f[{index}]"]
        value = WAVE[name]
        lines += [f"Cg_{name} g_{name} 0 1f", f".ic v(g_{name})={VDD}",
                  f"Sg_{name} g_{name} 0 n_{name} 0 latchsw",
                  f"Bn_{name} n_{name} 0 V = v(start) / {VDD} * ({VDD} - v({ack}))",
                  f"B{t} {t}_s 0 V = {VDD * value} * {sig(f'v({ack})')} * v(start) / {VDD} * "
                  f"v(g_{name}) / {VDD}",
                  f"B{f} {f}_s 0 V = {VDD * (1 - value)} * {sig(f'v({ack})')} * v(start) / {VDD} * "
                  f"v(g_{name}) / {VDD}",
                  f"R{t} {t}_s {t} 1k", f"C{t} {t} 0 20f", f"R{f} {f}_s {f} 1k", f"C{f} {f} 0 20f"]
    lines += ["", "* each live output is acknowledged at once, every other acknowledge asks for DATA"]
    groups = {f"z_ack[{r}]": [f"z_{r}"] for r in range(ROWS)}
    groups.update({f"s_ack[{c}]": [f"zs_{c}", f"co_{c}"] for c in range(COLS)})
    for ack, members in sorted(groups.items()):
        live = [m for m in members if m in cfg.live_outputs]
        if not live:
            lines.append(f"V{node[ack]} {node[ack]} 0 {VDD}")
            continue
        rails = [(node[f"{m.split('_')[0]}_t[{m.split('_')[1]}]"],
                  node[f"{m.split('_')[0]}_f[{m.split('_')[1]}]"]) for m in live]
        valid = " * ".join(f"(1 - {sig(f'max(v({t}), v({f}))')})" for t, f in rails)
        lines += [f"B{node[ack]} {node[ack]}_s 0 V = {VDD} * {valid}",
                  f"R{node[ack]} {node[ack]}_s {node[ack]} 1k", f"C{node[ack]} {node[ack]} 0 20f"]
    for port in top_ports:
        if port in ("VDD", "VSS") or port in signals:
            continue
        kind = port.split("[")[0]
        if kind in ("x_t", "x_f", "y_t", "y_f", "ci_t", "ci_f"):
            base = kind.split("_")[0] + "_" + port.split("[")[1].rstrip("]")
            if base not in cfg.live_inputs:
                lines.append(f"V{node[port]} {node[port]} 0 0")
    # ngspice's truncation-error control sets the step while signals move; without a maximum
    # step of its own it caps every step at the 20 ps print step, idle window included
    lines += ["", f".tran 20p {stop:.1f}n 0 {MAX_STEP_NS}n", "",
              "* the wave's start, the array's ready for the next, and the idle current",
              f".meas tran t_data WHEN v({node['x_t[0]']})=0.9 RISE=1",
              f".meas tran t_out WHEN v({node['z_t[0]']})=0.9 RISE=1",
              f".meas tran t_ready WHEN v({node['x_ack[0]']})=0.9 RISE=1 TD={start + 0.2:.1f}n",
              f".meas tran i_idle AVG i(Vpwr) FROM={start + IDLE_NS[0]:.1f}n TO={stop:.1f}n"]
    # the states are read just before the end: AT the end itself fell outside the run's last
    # time point by rounding, and every FIND failed
    for k, net in enumerate(nets):
        probe = net if net in ("VDD", "VSS") else node[net] if net in node else f"xarray.{net}"
        lines.append(f".meas tran v{k} FIND v({probe}) AT={stop - READ_BEFORE_END_NS:.1f}n")
    lines += [".end", ""]
    return "\n".join(lines), node


# -- the Liberty sum -------------------------------------------------------------------------

def leakage_tables(lib_texts):
    """{cell: ([(when, nW)], cell_leakage_power nW or None, its signal pins)} from Liberty texts
    in 1nW."""
    out = {}
    for text in lib_texts:
        try:
            library = parse(text)
        except LibertyError as err:
            raise StudyError(f"a Liberty does not parse: {err}") from None
        unit = library.attrs.get("leakage_power_unit", "")
        if unit != "1nW":
            raise StudyError(f"leakage_power_unit {unit!r}; the sum takes 1nW")
        for cell in library.find("cell"):
            states = [(g.attrs.get("when", ""), g.number("value")) for g in cell.find("leakage_power")]
            total = cell.attrs.get("cell_leakage_power")
            pins = {g.args[0] for g in cell.find("pin")}
            out[cell.args[0]] = (states, float(total) if total is not None else None, pins)
    return out


def holds(when, levels):
    """Whether a Liberty `when` expression holds for {pin: 0 or 1}."""
    code = when.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    code = code.replace("*", " and ").replace("+", " or ")
    for pin in sorted(set(re.findall(r"[A-Za-z_]\w*", when)) - {"not", "and", "or"},
                      key=len, reverse=True):
        if pin not in levels:
            raise StudyError(f"when {when!r} names {pin}, which has no level here")
    try:
        return bool(eval(code, {"__builtins__": {}}, dict(levels)))   # names checked above
    except SyntaxError:
        raise StudyError(f"when {when!r} is not an expression") from None


def instance_leakage(cell, pins, tables):
    """nW of one instance in the state {pin: 0 or 1}: the first `when` that holds."""
    if cell not in tables:
        raise StudyError(f"{cell} is in no Liberty given")
    states, total, _pins = tables[cell]
    if not states:
        if total is None:
            raise StudyError(f"{cell} has no leakage in its Liberty")
        return total
    for when, value in states:
        if not when or holds(when, pins):
            return value
    raise StudyError(f"{cell}: no leakage state holds for {pins}")


def level(volts, name):
    if volts < 0.3 * VDD:
        return 0
    if volts > 0.7 * VDD:
        return 1
    raise StudyError(f"{name} sits at {volts:.3f} V, neither 0 nor 1")


def pin_nets(ports, devices, instances, tables):
    """(instance, cell, {Liberty pin: net}) of every instance with devices. Magic also makes
    ports of inner nodes that a parasitic capacitance joins to the level above; only the
    Liberty's pins are kept."""
    out = []
    for name, cell, nets in instances:
        if devices.get(cell, 0) == 0:
            continue
        if cell not in tables:
            raise StudyError(f"{cell} is in no Liberty given")
        pins = tables[cell][2]
        out.append((name, cell, {p: n for p, n in zip(ports[cell], nets) if p in pins}))
    return out


def liberty_sum(ports, devices, instances, voltages, tables):
    """(nW, instances summed, instances without devices left out), each instance in the state
    that `voltages` ({net: V}) give its pins."""
    total, summed = 0.0, 0
    empty = sum(1 for _n, cell, _nets in instances if devices.get(cell, 0) == 0)
    for name, cell, wired in pin_nets(ports, devices, instances, tables):
        pins = {}
        for port, net in wired.items():
            if net not in voltages:
                raise StudyError(f"{name}.{port}: net {net} has no recorded voltage")
            pins[port] = level(voltages[net], f"{name}.{port} ({net})")
        total += instance_leakage(cell, pins, tables)
        summed += 1
    return total, summed, empty


# -- the run ---------------------------------------------------------------------------------

def measures(log):
    """{name: value} of the .meas lines in ngspice's output."""
    out = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", log, re.M):
        out[name.lower()] = float(value)
    return out


def run(gds, folder, top="ncl_array", libs=(), description=XOR):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, cells = extract(gds, top, folder / f"{top}.spice", folder / f"{top}_cells.spice")
    ports, devices, _ports, instances = read_netlist(cells.read_text(), top)
    top_ports = subckt_ports(netlist.read_text(), top)
    try:
        cfg = read(description)
    except ConfigError as err:
        raise StudyError(str(err)) from None
    tables = leakage_tables([Path(p).read_text() for p in libs])
    nets = sorted({n for _name, _cell, wired in pin_nets(ports, devices, instances, tables)
                   for n in wired.values()})
    text, _node = deck(netlist.resolve(), top, top_ports, cfg, nets,
                       f"NULL leakage and cycle time of {top} from {gds}, xor configuration")
    (folder / "null.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    try:
        sim = subprocess.run(["ngspice", "-b", "null.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=7200)
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice did not end within 7200 s; see {folder / 'null.sp'}") from None
    (folder / "null.log").write_text(sim.stdout + sim.stderr)
    got = measures(sim.stdout)
    wanted = ["t_data", "t_out", "t_ready", "i_idle"] + [f"v{k}" for k in range(len(nets))]
    missing = [w for w in wanted if w not in got]
    if sim.returncode != 0 or missing:
        raise StudyError(f"ngspice (exit {sim.returncode}) gave no {', '.join(missing[:5])}; "
                         f"see {folder / 'null.log'}")
    voltages = {net: got[f"v{k}"] for k, net in enumerate(nets)}
    liberty_nw, summed, empty = liberty_sum(ports, devices, instances, voltages, tables)
    return {"transient_nw": -got["i_idle"] * VDD * 1e9, "liberty_nw": liberty_nw,
            "cycle_ns": (got["t_ready"] - got["t_data"]) * 1e9,
            "latency_ns": (got["t_out"] - got["t_data"]) * 1e9,
            "instances": summed, "without_devices": empty}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch nullstudy", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--top", default="ncl_array")
    ap.add_argument("--lib", action="append", help="Liberty files (default: ours and the kit's tt)")
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    libs = args.lib or [str(OWN_LIB), f"{root}/{KIT_LIB}"]
    try:
        figs = run(args.gds, args.out, args.top, libs)
    except StudyError as err:
        print(f"avlatch nullstudy: error: {err}", file=sys.stderr)
        return 1
    for key, value in figs.items():
        print(f"{key} = {value:.6g}")
    return 0
