"""The NULL study's Liberty sum, netlist reader and deck, on a hand-written netlist."""
import os
import re
from pathlib import Path

import pytest

from avlatch.fabric import nullstudy
from avlatch.fabric.config import read
from avlatch.fabric.nullstudy import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "nullstudy" / "two.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / nullstudy.KIT_LIB


@pytest.fixture(scope="module")
def tables():
    return nullstudy.leakage_tables([nullstudy.OWN_LIB.read_text(), KIT.read_text()])


def test_the_netlist_is_read_with_its_continuation_lines():
    ports, devices, top_ports, instances = nullstudy.read_netlist(CASE.read_text(), "top")
    assert top_ports == ["a", "b", "y", "VDD", "VSS"]
    assert instances[0] == ("Xc2", "av_c2_1", ["VSS", "VDD", "VSS", "VDD", "a", "b", "m"])
    assert devices == {"av_c2_1": 1, "sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__fill_1": 0,
                       "top": 0}


def test_the_sum_at_one_point_by_hand(tables):
    # av_c2_1 with A = 1, B = 0 holding X = 1 takes its "A&!B&X" entry, 0.0083187830 nW, and
    # inv_1 with A = 1 its "A" entry, 0.0104575000 nW: 0.018776283 nW; the fill cell has no device
    ports, devices, _top, instances = nullstudy.read_netlist(CASE.read_text(), "top")
    volts = {"a": 1.8, "b": 0.0, "m": 1.79, "y": 0.01}
    total, summed, empty = nullstudy.liberty_sum(ports, devices, instances, volts, tables)
    assert total == pytest.approx(0.0083187830 + 0.0104575000, rel=1e-9)
    assert (summed, empty) == (2, 1)
    # the other side: A = 0, B = 1 holding X = 0, so "!A&B&!X" and inv_1's "!A"
    volts = {"a": 0.0, "b": 1.8, "m": 0.0, "y": 1.8}
    total, _s, _e = nullstudy.liberty_sum(ports, devices, instances, volts, tables)
    assert total == pytest.approx(0.0028270260 + 0.0001958000, rel=1e-9)


def test_a_node_between_the_rails_or_a_missing_voltage_fails(tables):
    ports, devices, _top, instances = nullstudy.read_netlist(CASE.read_text(), "top")
    with pytest.raises(StudyError, match="neither 0 nor 1"):
        nullstudy.liberty_sum(ports, devices, instances, {"a": 0.9, "b": 0, "m": 0, "y": 1.8},
                              tables)
    with pytest.raises(StudyError, match="no recorded voltage"):
        nullstudy.liberty_sum(ports, devices, instances, {"a": 0, "b": 0, "m": 0}, tables)


def test_a_cell_in_no_liberty_fails(tables):
    with pytest.raises(StudyError, match="in no Liberty"):
        nullstudy.instance_leakage("av_nokind_1", {"A": 0}, tables)


@pytest.mark.parametrize("when, levels, holds", [
    ("A&!B", {"A": 1, "B": 0}, True), ("A&!B", {"A": 0, "B": 0}, False),
    ("!A&B&X", {"A": 0, "B": 1, "X": 1}, True), ("A|B", {"A": 0, "B": 1}, True),
    ("A_T&!B_F", {"A_T": 1, "B_F": 0}, True)])
def test_when_expressions(when, levels, holds):
    assert nullstudy.holds(when, levels) is holds


def test_a_when_that_names_an_unknown_pin_fails():
    with pytest.raises(StudyError, match="names C"):
        nullstudy.holds("A&C", {"A": 1})


@pytest.mark.parametrize("text, match", [("* no subcircuit\n", "no subcircuit top"),
                                         (CASE.read_text().replace("m av_c2_1", "av_c2_1"),
                                          "6 nets for the 7 ports"),
                                         (CASE.read_text().replace(" sky130_fd_sc_hd__inv_1\n.ends\n.subckt top", " nokind\n.ends\n.subckt top").replace("Xinv VSS VDD VSS VDD m y sky130_fd_sc_hd__inv_1", "Xinv VSS VDD VSS VDD m y nokind"),
                                          "no subcircuit nokind")])
def test_a_garbled_netlist_fails(text, match):
    with pytest.raises(StudyError, match=match):
        nullstudy.read_netlist(text, "top")


