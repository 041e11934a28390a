"""The lclayout technology part of avlatch/tech/sky130a.py and the lclayout runner.

The tech file is loaded the way lclayout loads it (a source file, not the package), so a cut made
to a rule in the file (as the poly.2 fault of architecture section 5 makes it) is what is read.
"""
import importlib.machinery
import os
import re
import sys
import types
from pathlib import Path

import pytest

from avlatch.layout import lclayout_run
from avlatch.tech import sky130a

ROOT = Path(__file__).resolve().parents[1]
TECH = ROOT / "avlatch" / "tech" / "sky130a.py"


def load_tech(path):
    """Execute a tech file as lclayout's tech_util.load_tech_file does."""
    loader = importlib.machinery.SourceFileLoader("lclayout_tech", str(path))
    module = types.ModuleType(loader.name)
    loader.exec_module(module)
    return module


def cut_rule(tmp_path, name, value):
    """A copy of the tech file with one RULES entry set to value (um)."""
    text = TECH.read_text()
    pattern = r'("%s":\s*)[0-9.]+' % re.escape(name)
    cut, count = re.subn(pattern, r"\g<1>%s" % value, text, count=1)
    assert count == 1, f"rule {name} not found in {TECH}"
    path = tmp_path / "sky130a_cut.py"
    path.write_text(cut)
    return path


def test_tech_imports_and_spacings_come_from_rules():
    tech = load_tech(TECH)
    assert tech.min_spacing[("poly", "poly")] == round(sky130a.RULES["poly.2"] * 1000)
    assert tech.min_spacing[("metal1", "metal1")] == round(sky130a.RULES["li.3"] * 1000)
    assert tech.unit_cell_height == round(sky130a.TEMPLATE["height"] * 1000)
    assert tech.unit_cell_width == round(sky130a.TEMPLATE["site_width"] * 1000)
    assert tech.pin_layer == "metal1" and tech.output_map["metal1"] == (67, 20)   # pins on li1
    assert tech.grid_ys == sorted(set(tech.grid_ys)) and tech.grid_ys[0] == 0
    assert tech.grid_ys[-1] == tech.unit_cell_height


def test_poly_spacing_follows_a_cut_to_poly2(tmp_path):
    cut = load_tech(cut_rule(tmp_path, "poly.2", 0.2))
    assert cut.RULES["poly.2"] == 0.2
    assert cut.min_spacing[("poly", "poly")] == 200
    # the rows' distance from the cell edge follows it too (half poly.2 beyond the end cap)
    assert cut.transistor_offset_y == cut.gate_extension + 100


def test_poly_spacing_follows_a_monkeypatched_rule(monkeypatch):
    monkeypatch.setitem(sky130a.RULES, "poly.2", 0.2)
    tables = sky130a.lclayout_tables(sky130a.RULES, sky130a.TEMPLATE)
    assert tables["min_spacing"][("poly", "poly")] == 200


def test_a_missing_rule_is_an_error_not_a_default():
    rules = dict(sky130a.RULES)
    del rules["poly.2"]
    with pytest.raises(KeyError):
        sky130a.lclayout_tables(rules, sky130a.TEMPLATE)


def test_deck_models_renamed_for_lclayouts_lvs_only():
    deck = ("* header\n.subckt c A VGND VPWR X\n"
            "MN0 X A VGND VGND nfet W=0.65u L=0.15u\nMP0 X A VPWR VPWR pfet W=1u L=0.15u\n.ends c\n")
    out = lclayout_run.deck_for_lclayout(deck)
    assert "MN0 X A VGND VGND nmos W=0.65u L=0.15u" in out
    assert "MP0 X A VPWR VPWR pmos W=1u L=0.15u" in out
    assert out.count("\n") == deck.count("\n")


@pytest.fixture
def dirs(tmp_path):
    return {"run_root": tmp_path / "run", "gds_dir": tmp_path / "gds"}


