"""The poly.2 fault (tests/faults/poly2_cut.patch, DR-2): planted in a copy of the package, it
changes the GDS that the fallback generator draws for av_c2_1, and draws poly closer than the
rule; the clean copy keeps every poly gap at poly.2 or more."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/poly2_cut.patch"
POLY = (66, 20)


def draw_in_copy(tmp_path, name, patch=None):
    """av_c2_1 drawn by the fallback generator of a copy of avlatch/ (patched if asked)."""
    copy = tmp_path / name
    shutil.copytree(ROOT / "avlatch", copy / "avlatch", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    out = copy / "av_c2_1.gds"
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "avlatch.layout.fallback", "av_c2_1", "-o", str(out)],
                   cwd=copy, env=env, check=True, capture_output=True)
    return out


def least_poly_gap_um(gds):
    """The least poly-to-poly gap (um); infinity when no two poly shapes are within 0.5 um."""
    ly = db.Layout()
    ly.read(str(gds))
    poly = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*POLY))).merged()
    # every pair of edges closer than 0.5 um, then the least distance among them
    pairs = poly.space_check(round(0.5 / ly.dbu))
    return min((e.distance() * ly.dbu for e in pairs.each()), default=float("inf"))


def test_patch_says_it_is_a_deliberate_test_bug():
    assert "deliberate test bug" in "".join(PATCH.read_text().splitlines(True)[:3])


def test_faulted_gds_differs_and_cuts_poly_spacing(tmp_path):
    clean = draw_in_copy(tmp_path, "clean")
    faulted = draw_in_copy(tmp_path, "faulted", PATCH)
    assert clean.read_bytes() != faulted.read_bytes()
    assert least_poly_gap_um(clean) >= 0.21 - 1e-9          # poly.2 of the clean table
    assert least_poly_gap_um(faulted) < 0.21 - 1e-9         # the cut gap is drawn


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text(PATCH.read_text().replace('"poly.2": 0.21', '"poly.2": 0.99'))
    with pytest.raises(subprocess.CalledProcessError):
        draw_in_copy(tmp_path, "bad", bad)
