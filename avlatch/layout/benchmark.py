"""reports/generator.md: every catalog cell drawn by the fallback's search without its recorded
placement, one process of one thread per cell.

    avlatch generator [CELL ...] --out reports/generator.md --commit HASH [--jobs N] [--limit 200]
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..catalog import all_cells, lookup
from .fallback import SEARCH_LIMIT

ROOT = Path(__file__).resolve().parents[2]
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
FIGURE = re.compile(r"^(placements_tried|seconds) = (\d+(?:\.\d+)?)$", re.M)


# the aim the report counts cells against, beside the limit of placements; never a limit itself
AIM_SECONDS = 120


class BenchmarkError(Exception):
    """A draw whose output lacks its figures."""


def draw(cell, limit):
    """(placements tried or None, seconds, error or None) of one cell's search."""
    ct, drive = lookup(cell)
    with tempfile.TemporaryDirectory(prefix=f"search_{cell}_") as tmp:
        run = subprocess.run([sys.executable, "-m", "avlatch", "build", ct.name, "--drive",
                              str(drive), "--build", tmp, "--search", "--limit", str(limit)],
                             cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, PYTHONPATH=str(ROOT), **ONE_THREAD))
    return figures(cell, run.returncode, run.stdout, run.stderr)


def figures(cell, returncode, stdout, stderr):
    """(placements tried or None, seconds, error or None) from the output of one
    `avlatch build --search`; output without its figures raises BenchmarkError."""
    got = dict(FIGURE.findall(stdout))
    if "seconds" not in got:
        raise BenchmarkError(f"{cell}: the build printed no time: {stderr.strip()[-300:]}")
    if returncode != 0:
        error = stderr.strip().splitlines()[-1] if stderr.strip() else "no message"
        return None, float(got["seconds"]), error
    if "placements_tried" not in got:
        raise BenchmarkError(f"{cell}: the build printed no placements_tried")
    return int(got["placements_tried"]), float(got["seconds"]), None


def report(rows, limit, run_line):
    lines = ["# The layout generator's search, cell by cell", "",
             "Written by avlatch.layout.benchmark (`make generator`); do not edit. Each cell is "
             "drawn by `avlatch build CELL --search`, which leaves out the catalog's recorded "
             "placement, in a process of its own with one thread. The search routes at most "
             f"{limit} placements. The times are wall times of runs made side by side, one per "
             "core.", "", f"Run: {run_line}.", "",
             "| cell | placements tried | seconds | result |", "|---|---|---|---|"]
    for cell, (tried, seconds, error) in rows:
        result = "drawn" if error is None else f"not drawn: {error}"
        lines.append(f"| {cell} | {tried if tried is not None else '-'} | {seconds:.0f} | "
                     f"{result} |")
    drawn = [r for _c, r in rows if r[2] is None]
    within = [r for r in drawn if r[0] <= limit and r[1] <= AIM_SECONDS]
    lines += ["", f"{len(drawn)} of {len(rows)} cells drawn; {len(within)} within {limit} "
              f"placements and 2 minutes."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch generator", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", required=True)
    ap.add_argument("--commit", required=True, help="the commit the run started from")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--limit", type=int, default=SEARCH_LIMIT)
    args = ap.parse_args(argv)
    cells = args.cells or all_cells()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda c: draw(c, args.limit), cells))
    rows = list(zip(cells, results))
    for cell, (tried, seconds, error) in rows:
        print(f"{cell}: placements_tried = {tried}, seconds = {seconds:.1f}"
              + (f", not drawn: {error}" if error else ""))
    run_line = (f"`make generator` at commit {args.commit}, {datetime.date.today().isoformat()}, "
                f"{args.jobs} processes side by side")
    Path(args.out).write_text(report(rows, args.limit, run_line))
    print(f"avlatch generator: wrote {args.out}")
    return 0
