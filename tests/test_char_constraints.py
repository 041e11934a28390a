"""The latch's constraint search (avlatch.characterize.constraints): the pass rules at their
limits, the bisection against a known boundary, the stimulus timing, and the tables."""
import pytest

from avlatch.characterize import constraints as con
from avlatch.characterize.constraints import ConstraintError, Probe

VDD = 1.8
TH = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
      "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0}


@pytest.mark.parametrize("end, ok", [(0.17, True), (0.19, False), (1.8, False), (0.9, False)])
def test_setup_passes_only_within_10_percent_of_the_wanted_rail(end, ok):
    # want 0: 10% of 1.8 V is 0.18 V
    assert con.passed("setup", end, end, end, 0, VDD) is ok


@pytest.mark.parametrize("qmax, ok", [(0.44, True), (0.46, False)])
def test_hold_fails_a_glitch_past_a_quarter_of_the_swing(qmax, ok):
    # Q should stand at 0 and ends there; it rose to qmax on the way (25% of 1.8 V = 0.45 V)
    assert con.passed("hold", 0.0, qmax, 0.0, 0, VDD) is ok


@pytest.mark.parametrize("qmin, ok", [(1.36, True), (1.34, False)])
def test_hold_at_one_fails_a_dip_past_a_quarter_of_the_swing(qmin, ok):
    assert con.passed("hold", 1.8, 1.8, qmin, 1, VDD) is ok


def test_bisection_finds_a_known_boundary_from_the_passing_side():
    # a made-up cell that captures whenever the offset is at least 0.1234 ns
    p = Probe("setup", "rise", 0.01, 0.01, 0, 0, -2.0, 3.0)
    con.take_bounds([(p, p.lo, p.lo >= 0.1234), (p, p.hi, p.hi >= 0.1234)])
    for _ in range(con.STEPS):
        (_, x), = con.mid_points([p])
        con.take_mid([(p, x, x >= 0.1234)])
    assert 0.1234 <= p.hi <= 0.1234 + 5.0 / 2 ** con.STEPS
    assert p.lo < 0.1234


@pytest.mark.parametrize("lo_ok, hi_ok", [(True, True), (False, False)])
def test_bounds_that_do_not_straddle_the_boundary_fail(lo_ok, hi_ok):
    p = Probe("hold", "fall", 0.01, 0.01, 0, 0, -2.0, 3.0)
    with pytest.raises(ConstraintError):
        con.take_bounds([(p, p.lo, lo_ok), (p, p.hi, hi_ok)])


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_width_table_takes_the_larger_of_writing_1_and_writing_0(order):
    a = Probe("width", "rise", 0.5, 0.5, 1, 0, 0, order[0])
    b = Probe("width", "fall", 0.5, 0.5, 1, 0, 0, order[1])
    assert con.tables([a, b])[("width", "rise")] == [0.3]


def test_setup_stimulus_puts_the_data_edge_offset_before_the_enable_fall():
    # ramps: 0.5 ns slew 20-80% -> 0.8333 ns 0-100%; 50% points are at the ramps' middles
    p = Probe("setup", "rise", 0.5, 0.5, 1, 1, -3.0, 4.0)
    d, en, t_stop, want = con._waves(p, 0.2, VDD, TH)
    t_en50 = (en[1][0] + en[2][0]) / 2
    t_d50 = (d[1][0] + d[2][0]) / 2
    assert t_en50 - t_d50 == pytest.approx(0.2)
    assert en[2][0] - en[1][0] == pytest.approx(0.5 / 0.6)
    assert want == 1 and t_stop > max(en[-1][0], d[-1][0])


def test_hold_stimulus_puts_the_data_edge_offset_after_the_enable_fall():
    p = Probe("hold", "fall", 0.01, 0.5, 0, 1, -3.0, 4.0)
    d, en, _t, want = con._waves(p, -0.1, VDD, TH)
    assert (d[1][0] + d[2][0]) / 2 - (en[1][0] + en[2][0]) / 2 == pytest.approx(-0.1)
    assert want == 1 and d[0][1] == VDD          # data falls from 1; Q should stand at 1


def test_a_pulse_too_short_to_reach_the_top_is_a_triangle_and_none_below_zero():
    p = Probe("width", "rise", 1.5, 1.5, 2, 0, -2.5, 7.0)
    _d, en, _t, _w = con._waves(p, 0.5, VDD, TH)
    assert max(v for _, v in en[3:]) < VDD
    _d, en, _t, _w = con._waves(p, -2.6, VDD, TH)
    assert [v for _, v in en[3:]] == [0.0]


def test_constraint_axes_are_dlxtp_1s_and_a_cell_without_constraints_fails():
    from avlatch.characterize.corners import CornerError, kit_constraint_axes
    axes = kit_constraint_axes("tt_025C_1v80", "sky130_fd_sc_hd__dlxtp_1")
    assert axes.related_ns == axes.constrained_ns == axes.width_ns == (0.01, 0.5, 1.5)
    with pytest.raises(CornerError, match="no setup/hold or min_pulse_width"):
        kit_constraint_axes("tt_025C_1v80", "sky130_fd_sc_hd__maj3_1")
