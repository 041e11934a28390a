"""Split and one-row columns of the fallback (R3-1): the pairing of rows whose gates differ
(avlatch.layout.chain), their placement and drawing (avlatch.layout.fallback), the test networks
of tests/cases/fallback drawn to GDS, and the two feedback faults of av_c2 built in a copy."""
import collections
import dataclasses
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from avlatch import catalog
from avlatch.catalog import CellType, Stage
from avlatch.layout import chain as chain_mod
from avlatch.layout import fallback
from avlatch.layout.chain import Chain, alignments, chains, is_common, merges
from avlatch.netlist import cdl, devices
from avlatch.tech.sky130a import RULES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/fallback"
POLY, DIFF = (66, 20), (65, 20)
POLY2 = round(RULES["poly.2"] * 1000)


def load_case(path):
    """A test network (TOML: name, inputs, outputs, state_node, holds, [[stage]]) as a CellType
    and the column kind its drawing must hold; a missing key raises KeyError."""
    case = tomllib.loads(Path(path).read_text())

    def net(x):
        return x if isinstance(x, str) else tuple(net(y) for y in x)

    stages = tuple(Stage(s["out"], net(s["nfets"]), net(s["pfets"]), s["wn"], s["wp"]) for s in case["stage"])
    ct = CellType(name=case["name"], inputs=tuple(case["inputs"]), outputs=tuple(case["outputs"]),
                  function="fallback test network", set_when="0", reset_when="0", stages={1: stages},
                  layout_path={1: "fallback"}, state_node=case["state_node"])
    return ct, case["holds"]


@pytest.fixture
def case(monkeypatch):
    """Registers a test network in the catalog for the test's duration; returns (cell, CellType, kind)."""
    def register(name, **widths):
        ct, holds = load_case(CASES / f"{name}.toml")
        if widths:
            ct = dataclasses.replace(ct, stages={1: tuple(dataclasses.replace(s, **widths) for s in ct.stages[1])})
        monkeypatch.setitem(catalog.CELL_TYPES, ct.name, ct)
        return f"{ct.name}_1", ct, holds
    return register


def _labels(ch):
    return [f"{n[0].g if n else '-'}/{p[0].g if p else '-'}" for n, p in ch.columns()]


# -- pairing rows whose gates differ (chain) ------------------------------------------------

