"""Timing constraints of a latch (the catalog's `latch` = (data pin, enable pin)), as the kit
describes sky130_fd_sc_hd__dlxtp_1: setup and hold of the data pin against the enable falling,
for the data rising and falling, on the kit cell's 3 x 3 axes (enable transition x data
transition), and the enable's minimum high pulse width on its 3-point axis.

Each figure is the boundary between capture and no capture, found by bisection: every probe of
one corner is a copy in one ngspice deck per step, each at its own offset, so a corner takes
1 + STEPS steps, one after the other.

- setup: the data moves to its new value SETUP before the enable's 50% fall (data 50% to enable
  50%); it passes when Q ends at the new value. The least passing offset is the setup time.
- hold: the data moves HOLD after the enable's 50% fall; it passes when Q ends at the old value
  and never moved more than STAND of its swing on the way (signoff's arcs check allows half:
  a glitch that the cell recovers from is still a disturbed output). The least passing offset
  is the hold time.
- min_pulse_width: from Q = 0 with data 1 (and from Q = 1 with data 0) and the enable low, the
  enable goes high for WIDTH (50% to 50%) and low again; it passes when Q ends at the data. The
  figure is the larger of the two least passing widths.
The answer is the passing end of the last interval, so a simulation at that value passes; the
interval is searched down to its width over 2^STEPS (0.2 to 2.2 ps).
"""
from dataclasses import dataclass, field

from . import decks
from .figures import FigureError

# Offsets searched, ns: from -(both ramps) - MARGIN_LO to (both ramps) + MARGIN_HI, so the kit's
# 5 ns slews at ss (8.3 ns ramps) are covered; widths (50% to 50%) from -(ramp) (a pulse that
# peaks under 50%) to 2 ramps + MARGIN_HI.
MARGIN_LO, MARGIN_HI = 1.0, 2.0
STEPS = 14                   # bisection steps after the bound check: 20 ns / 2^14 = 1.2 ps
PRE_NS = 5.0                 # the start state settles (as decks.PRE_STEP_NS)
SETTLE_NS = 10.0             # after the last edge, before Q is read
BAND = 0.10                  # Q read within 10% of vdd of a rail counts as that value
STAND = 0.25                 # hold: Q may move at most this share of its swing (signoff: 0.5)


class ConstraintError(Exception):
    """A search whose bounds do not straddle the boundary, or a probe left between rails."""


@dataclass
class Probe:
    """One constraint figure being searched: its kind, edges, slews and the interval."""
    kind: str              # "setup", "hold" or "width"
    d_edge: str            # the data's edge ("rise" or "fall"); for width, the value written
                           # (rise: 1 over Q = 0, fall: 0 over Q = 1)
    en_slew_ns: float      # related_pin_transition
    d_slew_ns: float       # constrained_pin_transition (the enable's again for width)
    i: int                 # index_1 (enable transition)
    j: int                 # index_2 (data transition; 0 for width)
    lo: float = 0.0        # offset known to fail, ns
    hi: float = 0.0        # offset known to pass, ns
    log: list = field(default_factory=list)   # (offset, passed) of each step

    def tag(self):
        return f"{self.kind[0]}{self.d_edge[0]}{self.i}{self.j}"


def probes(en_slews, d_slews, width_slews, th):
    """Every probe of one corner: setup and hold for both data edges on the 3 x 3 axes, and the
    enable's high pulse width on its own axis, each with its search interval."""
    out = []
    for kind in ("setup", "hold"):
        for d_edge in ("rise", "fall"):
            for i, es in enumerate(en_slews):
                for j, ds in enumerate(d_slews):
                    ramps = decks._ramp_ns(es, th, "fall") + decks._ramp_ns(ds, th, d_edge)
                    out.append(Probe(kind, d_edge, es, ds, i, j, -ramps - MARGIN_LO,
                                     ramps + MARGIN_HI))
    for d_edge in ("rise", "fall"):
        for i, es in enumerate(width_slews):
            ramp = max(decks._ramp_ns(es, th, "rise"), decks._ramp_ns(es, th, "fall"))
            out.append(Probe("width", d_edge, es, es, i, 0, -ramp, 2 * ramp + MARGIN_HI))
    return out


