"""The block's Icarus four-phase bench (tb/ncl_pipeline_tb.v), run on a netlist, with the cells'
Liberty delays alone or with a pin delay draw of each seed of tb/delay_seeds."""
import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..catalog import all_cells
from . import delays
from .checks import CheckError, checks
from .delays import DelayError
from .pipeline import ISOCHRONIC, KIT_CDL

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "tb" / "ncl_pipeline_tb.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES = ("delay_seed", "failed_wave", "failed_pairs", "tokens_sent", "tokens_received", "tokens_dropped", "order_errors", "invalid_pairs",
           "xz_inputs", "config_writes", "config_errors", "invert", "enable", "carry", "invert1",
           "park_errors")

# configuration steps: output bit 1 driven, data bit 1 crossed and the AND of the two bits; then
# bit 0's rails crossed and the OR; then output bit 1 parked
CONFIG = ROOT / "tb" / "config.mem"
CONFIG_INVERT = ROOT / "tb" / "config_invert.mem"
CONFIG_PARK = ROOT / "tb" / "config_park.mem"
CONFIGS = (CONFIG, CONFIG_INVERT, CONFIG_PARK)

COUNT = 64            # tokens of a run
SEED = 1              # the tokens' and the receiver's delays' seed
LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    """The bench could not run, or its output lacks or garbles a line."""


def tokens(count, seed):
    """The token file: each line in_t[1] in_t[0] in_f[1] in_f[0] of one random 2-bit value."""
    rng = random.Random(seed)
    lines = [f"// {count} random 2-bit tokens, random.Random({seed}); t = value, f = its complement"]
    for _ in range(count):
        v = rng.randrange(4)
        lines.append(f"{v:02b}{3 - v:02b}")
    return "\n".join(lines) + "\n"


def read_figures(text, figures=FIGURES):
    """{name: value} and the verdict from the bench's output; raises on a missing or garbled
    figure line or verdict."""
    got, verdict = {}, None
    for line in text.splitlines():
        if line.startswith("RESULT "):
            verdict = line.split()[1]
            if verdict not in ("PASS", "FAIL"):
                raise BenchError(f"unreadable verdict: {line!r}")
            continue
        name = line.split(" = ")[0] if " = " in line else None
        if name in figures:
            m = LINE.match(line.strip())
            if not m:
                raise BenchError(f"unreadable figure line: {line!r}")
            got[name] = int(m.group(2))
    missing = [f for f in figures if f not in got]
    if missing or verdict is None:
        raise BenchError(f"the bench printed no {', '.join(missing) or 'RESULT'} line")
    return got, verdict


def simulate(tb, netlist, folder, plusargs, pairs=None, delay_seed=None, low=delays.LOW_NS,
             high=delays.HIGH_NS, forks=(), probes=""):
    """Compile a testbench with the netlist, the cells' Verilog and the kit's models, and run it
    in the folder; with `delay_seed`, every instance input reads its net through the pin delay
    of that draw. Returns (output, netlist text, kit CDL, {(instance, pin): ns} drawn)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set (the kit's Verilog models are needed)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    try:
        net_text = netlist.read_text()
        cdl = (Path(root) / KIT_CDL).read_text()
    except OSError as err:
        raise BenchError(str(err)) from None
    try:
        (folder / "checks.vh").write_text(checks(net_text, netlist.name, cdl, pairs=pairs)
                                          + probes)
    except CheckError as err:
        raise BenchError(f"{netlist}: {err}") from None
    sources, skew, drawn = [netlist], 0.0, {}
    if delay_seed is not None:
        try:
            text, drawn = delays.annotate(net_text, cdl, delay_seed, low, high, forks)
        except DelayError as err:
            raise BenchError(f"{netlist}: {err}") from None
        sources = [folder / "annotated.v", delays.ELEMENT]
        sources[0].write_text(text)
        skew = high
    kit = Path(root) / KIT_VERILOG
    cells = [ROOT / "views" / "verilog" / f"{c}.v" for c in all_cells()]
    cmd = ["iverilog", "-g2012", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
           f"-I{folder}", "-o", str(folder / "sim"), str(tb), *map(str, sources),
           *map(str, cells), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {comp.stderr.strip()[-500:]}")
    sim = subprocess.run(["vvp", "-n", str(folder / "sim"), *plusargs, f"+skew_ns={skew}",
                          f"+delay_seed={-1 if delay_seed is None else delay_seed}"],
                         capture_output=True, text=True)
    (folder / "bench.out").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}: {sim.stderr.strip()[-300:]}")
    return sim.stdout, net_text, cdl, drawn


def run(netlist, folder, token_file=None, count=COUNT, seed=SEED, config=CONFIG, delay_seed=None,
        low=delays.LOW_NS, high=delays.HIGH_NS, forks=ISOCHRONIC, probes=""):
    """Compile and run the bench with one configuration, and with the pin delays of `delay_seed`
    where one is given, the loads of each isochronic fork of `forks` sharing one delay; `probes`
    are Verilog lines added to the bench. Returns ({figure: value}, verdict, output); a failing
    run with a draw also names the slowest pins on the failing pairs' paths in its output."""
    # $readmemb only warns about a missing file, and the run would go on unconfigured
    if not Path(config).is_file():
        raise BenchError(f"no configuration file {config}")
    folder = Path(folder)
    if token_file is None:
        folder.mkdir(parents=True, exist_ok=True)
        token_file = folder / "tokens.mem"
        token_file.write_text(tokens(count, seed))
    out, net_text, cdl, drawn = simulate(
        TB, netlist, folder, [f"+tokens={Path(token_file).resolve()}",
                              f"+config={Path(config).resolve()}", f"+seed={seed}"],
        delay_seed=delay_seed, low=low, high=high, forks=forks, probes=probes)
    got, verdict = read_figures(out)
    if verdict == "FAIL" and drawn:
        mask = got["failed_pairs"] or 0b11
        nets = [f"out_{r}[{b}]" for b in range(2) if mask >> b & 1 for r in ("t", "f")]
        out += slowest_report(net_text, cdl, drawn, nets, got["failed_wave"], delay_seed)
        (folder / "bench.out").write_text(out)
    return got, verdict, out


