import re
import subprocess
from pathlib import Path

import pytest

from avlatch.characterize import decks, figures, libparse, runner
from avlatch.characterize.corners import corner, kit_axes, pdk_root

from conftest import extract_cell

ROOT = Path(__file__).resolve().parents[1]
TT_LIB = ROOT / "views/lib/avlatch__tt_025C_1v80.lib"
CASES = ROOT / "tests/cases/three_state"
VDD = 1.8


@pytest.fixture(scope="module")
def buffer_netlist(tmp_path_factory):
    """av_sbtbuf_2 as `signoff extract` writes it (from the committed layout)."""
    return extract_cell("av_sbtbuf_2", tmp_path_factory.mktemp("extract"))


def disable_entry(edge, i=2, j=2):
    cell = libparse.parse(TT_LIB.read_text()).one("cell", "av_sbtbuf_2")
    group = [t for t in cell.one("pin", "Z").find("timing")
             if t.attrs["timing_type"] == "three_state_disable"][0]
    idx1, _idx2, rows = libparse.table(group.one(f"cell_{edge}"))
    return idx1[i], rows[i][j]


PLAIN = """* second simulation: av_sbtbuf_2 turned off from Z = {a}, its output held at 0.9 V
.lib {lib} tt
.include {net}
.temp 25
.option method=gear reltol=1e-5
* TE falls at 10 ns with a straight ramp, 20-80% in {slew} ns
vdd vdd 0 1.8
va a 0 {a18}
vte te 0 pwl(0 1.8 10n 1.8 {tr}n 0)
x1 a te 0 0 vdd vdd z av_sbtbuf_2
vc z 0 0.9
.control
tran 1p 20n
meas tran ion find i(vc) at=9.9n
meas tran t_in when v(te)=0.9 fall=1
let limit = 0.1 * ion
meas tran t_off when i(vc)=$&limit cross=1 from=9.9n
let off_ps = (t_off - t_in) * 1e12
print off_ps
.endc
.end
"""


@pytest.mark.parametrize("a, edge", [(0, "rise"), (1, "fall")])
def test_disable_time_agrees_with_a_plain_deck(tmp_path, buffer_netlist, a, edge):
    """The characteriser's disable time (an .op for the enabled current, then TRIG/TARG at a
    tenth of it) against control-mode measures written here, at slew index 2; Z low turned off
    is cell_rise. The two edges differ by a factor of about 10, so a swapped edge is seen."""
    slew, table = disable_entry(edge)
    tr = 10 + slew / 0.6
    text = PLAIN.format(lib=pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice",
                        net=buffer_netlist, a=a, a18=a * VDD, slew=slew, tr=tr)
    (tmp_path / "d.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(runner.SPICEINIT)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    plain_ns = float(re.search(r"^off_ps\s*=\s*([-+\d.eE]+)", out.stdout, re.M).group(1)) / 1000
    assert table == pytest.approx(plain_ns, rel=0.03, abs=0.002)
    other = disable_entry("fall" if edge == "rise" else "rise")[1]
    assert abs(other - table) > 0.5 * table


def test_off_output_capacitance_of_a_known_capacitor(tmp_path):
    """A stand-in whose Z is a 5 fF capacitor to ground: the ramped source's charge over vdd
    gives 5 fF on both edges (hand calculation: Q = C vdd)."""
    tt = corner("tt_025C_1v80")
    th = kit_axes(tt.name, "sky130_fd_sc_hd__ebufn_2").thresholds
    ports = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")
    cases = [({"A": 0, "TE": 0}, "rise"), ({"A": 0, "TE": 0}, "fall")]
    deck = decks.output_capacitance("cap", "stand-in Z capacitance", "av_sbtbuf_2", ports,
                                    ("A", "TE"), "Z", cases, tt, CASES / "z_5ff.spice", th, 0.05)
    values, _s = runner.run_deck(deck, tmp_path / "cap")
    caps = [figures.output_capacitance(values, c, tt.vdd, "cap") for c in deck.copies]
    assert caps == [pytest.approx(0.005, rel=0.01)] * 2


@pytest.mark.parametrize("on, off, fails", [(1e-4, 0.0, None), (1.11e-4, 0.0, "before the edge"),
                                            (1e-4, 1.1e-5, "still drives"),
                                            (-1e-4, -1.1e-5, "still drives")])
def test_disable_figure_limits(on, off, fails):
    copy = decks.Copy("d0", [{}], 0, "TE", "fall", 0, 0.05, 0.005)
    iref = 1e-4 if on > 0 else -1e-4
    values = {"ion_d0": on, "ioff_d0": off, "dis_d0": 2e-11}
    if fails:
        with pytest.raises(figures.FigureError, match=fails):
            figures.disable_figure(values, copy, iref, "here")
    else:
        assert figures.disable_figure(values, copy, iref, "here") == pytest.approx(0.02)


def test_output_that_gives_no_charge_fails():
    copy = decks.Copy("o0", [{}], 0, "Z", "rise", 0, 0.05, 0.0)
    with pytest.raises(figures.FigureError, match="no charge"):
        figures.output_capacitance({"qout_o0": 1e-15}, copy, VDD, "here")