def _waves(p, offset, vdd, th):
    """(data PWL points, enable PWL points, t_stop, expected Q) of one probe at one offset."""
    r_en = decks._ramp_ns(p.en_slew_ns, th, "fall")
    r_en_rise = decks._ramp_ns(p.en_slew_ns, th, "rise")
    r_d = decks._ramp_ns(p.d_slew_ns, th, p.d_edge)
    pre = decks._ramp_ns(decks.PRE_SLEW_NS, th, "rise")
    if p.kind in ("setup", "hold"):
        old = 0 if p.d_edge == "rise" else 1
        new = 1 - old
        # start transparent at the old value: enable high, data old, Q old
        t_fall = PRE_NS + r_d + r_en + MARGIN_HI + r_d + r_en   # enable's 50% point, after
                                                                 # the earliest data edge
        t_d = t_fall - offset if p.kind == "setup" else t_fall + offset   # data's 50% point
        en = [(0.0, vdd), (t_fall - r_en / 2, vdd), (t_fall + r_en / 2, 0.0)]
        d = [(0.0, old * vdd), (t_d - r_d / 2, old * vdd), (t_d + r_d / 2, new * vdd)]
        t_stop = max(t_fall + r_en / 2, t_d + r_d / 2) + SETTLE_NS
        want = new if p.kind == "setup" else old
        return d, en, t_stop, want
    # width: Q = old written first (enable high with data old), the enable low, then data new
    t_close = PRE_NS
    t_open = 2 * PRE_NS                                  # the pulse's 50% rise
    up0 = t_open - r_en_rise / 2                          # the rising ramp starts
    down0 = t_open + offset - r_en / 2                     # the falling ramp starts
    en = [(0.0, vdd), (t_close, vdd), (t_close + pre, 0.0), (up0, 0.0)]
    if down0 >= up0 + r_en_rise:                           # the pulse reaches vdd
        en += [(up0 + r_en_rise, vdd), (down0, vdd), (down0 + r_en, 0.0)]
    else:                                                  # ramps meet: a triangle
        t_peak = (1 + up0 / r_en_rise + down0 / r_en) / (1 / r_en_rise + 1 / r_en)
        peak = min(1.0, (t_peak - up0) / r_en_rise)
        if peak > 0:                                       # else no pulse at all: stays low
            en += [(t_peak, peak * vdd), (down0 + r_en, 0.0)]
    new = 1 if p.d_edge == "rise" else 0
    d = [(0.0, (1 - new) * vdd), (t_close + PRE_NS / 2, (1 - new) * vdd),
         (t_close + PRE_NS / 2 + pre, new * vdd)]
    t_stop = t_open + offset + r_en + SETTLE_NS
    return d, en, t_stop, new


