import dataclasses

import klayout.db as db
import pytest

from avlatch.layout import fallback, template
from avlatch.layout.chain import ChainError, chains
from avlatch.layout.route import RouteError, Router, Rules
from avlatch.netlist import devices
from avlatch.tech.sky130a import RULES

CELL = "av_c2_1"


def _strip_ok(strip):
    """Consecutive devices of a strip share the node between them."""
    return all(a[2] == b[1] for a, b in zip(strip, strip[1:]))


def test_chain_av_c2_1_one_strip_per_row_same_gates():
    devs = devices(CELL)
    found = chains(devs)
    assert found
    for ch in found:
        assert len(ch.n) == 1 and len(ch.p) == 1
        n_gates = [d.g for d, _, _ in ch.n[0]]
        p_gates = [d.g for d, _, _ in ch.p[0]]
        assert n_gates == p_gates
        assert sorted(d.name for d, _, _ in ch.n[0]) == sorted(d.name for d in devs if d.kind == "n")
        assert sorted(d.name for d, _, _ in ch.p[0]) == sorted(d.name for d in devs if d.kind == "p")
        assert _strip_ok(ch.n[0]) and _strip_ok(ch.p[0])


def test_chain_fails_when_gate_nets_differ():
    devs = devices(CELL)
    odd = [dataclasses.replace(d, g="Z") if d.name == "MP0" else d for d in devs]
    with pytest.raises(ChainError, match="gate nets differ"):
        chains(odd)


def _uncontacted_pair(p):
    """Column indices (i, i + 1) whose shared node has no contact in either row."""
    for i in range(len(p.columns) - 1):
        between = [nd for nd in p.nodes if nd.left == i and nd.right == i + 1]
        if between and not any(nd.contacted for nd in between):
            return i
    return None


PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")


def _first_candidate(rules):
    for p in fallback.candidates(CELL, rules, devices(CELL), PORTS):
        if _uncontacted_pair(p) is not None:
            return p
    raise AssertionError("no candidate with an uncontacted series pair")


def test_poly2_cut_moves_the_series_gates_closer(monkeypatch):
    clean = _first_candidate(RULES)
    cut = dict(RULES)
    cut["poly.2"] = RULES["poly.2"] - 0.04
    monkeypatch.setattr(fallback.sky130a, "RULES", cut)
    faulted = fallback.place(CELL, clean.chain, clean.pads, cut, devices(CELL), PORTS)
    i = _uncontacted_pair(clean)
    gap_clean = clean.columns[i + 1].x - clean.columns[i].x
    gap_fault = faulted.columns[i + 1].x - faulted.columns[i].x
    assert gap_fault < gap_clean
    assert faulted.shapes != clean.shapes
    # the faulted poly holds a gap under the real poly.2, which a DRC deck sees
    poly = db.Region([db.Box(*b) for by in faulted.shapes.values() for b in by.get("poly", ())])
    assert poly.merged().space_check(int(round(RULES["poly.2"] * 1000))).count() > 0
    poly = db.Region([db.Box(*b) for by in clean.shapes.values() for b in by.get("poly", ())])
    assert poly.merged().space_check(int(round(RULES["poly.2"] * 1000))).count() == 0


def test_two_runs_write_the_same_bytes(tmp_path):
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    assert fallback.main([CELL, "-o", str(a)]) == 0
    assert fallback.main([CELL, "-o", str(b)]) == 0
    assert a.read_bytes() == b.read_bytes()
    ly = db.Layout()
    ly.read(str(a))
    top = ly.top_cell()
    assert top.name == CELL
    outline = db.Region(top.shapes(ly.find_layer(235, 4))).bbox()
    assert outline.height() == 2720 and outline.width() % 460 == 0


def test_unknown_device_kind_fails_naming_the_cell(monkeypatch, tmp_path):
    odd = [dataclasses.replace(d, kind="q") if d.name == "MN5" else d for d in devices(CELL)]
    monkeypatch.setattr(fallback, "netlist_devices", lambda cell: odd)
    with pytest.raises(fallback.FallbackError, match=rf"^{CELL}: device kind 'q'"):
        fallback.generate(CELL)
    out = tmp_path / "x.gds"
    assert fallback.main([CELL, "-o", str(out)]) == 1
    assert not out.exists() and not list(tmp_path.iterdir())


