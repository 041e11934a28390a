"""Gate orders for the fallback layout: diffusion chains of the nfets and the pfets, and the
columns that pair them.

A chain is a list of strips (runs of diffusion, separated by a break); a strip is a list of
(device, left node, right node) in order, each device turned so that its right node is the next
device's left node. A column holds at most one nfet and one pfet, one above the other.

`chains` pairs the two rows gate for gate: every column is one gate net, a straight poly column
through both rows (mirror gates have equal series-parallel structure, so such orders exist).
`alignments` pairs them where that fails (R3-1): a column may hold two gate nets (a split
column, its poly cut between the rows), or a device in one row only (the other row has a
diffusion break there, or no diffusion at all), and the rows may break in different places.
Both enumerate in a fixed order, so a run is deterministic.
"""
import itertools
from dataclasses import dataclass


class ChainError(Exception):
    """No pairing of an nfet order and a pfet order (the message says why)."""


@dataclass(frozen=True)
class Chain:
    n: tuple        # strips of (device, left, right) for the nfets
    p: tuple        # same for the pfets
    slots: tuple = ()   # per column (index into the nfets in strip order, or None for a hole;
                        # same for the pfets); () pairs the two rows gate for gate

    def gates(self):
        """The nfet gate sequence: a tuple of strips, each a tuple of gate nets."""
        return tuple(tuple(d.g for d, _, _ in strip) for strip in self.n)

    def _flat(self, row):
        return [e for s in getattr(self, row) for e in s]

    def _slots(self):
        if self.slots:
            return self.slots
        return tuple((k, k) for k in range(len(self._flat("n"))))

    def columns(self):
        """Per column (nfet entry or None, pfet entry or None); an entry is (device, left, right)."""
        n, p = self._flat("n"), self._flat("p")
        return tuple((None if i is None else n[i], None if j is None else p[j]) for i, j in self._slots())

    def spans(self, row):
        """(first column, last column) of each strip of a row ("n" or "p")."""
        side = 0 if row == "n" else 1
        col = {s[side]: c for c, s in enumerate(self._slots()) if s[side] is not None}
        out, k = [], 0
        for strip in getattr(self, row):
            out.append((col[k], col[k + len(strip) - 1]))
            k += len(strip)
        return tuple(out)

    def mirrored(self):
        """The same chain drawn right to left."""
        n, p = _reversed(self.n), _reversed(self.p)
        if not self.slots:
            return Chain(n, p)
        last = lambda row: len(self._flat(row)) - 1
        slots = tuple((None if i is None else last("n") - i, None if j is None else last("p") - j)
                      for i, j in reversed(self.slots))
        return Chain(n, p, slots)

    def signature(self):
        """What the drawing depends on: each column's devices and nodes, each row's breaks."""
        cols = tuple(tuple(None if e is None else (e[0].name, e[1], e[2]) for e in col)
                     for col in self.columns())
        return cols, self.spans("n"), self.spans("p")


def _rows(devices):
    kinds = {d.kind for d in devices}
    if not kinds <= {"n", "p"}:
        bad = sorted(d.name for d in devices if d.kind not in ("n", "p"))
        raise ChainError(f"devices {', '.join(bad)} are neither nfet nor pfet")
    nfets = [d for d in devices if d.kind == "n"]
    pfets = [d for d in devices if d.kind == "p"]
    if not nfets or not pfets:
        raise ChainError("the fallback needs both nfets and pfets")
    return nfets, pfets


def _trails(devices, limit):
    """Covers of the devices by oriented trails, fewest breaks first, in a deterministic order.

    A break is taken only where the current node has no unused device left. At most limit
    covers are returned (the enumeration stops there).
    """
    devices = sorted(devices, key=lambda d: d.name)
    touching = {}
    for d in devices:
        touching.setdefault(d.d, []).append(d)
        touching.setdefault(d.s, []).append(d)
    nodes = sorted(touching)
    found = []

    def extend(strips, used, node):
        if len(found) >= limit:
            return
        if len(used) == len(devices):
            found.append(tuple(tuple(s) for s in strips))
            return
        options = [d for d in touching.get(node, ()) if d.name not in used] if node else []
        if options:
            for d in options:
                other = d.s if node == d.d else d.d
                strips[-1].append((d, node, other))
                used.add(d.name)
                extend(strips, used, other)
                used.discard(d.name)
                strips[-1].pop()
            return
        # start a new strip at any node that still has an unused device
        for start in nodes:
            if any(d.name not in used for d in touching[start]):
                strips.append([])
                extend(strips, used, start)
                strips.pop()

    extend([], set(), None)
    if not found:
        return []
    least = min(len(f) for f in found)
    return [f for f in found if len(f) == least]


