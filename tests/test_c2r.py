"""av_c2r_1, the TH22 that resets to NULL: its legal set as signoff reads it, its state graph, its
Verilog UDP over every legal input and state, and the Liberty timing type of its reset arc."""
import itertools
import tomllib
from pathlib import Path

import pytest

from avlatch import catalog, function, signoff_cells, verilog
from avlatch.characterize import liberty
from avlatch.function import FunctionError, StateFunction
from avlatch.hold import graph

from test_verilog import run_icarus

ROOT = Path(__file__).resolve().parent.parent


def c2r():
    return function.of_cell(catalog.CELL_TYPES["av_c2r"])


def signoff_cell_entries(config):
    """[[cell]] entries of a signoff configuration and of the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    entries = list(data.get("cell", []))
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        entries += signoff_cell_entries(path)
    return entries


# --- the legal set: signoff's [[cell]] legal is written from the catalog's text

def test_signoffs_legal_for_av_c2r_1_is_the_catalogs_expression():
    entries = [e for e in signoff_cell_entries("signoff/avlatch.toml") if e["name"] == "av_c2r_1"]
    assert len(entries) == 1
    assert entries[0]["legal"] == catalog.CELL_TYPES["av_c2r"].legal == "RESET_B | !A"


def test_committed_cells_toml_is_what_the_catalog_writes():
    assert (ROOT / "signoff/cells.toml").read_text() == signoff_cell_entries_text()


def signoff_cell_entries_text():
    return signoff_cells.cell_entries(catalog.all_cells())


def test_a_cell_with_every_vector_legal_gets_no_entry():
    assert "av_c2_1" not in signoff_cells.cell_entries(["av_c2_1"])
    assert 'name = "av_c2r_1"' in signoff_cells.cell_entries(["av_c2r_1"])


@pytest.mark.parametrize("legal", ["RESET_B | !Q", "RESET_B |", 'RESET_B | "A"'])
def test_a_garbled_legal_set_writes_nothing(monkeypatch, legal):
    ct = catalog.CELL_TYPES["av_c2r"]
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2r",
                        catalog.CellType(**{**ct.__dict__, "legal": legal}))
    with pytest.raises(FunctionError):
        signoff_cells.cell_entries(["av_c2r_1"])


# --- the state graph, worked out by hand

def test_av_c2r_1_states_and_edges_as_worked_out():
    # Inputs (A, B, RESET_B); legal = RESET_B | !A, so the two vectors with A = 1 and RESET_B = 0
    # are excluded: 6 legal vectors. Forcing vectors: 000 and 010 (reset, X = 0), 001 (A = B = 0,
    # X = 0), 111 (X = 1). Holding vectors: 011 and 101, each with X = 0 or 1 reachable: 011/0 from
    # 001 by B rising (or from 010 by RESET_B rising), 011/1 from 111 by A falling, 101/0 from 001
    # by A rising, 101/1 from 111 by B falling. So 4 + 4 = 8 states. An edge is a change to any
    # other legal vector (one or more inputs at once): 5 from each state, 8 x 5 = 40 edges.
    fn = c2r()
    got = {(v["A"], v["B"], v["RESET_B"], q) for v, q in fn.states()}
    assert got == {(0, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0), (1, 1, 1, 1),
                   (0, 1, 1, 0), (0, 1, 1, 1), (1, 0, 1, 0), (1, 0, 1, 1)}
    assert len(graph.edges(fn)) == 40
    # reset edges: RESET_B falling (with A falling too where A was 1) always lands on X = 0
    falls = [e for e in graph.edges(fn) if e[0][0][2] == 1 and e[1][0][2] == 0]
    assert len(falls) == 12 and all(e[1][1] == 0 for e in falls)


def test_av_c2r_1_arcs_as_worked_out():
    # A and B move X as in av_c2 with RESET_B = 1. RESET_B falling drops X only from 011/1 (A must
    # already be 0); RESET_B rising never raises X, since A is 0 whenever RESET_B rises.
    fn = c2r()
    assert fn.arcs("RESET_B", "fall") == [("fall", {"A": 0, "B": 1, "RESET_B": 1}, 1)]
    assert fn.arcs("RESET_B", "rise") == []
    assert fn.arcs("A", "rise") == [("rise", {"A": 0, "B": 1, "RESET_B": 1}, 0)]
    assert fn.sense("RESET_B") == "positive_unate"


def test_without_the_legal_set_reset_rise_would_raise_x():
    # the same function with every vector legal: RESET_B rising at A = B = 1 sets X
    fn = StateFunction(("A", "B", "RESET_B"), "RESET_B & A & B", "!RESET_B | (!A & !B)")
    assert fn.arcs("RESET_B", "rise") == [("rise", {"A": 1, "B": 1, "RESET_B": 0}, 0)]


# --- the Verilog UDP against the function, over every edge of the graph

TB = """
module tb;
  reg A, B, RESET_B; wire X;
  av_c2r_1 dut (.X(X), .A(A), .B(B), .RESET_B(RESET_B));
  initial begin
{steps}
    $finish;
  end
