"""Lay out one cell with lclayout 0.0.18 and the tech file avlatch/tech/sky130a.py.

    python -m avlatch.layout.lclayout_run CELL [--deck FILE]

Runs `lclayout` on the cell's lclayout deck (avlatch.netlist.lclayout_deck, or --deck) in
build/lclayout/CELL/, hands its GDS to the post-process (avlatch/layout/template.py, when it
exists) and only then writes build/gds/CELL.gds, in one rename. Any failure (no deck, lclayout's
exit status, a traceback or a failure line in its log, no GDS, a post-process error) stops with
the cell and the cause named, and leaves no build/gds/CELL.gds behind (a stale one is removed, so
nothing downstream takes an old layout for the new one).
"""
import argparse
import importlib
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH = ROOT / "avlatch" / "tech" / "sky130a.py"
RUN_ROOT = ROOT / "build" / "lclayout"
GDS_DIR = ROOT / "build" / "gds"

TIMEOUT_S = 600             # wall limit for one lclayout run; the work limit is ROUTE_MAX_ITER
ROUTE_MAX_ITER = 1000       # lclayout's PathFinder iterations (its default)
PLACE_CANDIDATES = 4        # placements lclayout tries before it gives up routing

# Lines of lclayout's log or output that mean it failed, whatever its exit status says.
FAILURE_MARKS = (
    "has no routing terminal",
    "Nets without terminals",
    "Routing graph is not connected",
    "Failed to create layout",
    "LVS check failed",
    "failed to create layout",
    "Traceback (most recent call last)",
)


class LclayoutError(Exception):
    """lclayout or the post-process failed for a cell; the message names the cell and the cause."""


def lclayout_command():
    """The lclayout command line: $AVLATCH_LCLAYOUT, else the one beside this Python, else PATH."""
    override = os.environ.get("AVLATCH_LCLAYOUT")
    if override:
        return shlex.split(override)
    beside = Path(sys.executable).parent / "lclayout"
    if beside.exists():
        return [str(beside)]
    found = shutil.which("lclayout")
    if found:
        return [found]
    raise LclayoutError("lclayout is not installed (not beside %s, not on PATH)" % sys.executable)


# lclayout's own LVS names the devices it extracts NMOS and PMOS and compares device classes by
# name, so a deck with models nfet/pfet fails it on every cell (inverter deck, 2026-12-19); the run
# copy names them nmos/pmos, which lclayout types the same way (by the first letter).
_MODEL_FOR_LCLAYOUT = {"nfet": "nmos", "pfet": "pmos"}


def deck_for_lclayout(text):
    """The deck as lclayout is given it: M cards' models renamed for its LVS, nothing else."""
    out = []
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if fields and fields[0][:1] in "mM" and len(fields) >= 6:
            model = fields[5]
            if model.lower() in _MODEL_FOR_LCLAYOUT:
                line = re.sub(r"(?<=\s)%s(?=\s|$)" % re.escape(model),
                              _MODEL_FOR_LCLAYOUT[model.lower()], line, count=1)
        out.append(line)
    return "".join(out)


def _deck_text(cell, deck):
    if deck is not None:
        deck = Path(deck)
        if not deck.is_file():
            raise LclayoutError(f"{cell}: lclayout deck {deck} not found")
        return deck.read_text()
    from avlatch import netlist
    try:
        return netlist.lclayout_deck(cell)
    except Exception as exc:     # an unknown cell or a malformed catalog entry
        raise LclayoutError(f"{cell}: no lclayout deck: {exc}") from exc


# Layers of lclayout's output that the row template redraws to the kit's edge contract: lclayout's
# own nwell (its pfet well boxes and half-cell well), its li1 pin shapes and labels (the template
# draws pins as ct.1 squares with labels, and the supply labels), and its prBoundary.
_REDRAWN = ((64, 20), (67, 5), (67, 16), (235, 4))
_SUPPLIES = ("VGND", "VPWR")


def _post_process(cell, raw_gds, out_gds):
    """Hand lclayout's GDS to avlatch/layout/template.py's apply(), when that module exists."""
    try:
        template = importlib.import_module("avlatch.layout.template")
    except ModuleNotFoundError as exc:
        if exc.name != "avlatch.layout.template":
            raise LclayoutError(f"{cell}: post-process cannot import {exc.name}") from exc
        shutil.copyfile(raw_gds, out_gds)
        return "not run (avlatch/layout/template.py absent): lclayout's raw output"
    try:
        import klayout.db as kdb
        from avlatch.tech.sky130a import RULES
        layout = kdb.Layout()
        layout.read(str(raw_gds))
        top = layout.cell(cell)
        li = lambda gds: layout.layer(*gds)
        outline = kdb.Region(top.shapes(li((235, 4))))
        if outline.is_empty():
            raise LclayoutError(f"{cell}: lclayout's GDS has no prBoundary (235/4) to take the width from")
        width = outline.bbox().width()
        # npc: one full-width strip over the poly contacts (licon on poly), npc.4 beyond them.
        poly_licon = kdb.Region(top.shapes(li((66, 44)))) & kdb.Region(top.shapes(li((66, 20))))
        npc_y = None
        if not poly_licon.is_empty():
            enc = int(round(RULES["npc.4"] * 1000))
            box = poly_licon.bbox()
            npc_y = (box.bottom - enc, box.top + enc)
        # Signal pins: lclayout labels each pin on li1 at one routing node of its wire.
        pins = [(t.text_string, t.text_pos.x, t.text_pos.y)
                for t in top.shapes(li((67, 5))).each() if t.is_text() and t.text_string not in _SUPPLIES]
        for gds in _REDRAWN:
            top.shapes(li(gds)).clear()
        template.apply(layout, top, width, npc_y=npc_y, pins=sorted(pins), probes=())
        layout.write(str(out_gds))
    except LclayoutError:
        raise
    except Exception as exc:
        raise LclayoutError(f"{cell}: post-process failed: {type(exc).__name__}: {exc}") from exc
    if not out_gds.is_file():
        raise LclayoutError(f"{cell}: post-process wrote no GDS")
    return "avlatch/layout/template.py (no state-node probe label: lclayout names no inner net)"


