import glob
import os
import subprocess
import sys

import pytest

from avlatch import pinaccess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "pinaccess")
SPEC_MIN = 2  # pin_access row


def case(name):
    return os.path.join(CASES, name)


def counts(*names, **kw):
    return pinaccess.count_crossings([case(n) for n in names], **kw)


def cli(*args):
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "avlatch", "pinaccess", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True)


# Fixture pins (cell 1.84 um wide, met1 rails y -0.24..0.24 and 2.48..2.96):
# li1 0.180 wide on x track 0.69 (0.600..0.780) or 1.15 (1.060..1.240) holds the 0.17 mcon
# on that track only; y 1.000..1.400 holds y track 1.19 (1 crossing), 1.000..1.700 holds
# 1.19 and 1.53 (2), 0.760..1.700 holds 0.85, 1.19, 1.53 (3). No landing comes near a rail.

def test_pin_with_two_crossings_meets_spec():
    got = counts("least2.lef")
    assert got == {"pa_least2": {"A": 2, "Y": 3}}
    least = pinaccess.least_crossings(got)
    assert least == (2, "pa_least2", "A")
    assert least[0] >= SPEC_MIN


def test_pin_with_one_crossing_fails_spec():
    least = pinaccess.least_crossings(counts("least1.lef"))
    assert least == (1, "pa_least1", "A")
    assert least[0] < SPEC_MIN


@pytest.mark.parametrize("name", ["macros_low_first.lef", "macros_low_last.lef"])
def test_least_macro_either_order(name):
    got = counts(name)
    assert got == {"pa_low": {"A": 1, "Y": 3}, "pa_high": {"A": 3, "Y": 2}}
    assert pinaccess.least_crossings(got) == (1, "pa_low", "A")


@pytest.mark.parametrize("order", [("least1.lef", "least2.lef"), ("least2.lef", "least1.lef")])
def test_least_file_either_order(order):
    assert pinaccess.least_crossings(counts(*order)) == (1, "pa_least1", "A")


@pytest.mark.parametrize("name, expect", [
    ("pins_low_first.lef", (1, "pa_pins_ab", "A")),   # A 1, B 3
    ("pins_low_last.lef", (1, "pa_pins_ba", "B")),    # A 3, B 1 (B first in the file)
])
def test_least_pin_either_order(name, expect):
    assert pinaccess.least_crossings(counts(name)) == expect


def test_hand_worked_count():
    # hand.lef, cell 1.38 um: pin A li1 = 0.140..0.780 x 0.080..0.500 plus 0.140..0.780 x
    # 0.500..0.940 (one box 0.140..0.780 x 0.080..0.940 once merged).
    # mcon 0.17 (half 0.085) inside li1:
    #   x: i=0 0.23 -> 0.145..0.315 in; i=1 0.69 -> 0.605..0.775 in; i=2 1.15 -> 1.065 out.
    #   y: j=0 0.17 -> 0.085..0.255 in; j=1 0.51 -> 0.425..0.595 in (straddles the two rects at
    #      0.500: needs the union); j=2 0.85 -> 0.765..0.935 in; j=3 1.19 -> 1.105 out.
    #   6 points.
    # met1 landing 0.29 x 0.23 (half 0.145, 0.115), m1.2 0.14:
    #   j=0: y 0.055..0.285 overlaps VGND rail (top 0.240): (0,0), (1,0) out.
    #   j=1: y 0.395..0.625, 0.155 above the rail; OBS met1 0.900..1.200 x 0.780..1.100 is
    #        0.155 above (dy) for i=1 and 0.525 right of i=0 (x 0.085..0.375): (0,1), (1,1) in.
    #   j=2: y 0.735..0.965; i=1 x 0.545..0.835 is 0.065 left of the OBS, y overlapping: out;
    #        i=0 0.525 away: in.
    #   count = (0,1) + (1,1) + (0,2) = 3. The li1 OBS plays no part.
    assert counts("hand.lef") == {"pa_hand": {"A": 3}}


@pytest.mark.parametrize("name, expect", [
    ("obs_gap_0p13.lef", 0),    # OBS met1 0.130 right of both landings (x 0.835 + 0.130)
    ("obs_gap_0p14.lef", 2),    # 0.140: m1.2 met exactly
    ("obs_diag_0p098.lef", 1),  # corner 0.098, 0.098 off the upper landing: 0.1386 < 0.14
    ("obs_diag_0p099.lef", 2),  # 0.099, 0.099: 0.1400 (Euclidean), kept
])
def test_obs_met1_spacing_limit(name, expect):
    (macro, pins), = counts(name).items()
    assert pins == {"A": expect}


def test_other_pins_met1_blocks_own_does_not():
    # B's met1 0.965..1.300 covers B's landings (x 1.005..1.295) and is 0.130 from A's.
    assert counts("other_pin_met1.lef") == {"pa_other_pin": {"A": 0, "B": 3}}


def test_missing_lef_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no such LEF"):
        counts("absent.lef")
    run = cli(case("absent.lef"))
    assert run.returncode != 0 and "no such LEF" in run.stderr
    assert "least_crossings" not in run.stdout


def test_garbled_lef_fails():
    with pytest.raises(pinaccess.PinAccessError, match="LEF reader failed"):
        counts("garbled.lef")
    run = cli(case("least2.lef"), case("garbled.lef"))
    assert run.returncode != 0 and "garbled.lef" in run.stderr


def test_lef_without_macro_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no MACRO"):
        counts("no_macro.lef")
    assert cli(case("no_macro.lef")).returncode != 0


