"""Shared test set-up: the project root on sys.path, so the tests import this checkout; extracted
netlists for the tests that simulate a cell."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def extract_cell(cell, out):
    """`cell` as `signoff extract` writes it from the committed layout, under the folder `out`."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice must be on PATH for these tests")
    subprocess.run(["signoff", "extract", "signoff/avlatch.toml", "--out", str(out / "log"),
                    "--to", str(out / "net"), cell], cwd=ROOT, check=True, capture_output=True)
    return out / "net" / f"{cell}.spice"


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """av_c2_1 as `signoff extract` writes it (from the committed layout)."""
    return extract_cell("av_c2_1", tmp_path_factory.mktemp("extract"))