def _gate_key(strips):
    return tuple(tuple(d.g for d, _, _ in strip) for strip in strips)


def _reversed(strips):
    return tuple(tuple((d, r, l) for d, l, r in reversed(strip)) for strip in reversed(strips))


def chains(devices, limit=20000):
    """Every pairing of an nfet order and a pfet order with the same gate sequence, mirror images
    removed, in a deterministic order. Raises ChainError when there is none."""
    nfets, pfets = _rows(devices)
    if sorted(d.g for d in nfets) != sorted(d.g for d in pfets):
        raise ChainError("the nfet and pfet gate nets differ, so no common gate sequence exists")
    by_gates = {}
    for p in _trails(pfets, limit):
        by_gates.setdefault(_gate_key(p), []).append(p)
    out, seen = [], set()
    for n in _trails(nfets, limit):
        for p in by_gates.get(_gate_key(n), ()):
            key = (_signature(n), _signature(p))
            mirror = (_signature(_reversed(n)), _signature(_reversed(p)))
            if key in seen or mirror in seen:
                continue
            seen.add(key)
            out.append(Chain(n, p))
    if not out:
        raise ChainError("no nfet order and pfet order share a gate sequence")
    return out


def _signature(strips):
    return tuple(tuple((d.name, l, r) for d, l, r in s) for s in strips)


# -- columns for rows whose gates differ (split and one-row columns) ---------------------------

def _cut_once(cover):
    """The cover itself, then the cover with one strip cut in two at each inner node in turn:
    the extra break gives a one-row column of the other row a place to stand."""
    out = [cover]
    for s, strip in enumerate(cover):
        for k in range(1, len(strip)):
            out.append(cover[:s] + (strip[:k], strip[k:]) + cover[s + 1:])
    return out


def _strip_ids(cover):
    return [s for s, strip in enumerate(cover) for _ in strip]


def merges(n_ids, p_ids, n_gates, p_gates, spare=2, bound=None):
    """Column slots pairing two rows whose strips are numbered n_ids and p_ids (one id per
    device, in order) and whose gates are n_gates and p_gates, each with its width estimate:
    a list of (estimate, slots). Each column takes the next nfet, the next pfet, or both. A row
    may have a hole only between two of its strips or beyond its ends, never inside a strip.
    At most max(len) + spare columns. Pairs are tried first, then nfet-only, then pfet-only
    columns. bound, a one-item list, holds the least estimate found so far (lowered as found);
    slot lists more than SLACK above it are left out.

    The estimate is in column pitches: a column 1, a split column 1 more (its second poly pad),
    a break 1 more unless a one-row column of the other row already stands in it."""
    nn, np_ = len(n_ids), len(p_ids)
    most = max(nn, np_) + spare
    bound = [float("inf")] if bound is None else bound
    out = []

    def edge(ids, k):
        return k == 0 or k == len(ids) or ids[k - 1] != ids[k]

    def brk(ids, k, col, last):
        # the break before device k of a row, placed in column col (its row's last device in last)
        return max(0, 2 - (col - last)) if 0 < k and ids[k] != ids[k - 1] else 0

    def walk(i, j, acc, cost, last_n, last_p):
        left = max(nn - i, np_ - j)
        if cost + left > bound[0] + SLACK or len(acc) + left > most:
            return
        if i == nn and j == np_:
            out.append((cost, tuple(acc)))
            bound[0] = min(bound[0], cost)
            return
        col = len(acc)
        if i < nn and j < np_:
            acc.append((i, j))
            walk(i + 1, j + 1, acc, cost + 1 + (n_gates[i] != p_gates[j]) + brk(n_ids, i, col, last_n)
                 + brk(p_ids, j, col, last_p), col, col)
            acc.pop()
        if i < nn and edge(p_ids, j):
            acc.append((i, None))
            walk(i + 1, j, acc, cost + 1 + brk(n_ids, i, col, last_n), col, last_p)
            acc.pop()
        if j < np_ and edge(n_ids, i):
            acc.append((None, j))
            walk(i, j + 1, acc, cost + 1 + brk(p_ids, j, col, last_p), last_n, col)
            acc.pop()

    walk(0, 0, [], 0, -1, -1)
    return [(c, s) for c, s in out if c <= bound[0] + SLACK]


