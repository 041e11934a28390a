"""The characteriser's plan: which decks a cell gets, and the side-state search where an arc's
output edge can start from several states (found at one grid point, then only it swept)."""
import dataclasses

import pytest

from avlatch import catalog
from avlatch.characterize import figures, run
from avlatch.characterize.corners import corner


@pytest.fixture
def job(tmp_path):
    net = tmp_path / "av_c2_1.spice"
    net.write_text("* stands in for an extracted netlist; these tests run no deck\n")
    return run.CellJob("av_c2_1", corner("tt_025C_1v80"), net, tmp_path / "char")


def test_th22_needs_no_side_search_and_gets_its_tables(job):
    # each output edge of each input has one start state (tests/test_function.py), so no search
    assert job.side_decks() == []
    names = [deck.name for deck, _ in job.table_decks()]
    assert names == ["arc_A_fall", "arc_A_rise", "arc_B_fall", "arc_B_rise",
                     "pin_A_rise", "pin_A_fall", "pin_B_rise", "pin_B_fall", "leakage"]
    arc = dict((d.name, d) for d, _ in job.table_decks())["arc_A_rise"]
    assert len(arc.copies) == 49
    assert {(c.slew_ns, c.load_pf) for c in arc.copies} == {
        (s, l) for s in job.axes.slews_ns for l in job.axes.loads_pf}
    assert all(c.path[-1] == {"A": 0, "B": 1} and c.q_before == 0 and c.q_after == 1
               for c in arc.copies)


@pytest.fixture
def th23_job(tmp_path, monkeypatch):
    """A TH23-like function on av_c2_1's ports widened to three inputs: X rises at 2 of 3, falls
    at none; A rising moves X up from B C = 1 0 and from 0 1 (two side states)."""
    ct = dataclasses.replace(catalog.CELL_TYPES["av_c2"], inputs=("A", "B", "C"),
                             set_when="A&B | A&C | B&C", reset_when="!A & !B & !C")
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2", ct)
    net = tmp_path / "av_c2_1.spice"
    net.write_text("* stands in for an extracted netlist\n")
    return run.CellJob("av_c2_1", corner("tt_025C_1v80"), net, tmp_path / "char")


def fake_values(deck, delays_ns):
    vals = {}
    for c, d in zip(deck.copies, delays_ns):
        vals.update({f"vbe_{c.tag}": 0.0, f"ven_{c.tag}": 1.8, f"eng_{c.tag}": -1e-14,
                     f"lkg_{c.tag}": 0.0, f"qin_{c.tag}": -3e-15, f"dly_{c.tag}": d * 1e-9,
                     f"trn_{c.tag}": 0.1e-9})
    return vals


def side_values(deck, delay_of):
    """Values of a side deck whose copy delays are delay_of(candidate, point index)."""
    return fake_values(deck, [delay_of(c.extra["candidate"], c.extra["point"])
                              for c in deck.copies])


@pytest.mark.parametrize("delays, slow", [([0.2, 0.3], 1), ([0.3, 0.2], 0)])
def test_side_search_keeps_the_slowest_state_in_either_order(th23_job, delays, slow):
    searches = {(info[1], info[3]): (deck, info) for deck, info in th23_job.side_decks()}
    deck, info = searches[("A", "rise")]
    assert len(deck.copies) == 2 * len(run.SIDE_POINTS)
    points = {(c.slew_ns, c.load_pf) for c in deck.copies}
    assert points == {(th23_job.axes.slews_ns[i], th23_job.axes.loads_pf[j])
                      for i, j in run.SIDE_POINTS}
    th23_job.take_side(deck, info, side_values(deck, lambda c, k: delays[c]))
    _, vec, q, n, found, states = th23_job.side[("A", "X", "rise")]
    assert n == 2 and found == pytest.approx(delays) and len(states) == 1
    assert vec == deck.copies[slow * len(run.SIDE_POINTS)].extra["vec"]
    # only the kept state is swept over the grid
    for key, (d, i) in searches.items():
        if key != ("A", "rise"):
            th23_job.take_side(d, i, fake_values(d, [0.2] * len(d.copies)))
    arcs = [d for d, _ in th23_job.table_decks() if d.name.startswith("arc_A_rise")]
    assert [d.name for d in arcs] == ["arc_A_rise"]
    assert all(c.path[-1] == vec for c in arcs[0].copies)