def test_a_liberty_in_other_units_fails():
    with pytest.raises(StudyError, match="1nW"):
        nullstudy.leakage_tables(['library (x) { leakage_power_unit : "1pW"; }'])


def test_the_schedule_writes_every_tile_under_reset():
    cfg = read(ROOT / "tb" / "array" / "xor.toml")
    signals, start = nullstudy.schedule(cfg)
    release = signals["RESET_B"][-1][0] - nullstudy.EDGE_NS
    for tile in range(4):
        we = signals[f"cfg_we[{tile}]"]
        assert max(v for _t, v in we) == nullstudy.VDD and we[-1][0] < release
    assert start > release
    # T00's word on cfg_d while its write enable is high: bit 1 of xor's truth table is 1
    d1 = signals["cfg_d[1]"]
    assert any(v == nullstudy.VDD and t <= 6.0 for t, v in d1[1:])


def test_the_deck_drives_the_live_inputs_and_probes_every_net():
    cfg = read(ROOT / "tb" / "array" / "xor.toml")
    ports = ["x_t[0]", "x_f[0]", "x_ack[0]", "y_t[0]", "y_f[0]", "y_ack[0]", "z_t[0]", "z_f[0]",
             "z_ack[0]", "z_ack[1]", "s_ack[0]", "s_ack[1]", "RESET_B", "VDD", "VSS"] + \
        [f"cfg_d[{b}]" for b in range(11)] + [f"cfg_we[{t}]" for t in range(4)]
    text, node = nullstudy.deck("n.spice", "ncl_array", ports, cfg, ["z_t[0]", "t00_x/A"], "t")
    assert text.startswith("* t\n")
    assert f"Bp_x_t_0_ p_x_t_0__s 0 V = {nullstudy.VDD}" in text      # x_0 = 1
    assert "Bp_y_f_0_ p_y_f_0__s 0 V = 1.8" in text and "Bp_y_t_0_ p_y_t_0__s 0 V = 0.0" in text
    assert "Vp_z_ack_1_ p_z_ack_1_ 0 1.8" in text and "Bp_z_ack_0_" in text
    assert ".meas tran v0 FIND v(p_z_t_0_)" in text and ".meas tran v1 FIND v(xarray.t00_x/A)" in text


def test_the_ports_of_a_subcircuit_are_read_across_continuation_lines():
    assert nullstudy.subckt_ports(CASE.read_text(), "top") == ["a", "b", "y", "VDD", "VSS"]
    text = ".subckt ncl_array a b\n+ c VDD\nX0 a b c VDD sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert nullstudy.subckt_ports(text, "ncl_array") == ["a", "b", "c", "VDD"]
    with pytest.raises(StudyError, match="no subcircuit"):
        nullstudy.subckt_ports(text, "other")


def test_the_states_are_read_inside_the_run_and_its_idle_window():
    cfg = read(ROOT / "tb" / "array" / "xor.toml")
    ports = ["x_t[0]", "x_f[0]", "x_ack[0]", "y_t[0]", "y_f[0]", "y_ack[0]", "z_t[0]", "z_f[0]",
             "z_ack[0]", "z_ack[1]", "s_ack[0]", "s_ack[1]", "RESET_B", "VDD", "VSS"] + \
        [f"cfg_d[{b}]" for b in range(11)] + [f"cfg_we[{t}]" for t in range(4)]
    text, _node = nullstudy.deck("n.spice", "ncl_array", ports, cfg, ["z_t[0]"], "t")
    stop = float(re.search(r"^\.tran 20p ([\d.]+)n", text, re.M).group(1))
    at = float(re.search(r"^\.meas tran v0 FIND v\(\S+\) AT=([\d.]+)n", text, re.M).group(1))
    idle = float(re.search(r"^\.meas tran i_idle AVG i\(Vpwr\) FROM=([\d.]+)n", text, re.M).group(1))
    assert idle < at < stop


def test_an_extraction_that_does_not_end_fails(tmp_path, monkeypatch):
    def hang(*args, **kwargs):
        raise nullstudy.subprocess.TimeoutExpired(args[0], kwargs.get("timeout"))
    monkeypatch.setattr(nullstudy.shutil, "which", lambda name: "/bin/" + name)
    monkeypatch.setattr(nullstudy.subprocess, "run", hang)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(StudyError, match="within 1800 s"):
        nullstudy.extract(tmp_path / "a.gds", "top", tmp_path / "a.spice", tmp_path / "c.spice")