def test_load_case_fails_on_a_missing_key(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text((CASES / "split_einv.toml").read_text().replace('holds = "split"', ""))
    with pytest.raises(KeyError, match="holds"):
        load_case(bad)


def test_chain_with_holes_gives_columns_and_spans():
    dv = {d.name: d for d in devices("av_c2_1")}
    n = (((dv["MN5"], "X", "VGND"),), ((dv["MN1"], "VGND", "n1"), (dv["MN0"], "n1", "st")))
    p = (((dv["MP5"], "X", "VPWR"), (dv["MP1"], "VPWR", "p1")),)
    ch = Chain(n, p, ((0, 0), (None, 1), (1, None), (2, None)))
    assert _labels(ch) == ["st/st", "-/B", "B/-", "A/-"]
    assert ch.spans("n") == ((0, 0), (2, 3)) and ch.spans("p") == ((0, 1),)
    m = ch.mirrored()
    assert _labels(m) == ["A/-", "B/-", "-/B", "st/st"]
    assert m.spans("n") == ((0, 1), (3, 3)) and m.spans("p") == ((2, 3),)
    assert m.mirrored().signature() == ch.signature()
    assert not is_common(ch)


def _check_rows(ch, devs):
    """Every device once; a strip's devices in neighbouring columns sharing their node; holes
    only outside the strips."""
    for side, row in ((0, "n"), (1, "p")):
        placed = [col[side] for col in ch.columns()]
        names = sorted(e[0].name for e in placed if e)
        assert names == sorted(d.name for d in devs if d.kind == row)
        for strip, (first, last) in zip(getattr(ch, row), ch.spans(row)):
            assert [e for e in placed[first:last + 1]] == list(strip)
            assert all(a[2] == b[1] for a, b in zip(strip, strip[1:]))
        inside = {c for first, last in ch.spans(row) for c in range(first, last + 1)}
        assert {c for c, e in enumerate(placed) if e} == inside


def _c2_without(kind):
    return [d for d in devices("av_c2_1") if not (d.kind == kind and d.g == "X" and d.d == "st")]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_alignments_of_a_feedback_fault_hold_every_device_once(kind):
    devs = _c2_without(kind)
    found = alignments(devs)
    assert found
    for ch in found:
        _check_rows(ch, devs)
    # the row short of a device gets a hole: the X-gated device of the other row stands alone
    other = "n" if kind == "p" else "p"
    assert any(lab == ("X/-" if other == "n" else "-/X") for lab in _labels(found[0]))


def test_alignments_leave_out_what_chains_gives():
    devs = devices("av_c2_1")
    assert chains(devs)
    common = {c.signature() for c in chains(devs)}
    for ch in alignments(devs):
        assert not is_common(ch) and ch.signature() not in common


def test_alignments_do_not_depend_on_the_device_order():
    devs = _c2_without("p")
    a = [c.signature() for c in alignments(devs)]
    b = [c.signature() for c in alignments(list(reversed(devs)))]
    assert a == b


def _estimates(n_ids, p_ids, n_gates, p_gates, bound=None):
    return sorted(est for est, _ in merges(n_ids, p_ids, n_gates, p_gates, 2, bound))


@pytest.mark.parametrize("rows", [(["A", "B", "C"], ["A", "C"]), (["A", "C"], ["A", "B", "C"])])
def test_merges_find_the_least_estimate_with_rows_either_way(rows):
    n_gates, p_gates = rows
    n_ids, p_ids = [0] * len(n_gates), [0] * len(p_gates)
    there = merges(n_ids, p_ids, n_gates, p_gates)
    back = merges(p_ids, n_ids, p_gates, n_gates)
    # swapping the rows swaps each slot, and keeps every estimate
    assert sorted(((e, tuple((j, i) for i, j in s)) for e, s in back), key=repr) == sorted(there, key=repr)
    # B lies inside the nfet strip, so it cannot stand alone: the least is three columns, one
    # of them split (B over C, or A over B in the other order)
    assert min(e for e, _ in there) == 4


def test_merges_keep_up_to_slack_above_the_bound_and_no_more():
    # two devices a row in one strip, gates A B in both: A/A then B/B is 2; every other pairing
    # splits or puts a device alone at an end, 4; a bound preset lower lets through what lies
    # within SLACK of it, not one more
    args = ([0, 0], [0, 0], ["A", "B"], ["A", "B"])
    assert _estimates(*args) == [2] + [4] * (len(_estimates(*args)) - 1)
    least = 2
    assert 4 in _estimates(*args, bound=[4 - chain_mod.SLACK])          # just within
    assert 4 not in _estimates(*args, bound=[4 - chain_mod.SLACK - 1])  # just past
    assert least in _estimates(*args, bound=[4 - chain_mod.SLACK - 1])


def test_no_pairing_at_all_fails_naming_the_cell(monkeypatch):
    only_n = [d for d in devices("av_c2_1") if d.kind == "n"]
    monkeypatch.setattr(fallback, "netlist_devices", lambda cell: only_n)
    with pytest.raises(fallback.FallbackError, match=r"^av_c2_1: .*both nfets and pfets"):
        fallback.generate("av_c2_1")


# -- placement (no routing) -----------------------------------------------------------------

def _placements(cell, ct, rules=RULES):
    return list(fallback.candidates(cell, rules, devices(cell), ct.ports))


def test_av_c2_1_tries_the_one_gate_sequence_placements_first():
    ct = catalog.cell_type("av_c2")
    common = fallback._ranked("av_c2_1", RULES, devices("av_c2_1"), ct.ports, chains(devices("av_c2_1")))
    tried = _placements("av_c2_1", ct)
    key = lambda p: (p.width, p.pads, [c.x for c in p.columns], p.chain.signature())
    assert common and len(tried) > len(common)
    assert [key(p) for p in tried[:len(common)]] == [key(p) for p in common]
    assert all(c.kind == "full" for p in common for c in p.columns)


def _poly_of(p, net):
    return db.Region([db.Box(*b) for b in p.shapes.get(net, {}).get("poly", ())]).merged()


def _split_gap(p):
    """The least gap between the two nets' poly at the first split column (nm)."""
    c = next(c for c in p.columns if c.kind == "split")
    pairs = _poly_of(p, c.n.g).separation_check(_poly_of(p, c.p.g), 1000)
    return min(e.distance() for e in pairs.each())


def test_split_columns_keep_poly2_and_a_cut_rule_moves_them(case):
    cell, ct, _ = case("split_einv")
    splits = [p for p in _placements(cell, ct) if any(c.kind == "split" for c in p.columns)]
    assert splits
    for p in splits:
        poly = db.Region([db.Box(*b) for by in p.shapes.values() for b in by.get("poly", ())]).merged()
        assert poly.space_check(POLY2).is_empty()
        assert _split_gap(p) == POLY2
    cut = dict(RULES, **{"poly.2": RULES["poly.2"] - 0.04})
    p = splits[0]
    moved = fallback.place(cell, p.chain, p.pads, cut, devices(cell), ct.ports)
    assert _split_gap(moved) == POLY2 - 40 and moved.shapes != p.shapes


@pytest.mark.parametrize("wp, fits", [(0.725, True), (0.73, False)])
def test_a_split_stub_keeps_poly4_from_the_pfet_or_is_not_placed(case, wp, fits):
    # stub top 1.685 um (pad top + poly.2 + poly.1a) + poly.4 0.075 = 1.76 um = 2.485 - 0.725
    cell, ct, _ = case("split_einv", wp=wp)
    kinds = {c.kind for p in _placements(cell, ct) for c in p.columns}
    assert ("split" in kinds) is fits


def test_one_row_columns_draw_no_poly_over_the_other_row(case):
    # a one-row column's poly ends in the poly contact row, at its pad's far edge
    cell, ct, _ = case("onerow_and2r")
    seen = 0
    for p in _placements(cell, ct):
        pad_y, pad_top, _, _ = fallback._pad_rows(p.dims)
        for c in p.columns:
            if c.kind not in ("n", "p"):
                continue
            seen += 1
            for b in p.shapes[c.gate]["poly"]:
                if b[0] <= c.x <= b[2]:
                    assert b[1] >= pad_y if c.kind == "p" else b[3] <= pad_top
    assert seen


# -- the test networks drawn to GDS -----------------------------------------------------------

def drawn_gates(gds, p):
    """(gate net, row, W nm) of every gate of the GDS (poly over diff); a gate's net is the
    placement net whose poly shapes its merged poly polygon holds (exactly one, else a short)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    poly = db.Region(top.begin_shapes_rec(ly.layer(*POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(ly.layer(*DIFF))).merged()
    nets = {n: _poly_of(p, n) for n in p.shapes if not n.startswith("_") and p.shapes[n].get("poly")}
    out = []
    for piece in poly.each():
        region = db.Region(piece)
        held = [n for n, r in nets.items() if not (r & region).is_empty()]
        assert len(held) == 1, f"poly polygon holds nets {held}"
        for g in (region & diff).each():
            box = g.bbox()
            row = "n" if box.center().y < p.dims.height // 2 else "p"
            out.append((held[0], row, box.height()))
    return out, poly


def _expected(cell):
    return sorted((d.g, d.kind, round(d.w * 1000)) for d in devices(cell))


@pytest.mark.parametrize("name", ["split_einv", "onerow_and2r"])
def test_drawn_network_holds_its_devices_and_column_kind(case, tmp_path, name):
    cell, ct, holds = case(name)
    gds = tmp_path / f"{cell}.gds"
    p = fallback.build(cell, str(gds))
    assert gds.is_file()
    gates, poly = drawn_gates(gds, p)
    assert sorted(gates) == _expected(cell)
    assert collections.Counter((n, r) for n, r, _ in gates) == \
        collections.Counter((d.g, d.kind) for d in devices(cell))
    cols = [c for c in p.columns if c.kind == holds]
    assert cols, f"{cell}: no {holds} column in {[c.label for c in p.columns]}"
    half = p.dims.height // 2
    ly = db.Layout()
    ly.read(str(gds))
    diff = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*DIFF)))
    for c in cols:
        strip = db.Region(db.Box(c.x - 75, -1000, c.x + 75, 2 * half + 1000))
        if holds == "split":
            pieces = [db.Region(q) for q in poly.each() if not (db.Region(q) & strip & diff).is_empty()]
            assert len(pieces) == 2                                   # the nfet's and the pfet's
            assert pieces[0].separation_check(pieces[1], POLY2).is_empty()
        else:
            other = db.Box(c.x - 75, half, c.x + 75, 2 * half) if holds == "n" else \
                db.Box(c.x - 75, 0, c.x + 75, half)
            assert (poly & diff & db.Region(other)).is_empty()


# -- the feedback faults of av_c2 (tests/faults), built in a copy ------------------------------

FAULTS = {"pfet": "XMP2", "nfet": "XMN2"}


@pytest.mark.parametrize("kind", sorted(FAULTS))
def test_fault_patch_says_it_is_a_deliberate_test_bug(kind):
    head = (ROOT / f"tests/faults/c2_feedback_{kind}.patch").read_text().splitlines()[:3]
    assert "deliberate test bug" in head[0] and FAULTS[kind] in " ".join(head)


def build_in_copy(tmp_path, patch, cell_type="av_c2"):
    """A cell's drawn views built by `avlatch build` in a copy of avlatch/ with patch applied;
    returns (exit code, build folder)."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "avlatch", copy / "avlatch", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = subprocess.run([sys.executable, "-m", "avlatch", "build", cell_type, "--drive", "1",
                          "--build", str(copy / "build")], cwd=copy, env=env, capture_output=True, text=True)
    return run.returncode, copy / "build"


