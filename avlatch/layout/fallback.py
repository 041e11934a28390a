"""Fallback layout generator: draws a row cell from its transistor netlist and the rule table.

    python -m avlatch.layout.fallback CELL -o build/gds/CELL.gds [-v] [--search] [--limit N]

No per-cell coordinates: the nfets and pfets are ordered into diffusion chains
(avlatch.layout.chain) and paired in columns, the columns are spaced by the rules (series gates
that share an uncontacted node at poly.2, gates with a contact between at 2 licon.11 + licon.1,
a change of width at poly.4 + poly.7, a diffusion break at difftap.3 plus two ends, poly contact
pads poly.2 apart), each signal pin gets two met1 track crossings reserved, the nets are routed
in li1 with met1 jumps (avlatch.layout.route), and the row template (avlatch.layout.template) is
drawn over it.

A column is one of four kinds (R3-1). Full: one gate net, a straight poly column through both
rows. Split: an nfet and a pfet with different gate nets; the nfet's poly ends at the top of its
contact pad in the poly contact row, the pfet's poly ends poly.2 above that pad and turns aside
(a poly.1a stub) to its own pad in the contact row, poly.2 beside the first. One-row: a device
in one row only, its poly from that row to its pad in the contact row; the other row has a
diffusion break there or no diffusion (holes sit only between strips), and no poly.

Placements are tried in a fixed order and the first that routes is kept, so a run is
deterministic: first every chain whose rows share one gate sequence (full columns only), then,
when none of those exists or routes, the pairings with split and one-row columns and strip
counts that differ between the rows; each group narrowest first (chain, poly contact places,
extra sites spread into the contact gaps, up to MAX_EXTRA_SITES or the catalog's
layout_extra_sites). A placement whose terminal is walled in by a pin's reserved crossings is
routed again with that pin's next pair of crossings. A search (`avlatch build --search`) leaves
out the catalog's recorded placement, routes the same placements least crowded first (cost())
and stops after a count of them. The GDS is written with zero timestamps to a temporary name
and renamed, so a failed run leaves no file.
"""
import argparse
import itertools
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from avlatch.catalog import CatalogError, lookup
from avlatch.netlist import devices as netlist_devices, stages_of
from avlatch.tech import sky130a
from avlatch.layout import template
from avlatch.layout.chain import ChainError, alignments, chains, grouped
from avlatch.layout.route import RouteError, Router, Rules

SUPPLY = {"n": "VGND", "p": "VPWR"}


class FallbackError(Exception):
    """The cell cannot be placed or routed; the message names the cell and the cause."""


class Unfit(Exception):
    """One placement breaks a rule that the placer checks on the poly of one-row and split
    columns; the search goes on to the next."""


def nm(um):
    return int(round(um * 1000))


