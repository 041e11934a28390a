"""Runs ngspice decks in parallel: one process per part of a deck (a deck that runs whole has one
part, a transient deck one per run of up to 16 copies), one thread per process, each in its own
run folder (deck, .spiceinit, log), up to the cores given. A part passes only when ngspice exits
0, its log has no error line, and every measure the part names is printed with a number."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = """* written by avlatch.characterize.runner: one thread, kit compatibility mode
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
# ngspice only warns where it cannot set an option or the temperature, or where an .ic or
# .nodeset names a node the netlist lacks, and then runs anyway from a state nobody asked for
ERROR = re.compile(r"(^|\s)(error|fatal|timestep too small|singular matrix|"
                   r"could not find a valid modelname|could not set|failed!|no convergence|"
                   r"on non-existent node)", re.I)


class RunError(Exception):
    """An ngspice run that failed; the message names its deck and log."""


def read_values(log_text, names, deck_path, log_path):
    """{name: float} for every expected name; a missing, doubled or garbled one, or any error
    line, fails the run."""
    errors = [line.strip() for line in log_text.splitlines() if ERROR.search(line)]
    if errors:
        raise RunError(f"ngspice reported an error in {deck_path} (log {log_path}): {errors[0]}")
    found = {}
    for line in log_text.splitlines():
        m = VALUE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise RunError(f"{m.group(1)} is printed twice in {log_path} (deck {deck_path})")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise RunError(f"{len(missing)} of {len(names)} measures missing from {log_path} "
                       f"(deck {deck_path}), first {missing[0]}")
    return found


def _part_folder(deck, part, folder):
    return Path(folder) / part.tag if len(deck.parts) > 1 else Path(folder)


def run_part(name, part, folder):
    """Write one part as NAME.sp into its own folder, run ngspice there; return (values,
    seconds)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(part.text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    exe = shutil.which("ngspice")
    if exe is None:
        raise RunError(f"ngspice is not on PATH: deck {deck_path} cannot run")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with open(log_path, "w") as log:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    seconds = time.monotonic() - t0
    text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        raise RunError(f"ngspice exited {proc.returncode} on {deck_path} (log {log_path})")
    return read_values(text, part.measures, deck_path, log_path), seconds


def _merge(deck, found):
    """One deck's values from its parts' [(values, seconds)]; a name printed by two parts
    fails."""
    values, seconds = {}, 0.0
    for part_values, secs in found:
        twice = sorted(set(values) & set(part_values))
        if twice:
            raise RunError(f"deck {deck.name}: {twice[0]} is printed by two of its parts")
        values.update(part_values)
        seconds += secs
    return values, seconds


def run_deck(deck, folder):
    """Run every part of a deck, one after the other; return (values, seconds)."""
    return _merge(deck, [run_part(deck.name, part, _part_folder(deck, part, folder))
                         for part in deck.parts])


def run_all(jobs, cores):
    """jobs: list of (deck, folder). Returns the values of each deck and the seconds its
    ngspice processes took, in the jobs' order, or raises the first RunError (in that order)
    after every run has ended. The parts of every deck share the pool."""
    cores = max(1, int(cores))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = [[pool.submit(run_part, deck.name, part, _part_folder(deck, part, folder))
                    for part in deck.parts] for deck, folder in jobs]
    results, seconds, errors = [], [], []
    for (deck, _folder), parts in zip(jobs, futures):
        try:
            values, secs = _merge(deck, [fut.result() for fut in parts])
            results.append(values)
            seconds.append(secs)
        except RunError as err:
            errors.append(err)
    if errors:
        more = f" ({len(errors) - 1} more failed decks)" if len(errors) > 1 else ""
        raise RunError(f"{errors[0]}{more}")
    return results, seconds


def run_bench(text, name, folder):
    """Write deck NAME.sp and a .spiceinit into `folder` and run ngspice there, as the signoff
    benches do; return (deck path, log path, log text). A missing ngspice or a non-zero exit
    raises RunError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    exe = shutil.which("ngspice")
    if exe is None:
        raise RunError("ngspice is not on PATH")
    with open(log_path, "w") as log:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if proc.returncode != 0:
        raise RunError(f"ngspice exited {proc.returncode} on {deck_path} (log {log_path})")
    return deck_path, log_path, log_path.read_text(errors="replace")


def bench_options(prog, about, argv):
    """(cell, netlist, header, folder, vdd) of a signoff [[bench]] command `PROG CELL --netlist
    N --header H --dir D [--vdd V]`, each defaulting to signoff's $SIGNOFF_* variable; None
    after an error message on stderr."""
    ap = argparse.ArgumentParser(prog=prog, description=about)
    ap.add_argument("cell")
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = ap.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print(f"{prog}: error: no supply voltage (--vdd or $SIGNOFF_VDD)", file=sys.stderr)
        return None
    if not args.netlist or not args.header:
        print(f"{prog}: error: --netlist and --header are needed", file=sys.stderr)
        return None
    return args.cell, args.netlist, args.header, args.dir, vdd


def step_pwl(levels, step_ns, ramp_ns):
    """A PWL source text that holds levels[k] (V) through step k and moves to the next level by
    a straight ramp of `ramp_ns` at the start of the step where it changes."""
    points = [(0.0, levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            t = step * step_ns
            points += [(t, levels[step - 1]), (t + ramp_ns, levels[step])]
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"