def deck(name, title, cell, ct, points, corner, netlist, th):
    """One deck: a copy per (probe, offset) in points; measures q_TAG at each copy's t_stop."""
    data, enable = ct.latch
    vdd = corner.vdd
    head = decks.header(title, corner, netlist, decks.TRAN_OPTIONS)
    blocks = []
    net = decks.NET
    for k, (p, offset) in enumerate(points):
        tag = f"{p.tag()}_{k}"
        d, en, t_stop, want = _waves(p, offset, vdd, th)
        lines = [f"* copy {tag}: {p.kind}, data {p.d_edge}, enable slew {p.en_slew_ns} ns, "
                 f"data slew {p.d_slew_ns} ns, offset {offset:.6g} ns, Q should end at {want}",
                 f"vdd_{net} vdd_{net} 0 {vdd}",
                 f"v{data.lower()}_{net} {data.lower()}_{net} 0 {decks._pwl(d)}",
                 f"v{enable.lower()}_{net} {enable.lower()}_{net} 0 {decks._pwl(en)}",
                 f"x{net} {' '.join(decks._instance(ct.ports, net, ct.inputs, ct.outputs))} {cell}"]
        out = f"{ct.outputs[0].lower()}_{net}"
        lines.append(f"cl_{net} {out} 0 0.0017p")
        meas = [f".meas tran q_{tag} find v({out}) at={t_stop:.6g}n",
                f".meas tran qmax_{tag} max v({out}) from={PRE_NS:.6g}n to={t_stop:.6g}n",
                f".meas tran qmin_{tag} min v({out}) from={PRE_NS:.6g}n to={t_stop:.6g}n"]
        tran = f".tran {decks.TRAN_STEP_NS}n {t_stop + 0.5:.6g}n 0 {decks.TRAN_MAX_NS / 5}n"
        blocks.append((tag, lines, meas, [f"q_{tag}", f"qmax_{tag}", f"qmin_{tag}"], tran))
    return decks.Deck(name, decks.runs(head, blocks), [p for p, _ in points], kind="tran")


def passed(kind, end, qmax, qmin, want, vdd):
    """True when Q ended within BAND of the wanted rail and, for a hold, never moved more than
    STAND of its swing away from it; anything else (the other rail, a level between the rails,
    a glitch) is a failure of that offset."""
    if abs(end - want * vdd) > BAND * vdd:
        return False
    if kind == "hold":
        moved = qmax if want == 0 else vdd - qmin
        return moved <= STAND * vdd
    return True


def read_step(points, values, vdd, th, where):
    """[(probe, offset, passed)] of one deck's results."""
    out = []
    for k, (p, offset) in enumerate(points):
        tag = f"{p.tag()}_{k}"
        _d, _en, _t, want = _waves(p, offset, vdd, th)
        out.append((p, offset, passed(p.kind, values[f"q_{tag}"], values[f"qmax_{tag}"],
                                      values[f"qmin_{tag}"], want, vdd)))
    return out


def bounds_points(all_probes):
    return [(p, p.lo) for p in all_probes] + [(p, p.hi) for p in all_probes]


def take_bounds(results):
    """After the first deck: each probe's low bound must fail and its high bound pass."""
    for p, offset, ok in results:
        p.log.append((offset, ok))
        if offset == p.lo and ok:
            raise ConstraintError(f"{p.kind} {p.d_edge} ({p.i},{p.j}): passes already at "
                                  f"{offset} ns, the low end of the search")
        if offset == p.hi and not ok:
            raise ConstraintError(f"{p.kind} {p.d_edge} ({p.i},{p.j}): fails still at "
                                  f"{offset} ns, the high end of the search")


def mid_points(all_probes):
    return [(p, (p.lo + p.hi) / 2) for p in all_probes]


def take_mid(results):
    for p, offset, ok in results:
        p.log.append((offset, ok))
        if ok:
            p.hi = offset
        else:
            p.lo = offset


def tables(all_probes):
    """{("setup"|"hold", "rise"|"fall"): 3x3 rows, ("width", "rise"): [values]} in ns."""
    out = {}
    for p in all_probes:
        if p.kind == "width":            # the larger of writing 1 and writing 0
            cells = out.setdefault(("width", "rise"), {})
            cells[p.i] = max(cells.get(p.i, p.hi), p.hi)
        else:
            out.setdefault((p.kind, p.d_edge), {})[(p.i, p.j)] = p.hi
    result = {}
    for key, cells in out.items():
        if key[0] == "width":
            result[key] = [cells[i] for i in sorted(cells)]
        else:
            n = 1 + max(i for i, _ in cells)
            m = 1 + max(j for _, j in cells)
            result[key] = [[cells[(i, j)] for j in range(m)] for i in range(n)]
    return result