def snap(v):
    """Round down to the 5 nm manufacturing grid."""
    return (v // 5) * 5


@dataclass
class Dims:
    """Every spacing the placer uses, derived from RULES and TEMPLATE (nm)."""
    rules: dict

    def __post_init__(self):
        r, t = self.rules, sky130a.TEMPLATE
        g = lambda k: nm(r[k])
        self.height = nm(t["height"])
        self.contacted_gap = 2 * g("licon.11") + g("licon.1")      # gate | licon | gate
        self.series_gap = g("poly.2")                               # gate | shared node | gate
        self.step_gap = g("poly.4") + g("poly.7")                   # width change between gates
        self.end = max(g("poly.7"), g("licon.11") + g("licon.1") + g("licon.5a"))
        self.break_gap = g("difftap.3")
        self.licon, self.licon_s = g("licon.1"), g("licon.2")
        self.licon_y_encl = g("licon.5c")                           # licon.5c in y, licon.5a in x
        self.li_encl = g("li.5")
        self.poly_s, self.endcap = g("poly.2"), g("poly.8")
        self.pad_w = g("licon.1") + 2 * g("licon.8")                # poly pad across the column
        self.pad_h = g("licon.1") + 2 * g("licon.8a")
        self.poly_w = g("poly.1a")                                  # a split column's stub
        self.poly_diff = g("poly.4")                                # field poly to diff
        # rows: gates end poly.2/2 inside the cell, so mirrored rows keep poly.2
        self.y_n0 = g("poly.2") // 2 + g("poly.8")
        self.y_p1 = self.height - self.y_n0
        # the poly contact row: licon.9 below psdm, one licon high
        self.pc_y1 = nm(t["psdm_y"][0]) - g("licon.9")
        self.pc_y0 = self.pc_y1 - g("licon.1")
        self.npc = (self.pc_y0 - g("npc.4"), self.pc_y1 + g("npc.4"))
        # a signal net's diffusion cuts stay li.3 + li.5 clear of the li1 rails
        clear = nm(t["li_rail_half"]) + g("li.3") + g("li.5")
        self.signal_cut_y = (clear, self.height - clear)
        self.edge_diff = -(-g("difftap.3") // 2)
        self.edge_poly = -(-g("poly.2") // 2)


@dataclass
class Column:
    """One column: an nfet, a pfet or both (either may be None, a hole in that row)."""
    gate: str       # the nfet's gate net, or the pfet's in a pfet-only column
    n: object
    p: object
    x: int = 0

    @property
    def kind(self):
        """"full" (one gate net through both rows), "split", "n" or "p" (one row only)."""
        if self.n is not None and self.p is not None:
            return "full" if self.n.g == self.p.g else "split"
        return "n" if self.n is not None else "p"

    @property
    def label(self):
        """The gate net, or nfet/pfet gate nets with - for a hole."""
        if self.kind == "full":
            return self.gate
        return f"{self.n.g if self.n else '-'}/{self.p.g if self.p else '-'}"


@dataclass
class Node:
    """A diffusion node between two columns (or at a strip's end) in one row."""
    row: str
    net: str
    left: int      # index of the column on its left, or None
    right: int     # index of the column on its right, or None
    contacted: bool


@dataclass
class Placement:
    cell: str
    chain: object
    columns: list
    strips: dict                  # row -> list of (first column index, last column index)
    nodes: list                   # Node, in order
    pads: list                    # (net, kind, i): "col" on column i, "bar" on i and i + 1,
                                  # "side_r"/"side_l" beside split column i
    width: int = 0
    shapes: dict = field(default_factory=dict)   # net -> layer -> rects (nm), no routing
    dims: object = None
    routed: dict = field(default_factory=dict)   # net -> layer -> rects of li1/met1/mcon
    signal_pins: tuple = ()
    probe_nodes: tuple = ()       # inner nets labelled on li1 (the catalog's hold nodes)
    tried: int = 0                # placements routed to find this one


def _contacted(net, row_devices, ports, gate_nets, strips_nodes):
    """A node needs a contact unless it is an internal series node that its two chain
    neighbours alone touch (no port, supply, gate or other device on it)."""
    if net in ports or net in gate_nets or net in SUPPLY.values():
        return True
    touching = [d for d in row_devices if net in (d.d, d.s)]
    places = strips_nodes.get(net, [])
    return not (len(places) == 1 and places[0] == "inner" and len(touching) == 2)


def _layout_nodes(chain, ports, gate_nets, devices):
    """Nodes of both rows, with their column neighbours and whether each is contacted."""
    nodes = []
    for row, strips in (("n", chain.n), ("p", chain.p)):
        row_devices = [d for d in devices if d.kind == row]
        where = {}
        for strip in strips:
            where.setdefault(strip[0][1], []).append("end")
            for _, _, right in strip[:-1]:
                where.setdefault(right, []).append("inner")
            where.setdefault(strip[-1][2], []).append("end")
        for strip, (first, last) in zip(strips, chain.spans(row)):
            nodes.append(Node(row, strip[0][1], None, first, True))
            for k in range(len(strip) - 1):
                net = strip[k][2]
                nodes.append(Node(row, net, first + k, first + k + 1,
                                  _contacted(net, row_devices, ports, gate_nets, where)))
            nodes.append(Node(row, strip[-1][2], last, None, True))
    return nodes


def _between(nodes):
    """Nodes by the pair of columns (i, i + 1) they lie between."""
    out = {}
    for nd in nodes:
        if nd.left is not None and nd.right is not None:
            out.setdefault((nd.left, nd.right), []).append(nd)
    return out


def _poly_groups(columns, nodes):
    """Bars join neighbouring full columns of one gate net whose shared node is a supply (or no
    contact) in both rows, so the bar in the poly contact row crosses no li1."""
    bars = []
    between = _between(nodes)
    for i in range(len(columns) - 1):
        a, b = columns[i], columns[i + 1]
        if a.kind != "full" or b.kind != "full" or a.gate != b.gate:
            continue
        here = between.get((i, i + 1), [])
        if len(here) == 2 and all(nd.net in SUPPLY.values() or not nd.contacted for nd in here):
            bars.append(i)
    groups, seen = [], set()
    for i in range(len(columns)):
        if i in seen:
            continue
        members, k = [i], i
        while k in bars:
            k += 1
            members.append(k)
        seen.update(members)
        groups.append(members)
    return groups


def _pad_choices(groups, columns):
    """For each poly group its pad options, each a tuple of (net, kind, column): a full group
    bars first, then its columns ("bar", "col"); a one-row column its own "col"; a split column
    the nfet's "col" with the pfet's pad beside it to the right ("side_r"), then to the left."""
    out = []
    for members in groups:
        c = columns[members[0]]
        if c.kind == "split":
            i = members[0]
            opts = [((c.n.g, "col", i), (c.p.g, side, i)) for side in ("side_r", "side_l")]
        else:
            opts = [((c.gate, "bar", i),) for i in members[:-1]] + [((c.gate, "col", i),) for i in members]
        out.append(opts)
    return out


def _side_reach(d, length):
    """How far a split column's side pad reaches past the column's edge (nm): the nfet's pad
    half, poly.2, the pfet's pad."""
    return d.pad_w // 2 + d.poly_s + d.pad_w - length // 2


def _reach(d, columns, pads, length):
    """Per column, how far its poly in the contact row reaches past its edges, left and right."""
    over = (d.pad_w - length) // 2   # a centred pad overhangs its column on each side
    left, right = [0] * len(columns), [0] * len(columns)
    for _, kind, i in pads:
        if kind == "col":
            left[i], right[i] = max(left[i], over), max(right[i], over)
        elif kind == "side_r":
            right[i] = max(right[i], _side_reach(d, length))
        elif kind == "side_l":
            left[i] = max(left[i], _side_reach(d, length))
    return left, right


def _gaps(d, columns, nodes, pads, length):
    """Edge-to-edge gaps between consecutive poly columns (nm); length is the gate length. Each
    row where both columns hold a device asks for its node gap, or a break where they lie in
    different strips; a hole asks for nothing here (see _row_breaks); the poly in the contact
    row keeps poly.2."""
    left, right = _reach(d, columns, pads, length)
    between = _between(nodes)
    gaps = []
    for i in range(len(columns) - 1):
        gap = right[i] + d.poly_s + left[i + 1]
        for row in ("n", "p"):
            a, b = getattr(columns[i], row), getattr(columns[i + 1], row)
            if a is None or b is None:
                continue
            here = [nd for nd in between.get((i, i + 1), ()) if nd.row == row]
            if not here:
                gap = max(gap, 2 * d.end + d.break_gap)
                continue
            gap = max(gap, d.contacted_gap if here[0].contacted else d.series_gap)
            if nm(a.w) != nm(b.w):
                gap = max(gap, d.step_gap)
        gaps.append(gap)
    return gaps


def _row_breaks(columns, strips):
    """(a, b): the columns of a row's two devices on either side of a break with one-row
    columns of the other row between them (b > a + 1)."""
    out = []
    for row in ("n", "p"):
        spans = strips[row]
        for (_, last), (first, _) in zip(spans, spans[1:]):
            if first > last + 1:
                out.append((last, first))
    return out


def _spread(columns, nodes):
    """The gaps that extra sites widen: every gap but those where each row is a series node."""
    between = _between(nodes)
    out = []
    for i in range(len(columns) - 1):
        here = between.get((i, i + 1), [])
        series = len(here) == 2 and not any(nd.contacted for nd in here)
        if not series:
            out.append(i)
    return out


def _band(d, row, w):
    w = nm(w)
    return (d.y_n0, d.y_n0 + w) if row == "n" else (d.y_p1 - w, d.y_p1)


def _licons(d, band, x0, toward=None, keep=None):
    """licon1 squares stacked in a y band (licon.5c enclosure in y, as the x side has only
    licon.11 or licon.5a), left edge at x0. toward "low"/"high" packs them against that end
    (a supply contact next to its rail), else they are centred. keep (y0, y1) bounds the cuts
    further: a signal contact keeps li.3 + li.5 from the li1 rail, so li.5 fits on either side."""
    lo, hi = band[0] + d.licon_y_encl, band[1] - d.licon_y_encl
    if keep:
        lo, hi = max(lo, keep[0]), min(hi, keep[1])
    pitch = d.licon + d.licon_s
    count = (hi - lo + d.licon_s) // pitch
    if count < 1:
        return []
    total = count * pitch - d.licon_s
    if toward == "low":
        y = lo
    elif toward == "high":
        y = hi - total
    else:
        y = lo + snap((hi - lo - total) // 2)
    return [(x0, y + k * pitch, x0 + d.licon, y + k * pitch + d.licon) for k in range(count)]


def _add(shapes, net, lay, rect):
    shapes.setdefault(net, {}).setdefault(lay, []).append(tuple(int(v) for v in rect))


def place(cell, chain, pads, rules, devices, ports, extra_sites=0):
    """Columns, diffusion, poly, contacts and pads of one chain and pad choice (no routing).
    Raises Unfit when the poly of a one-row or split column cannot keep its rules here."""
    d = Dims(rules)
    columns = [Column((n or p)[0].g, n and n[0], p and p[0]) for n, p in chain.columns()]
    strips = {row: list(chain.spans(row)) for row in ("n", "p")}
    row_devs = {row: [(i, getattr(c, row)) for i, c in enumerate(columns) if getattr(c, row)]
                for row in ("n", "p")}
    gate_nets = {dev.g for row in row_devs.values() for _, dev in row}
    nodes = _layout_nodes(chain, ports, gate_nets, devices)
    half = nm(row_devs["n"][0][1].l) // 2
    for row in row_devs.values():
        for _, dev in row:
            if nm(dev.l) != 2 * half:
                raise FallbackError(f"{cell}: gate lengths differ between devices; the fallback draws one L")
    gaps = _gaps(d, columns, nodes, pads, 2 * half)
    # template limits on each row's width (nsd.5a / psd.5a / difftap.8 inside the fixed strips)
    t = sky130a.TEMPLATE
    n_top = nm(t["nsdm_y"][1]) - nm(rules["nsd.5a"])
    p_bot = max(nm(t["psdm_y"][0]) + nm(rules["psd.5a"]), nm(t["nwell_y"][0]) + nm(rules["difftap.8"]))
    for c in columns:
        if c.n and _band(d, "n", c.n.w)[1] > n_top:
            raise FallbackError(f"{cell}: nfet {c.n.name} (W {c.n.w} um) does not fit under nsdm "
                                f"(nsd.5a); it needs folding, which the fallback does not draw")
        if c.p and _band(d, "p", c.p.w)[0] < p_bot:
            raise FallbackError(f"{cell}: pfet {c.p.name} (W {c.p.w} um) does not fit in psdm/nwell "
                                f"(psd.5a, difftap.8); it needs folding, which the fallback does not draw")
    n_high = max(_band(d, "n", dev.w)[1] for _, dev in row_devs["n"])
    p_low = min(_band(d, "p", dev.w)[0] for _, dev in row_devs["p"])
    if d.pc_y0 - n_high < nm(rules["licon.14"]) or \
            p_low - d.pc_y1 < nm(rules["licon.9"]) + nm(rules["psd.5a"]):
        raise FallbackError(f"{cell}: no room for the poly contact row (licon.14, licon.9)")

    # x of every column, relative, then the cell width and a centring shift; extra sites are
    # spread over the gaps that hold a contact or a break (series gaps stay at poly.2)
    if extra_sites:
        spread = _spread(columns, nodes)
        add = snap(extra_sites * nm(t["site_width"]) // (len(spread) + 2))
        gaps = [g + add if i in spread else g for i, g in enumerate(gaps)]
    # a row's break with one-row columns of the other row in it still keeps difftap.3
    breaks = _row_breaks(columns, strips)
    x = 0
    for i, c in enumerate(columns):
        for a, b in breaks:
            if b == i:
                x = max(x, columns[a].x + 2 * half + 2 * d.end + d.break_gap)
        c.x = x
        if i < len(gaps):
            x += 2 * half + gaps[i]
    reach_l, reach_r = _reach(d, columns, pads, 2 * half)
    left = min([columns[row[0][0]].x - half - d.end - d.edge_diff for row in row_devs.values()] +
               [c.x - half - reach_l[i] - d.edge_poly for i, c in enumerate(columns)])
    right = max([columns[row[-1][0]].x + half + d.end + d.edge_diff for row in row_devs.values()] +
                [c.x + half + reach_r[i] + d.edge_poly for i, c in enumerate(columns)])
    width = template.sites(right - left)
    shift = snap(-left + (width - (right - left)) // 2)
    for c in columns:
        c.x += shift

    shapes = {}
    _draw_diffusion(shapes, cell, d, rules, columns, nodes, half)
    _draw_poly(shapes, d, columns, pads, half)
    _join_groups(shapes, d, columns, nodes, half)
    _check_field_poly(shapes, d, columns, pads, half)
    return Placement(cell, chain, columns, strips, nodes, list(pads), width, shapes, d)


LANDING = (145, 115)   # half sizes (nm) of the met1 landing on a pin mcon, as the kit's L1M1_PR


def via1_pad(rules):
    """Half sizes (nm) of the met1 pad of a via1 (M1M2_PR): via.1a with via.5a in x, via.4a in y."""
    cut = nm(rules["via.1a"]) // 2
    return cut + nm(rules["via.5a"]), cut + nm(rules["via.4a"])


def _draw_diffusion(shapes, cell, d, rules, columns, nodes, half):
    """Diffusion of every node and gate, and the licon1 cuts of the contacted nodes: a supply
    contact sits against its rail, a signal contact keeps li.3 + li.5 from the rails."""
    for nd in nodes:
        row = nd.row
        lcol = columns[nd.left] if nd.left is not None else None
        rcol = columns[nd.right] if nd.right is not None else None
        lband = _band(d, row, getattr(lcol, row).w) if lcol else None
        rband = _band(d, row, getattr(rcol, row).w) if rcol else None
        if lcol is None:
            x1 = rcol.x - half
            x0 = x1 - d.end
            _add(shapes, "_diff_" + row, "diff", (x0, rband[0], x1, rband[1]))
            band = rband
            cx = x1 - nm(rules["licon.11"]) - d.licon
        elif rcol is None:
            x0 = lcol.x + half
            x1 = x0 + d.end
            _add(shapes, "_diff_" + row, "diff", (x0, lband[0], x1, lband[1]))
            band = lband
            cx = x0 + nm(rules["licon.11"])
        else:
            x0, x1 = lcol.x + half, rcol.x - half
            band = (max(lband[0], rband[0]), min(lband[1], rband[1]))
            _add(shapes, "_diff_" + row, "diff", (x0, band[0], x1, band[1]))
            for b, near in ((lband, "l"), (rband, "r")):
                if b != band:   # the wider device's part starts poly.4 from the narrower gate
                    if near == "l":
                        _add(shapes, "_diff_" + row, "diff", (x0, b[0], x1 - nm(rules["poly.4"]), b[1]))
                    else:
                        _add(shapes, "_diff_" + row, "diff", (x0 + nm(rules["poly.4"]), b[0], x1, b[1]))
            cx = x0 + snap((x1 - x0 - d.licon) // 2)
        if nd.contacted:
            if nd.net == SUPPLY[row]:
                cuts = _licons(d, band, cx, "low" if row == "n" else "high")
            else:
                cuts = _licons(d, band, cx, keep=d.signal_cut_y)
            if not cuts:
                raise FallbackError(f"{cell}: no licon fits the {row} diffusion of {nd.net}")
            for cut in cuts:
                _add(shapes, nd.net, "licon1", cut)
    for c in columns:
        for row in ("n", "p"):
            if getattr(c, row) is None:
                continue
            b = _band(d, row, getattr(c, row).w)
            _add(shapes, "_diff_" + row, "diff", (c.x - half, b[0], c.x + half, b[1]))


def _pad_rows(d):
    """y of the contact pads (bottom, top) and of a split column's cut pfet poly and stub."""
    pad_y = ((d.pc_y0 + d.pc_y1) - d.pad_h) // 2
    pad_top = pad_y + d.pad_h
    cut = pad_top + d.poly_s                 # poly.2 above the nfet's pad: the pfet's poly end
    return pad_y, pad_top, cut, cut + d.poly_w


def _side_pad(d, c, side, half):
    """A split column's pfet pad and the stub from its column: (pad, stub, licon x centre). The
    pad stands poly.2 beside the nfet's pad, in the contact row, and rises to the stub."""
    pad_y, _, cut, stub_top = _pad_rows(d)
    if side == "side_r":
        x0 = c.x + d.pad_w // 2 + d.poly_s
        pad = (x0, pad_y, x0 + d.pad_w, stub_top)
        stub = (c.x - half, cut, x0 + d.pad_w, stub_top)
    else:
        x1 = c.x - d.pad_w // 2 - d.poly_s
        pad = (x1 - d.pad_w, pad_y, x1, stub_top)
        stub = (x1 - d.pad_w, cut, c.x + half, stub_top)
    return pad, stub, (pad[0] + pad[2]) // 2


def _draw_poly(shapes, d, columns, pads, half):
    """The poly of every column (poly.8 past the outer rows; a one-row column and a split
    column's nfet from their row to the top of the contact pad, a split column's pfet from its
    cut) and the contact pads: one per poly group, on a column or on a bar between two columns,
    and a split column's pfet pad beside its column, all in the poly contact row."""
    pad_y, pad_top, cut, _ = _pad_rows(d)
    for c in columns:
        bottom, top = d.y_n0 - d.endcap, d.y_p1 + d.endcap
        if c.kind == "full":
            _add(shapes, c.gate, "poly", (c.x - half, bottom, c.x + half, top))
        if c.kind in ("n", "split"):
            _add(shapes, c.n.g, "poly", (c.x - half, bottom, c.x + half, pad_top))
        if c.kind == "p":
            _add(shapes, c.p.g, "poly", (c.x - half, pad_y, c.x + half, top))
        if c.kind == "split":
            _add(shapes, c.p.g, "poly", (c.x - half, cut, c.x + half, top))
    lc = d.licon // 2
    for net, kind, i in pads:
        if kind == "bar":
            a, b = columns[i], columns[i + 1]
            _add(shapes, net, "poly", (a.x - half, pad_y, b.x + half, pad_y + d.pad_h))
            cx = snap((a.x + b.x) // 2)
        elif kind == "col":
            cx = columns[i].x
            _add(shapes, net, "poly", (cx - d.pad_w // 2, pad_y, cx + d.pad_w // 2, pad_y + d.pad_h))
        else:
            pad, stub, cx = _side_pad(d, columns[i], kind, half)
            _add(shapes, net, "poly", pad)
            _add(shapes, net, "poly", stub)
        _add(shapes, net, "licon1", (cx - lc, d.pc_y0, cx + lc, d.pc_y1))


def _join_groups(shapes, d, columns, nodes, half):
    """A poly bar in the contact row between every two neighbours of a poly group, so the one
    pad of the group reaches all its columns, whichever column or bar carries it."""
    pad_y = _pad_rows(d)[0]
    for members in _poly_groups(columns, nodes):
        for i, k in zip(members, members[1:]):
            a, b = columns[i], columns[k]
            _add(shapes, a.gate, "poly", (a.x - half, pad_y, b.x + half, pad_y + d.pad_h))


def _check_field_poly(shapes, d, columns, pads, half):
    """The poly that a one-row or split column draws outside its own row (from poly.4 past its
    diffusion to its far end, the side pad and the stub of a split column) keeps poly.4 from
    every diffusion, and a split column's pfet poly reaches poly.8 past its diffusion; else the
    placement is Unfit (the rule table no longer leaves room for it)."""
    pad_y, pad_top, cut, _ = _pad_rows(d)
    diff = [b for row in ("n", "p") for b in shapes.get("_diff_" + row, {}).get("diff", ())]
    field = []
    for c in columns:
        if c.kind in ("n", "split"):
            field.append((c, (c.x - half, _band(d, "n", c.n.w)[1] + d.poly_diff, c.x + half, pad_top)))
        if c.kind in ("p", "split"):
            bottom = _band(d, "p", c.p.w)[0]
            start = pad_y if c.kind == "p" else cut
            if c.kind == "split" and bottom - cut < d.endcap:
                raise Unfit(f"split column {c.label}: the pfet's poly ends less than poly.8 below "
                            f"its diffusion")
            field.append((c, (c.x - half, start, c.x + half, bottom - d.poly_diff)))
    for _, kind, i in pads:
        if kind in ("side_r", "side_l"):
            field.extend((columns[i], shape) for shape in _side_pad(d, columns[i], kind, half)[:2])
    for c, shape in field:
        if shape[1] < shape[3] and any(_near(shape, b, d.poly_diff) for b in diff):
            raise Unfit(f"column {c.label}: its poly outside its row comes within poly.4 of diffusion")


def _pin_points(shapes_li, other_met1, width, rules):
    """Pin-grid points whose mcon lies in the li1 of a net and where a via1 pad, which covers the
    mcon's landing, keeps met1.2 to every other met1 shape."""
    r = Rules(rules)
    hc = r.ct // 2
    px, py = via1_pad(rules)
    reg = db.Region([db.Box(*b) for b in shapes_li])
    reg.merge()
    out = []
    for (x, y) in template.pin_grid(width):
        sq = db.Region(db.Box(x - hc, y - hc, x + hc, y + hc))
        if not (sq - reg).is_empty():
            continue
        land = db.Box(x - px, y - py, x + px, y + py)
        s = r.m1_s
        if any(land.left - s < b[2] and b[0] < land.right + s and land.bottom - s < b[3] and b[1] < land.top + s
               for b in other_met1):
            continue
        out.append((x, y))
    return out


def _stacks(p):
    """The cuts of each net grouped by contact: licons of one net in one column form a stack."""
    out = []
    for net, by in sorted(p.shapes.items()):
        if net.startswith("_"):
            continue
        cols = {}
        for rect in by.get("licon1", ()):
            cols.setdefault((rect[0], rect[1] < p.dims.height // 2), []).append(rect)
        for key in sorted(cols):
            out.append((net, sorted(cols[key], key=lambda r: r[1])))
    return out


def _contact_li(p, rules):
    """li1 over every stack with li.5 enclosure: across (0.08 um in x) for a supply contact
    where that keeps li.3 to the other nets' cuts, else along (0.08 um in y) the stack."""
    e, s = nm(rules["li.5"]), nm(rules["li.3"])
    stacks = _stacks(p)
    pads = []
    for net, cuts in stacks:
        box = (cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3])
        along = (box[0], box[1] - e, box[2], box[3] + e)
        across = (box[0] - e, box[1], box[2] + e, box[3])
        choice = along
        if net in SUPPLY.values():
            clear = all(across[2] + s <= o[0] or o[2] + s <= across[0] or
                        across[3] + s <= o[1] or o[3] + s <= across[1]
                        for n2, others in stacks if n2 != net for o in others)
            clear = clear and all(across[2] + s <= o[0] or o[2] + s <= across[0] or
                                  across[3] + s <= o[1] or o[3] + s <= across[1]
                                  for n2, o in pads if n2 != net)
            if clear:
                choice = across
        pads.append((net, choice))
    return pads


def _router(p, rules):
    """A router holding the placement's contact pads and the rails as fixed shapes."""
    d = p.dims
    fixed = {}
    for net, pad in _contact_li(p, rules):
        _add(fixed, net, "li1", pad)
    for net, by in template.rail_shapes(p.width).items():
        for lay, rects in by.items():
            for rect in rects:
                _add(fixed, net, lay, rect)
    # wire centres offered besides those the pads give: the pin grid and every poly column
    xs = [gx for gx, _ in template.pin_grid(p.width)] + [c.x for c in p.columns]
    ys = [gy for _, gy in template.pin_grid(p.width)]
    return Router(p.width, d.height, fixed, xs, ys, Rules(rules))


def _terminals(router, net):
    """The terminals of a net: the rail first for a supply, then each contact pad."""
    pads = router.fixed.get(net, {}).get("li1", ())
    rails = [[rect] for rect in pads if rect[2] - rect[0] >= router.width]
    return rails + [[rect] for rect in pads if rect[2] - rect[0] < router.width]


def _crossings(router, net, rules):
    """Pin-grid points where net could take a met1 crossing: the li1 square keeps li.3 from the
    other nets' pads and a via1 pad there keeps met1.2 from the rails; nearest to its pads first."""
    r = Rules(rules)
    hc, (lx, ly) = r.ct // 2, via1_pad(rules)
    pads = [b for b in router.fixed.get(net, {}).get("li1", ())]
    others = [b for n2, by in router.fixed.items() if n2 != net for b in by.get("li1", ())]
    rails = [b for n2, by in router.fixed.items() if n2 in SUPPLY.values() for b in by.get("met1", ())]
    out = []
    for (x, y) in template.pin_grid(router.width):
        sq = (x - hc, y - hc, x + hc, y + hc)
        land = (x - lx, y - ly, x + lx, y + ly)
        if any(_near(sq, b, r.li_s) for b in others) or any(_near(land, b, r.m1_s) for b in rails):
            continue
        if x - hc < r.li_s // 2 or x + hc > router.width - r.li_s // 2:
            continue
        far = min(abs(x - (b[0] + b[2]) // 2) + abs(y - (b[1] + b[3]) // 2) for b in pads)
        out.append((far, x, y))
    return [(x, y) for _, x, y in sorted(out)]


def _near(a, b, s):
    """Whether rects a and b are closer than s (in x and in y)."""
    return a[0] < b[2] + s and b[0] < a[2] + s and a[1] < b[3] + s and b[1] < a[3] + s


# times a placement is routed again with another pair of crossings for the pin whose crossings
# lie nearest a terminal that no path reaches
RESERVE_RETRIES = 3


def _route(p, rules, signal_pins, order):
    """Route every net of a placement with two met1 crossings reserved per signal pin (each an
    li1 square the pin must reach and a met1 landing no net may come near); sets p.routed and
    returns the met1 area of the signal nets (nm^2), or raises RouteError.

    Where a terminal has no path, the crossings nearest it can be what walls it in (a pin's
    landings beside its own pad at the cell's side, say). The pin that holds them takes its next
    pair and the placement is routed again, at most RESERVE_RETRIES times. Where that pin has no
    further pair, the walled terminal is the error."""
    skip, walled = {}, None
    for attempt in range(RESERVE_RETRIES + 1):
        try:
            return _route_once(p, rules, signal_pins, order, skip)
        except RouteError as e:
            if walled is not None and e.at is None and e.pin in skip:
                raise walled from None
            if e.at is None or attempt == RESERVE_RETRIES:
                raise
            walled = e
            pin = _nearest_pin(e.reserved, e.at)
            skip[pin] = skip.get(pin, 0) + 1


def _nearest_pin(reserved, at):
    """The pin whose reserved crossing lies nearest the point at (ties: the first pin)."""
    return min(reserved, key=lambda pin: min(abs(x - at[0]) + abs(y - at[1])
                                             for x, y in reserved[pin]))


def _route_once(p, rules, signal_pins, order, skip):
    """One routing of the placement; skip: per pin, how many of its best pairs of crossings
    to pass over."""
    router = _router(p, rules)
    hc, (lx, ly) = Rules(rules).ct // 2, LANDING
    r = Rules(rules)
    # landings of different pins stay a met1 wire and two spacings apart, so met1 can pass
    lane = r.m1_w + 2 * r.m1_s
    taken, reserved = [], {}
    for k, net in enumerate(signal_pins):
        cands = [c for c in _crossings(router, net, rules)
                 if all(not _near((c[0] - lx, c[1] - ly, c[0] + lx, c[1] + ly),
                                  (t[0] - lx, t[1] - ly, t[0] + lx, t[1] + ly), lane)
                        for t in taken)]
        pairs = _pairs(cands)
        if len(pairs) <= skip.get(net, 0):
            raise RouteError(f"pin {net}: fewer than two free met1 crossings", pin=net)
        pick = pairs[skip.get(net, 0)]
        reserved[net] = pick
        # room for a via1 on each, so the router can leave it upwards
        vx, vy = via1_pad(rules)
        for (x, y) in pick:
            _add(router.fixed, net, "li1", (x - hc, y - hc, x + hc, y + hc))
            _add(router.fixed, "_landing", "met1", (x - vx, y - vy, x + vx, y + vy))
            taken.append((x, y))
    router._hard_cache = {}
    terms = {net: _terminals(router, net) for net in order}
    try:
        router.route_all(terms, order)
    except RouteError as e:
        e.reserved = reserved
        raise
    router.prefer_li1(terms, order)
    shapes = {n: by for n, by in router.shapes().items() if not n.startswith("_")}
    _check_mcon_spacing(shapes, r)
    met1 = [b for by in shapes.values() for b in by.get("met1", ())]
    for net in signal_pins:
        if len(_pin_points(shapes[net]["li1"], met1, p.width, rules)) < 2:
            raise RouteError(f"pin {net}: fewer than two met1 crossings after routing")
    p.routed = shapes
    return sum((b[2] - b[0]) * (b[3] - b[1]) for n2, by in shapes.items()
               if n2 not in SUPPLY.values() for b in by.get("met1", ()))


def _check_mcon_spacing(shapes, r):
    """ct.2 between every two mcons, those of one net included: the router keeps it only
    between nets, so two jumps of one net can land their cuts side by side."""
    cuts = sorted({b for by in shapes.values() for b in by.get("mcon", ())})
    for k, a in enumerate(cuts):
        for b in cuts[k + 1:]:
            if b[0] >= a[2] + r.ct_s:
                break
            gap_x = max(b[0] - a[2], a[0] - b[2], 0)
            gap_y = max(b[1] - a[3], a[1] - b[3], 0)
            if gap_x * gap_x + gap_y * gap_y < r.ct_s * r.ct_s:
                raise RouteError(f"mcons at ({a[0]}, {a[1]}) and ({b[0]}, {b[1]}) nm closer than ct.2")


def _pairs(cands):
    """Pairs of crossings from a ranked list, each one above the other on one met1 track x (so
    that their landings fence off as little met1 as they can), least rank sum first."""
    rank = {c: k for k, c in enumerate(cands)}
    pairs = sorted((rank[a] + rank[b], a, b) for a in cands for b in cands
                   if a[0] == b[0] and 0 < b[1] - a[1] <= nm(0.34))
    return [(a, b) for _, a, b in pairs]


MAX_EXTRA_SITES = 3     # sites spread into the contact gaps when a placement does not route


def _extra_sites(cell):
    """The most sites spread into the contact gaps: the catalog's layout_extra_sites for the
    cell, else MAX_EXTRA_SITES."""
    try:
        ct, drive = lookup(cell)
    except CatalogError:
        return MAX_EXTRA_SITES
    most = ct.layout_extra_sites.get(drive, MAX_EXTRA_SITES)
    if not isinstance(most, int) or isinstance(most, bool) or most < 0:
        raise FallbackError(f"{cell}: the catalog's layout_extra_sites {most!r} is not a count of "
                            f"sites")
    return most


def _ranked(cell, rules, devs, ports, chain_list):
    """Every placement of the chains (poly contact choice, extra sites), narrowest first; ties
    keep the enumeration order. Placements that are Unfit are left out."""
    most = _extra_sites(cell)
    out = []
    for ci, chain in enumerate(chain_list):
        try:
            probe = place(cell, chain, [], rules, devs, ports)
        except Unfit:
            continue
        groups = _poly_groups(probe.columns, probe.nodes)
        for pi, choice in enumerate(itertools.product(*_pad_choices(groups, probe.columns))):
            pads = [pad for option in choice for pad in option]
            for extra in range(most + 1):
                try:
                    p = place(cell, chain, pads, rules, devs, ports, extra_sites=extra)
                except Unfit:
                    continue
                out.append(((p.width, extra, ci, pi), p))
    out.sort(key=lambda t: t[0])
    return [p for _, p in out]


def candidates(cell, rules, devs, ports, first=None, groups=None):
    """Every placement to try, in order (a generator): first those whose rows share one gate
    sequence (full columns only), then those with split and one-row columns (R3-1); each group
    narrowest first. With `first` = (gate columns, sites), the catalog's layout_order, the
    placements with those columns and that width come before all others, in the same order; a
    third entry, a rank among those, puts that one first."""
    if first is not None:
        every = list(_search_order(cell, rules, devs, ports, groups))
        hit = [p for p in every if _is(p, first)]
        if not hit and groups:
            # a recorded order beyond the first few of each group: its chains only
            wide = [c for c in _grouped_chains(cell, devs, groups, every_order=True)
                    if _chain_label(c) == first[0]]
            hit = [p for p in _ranked(cell, rules, devs, ports, wide) if _is(p, first)]
        hit = list(_distinct(hit))
        if not hit:
            raise FallbackError(f"{cell}: the catalog's layout_order {first!r} is no placement of "
                                f"the cell (columns and sites as the search writes them)")
        if len(first) > 2:
            if first[2] >= len(hit):
                raise FallbackError(f"{cell}: the catalog's layout_order {first!r} ranks a "
                                    f"placement past the {len(hit)} of those columns and sites")
            hit = [hit[first[2]]] + hit[:first[2]] + hit[first[2] + 1:]
        yield from _distinct(hit + [p for p in every if not _is(p, first)])
        return
    yield from _distinct(_search_order(cell, rules, devs, ports, groups))


def _distinct(placements):
    """Placements whose drawing differs from every one before. Placements that differ only in
    which finger or which of two like pads is which draw the same shapes, and the router,
    which sees shapes alone, routes them alike; av_c2_2's recorded order was the 80th
    placement of its label, most of them such repeats."""
    seen = set()
    for p in placements:
        key = (p.width, tuple(sorted((net, layer, tuple(sorted(rects)))
                                     for net, by in p.shapes.items()
                                     for layer, rects in by.items())))
        if key not in seen:
            seen.add(key)
            yield p


def columns_of(p):
    """The gate columns of a placement as the log and layout_order write them."""
    return " ".join(c.label for c in p.columns)


def _is(p, first):
    cols, sites = first[:2]
    return columns_of(p) == cols and p.width == sites * nm(sky130a.TEMPLATE["site_width"])


def _chain_label(chain):
    """The gate columns of a chain as columns_of writes those of its placements."""
    out = []
    for n, p in chain.columns():
        if n is not None and p is not None and n[0].g == p[0].g:
            out.append(n[0].g)
        else:
            out.append(f"{n[0].g if n else '-'}/{p[0].g if p else '-'}")
    return " ".join(out)


def _search_order(cell, rules, devs, ports, groups=None):
    if groups:
        yield from _ranked(cell, rules, devs, ports, _grouped_chains(cell, devs, groups))
        return
    try:
        common = chains(devs)
    except ChainError as e:
        common, why = [], e
    yield from _ranked(cell, rules, devs, ports, common)
    try:
        other = alignments(devs)
    except ChainError as e:
        if not common:
            raise FallbackError(f"{cell}: {why}" + ("" if str(e) == str(why) else f"; {e}")) from None
        return
    yield from _ranked(cell, rules, devs, ports, other)


def _grouped_chains(cell, devs, groups, every_order=False):
    """Chains of a cell drawn as groups of stages side by side (the catalog's layout_groups). The
    search takes the first few orders of each group; with every_order, as when the catalog
    records a placement, it takes them all, so that a recorded order beyond the first few is
    found."""
    stage = stages_of(cell)
    named = {out for group in groups for out in group}
    loose = sorted({stage[d.name] for d in devs} - named)
    if loose:
        raise FallbackError(f"{cell}: stages {', '.join(loose)} are in no layout group")
    parts = []
    for group in groups:
        members = [d for d in devs if stage[d.name] in group]
        if not members:
            raise FallbackError(f"{cell}: layout group {' '.join(group)} holds no device")
        parts.append(members)
    try:
        if every_order:
            return grouped(parts, per_group=None, most=None)
        return grouped(parts)
    except ChainError as e:
        raise FallbackError(f"{cell}: {e}") from None


# placements a search routes at most before it gives up (a count, so a run ends alike anywhere)
SEARCH_LIMIT = 200


def crossings(p):
    """Per gap between neighbouring columns, the signal nets with contacts (diffusion or poly)
    on both sides of it: the wires that must pass that gap."""
    spans = []
    for net, by in p.shapes.items():
        if net.startswith("_") or net in SUPPLY.values():
            continue
        xs = [(r[0] + r[2]) // 2 for r in by.get("licon1", ())]
        if xs:
            spans.append((min(xs), max(xs)))
    gaps = [(a.x + b.x) // 2 for a, b in zip(p.columns, p.columns[1:])]
    return [sum(1 for lo, hi in spans if lo < x < hi) for x in gaps]


def cost(p):
    """How crowded a placement is, before any routing: the crossings summed over every gap,
    less the width in sites, because each site gives the wires about one more place to pass.

    The search routes the least crowded placements first. Ties keep the enumeration order,
    which already puts rows with one shared gate sequence and the fewest diffusion breaks
    first, narrowest first. We tried breaks and split or one-row columns as further keys, and
    in the searches of av_drmux2_1 and av_th23_1 they put the placements that routed later,
    not earlier (reports/layout-paths.md)."""
    return sum(crossings(p)) - p.width // nm(sky130a.TEMPLATE["site_width"])


def ranked(placements):
    """Placements least crowded first by cost(); equal costs keep the order given."""
    return [p for _, _, p in sorted((cost(p), k, p) for k, p in enumerate(placements))]


def search_order(cell, rules, devs, ports, groups=None):
    """Every distinct placement of the cell, least crowded first, without the catalog's recorded
    placement (the order `avlatch build --search` routes them in)."""
    return ranked(list(candidates(cell, rules, devs, ports, None, groups)))


def generate(cell, rules=None, log=None, search=False, limit=None):
    """The first placement of cell that routes; raises FallbackError naming the cell and the
    cause. log(str) hears each attempt. Without search the catalog's recorded placement is
    tried first and the rest follow narrowest first, as the committed views were drawn. With
    search the recorded placement is left out and the placements are routed least crowded first
    (cost()), at most limit of them (SEARCH_LIMIT unless given). The count of placements routed
    is p.tried on the placement returned."""
    rules = sky130a.RULES if rules is None else rules
    try:
        ct, drive = lookup(cell)
        devs = netlist_devices(cell)
    except CatalogError as e:
        raise FallbackError(f"{cell}: {e}") from None
    except (ValueError, TypeError) as e:
        raise FallbackError(f"{cell}: the catalog's networks are garbled: {e}") from None
    kinds = sorted({dv.kind for dv in devs} - {"n", "p"})
    if kinds:
        raise FallbackError(f"{cell}: device kind {', '.join(map(repr, kinds))} is neither n nor p")
    signal_pins = list(ct.inputs + ct.outputs)
    reasons = []
    groups = ct.layout_groups.get(drive)
    if search:
        placements = search_order(cell, rules, devs, ct.ports, groups)
        limit = SEARCH_LIMIT if limit is None else limit
    else:
        placements = candidates(cell, rules, devs, ct.ports, ct.layout_order.get(drive), groups)
    if limit is not None and limit < 1:
        raise FallbackError(f"{cell}: the limit must be at least one placement, not {limit}")
    for p in placements:
        if limit is not None and len(reasons) >= limit:
            raise FallbackError(f"{cell}: no placement routes within {limit} tried (last: "
                                f"{reasons[-1]})")
        nets = sorted({net for net in p.shapes if not net.startswith("_")})
        order = _order(nets, p)
        what = f"gates {columns_of(p)}, width {p.width / 1000:.2f} um"
        try:
            _route(p, rules, signal_pins, order)
        except RouteError as e:
            reasons.append(f"{what}: {e}")
            if log:
                log(f"{cell}: {what}: {e}")
            continue
        if log:
            log(f"{cell}: {what}: routed")
        p.signal_pins = signal_pins
        p.probe_nodes = tuple(node for node, _inverts in ct.hold_nodes)
        p.tried = len(reasons) + 1
        return p
    last = reasons[-1] if reasons else "no placement"
    raise FallbackError(f"{cell}: no placement routes ({len(reasons)} tried; last: {last})")


def _order(nets, p):
    """The net order: supplies first; then nets with contacts in both rows (they wall the space
    between the rows), then the others, by name."""
    def rows(net):
        return {nd.row for nd in p.nodes if nd.net == net and nd.contacted}
    sig = sorted((n for n in nets if n not in SUPPLY.values()), key=lambda n: (-len(rows(n)), n))
    return [n for n in ("VGND", "VPWR") if n in nets] + sig


def _close(rects, r):
    """Merged rects of one net and layer with notches narrower than the spacing filled."""
    reg = db.Region([db.Box(*b) for b in rects])
    reg.merge()
    return reg.sized(r).sized(-r)


def draw(p, rules=None):
    """A klayout Layout holding the finished cell (placement, routes, template)."""
    rules = sky130a.RULES if rules is None else rules
    ly = db.Layout()
    ly.dbu = template.DBU_UM
    top = ly.create_cell(p.cell)
    r = Rules(rules)
    regions = {}
    for net, by in p.shapes.items():
        for lay, rects in by.items():
            if lay not in ("li1", "met1", "mcon"):
                regions.setdefault(lay, db.Region()).insert(db.Region([db.Box(*b) for b in rects]))
    for net, by in p.routed.items():
        for lay, rects in by.items():
            grow = {"li1": r.li_s // 2, "met1": r.m1_s // 2}.get(lay, 0)
            regions.setdefault(lay, db.Region()).insert(_close(rects, grow))
    for lay in sorted(regions):
        reg = regions[lay]
        reg.merge()
        top.shapes(template.layer(ly, lay)).insert(reg)
    met1_all = [b for by in p.routed.values() for b in by.get("met1", ())]
    pins = []
    for net in p.signal_pins:
        for (x, y) in _pin_points(p.routed[net]["li1"], met1_all, p.width, rules):
            pins.append((net, x, y))
    # each hold node gets an li1 label at the middle of its first li1 rect, so the extracted
    # netlist keeps it as a named node for the hold bench's .ic; a hold node without li1 would
    # lose its name, so it stops the drawing
    probes = []
    for node in p.probe_nodes:
        li1 = p.routed.get(node, {}).get("li1")
        if not li1:
            raise FallbackError(f"{p.cell}: hold node {node} has no li1 to carry its label")
        b = sorted(li1)[0]
        probes.append((node, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2))
    template.apply(ly, top, p.width, npc_y=p.dims.npc, pins=pins, probes=probes)
    # the template's rails overlap the routed supply stubs: merge each routing layer once more
    for lay in ("li1", "met1", "mcon"):
        li = template.layer(ly, lay)
        reg = db.Region(top.shapes(li))
        reg.merge()
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return ly


def write(ly, path):
    """Write the GDS with zero timestamps to a temporary name, then rename."""
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "avlatch"
    tmp = f"{path}.tmp{os.getpid()}"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    try:
        ly.write(tmp, opts)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def build(cell, out, rules=None, log=None, search=False, limit=None):
    """Generate cell and write its GDS to out; returns the placement."""
    p = generate(cell, rules, log, search, limit)
    write(draw(p, rules), out)
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m avlatch.layout.fallback", description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("-v", "--verbose", action="store_true", help="print each placement tried")
    ap.add_argument("--search", action="store_true", help="leave out the recorded placement")
    ap.add_argument("--limit", type=int, help="placements to route at most")
    a = ap.parse_args(argv)
    try:
        p = build(a.cell, a.out, log=(lambda s: print(s, file=sys.stderr)) if a.verbose else None,
                  search=a.search, limit=a.limit)
    except FallbackError as e:
        print(f"fallback: {e}", file=sys.stderr)
        return 1
    print(f"fallback: {a.cell} -> {a.out}: {p.width // nm(sky130a.TEMPLATE['site_width'])} sites, "
          f"gates {' '.join(c.label for c in p.columns)}, {p.tried} placements tried")
    return 0


if __name__ == "__main__":
    sys.exit(main())