def test_unknown_cell_fails_naming_it():
    with pytest.raises(fallback.FallbackError, match="^av_nocell_1: "):
        fallback.generate("av_nocell_1")


def test_too_wide_device_fails_naming_the_cell(monkeypatch):
    wide = [dataclasses.replace(d, w=1.3) if d.name == "MN5" else d for d in devices(CELL)]
    monkeypatch.setattr(fallback, "netlist_devices", lambda cell: wide)
    with pytest.raises(fallback.FallbackError, match=rf"^{CELL}: nfet MN5 .*folding"):
        fallback.generate(CELL)


# -- pin crossings --------------------------------------------------------------------------

def _square(x, y, h=85):
    return (x - h, y - h, x + h, y + h)


def test_via1_pad_is_the_platforms_m1m2_pr():
    assert fallback.via1_pad(RULES) == (160, 130)     # 0.32 x 0.26 um


# the via1 pad (half 160 x 130) at the crossing keeps m1.2 to every other met1
@pytest.mark.parametrize("gap, counted", [(140, True), (135, False)])
def test_pin_point_needs_met1_spacing_to_every_other_met1(gap, counted):
    x, y = 690, 1190
    vx, vy = fallback.via1_pad(RULES)
    other = [(x + vx + gap, y - 50, x + vx + gap + 140, y + 50)]          # to the right
    assert ((x, y) in fallback._pin_points([_square(x, y)], other, 1380, RULES)) is counted
    other = [(x - vx - gap - 140, y - 50, x - vx - gap, y + 50)]          # to the left
    assert ((x, y) in fallback._pin_points([_square(x, y)], other, 1380, RULES)) is counted
    other = [(x - 50, y + vy + gap, x + 50, y + vy + gap + 140)]          # above
    assert ((x, y) in fallback._pin_points([_square(x, y)], other, 1380, RULES)) is counted


@pytest.mark.parametrize("short, counted", [(0, True), (5, False)])
def test_pin_point_needs_the_whole_mcon_inside_li1(short, counted):
    x, y = 690, 850
    li = [(x - 85 + short, y - 85, x + 85, y + 85)]
    assert ((x, y) in fallback._pin_points(li, [], 1380, RULES)) is counted


def test_pin_points_of_no_li1_is_empty():
    assert fallback._pin_points([], [], 1380, RULES) == []


# -- poly groups and cut spacing -----------------------------------------------------------

def _grouped_placement():
    """A placement of av_c2 without its X-gated feedback nfet that has two neighbouring B
    columns in one poly group, with the group's pad on one column only."""
    devs = [d for d in devices(CELL) if not (d.kind == "n" and d.g == "X" and d.d == "st")]
    for p in fallback.candidates(CELL, RULES, devs, PORTS):
        groups = [m for m in fallback._poly_groups(p.columns, p.nodes) if len(m) > 1]
        cols = {i for net, kind, i in p.pads if kind == "col"}
        if groups and groups[0][0] in cols:
            return p, groups[0]
    raise AssertionError("no placement with a two-column poly group and a column pad")


def test_every_column_of_a_poly_group_reaches_its_one_pad():
    p, members = _grouped_placement()
    net = p.columns[members[0]].gate
    poly = db.Region([db.Box(*b) for b in p.shapes[net]["poly"]]).merged()
    pad = db.Region([db.Box(*b) for b in p.shapes[net]["licon1"]])
    joined = poly.interacting(pad)
    for i in members:
        x = p.columns[i].x
        assert not joined.interacting(db.Region(db.Box(x - 1, 0, x + 1, 2720))).is_empty()


def _cuts(*origins):
    return [(x, y, x + 170, y + 170) for x, y in origins]


