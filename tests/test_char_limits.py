"""The characteriser's limits, pickers and readers, without ngspice: a case just past each limit
and just inside it, unequal values in both orders where a worst or greatest is picked, and
missing or garbled input, which must fail."""
import os

import pytest

from avlatch.characterize import corners, decks, figures, liberty, libparse, runner
from avlatch.characterize.decks import Copy
from avlatch.characterize.figures import FigureError

VDD = 1.8
EPS = 1e-6


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("band", [figures.STATE_BAND, figures.SETTLE_BAND, figures.LEAK_STATE_BAND])
def test_rail_band_just_inside_passes_and_just_past_fails(rail, band):
    inward = -1 if rail else 1      # away from the rail, into the swing
    figures.check_rail(rail * VDD + inward * (band * VDD - EPS), rail, VDD, band, "x", "here")
    with pytest.raises(FigureError, match="here: x"):
        figures.check_rail(rail * VDD + inward * (band * VDD + EPS), rail, VDD, band, "x", "here")


def copy(q_before=0, q_after=1, in_edge="rise", load_pf=0.01):
    return Copy("t", [{"A": 0}], q_before, "A", in_edge, q_after, 0.05, load_pf)


def values(vbe=0.0, ven=VDD, eng=-20e-15 / VDD, lkg=0.0, qin=-3e-15, dly=100e-12, trn=50e-12):
    return {"vbe_t": vbe, "ven_t": ven, "eng_t": eng, "lkg_t": lkg, "qin_t": qin,
            "dly_t": dly, "trn_t": trn}


def test_output_not_settled_at_the_end_of_the_window_fails():
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    ok = VDD * (1 - figures.SETTLE_BAND) + EPS
    figures.edge_figures(values(ven=ok), copy(), **edge)
    with pytest.raises(FigureError, match="end of the window"):
        figures.edge_figures(values(ven=ok - 2 * EPS), copy(), **edge)


def test_state_not_set_before_the_edge_fails():
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    with pytest.raises(FigureError, match="before the edge"):
        figures.edge_figures(values(vbe=figures.STATE_BAND * VDD + EPS), copy(), **edge)


def test_rise_energy_subtracts_the_loads_cv2_and_fall_energy_does_not():
    # hand calculation: 20 fJ from the supply; a rise into 10 fF at 1.8 V leaves
    # 20 - 10 * 1.8^2 = -12.4 fJ; the same supply energy on a fall stays 20 fJ
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    rise = figures.edge_figures(values(), copy(), **edge)
    assert rise["energy_pj"] == pytest.approx(0.020 - 0.010 * VDD ** 2)
    fall = figures.edge_figures(values(vbe=VDD, ven=0.0, qin=3e-15), copy(1, 0, "fall"), **edge)
    assert fall["energy_pj"] == pytest.approx(0.020)


def test_leakage_in_the_window_is_subtracted():
    # 1 uA drawn before the edge over a 50 ns window at 1.8 V is 90 fJ to take off
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    fall = figures.edge_figures(values(vbe=VDD, ven=0.0, qin=3e-15, lkg=-1e-6,
                                       eng=-(20e-15 + 90e-15) / VDD), copy(1, 0, "fall"), **edge)
    assert fall["energy_pj"] == pytest.approx(0.020)


def test_pin_capacitance_follows_the_edges_charge_sign():
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    assert figures.edge_figures(values(qin=-3.6e-15), copy(), **edge)["cap_pf"] == pytest.approx(0.002)
    with pytest.raises(FigureError, match="no charge"):     # a rise whose source took charge in
        figures.edge_figures(values(qin=+3.6e-15), copy(), **edge)


def test_transition_that_is_not_positive_fails():
    edge = dict(vdd=VDD, t_edge_ns=10, t_stop_ns=60, where="deck.sp")
    with pytest.raises(FigureError, match="transition"):
        figures.edge_figures(values(trn=-1e-12), copy(), **edge)


