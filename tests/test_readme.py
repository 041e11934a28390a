"""README's cell table against the catalog and the committed LEFs."""
import re
from pathlib import Path

import pytest

from avlatch.catalog import all_cells

ROOT = Path(__file__).resolve().parents[1]


class TableError(Exception):
    pass


def cell_sizes(readme):
    """{cell: (width, height)} from the size column (um) of the table under '## Cells'."""
    m = re.search(r"^## Cells\n(.*?)(?=^## |\Z)", readme, re.M | re.S)
    if not m:
        raise TableError("no '## Cells' section")
    rows = [line for line in m.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise TableError("the cell table has no rows")
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    if "cell" not in head or "size (um)" not in head:
        raise TableError(f"the cell table's header is {head}")
    sizes = {}
    for line in rows[2:]:
        cols = [c.strip() for c in line.strip("|").split("|")]
        if len(cols) != len(head):
            raise TableError(f"row {line!r} has {len(cols)} columns, not {len(head)}")
        size = re.fullmatch(r"([\d.]+) x ([\d.]+)", cols[head.index("size (um)")])
        if not size:
            raise TableError(f"row {line!r} has no size W x H")
        sizes[cols[head.index("cell")]] = (float(size[1]), float(size[2]))
    return sizes


def lef_size(path, cell):
    m = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not m:
        raise TableError(f"{path} has no SIZE for {cell}")
    return float(m[1]), float(m[2])


def test_every_cell_has_its_lef_size_in_the_readme():
    sizes = cell_sizes((ROOT / "README.md").read_text())
    assert sorted(sizes) == sorted(all_cells())
    wrong = {cell: (sizes[cell], lef_size(ROOT / "views/lef" / f"{cell}.lef", cell))
             for cell in sizes
             if sizes[cell] != lef_size(ROOT / "views/lef" / f"{cell}.lef", cell)}
    assert not wrong, f"README size against the LEF's: {wrong}"


TABLE = """## Cells

| cell | function | size (um) |
|---|---|---|
| av_x_1 | x | {size} |

## Next
"""


def test_a_size_one_site_off_is_seen(tmp_path):
    lef = tmp_path / "av_x_1.lef"
    lef.write_text("MACRO av_x_1\n  SIZE 5.520 BY 2.720 ;\nEND av_x_1\n")
    assert cell_sizes(TABLE.format(size="5.52 x 2.72"))["av_x_1"] == lef_size(lef, "av_x_1")
    assert cell_sizes(TABLE.format(size="4.60 x 2.72"))["av_x_1"] != lef_size(lef, "av_x_1")


@pytest.mark.parametrize("text", [
    "# no table\n",
    TABLE.format(size="5.52 by 2.72"),
    TABLE.format(size="5.52 x 2.72 | extra"),
    TABLE.replace("size (um)", "area"),
])
def test_a_garbled_table_fails(text):
    with pytest.raises(TableError):
        cell_sizes(text)


def test_a_lef_without_the_macro_fails(tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text("MACRO av_y_1\n  SIZE 5.520 BY 2.720 ;\nEND av_y_1\n")
    with pytest.raises(TableError):
        lef_size(lef, "av_x_1")