# ct.2 0.19 um, Euclidean at the corners, between nets and within one net
@pytest.mark.parametrize("second, fits", [
    ((360, 0), True), ((355, 0), False),            # side by side: 0.190 and 0.185
    ((0, 360), True), ((0, 355), False),            # one above the other
    ((305, 305), True), ((304, 304), False),        # corner to corner: 0.1909 and 0.1895
])
@pytest.mark.parametrize("nets", ["one", "two"])
def test_mcon_spacing_check(second, fits, nets):
    a, b = _cuts((0, 0), second)
    for first, other in ((a, b), (b, a)):
        shapes = {"A": {"mcon": [first, other]}} if nets == "one" else \
                 {"A": {"mcon": [first]}, "B": {"mcon": [other]}}
        if fits:
            fallback._check_mcon_spacing(shapes, Rules())
        else:
            with pytest.raises(RouteError, match="closer than ct.2"):
                fallback._check_mcon_spacing(shapes, Rules())


# -- router ---------------------------------------------------------------------------------

def test_router_joins_two_pads_in_li1():
    fixed = {"a": {"li1": [(300, 300, 470, 630), (1300, 300, 1470, 630)]}}
    r = Router(1840, 2720, fixed, rules=Rules())
    r.route_all({"a": [[fixed["a"]["li1"][0]], [fixed["a"]["li1"][1]]]}, ["a"])
    assert r.routes["a"]["li1"] and not r.routes["a"].get("met1")


def test_router_fails_on_a_walled_in_pad():
    pad = (800, 1000, 970, 1330)
    wall = [(500, 700, 1270, 800), (500, 1530, 1270, 1630), (500, 700, 600, 1630), (1170, 700, 1270, 1630)]
    fixed = {"a": {"li1": [pad, (200, 300, 370, 630)]},
             "w": {"li1": wall, "met1": [(0, 0, 1840, 2720)]}}
    r = Router(1840, 2720, fixed, rules=Rules())
    with pytest.raises(RouteError, match="net a"):
        r.route_all({"a": [[pad], [(200, 300, 370, 630)]]}, ["a"])


# -- template -------------------------------------------------------------------------------

def test_template_draws_the_kit_edge_contract():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    template.apply(ly, top, 1380, npc_y=(975, 1345), pins=[("A", 690, 1190)], probes=[("st", 230, 850)])
    box = lambda name: db.Region(top.shapes(template.layer(ly, name))).bbox()
    assert box("nwell") == db.Box(-190, 1305, 1570, 2910)
    assert box("psdm") == db.Box(0, 1355, 1380, 2910)
    assert box("nsdm") == db.Box(0, -190, 1380, 1015)
    assert box("hvtp") == db.Box(0, 1250, 1380, 2720)
    assert box("areaid.sc") == db.Box(0, 0, 1380, 2720)
    assert box("met1") == db.Box(0, -240, 1380, 2960)
    texts = {s.text.string for s in top.shapes(template.layer(ly, "li1.label")).each()}
    assert texts == {"A", "st"}
    assert top.shapes(template.layer(ly, "li1.pin")).size() == 1     # st has no pin shape


def test_template_refuses_a_width_off_the_site_grid():
    ly = db.Layout()
    top = ly.create_cell("t")
    with pytest.raises(ValueError, match="whole number of sites"):
        template.apply(ly, top, 1390)


# --- the catalog's layout_order: the placement the full search found, tried first

def _c2r_candidates(first):
    ct = fallback.lookup("av_c2r_1")[0]
    return fallback.candidates("av_c2r_1", RULES, devices("av_c2r_1"), ct.ports, first)


def test_layout_order_moves_its_placements_first_and_keeps_the_rest_in_order():
    first = ("st B A X A B RESET_B", 10)
    plain = [(fallback.columns_of(p), p.width) for p in _c2r_candidates(None)]
    hinted = [(fallback.columns_of(p), p.width) for p in _c2r_candidates(first)]
    hit = [c for c in plain if c == ("st B A X A B RESET_B", 4600)]
    assert hit and hinted[:len(hit)] == hit
    assert hinted[len(hit):] == [c for c in plain if c not in hit]
    assert plain[0][1] < 4600          # without it the search starts at narrower placements