def test_missing_deck_fails_with_the_cell_named(dirs, tmp_path):
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: lclayout deck .* not found"):
        lclayout_run.run("av_c2_1", deck=tmp_path / "nothing.sp", **dirs)
    assert not (dirs["gds_dir"] / "av_c2_1.gds").exists()


def test_unknown_cell_fails_with_the_cell_named(dirs):
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_nocell_1: no lclayout deck"):
        lclayout_run.run("av_nocell_1", **dirs)


def _fake_lclayout(tmp_path, body):
    script = tmp_path / "fake_lclayout.py"
    script.write_text(body)
    return f"{sys.executable} {script}"


def test_failing_lclayout_writes_no_gds_and_removes_a_stale_one(dirs, tmp_path, monkeypatch):
    fake = _fake_lclayout(tmp_path, "import sys\nprint('Traceback (most recent call last):')\n"
                                    "print('AssertionError: Routing graph is not connected.')\nsys.exit(1)\n")
    monkeypatch.setenv("AVLATCH_LCLAYOUT", fake)
    dirs["gds_dir"].mkdir(parents=True)
    stale = dirs["gds_dir"] / "av_c2_1.gds"
    stale.write_bytes(b"old")
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: lclayout exited 1: .*not connected"):
        lclayout_run.run("av_c2_1", **dirs)
    assert list(dirs["gds_dir"].iterdir()) == []


def test_exit_zero_with_a_failure_line_still_fails(dirs, tmp_path, monkeypatch):
    # lclayout 0.0.18 can log an error and still exit 0; the log decides too.
    fake = _fake_lclayout(tmp_path, "print('2026-12-19 00:00:00       router    ERROR: "
                                    "Net \\'X\\' has no routing terminal.')\n")
    monkeypatch.setenv("AVLATCH_LCLAYOUT", fake)
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: lclayout: Net 'X' has no routing terminal"):
        lclayout_run.run("av_c2_1", **dirs)
    assert not (dirs["gds_dir"] / "av_c2_1.gds").exists()


def test_exit_zero_without_gds_fails(dirs, tmp_path, monkeypatch):
    monkeypatch.setenv("AVLATCH_LCLAYOUT", _fake_lclayout(tmp_path, "pass\n"))
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: lclayout wrote no GDS"):
        lclayout_run.run("av_c2_1", **dirs)


def test_missing_lclayout_command_fails(dirs, monkeypatch):
    monkeypatch.setenv("AVLATCH_LCLAYOUT", "/nonexistent/lclayout")
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: cannot start lclayout"):
        lclayout_run.run("av_c2_1", **dirs)
    assert not (dirs["gds_dir"] / "av_c2_1.gds").exists()


LCLAYOUT = Path(sys.executable).parent / "lclayout"


def test_real_lclayout_on_a_transistor_it_cannot_place_writes_no_gds(dirs, tmp_path):
    # A pfet only 0.2 um wide: lclayout widens it to difftap.2, its LVS then finds W 0.42 against
    # 0.2 and fails; no GDS may come out.
    deck = tmp_path / "bad.sp"
    deck.write_text(".subckt av_c2_1 A VGND VPWR X\nMN0 X A VGND VGND nfet W=0.65u L=0.15u\n"
                    "MP0 X A VPWR VPWR pfet W=0.2u L=0.15u\n.ends av_c2_1\n")
    with pytest.raises(lclayout_run.LclayoutError, match=r"^av_c2_1: lclayout"):
        lclayout_run.run("av_c2_1", deck=deck, **dirs)
    assert not (dirs["gds_dir"] / "av_c2_1.gds").exists()


@pytest.mark.xfail(reason="lclayout 0.0.18 does not route av_c2_1 at the 2.72 um template "
                          "(reports/layout-paths.md); a listed miss, run every time (about 3 min)", strict=False)
def test_real_lclayout_lays_out_av_c2_1(dirs):
    assert LCLAYOUT.exists(), "lclayout is not installed beside this Python"
    gds = lclayout_run.run("av_c2_1", **dirs)
    assert gds.is_file()
