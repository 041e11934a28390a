"""The array's Icarus four-phase bench (tb/ncl_array_tb.v) on a netlist, for each routing
description, with the cells' Liberty delays alone and with the pin delay draw of each seed of
tb/delay_seeds.

    avlatch arraybench NETLIST [--description tb/array/xor.toml ...] [--dir DIR] [--jobs N]
"""
import argparse
import itertools
import os
import random
import sys
from pathlib import Path

from . import delays
from .array import ISOCHRONIC, register_pairs
from .bench import BenchError, read_figures, run_all, simulate, slowest_report
from .config import INPUTS, OUTPUTS, ConfigError, config_mem, mask, read
from .delays import DelayError

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "tb" / "ncl_array_tb.v"
DESCRIPTIONS = tuple(ROOT / "tb" / "array" / f"{name}.toml"
                     for name in ("xor", "fanout", "late_carry", "south", "carry_unused"))
LEAST_WAVES = 32
SEED = 1                # the waves' order and the handshake delays
FIGURES = ("delay_seed", "waves", "live_inputs", "live_outputs", "config_writes", "waves_sent",
           "waves_received", "waves_lost", "waves_extra", "wrong_values", "invalid_pairs",
           "xz_inputs", "failed_wave", "failed_outputs")


def waves(cfg, seed=SEED, least=LEAST_WAVES):
    """The input waves: every combination of the live inputs' values, each round in its own
    seeded order, for at least `least` waves."""
    live = cfg.live_inputs
    if not live:
        raise BenchError(f"{cfg.name}: no live input")
    combinations = [dict(zip(live, values)) for values in itertools.product((0, 1), repeat=len(live))]
    rng = random.Random(seed)
    out = []
    while len(out) < least:
        round_ = combinations[:]
        rng.shuffle(round_)
        out += round_
    return out


def vectors(cfg, seed=SEED, least=LEAST_WAVES):
    """The bench's +vectors file: per wave {expected outputs, inputs}, 6 bits each in the order of
    OUTPUTS and INPUTS (x_0 and z_0 the lowest), the expected values from the description."""
    lines = [f"// {cfg.name}: {{{' '.join(reversed(OUTPUTS))}, {' '.join(reversed(INPUTS))}}} a "
             f"wave, written by avlatch.fabric.arraybench"]
    for wave in waves(cfg, seed, least):
        expected = cfg.outputs(wave)
        outs = "".join(str(expected.get(o, 0)) for o in reversed(OUTPUTS))
        ins = "".join(str(wave.get(i, 0)) for i in reversed(INPUTS))
        lines.append(outs + ins)
    return "\n".join(lines) + "\n"


def output_nets(pairs):
    """The array's port nets of the output pairs in a mask of OUTPUTS."""
    nets = []
    for k, name in enumerate(OUTPUTS):
        if pairs >> k & 1:
            kind, index = name.split("_")
            nets += [f"{kind}_t[{index}]", f"{kind}_f[{index}]"]
    return nets


def run(netlist, folder, description, delay_seed=None, seed=SEED, forks=ISOCHRONIC,
        low=delays.LOW_NS, high=delays.HIGH_NS, probes=""):
    """One run of the bench; returns ({figure: value}, verdict, output). A failing run with a
    draw also names the slowest pins on the paths into the failing wave's output pairs."""
    try:
        cfg = read(description)
    except ConfigError as err:
        raise BenchError(f"{description}: {err}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "config.mem").write_text(config_mem(cfg))
    (folder / "vectors.mem").write_text(vectors(cfg, seed))
    plusargs = [f"+config={(folder / 'config.mem').resolve()}",
                f"+vectors={(folder / 'vectors.mem').resolve()}", f"+seed={seed}",
                f"+live_in={mask(cfg.live_inputs, INPUTS):06b}",
                f"+live_out={mask(cfg.live_outputs, OUTPUTS):06b}"]
    out, net_text, cdl, drawn = simulate(TB, netlist, folder, plusargs, pairs=register_pairs(),
                                         delay_seed=delay_seed, low=low, high=high, forks=forks,
                                         probes=probes)
    got, verdict = read_figures(out, FIGURES)
    if verdict == "FAIL" and drawn:
        nets = output_nets(got["failed_outputs"] or mask(cfg.live_outputs, OUTPUTS))
        out += slowest_report(net_text, cdl, drawn, nets, got["failed_wave"], delay_seed)
        (folder / "bench.out").write_text(out)
    return got, verdict, out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch arraybench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--description", action="append",
                    help="a routing description, once per configuration (default: the five of "
                         "tb/array)")
    ap.add_argument("--dir", default="build/array/tb",
                    help="one run folder per configuration and draw here")
    ap.add_argument("--seeds", default=str(delays.SEEDS),
                    help="the pin delay draws' seed list; each configuration also runs without "
                         "a draw")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    descriptions = [Path(d) for d in args.description] if args.description else list(DESCRIPTIONS)
    names = [d.stem for d in descriptions]
    if len(set(names)) != len(names):
        print(f"avlatch arraybench: error: two descriptions named alike: {names}", file=sys.stderr)
        return 2
    try:
        seeds = delays.read_seeds(args.seeds)
    except DelayError as err:
        print(f"avlatch arraybench: error: {err}", file=sys.stderr)
        return 2
    return run_all("arraybench", args.netlist, list(zip(descriptions, names)), seeds, args.jobs,
                   lambda description, folder, draw: run(args.netlist, folder, description, draw),
                   Path(args.dir), FIGURES)
