"""The hold bench of av_cfglat_1 (avlatch/hold): its held states and hold nodes as worked out by
hand, the active-hold read of each storage node at its 2 ns and 10% limits, missing or garbled
output, the probe labels that the fallback draws on st and fb, and the netlists of the two
feedback faults (tests/faults/cfglat_feedback_*.patch), which must give active_fails >= 1."""
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch import catalog, function
from avlatch.characterize import decks
from avlatch.characterize.corners import corner
from avlatch.hold import bench, graph
from avlatch.layout import fallback, template

ROOT = Path(__file__).resolve().parents[1]
CELL = "av_cfglat_1"
VDD = 1.8
BAND = bench.BAND * VDD           # 0.18 V


def latch():
    return catalog.CELL_TYPES["av_cfglat"]


def test_held_states_and_copies_as_worked_out():
    # The latch holds while WE = 0: inputs (D, WE) = 00 or 10, each with Q = 0 or 1, all four
    # reachable (write D with WE = 1, then drop WE, then move D): 4 held states. Its hold nodes
    # are st (holds !Q) and fb (holds Q): 4 x 2 = 8 active copies, one node off its rail in each.
    # The spec row's "WE = 0 and D opposite" states are 10 / Q = 0 and 00 / Q = 1 (copies 2, 3,
    # 4, 5); the two others hold with D equal to Q. Copy j is measured as act_j. By hand:
    want = [({"D": 0, "WE": 0}, 0, "st", 1), ({"D": 0, "WE": 0}, 0, "fb", 0),
            ({"D": 0, "WE": 0}, 1, "st", 0), ({"D": 0, "WE": 0}, 1, "fb", 1),
            ({"D": 1, "WE": 0}, 0, "st", 1), ({"D": 1, "WE": 0}, 0, "fb", 0),
            ({"D": 1, "WE": 0}, 1, "st", 0), ({"D": 1, "WE": 0}, 1, "fb", 1)]
    ct = latch()
    assert bench.hold_copies(ct, function.of_cell(ct)) == want
    # six states (00/0, 00/1, 01/0, 10/0, 10/1, 11/1), each to 3 other vectors: 18 edges
    assert len(graph.edges(function.of_cell(ct))) == 18


def test_c2_keeps_one_copy_per_held_state_on_st():
    # av_c2's copies are its four held states on st, in the order (and names act_0..act_3) the
    # bench had before it read several hold nodes
    ct = catalog.CELL_TYPES["av_c2"]
    got = bench.hold_copies(ct, function.of_cell(ct))
    assert [(c[1], c[2], c[3]) for c in got] == [(0, "st", 1), (1, "st", 0), (0, "st", 1),
                                                (1, "st", 0)]


def test_a_hold_node_of_unknown_polarity_is_an_error():
    ct = dataclasses.replace(latch(), storage_nodes=(("st", True), ("fb", None)))
    with pytest.raises(bench.BenchError, match="fb inverts"):
        bench.hold_copies(ct, function.of_cell(ct))


# --- the judge at its limits, without ngspice --------------------------------------------------

def clean_values(vectors, act=None):
    """Measures of a clean run of `vectors` (output and every hold node at its rail), with
    overrides of act_j."""
    ct = latch()
    fn = function.of_cell(ct)
    vals, q = {}, None
    for k, vec in enumerate(vectors):
        d = dict(zip(fn.inputs, vec))
        q = fn.next_q(d, 0 if q is None else q)
        vals.update({f"lo_{k}": q * VDD, f"hi_{k}": q * VDD, f"mid_{k}": q * VDD})
        vals.update({f"in_{p.lower()}_{k}": d[p] * VDD for p in fn.inputs})
    for j, (_, _, _, rail) in enumerate(bench.hold_copies(ct, fn)):
        vals[f"act_{j}"] = rail * VDD
    vals.update(act or {})
    return vals


def test_clean_measures_give_zero_figures():
    w = graph.walk(function.of_cell(latch()))
    figs, _, _ = bench.judge(CELL, w, clean_values(w), VDD)
    assert figs == {"violations": 0, "edges_missed": 0, "active_fails": 0}


# copy 1 is fb (rail 0 V), copy 4 is st (rail 1.8 V): each node, each rail, each side of 0.18 V
@pytest.mark.parametrize("j, value, fails", [
    (1, BAND - 1e-4, 0), (1, BAND + 1e-4, 1),
    (4, VDD - BAND + 1e-4, 0), (4, VDD - BAND - 1e-4, 1),
])
def test_active_band_just_inside_passes_and_just_past_fails(j, value, fails):
    w = graph.walk(function.of_cell(latch()))
    figs, rows, _ = bench.judge(CELL, w, clean_values(w, act={f"act_{j}": value}), VDD)
    assert figs["active_fails"] == fails
    row = [r for r in rows if r[0] == "active" and r[1] == j][0]
    assert row[4].startswith("fb " if j == 1 else "st ")