def test_leakage_state_that_is_not_held_fails():
    c = Copy("s0", [{"A": 1}], 1, "", "", 1, 0.0, 0.0)
    assert figures.leakage_figure({"pwr_s0": 3e-12, "vout_s0": VDD}, c, VDD, "leak.sp") == \
        pytest.approx(0.003)
    with pytest.raises(FigureError, match="operating point"):
        figures.leakage_figure({"pwr_s0": 3e-12, "vout_s0": VDD * 0.5}, c, VDD, "leak.sp")


@pytest.mark.parametrize("delays, best", [([(0.2,), (0.3,)], 1), ([(0.3,), (0.2,)], 0),
                                          ([(0.3,), (0.3,)], 0), ([(0.1,), (0.5,), (0.2,)], 1)])
def test_slowest_side_state_in_either_order(delays, best):
    assert figures.slowest(delays) == best


def test_slowest_of_nothing_fails():
    with pytest.raises(FigureError):
        figures.slowest([])


@pytest.mark.parametrize("caps", [[0.002, 0.003], [0.003, 0.002]])
def test_pin_capacitance_is_the_largest_in_either_order(caps):
    assert figures.pin_capacitance(caps) == 0.003
    with pytest.raises(FigureError):
        figures.pin_capacitance([])


# --- the ngspice log reader -------------------------------------------------------------------

GOOD = "dly_a               =  1.151075e-10 targ=  4.1e-09 trig=  4.0e-09\nven_a = 1.8\n"


def test_log_values_are_read():
    assert runner.read_values(GOOD, ["dly_a", "ven_a"], "d.sp", "d.log") == \
        {"dly_a": 1.151075e-10, "ven_a": 1.8}


