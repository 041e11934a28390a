"""A cell's function as a state machine: boolean expressions over its pins, the output's next value
(set, reset or hold), the reachable states, and input sequences that lead to each of them.

Expressions use Liberty's operators: ! (not), & (and), | (or), ^ (xor), parentheses, 0 and 1.
The characteriser and the hold bench read the state graph from here, never from a layout.
"""
import itertools
import re
from collections import deque

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(Exception):
    """An expression that does not parse, or names a pin the cell does not have."""


def _tokens(text):
    out = []
    for name, const, op in TOKEN.findall(text):
        if name:
            out.append(("name", name))
        elif const:
            out.append(("const", int(const)))
        elif op.strip():
            if op not in "!&|^()":
                raise FunctionError(f"{text!r}: unknown operator {op!r}")
            out.append(("op", op))
    return out


class Expr:
    """A parsed boolean expression; call it with a dict of pin values (0 or 1)."""

    def __init__(self, text, pins):
        self.text = text
        self.pins = tuple(pins)
        self._toks = _tokens(text)
        self._pos = 0
        if not self._toks:
            raise FunctionError(f"empty expression for {pins}")
        self._tree = self._or()
        if self._pos != len(self._toks):
            raise FunctionError(f"{text!r}: unexpected {self._toks[self._pos][1]!r}")

    # precedence, lowest first: | then ^ then & then !
    def _or(self):
        node = self._xor()
        while self._peek("|"):
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek("^"):
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek("&"):
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._peek("!"):
            return ("!", self._not())
        if self._peek("("):
            node = self._or()
            if not self._peek(")"):
                raise FunctionError(f"{self.text!r}: missing ')'")
            return node
        if self._pos >= len(self._toks):
            raise FunctionError(f"{self.text!r}: ends where an operand is expected")
        kind, value = self._toks[self._pos]
        self._pos += 1
        if kind == "const":
            return ("const", value)
        if kind == "name":
            if value not in self.pins:
                raise FunctionError(f"{self.text!r}: {value} is not a pin of {self.pins}")
            return ("name", value)
        raise FunctionError(f"{self.text!r}: unexpected {value!r}")

    def _peek(self, op):
        if self._pos < len(self._toks) and self._toks[self._pos] == ("op", op):
            self._pos += 1
            return True
        return False

    def __call__(self, values):
        return _eval(self._tree, values)


def _eval(node, values):
    kind = node[0]
    if kind == "const":
        return node[1]
    if kind == "name":
        return int(values[node[1]])
    if kind == "!":
        return 1 - _eval(node[1], values)
    a, b = _eval(node[1], values), _eval(node[2], values)
    return {"&": a & b, "|": a | b, "^": a ^ b}[kind]


