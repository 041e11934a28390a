"""Shared test set-up: the project root on sys.path, so the tests import this checkout; the
extracted netlist of av_c2_1 for the tests that simulate it."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """av_c2_1 as `signoff extract` writes it (from the committed layout)."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice must be on PATH for these tests")
    out = tmp_path_factory.mktemp("extract")
    subprocess.run(["signoff", "extract", "signoff/avlatch.toml", "--out", str(out / "log"),
                    "--to", str(out / "net"), "av_c2_1"], cwd=ROOT, check=True,
                   capture_output=True)
    return out / "net" / "av_c2_1.spice"
