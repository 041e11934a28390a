"""The hold bench (avlatch/hold): the TH22 state graph as worked out by hand, coverage read back
from what was simulated, the active-hold read at its 2 ns and 10% limits, failures on missing or
garbled output, the feedback faults' own netlists, and one walk figure against a plain deck."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch import catalog, function
from avlatch.characterize import decks
from avlatch.characterize.corners import corner, pdk_root
from avlatch.hold import bench, graph

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/hold"
VDD = 1.8


def th22():
    return function.of_cell(catalog.CELL_TYPES["av_c2"])


def test_th22_graph_as_worked_out():
    # TH22 states (A B / X): 00/0, 01/0, 01/1, 10/0, 10/1, 11/1 (tests/test_function.py). From
    # each, A, B or both may change, to one of the 3 other vectors: 6 x 3 = 18 edges. The output
    # after the change: 00 gives 0, 11 gives 1, 01 and 10 keep the state's output. By hand:
    want = {
        (((0, 0), 0), ((0, 1), 0)), (((0, 0), 0), ((1, 0), 0)), (((0, 0), 0), ((1, 1), 1)),
        (((0, 1), 0), ((0, 0), 0)), (((0, 1), 0), ((1, 0), 0)), (((0, 1), 0), ((1, 1), 1)),
        (((0, 1), 1), ((0, 0), 0)), (((0, 1), 1), ((1, 0), 1)), (((0, 1), 1), ((1, 1), 1)),
        (((1, 0), 0), ((0, 0), 0)), (((1, 0), 0), ((0, 1), 0)), (((1, 0), 0), ((1, 1), 1)),
        (((1, 0), 1), ((0, 0), 0)), (((1, 0), 1), ((0, 1), 1)), (((1, 0), 1), ((1, 1), 1)),
        (((1, 1), 1), ((0, 0), 0)), (((1, 1), 1), ((0, 1), 1)), (((1, 1), 1), ((1, 0), 1)),
    }
    got = graph.edges(th22())
    assert len(got) == 18 and set(got) == want
    # every input of the function is in the graph
    assert all(len(s[0]) == len(catalog.CELL_TYPES["av_c2"].inputs) for e in got for s in e)


def test_walk_covers_every_edge_and_starts_where_the_output_is_forced():
    fn = th22()
    w = graph.walk(fn)
    assert w[0] == (0, 0)
    assert set(graph.walked(fn, w)) == set(graph.edges(fn))


@pytest.mark.parametrize("skip", [0, 9, 17])
def test_walk_without_one_edge_misses_exactly_that_edge(skip):
    fn = th22()
    every = graph.edges(fn)
    rest = every[:skip] + every[skip + 1:]
    w = graph.walk(fn, cover=rest, allowed=rest)
    assert set(every) - set(graph.walked(fn, w)) == {every[skip]}


def test_walked_refuses_a_stimulus_that_starts_in_a_held_vector():
    with pytest.raises(graph.WalkError, match="does not force"):
        graph.walked(th22(), [(0, 1), (1, 1)])


# --- the judge at its limits, without ngspice --------------------------------------------------

def values_for(vectors, lo=None, hi=None, act=None):
    """Measures of a clean run of `vectors` (each output at its rail), with overrides."""
    fn = th22()
    vals, q = {}, None
    for k, vec in enumerate(vectors):
        d = dict(zip(fn.inputs, vec))
        q = fn.next_q(d, 0 if q is None else q)
        vals.update({f"lo_{k}": q * VDD, f"hi_{k}": q * VDD, f"mid_{k}": q * VDD,
                     f"in_a_{k}": vec[0] * VDD, f"in_b_{k}": vec[1] * VDD})
    for i, (_, q) in enumerate(bench.held_states(fn)):
        vals[f"act_{i}"] = (1 - q) * VDD
    vals.update(lo or {})
    vals.update(hi or {})
    vals.update(act or {})
    return vals


def test_clean_measures_give_zero_figures():
    w = graph.walk(th22())
    figs, _, _ = bench.judge("av_c2_1", w, values_for(w), VDD)
    assert figs == {"violations": 0, "edges_missed": 0, "active_fails": 0}


@pytest.mark.parametrize("off, fails", [(0.18 - 1e-4, 0), (0.18 + 1e-4, 1)])
def test_active_hold_band_just_inside_passes_and_just_past_fails(off, fails):
    # held state 0 is 01 / X = 0, whose state node's rail is vdd
    w = graph.walk(th22())
    figs, _, _ = bench.judge("av_c2_1", w, values_for(w, act={"act_0": VDD - off}), VDD)
    assert figs["active_fails"] == fails


@pytest.mark.parametrize("off, count", [(0.18 - 1e-4, 0), (0.18 + 1e-4, 1)])
def test_walk_band_just_inside_passes_and_just_past_fails(off, count):
    w = graph.walk(th22())            # step 1 is 01 after 00: a hold step at X = 0
    figs, _, _ = bench.judge("av_c2_1", w, values_for(w, hi={"hi_1": off}), VDD)
    assert figs["violations"] == count


def test_stimulus_off_the_rails_is_an_error_not_a_figure():
    w = graph.walk(th22())
    with pytest.raises(bench.BenchError, match="off both rails"):
        bench.judge("av_c2_1", w, values_for(w, lo={"in_a_3": 0.9}), VDD)


@pytest.mark.parametrize("text", [
    "",                                                        # nothing printed
    "lo_0 = 0.0\n",                                            # lines missing
    "lo_0 = 0.0\nlo_0 = 0.1\n",                                # a line twice
    "lo_0 = zero\n",                                           # garbled
    "Error: measure  lo_1  min : out of interval\n",           # ngspice's error
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ["lo_0", "hi_0"])


# --- runs of ngspice --------------------------------------------------------------------------

def header(tmp_path, models=True):
    """A header like signoff's $SIGNOFF_HEADER at tt (models, temperature, vdd)."""
    tt = corner("tt_025C_1v80")
    lines = ["* tt_025C_1v80 (tests/test_hold.py)"]
    if models:
        lines += decks.model_lines(tt.process)
    lines += [f".temp {tt.temp}", f".param vdd={tt.vdd}", ""]
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines))
    return path