class StateFunction:
    """One output that goes to 1 when `set_when`, to 0 when `reset_when`, else holds.

    A state is (inputs, q): a dict of input values and the output's value. `legal` restricts the
    input vectors the cell may see; every other vector is never applied.
    """

    def __init__(self, inputs, set_when, reset_when, legal="1"):
        self.inputs = tuple(inputs)
        self.set_when = Expr(set_when, self.inputs)
        self.reset_when = Expr(reset_when, self.inputs)
        self.legal = Expr(legal, self.inputs)
        for vec in self.vectors():
            if self.set_when(vec) and self.reset_when(vec):
                raise FunctionError(f"set and reset both hold at {vec}")

    def vectors(self):
        """Every legal input vector, as dicts, in binary order of the inputs."""
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vec = dict(zip(self.inputs, bits))
            if self.legal(vec):
                out.append(vec)
        return out

    def next_q(self, vec, q):
        if self.set_when(vec):
            return 1
        if self.reset_when(vec):
            return 0
        return q

    def holds(self, vec):
        """True where the vector neither sets nor resets the output."""
        return not self.set_when(vec) and not self.reset_when(vec)

    def _key(self, vec):
        return tuple(vec[p] for p in self.inputs)

    def reachable(self):
        """{(input tuple, q): path}, where path is the list of input vectors (dicts) that leads
        there from a vector that forces q; each step changes one input and stays legal."""
        start = [(v, self.next_q(v, 0)) for v in self.vectors() if not self.holds(v)]
        if not start:
            raise FunctionError("no legal input vector sets or resets the output")
        seen = {}
        todo = deque()
        for vec, q in start:
            key = (self._key(vec), q)
            if key not in seen:
                seen[key] = [vec]
                todo.append((vec, q))
        while todo:
            vec, q = todo.popleft()
            for pin in self.inputs:
                nxt = dict(vec, **{pin: 1 - vec[pin]})
                if not self.legal(nxt):
                    continue
                key = (self._key(nxt), self.next_q(nxt, q))
                if key not in seen:
                    seen[key] = seen[(self._key(vec), q)] + [nxt]
                    todo.append((nxt, key[1]))
        return seen

    def states(self):
        """Reachable states as (inputs dict, q), in a fixed order."""
        return [(dict(zip(self.inputs, k)), q) for k, q in sorted(self.reachable())]

    def path_to(self, vec, q):
        """Input vectors from a forcing vector to the state (vec, q); raises if unreachable."""
        key = (self._key(vec), q)
        paths = self.reachable()
        if key not in paths:
            raise FunctionError(f"state {vec} with output {q} is not reachable")
        return paths[key]

    def arcs(self, pin, out_edge):
        """(input edge, inputs before it, q) for every state from which `pin` toggling moves the
        output in `out_edge` ('rise' or 'fall'); each is a side state that the arc may start from."""
        q_before = 0 if out_edge == "rise" else 1
        out = []
        for vec, q in self.states():
            if q != q_before:
                continue
            after = dict(vec, **{pin: 1 - vec[pin]})
            if self.legal(after) and self.next_q(after, q) != q:
                out.append(("rise" if vec[pin] == 0 else "fall", vec, q))
        return out

    def quiet(self, pin, in_edge):
        """States from which `pin` moving in `in_edge` leaves the output where it is."""
        before = 0 if in_edge == "rise" else 1
        out = []
        for vec, q in self.states():
            after = dict(vec, **{pin: 1 - before})
            if vec[pin] == before and self.legal(after) and self.next_q(after, q) == q:
                out.append((vec, q))
        return out

    def sense(self, pin):
        """Liberty's timing_sense of the arc pin -> output."""
        moves = {(in_edge, out_edge) for out_edge in ("rise", "fall")
                 for in_edge, _, _ in self.arcs(pin, out_edge)}
        if not moves:
            raise FunctionError(f"{pin} never moves the output")
        if moves <= {("rise", "rise"), ("fall", "fall")}:
            return "positive_unate"
        if moves <= {("rise", "fall"), ("fall", "rise")}:
            return "negative_unate"
        return "non_unate"


def combinational(inputs, expression, legal="1"):
    """A StateFunction that never holds: 1 where `expression` is, else 0."""
    return StateFunction(inputs, expression, f"!({expression})", legal)


def three_state(inputs, driven, off, legal="1"):
    """A StateFunction of a three-state output: `driven` while `off` is false, else it floats,
    which the state machine takes as holding its last value."""
    return StateFunction(inputs, f"!({off}) & ({driven})", f"!({off}) & !({driven})", legal)


def of_output(ct, output):
    """The StateFunction of one output of a catalog CellType."""
    if output not in ct.outputs:
        raise FunctionError(f"{ct.name} has no output {output}")
    if output in ct.logic:
        return combinational(ct.inputs, ct.logic[output], ct.legal or "1")
    if output in ct.three_state:
        return three_state(ct.inputs, *ct.three_state[output], ct.legal or "1")
    if ct.logic or len(ct.outputs) != 1:
        raise FunctionError(f"{ct.name}: output {output} has no expression in the catalog's logic")
    return StateFunction(ct.inputs, ct.set_when, ct.reset_when, ct.legal or "1")


def of_outputs(ct):
    """{output: StateFunction} of every output, in the cell's order."""
    return {out: of_output(ct, out) for out in ct.outputs}


def of_cell(ct):
    """The StateFunction of a single-output CellType."""
    if len(ct.outputs) != 1:
        raise FunctionError(f"{ct.name} has outputs {', '.join(ct.outputs)}; take each by of_output")
    return of_output(ct, ct.outputs[0])
