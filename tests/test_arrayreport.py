"""reports/array.md's reader of the study outputs and its leakage bound."""
from pathlib import Path

import pytest

from avlatch.fabric import arrayreport
from avlatch.fabric.arrayreport import ReportError

ROOT = Path(__file__).resolve().parents[1]

UTIL = "points = 0.50:pass 0.73:pass 0.84:fail\nroutes = 0.83:4 0.82:0\nhighest_utilisation = 0.82\n"
NULL = "transient_nw = 12.5\nliberty_nw = 10.0\ncycle_ns = 3.2\nlatency_ns = 1.1\n"


def test_the_outputs_are_read(tmp_path):
    (tmp_path / "u.txt").write_text(UTIL)
    got = arrayreport.figures(tmp_path / "u.txt", numbers=["highest_utilisation"],
                              words=["points", "routes"])
    assert got == {"highest_utilisation": 0.82, "points": "0.50:pass 0.73:pass 0.84:fail",
                   "routes": "0.83:4 0.82:0"}


@pytest.mark.parametrize("text, match", [
    (UTIL.replace("highest_utilisation = 0.82\n", ""), "no highest_utilisation"),
    (UTIL.replace("0.82\n", "x\n"), "not a number"),
    ("", "no highest_utilisation")])
def test_a_missing_or_garbled_output_fails(tmp_path, text, match):
    (tmp_path / "u.txt").write_text(text)
    with pytest.raises(ReportError, match=match):
        arrayreport.figures(tmp_path / "u.txt", numbers=["highest_utilisation"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no study output"):
        arrayreport.figures(tmp_path / "none.txt", numbers=["cycle_ns"])


@pytest.mark.parametrize("transient, liberty, within", [
    (15.0, 10.0, True), (10.0, 15.0, True),          # at the bound, either way
    (15.1, 10.0, False), (10.0, 15.1, False),         # just past it, either way
    (10.0, 10.0, True)])
def test_the_bound_holds_in_both_orders(transient, liberty, within):
    ratio, ok = arrayreport.agreement(transient, liberty)
    assert ratio == pytest.approx(transient / liberty) and ok is within


def test_a_zero_or_negative_figure_fails():
    with pytest.raises(ReportError):
        arrayreport.agreement(0.0, 10.0)
    with pytest.raises(ReportError):
        arrayreport.agreement(10.0, -1.0)


def figs(**changes):
    base = {"core_area_um2": 1000.0, "design_area_um2": 700.0, "instances": 200, "av_instances": 100,
            "tap_cells": 20, "route_violations": 0, "highest_utilisation": 0.90, "grid_top": 0.95,
            "transient_nw": 12.0, "liberty_nw": 10.0, "leakage_ratio": 1.2, "cycle_ns": 3.0,
            "latency_ns": 1.0, "points": "0.50:pass", "routes": "0.90:0", "leakage_agrees": True,
            "sta_cycle_ns": 2.5, "sta_latency_ns": 0.9, "timing_agrees": True}
    base.update(changes)
    return base


def test_a_utilisation_at_the_grids_top_is_a_lower_bound():
    text = arrayreport.report({"av": figs(), "kit": figs(highest_utilisation=0.95)}, "run")
    row = next(line for line in text.splitlines() if line.startswith("| highest utilisation"))
    assert row == "| highest utilisation routed with no violation | 0.90 | 0.95 or more (the grid's top) | - |"
    text = arrayreport.report({"av": figs(highest_utilisation=0.95), "kit": figs()}, "run")
    row = next(line for line in text.splitlines() if line.startswith("| highest utilisation"))
    assert row == "| highest utilisation routed with no violation | 0.95 or more (the grid's top) | 0.90 | - |"
    text = arrayreport.report({"av": figs(highest_utilisation=0.81), "kit": figs()}, "run")
    assert "| highest utilisation routed with no violation | 0.81 | 0.90 | 0.90 |" in text


def test_the_instances_of_each_cell_are_listed_for_both_versions():
    text = arrayreport.report({"av": figs(cells={"av_c2_1": 16, "sky130_fd_sc_hd__or2_1": 8}),
                               "kit": figs(cells={"sky130_fd_sc_hd__o21a_1": 16})}, "run")
    assert "| av | av_c2_1 | 16 |\n| av | sky130_fd_sc_hd__or2_1 | 8 |\n| kit | sky130_fd_sc_hd__o21a_1 | 16 |" in text


@pytest.mark.parametrize("transient, sta, within", [
    (6.0, 4.0, True), (4.0, 6.0, True),               # at the bound, either way
    (6.1, 4.0, False), (4.0, 6.1, False),             # just past it, either way
    (2.75, 4.50, False)])                             # the av latency by the NULL edge
def test_the_timing_bound_holds_in_both_orders(transient, sta, within):
    assert arrayreport.agreement(transient, sta, arrayreport.TIMING_BOUND)[1] is within


def test_a_study_folder_without_the_sta_output_fails(tmp_path):
    for version in ("av", "kit"):
        (tmp_path / f"utilisation_{version}.txt").write_text(UTIL + "grid_top = 0.95\n")
        (tmp_path / f"null_{version}.txt").write_text(NULL)
    fixture = ROOT / "tests" / "fixtures" / "block"
    block = tmp_path / "run"
    block.mkdir()
    (block / "6_final.def").write_text((fixture / "ncl_pipeline_av.def").read_text())
    (block / "6_report.log").write_text((fixture / "6_report.log").read_text())
    (block / "5_2_route.log").write_text("Number of violations = 0.\n")
    with pytest.raises(ReportError, match="sta_av.txt"):
        arrayreport.collect(block, block, tmp_path, "av")
    (tmp_path / "sta_av.txt").write_text("latency_ns = 1.0\ncycle_ns = 3.0\n")
    figs = arrayreport.collect(block, block, tmp_path, "av")
    assert figs["timing_agrees"] and figs["leakage_agrees"]
    (tmp_path / "sta_av.txt").write_text("latency_ns = 1.0\ncycle_ns = 1.9\n")
    assert not arrayreport.collect(block, block, tmp_path, "av")["timing_agrees"]
