"""Figures of a routed block (avlatch.fabric.summary): a made-up DEF worked by hand, ORFS's
utilisation line, and the routed run's placed area against a hand sum of the cells' sizes."""
import re
from pathlib import Path

import pytest

from avlatch.fabric import summary
from avlatch.fabric.summary import SummaryError

ROOT = Path(__file__).resolve().parent.parent
MINI = (ROOT / "tests/cases/block/mini.def").read_text()
ROUTED = ROOT / "tests/fixtures/block"


def test_mini_def_as_worked_by_hand():
    # two rows of 10 sites of 0.46 x 2.72 um: 2 x 10 x 1.2512 = 25.024 um2; die 10 x 10 um;
    # av_c2_1 and or2_1 are logic (one of them av), one tap, fill_2 and decap_3 are fill
    got = summary.def_figures(MINI)
    assert got == {"core_area_um2": 25.024, "die_area_um2": 100.0, "instances": 2,
                   "av_instances": 1, "tap_cells": 1, "fill_cells": 2,
                   "cells": {"av_c2_1": 1, "sky130_fd_sc_hd__or2_1": 1}}
    assert summary.cell_counts(got["cells"]) == "av_c2_1:1 sky130_fd_sc_hd__or2_1:1"


@pytest.mark.parametrize("lines, want", [
    (["Design area 305 um^2 79% utilization.", "Design area 310 um^2 81% utilization."], (310, 81)),
    (["Design area 310 um^2 81% utilization.", "Design area 305 um^2 79% utilization."], (305, 79))])
def test_utilisation_is_the_last_line_whichever_is_larger(lines, want):
    assert summary.utilisation("\n".join(["noise"] + lines + ["more noise"])) == want


@pytest.mark.parametrize("cut", ["UNITS", "DIEAREA", "ROW", "COMPONENTS"])
def test_a_def_without_a_statement_fails(cut):
    text = "\n".join(l for l in MINI.splitlines() if not l.startswith(cut))
    with pytest.raises(SummaryError):
        summary.def_figures(text)


def test_a_component_count_that_disagrees_fails():
    with pytest.raises(SummaryError, match="COMPONENTS says 6"):
        summary.def_figures(MINI.replace("COMPONENTS 5 ;", "COMPONENTS 6 ;"))


def test_a_row_of_an_unknown_site_fails():
    with pytest.raises(SummaryError, match="site unknownsite"):
        summary.def_figures(MINI.replace("unithd 1380 2720", "unknownsite 1380 2720"))


@pytest.mark.parametrize("text", ["", "Design area 310 um^2 81 % utilization.",
                                  "Design area x um^2 81% utilization."])
def test_a_missing_or_garbled_utilisation_line_fails(text):
    with pytest.raises(SummaryError):
        summary.utilisation(text)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SummaryError):
        summary.summary(tmp_path, tmp_path)


def test_routed_runs_placed_area_is_the_sum_of_its_cells():
    # The routed av block of 2026-12-20 (fixture): 16 av_c2r_1 (4.60 um wide), 4 av_c2_1 (3.68),
    # 8 or2_1 (2.30), 4 inv_1 (1.38), 4 tapvpwrvgnd_1 (0.46), all 2.72 um high:
    # (73.6 + 14.72 + 18.4 + 5.52 + 1.84) x 2.72 = 114.08 x 2.72 = 310.30 um2; OpenROAD printed
    # 310 um^2, and 310.30 / 385.37 um2 of core (7 rows of 44 sites) = 80.5%, printed 81%.
    text = (ROUTED / "ncl_pipeline_av.def").read_text()
    figs = summary.def_figures(text)
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", text, re.M)
    width = {"av_c2r_1": 4.60, "av_c2_1": 3.68, "sky130_fd_sc_hd__or2_1": 2.30,
             "sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__tapvpwrvgnd_1": 0.46}
    placed = sum(width[m] * 2.72 for m in masters if m in width)
    assert placed == pytest.approx(310.30, abs=0.01)
    area, pct = summary.utilisation((ROUTED / "6_report.log").read_text())
    assert area == pytest.approx(placed, abs=0.5)
    assert figs["core_area_um2"] == pytest.approx(385.37, abs=0.01)
    assert pct == pytest.approx(100 * placed / figs["core_area_um2"], abs=0.6)
    assert figs["instances"] == 32 and figs["av_instances"] == 20 and figs["tap_cells"] == 4


@pytest.mark.parametrize("text, want", [
    ("Number of violations = 15.\nNumber of violations = 0.\n", 0),
    ("Number of violations = 0.\nNumber of violations = 15.\n", 15)])
def test_route_violations_are_the_last_iterations(text, want):
    assert summary.route_violations(text) == want


@pytest.mark.parametrize("text", ["", "Number of violations = many."])
def test_a_route_log_without_the_count_fails(text):
    with pytest.raises(SummaryError):
        summary.route_violations(text)