def test_a_cell_may_spread_more_extra_sites_than_the_default(monkeypatch):
    # av_cd2_1's recorded placement is five sites wider than the narrowest of its networks
    from avlatch import catalog
    ct, drive = fallback.lookup("av_c2r_1")
    chain = chains(devices("av_c2r_1"))[:1]
    widths = lambda: {p.width for p in fallback._ranked("av_c2r_1", RULES, devices("av_c2r_1"),
                                                         ct.ports, chain)}
    default = widths()
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2r", dataclasses.replace(
        ct, layout_extra_sites={drive: fallback.MAX_EXTRA_SITES + 2}))
    wider = widths()
    assert default < wider and max(wider) > max(default)
    assert fallback._extra_sites("av_cd2_1") == 7
    assert fallback._extra_sites("av_nocell_1") == fallback.MAX_EXTRA_SITES


@pytest.mark.parametrize("first", [("st B A X A B RESET_B", 9), ("st A B X", 10)])
def test_layout_order_that_names_no_placement_fails(first):
    with pytest.raises(fallback.FallbackError, match="layout_order"):
        next(iter(_c2r_candidates(first)))


def test_a_recorded_order_beyond_the_first_three_of_its_group_is_found():
    # av_c2_2's recorded order is not among the orders the search alone takes
    ct, drive = fallback.lookup("av_c2_2")
    groups, first = ct.layout_groups[drive], ct.layout_order[drive]
    plain = {fallback.columns_of(p) for p in
             fallback.candidates("av_c2_2", RULES, devices("av_c2_2"), ct.ports, None, groups)}
    assert first[0] not in plain
    hinted = fallback.candidates("av_c2_2", RULES, devices("av_c2_2"), ct.ports, first, groups)
    p = next(iter(hinted))
    assert fallback.columns_of(p) == first[0] and p.width == first[1] * 460


@pytest.mark.parametrize("dtype", ["int8", "float64"])
def test_summed_area_table_sums_every_rectangle_exactly(dtype):
    # a 0/1 raster (the int32 path) and a history of fractional costs (the float path)
    import numpy as np
    from avlatch.layout.route import _sat
    rng = np.random.default_rng(7)
    m = (rng.random((23, 17)) * (2 if dtype == "int8" else 5)).astype(dtype)
    s = _sat(m)
    want_dtype = np.int32 if dtype == "int8" else np.float64
    assert s.shape == (24, 18) and s.dtype == want_dtype and not s[0].any() and not s[:, 0].any()
    for x0, y0, x1, y1 in [(0, 0, 23, 17), (3, 4, 9, 16), (22, 0, 23, 1), (5, 5, 5, 9)]:
        want = m[x0:x1, y0:y1].sum()
        assert s[x1, y1] - s[x0, y1] - s[x1, y0] + s[x0, y0] == pytest.approx(want, abs=1e-9)


def _drawing(p):
    return p.width, sorted((net, layer, sorted(rects)) for net, by in p.shapes.items()
                           for layer, rects in by.items())


def _c2_2_candidates(first):
    ct, drive = fallback.lookup("av_c2_2")
    return fallback.candidates("av_c2_2", RULES, devices("av_c2_2"), ct.ports, first,
                               ct.layout_groups[drive])


def test_placements_that_draw_alike_are_tried_once():
    # av_c2_2's two output fingers and like pads give placements that draw alike
    ct, drive = fallback.lookup("av_c2_2")
    every = list(fallback._search_order("av_c2_2", RULES, devices("av_c2_2"), ct.ports,
                                        ct.layout_groups[drive]))
    kept = list(fallback._distinct(every))
    drawings = [_drawing(p) for p in kept]
    assert len(kept) < len(every)
    assert all(drawings.count(d) == 1 for d in drawings)
    assert {repr(_drawing(p)) for p in every} == {repr(d) for d in drawings}


def test_a_recorded_rank_puts_that_placement_of_its_columns_first():
    first = fallback.lookup("av_c2_2")[0].layout_order[2][:2]
    plain = list(_c2_2_candidates(first))
    ranked = list(_c2_2_candidates(first + (2,)))
    assert _drawing(ranked[0]) == _drawing(plain[2])
    assert [_drawing(p) for p in ranked[1:]] == [_drawing(p) for k, p in enumerate(plain)
                                                if k != 2]


