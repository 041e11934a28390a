"""The characteriser against ngspice: failed runs stop it with the deck and log named and leave no
Liberty; the model subset it loads gives the delays of the kit's whole section; and the figures
that signoff does not re-simulate as we define them (internal energy by edge, leakage by held
state) agree at one point with a second simulation written here as a plain deck."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch.characterize import decks, libparse, runner
from avlatch.characterize.corners import corner, kit_axes, pdk_root

ROOT = Path(__file__).resolve().parents[1]
TT_LIB = ROOT / "views/lib/avlatch__tt_025C_1v80.lib"
VDD = 1.8


def characterize(tmp_path, netlists):
    lib = tmp_path / "lib"
    lib.mkdir()
    stale = lib / "avlatch__tt_025C_1v80.lib"
    stale.write_text("a Liberty of an earlier run\n")
    run = subprocess.run([sys.executable, "-m", "avlatch", "characterize", "av_c2_1",
                          "--netlists", str(netlists), "--lef", "views/lef",
                          "--out", str(tmp_path / "char"), "--lib", str(lib),
                          "--corners", "tt_025C_1v80"], cwd=ROOT, capture_output=True, text=True)
    return run, lib


def broken(tmp_path, extracted, old, new):
    folder = tmp_path / "net"
    folder.mkdir()
    text = extracted.read_text()
    assert old in text
    (folder / "av_c2_1.spice").write_text(text.replace(old, new, 1))
    return folder


def named_files(stderr):
    deck = re.search(r"(\S+\.sp)\b", stderr)
    log = re.search(r"log (\S+\.log)", stderr)
    assert deck and log, stderr
    return Path(deck.group(1)), Path(log.group(1))


def test_missing_model_stops_with_deck_and_log_and_no_liberty(tmp_path, extracted):
    nets = broken(tmp_path, extracted, "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ")
    run, lib = characterize(tmp_path, nets)
    assert run.returncode != 0
    deck, log = named_files(run.stderr)
    assert deck.is_file() and log.is_file()
    assert list(lib.iterdir()) == []


def test_deck_that_does_not_converge_stops_with_deck_and_log_and_no_liberty(tmp_path, extracted):
    # a current source with a step at mid-rail on the state node: no operating point converges
    nets = broken(tmp_path, extracted, "\n.ends", "\nBnc st 0 I=1e-3*sgn(V(st)-0.9)\n.ends")
    run, lib = characterize(tmp_path, nets)
    assert run.returncode != 0
    deck, log = named_files(run.stderr)
    assert deck.is_file() and log.is_file()
    assert re.search(r"timestep too small|operating point", Path(log).read_text(), re.I) or \
        "exited" in run.stderr
    assert list(lib.iterdir()) == []


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "d.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    vals = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", out.stdout, re.M))
    return {k: float(v) for k, v in vals.items()}


def test_model_subset_gives_the_whole_sections_delay(tmp_path, extracted):
    """The decks load the continuous models of the section; the same copy with `.lib ... tt`
    (every model of the section) must give the same delay and slew."""
    tt = corner("tt_025C_1v80")
    th = kit_axes(tt.name, "sky130_fd_sc_hd__maj3_1").thresholds
    cp = decks.Copy("g", [{"A": 0, "B": 0}, {"A": 0, "B": 1}], 0, "A", "rise", 1, 0.0531, 0.0229)
    deck = decks.transient("one", "one copy", "av_c2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR",
                                                          "X"), ("A", "B"), "X", [cp], tt,
                           extracted, th)
    subset = run_ngspice(tmp_path / "subset", deck.text)
    lines = [l for l in deck.text.splitlines() if not l.startswith((".param", ".include /opt",
                                                                    f".include {pdk_root()}"))]
    lines.insert(1, f".lib {pdk_root() / 'sky130A/libs.tech/combined/sky130.lib.spice'} tt")
    lines.insert(2, f".include {extracted}")
    whole = run_ngspice(tmp_path / "whole", "\n".join(lines))
    assert subset["dly_g"] == pytest.approx(whole["dly_g"], rel=1e-3)
    assert subset["trn_g"] == pytest.approx(whole["trn_g"], rel=1e-3)


LOOP_PLAIN = """* second simulation: av_c2_1, A rise at 10 ns after B, one copy, a plain batch deck
.lib {lib} tt
.include {net}
.temp 25
.option method=gear reltol=1e-4 trtol=0.15
vdd vdd 0 1.8
vb b 0 pwl(0 0 5n 0 5.0833n 1.8)
va a 0 pwl(0 0 10n 0 {tr}n 1.8)
x1 a b 0 0 vdd vdd x av_c2_1
cl x 0 {load}p
.meas tran d trig v(a) val=0.9 rise=1 td=10n targ v(x) val=0.9 rise=1 td=10n
.meas tran t trig v(x) val=0.36 rise=1 td=10n targ v(x) val=1.44 rise=1 td=10n
.tran 10p 40n 0 0.5n
.end
"""


def test_copies_run_in_one_loop_give_the_delays_of_plain_decks_in_either_order(tmp_path,
                                                                             extracted):
    """Two copies of unequal slew and load in one run, where the control loop alters the
    sources and the load between transients: each delay and slew is that copy's own, from a
    plain deck of it alone, whichever copy runs first (a load or ramp left from the copy
    before would move them by far more than 1%)."""
    tt = corner("tt_025C_1v80")
    th = kit_axes(tt.name, "sky130_fd_sc_hd__maj3_1").thresholds
    points = [(0.01, 0.0005), (1.5, 0.155)]
    copies = [decks.Copy(f"g{k}", [{"A": 0, "B": 0}, {"A": 0, "B": 1}], 0, "A", "rise", 1, s, c)
              for k, (s, c) in enumerate(points)]
    plain = {}
    for copy in copies:
        vals = run_ngspice(tmp_path / f"plain_{copy.tag}", LOOP_PLAIN.format(
            lib=pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice", net=extracted,
            tr=10 + copy.slew_ns / 0.6, load=copy.load_pf))
        plain[copy.tag] = (vals["d"], vals["t"])
    assert plain["g1"][0] > 2 * plain["g0"][0]
    for order in (copies, copies[::-1]):
        deck = decks.transient("loop", "two copies", "av_c2_1", ("A", "B", "VGND", "VNB",
                                                                   "VPB", "VPWR", "X"),
                               ("A", "B"), "X", order, tt, extracted, th)
        assert len(deck.parts) == 1
        values, _s = runner.run_deck(deck, tmp_path / f"loop_{order[0].tag}")
        for tag, (delay, slew) in plain.items():
            assert values[f"dly_{tag}"] == pytest.approx(delay, rel=0.01)
            assert values[f"trn_{tag}"] == pytest.approx(slew, rel=0.02)


def liberty_cell():
    return libparse.parse(TT_LIB.read_text()).one("cell", "av_c2_1")


def energy_entry(edge, i, j):
    x = liberty_cell().one("pin", "X")
    group = [g for g in x.find("internal_power") if g.attrs["related_pin"] == "A"][0]
    idx1, idx2, rows = libparse.table(group.one(f"{edge}_power"))
    return idx1[i], idx2[j], rows[i][j]


PLAIN = """* second simulation: av_c2_1, A {edge} with B = {b}, one copy, plain deck
.lib {lib} tt
.include {net}
.temp 25
.option method=gear reltol=1e-5
* B sets the side state first, then A moves at 10 ns with a straight ramp of 20-80% slew {slew} ns
vdd vdd 0 1.8
vb b 0 pwl(0 {b0} 4n {b0} 4.1n {b1})
va a 0 pwl(0 {a0} 10n {a0} {tr}n {a1})
x1 a b 0 0 vdd vdd x av_c2_1
cl x 0 {load}p
.meas tran e_supply integ i(vdd) from=10n to=60n
.meas tran i_before avg i(vdd) from=9n to=10n
.tran 10p 61n
.end
"""


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_agrees_with_a_plain_deck(tmp_path, extracted, edge):
    """Energy from VPWR over the edge, less leakage, less C * vdd^2 on a rise (hand calculation
    here), against the Liberty's entry at slew index 2 and load index 4 (23 fF, where the load's
    C * vdd^2 = 74 fJ is six times the cell's own energy, so a missing, halved or misplaced CV2,
    or a swapped edge, is far outside 5%)."""
    slew, load, table = energy_entry(edge, 2, 4)
    a0, a1 = (0, 1.8) if edge == "rise" else (1.8, 0)
    b = 1 if edge == "rise" else 0
    # fall: start from A = B = 1 (X = 1), then B falls and holds X; rise: from 0 0, B rises
    b0, b1 = (0, 1.8) if edge == "rise" else (1.8, 0)
    vals = run_ngspice(tmp_path, PLAIN.format(
        edge=edge, b=b, lib=pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice",
        net=extracted, slew=slew, a0=a0, a1=a1, b0=b0, b1=b1, tr=10 + slew / 0.6, load=load))
    energy_pj = (-VDD * vals["e_supply"] + VDD * vals["i_before"] * 50e-9) * 1e12
    if edge == "rise":
        energy_pj -= load * VDD ** 2
    assert table == pytest.approx(energy_pj, rel=0.05)
    other = energy_entry("fall" if edge == "rise" else "rise", 2, 4)[2]
    assert abs(other - table) > 0.1 * abs(table)     # a swapped edge would be seen


LEAK = """* second simulation: av_c2_1 leakage, A = {a} B = {b} X = {q}, by a long transient
.lib {lib} tt
.include {net}
.temp 25
.option gmin=1e-15 abstol=1e-16
* both inputs at X's value first, then to the state; its supply current averaged late
vdd vdd 0 1.8
va a 0 pwl(0 {q18} 5n {q18} 5.1n {a18})
vb b 0 pwl(0 {q18} 5n {q18} 5.1n {b18})
x1 a b 0 0 vdd vdd x av_c2_1
.meas tran i_late avg i(vdd) from=15m to=20m
.meas tran v_late find v(x) at=20m
.tran 1n 20m 0 100u
.end
"""


@pytest.mark.parametrize("a, b, q", [(1, 0, 1), (1, 0, 0), (0, 0, 0)])
def test_leakage_by_state_agrees_with_a_long_transient(tmp_path, extracted, a, b, q):
    """The Liberty's leakage of a state (an operating point with the output held) against the
    supply current 15 to 20 ms after a transient put the cell in that state: the inner nodes of
    the off stacks settle over about a millisecond (1 0 / X = 0 drew 5.3 pW at 15 to 20 us and
    2.82 pW from 1.5 ms on, in the run that set this window). The held states
    1 0 / X = 1 and 1 0 / X = 0 differ by about 3 times, so a state taken for the other fails."""
    cell = liberty_cell()
    when = "&".join([("A" if a else "!A"), ("B" if b else "!B")] +
                    ([] if a == b else ["X" if q else "!X"]))
    table = [g.number("value") for g in cell.find("leakage_power") if g.attrs["when"] == when]
    assert len(table) == 1, when
    vals = run_ngspice(tmp_path, LEAK.format(
        a=a, b=b, q=q, lib=pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice",
        net=extracted, q18=1.8 * q, a18=1.8 * a, b18=1.8 * b))
    assert abs(vals["v_late"] - 1.8 * q) < 0.18
    assert table[0] == pytest.approx(-VDD * vals["i_late"] * 1e9, rel=0.10)