def names_of_deck():
    w = graph.walk(function.of_cell(latch()))
    return bench.deck(CELL, w, VDD, "h.spice", "n.spice")[1] + \
        bench.active_deck(CELL, VDD, "h.spice", "n.spice")[1]


def test_deck_measures_every_copy_on_its_own_node():
    text, names = bench.active_deck(CELL, VDD, "h.spice", "n.spice")
    assert [n for n in names if n.startswith("act_")] == [f"act_{j}" for j in range(8)]
    for j, node in enumerate(["st", "fb"] * 4):
        assert f".ic v(xh{j}.{node})=" in text
        assert f".meas tran act_{j} find v(xh{j}.{node}) at=2n" in text


@pytest.mark.parametrize("drop, double, garble", [
    ("act_7", None, None),          # the last copy's line missing
    (None, "act_3", None),          # a line twice
    (None, None, "act_5"),          # a value that is not a number
])
def test_missing_doubled_or_garbled_copy_line_fails(drop, double, garble):
    names = names_of_deck()
    lines = []
    for n in names:
        if n == drop:
            continue
        lines.append(f"{n} = {'nan?' if n == garble else '0.0'}")
        if n == double:
            lines.append(f"{n} = 0.1")
    with pytest.raises(bench.BenchError):
        bench.read_values("\n".join(lines) + "\n", names)


# --- runs of ngspice on stand-ins and on the fault netlists -----------------------------------

def header(tmp_path, name="tt_025C_1v80", models=True):
    """A header like signoff's $SIGNOFF_HEADER at one corner (models, temperature, vdd)."""
    c = corner(name)
    lines = [f"* {c.name} (tests/test_cfglat_hold.py)"]
    if models:
        lines += decks.model_lines(c.process)
    lines += [f".temp {c.temp}", f".param vdd={c.vdd}", ""]
    path = tmp_path / f"header_{c.name}.spice"
    path.write_text("\n".join(lines))
    return path, c.vdd


def run_cli(tmp_path, netlist, head, vdd=VDD):
    return subprocess.run([sys.executable, "-m", "avlatch", "hold", CELL, "--netlist", str(netlist),
                           "--header", str(head), "--dir", str(tmp_path / "run"), "--vdd", str(vdd)],
                          cwd=ROOT, capture_output=True, text=True)


def figures_of(stdout):
    return {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


# A stand-in for av_cfglat_1 with no transistors: st and fb each follow their own source through
# 1 ohm, Q stays at 0 V. Written here for these tests.
FAKE = """* stand-in for av_cfglat_1 (tests/test_cfglat_hold.py): st and fb follow sources
.subckt av_cfglat_1 D WE VGND VNB VPB VPWR Q
vst st_drv VGND pwl({st})
rst st st_drv 1
vfb fb_drv VGND pwl({fb})
rfb fb fb_drv 1
rq Q VGND 1k
cd D VGND 1f
cwe WE VGND 1f
.ends av_cfglat_1
"""


def ramp(cross_ns):
    """0.5 V at 0, down to 0.1 V linearly, crossing 0.18 V (10% of 1.8 V) at cross_ns."""
    return f"0 0.5 {cross_ns / 0.8:.6g}n 0.1"


def fake(tmp_path, st, fb):
    path = tmp_path / "fake.spice"
    path.write_text(FAKE.format(st=st, fb=fb))
    return path


def failed_copies(tmp_path):
    rows = (tmp_path / "run" / f"hold_{CELL}.tsv").read_text().splitlines()
    return [int(r.split("\t")[1]) for r in rows if r.startswith("active") and r.endswith("fail")]


# The four copies whose node's rail is 1.8 V (0 st, 3 fb, 4 st, 7 fb) fail in every case; of the
# rail-0 copies (1 fb, 2 st, 5 fb, 6 st) only a node that crosses 0.18 V after 2 ns fails.
@pytest.mark.parametrize("st_ns, fb_ns, fails", [
    (1.99, 2.01, [0, 1, 3, 4, 5, 7]),
    (2.01, 1.99, [0, 2, 3, 4, 6, 7]),
])
def test_each_node_returning_just_before_2ns_passes_and_just_after_fails(tmp_path, st_ns, fb_ns,
                                                                         fails):
    run = run_cli(tmp_path, fake(tmp_path, ramp(st_ns), ramp(fb_ns)), header(tmp_path, models=False)[0])
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] == len(fails)
    assert failed_copies(tmp_path) == fails