@pytest.mark.parametrize("kind", sorted(FAULTS))
def test_fault_builds_and_its_cdl_lacks_exactly_that_device(tmp_path, kind):
    code, build = build_in_copy(tmp_path, ROOT / f"tests/faults/c2_feedback_{kind}.patch")
    assert code == 0
    assert (build / "gds/av_c2_1.gds").is_file() and (build / "mag/av_c2_1.mag").is_file()
    clean = cdl("av_c2_1").splitlines()
    faulted = (build / "cdl/av_c2_1.cdl").read_text().splitlines()
    gone = [line for line in clean if line.startswith(FAULTS[kind] + " ")]
    assert len(gone) == 1 and gone[0].split()[1:3] == ["st", "X"]
    assert faulted == [line for line in clean if line not in gone]


def test_swap_fault_builds_and_trades_the_gates_of_s_and_a0_t(tmp_path):
    code, build = build_in_copy(tmp_path, ROOT / "tests/faults/drmux2_swap.patch", "av_drmux2")
    assert code == 0 and (build / "mag/av_drmux2_1.mag").is_file()
    trade = {"S": "A0_T", "A0_T": "S"}
    clean = [line.split() for line in cdl("av_drmux2_1").splitlines() if line.startswith("XM")]
    faulted = [line.split() for line in (build / "cdl/av_drmux2_1.cdl").read_text().splitlines()
               if line.startswith("XM")]
    assert faulted == [words[:2] + [trade.get(words[2], words[2])] + words[3:] for words in clean]
    assert sum(words[2] in trade for words in clean) == 8