@pytest.mark.parametrize("first", [0, 1])
def test_a_state_slowest_at_another_point_gets_its_own_table_and_wins_there(th23_job, first):
    # candidate `first` is the slowest at the middle point, the other at the largest slew
    searches = {(info[1], info[3]): (deck, info) for deck, info in th23_job.side_decks()}
    for key, (deck, info) in searches.items():
        big = run.SIDE_POINTS.index((6, run.MID))
        slow = (lambda c, k: 0.3 if (c == first) != (k == big) else 0.2) if key == ("A", "rise") \
            else (lambda c, k: 0.2)
        th23_job.take_side(deck, info, side_values(deck, slow))
    _, vec, _q, _n, found, states = th23_job.side[("A", "X", "rise")]
    assert len(states) == 2 and found[first] > found[1 - first]
    planned = th23_job.table_decks()
    arcs = [(d, i) for d, i in planned if d.name.startswith("arc_A_rise")]
    assert [d.name for d, _ in arcs] == ["arc_A_rise", "arc_A_rise_s1"]
    assert arcs[0][0].copies[0].extra["vec"] == vec
    # in the tables, the second state is faster everywhere but at slew 6, load 0
    results = {}
    for deck, info in planned:
        if deck.kind != "tran":
            results[deck.name] = {f"pwr_{c.tag}": 1e-12 for c in deck.copies} | {
                f"vout_{c.tag}": 1.8 * (c.q_before or 0) for c in deck.copies}
            continue
        late = deck.name == "arc_A_rise_s1"
        results[deck.name] = fake_values(deck, [
            (0.9 if (c.extra.get("i"), c.extra.get("j")) == (6, 0) else 0.1) if late else 0.5
            for c in deck.copies])
        for c in deck.copies:
            results[deck.name][f"vbe_{c.tag}"] = 1.8 * c.q_before
            results[deck.name][f"ven_{c.tag}"] = 1.8 * c.q_after
            results[deck.name][f"qin_{c.tag}"] = -3e-15 if c.in_edge == "rise" else 3e-15
    out = th23_job.assemble(planned, results, 22.5)
    arc = [a for a in out["arcs"] if (a["pin"], a["out_edge"]) == ("A", "rise")][0]
    assert arc["tabulated_states"] == 2
    assert arc["delay_ns"][6][0] == pytest.approx(0.9) and arc["delay_ns"][3][3] == pytest.approx(0.5)


def test_side_search_with_a_figure_past_its_limit_fails(th23_job):
    deck, info = [(d, i) for d, i in th23_job.side_decks() if (i[1], i[3]) == ("A", "rise")][0]
    vals = fake_values(deck, [0.2, 0.3])
    vals[f"ven_{deck.copies[0].tag}"] = 1.0          # did not settle
    with pytest.raises(figures.FigureError, match="end of the window"):
        th23_job.take_side(deck, info, vals)


@pytest.fixture
def mux_job(tmp_path):
    net = tmp_path / "av_drmux2_1.spice"
    net.write_text("* stands in for an extracted netlist; these tests run no deck\n")
    return run.CellJob("av_drmux2_1", corner("tt_025C_1v80"), net, tmp_path / "char")


def test_two_output_cell_has_an_arc_for_each_input_that_moves_each_output(mux_job):
    searched = {(info[1], info[2]) for _d, info in mux_job.side_decks()}
    single = {(pin, output) for pin, output, _e in mux_job.side}
    assert searched | single == {("A0_T", "X_T"), ("A1_T", "X_T"), ("S", "X_T"),
                                 ("A0_F", "X_F"), ("A1_F", "X_F"), ("S", "X_F")}
    # A0_T -> X_T rise may start with the other pair at NULL, DATA0 or DATA1
    deck = dict((d.name, d) for d, _i in mux_job.side_decks())["side_A0_T_X_T_rise"]
    assert len({c.extra["candidate"] for c in deck.copies}) == 3
    assert len(deck.copies) == 3 * len(run.SIDE_POINTS)
    assert all(c.q_before == 0 and c.q_after == 1 for c in deck.copies)


