"""The drawn stage of one cell stops, naming the cell and the cause, and writes no view, when the
kit, a tool or the layout path fails; a clean build writes every view."""
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch import build, catalog

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ("cdl", "gds", "mag", "lef")


def views_written(out):
    return sorted(str(p.relative_to(out)) for p in Path(out).rglob("*") if p.is_file())


def run_build(tmp_path, env_changes, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **env_changes)
    env = {k: v for k, v in env.items() if v is not None}
    return subprocess.run([sys.executable, "-m", "avlatch", "build", *args, "--build",
                           str(tmp_path / "out")], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_clean_build_writes_every_view(tmp_path):
    run = run_build(tmp_path, {}, "av_c2", "--drive", "1")
    assert run.returncode == 0, run.stderr
    assert views_written(tmp_path / "out") == sorted(
        f"{v}/av_c2_1{e}" for v, e in build.VIEWS.items())


def test_missing_pdk_root_stops_naming_the_cell(tmp_path):
    run = run_build(tmp_path, {"PDK_ROOT": None}, "av_c2", "--drive", "1")
    assert run.returncode != 0
    assert "av_c2_1: PDK_ROOT is not set" in run.stderr
    assert views_written(tmp_path / "out") == []


def test_pdk_root_without_the_kit_stops(tmp_path):
    run = run_build(tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")}, "av_c2", "--drive", "1")
    assert run.returncode != 0 and "av_c2_1: no sky130A under PDK_ROOT" in run.stderr
    assert views_written(tmp_path / "out") == []


def test_missing_magic_stops_naming_the_tool(tmp_path):
    run = run_build(tmp_path, {"PATH": "/usr/bin:/bin"}, "av_c2", "--drive", "1")
    assert run.returncode != 0
    assert "av_c2_1: the tool magic is not on PATH" in run.stderr
    assert views_written(tmp_path / "out") == []


def test_magic_failing_after_the_gds_leaves_no_view(tmp_path):
    """Magic fails once the GDS exists: neither the GDS nor the CDL of that run may stay."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'magic: fake failure' >&2\nexit 1\n")
    (fake / "magic").chmod(0o755)
    run = run_build(tmp_path, {"PATH": f"{fake}:{os.environ['PATH']}"}, "av_c2", "--drive", "1")
    assert run.returncode != 0
    assert "av_c2_1:" in run.stderr and "Magic" in run.stderr
    assert views_written(tmp_path / "out") == []


def test_lclayout_failure_stops_naming_the_cell(tmp_path, monkeypatch):
    """A cell recorded on the lclayout path whose lclayout run fails: no view is written."""
    ct = catalog.CELL_TYPES["av_c2"]
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2", dataclasses.replace(ct, layout_path={1: "lclayout"}))
    fake = tmp_path / "lclayout"
    fake.write_text("#!/bin/sh\necho 'Failed to route' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("AVLATCH_LCLAYOUT", str(fake))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(build.BuildError, match=r"^av_c2_1: lclayout"):
        build.build_cell("av_c2", 1, tmp_path / "out")
    assert views_written(tmp_path / "out") == []


@pytest.mark.parametrize("args", [["av_nokind", "--drive", "1"], ["av_c2", "--drive", "9"]])
def test_unknown_type_or_drive_writes_nothing(tmp_path, args):
    run = run_build(tmp_path, {}, *args)
    assert run.returncode != 0 and ("unknown cell type" in run.stderr or "no drive" in run.stderr)
    assert views_written(tmp_path / "out") == []
