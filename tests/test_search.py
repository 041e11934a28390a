"""The fallback's search without a recorded placement: the cost it ranks placements by before
routing, the order it routes them in, its count limit, and its refusals."""
import dataclasses
import itertools
from types import SimpleNamespace

import pytest

from avlatch import build, catalog
from avlatch.layout import fallback, template
from avlatch.layout.route import RouteError
from avlatch.netlist import devices
from avlatch.tech.sky130a import RULES

CELL = "av_c2_1"
SITE = 460


def _column(x, n="A", p="A"):
    dev = lambda g: None if g is None else SimpleNamespace(g=g)
    return fallback.Column(n or p, dev(n), dev(p), x)


def _licon(x):
    return (x - 85, 400, x + 85, 570)


def _stub(sites=4, columns=None, nets=None):
    """A placement of four columns at 0, 1000, 2000 and 3000 nm with contacts of net a at 0 and
    2000 and of net b at 1000 and 3000, unless given otherwise."""
    columns = columns or [_column(x) for x in (0, 1000, 2000, 3000)]
    nets = nets if nets is not None else {"a": (0, 2000), "b": (1000, 3000)}
    shapes = {net: {"licon1": [_licon(x) for x in xs]} for net, xs in nets.items()}
    return SimpleNamespace(width=sites * SITE, columns=columns, shapes=shapes)


# -- cost ------------------------------------------------------------------------------------

def test_crossings_count_the_nets_spanning_each_gap():
    assert fallback.crossings(_stub()) == [1, 2, 1]


def test_supplies_hidden_nets_and_single_contacts_cross_nothing():
    nets = {"VGND": (0, 3000), "VPWR": (0, 3000), "_diff_n": (0, 3000), "c": (1000,)}
    assert fallback.crossings(_stub(nets=nets)) == [0, 0, 0]


def test_a_contact_on_the_gap_itself_does_not_cross_it():
    # a gap's centre is half way between columns; a contact there ends the net's span
    assert fallback.crossings(_stub(nets={"a": (0, 500)})) == [0, 0, 0]
    assert fallback.crossings(_stub(nets={"a": (0, 505)})) == [1, 0, 0]


def test_cost_of_a_small_case():
    assert fallback.cost(_stub(sites=4)) == 1 + 2 + 1 - 4
    assert fallback.cost(_stub(sites=9, nets={})) == -9


def test_cost_of_a_drawn_placement_of_av_c2_1():
    p = next(iter(fallback.candidates(CELL, RULES, devices(CELL), catalog.lookup(CELL)[0].ports)))
    gaps = fallback.crossings(p)
    assert len(gaps) == len(p.columns) - 1 and max(gaps) > 0
    assert fallback.cost(p) == sum(gaps) - p.width // SITE


# -- ranking ---------------------------------------------------------------------------------

PAIRS = {
    "crossings": (_stub(nets={"a": (0, 1000)}), _stub()),
    "width": (_stub(sites=6), _stub(sites=5)),
    "both": (_stub(sites=5, nets={"a": (0, 3000)}), _stub(sites=4, nets={"a": (0, 3000)})),
}


@pytest.mark.parametrize("kind", sorted(PAIRS))
def test_two_placements_of_unequal_cost_rank_alike_in_either_order(kind):
    cheap, dear = PAIRS[kind]
    assert fallback.cost(cheap) < fallback.cost(dear)
    assert fallback.ranked([cheap, dear]) == [cheap, dear]
    assert fallback.ranked([dear, cheap]) == [cheap, dear]


def test_placements_of_equal_cost_keep_their_order():
    # a split and a one-row column cost nothing more; the enumeration has put them later
    a = _stub()
    b = _stub(columns=[_column(0), _column(1000, "B", "C"), _column(2000, None, "D"),
                       _column(3000)])
    assert fallback.cost(a) == fallback.cost(b)
    assert fallback.ranked([a, b])[0] is a and fallback.ranked([b, a])[0] is b


def test_search_order_is_every_placement_cheapest_first():
    ct = catalog.lookup(CELL)[0]
    plain = list(fallback.candidates(CELL, RULES, devices(CELL), ct.ports))
    ordered = fallback.ranked(plain)
    costs = [fallback.cost(p) for p in ordered]
    assert costs == sorted(costs)
    assert sorted(map(id, ordered)) == sorted(map(id, plain))
    assert costs[0] < fallback.cost(plain[0])


# -- the count limit -------------------------------------------------------------------------

def _routes_from(k, calls):
    """A stand-in for the router: every placement before the k-th fails."""
    def route(p, rules, signal_pins, order):
        calls.append(p)
        if len(calls) < k:
            raise RouteError("nets A, B still too close after 5 rounds")
    return route


@pytest.mark.parametrize("limit, drawn", [(3, True), (2, False)])
def test_the_limit_counts_placements_routed(monkeypatch, limit, drawn):
    calls = []
    monkeypatch.setattr(fallback, "_route", _routes_from(3, calls))
    if drawn:
        p = fallback.generate(CELL, search=True, limit=limit)
        assert p.tried == 3 and len(calls) == 3
    else:
        with pytest.raises(fallback.FallbackError,
                           match=rf"^{CELL}: no placement routes within 2 tried \(last: gates "):
            fallback.generate(CELL, search=True, limit=limit)
        assert len(calls) == 2


