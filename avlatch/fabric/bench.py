"""Run the block's Icarus four-phase bench (tb/ncl_pipeline_tb.v) on a netlist: the tokens (a
fixed seed), the checks of that netlist (avlatch.fabric.checks), the cells' Verilog (views/verilog,
UDPs with specify delays from the Liberty) and the kit's models, then the figures it prints.

    avlatch blockbench NETLIST --dir build/block/tb [--tokens FILE] [--count 64] [--seed 1]
                       [--config tb/config.mem]

Exit 0 only on RESULT PASS with every figure line read; a failed compile, a missing line or a
line it cannot read is an error (exit 2), a checked failure exit 1.
"""
import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..catalog import all_cells
from .checks import CheckError, checks
from .pipeline import KIT_CDL

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "tb" / "ncl_pipeline_tb.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES = ("tokens_sent", "tokens_received", "tokens_dropped", "order_errors", "invalid_pairs",
           "xz_inputs", "config_writes", "config_errors")
CONFIG = ROOT / "tb" / "config.mem"   # the configuration writes, and where RESET_B is released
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


def read_figures(text):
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
        if name in FIGURES:
            m = LINE.match(line.strip())
            if not m:
                raise BenchError(f"unreadable figure line: {line!r}")
            got[name] = int(m.group(2))
    missing = [f for f in FIGURES if f not in got]
    if missing or verdict is None:
        raise BenchError(f"the bench printed no {', '.join(missing) or 'RESULT'} line")
    return got, verdict


def run(netlist, folder, token_file=None, count=COUNT, seed=SEED, config=CONFIG):
    """Compile and run the bench; returns ({figure: value}, verdict, output)."""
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
        (folder / "checks.vh").write_text(checks(net_text, netlist.name, cdl))
    except CheckError as err:
        raise BenchError(f"{netlist}: {err}") from None
    if token_file is None:
        token_file = folder / "tokens.mem"
        token_file.write_text(tokens(count, seed))
    kit = Path(root) / KIT_VERILOG
    cells = [ROOT / "views" / "verilog" / f"{c}.v" for c in all_cells()]
    cmd = ["iverilog", "-g2012", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
           f"-I{folder}", "-o", str(folder / "sim"), str(TB), str(netlist),
           *map(str, cells), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {comp.stderr.strip()[-500:]}")
    sim = subprocess.run(["vvp", "-n", str(folder / "sim"), f"+tokens={Path(token_file).resolve()}",
                          f"+config={Path(config).resolve()}", f"+seed={seed}"],
                         capture_output=True, text=True)
    (folder / "bench.out").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}: {sim.stderr.strip()[-300:]}")
    got, verdict = read_figures(sim.stdout)
    return got, verdict, sim.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch blockbench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--dir", default="build/block/tb")
    ap.add_argument("--tokens", help="a token file instead of the seeded random ones")
    ap.add_argument("--count", type=int, default=COUNT)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--config", default=str(CONFIG), help="the configuration steps")
    args = ap.parse_args(argv)
    try:
        got, verdict, _ = run(args.netlist, args.dir, args.tokens, args.count, args.seed,
                              args.config)
    except BenchError as err:
        print(f"avlatch blockbench: error: {err}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {got[name]}")
    print(f"avlatch blockbench: {args.netlist}: RESULT {verdict}")
    return 0 if verdict == "PASS" else 1
