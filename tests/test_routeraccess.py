import os
from pathlib import Path

import pytest

from avlatch import routeraccess

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/routeraccess"


def test_pocketed_pin_has_no_access_in_either_orientation(tmp_path):
    missing = routeraccess.check([CASES / "av_drmux2_1_pocket.lef"], tmp_path, jobs=2)
    assert missing == [("av_drmux2_1", "R0", "A1_T"), ("av_drmux2_1", "MX", "A1_T")]


def test_library_cells_have_access_on_every_pin(tmp_path):
    lefs = sorted((ROOT / "views/lef").glob("*.lef"))
    assert lefs
    assert routeraccess.check(lefs, tmp_path, jobs=2) == []


def test_output_naming_a_pin_or_finishing_is_read():
    named = "[ERROR DRT-0073] No access point for u0/B (av_c2_1).\nError: access.tcl, 9 DRT-0073\n"
    assert routeraccess.judge(named, ["A", "B", "X"]) == ["B"]
    assert routeraccess.judge("...\nPIN_ACCESS_DONE\n", ["A", "B", "X"]) == []


@pytest.mark.parametrize("output", ["", "[ERROR ORD-2013] instance u0 LEF master x not found.\n"])
def test_run_that_neither_finished_nor_named_a_pin_fails(output):
    with pytest.raises(routeraccess.RouterAccessError, match="did not finish"):
        routeraccess.judge(output, ["A"])


def test_pin_the_lef_lacks_fails():
    with pytest.raises(routeraccess.RouterAccessError, match="lacks: Z"):
        routeraccess.judge("[ERROR DRT-0073] No access point for u0/Z (c).\n", ["A"])


@pytest.mark.parametrize("name, match", [("absent.lef", "no such LEF"),
                                         ("../pinaccess/no_macro.lef", "no MACRO"),
                                         ("../pinaccess/no_signal.lef", "no signal pin")])
def test_lef_it_cannot_judge_fails(name, match, tmp_path):
    with pytest.raises(routeraccess.RouterAccessError, match=match):
        routeraccess.check([CASES / name], tmp_path)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(routeraccess.RouterAccessError, match="openroad is not on PATH"):
        routeraccess.check([CASES / "av_drmux2_1_pocket.lef"], tmp_path)


def test_command_with_a_relative_folder_runs(tmp_path):
    import subprocess
    import sys
    lef = ROOT / "views/lef/av_c2_1.lef"
    run = subprocess.run([sys.executable, "-m", "avlatch", "routeraccess", str(lef), "--dir", "runs",
                          "--jobs", "1"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "pins_without_access = 0"
