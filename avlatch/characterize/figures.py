"""Figures from one copy's measures, with the characteriser's limits. Each limit fails the run
with the deck named, never gives a figure:

- STATE_BAND: before the measured edge, the output is within 10% of vdd of the rail its path
  should leave (else the preamble did not set the state the arc starts from);
- SETTLE_BAND: at the end of the window, the output is within 2% of vdd of the rail the function
  gives (else the window was too short and energy and slew are cut off);
- LEAK_STATE_BAND: in the leakage deck, the output is within 10% of vdd of its state's rail
  (else the operating point is another state, or a midpoint).

Definitions (units as the Liberty: ns, pF, pJ, nW):
- delay: input at its input threshold to output at its output threshold (50%, 50%);
- transition: output between the slew thresholds (20% to 80%), slew_derate 1;
- internal energy of an edge: energy drawn from the copy's VPWR/VPB source from the edge to the
  end of the window, less the mean supply power in the QUIET_NS before the edge times the
  window, less C_load * vdd^2 where the output rises (the load's charge comes from VPWR: the
  switching power counts it); so rise + fall is what the cell itself dissipates in a cycle;
- pin capacitance: charge that the input's source delivers over the edge, over vdd;
- leakage: power delivered by every source of the copy at its DC operating point; a transient
  reaches it only after the inner nodes of the off stacks settle, about 1 ms for av_c2_1
  (tests/test_char_runs.py).
"""

STATE_BAND = 0.10
SETTLE_BAND = 0.02
LEAK_STATE_BAND = 0.10


class FigureError(Exception):
    """A measure outside the characteriser's limits; the message names the deck and copy."""


def check_rail(value, rail, vdd, band, what, where):
    """Raise unless |value - rail * vdd| <= band * vdd."""
    target = rail * vdd
    if not abs(value - target) <= band * vdd:
        raise FigureError(f"{where}: {what} is {value:.4g} V, more than {band:.0%} of "
                          f"{vdd} V from {target:.4g} V")


def edge_figures(values, copy, vdd, t_edge_ns, t_stop_ns, where):
    """{'delay_ns', 'transition_ns', 'energy_pj', 'cap_pf', 'moves'} of one transient copy."""
    tag = copy.tag
    here = f"{where}, copy {tag}"
    if copy.q_before is not None:       # None: a three-state output off, left floating
        check_rail(values[f"vbe_{tag}"], copy.q_before, vdd, STATE_BAND,
                   "the output before the edge", here)
        check_rail(values[f"ven_{tag}"], copy.q_after, vdd, SETTLE_BAND,
                   "the output at the end of the window", here)
    window_s = (t_stop_ns - t_edge_ns) * 1e-9
    leak_w = -vdd * values[f"lkg_{tag}"]
    energy = -vdd * values[f"eng_{tag}"] - leak_w * window_s
    if copy.q_after == 1 and copy.q_before == 0:
        energy -= copy.load_pf * 1e-12 * vdd * vdd
    charge = values[f"qin_{tag}"]
    charge = -charge if copy.in_edge == "rise" else charge
    out = {"energy_pj": energy * 1e12, "cap_pf": charge / vdd * 1e12,
           "moves": copy.q_after != copy.q_before}
    if out["cap_pf"] <= 0:
        raise FigureError(f"{here}: the input's source gave no charge ({out['cap_pf']:.3g} pF)")
    if copy.q_after != copy.q_before:
        out["delay_ns"] = values[f"dly_{tag}"] * 1e9
        out["transition_ns"] = values[f"trn_{tag}"] * 1e9
        if out["transition_ns"] <= 0:
            raise FigureError(f"{here}: transition {out['transition_ns']:.3g} ns is not positive")
    return out


def leakage_figure(values, copy, vdd, where):
    """Leakage of one state, nW; a disabled three-state output (q None) floats unchecked."""
    tag = copy.tag
    if copy.q_before is not None:
        check_rail(values[f"vout_{tag}"], copy.q_before, vdd, LEAK_STATE_BAND,
                   "the output at the operating point", f"{where}, state {tag}")
    return values[f"pwr_{tag}"] * 1e9


def disable_figure(values, copy, iref, where):
    """Disable time of one copy, ns. The current into the clamp just before the edge must be
    within STATE_BAND of the enabled current, and at the end of the window under
    DISABLE_FRACTION of it."""
    from .decks import DISABLE_FRACTION
    tag = copy.tag
    here = f"{where}, copy {tag}"
    if iref == 0:
        raise FigureError(f"{here}: the enabled output drives no current into the clamp")
    on, off = values[f"ion_{tag}"], values[f"ioff_{tag}"]
    if abs(on - iref) > STATE_BAND * abs(iref):
        raise FigureError(f"{here}: the current before the edge is {on:.4g} A, not the enabled "
                          f"{iref:.4g} A")
    if abs(off) > DISABLE_FRACTION * abs(iref):
        raise FigureError(f"{here}: the output still drives {off:.4g} A at the end of the window")
    return values[f"dis_{tag}"] * 1e9


def output_capacitance(values, copy, vdd, where):
    """Capacitance of a disabled output over one edge, pF: charge from its ramp over vdd."""
    charge = values[f"qout_{copy.tag}"]
    charge = -charge if copy.in_edge == "rise" else charge
    cap = charge / vdd * 1e12
    if cap <= 0:
        raise FigureError(f"{where}, copy {copy.tag}: the output's source gave no charge ({cap:.3g} pF)")
    return cap


def slowest(candidates):
    """Index of the largest delay among (delay_ns, ...) tuples; the first on a tie."""
    if not candidates:
        raise FigureError("no candidate side state to choose from")
    best = 0
    for i, cand in enumerate(candidates):
        if cand[0] > candidates[best][0]:
            best = i
    return best


def pin_capacitance(caps_pf):
    """A pin's capacitance: the largest of its states' and edges' (the load an upstream driver
    must be timed with)."""
    if not caps_pf:
        raise FigureError("no capacitance measured")
    return max(caps_pf)
