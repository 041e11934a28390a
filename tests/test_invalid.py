"""Tests of the INVALID bench of the dual-rail mux (avlatch/invalid)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch.characterize import runner
from avlatch.hold import graph
from avlatch.invalid import bench
from avlatch.invalid.bench import DATA0 as D0, DATA1 as D1, NULL as N

from test_hold import figures_of, header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/invalid"
VDD = 1.8
HALF = VDD / 2


# --- case set and walk ------------------------------------------------------------------------

def test_cases_for_s0_as_worked_out():
    # states are (S, A0, A1); S = 0 selects A0
    want = [
        # A0 moves with A1 at NULL, DATA0, DATA1
        ((0, N, N), (0, D0, N)), ((0, D0, N), (0, N, N)),
        ((0, N, N), (0, D1, N)), ((0, D1, N), (0, N, N)),
        ((0, N, D0), (0, D0, D0)), ((0, D0, D0), (0, N, D0)),
        ((0, N, D0), (0, D1, D0)), ((0, D1, D0), (0, N, D0)),
        ((0, N, D1), (0, D0, D1)), ((0, D0, D1), (0, N, D1)),
        ((0, N, D1), (0, D1, D1)), ((0, D1, D1), (0, N, D1)),
        # A1 moves with A0 at NULL, DATA0, DATA1
        ((0, N, N), (0, N, D0)), ((0, N, D0), (0, N, N)),
        ((0, N, N), (0, N, D1)), ((0, N, D1), (0, N, N)),
        ((0, D0, N), (0, D0, D0)), ((0, D0, D0), (0, D0, N)),
        ((0, D0, N), (0, D0, D1)), ((0, D0, D1), (0, D0, N)),
        ((0, D1, N), (0, D1, D0)), ((0, D1, D0), (0, D1, N)),
        ((0, D1, N), (0, D1, D1)), ((0, D1, D1), (0, D1, N)),
        # S rises with both pairs NULL
        ((0, N, N), (1, N, N)),
    ]
    every = bench.cases()
    assert [c for c in every if c[0][0] == 0] == want
    assert len(every) == len(set(every)) == 50
    assert sum(1 for c in every if c[0][0] == 1) == 25
    # input levels in port order A0_T A0_F A1_T A1_F S
    assert bench.bits((1, D0, D1)) == (0, 1, 1, 0, 1)


def test_walk_for_s0_as_worked_out():
    # A0 leaves NULL and A1 makes its moves under each A0 value, then A1 leaves NULL and A0 makes
    # its moves under each A1 value, then S rises
    want = [
        (0, N, N), (0, D0, N), (0, D0, D0), (0, D0, N), (0, D0, D1), (0, D0, N),
        (0, N, N), (0, D1, N), (0, D1, D0), (0, D1, N), (0, D1, D1), (0, D1, N),
        (0, N, N), (0, N, D0), (0, D0, D0), (0, N, D0), (0, D1, D0), (0, N, D0),
        (0, N, N), (0, N, D1), (0, D0, D1), (0, N, D1), (0, D1, D1), (0, N, D1),
        (0, N, N), (1, N, N),
    ]
    walk = bench.walk()
    assert walk[:26] == want
    assert len(walk) == 51 and walk[-1] == bench.START


def test_walk_applies_every_case_once():
    done = bench.applied(bench.walk())
    assert len(done) == 50 and set(done) == set(bench.cases())


@pytest.mark.parametrize("skip", [0, 13, 30, 49])
def test_walk_without_one_case_misses_exactly_that_case(skip):
    every = bench.cases()
    rest = every[:skip] + every[skip + 1:]
    walk = bench.walk(cover=rest, allowed=rest)
    assert set(every) - set(bench.applied(walk)) == {every[skip]}
    figures, missed, _ = bench.judge(len(walk), values_for(walk), VDD)
    assert figures["cases_missed"] == 1 and missed == [every[skip]]


def test_walk_that_cannot_reach_a_case_raises():
    every = bench.cases()
    rest = [c for c in every if c != ((0, N, N), (1, N, N))]
    with pytest.raises(graph.WalkError, match="cannot be reached"):
        bench.walk(allowed=rest)


@pytest.mark.parametrize("before, after", [
    ((0, N, N), (0, D0, D0)),          # two pairs at once
    ((0, D0, N), (0, D1, N)),          # DATA0 to DATA1 without NULL
    ((0, D0, N), (1, D0, N)),          # S with a pair not NULL
])
def test_illegal_change_raises(before, after):
    with pytest.raises(bench.BenchError, match="no legal change"):
        bench.applied([before, after])


# --- the judge on synthetic measures ----------------------------------------------------------

def values_for(states, **override):
    """Measures of a clean run over `states`, inputs at their rails and the lower output at 0 V."""
    values = {}
    for step, state in enumerate(states):
        values[f"peak_{step}"] = 0.0
        if step:
            values[f"edge_{step}"] = 0.0
        for port, bit in zip(bench.INPUTS, bench.bits(state)):
            values[f"in_{port.lower()}_{step}"] = bit * VDD
    values.update(override)
    return values


def test_clean_measures_give_zero_figures():
    walk = bench.walk()
    figures, missed, _ = bench.judge(len(walk), values_for(walk), VDD)
    assert figures == {"both_high": 0, "cases_missed": 0} and missed == []


@pytest.mark.parametrize("peak, count", [(HALF + 1e-3, 1), (HALF, 0), (HALF - 1e-3, 0)])
def test_overlap_just_past_half_counts_and_just_below_does_not(peak, count):
    walk = bench.walk()
    figures, _, _ = bench.judge(len(walk), values_for(walk, peak_7=peak), VDD)
    assert figures["both_high"] == count


@pytest.mark.parametrize("edge, count", [(HALF + 1e-3, 1), (HALF - 1e-3, 2)])
def test_overlap_across_a_step_boundary_counts_once(edge, count):
    # steps 7 and 8 both peak high; at the start of step 8 the overlap is still on, or it is not
    walk = bench.walk()
    values = values_for(walk, peak_7=VDD, peak_8=VDD, edge_8=edge)
    figures, _, _ = bench.judge(len(walk), values, VDD)
    assert figures["both_high"] == count


@pytest.mark.parametrize("name, level, fails", [
    ("in_s_3", 0.18 - 1e-4, False), ("in_s_3", 0.18 + 1e-4, True),                 # S = 0
    ("in_s_30", VDD - 0.18 + 1e-4, False), ("in_s_30", VDD - 0.18 - 1e-4, True),   # S = 1
])
def test_input_just_inside_the_rail_band_passes_and_just_outside_fails(name, level, fails):
    walk = bench.walk()
    values = values_for(walk, **{name: level})
    if fails:
        with pytest.raises(bench.BenchError, match="off both rails"):
            bench.judge(len(walk), values, VDD)
    else:
        assert bench.judge(len(walk), values, VDD)[0]["cases_missed"] == 0


def test_input_pair_with_both_rails_high_fails():
    walk = bench.walk()                # step 1 holds A0 at DATA0
    with pytest.raises(bench.BenchError, match="A0 has both rails high in step 1"):
        bench.judge(len(walk), values_for(walk, in_a0_t_1=VDD), VDD)


# --- netlist ports ----------------------------------------------------------------------------

def standin(tmp_path, xt, xf):
    text = (CASES / "standin.spice.in").read_text().replace("{xt}", str(xt))
    path = tmp_path / "standin.spice"
    path.write_text(text.replace("{xf}", str(xf)))
    return path


def test_ports_are_read_from_the_named_subckt(tmp_path):
    assert bench.subckt_ports(standin(tmp_path, 0, 0), "av_drmux2_1") == [
        "X_F", "X_T", "S", "A1_F", "A1_T", "A0_F", "A0_T", "VPWR", "VPB", "VNB", "VGND"]
    assert bench.subckt_ports(CASES / "av_drmux2_1.cdl", "av_drmux2_1") == [
        "A0_T", "A0_F", "A1_T", "A1_F", "S", "VGND", "VNB", "VPB", "VPWR", "X_T", "X_F"]


@pytest.mark.parametrize("old, new, error", [
    (".SUBCKT av_drmux2_1", ".SUBCKT av_drmux2_9", "has no subckt"),
    (" X_T X_F\n", " X_T\n", "not once each"),
    (" X_T X_F\n", " X_T X_F X_N\n", "not once each"),
    (" X_T X_F\n", " X_T X_T\n", "not once each"),
    (".ENDS av_drmux2_1\n", ".ENDS av_drmux2_1\n.SUBCKT av_drmux2_1 A\n.ENDS\n", "2 times"),
])
def test_netlist_without_the_cell_or_a_port_fails(tmp_path, old, new, error):
    text = (CASES / "av_drmux2_1.cdl").read_text()
    assert old in text
    path = tmp_path / "bad.cdl"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.BenchError, match=error):
        bench.subckt_ports(path, "av_drmux2_1")


# --- runs of ngspice --------------------------------------------------------------------------

def run_cli(tmp_path, netlist, head, cell="av_drmux2_1", bindir=None):
    env = dict(os.environ)
    if bindir:
        env["PATH"] = f"{bindir}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "avlatch", "invalid", cell, "--netlist",
                           str(netlist), "--header", str(head), "--dir", str(tmp_path / "run"),
                           "--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("xt, xf, count", [
    (VDD, HALF + 1e-3, 1), (VDD, HALF - 1e-3, 0),        # X_F at the limit
    (HALF + 1e-3, VDD, 1), (HALF - 1e-3, VDD, 0),        # X_T at the limit
])
def test_stand_in_overlap_on_either_side(tmp_path, xt, xf, count):
    # the stand-in holds both outputs for the whole run, so an overlap spans every step boundary
    run = run_cli(tmp_path, standin(tmp_path, xt, xf), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout) == {"both_high": count, "cases_missed": 0}


@pytest.mark.parametrize("edit", [
    "/^peak_7 /d",                          # missing
    "/^peak_7 /p",                          # doubled
    "s/^peak_7 .*/peak_7 = 1.2.3/",         # garbled
])
def test_missing_doubled_or_garbled_measure_line_fails(tmp_path, edit):
    # a stand-in ngspice passes the real one's output through sed
    bindir = tmp_path / "bin"
    bindir.mkdir()
    stub = bindir / "ngspice"
    stub.write_text(f"#!/bin/sh\n{shutil.which('ngspice')} \"$@\" 2>&1 | sed -e '{edit}'\n")
    stub.chmod(0o755)
    run = run_cli(tmp_path, standin(tmp_path, 0, 0), header(tmp_path, False), bindir=bindir)
    assert run.returncode != 0 and run.stdout == ""
    assert "peak_7" in run.stderr


def test_measure_reader_fails_on_missing_doubled_or_garbled_lines():
    names = ["peak_0", "edge_1"]
    for text in ["peak_0 = 0.1\n", "peak_0 = 0.1\npeak_0 = 0.1\nedge_1 = 0\n",
                 "peak_0 = zero\nedge_1 = 0\n"]:
        with pytest.raises(runner.RunError):
            runner.read_values(text, names, "deck", "log")


def test_mux_passes_at_tt(tmp_path):
    run = run_cli(tmp_path, CASES / "av_drmux2_1.cdl", header(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout) == {"both_high": 0, "cases_missed": 0}


def test_mux_with_x_f_from_a1_t_overlaps_and_exits_0(tmp_path):
    # with S = 1 and A1 at DATA1 both outputs follow A1_T
    run = run_cli(tmp_path, CASES / "av_drmux2_1_xf_from_a1t.cdl", header(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["both_high"] >= 1 and figures["cases_missed"] == 0


def test_ngspice_error_makes_the_bench_exit_non_zero(tmp_path):
    bad = tmp_path / "bad.cdl"
    text = (CASES / "av_drmux2_1.cdl").read_text()
    bad.write_text(text.replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet ", 1))
    run = run_cli(tmp_path, bad, header(tmp_path))
    assert run.returncode != 0 and run.stdout == ""
    assert "invalid_av_drmux2_1.log" in run.stderr


@pytest.mark.parametrize("what", ["netlist", "header", "cell"])
def test_missing_netlist_or_header_or_unknown_cell_exits_non_zero(tmp_path, what):
    netlist = tmp_path / "none.cdl" if what == "netlist" else CASES / "av_drmux2_1.cdl"
    head = tmp_path / "none.spice" if what == "header" else header(tmp_path, False)
    run = run_cli(tmp_path, netlist, head, cell="av_drmux2_9" if what == "cell" else "av_drmux2_1")
    assert run.returncode != 0 and run.stdout == ""
    assert "error" in run.stderr