@pytest.mark.parametrize("log, what", [
    ("ven_a = 1.8\n", "missing"),                                    # a measure not printed
    (GOOD + "dly_a = 1.2e-10\n", "twice"),                           # printed twice
    ("dly_a = failed\nven_a = 1.8\n", "missing"),                    # garbled value
    ("dly_a = 1.2e-10x\nven_a = 1.8\n", "missing"),                  # garbled number
    (GOOD + "Error: measure  dly_b  trig(TARG) : out of interval\n", "error"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", "error"),
    ("", "missing"),                                                 # an empty log
])
def test_missing_doubled_garbled_or_erroring_logs_fail(log, what):
    with pytest.raises(runner.RunError, match=what) as err:
        runner.read_values(log, ["dly_a", "ven_a"], "d.sp", "d.log")
    assert "d.log" in str(err.value) and "d.sp" in str(err.value)


def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the deck's `* print NAME = VALUE` lines."""
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text("#!/bin/sh\nsed -n 's/^\\* print //p' \"$2\"\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{exe.parent}:{os.environ['PATH']}")


def parted(*parts):
    return decks.Deck("arc", [decks.Part(tag, "* title\n" + "".join(f"* print {line}\n"
                                                                      for line in lines), names)
                              for tag, lines, names in parts], [])


def test_each_run_of_a_deck_gives_its_values_from_its_own_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck = parted(("g00", ["dly_g00 = 1e-10"], ["dly_g00"]), ("g01", ["dly_g01 = 2e-10"], ["dly_g01"]))
    (values,), _s = runner.run_all([(deck, tmp_path / "arc")], 2)
    assert values == {"dly_g00": 1e-10, "dly_g01": 2e-10}
    assert (tmp_path / "arc" / "g01" / "arc.log").read_text() == "dly_g01 = 2e-10\n"


def test_a_name_printed_by_two_parts_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck = parted(("g00", ["dly_g00 = 1e-10"], ["dly_g00"]), ("g01", ["dly_g00 = 2e-10"], ["dly_g00"]))
    with pytest.raises(runner.RunError, match="printed by two of its parts"):
        runner.run_all([(deck, tmp_path / "arc")], 2)


def test_one_failing_part_fails_its_deck_and_names_that_parts_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck = parted(("g00", ["dly_g00 = 1e-10"], ["dly_g00"]), ("g01", ["dly_g01 = x"], ["dly_g01"]))
    with pytest.raises(runner.RunError, match="missing") as err:
        runner.run_all([(deck, tmp_path / "arc")], 2)
    assert str(tmp_path / "arc" / "g01" / "arc.log") in str(err.value)


def loop_blocks(count, fixed=lambda k: "x_c a_c y_c cell"):
    return [(f"g{k}", [f"* copy g{k}", f"va_c a_c 0 pwl(0n 0 10n 0 {10 + k}n 1.8)",
                       fixed(k), f"cl_c y_c 0 {k + 1}p"],
             [f".meas tran dly_g{k} find v(y_c) at=20n"], [f"dly_g{k}"],
             f".tran 0.02n {30 + k}n 0 0.5n") for k in range(count)]


@pytest.mark.parametrize("count, sizes", [(decks.COPIES_PER_RUN, [decks.COPIES_PER_RUN]),
                                          (decks.COPIES_PER_RUN + 1, [9, 8]), (1, [1])])
def test_copies_share_a_run_up_to_the_limit_split_evenly(count, sizes):
    parts = decks.runs("* title", loop_blocks(count))
    assert [len(part.measures) for part in parts] == sizes
    assert [n for part in parts for n in part.measures] == [f"dly_g{k}" for k in range(count)]


def test_a_run_alters_each_copys_sources_and_load_before_its_own_transient():
    (part,) = decks.runs("* title", loop_blocks(2))
    control = part.text.split(".control\n")[1].splitlines()
    assert control[0] == f"option {decks.TRAN_OPTIONS}"
    assert control[1:8] == ["* copy g0", "alter @va_c[pwl] = [ 0e-9 0 10e-9 0 10e-9 1.8 ]",
                            "alter cl_c = 1e-12", "tran 0.02n 30n 0 0.5n",
                            "meas tran dly_g0 find v(y_c) at=20n", "destroy all", "* copy g1"]
    assert "alter @va_c[pwl] = [ 0e-9 0 10e-9 0 11e-9 1.8 ]" in control
    assert "alter cl_c = 2e-12" in control and "tran 0.02n 31n 0 0.5n" in control
    assert part.text.count("x_c a_c y_c cell") == 1          # one copy's netlist


def test_copies_whose_netlists_differ_elsewhere_run_apart():
    blocks = loop_blocks(3, fixed=lambda k: ".ic v(y_c)=1.8" if k == 1 else "x_c a_c y_c cell")
    parts = decks.runs("* title", blocks)
    assert sorted(part.measures for part in parts) == [["dly_g0", "dly_g2"], ["dly_g1"]]


# --- the Liberty reader and the kit's axes ----------------------------------------------------

@pytest.mark.parametrize("text", ['library (x) { a : 1 ', 'library (x) { a : 1 } }',
                                  'library (x) { cell (y) { area 1; } }', 'library (x) { "s" }'])
def test_garbled_liberty_fails(text):
    with pytest.raises(libparse.LibertyError):
        libparse.parse(text)


def test_table_whose_values_do_not_fit_its_axes_fails():
    lib = libparse.parse('library (x) { t ("t") { index_1("1, 2"); index_2("1, 2"); '
                         'values("1, 2", "3"); } }')
    with pytest.raises(libparse.LibertyError, match="not 2 x 2"):
        libparse.table(lib.one("t"))


def test_kit_axes_of_the_typical_corner():
    axes = corners.kit_axes("tt_025C_1v80", "sky130_fd_sc_hd__maj3_1")
    assert axes.slews_ns[0] == 0.01 and axes.slews_ns[-1] == 1.5
    assert axes.loads_pf[-1] == pytest.approx(0.15565)
    assert axes.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert (axes.voltage, axes.temperature) == (1.8, 25.0)


def test_kit_axes_of_a_cell_the_kit_lacks_fail():
    with pytest.raises(corners.CornerError, match="no cell"):
        corners.kit_axes("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_kit_axes_of_six_points_fail(tmp_path):
    kit = corners.kit_liberty_path("tt_025C_1v80").read_text()
    start = kit.index('cell_rise ("del_1_7_7")', kit.index('cell ("sky130_fd_sc_hd__maj3_1")'))
    cut = kit[:start] + kit[start:].replace("0.0100000000, ", "", 1)   # one slew point fewer
    (tmp_path / "k.lib").write_text(cut)
    with pytest.raises(corners.CornerError, match="6 x 7"):
        corners.kit_axes("tt_025C_1v80", "sky130_fd_sc_hd__maj3_1", tmp_path / "k.lib")


def test_corner_missing_from_the_specification_fails(tmp_path):
    assert [c.name for c in corners.spec_corners()] == ["tt_025C_1v80", "ss_100C_1v60"]
    with pytest.raises(corners.CornerError, match="not in"):
        corners.corner("ff_100C_1v95")
    (tmp_path / "none.toml").write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="names no corner"):
        corners.spec_corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.spec_corners(tmp_path / "bad.toml")


# --- the Liberty writer -----------------------------------------------------------------------

def result(corner="tt_025C_1v80", cell="av_c2_1"):
    grid = [[0.1 * (i + 1) + 0.01 * j for j in range(7)] for i in range(7)]
    axis = [0.01 * (k + 1) for k in range(7)]
    arc = lambda pin, edge: {"pin": pin, "output": "X", "out_edge": edge, "in_edge": edge, "delay_ns": grid,
                             "transition_ns": grid, "energy_pj": grid}
    pin = {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.0021, "capacitance_pf": 0.0021,
           "rise_energy_pj": axis, "fall_energy_pj": axis}
    return {"cell": cell, "corner": corner, "process": "tt", "vdd": 1.8, "temp": 25.0,
            "area_um2": 10.0096, "inputs": ["A", "B"], "outputs": ["X"],
            "function": {"set": "A & B", "reset": "!A & !B", "legal": "1"},
            "slews_ns": axis, "loads_pf": axis,
            "thresholds": corners.kit_axes("tt_025C_1v80", "sky130_fd_sc_hd__maj3_1").thresholds,
            "arcs": [arc(p, e) for p in "AB" for e in ("rise", "fall")],
            "pins": {"A": pin, "B": pin},
            "leakage": [{"inputs": {"A": 0, "B": 1}, "q": 1, "nw": 0.004},
                        {"inputs": {"A": 0, "B": 0}, "q": 0, "nw": 0.002}]}


def test_written_library_reads_back_with_its_tables():
    lib = libparse.parse(liberty.library_text([result()]))
    cell = lib.one("cell", "av_c2_1")
    assert cell.number("area") == pytest.approx(10.0096)
    assert cell.number("cell_leakage_power") == pytest.approx(0.003)
    whens = [g.attrs["when"] for g in cell.find("leakage_power")]
    assert whens == ["!A&B&X", "!A&!B"]       # the held state names the output, the forced one not
    x = cell.one("pin", "X")
    assert x.attrs["state_function"] == "IQ"
    timing = [t for t in x.find("timing") if t.attrs["related_pin"] == "B"][0]
    assert timing.attrs["timing_sense"] == "positive_unate"
    _, _, rows = libparse.table(timing.one("cell_rise"))
    assert rows[2][3] == pytest.approx(0.33)
    table = cell.one("statetable").attrs["table"]
    assert [r.strip() for r in table.split(",")] == ["L L : - : L", "L H : - : N",
                                                     "H L : - : N", "H H : - : H"]


def mux_result():
    res = result(cell="av_drmux2_1")
    grid = res["arcs"][0]["delay_ns"]
    arc = lambda pin, out, edge: {"pin": pin, "output": out, "out_edge": edge, "in_edge": edge,
                                  "delay_ns": grid, "transition_ns": grid, "energy_pj": grid}
    pins = ("A0_T", "A0_F", "A1_T", "A1_F", "S")
    res.update(inputs=list(pins), outputs=["X_T", "X_F"],
               function={"set": "", "reset": "", "legal": "!(A0_T&A0_F) & !(A1_T&A1_F)",
                         "logic": {"X_T": "(S&A1_T) | (!S&A0_T)", "X_F": "(S&A1_F) | (!S&A0_F)"}},
               arcs=[arc(p, o, e) for p, o in (("A0_T", "X_T"), ("S", "X_T"), ("A0_F", "X_F"))
                     for e in ("rise", "fall")],
               pins={p: res["pins"]["A"] for p in pins},
               leakage=[{"inputs": dict.fromkeys(pins, 0), "q": 0, "nw": 0.004}])
    return res


def test_two_output_cell_has_a_function_per_output_and_no_statetable():
    cell = libparse.parse(liberty.library_text([mux_result()])).one("cell", "av_drmux2_1")
    assert not cell.find("statetable")
    assert cell.one("pin", "X_T").attrs["function"] == "(S&A1_T) | (!S&A0_T)"
    assert cell.one("pin", "X_F").attrs["function"] == "(S&A1_F) | (!S&A0_F)"
    related = {o: {t.attrs["related_pin"]: t.attrs["timing_sense"]
                   for t in cell.one("pin", o).find("timing")} for o in ("X_T", "X_F")}
    assert related == {"X_T": {"A0_T": "positive_unate", "S": "non_unate"},
                       "X_F": {"A0_F": "positive_unate"}}
    # a combinational state names only the inputs
    assert cell.one("leakage_power").attrs["when"] == "!A0_T&!A0_F&!A1_T&!A1_F&!S"


def buffer_result():
    res = result(cell="av_sbtbuf_2")
    grid = res["arcs"][0]["delay_ns"]
    arc = lambda pin, edge, in_edge: {"pin": pin, "output": "Z", "out_edge": edge,
                                      "in_edge": in_edge, "delay_ns": grid,
                                      "transition_ns": grid, "energy_pj": grid}
    res.update(inputs=["A", "TE"], outputs=["Z"],
               function={"set": "", "reset": "", "legal": "1", "logic": {},
                         "three_state": {"Z": ["A", "!TE"]}},
               arcs=[arc("A", "rise", "rise"), arc("A", "fall", "fall"),
                     arc("TE", "rise", "rise"), arc("TE", "fall", "rise")],
               disable=[{"pin": "TE", "output": "Z", "out_edge": e, "in_edge": "fall",
                         "delay_ns": grid} for e in ("rise", "fall")],
               output_pins={"Z": {"capacitance_pf": 0.0046}},
               pins={"A": res["pins"]["A"], "TE": res["pins"]["A"]},
               leakage=[{"inputs": {"A": 0, "TE": 0}, "q": None, "nw": 0.001},
                        {"inputs": {"A": 1, "TE": 1}, "q": 1, "nw": 0.005}])
    return res


def test_three_state_output_has_enable_and_disable_arcs_and_its_off_capacitance():
    cell = libparse.parse(liberty.library_text([buffer_result()])).one("cell", "av_sbtbuf_2")
    assert not cell.find("statetable")
    z = cell.one("pin", "Z")
    assert z.attrs["function"] == "A" and z.attrs["three_state"] == "!TE"
    assert z.number("capacitance") == pytest.approx(0.0046)
    kinds = {(t.attrs["related_pin"], t.attrs["timing_type"]): t.attrs["timing_sense"]
             for t in z.find("timing")}
    assert kinds == {("A", "combinational"): "positive_unate",
                     ("TE", "three_state_enable"): "positive_unate",
                     ("TE", "three_state_disable"): "negative_unate"}
    whens = [g.attrs["when"] for g in cell.find("leakage_power")]
    assert whens == ["!A&!TE", "A&TE"]       # an off output is never named


def test_results_of_two_corners_are_not_one_library():
    with pytest.raises(ValueError, match="several corners"):
        liberty.library_text([result(), result(corner="ss_100C_1v60", cell="av_c2_2")])
    with pytest.raises(ValueError):
        liberty.library_text([])


def test_input_ramp_is_straight_with_the_tables_slew_between_20_and_80_percent():
    # hand calculation: a 60 ps slew between 20% and 80% is a 100 ps ramp from rail to rail
    from avlatch.characterize import decks
    th = corners.kit_axes("tt_025C_1v80", "sky130_fd_sc_hd__maj3_1").thresholds
    c = Copy("t", [{"A": 0, "B": 0}, {"A": 0, "B": 1}], 0, "A", "rise", 1, 0.06, 0.001)
    pts = decks._input_wave(c, "A", 1.8, 10.0, th)
    assert pts == [(0.0, 0.0), (10.0, 0.0), (pytest.approx(10.1), 1.8)]
    b = decks._input_wave(c, "B", 1.8, 10.0, th)     # the side input moves in the preamble
    assert b[0] == (0.0, 0.0) and b[-1][1] == 1.8 and b[-1][0] < 10.0