def settled_values(deck):
    vals = fake_values(deck, [0.2] * len(deck.copies))
    for c in deck.copies:
        vals[f"vbe_{c.tag}"], vals[f"ven_{c.tag}"] = 1.8 * c.q_before, 1.8 * c.q_after
        vals[f"qin_{c.tag}"] = -3e-15 if c.in_edge == "rise" else 3e-15
    return vals


def test_input_energy_of_a_two_output_cell_counts_only_states_where_no_output_moves(mux_job):
    for deck, info in mux_job.side_decks():
        mux_job.take_side(deck, info, settled_values(deck))
    pin_s = dict((d.name, d) for d, _i in mux_job.table_decks())["pin_S_rise"]
    for copy in pin_s.copies:
        vec = copy.extra["vec"]
        moves = vec["A0_T"] != vec["A1_T"] or vec["A0_F"] != vec["A1_F"]
        assert copy.extra["quiet"] is (not moves)


@pytest.fixture
def buffer_job(tmp_path):
    net = tmp_path / "av_sbtbuf_2.spice"
    net.write_text("* stands in for an extracted netlist; these tests run no deck\n")
    return run.CellJob("av_sbtbuf_2", corner("tt_025C_1v80"), net, tmp_path / "char")


def test_three_state_cell_plans_enable_disable_and_off_capacitance(buffer_job):
    # disable edges, worked out by hand: TE falling from A = 0 (Z low, so 0 to off: rise) and
    # from A = 1 (Z high: fall)
    cases = run.disable_cases(buffer_job.ct, buffer_job.fns)
    assert cases == {("TE", "Z", "rise"): ("fall", {"A": 0, "TE": 1}, 0),
                     ("TE", "Z", "fall"): ("fall", {"A": 1, "TE": 1}, 1)}
    side = buffer_job.side_decks()
    assert [info[0] for _d, info in side] == ["clamp"]
    deck, info = side[0]
    # copies in key order: fall (Z high, the driver sources current) first
    buffer_job.take_side(deck, info, {"iref_s0": 8e-5, "iref_s1": -3e-4})
    assert buffer_job.disable[("TE", "Z", "fall")][3] == 8e-5
    assert buffer_job.disable[("TE", "Z", "rise")][3] == -3e-4
    names = [d.name for d, _i in buffer_job.table_decks()]
    assert {"arc_A_rise", "arc_A_fall", "arc_TE_rise", "arc_TE_fall", "disable_TE_fall",
            "disable_TE_rise", "outcap_Z", "leakage"} <= set(names)
    outcap = dict((d.name, d) for d, _i in buffer_job.table_decks())["outcap_Z"]
    assert {(c.extra["vec"]["A"], c.extra["vec"]["TE"], c.in_edge) for c in outcap.copies} == {
        (0, 0, "rise"), (0, 0, "fall"), (1, 0, "rise"), (1, 0, "fall")}


def test_three_state_leakage_states_leave_the_off_output_unnamed(buffer_job):
    states = run.leakage_states(buffer_job.ct, buffer_job.fn)
    assert [(v["A"], v["TE"], q) for v, q in states] == [(0, 0, None), (0, 1, 0), (1, 0, None),
                                                          (1, 1, 1)]


def test_enable_arc_starts_at_the_other_rail_by_an_initial_condition(buffer_job):
    # TE rising with A = 0 turns Z on from high: the copy holds A = 0, TE = 0 from t = 0 and
    # starts Z at 1.8 V by .ic, with no preamble whose input edges would kick the floating Z
    buffer_job.side_decks()
    deck = dict((d.name, d) for d, _i in buffer_job.table_decks())["arc_TE_fall"]
    assert all(c.path == [{"A": 0, "TE": 0}] and c.extra["held"] for c in deck.copies)
    assert [len(part.measures) // 7 for part in deck.parts] == [13, 12, 12, 12]
    assert all(part.text.count(".ic v(z_c)=1.8") == 1 for part in deck.parts)
    driven = dict((d.name, d) for d, _i in buffer_job.table_decks())["arc_A_rise"]
    assert not any(".ic" in part.text for part in driven.parts)
    assert not any(c.extra["held"] for c in driven.copies)
