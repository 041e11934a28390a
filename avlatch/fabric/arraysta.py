"""The NULL study's timing figures again, from OpenSTA on the routed array with its parasitics.

    avlatch arraysta RESULTS_DIR [--lib LIB ...]      prints name = value lines, ns

latency_ns is the slowest path from x_t[0] rising to z_t[0] rising, and cycle_ns the slowest
x_t[0] rise to x_ack[0] fall plus x_t[0] fall to x_ack[0] rise: the transient's two figures
with an environment of no delay, over every configuration rather than the xor's.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .nullstudy import KIT_LIB

ROOT = Path(__file__).resolve().parents[2]
TCL = ROOT / "avlatch" / "fabric" / "sta_paths.tcl"
# the Liberty the flow read, not the installed copy in views/
OWN_LIB = ROOT / "build" / "lib" / "avlatch__tt_025C_1v80.lib"
PATHS = ("data_to_output", "data_to_ack", "null_to_ack")


class StaError(Exception):
    """A run that did not end or a path it did not find."""


def figures(text):
    """{path: ns} of the script's output; every path must be there with a number."""
    got = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not m:
            raise StaError(f"unread line in the paths' output: {line!r}")
        got[m.group(1)] = m.group(2)
    out = {}
    for name in PATHS:
        if name not in got:
            raise StaError(f"no {name} in the paths' output")
        try:
            out[name] = float(got[name])
        except ValueError:
            raise StaError(f"{name} = {got[name]}: OpenSTA found no such path") from None
    return {"latency_ns": out["data_to_output"],
            "cycle_ns": out["data_to_ack"] + out["null_to_ack"]}


def run(results, libs, top="6_final"):
    results = Path(results)
    files = {"ODB": results / f"{top}.odb", "SPEF": results / f"{top}.spef",
             "SDC": results / f"{top}.sdc"}
    missing = [str(p) for p in (*files.values(), *map(Path, libs)) if not p.is_file()]
    if missing:
        raise StaError(f"missing {', '.join(missing)}")
    if shutil.which("openroad") is None:
        raise StaError("openroad is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "paths.txt"
        env = dict(os.environ, LIBS=" ".join(str(Path(p).resolve()) for p in libs), OUT=str(out),
                   **{k: str(v.resolve()) for k, v in files.items()})
        try:
            ran = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(TCL)],
                                 env=env, cwd=folder, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise StaError("openroad did not end within 600 s") from None
        if ran.returncode != 0 or not out.is_file():
            raise StaError(f"openroad (exit {ran.returncode}): "
                           f"{(ran.stderr or ran.stdout).strip()[-400:]}")
        return figures(out.read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch arraysta", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("results")
    ap.add_argument("--lib", action="append", help="Liberty files (default: ours and the kit's tt)")
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    libs = args.lib or [f"{root}/{KIT_LIB}", str(OWN_LIB)]
    try:
        figs = run(args.results, libs)
    except StaError as err:
        print(f"avlatch arraysta: error: {err}", file=sys.stderr)
        return 1
    for key, value in figs.items():
        print(f"{key} = {value:.4f}")
    return 0
