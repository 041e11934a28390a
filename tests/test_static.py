"""Tests of the static bench (avlatch/static)."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch.catalog import SUPPLIES, lookup
from avlatch.characterize import decks, runner
from avlatch.characterize.corners import corner
from avlatch.invalid.bench import subckt_ports
from avlatch.static import bench

from conftest import extract_cell
from test_hold import figures_of, header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/static"
VDD = 1.8
HALF = VDD / 2
BAND = bench.BAND * VDD            # 0.18 V
CELL = "av_sbtbuf_2"


def walk(cell):
    ct, _ = lookup(cell)
    return bench.tour(bench.legal_vectors(ct), bench.start_vector(ct))


def pairs_of(sequence):
    return list(zip(sequence, sequence[1:]))


# --- vectors and tour -------------------------------------------------------------------------

@pytest.mark.parametrize("cell, count, start", [
    ("av_c2_1", 4, (0, 0)),
    ("av_c2r_1", 6, (0, 0, 0)),
    ("av_cfglat_1", 4, (0, 1)),
    ("av_drmux2_1", 18, (0, 0, 0, 0, 0)),
    ("av_sbtbuf_2", 4, (0, 1)),
])
def test_tour_applies_every_ordered_pair_once(cell, count, start):
    ct, _ = lookup(cell)
    vectors = bench.legal_vectors(ct)
    sequence = walk(cell)
    assert len(vectors) == count
    assert sequence[0] == bench.start_vector(ct) == start
    done = pairs_of(sequence)
    assert len(done) == len(set(done)) == count * (count - 1)
    assert set(done) == set(bench.pairs(vectors))


def test_legal_vectors_of_c2r_as_worked_out():
    # (A, B, RESET_B) under RESET_B | !A: with A = 0 all four, with A = 1 only RESET_B = 1
    ct, _ = lookup("av_c2r_1")
    assert bench.legal_vectors(ct) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1),
                                       (1, 0, 1), (1, 1, 1)]
    assert len(bench.pairs(bench.legal_vectors(ct))) == 30


def test_tour_from_a_vector_outside_the_set_raises():
    ct, _ = lookup("av_c2r_1")
    with pytest.raises(bench.BenchError, match="not among the legal vectors"):
        bench.tour(bench.legal_vectors(ct), (1, 0, 0))


# --- the judge on synthetic measures ----------------------------------------------------------

def values_for(cell, sequence, **override):
    """Measures of a clean run over `sequence`: no VPWR current, inputs and outputs at their
    rails (a three-state output that is off sits where it was last driven)."""
    ct, _ = lookup(cell)
    fns, _ = bench.functions(ct)
    values, q = {}, {out: 0 for out in ct.outputs}
    for step, vec in enumerate(sequence):
        named = dict(zip(ct.inputs, vec))
        q = {out: fns[out].next_q(named, q[out]) for out in ct.outputs}
        values[f"ilo_{step}"] = values[f"ihi_{step}"] = 0.0
        for out in ct.outputs:
            values[f"lo_{out.lower()}_{step}"] = values[f"hi_{out.lower()}_{step}"] = q[out] * VDD
        for port, bit in zip(ct.inputs, vec):
            values[f"in_{port.lower()}_{step}"] = bit * VDD
    values.update(override)
    return values


def judge(cell, sequence, **override):
    ct, _ = lookup(cell)
    return bench.judge(ct, values_for(cell, sequence, **override), len(sequence), VDD)


@pytest.mark.parametrize("cell", ["av_c2_1", "av_c2r_1", "av_cfglat_1", "av_drmux2_1", CELL])
def test_clean_measures_give_zero_figures(cell):
    figures, rows, missed, largest = judge(cell, walk(cell))
    assert figures == {"fights": 0, "pairs_missed": 0}
    assert missed == [] and largest is None
    assert all(row[5] == "pass" for row in rows)


@pytest.mark.parametrize("cell", ["av_c2r_1", CELL])
def test_sequence_without_its_last_pair_misses_that_pair(cell):
    sequence = walk(cell)
    figures, _, missed, _ = judge(cell, sequence[:-1])
    assert figures["pairs_missed"] == 1 and missed == [(sequence[-2], sequence[-1])]


# av_sbtbuf_2's tour: 01 11 10 11 01 10 01 00 11 00 10 00 01 as (A, TE)
@pytest.mark.parametrize("name, level, fails", [
    ("in_te_2", BAND - 1e-4, False), ("in_te_2", BAND + 1e-4, True),                 # TE = 0
    ("in_te_3", VDD - BAND + 1e-4, False), ("in_te_3", VDD - BAND - 1e-4, True),     # TE = 1
])
def test_input_just_inside_the_rail_band_passes_and_just_outside_fails(name, level, fails):
    if fails:
        with pytest.raises(bench.BenchError, match="off both rails"):
            judge(CELL, walk(CELL), **{name: level})
    else:
        assert judge(CELL, walk(CELL), **{name: level})[0]["pairs_missed"] == 0


def test_illegal_vector_read_back_fails():
    # A read high where RESET_B is low gives 1x0, which RESET_B | !A excludes
    sequence = walk("av_c2r_1")
    step = next(k for k, vec in enumerate(sequence) if k and vec[2] == 0)
    with pytest.raises(bench.BenchError, match=f"step {step} applies 1[01]0, which the legal set"):
        judge("av_c2r_1", sequence, **{f"in_a_{step}": VDD})


@pytest.mark.parametrize("cell, start", [("av_c2_1", (0, 1)), (CELL, (0, 0))])
def test_sequence_from_a_vector_that_holds_an_output_fails(cell, start):
    # 01 holds the C-element's X; TE = 0 leaves Z off
    ct, _ = lookup(cell)
    sequence = bench.tour(bench.legal_vectors(ct), start)
    with pytest.raises(bench.BenchError, match="does not force every output"):
        judge(cell, sequence)


# --- limits -----------------------------------------------------------------------------------

@pytest.mark.parametrize("name, amps, count", [
    ("ilo_3", -0.99e-6, 0), ("ilo_3", -1.01e-6, 1),      # drawn from VPWR
    ("ihi_3", 0.99e-6, 0), ("ihi_3", 1.01e-6, 1),        # pushed into VPWR
])
def test_current_just_under_1ua_passes_and_just_over_counts(name, amps, count):
    figures, rows, _, largest = judge(CELL, walk(CELL), **{name: amps})
    assert figures["fights"] == count
    assert rows[3][4] == pytest.approx(abs(amps))
    assert largest == (None if not count else (pytest.approx(abs(amps)), 3))


@pytest.mark.parametrize("name, level, count", [
    ("hi_z_0", BAND - 1e-3, 0), ("hi_z_0", BAND + 1e-3, 1),                  # Z = 0
    ("lo_z_1", VDD - BAND + 1e-3, 0), ("lo_z_1", VDD - BAND - 1e-3, 1),      # Z = 1
    ("hi_x_f_0", BAND - 1e-3, 0), ("hi_x_f_0", BAND + 1e-3, 1),
])
def test_output_just_inside_the_band_passes_and_just_past_counts(name, level, count):
    cell = "av_drmux2_1" if "x_f" in name else CELL
    figures, _, _, _ = judge(cell, walk(cell), **{name: level})
    assert figures["fights"] == count


@pytest.mark.parametrize("step, count", [(2, 0), (7, 0), (1, 1), (4, 1)])
def test_three_state_output_off_its_rail_counts_only_while_enabled(step, count):
    # TE = 0 in steps 2 and 7, TE = 1 in steps 1 and 4
    levels = {f"lo_z_{step}": HALF, f"hi_z_{step}": HALF}
    figures, rows, _, _ = judge(CELL, walk(CELL), **levels)
    assert figures["fights"] == count
    assert ("Z=off" in rows[step][3]) == (count == 0)


@pytest.mark.parametrize("first, second, step", [(5e-6, 20e-6, 4), (20e-6, 5e-6, 1)])
def test_largest_of_two_unequal_fights_is_reported_in_either_order(first, second, step):
    figures, _, _, largest = judge(CELL, walk(CELL), ilo_1=-first, ilo_4=-second)
    assert figures["fights"] == 2
    assert largest == (pytest.approx(20e-6), step)


# --- stand-in runs of ngspice -----------------------------------------------------------------

def standin(tmp_path, lo=0.0, hi=VDD, ia=0.0, ib=0.0, r=1e15):
    text = (CASES / "sbtbuf.spice.in").read_text()
    for key, value in dict(lo=lo, hi=hi, ia=ia, ib=ib, r=r).items():
        text = text.replace(f"{{{key}}}", repr(float(value)))
    path = tmp_path / "standin.spice"
    path.write_text(text)
    return path


def run_cli(tmp_path, netlist, head, cell=CELL, bindir=None):
    env = dict(os.environ)
    if bindir:
        env["PATH"] = f"{bindir}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "avlatch", "static", cell, "--netlist",
                           str(netlist), "--header", str(head), "--dir", str(tmp_path / "run"),
                           "--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, env=env)


def printed(stdout):
    # figures_of would also take a whole-number largest_fight_ua
    return {k: v for k, v in figures_of(stdout).items() if k != "largest_fight_ua"}


def largest_ua(stdout):
    found = re.findall(r"^largest_fight_ua = (\S+)$", stdout, re.M)
    return float(found[0]) if len(found) == 1 else None


def test_stand_in_without_a_fight_passes(tmp_path):
    # Z sits at 0.9 V while TE is low, which is not read
    run = run_cli(tmp_path, standin(tmp_path), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": 0, "pairs_missed": 0}
    assert largest_ua(run.stdout) is None


def test_stand_in_fight_counts_every_step_at_a0_te1(tmp_path):
    # 01 is the first and last vector and is entered twice more (steps 0, 4, 6, 12)
    assert [k for k, vec in enumerate(walk(CELL)) if vec == (0, 1)] == [0, 4, 6, 12]
    run = run_cli(tmp_path, standin(tmp_path, ia=10e-6), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": 4, "pairs_missed": 0}
    assert largest_ua(run.stdout) == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("ia, ib", [(5e-6, 20e-6), (20e-6, 5e-6)])
def test_stand_in_largest_of_two_unequal_fights_in_either_order(tmp_path, ia, ib):
    # 11 is entered at steps 1, 3 and 8, so 4 + 3 fights
    run = run_cli(tmp_path, standin(tmp_path, ia=ia, ib=ib), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": 7, "pairs_missed": 0}
    assert largest_ua(run.stdout) == pytest.approx(20, rel=0.01)
    assert "# largest fight at step" in run.stdout


def test_stand_in_shunt_current_as_worked_out(tmp_path):
    # 1.8 V across 100 kohm is 18 uA in every step
    run = run_cli(tmp_path, standin(tmp_path, r=100e3), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": 13, "pairs_missed": 0}
    assert largest_ua(run.stdout) == pytest.approx(18, rel=0.01)


@pytest.mark.parametrize("amps, count", [(0.99e-6, 0), (1.01e-6, 13)])
def test_stand_in_shunt_just_under_1ua_passes_and_just_over_counts(tmp_path, amps, count):
    run = run_cli(tmp_path, standin(tmp_path, r=VDD / amps), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": count, "pairs_missed": 0}


@pytest.mark.parametrize("lo, hi, count", [
    (0.17, VDD, 0), (0.19, VDD, 4),                 # Z = 0 at steps 0, 4, 6, 12
    (0.0, VDD - 0.17, 0), (0.0, VDD - 0.19, 3),     # Z = 1 at steps 1, 3, 8
])
def test_stand_in_output_just_inside_the_band_passes_and_just_past_counts(tmp_path, lo, hi,
                                                                         count):
    run = run_cli(tmp_path, standin(tmp_path, lo=lo, hi=hi), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": count, "pairs_missed": 0}


# --- inputs the bench must refuse -------------------------------------------------------------

def refused(run, *words):
    assert run.returncode != 0 and run.stdout == ""
    assert "avlatch static: error" in run.stderr
    assert all(word in run.stderr for word in words), run.stderr


@pytest.mark.parametrize("what", ["netlist", "header", "cell"])
def test_missing_netlist_or_header_or_unknown_cell_fails(tmp_path, what):
    netlist = tmp_path / "none.spice" if what == "netlist" else standin(tmp_path)
    head = tmp_path / "none.spice" if what == "header" else header(tmp_path, False)
    run = run_cli(tmp_path, netlist, head, cell="av_sbtbuf_9" if what == "cell" else CELL)
    refused(run, {"netlist": "no netlist", "header": "no header", "cell": "no drive 9"}[what])


@pytest.mark.parametrize("old, new", [
    (".temp 25.0", ".tmp 25.0"),                    # ngspice: error on line 2
    (".param vdd=1.8", ".param vdd=1.8.0"),         # ngspice: Formula() error
    (".param vdd=1.8", ".param vdd=1.8\n.include"), # ngspice: .include filename missing
])
def test_garbled_header_fails(tmp_path, old, new):
    head = header(tmp_path, False)
    text = head.read_text()
    assert old in text
    head.write_text(text.replace(old, new, 1))
    run = run_cli(tmp_path, standin(tmp_path), head)
    refused(run, "ngspice exited 1", "static_av_sbtbuf_2.log")


def test_header_with_a_garbled_temperature_fails(tmp_path):
    head = header(tmp_path, False)
    head.write_text(head.read_text().replace(".temp 25.0", ".temp abc", 1))
    refused(run_cli(tmp_path, standin(tmp_path), head))


@pytest.mark.parametrize("old, new, error", [
    (".subckt av_sbtbuf_2 ", ".subckt av_sbtbuf_4 ", "has no subckt av_sbtbuf_2"),
    (".subckt av_sbtbuf_2 Z TE A", ".subckt av_sbtbuf_2 TE A", "not once each"),
    (".subckt av_sbtbuf_2 Z TE A", ".subckt av_sbtbuf_2 Z TE A OE", "not once each"),
    (".subckt av_sbtbuf_2 Z TE A", ".subckt av_sbtbuf_2 Z TE TE", "not once each"),
    (".ends av_sbtbuf_2\n", ".ends av_sbtbuf_2\n.subckt av_sbtbuf_2 A\n.ends\n", "2 times"),
])
def test_netlist_without_the_cell_or_with_wrong_ports_fails(tmp_path, old, new, error):
    netlist = standin(tmp_path)
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    refused(run_cli(tmp_path, netlist, header(tmp_path, False)), error)


def stub(tmp_path, filter_command):
    """A directory holding an `ngspice` that runs the real one and passes its output through
    `filter_command`; the pipeline exits with the filter's status, 0."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\n{shutil.which('ngspice')} \"$@\" 2>&1 | {filter_command}\n")
    exe.chmod(0o755)
    return bindir