@pytest.mark.parametrize("st_v, fb_v, fails", [
    (0.179, 0.181, [0, 1, 3, 4, 5, 7]),
    (0.181, 0.179, [0, 2, 3, 4, 6, 7]),
])
def test_each_node_settled_just_inside_the_band_passes_and_just_outside_fails(tmp_path, st_v, fb_v,
                                                                              fails):
    run = run_cli(tmp_path, fake(tmp_path, f"0 0.5 1n {st_v}", f"0 0.5 1n {fb_v}"),
                  header(tmp_path, models=False)[0])
    assert run.returncode == 0, run.stderr
    assert failed_copies(tmp_path) == fails


def test_a_netlist_without_fb_makes_the_bench_exit_non_zero(tmp_path):
    # the storage node fb lost (as if its label were not drawn and extraction renamed it): the
    # bench cannot read its copies, which is an error, never a pass
    text = FAKE.format(st=ramp(1.0), fb=ramp(1.0)).replace("rfb fb fb_drv", "rfb fb_x fb_drv")
    (tmp_path / "nofb.spice").write_text(text)
    run = run_cli(tmp_path, tmp_path / "nofb.spice", header(tmp_path, models=False)[0])
    assert run.returncode != 0 and "violations" not in run.stdout


def cdl_with(tmp_path, patch=None):
    """The CDL of av_cfglat_1 that avlatch.netlist writes, in a copy of avlatch/ with `patch`
    applied (a fault's own netlist), or in this checkout with none."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    out = tmp_path / "cell.cdl"
    where = ROOT
    if patch:
        where = tmp_path / "copy"
        shutil.copytree(ROOT / "avlatch", where / "avlatch",
                        ignore=shutil.ignore_patterns("__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=where, check=True)
    subprocess.run([sys.executable, "-m", "avlatch.netlist", "av_cfglat", "--drive", "1", "--cdl",
                    str(out)], cwd=where, env=dict(os.environ, PYTHONPATH=str(where)), check=True)
    return out


FAULTS = {"pfet": "XMP3 st fb p2 ", "nfet": "XMN3 st fb n2 "}


@pytest.mark.parametrize("kind", sorted(FAULTS))
def test_fault_patch_says_it_is_a_deliberate_test_bug_and_drops_that_device(tmp_path, kind):
    patch = ROOT / f"tests/faults/cfglat_feedback_{kind}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    clean = cdl_with(tmp_path / "clean").read_text().splitlines()
    faulted = cdl_with(tmp_path / "fault", patch).read_text().splitlines()
    assert [line for line in clean if line not in faulted] == [
        line for line in clean if line.startswith(FAULTS[kind])]
    assert len(faulted) == len(clean) - 1


def test_we_inverted_patch_swaps_the_mux_enables_only(tmp_path):
    patch = ROOT / "tests/faults/cfglat_we_inverted.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    clean = cdl_with(tmp_path / "clean").read_text().splitlines()
    faulted = cdl_with(tmp_path / "fault", patch).read_text().splitlines()
    swap = {"WE": "WE_N", "WE_N": "WE"}
    want = []
    for line in clean:
        f = line.split()
        if line.startswith("XM") and f[1] != "WE_N" and f[2] in swap:
            f[2] = swap[f[2]]
            line = " ".join(f)
        want.append(line)
    assert faulted == want
    assert sum(a != b for a, b in zip(clean, faulted)) == 4      # XMN2, XMN4, XMP2, XMP4


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("kind", sorted(FAULTS))
def test_feedback_fault_netlist_fails_active_hold_and_exits_0(tmp_path, kind, name):
    """Without the fb-gated feedback pfet (or nfet) st floats in the two held states that store
    the value it pulls to: active_fails >= 1, and the bench still exits 0."""
    netlist = cdl_with(tmp_path, ROOT / f"tests/faults/cfglat_feedback_{kind}.patch")
    head, vdd = header(tmp_path, name)
    run = run_cli(tmp_path, netlist, head, vdd)
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] >= 1


def test_clean_netlist_passes(tmp_path):
    run = run_cli(tmp_path, cdl_with(tmp_path), header(tmp_path)[0])
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout) == {"violations": 0, "edges_missed": 0, "active_fails": 0}


# --- the labels that carry st and fb through extraction ---------------------------------------

@pytest.fixture(scope="module")
def placed():
    return fallback.generate(CELL)


def test_drawing_labels_every_hold_node_on_its_own_li1(placed):
    ly = fallback.draw(placed)
    top = ly.top_cell()
    texts = {s.text.string: (s.text.x, s.text.y)
             for s in top.shapes(template.layer(ly, "li1.label")).each()}
    for node in ("st", "fb"):
        x, y = texts[node]
        assert any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in placed.routed[node]["li1"])


def test_a_hold_node_without_li1_stops_the_drawing(placed, monkeypatch):
    monkeypatch.setattr(placed, "probe_nodes", ("st", "nowhere"))
    with pytest.raises(fallback.FallbackError, match="hold node nowhere"):
        fallback.draw(placed)
