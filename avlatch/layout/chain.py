"""Gate orders for the fallback layout: diffusion chains of the nfets and the pfets with one gate
sequence, so that every gate is one straight poly column through both rows.

A chain is a list of strips (runs of diffusion, separated by a break); a strip is a list of
(device, left node, right node) in order, each device turned so that its right node is the next
device's left node. Mirror gates have equal series-parallel structure, so orders with equal gate
sequences exist; this module enumerates them and pairs the nfet and pfet orders.
"""
from dataclasses import dataclass


class ChainError(Exception):
    """No order of the devices gives equal nfet and pfet gate sequences."""


@dataclass(frozen=True)
class Chain:
    n: tuple    # strips of (device, left, right) for the nfets
    p: tuple    # same for the pfets, gate for gate

    def gates(self):
        """The gate sequence: a tuple of strips, each a tuple of gate nets."""
        return tuple(tuple(d.g for d, _, _ in strip) for strip in self.n)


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
    kinds = {d.kind for d in devices}
    if not kinds <= {"n", "p"}:
        bad = sorted(d.name for d in devices if d.kind not in ("n", "p"))
        raise ChainError(f"devices {', '.join(bad)} are neither nfet nor pfet")
    nfets = [d for d in devices if d.kind == "n"]
    pfets = [d for d in devices if d.kind == "p"]
    if not nfets or not pfets:
        raise ChainError("the fallback needs both nfets and pfets")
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