def test_a_fault_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text((ROOT / "tests/faults/c2_feedback_pfet.patch").read_text()
                   .replace('"VPWR", "p", stage.wp', '"VPWR", "q", stage.wp'))
    with pytest.raises(subprocess.CalledProcessError):
        build_in_copy(tmp_path, bad)


# -- groups drawn side by side --------------------------------------------------------------

def _group(cell, outs):
    stage = netlist_stages(cell)
    return [d for d in devices(cell) if stage[d.name] in outs]


def netlist_stages(cell):
    from avlatch.netlist import stages_of
    return stages_of(cell)


def test_joined_groups_share_a_strip_where_they_meet_at_one_node():
    inv_x, inv_s = _group("av_drmux2_1", ("X_T",)), _group("av_drmux2_1", ("S_N",))
    # X_T's inverter drawn VGND..X_T and the S inverter S_N..VGND meet at no node; each drawn
    # the other way, they meet at VGND and VPWR in neighbouring columns and become one strip
    left, right = chains(inv_x)[0], chains(inv_s)[0]
    assert left.n[0][0][1:] == ("VGND", "X_T") and right.n[0][0][1:] == ("S_N", "VGND")
    apart = chain_mod.joined([left, right])
    assert len(apart.n) == len(apart.p) == 2
    together = chain_mod.joined([left.mirrored(), right.mirrored()])
    assert len(together.n) == len(together.p) == 1
    assert _labels(together) == ["m_T/m_T", "S/S"]
    _check_rows(together, inv_x + inv_s)


def test_grouped_cell_holds_every_device_once_in_each_order():
    groups = [_group("av_drmux2_1", g) for g in (("m_T", "X_T"), ("S_N",), ("m_F", "X_F"))]
    found = chain_mod.grouped(groups, per_group=2, most=6)
    assert len(found) == 6
    for ch in found:
        _check_rows(ch, [d for g in groups for d in g])


def test_a_stage_in_no_layout_group_stops_the_drawing(monkeypatch):
    ct = catalog.CELL_TYPES["av_drmux2"]
    monkeypatch.setitem(catalog.CELL_TYPES, "av_drmux2",
                        dataclasses.replace(ct, layout_groups={1: (("m_T", "X_T"), ("S_N",))}))
    with pytest.raises(fallback.FallbackError, match="X_F, m_F are in no layout group"):
        next(fallback.candidates("av_drmux2_1", RULES, devices("av_drmux2_1"),
                                 ct.ports, groups=catalog.CELL_TYPES["av_drmux2"].layout_groups[1]))