SLACK = 2       # pairings kept: width estimate at most this many pitches above the least found


def is_common(chain):
    """Whether chain is one that `chains` gives: no hole, equal gates, equal strips."""
    return all(n and p and n[0].g == p[0].g for n, p in chain.columns()) and \
        chain.spans("n") == chain.spans("p")


def _covers(devices, limit, most):
    """A row's covers for pairing: its first `most` fewest-break trails (one per gate sequence),
    each followed by its one-cut variants."""
    out, keys = [], set()
    for t in _trails(devices, limit):
        key = _gate_key(t)
        if key in keys:
            continue
        keys.add(key)
        out.extend(_cut_once(t))
        if len(keys) >= most:
            break
    return out


def alignments(devices, limit=20000, keep=60, spare=2, most=12):
    """Pairings of an nfet order and a pfet order whose gates need not match: the `keep` with
    the least width estimate (ties in enumeration order), mirror images and the pairings that
    `chains` gives left out. Each row's covers are its first `most` fewest-break trails, each
    also with one extra break. Raises ChainError when there is none."""
    nfets, pfets = _rows(devices)
    n_covers = _covers(nfets, limit, most)
    p_covers = _covers(pfets, limit, most)
    ranked, order, bound = [], 0, [float("inf")]
    for a, n in enumerate(n_covers):
        n_ids, n_gates = _strip_ids(n), [d.g for s in n for d, _, _ in s]
        for b, p in enumerate(p_covers):
            p_ids, p_gates = _strip_ids(p), [d.g for s in p for d, _, _ in s]
            for est, slots in merges(n_ids, p_ids, n_gates, p_gates, spare, bound):
                ranked.append((est, order, a, b, slots))
                order += 1
    ranked = sorted((t for t in ranked if t[0] <= bound[0] + SLACK), key=lambda t: t[:2])
    out, seen = [], set()
    for _, _, a, b, slots in ranked:
        ch = Chain(n_covers[a], p_covers[b], slots)
        if is_common(ch):
            continue
        key = ch.signature()
        if key in seen or ch.mirrored().signature() in seen:
            continue
        seen.add(key)
        out.append(ch)
        if len(out) >= keep:
            break
    if not out:
        raise ChainError("no pairing of the nfet and pfet orders fits in columns")
    return out


# -- cells drawn as groups side by side -----------------------------------------------------------

def joined(parts):
    """The chains of parts placed left to right as one chain. Where a row's last device of one
    part and first device of the next stand in neighbouring columns and meet at one node, their
    strips become one."""
    n_strips, p_strips, slots = [], [], []
    n_count = p_count = 0
    for part in parts:
        part_slots = part._slots()
        for row, strips, own in (("n", n_strips, part.n), ("p", p_strips, part.p)):
            side = 0 if row == "n" else 1
            last_here = slots[-1][side] if slots else None
            first_there = part_slots[0][side]
            meet = (strips and last_here is not None and first_there == 0
                    and last_here == (n_count if row == "n" else p_count) - 1
                    and strips[-1][-1][2] == own[0][0][1])
            if meet:
                strips[-1] = strips[-1] + own[0]
                strips.extend(own[1:])
            else:
                strips.extend(own)
        slots.extend((None if i is None else i + n_count, None if j is None else j + p_count)
                     for i, j in part_slots)
        n_count += sum(len(s) for s in part.n)
        p_count += sum(len(s) for s in part.p)
    return Chain(tuple(n_strips), tuple(p_strips), tuple(slots))


def group_orders(devices, per_group=3):
    """A group's chains to try: the first per_group of `chains` (all with None), else of
    `alignments`, each also mirrored."""
    try:
        found = chains(devices)[:per_group]
    except ChainError:
        found = alignments(devices, **({} if per_group is None else {"keep": per_group}))
    return [c for chain in found for c in (chain, chain.mirrored())]


def grouped(groups, per_group=3, most=48):
    """Chains of a cell drawn as groups side by side (each a list of its devices), in a fixed
    order: every choice of each group's orders, the first `most` of them (all with None)."""
    options = [group_orders(devices, per_group) for devices in groups]
    out = []
    for choice in itertools.product(*options):
        out.append(joined(choice))
        if most is not None and len(out) >= most:
            break
    return out