def slowest_report(net_text, cdl, drawn, nets, wave, delay_seed):
    """Lines naming the largest pin delays on the paths into the failing wave's output nets."""
    try:
        found = delays.slowest(delays.instances(net_text, cdl), drawn, nets)
    except DelayError as err:
        raise BenchError(str(err)) from None
    lines = [f"slowest pins into {' '.join(nets)} (wave {wave}, delay seed {delay_seed}):"]
    lines += [f"    {pin} = {ns:.3f} ns, {back} cells back" for pin, ns, back in found]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch blockbench", description=__doc__)
    ap.add_argument("netlist")
    ap.add_argument("--dir", default="build/block/tb",
                    help="one run folder per configuration and draw here")
    ap.add_argument("--tokens", help="a token file instead of the seeded random ones")
    ap.add_argument("--count", type=int, default=COUNT)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--config", action="append",
                    help="configuration steps, once per run (default: tb/config.mem, "
                         "tb/config_invert.mem and tb/config_park.mem)")
    ap.add_argument("--seeds", default=str(delays.SEEDS),
                    help="the pin delay draws' seed list; each configuration also runs without "
                         "a draw")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    configs = [Path(c) for c in args.config] if args.config else list(CONFIGS)
    names = [c.stem for c in configs]
    if len(set(names)) != len(names):
        print(f"avlatch blockbench: error: two configurations named alike: {names}",
              file=sys.stderr)
        return 2
    try:
        seeds = delays.read_seeds(args.seeds)
    except DelayError as err:
        print(f"avlatch blockbench: error: {err}", file=sys.stderr)
        return 2
    return run_all("blockbench", args.netlist, list(zip(configs, names)), seeds, args.jobs,
                   lambda config, folder, draw: run(args.netlist, folder, args.tokens, args.count,
                                                    args.seed, config, draw),
                   Path(args.dir), FIGURES)


def run_all(prog, netlist, cases, seeds, jobs, one, folder, figures):
    """Each (input, name) of `cases` with the Liberty's delays alone and with the draw of each
    seed, `jobs` runs at a time; `one(input, run folder, seed or None)` makes one run. Prints a
    line a run and the figures of each failing run, and returns the exit status."""
    runs = [(case, name, draw) for case, name in cases for draw in [None] + seeds]

    def job(item):
        case, name, draw = item
        try:
            return one(case, folder / (name if draw is None else f"{name}_seed{draw}"), draw)
        except BenchError as err:
            return err

    # Exit 0 only when every run passes. A run that cannot compile, or whose output lacks or
    # garbles a line, is an error (2), and a checked failure is 1.
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(job, runs))
    status = 0
    for (case, name, draw), result in zip(runs, results):
        label = "no draw" if draw is None else f"delay seed {draw}"
        if isinstance(result, BenchError):
            print(f"avlatch {prog}: error: {name}, {label}: {result}", file=sys.stderr)
            status = 2
            continue
        got, verdict, out = result
        if verdict == "FAIL":     # the figures of a failing run, and its slowest pins
            print(f"input = {case}")
            for figure in figures:
                print(f"{figure} = {got[figure]}")
            print(out[out.find("slowest pins"):] if "slowest pins" in out else "", end="")
        print(f"avlatch {prog}: {netlist} with {name}, {label}: RESULT {verdict}")
        if verdict != "PASS" and status == 0:
            status = 1
    return status