def run_cli(tmp_path, netlist, head):
    return subprocess.run([sys.executable, "-m", "avlatch", "hold", "av_c2_1", "--netlist",
                           str(netlist), "--header", str(head), "--dir", str(tmp_path / "run"),
                           "--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True)


def figures_of(stdout):
    return {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


def fake(tmp_path, pwl):
    text = (CASES / "fake_st.spice.in").read_text().replace("{pwl}", pwl)
    path = tmp_path / "fake.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cross_ns, fails", [(1.99, 2), (2.01, 4)])
def test_return_just_before_2ns_passes_and_just_after_fails(tmp_path, cross_ns, fails):
    # st ramps from 0.5 V to 0.1 V, crossing 0.18 V (10% of 1.8 V) at cross_ns: the two held
    # states whose st rail is 0 V pass only if it crosses before 2 ns; the two whose rail is
    # 1.8 V fail either way
    tx = cross_ns / 0.8
    run = run_cli(tmp_path, fake(tmp_path, f"0 0.5 {tx:.6g}n 0.1"), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] == fails


@pytest.mark.parametrize("level, fails", [(0.179, 2), (0.181, 4)])
def test_node_settled_just_inside_the_band_passes_and_just_outside_fails(tmp_path, level, fails):
    run = run_cli(tmp_path, fake(tmp_path, f"0 0.5 1n {level}"), header(tmp_path, False))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] == fails


def test_ngspice_error_makes_the_bench_exit_non_zero(tmp_path, extracted):
    bad = tmp_path / "bad.spice"
    bad.write_text(extracted.read_text().replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet ", 1))
    run = run_cli(tmp_path, bad, header(tmp_path))
    assert run.returncode != 0
    assert "hold_av_c2_1.log" in run.stderr and "violations" not in run.stdout


def test_missing_netlist_makes_the_bench_exit_non_zero(tmp_path):
    run = run_cli(tmp_path, tmp_path / "none.spice", header(tmp_path, False))
    assert run.returncode != 0 and run.stdout == ""


def cdl_without(tmp_path, line_start):
    """The committed CDL of av_c2_1 without one device: the planted fault's own netlist."""
    lines = (ROOT / "views/cdl/av_c2_1.cdl").read_text().splitlines()
    kept = [l for l in lines if not l.startswith(line_start)]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "fault.cdl"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("device", ["XMP2 st X p2", "XMN2 st X n2"])
def test_feedback_fault_netlist_fails_active_hold_and_exits_0(tmp_path, device):
    """Without the X-gated feedback pfet (or nfet) the state node floats in two held states:
    active_fails >= 1, and the bench still exits 0 (a counted failure, not an error)."""
    run = run_cli(tmp_path, cdl_without(tmp_path, device), header(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] >= 1


def test_clean_cell_passes_and_a_stimulus_without_one_edge_misses_one(tmp_path, extracted):
    fn = th22()
    head = header(tmp_path)
    figs, _, _ = bench.run("av_c2_1", extracted, head, tmp_path / "full", VDD)
    assert figs == {"violations": 0, "edges_missed": 0, "active_fails": 0}
    every = graph.edges(fn)
    rest = every[:5] + every[6:]
    w = graph.walk(fn, cover=rest, allowed=rest)
    figs, _, missed = bench.run("av_c2_1", extracted, head, tmp_path / "short", VDD, vectors=w)
    assert figs["edges_missed"] == 1 and missed == [every[5]]


PLAIN = """* second simulation: av_c2_1, A rises with B = 1 from X = 0, one copy, plain deck
.include {head}
.include {net}
* B rises at 5 ns (X holds 0); A rises at 20 ns with the bench's ramp; the bench's load on X
vdd vdd 0 1.8
vb b 0 pwl(0 0 5n 0 {r5}n 1.8)
va a 0 pwl(0 0 20n 0 {r20}n 1.8)
x1 a b 0 0 vdd vdd x av_c2_1
cl x 0 {load}p
.meas tran x_probe find v(x) at={probe}n
.tran 0.01n 25n 0 0.02n
.end
"""


def test_walk_output_after_an_edge_agrees_with_a_plain_deck(tmp_path, extracted):
    """The walk's output PROBE_NS after A rises with B = 1 (X rising from 0), against the same
    edge alone in a plain deck: within 50 mV at about the 50% point, where a fall (still at
    1.8 V) or an earlier or later edge would be far off."""
    fn = th22()
    w = graph.walk(fn)
    k = next(i for i in range(1, len(w)) if w[i - 1] == (0, 1) and w[i] == (1, 1)
             and graph.walked(fn, w[:i + 1])[-1][0][1] == 0)
    _, rows, _ = bench.run("av_c2_1", extracted, header(tmp_path), tmp_path / "walk", VDD)
    walk_mid = [r for r in rows if r[0] == "walk" and r[1] == k][0][7]
    deck = PLAIN.format(head=header(tmp_path), net=extracted, r5=5 + bench.ramp_ns(),
                        r20=20 + bench.ramp_ns(), load=bench.LOAD_PF, probe=20 + bench.PROBE_NS)
    (tmp_path / "plain").mkdir()
    (tmp_path / "plain" / "d.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path / "plain", capture_output=True,
                         text=True)
    plain = float(re.search(r"^x_probe\s*=\s*(\S+)", out.stdout, re.M).group(1))
    assert 0.3 < plain < 1.5                      # the probe is in the middle of the edge
    assert walk_mid == pytest.approx(plain, abs=0.05)