endmodule
"""


def order_free(fn, edge):
    """True where every order of the edge's input changes, taken one at a time, ends where the
    function's simultaneous change does: only then is the edge one zero-delay Verilog can apply
    (each input change is its own event, so an A and B swap passes through 11 or 00)."""
    (here, q), (there, q2) = edge
    pins = [i for i, (a, b) in enumerate(zip(here, there)) if a != b]
    for order in itertools.permutations(pins):
        vec, qq = list(here), q
        for i in order:
            vec[i] = there[i]
            qq = fn.next_q(dict(zip(fn.inputs, vec)), qq)
        if qq != q2:
            return False
    return True


def edge_steps(fn, edges):
    """For each edge: the path to its state, then its vector; the expected output after it."""
    steps, expect = [], {}
    for k, ((here, q), (there, q2)) in enumerate(edges):
        path = fn.path_to(dict(zip(fn.inputs, here)), q)
        lines = [f"    A = {v['A']}; B = {v['B']}; RESET_B = {v['RESET_B']}; #1;" for v in path]
        a, b, r = there
        lines.append(f"    A = {a}; B = {b}; RESET_B = {r}; #1 $display(\"case {k} X=%b\", X);")
        steps += lines
        expect[str(k)] = f"X={q2}"
    return "\n".join(steps), expect


def test_udp_follows_the_function_on_every_order_free_edge(tmp_path):
    # Of the 40 edges, 5 depend on the order of their input changes, so no zero-delay simulation
    # can apply them as one change: A and B swapping at RESET_B = 1 from 011/0, 011/1, 101/0 and
    # 101/1 (through 111 or 001), and 010/0 -> 101 (A up, B down, RESET_B up: through 111). The
    # other 35 still meet every legal vector with each output value it can follow (12 pairs).
    fn = c2r()
    edges = [e for e in graph.edges(fn) if order_free(fn, e)]
    assert len(edges) == 35
    assert ({(e[1][0], e[0][1]) for e in edges}
            == {(e[1][0], e[0][1]) for e in graph.edges(fn)})
    steps, expect = edge_steps(fn, edges)
    assert run_icarus(tmp_path, verilog.verilog("av_c2r_1"), TB.format(steps=steps)) == expect


def test_udp_test_sees_a_model_that_ignores_the_reset(tmp_path):
    """A model whose reset row is gone (X holds while RESET_B = 0) fails the same comparison."""
    fn = c2r()
    text = verilog.verilog("av_c2r_1").replace("?  ?  0        :  ?  :  0 ;", "")
    steps, expect = edge_steps(fn, [e for e in graph.edges(fn) if order_free(fn, e)])
    got = run_icarus(tmp_path, text, TB.format(steps=steps))
    assert got != expect


# --- the Liberty timing type of each arc

def test_reset_arc_is_a_clear_and_the_data_arcs_combinational():
    fn = c2r()
    assert liberty.timing_type(fn, "RESET_B") == "clear"
    assert liberty.timing_type(fn, "A") == liberty.timing_type(fn, "B") == "combinational"


@pytest.mark.parametrize("inputs", [("SET_B", "A"), ("A", "SET_B")])
def test_a_set_pin_is_a_preset_whichever_its_place(inputs):
    fn = StateFunction(inputs, "!SET_B", "SET_B & !A")
    assert liberty.timing_type(fn, "SET_B") == "preset"
    assert liberty.timing_type(fn, "A") == "combinational"