def test_run_cut_short_fails(tmp_path):
    # the stand-in's measures run from line 32 to 109 of the log
    run = run_cli(tmp_path, standin(tmp_path), header(tmp_path, False),
                  bindir=stub(tmp_path, "head -n 60"))
    refused(run, "measures missing", "static_av_sbtbuf_2.log")


@pytest.mark.parametrize("edit", [
    "/^ilo_5 /d",                          # missing
    "/^ilo_5 /p",                          # doubled
    "s/^ilo_5 .*/ilo_5 = 1.2.3/",          # garbled
])
def test_missing_doubled_or_garbled_measure_line_fails(tmp_path, edit):
    run = run_cli(tmp_path, standin(tmp_path), header(tmp_path, False),
                  bindir=stub(tmp_path, f"sed -e '{edit}'"))
    refused(run, "ilo_5")


# --- the extracted av_sbtbuf_2 ----------------------------------------------------------------

@pytest.fixture(scope="session")
def extracted_sbtbuf(tmp_path_factory):
    """av_sbtbuf_2 as `signoff extract` writes it (from the committed layout)."""
    return extract_cell(CELL, tmp_path_factory.mktemp("extract_sbtbuf"))


def test_extracted_cell_passes_at_tt(tmp_path, extracted_sbtbuf):
    run = run_cli(tmp_path, extracted_sbtbuf, header(tmp_path))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"fights": 0, "pairs_missed": 0}


