"""The hold bench's state graph and the walk that covers it (architecture section 2, "Hysteresis,
precisely"; R3-2). The graph comes from the cell's function and legal inputs (avlatch.function),
never from a layout: a state is (input vector, output); an edge is any legal change of one or more
inputs at once from a reachable state, to the state the function then gives."""
from collections import deque

from ..function import StateFunction


class WalkError(Exception):
    """A graph whose edges a walk cannot reach from its start."""


def key(fn, vec):
    return tuple(vec[p] for p in fn.inputs)


def edges(fn: StateFunction):
    """Every edge ((inputs, q), (inputs', q')) as tuples of input bits, in a fixed order."""
    vectors = [key(fn, v) for v in fn.vectors()]
    out = []
    for vec, q in fn.states():
        here = key(fn, vec)
        for there in vectors:
            if there != here:
                nxt = dict(zip(fn.inputs, there))
                out.append(((here, q), (there, fn.next_q(nxt, q))))
    return out


def start_state(fn):
    """The first legal vector that forces the output, and the output it forces: the walk starts
    there, so the operating point at t = 0 is one state, not a guess between two."""
    for vec in fn.vectors():
        if not fn.holds(vec):
            return key(fn, vec), fn.next_q(vec, 0)
    raise WalkError("no legal vector forces the output")


def walk(fn, cover=None, allowed=None):
    """Input vectors (tuples) from the start state, covering every edge of `cover` (default: all
    edges) and moving only along `allowed` edges (default: all). Greedy: take the first uncovered
    edge out of the present state; if none, go by the shortest allowed path to the nearest state
    that has one."""
    every = edges(fn)
    cover = list(every if cover is None else cover)
    allowed = set(every if allowed is None else allowed)
    out_of = {}
    for e in every:
        if e in allowed:
            out_of.setdefault(e[0], []).append(e)
    todo = set(cover)
    state = start_state(fn)
    seq = [state[0]]
    while todo:
        mine = [e for e in out_of.get(state, []) if e in todo]
        if mine:
            e = mine[0]
            todo.discard(e)
            state = e[1]
            seq.append(state[0])
            continue
        path = nearest(state, out_of, todo)
        if path is None:
            raise WalkError(f"{len(todo)} edges cannot be reached from {state}")
        for e in path:
            todo.discard(e)
            state = e[1]
            seq.append(state[0])
    return seq


def nearest(state, out_of, todo):
    """Shortest list of edges from `state` to a state with an edge in `todo`."""
    seen = {state: []}
    queue = deque([state])
    while queue:
        s = queue.popleft()
        if any(e in todo for e in out_of.get(s, [])):
            return seen[s]
        for e in out_of.get(s, []):
            if e[1] not in seen:
                seen[e[1]] = seen[s] + [e]
                queue.append(e[1])
    return None


def walked(fn, vectors):
    """The edges that a sequence of simulated input vectors (tuples) walks, from the state that
    its first vector forces; a first vector that holds, or an illegal vector, raises."""
    first = dict(zip(fn.inputs, vectors[0]))
    if fn.holds(first):
        raise WalkError(f"the stimulus starts at {vectors[0]}, which does not force the output")
    q = fn.next_q(first, 0)
    out = []
    for a, b in zip(vectors, vectors[1:]):
        nxt = dict(zip(fn.inputs, b))
        if not fn.legal(nxt):
            raise WalkError(f"the stimulus applies {b}, which the legal set excludes")
        if a == b:
            continue
        q2 = fn.next_q(nxt, q)
        out.append(((a, q), (b, q2)))
        q = q2
    return out