def _check_gds(cell, gds):
    """The GDS must hold a top cell named after the cell; read with KLayout."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise LclayoutError(f"{cell}: cannot read {gds}: klayout module missing") from None
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except Exception as exc:
        raise LclayoutError(f"{cell}: unreadable GDS {gds}: {exc}") from exc
    tops = [c.name for c in layout.top_cells()]
    if tops != [cell]:
        raise LclayoutError(f"{cell}: GDS {gds} has top cells {tops}, not [{cell!r}]")


def run(cell, deck=None, run_root=RUN_ROOT, gds_dir=GDS_DIR, tech=TECH):
    """Lay out `cell`; return the path of build/gds/CELL.gds. Raises LclayoutError."""
    gds_dir = Path(gds_dir)
    final = gds_dir / f"{cell}.gds"
    partial = gds_dir / f".{cell}.partial.gds"   # KLayout picks the format by the suffix
    try:
        return _run(cell, deck, Path(run_root), gds_dir, final, partial, Path(tech))
    except BaseException:
        for path in (partial, final):
            if path.exists():
                path.unlink()
        raise


def _run(cell, deck, run_root, gds_dir, final, partial, tech):
    text = _deck_text(cell, deck)
    run_dir = run_root / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck_path = run_dir / f"{cell}.sp"
    deck_path.write_text(deck_for_lclayout(text))
    log = run_dir / "lclayout.log"
    cmd = lclayout_command() + [
        "--cell", cell, "--netlist", str(deck_path), "--tech", str(tech),
        "--output-dir", str(run_dir), "--log", str(log),
        "--placement-file", str(run_dir / "placement.json"),
        "--route-max-iter", str(ROUTE_MAX_ITER),
        "--place-max-candidates", str(PLACE_CANDIDATES),
    ]
    env = dict(os.environ, PYTHONHASHSEED="0")   # lclayout iterates sets: fix their order
    try:
        proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LclayoutError(f"{cell}: lclayout ran past {TIMEOUT_S} s (log {log})") from None
    except OSError as exc:
        raise LclayoutError(f"{cell}: cannot start lclayout ({cmd[0]}): {exc}") from exc
    (run_dir / "lclayout.out").write_text(proc.stdout + proc.stderr)
    logged = log.read_text() if log.exists() else ""
    seen = proc.stdout + proc.stderr + logged
    cause = _failure_cause(seen)
    if proc.returncode != 0:
        raise LclayoutError(f"{cell}: lclayout exited {proc.returncode}: {cause or 'no message'} (log {log})")
    if cause:
        raise LclayoutError(f"{cell}: lclayout: {cause} (log {log})")
    raw = run_dir / f"{cell}.gds"
    if not raw.is_file():
        raise LclayoutError(f"{cell}: lclayout wrote no GDS (log {log})")
    _check_gds(cell, raw)
    gds_dir.mkdir(parents=True, exist_ok=True)
    how = _post_process(cell, raw, partial)
    _check_gds(cell, partial)
    os.replace(partial, final)
    print(f"lclayout_run: {cell}: {final.relative_to(ROOT) if final.is_relative_to(ROOT) else final}"
          f" (post-process: {how})")
    return final


_LOG_PREFIX = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\s+\S+\s+[A-Z]+: ")


def _failure_cause(text):
    """The most telling failure line of lclayout's output, without its log prefix; '' if none."""
    lines = [_LOG_PREFIX.sub("", line).strip() for line in text.splitlines()]
    if any("Routing failed" in line for line in lines):
        limit = [l for l in lines if "maximum iterations" in l]
        reason = limit[-1] if limit else "Routing failed"
        last = [l for l in lines if l.startswith("failed to create layout")]
        return f"routing failed ({reason})" + (f"; {last[-1]}" if last else "")
    for mark in FAILURE_MARKS:
        for i, line in enumerate(lines):
            if mark in line:
                if mark.startswith("Traceback"):
                    tail = [_LOG_PREFIX.sub("", l).strip() for l in text.splitlines()[i:]
                            if l and not l.startswith(" ")]
                    return tail[-1] if tail else line
                return line
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avlatch.layout.lclayout_run", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--deck", help="an lclayout deck to use instead of avlatch.netlist's")
    args = parser.parse_args(argv)
    try:
        run(args.cell, deck=args.deck)
    except LclayoutError as exc:
        print(f"lclayout_run: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