def test_macro_without_signal_pin_fails():
    with pytest.raises(pinaccess.PinAccessError, match="pa_no_signal: macro has no signal pin"):
        counts("least2.lef", "no_signal.lef")
    assert cli(case("no_signal.lef")).returncode != 0


def test_pin_without_li1_fails():
    with pytest.raises(pinaccess.PinAccessError, match="pa_met1_only B: pin has no li1"):
        counts("met1_only_pin.lef")
    assert cli(case("met1_only_pin.lef")).returncode != 0


def test_kit_anchor_mode_lists_instead_of_failing():
    got = counts("met1_only_pin.lef", "no_signal.lef", kit_anchor=True)
    assert got == {"pa_met1_only": {"A": 2, "B": None}, "pa_no_signal": {}}
    assert pinaccess.least_crossings(got) == (2, "pa_met1_only", "A")


def test_cli_prints_pins_and_least():
    run = cli(case("least1.lef"), case("least2.lef"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "pa_least1 A 1", "pa_least1 Y 3", "pa_least2 A 2", "pa_least2 Y 3",
        "least_crossings = 1"]


# --netlist: the bench passes signoff's extracted netlist; its circuits' signal ports must be
# the LEF's counted pins.
def test_netlist_with_the_lefs_pins_passes():
    run = cli("--netlist", case("least2_match.spice"), case("least2.lef"))
    assert run.returncode == 0, run.stderr
    assert "least_crossings = 2" in run.stdout


@pytest.mark.parametrize("netlist", ["least2_extra_port.spice", "no_subckt.spice", "missing.spice"])
def test_netlist_that_does_not_fit_fails(netlist):
    run = cli("--netlist", case(netlist), case("least2.lef"))
    assert run.returncode != 0
    assert "least_crossings" not in run.stdout


def test_netlist_circuit_without_a_macro_fails():
    run = cli("--netlist", case("least2_match.spice"), case("least1.lef"))
    assert run.returncode != 0


# av_c2r_1 as first written, B's own met1 under OBS. B's two crossings (1.15, 0.85) and
# (1.15, 1.19) keep exactly 0.14 to the OBS around them. A wire joins them and a second one runs
# right to (1.61, 1.19), but no wire leaves that pocket and no via1 pad fits in it. ORFS shorted
# B there (B-1).
def test_pin_boxed_in_by_obs_met1_has_no_way_out():
    got = counts("boxed_in_b.lef")
    assert got["av_c2r_1"]["B"] < SPEC_MIN
    assert got["av_c2r_1"]["B"] == 0


# One crossing (0.69, 1.19), li1 0.600..0.780 x 1.105..1.275, in a met1 channel 0.935..1.445.
# Landing y 1.075..1.305 keeps 0.14 to both sides; a via1 pad needs 0.26 + 2 x 0.14 = 0.54 of the
# 0.51, so it never fits. Right is closed at x 0.975. The way out is the wire along y 1.19 to
# (0.23, 1.19) and on to (-0.23, 1.19), outside the cell: wire top 1.19 + 0.07 = 1.26, below an
# OBS step over x 0..0.40 whose bottom is 1.40 (0.140, kept) or 1.395 (0.135, too close).
@pytest.mark.parametrize("name, expect", [("wire_gap_0p140.lef", 1), ("wire_gap_0p135.lef", 0)])
def test_way_out_along_a_track_limit(name, expect):
    (macro, pins), = counts(name).items()
    assert pins == {"A": expect}


# The same crossing with both wires closed (OBS at x <= 0.39 and x >= 0.99) and a channel from
# 0.920 or 0.925 to 1.46. M1M2_PR's pad 0.32 x 0.26 at (0.69, 1.19) is x 0.53..0.85, y 1.06..1.32:
# 0.14 to the sides and the top, and 0.140 or 0.135 to the bottom. Turned 0.26 x 0.32 (y 1.03..1.35)
# it is 0.11 from the top, so only the first way round fits.
@pytest.mark.parametrize("name, expect", [("via_gap_0p140.lef", 1), ("via_gap_0p135.lef", 0)])
def test_way_out_through_a_via1_limit(name, expect):
    (macro, pins), = counts(name).items()
    assert pins == {"A": expect}


def test_library_cells_keep_two_ways_out():
    lefs = sorted(glob.glob(os.path.join(ROOT, "views", "lef", "*.lef")))
    assert lefs
    least, macro, pin = pinaccess.least_crossings(pinaccess.count_crossings(lefs))
    assert least >= SPEC_MIN, f"{macro} {pin}: {least}"


def test_lef_without_outline_fails(tmp_path):
    text = open(case("least2.lef")).read().replace("  SIZE 1.840 BY 2.720 ;\n", "")
    lef = tmp_path / "no_size.lef"
    lef.write_text(text)
    with pytest.raises(pinaccess.PinAccessError, match="no SIZE outline"):
        pinaccess.count_crossings([str(lef)])


# av_drmux2_1 as first drawn: OpenROAD's pin access finds no access point on A1_T in R0 or MX
# (tests/test_routeraccess.py), yet a via1 pad keeps exactly m1.2 at both of its crossings,
# (2.53, 0.85) and (2.53, 1.19), so the count is 2. Moving one neighbouring met1 shape 0.02 um
# further away gives OpenROAD its access point; what it checks there is not known.
@pytest.mark.xfail(strict=True, reason="listed miss: the crossing rule counts a pin that "
                   "OpenROAD's pin access cannot reach (signoff/pending test:pinaccess_pocket)")
def test_pin_that_the_router_cannot_reach_counts_under_2():
    got = pinaccess.count_crossings([os.path.join(ROOT, "tests/cases/routeraccess/av_drmux2_1_pocket.lef")])
    assert got["av_drmux2_1"]["A1_T"] < SPEC_MIN