def test_extracted_cell_settles_well_inside_the_window_at_ss(tmp_path, extracted_sbtbuf):
    # the bench's own deck at ss_100C_1v60, with the whole VPWR current written out at 5 ps
    ss = corner("ss_100C_1v60")
    head = tmp_path / "header.spice"
    head.write_text("\n".join([f"* {ss.name} (tests/test_static.py)"]
                              + decks.model_lines(ss.process)
                              + [f".temp {ss.temp}", f".param vdd={ss.vdd}", ""]))
    ct, drive = lookup(CELL)
    ports = subckt_ports(extracted_sbtbuf, CELL, ct.inputs + SUPPLIES + ct.outputs)
    sequence = walk(CELL)
    text, _ = bench.deck(ct, CELL, ports, drive, sequence, ss.vdd, head, extracted_sbtbuf)
    step_ns = bench.SETTLE_NS + bench.READ_NS
    end_ns = len(sequence) * step_ns
    text, count = re.subn(r"^\.tran .*$", f".tran 0.005n {end_ns:.6g}n 0 0.005n\n.control\nrun\n"
                                          f"wrdata ivpwr.txt i(vpwr)\n.endc", text, flags=re.M)
    assert count == 1
    (tmp_path / "settle.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(runner.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]

    # last time over 1 uA in each step, from the step's start
    last = [0.0] * len(sequence)
    for line in (tmp_path / "ivpwr.txt").read_text().splitlines():
        seconds, amps = map(float, line.split())
        ns = seconds * 1e9
        step = min(math.floor(ns / step_ns + 1e-6), len(sequence) - 1)
        if abs(amps) > bench.CURRENT_A:
            last[step] = max(last[step], ns - step * step_ns)
    worst = max(last)
    print(f"{CELL} at ss_100C_1v60: VPWR current last over 1 uA {worst:.3f} ns after the "
          f"step's start (step {last.index(worst)}), against {bench.SETTLE_NS / 4:g} ns")
    assert 0 < worst <= bench.SETTLE_NS / 4