def test_a_rank_past_the_placements_of_its_columns_fails():
    first = fallback.lookup("av_c2_2")[0].layout_order[2][:2]
    count = sum(1 for p in _c2_2_candidates(first) if fallback._is(p, first))
    with pytest.raises(fallback.FallbackError, match="ranks a placement past"):
        next(iter(_c2_2_candidates(first + (count,))))


@pytest.mark.parametrize("most", [-1, 2.5, "7", True])
def test_a_garbled_count_of_extra_sites_fails_naming_the_cell(monkeypatch, most):
    from avlatch import catalog
    ct, drive = fallback.lookup("av_c2r_1")
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2r", dataclasses.replace(
        ct, layout_extra_sites={drive: most}))
    with pytest.raises(fallback.FallbackError, match="av_c2r_1: .*layout_extra_sites"):
        fallback.generate("av_c2r_1")


# --- crossings taken again where a terminal is walled in

def test_pairs_of_crossings_least_rank_sum_first():
    cands = [(230, 850), (690, 510), (230, 1190), (690, 850), (230, 510)]
    assert fallback._pairs(cands) == [((230, 850), (230, 1190)), ((230, 510), (230, 850)),
                                      ((690, 510), (690, 850))]
    assert fallback._pairs([(230, 850), (690, 850)]) == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_pin_nearest_the_walled_terminal_takes_its_next_pair(order):
    crossings = {"A": ((230, 850), (230, 1190)), "B": ((2990, 1870), (2990, 2210))}
    reserved = {pin: crossings[pin] for pin in order}
    assert fallback._nearest_pin(reserved, (2900, 1870)) == "B"
    assert fallback._nearest_pin(reserved, (300, 510)) == "A"


def test_a_tie_between_pins_goes_to_the_first():
    reserved = {"A": ((230, 850),), "B": ((690, 850),)}
    assert fallback._nearest_pin(reserved, (460, 850)) == "A"


def _walled(monkeypatch, fails, at=(2900, 1870)):
    seen = []

    def once(p, rules, pins, order, skip):
        seen.append(dict(skip))
        if len(seen) <= fails:
            e = RouteError("net X: no path to its terminal", at=at)
            e.reserved = {"A": ((230, 850), (230, 1190)), "X": ((2990, 1870), (2990, 2210))}
            raise e
        return 0
    monkeypatch.setattr(fallback, "_route_once", once)
    return seen


def test_a_walled_terminal_is_routed_again_with_the_next_pair(monkeypatch):
    seen = _walled(monkeypatch, 2)
    assert fallback._route(None, RULES, ["A", "X"], []) == 0
    assert seen == [{}, {"X": 1}, {"X": 2}]


def test_the_retries_end_at_their_count(monkeypatch):
    seen = _walled(monkeypatch, fallback.RESERVE_RETRIES + 1)
    with pytest.raises(RouteError, match="no path"):
        fallback._route(None, RULES, ["A", "X"], [])
    assert len(seen) == fallback.RESERVE_RETRIES + 1


def test_a_pin_without_a_further_pair_leaves_the_walled_terminal_as_the_error(monkeypatch):
    seen = []

    def once(p, rules, pins, order, skip):
        seen.append(dict(skip))
        if not skip:
            e = RouteError("net X: no path to its terminal", at=(2900, 1870))
            e.reserved = {"A": ((230, 850), (230, 1190)), "X": ((2990, 1870), (2990, 2210))}
            raise e
        raise RouteError("pin X: fewer than two free met1 crossings", pin="X")
    monkeypatch.setattr(fallback, "_route_once", once)
    with pytest.raises(RouteError, match="net X: no path"):
        fallback._route(None, RULES, ["A", "X"], [])
    assert seen == [{}, {"X": 1}]


def test_an_error_without_a_walled_terminal_is_not_retried(monkeypatch):
    seen = _walled(monkeypatch, 1, at=None)
    with pytest.raises(RouteError):
        fallback._route(None, RULES, ["A", "X"], [])
    assert len(seen) == 1