def test_an_endless_supply_of_placements_stops_at_the_default_limit(monkeypatch):
    calls = []
    first = next(iter(fallback.candidates(CELL, RULES, devices(CELL),
                                          catalog.lookup(CELL)[0].ports)))
    monkeypatch.setattr(fallback, "SEARCH_LIMIT", 7)
    monkeypatch.setattr(fallback, "search_order", lambda *a, **k: itertools.repeat(first))
    monkeypatch.setattr(fallback, "_route", _routes_from(10 ** 9, calls))
    with pytest.raises(fallback.FallbackError, match="within 7 tried"):
        fallback.generate(CELL, search=True)
    assert len(calls) == 7


def test_a_network_that_cannot_be_drawn_ends_at_the_limit(monkeypatch):
    # without pin-grid points no pin gets its two met1 crossings, so every placement fails in
    # the real router
    monkeypatch.setattr(template, "pin_grid", lambda width: [])
    with pytest.raises(fallback.FallbackError,
                       match=r"within 4 tried \(last: .*fewer than two free met1 crossings\)"):
        fallback.generate(CELL, search=True, limit=4)


@pytest.mark.xfail(strict=True, raises=fallback.FallbackError,
                   reason="each of its 64 placements fails the reservation of a pin's two met1 "
                          "crossings; the placement the build routes lies in group orders the "
                          "search does not take")
def test_the_search_draws_av_drmux2_2():
    assert fallback.generate("av_drmux2_2", search=True).tried <= fallback.SEARCH_LIMIT


@pytest.mark.parametrize("limit", [0, -1])
def test_a_limit_below_one_is_refused(limit):
    with pytest.raises(fallback.FallbackError, match="at least one placement"):
        fallback.generate(CELL, search=True, limit=limit)


# -- catalog entries -------------------------------------------------------------------------

def test_a_missing_cell_fails_naming_it():
    with pytest.raises(fallback.FallbackError, match="^av_nocell_1: unknown cell type"):
        fallback.generate("av_nocell_1", search=True)


def _garble(monkeypatch, **stage_changes):
    ct = catalog.CELL_TYPES["av_c2"]
    first = dataclasses.replace(ct.stages[1][0], **stage_changes)
    stages = {**ct.stages, 1: (first,) + ct.stages[1][1:]}
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2", dataclasses.replace(ct, stages=stages))


@pytest.mark.parametrize("change", [{"nfets": ("Q", "A", "B")}, {"pfets": None},
                                    {"nfets": ("S", "A", 3)}])
def test_a_garbled_network_fails_naming_the_cell(monkeypatch, change):
    _garble(monkeypatch, **change)
    with pytest.raises(fallback.FallbackError, match=rf"^{CELL}: the catalog's networks are garbled"):
        fallback.generate(CELL, search=True)


def test_a_layout_group_naming_no_stage_fails(monkeypatch):
    ct = catalog.CELL_TYPES["av_c2"]
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2",
                        dataclasses.replace(ct, layout_groups={1: (("st",), ("nothing",))}))
    with pytest.raises(fallback.FallbackError, match="stages X are in no layout group"):
        fallback.generate(CELL, search=True)


# -- avlatch build --search -------------------------------------------------------------------

def test_build_search_prints_the_placements_tried_and_the_time(monkeypatch, capsys):
    monkeypatch.setattr(build, "build_cell", lambda *a: ("av_c2_1", 3))
    assert build.main(["av_c2", "--drive", "1", "--search"]) == 0
    out = capsys.readouterr().out
    assert "placements_tried = 3\n" in out and "seconds = " in out


def test_build_search_that_fails_prints_the_time_and_exits_nonzero(monkeypatch, capsys):
    def fail(*a):
        raise build.BuildError("av_c2_1: no placement routes within 2 tried")
    monkeypatch.setattr(build, "build_cell", fail)
    assert build.main(["av_c2", "--drive", "1", "--search", "--limit", "2"]) == 1
    got = capsys.readouterr()
    assert "within 2 tried" in got.err and "seconds = " in got.out
    assert "placements_tried" not in got.out


# -- the generator report --------------------------------------------------------------------

def test_figures_of_a_drawn_and_of_a_failed_search():
    from avlatch.layout.benchmark import figures
    out = "avlatch build: av_c2_1: views written\nplacements_tried = 3\nseconds = 12.5\n"
    assert figures(CELL, 0, out, "") == (3, 12.5, None)
    assert figures(CELL, 1, "seconds = 40.0\n", "x\navlatch build: no placement routes\n") == \
        (None, 40.0, "avlatch build: no placement routes")


@pytest.mark.parametrize("code, out", [(0, "placements_tried = 3\n"), (1, ""),
                                       (0, "seconds = 4.0\n"),
                                       (0, "placements_tried = three\nseconds = 4.0\n")])
def test_figures_missing_or_garbled_fail(code, out):
    from avlatch.layout.benchmark import BenchmarkError, figures
    with pytest.raises(BenchmarkError, match=CELL):
        figures(CELL, code, out, "Traceback")


@pytest.mark.parametrize("tried, seconds, within", [(200, 120.0, 1), (201, 120.0, 0),
                                                    (200, 120.5, 0), (None, 10.0, 0)])
def test_report_counts_cells_within_the_aim(tried, seconds, within):
    from avlatch.layout.benchmark import report
    error = None if tried is not None else "no placement routes"
    text = report([("av_c2_1", (tried, seconds, error))], 200, "a test")
    assert text.endswith(f"within 200 placements and 2 minutes.\n")
    assert f"{1 if tried else 0} of 1 cells drawn; {within} within" in text
