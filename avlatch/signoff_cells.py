"""signoff's [[cell]] entries, written from the catalog: each cell whose inputs are restricted gets
its `legal` expression, the very text of the catalog's CellType.legal, so the set signoff's logic
and arcs checks apply is the one the characteriser and the hold bench walk.

    avlatch signoff-cells --out build/cells.toml   (`make drawn`; `make views` installs it as
                                                    signoff/cells.toml, which signoff/avlatch.toml
                                                    includes)
"""
import argparse
import sys
from pathlib import Path

from .catalog import all_cells, lookup
from .function import FunctionError, of_outputs

HEADER = """# signoff/cells.toml: signoff's [[cell]] entries of the avlatch cells whose inputs are restricted.
# Written by avlatch.signoff_cells from avlatch/catalog.py (CellType.legal); do not edit:
# `make views` rewrites it, and signoff's [[rebuilt]] compares it with build/cells.toml.
"""


def cell_entries(cells):
    """The TOML text of the [[cell]] entries of `cells` whose legal set is not every vector."""
    parts = [HEADER]
    for cell in cells:
        ct, _ = lookup(cell)
        legal = (ct.legal or "1").strip()
        if legal == "1":
            continue
        of_outputs(ct)       # parses the expression over the cell's inputs
        if '"' in legal or "\\" in legal:
            raise FunctionError(f"{cell}: legal expression {legal!r} cannot be a TOML basic string")
        parts.append(f'\n[[cell]]\nname = "{cell}"\nlegal = "{legal}"\n')
    return "".join(parts)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch signoff-cells", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="*", help="default: every cell of the catalog")
    args = ap.parse_args(argv)
    try:
        text = cell_entries(args.cells or all_cells())
    except FunctionError as err:
        print(f"avlatch signoff-cells: error: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"avlatch signoff-cells: wrote {args.out}")
    return 0
