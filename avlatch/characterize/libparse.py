"""A small Liberty reader: groups, simple attributes (name : value;) and complex attributes
(name (args);). Enough for the kit's axes and thresholds and for reading our own libraries back;
anything it cannot parse raises LibertyError with the line."""
import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))',
                   re.S)


class LibertyError(Exception):
    """A Liberty text that does not parse, or lacks what the caller needs."""


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}       # simple attributes: name -> value (string, quotes removed)
        self.complex = {}     # complex attributes: name -> list of argument lists
        self.groups = []

    def find(self, kind, name=None):
        """Sub-groups of a kind (and first argument), in order."""
        return [g for g in self.groups if g.kind == kind and (name is None or
                                                               (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {what}")
        return found[0]

    def number(self, attr):
        try:
            return float(self.attrs[attr])
        except KeyError:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {attr}") from None
        except ValueError:
            raise LibertyError(f"{attr} is not a number: {self.attrs[attr]!r}") from None


def _tokens(text):
    pos, line, out = 0, 1, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        comment, string, punct, _cont, word = m.groups()
        if string is not None:
            out.append(("str", string[1:-1].replace("\\\n", ""), line))
        elif punct is not None:
            out.append(("punct", punct, line))
        elif word is not None:
            out.append(("word", word, line))
        line += text.count("\n", pos, m.end())
        pos = m.end()
    return out


def parse(text):
    """The top group (usually `library`) of a Liberty text."""
    toks = _tokens(text)
    pos = 0

    def expect(value):
        nonlocal pos
        if pos >= len(toks) or toks[pos][1] != value:
            got = toks[pos] if pos < len(toks) else ("end", "end of text", toks[-1][2] if toks else 0)
            raise LibertyError(f"line {got[2]}: expected {value!r}, found {got[1]!r}")
        pos += 1

    def statement(parent):
        nonlocal pos
        kind, name, line = toks[pos]
        if kind != "word":
            raise LibertyError(f"line {line}: expected a name, found {name!r}")
        pos += 1
        if pos < len(toks) and toks[pos][1] == ":":
            pos += 1
            value = []
            while pos < len(toks) and toks[pos][1] != ";":
                if toks[pos][0] == "punct" and toks[pos][1] in "{}":
                    raise LibertyError(f"line {toks[pos][2]}: {name} has no ';'")
                value.append(toks[pos][1])
                pos += 1
            expect(";")
            parent.attrs[name] = " ".join(value)
            return
        expect("(")
        args = []
        while pos < len(toks) and toks[pos][1] != ")":
            if toks[pos][1] != ",":
                args.append(toks[pos][1])
            pos += 1
        expect(")")
        if pos < len(toks) and toks[pos][1] == "{":
            pos += 1
            group = Group(name, args)
            while pos < len(toks) and toks[pos][1] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if pos < len(toks) and toks[pos][1] == ";":
                pos += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    while pos < len(toks):
        statement(root)
    if len(root.groups) != 1:
        raise LibertyError(f"expected one top group, found {len(root.groups)}")
    return root.groups[0]


def floats(text_list):
    """'0.01, 0.02' (one or several strings) -> list of floats."""
    out = []
    for text in text_list:
        for part in text.split(","):
            part = part.strip()
            if part:
                try:
                    out.append(float(part))
                except ValueError:
                    raise LibertyError(f"not a number: {part!r}") from None
    return out


def table(group):
    """(index_1, index_2, values as rows) of a table group; one-axis tables give index_2 = []."""
    idx1 = floats(group.complex.get("index_1", [[]])[0])
    idx2 = floats(group.complex.get("index_2", [[]])[0])
    if "values" not in group.complex:
        raise LibertyError(f"{group.kind} has no values")
    rows = [floats([r]) for r in group.complex["values"][0]]
    if idx2:
        if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
            raise LibertyError(f"{group.kind}: values are not {len(idx1)} x {len(idx2)}")
    elif len(rows) != 1 or len(rows[0]) != len(idx1):
        raise LibertyError(f"{group.kind}: values are not 1 x {len(idx1)}")
    return idx1, idx2, rows
