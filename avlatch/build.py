"""The drawn stage of one cell: catalog -> CDL -> layout on the cell's recorded path -> GDS ->
.mag, LEF, all under build/. The Verilog, whose specify delays come from the Liberty, is written
by the characterised stage (`avlatch verilog`). Views are written to a scratch folder first and
moved into place only when every step went through, so a failure leaves no half-written view."""
import importlib
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import netlist
from .catalog import CatalogError, lookup

BUILD = Path("build")
VIEWS = {"cdl": ".cdl", "gds": ".gds", "mag": ".mag", "lef": ".lef"}
LAYOUT_PATHS = ("lclayout", "fallback")


class BuildError(Exception):
    """A step of a cell's build failed; the message names the cell and the cause."""


def _preflight(cell):
    if not os.environ.get("PDK_ROOT"):
        raise BuildError(f"{cell}: PDK_ROOT is not set (the sky130A kit is needed)")
    if not (Path(os.environ["PDK_ROOT"]) / "sky130A").is_dir():
        raise BuildError(f"{cell}: no sky130A under PDK_ROOT={os.environ['PDK_ROOT']}")
    if shutil.which("magic") is None:
        raise BuildError(f"{cell}: the tool magic is not on PATH")
    try:
        importlib.import_module("klayout.db")
    except ImportError:
        raise BuildError(f"{cell}: the Python module klayout is missing") from None


def _draw(path, cell, out_gds, search=False, limit=None):
    """The cell's GDS from the layout path the catalog records for it (DR-2); returns the
    placements tried, where the path counts them."""
    if path == "fallback":
        from .layout import fallback
        return fallback.build(cell, out_gds, search=search, limit=limit).tried
    else:
        from .layout import lclayout_run
        lclayout_run.run(cell, gds_dir=Path(out_gds).parent)
        return None


def _ports(ct):
    """(name, direction, use) of each port, in hd order, for the LEF."""
    rows = []
    for p in ct.ports:
        if p in ct.inputs:
            rows.append((p, "INPUT", "SIGNAL"))
        elif p in ct.outputs:
            rows.append((p, "OUTPUT", "SIGNAL"))
        else:
            rows.append((p, "INOUT", "GROUND" if p in ("VGND", "VNB") else "POWER"))
    return rows


def build_cell(cell_type, drive, build=BUILD, search=False, limit=None):
    """Write every drawn view of one cell under build/; return the cell name and the placements
    tried. search draws it without its recorded placement, limit caps the placements tried."""
    try:
        ct, drive = lookup(cell_type, drive)
    except CatalogError as err:
        raise BuildError(str(err)) from None
    cell = f"{ct.name}_{drive}"
    _preflight(cell)
    path = ct.layout_path.get(drive)
    if path not in LAYOUT_PATHS:
        raise BuildError(f"{cell}: the catalog records no known layout path ({path!r})")
    if search and path != "fallback":
        raise BuildError(f"{cell}: only the fallback layout path has a search; the catalog "
                         f"records {path}")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{cell}_", dir=build) as tmp:
        out = {view: Path(tmp) / f"{cell}{ext}" for view, ext in VIEWS.items()}
        out["cdl"].write_text(netlist.cdl(cell))
        try:
            tried = _draw(path, cell, out["gds"], search, limit)
            from .magic import gds_to_mag
            gds_to_mag(cell, out["gds"], out["mag"])
            from .lef import write_lef
            write_lef(out["gds"], cell, _ports(ct), out["lef"])
        except BuildError:
            raise
        except Exception as err:   # any tool's failure stops the build, named
            raise BuildError(f"{cell}: {path} layout path failed: {err}") from err
        for view, src in out.items():
            if not src.is_file():
                raise BuildError(f"{cell}: no {view} view was written")
        for view, src in out.items():
            dest = build / view / src.name
            dest.parent.mkdir(parents=True, exist_ok=True)
            os.replace(src, dest)
    return cell, tried


def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="avlatch build", description=__doc__)
    ap.add_argument("cell_type")
    ap.add_argument("--drive", type=int, required=True)
    ap.add_argument("--build", default=str(BUILD))
    ap.add_argument("--search", action="store_true",
                    help="draw the cell without its recorded placement, and print the "
                         "placements tried and the time taken")
    ap.add_argument("--limit", type=int, help="placements to try at most")
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        cell, tried = build_cell(args.cell_type, args.drive, args.build, args.search, args.limit)
    except BuildError as err:
        print(f"avlatch build: {err}", file=sys.stderr)
        if args.search:
            print(f"seconds = {time.monotonic() - start:.1f}")
        return 1
    print(f"avlatch build: {cell}: views written under {args.build}/")
    if args.search:
        print(f"placements_tried = {tried}")
        print(f"seconds = {time.monotonic() - start:.1f}")
    return 0
