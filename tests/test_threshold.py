"""av_cd2_1 and av_th23_1: their state graphs worked out by hand, their arcs, the Verilog UDP
written from the function (in Icarus over every edge that zero-delay simulation can apply), and
the hold bench on their schematic netlists."""
import dataclasses
import itertools
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch import catalog, function, netlist, verilog
from avlatch.characterize import liberty
from avlatch.function import FunctionError, StateFunction
from avlatch.hold import bench as hold_bench
from avlatch.hold import graph

from test_c2r import order_free
from test_hold import figures_of, header
from test_verilog import run_icarus

ROOT = Path(__file__).resolve().parents[1]

NULL, TRUE, FALSE = (0, 0), (1, 0), (0, 1)


def cd2():
    return function.of_cell(catalog.CELL_TYPES["av_cd2"])


def th23():
    return function.of_cell(catalog.CELL_TYPES["av_th23"])


def changed(edge):
    (here, _), (there, _) = edge
    return sum(a != b for a, b in zip(here, there))


# --- av_cd2_1

def test_av_cd2_1_states_and_edges_as_worked_out():
    # Inputs (A_T, A_F, B_T, B_F); no pair is INVALID, so each pair is NULL, TRUE or FALSE:
    # 9 legal vectors. Both pairs DATA (4 vectors) force X = 1, both NULL forces X = 0. One pair
    # DATA and one NULL (4 vectors) holds, each with X = 0 (from NULL NULL, one pair arriving)
    # and X = 1 (from DATA DATA, one pair leaving). So 4 + 1 + 8 = 13 states, and 13 x 8 = 104
    # edges. A single-input change leaves a NULL pair two ways and a DATA pair one way (to NULL;
    # the other rail would make it INVALID): NULL NULL has 4, each DATA DATA state 2 and each
    # mixed state 3, so 4 + 4 x 2 + 8 x 3 = 36 single changes and 68 simultaneous ones.
    fn = cd2()
    states = {(v["A_T"], v["A_F"], v["B_T"], v["B_F"], q) for v, q in fn.states()}
    data = (TRUE, FALSE)
    want = {a + b + (1,) for a in data for b in data} | {NULL + NULL + (0,)}
    want |= {a + b + (q,) for a, b in [(d, NULL) for d in data] + [(NULL, d) for d in data]
             for q in (0, 1)}
    assert states == want and len(states) == 13
    edges = graph.edges(fn)
    assert len(edges) == 104
    assert sum(changed(e) == 1 for e in edges) == 36
    assert sum(changed(e) > 1 for e in edges) == 68


def test_av_cd2_1_swap_of_one_pair_holds_and_the_walk_covers_every_edge():
    # TRUE -> FALSE on pair A while B is NULL is a two-rail change; X keeps what it held
    fn = cd2()
    swaps = [e for e in graph.edges(fn)
             if e[0][0][2:] == NULL and e[0][0][:2] == TRUE and e[1][0][:2] == FALSE
             and e[1][0][2:] == NULL]
    assert sorted((e[0][1], e[1][1]) for e in swaps) == [(0, 0), (1, 1)]
    seq = graph.walk(fn)
    assert set(graph.walked(fn, seq)) == set(graph.edges(fn))


def test_av_cd2_1_arcs_as_worked_out():
    # A_T rising sets X from the two states where B is DATA and X = 0 (A NULL); it falling
    # resets X only from A = TRUE, B NULL, X = 1. Every arc is positive unate.
    fn = cd2()
    rises = fn.arcs("A_T", "rise")
    assert [(e, v["B_T"], v["B_F"], q) for e, v, q in rises] == [("rise", 0, 1, 0),
                                                                  ("rise", 1, 0, 0)]
    assert fn.arcs("A_T", "fall") == [("fall", {"A_T": 1, "A_F": 0, "B_T": 0, "B_F": 0}, 1)]
    for pin in ("A_T", "A_F", "B_T", "B_F"):
        assert fn.sense(pin) == "positive_unate"
        assert liberty.timing_type(fn, pin) == "combinational"


# --- av_th23_1

def test_av_th23_1_states_and_edges_as_worked_out():
    # Inputs (A, B, C), every vector legal. Two or three 1s (4 vectors) force X = 1, 000 forces
    # X = 0; the three vectors with one 1 hold, with X = 0 (from 000) or X = 1 (from a vector
    # with two 1s, one falling): 4 + 1 + 6 = 11 states, 11 x 7 = 77 edges, 11 x 3 = 33 of them
    # single changes and 44 simultaneous.
    fn = th23()
    states = {(v["A"], v["B"], v["C"], q) for v, q in fn.states()}
    ones = lambda bits: sum(bits)
    want = {bits + (1,) for bits in itertools.product((0, 1), repeat=3) if ones(bits) >= 2}
    want |= {(0, 0, 0, 0)}
    want |= {bits + (q,) for bits in itertools.product((0, 1), repeat=3) if ones(bits) == 1
             for q in (0, 1)}
    assert states == want and len(states) == 11
    edges = graph.edges(fn)
    assert len(edges) == 77
    assert sum(changed(e) == 1 for e in edges) == 33
    assert sum(changed(e) > 1 for e in edges) == 44
    seq = graph.walk(fn)
    assert set(graph.walked(fn, seq)) == set(edges)


def test_av_th23_1_arcs_as_worked_out():
    # A rising sets X from 010/0 and 001/0; A falling resets X only from 100/1
    fn = th23()
    assert [(e, v["B"], v["C"], q) for e, v, q in fn.arcs("A", "rise")] == [
        ("rise", 0, 1, 0), ("rise", 1, 0, 0)]
    assert fn.arcs("A", "fall") == [("fall", {"A": 1, "B": 0, "C": 0}, 1)]
    assert all(fn.sense(p) == "positive_unate" for p in ("A", "B", "C"))


def test_th23_is_the_c_element_of_majority_and_or():
    # X = maj | X & or, the kit-only equivalent's function, over every vector and state
    fn = th23()
    for a, b, c, q in itertools.product((0, 1), repeat=4):
        maj = (a & b) | (a & c) | (b & c)
        assert fn.next_q({"A": a, "B": b, "C": c}, q) == maj | (q & (a | b | c))


# --- the UDP, written from the function

TB = """
module tb;
  reg {regs}; wire X;
  {cell} dut (.X(X), {conns});
  initial begin
{steps}
    $finish;
  end
endmodule
"""


def bench(cell, fn, edges):
    """A testbench that walks to each edge's state, applies the edge and prints X."""
    pins = fn.inputs
    put = lambda vec: " ".join(f"{p} = {b};" for p, b in zip(pins, vec))
    steps, expect = [], {}
    for k, ((here, q), (there, q2)) in enumerate(edges):
        for v in fn.path_to(dict(zip(pins, here)), q):
            steps.append(f"    {put([v[p] for p in pins])} #1;")
        steps.append(f"    {put(there)} #1 $display(\"case {k} X=%b\", X);")
        expect[str(k)] = f"X={q2}"
    text = TB.format(regs=", ".join(pins), cell=cell,
                     conns=", ".join(f".{p}({p})" for p in pins), steps="\n".join(steps))
    return text, expect


@pytest.mark.parametrize("cell,fn,free", [("av_cd2_1", cd2, 76), ("av_th23_1", th23, 62)])
def test_udp_follows_the_function_on_every_order_free_edge(tmp_path, cell, fn, free):
    # In zero-delay Verilog each rail change is its own event. 28 of av_cd2_1's edges end where
    # the order of their changes decides: one pair leaving while the other arrives (16, through
    # NULL NULL or DATA DATA), a pair swapping its rails from a held 1 (4, through NULL NULL),
    # and from DATA DATA one pair leaving while the other swaps (8, through NULL NULL). The other
    # 76 still meet every legal vector with each output value it can follow. Of av_th23_1's 77,
    # 15 depend on the order: a 1 moving from one input to another (12, through 000 or a vector
    # with two 1s) and two 1s falling while the third input rises (3, through 000).
    fn = fn()
    edges = [e for e in graph.edges(fn) if order_free(fn, e)]
    assert len(edges) == free
    assert ({(e[1][0], e[0][1]) for e in edges}
            == {(e[1][0], e[0][1]) for e in graph.edges(fn)})
    text, expect = bench(cell, fn, edges)
    assert run_icarus(tmp_path, verilog.verilog(cell), text) == expect


def test_udp_test_sees_a_th23_that_does_not_hold(tmp_path):
    """A TH23 UDP whose hold-at-1 rows are gone returns x or 0 where it should hold 1."""
    fn = th23()
    text = verilog.verilog("av_th23_1")
    cut = "\n".join(line for line in text.splitlines()
                    if not line.rstrip().endswith(":  1  :  1 ;"))
    assert cut != text
    bench_text, expect = bench("av_th23_1", fn, graph.edges(fn))
    assert run_icarus(tmp_path, cut + "\n", bench_text) != expect


X_CASES = [
    # (steps to the state, then B = x; UDP output): an x keeps a known output only where every
    # reading agrees. Only B changes in the last step, so no other event comes between.
    ("A = 1; B = 1; C = 0; #1; B = 0;", "1"),     # from 100/1: 100 holds 1, 110 sets
    ("A = 0; B = 0; C = 0; #1; A = 1;", "x"),     # from 100/0: 100 holds 0, 110 sets
    ("A = 0; B = 0; C = 0; #1; B = 1;", "0"),     # from 010/0: 000 resets, 010 holds 0
    ("A = 1; B = 1; C = 0; #1; A = 0;", "x"),     # from 010/1: 000 resets, 010 holds 1
    ("A = 1; B = 1; C = 1'bx; #1;", "1"),         # 11x sets whatever C; 1xx then holds 1 or sets
]


@pytest.mark.parametrize("steps,want", X_CASES)
def test_th23_udp_with_an_unknown_input(tmp_path, steps, want):
    tb = (f"module tb;\n  reg A, B, C; wire X;\n  av_th23_1 dut (.X(X), .A(A), .B(B), .C(C));\n"
          f"  initial begin\n    {steps} #1;\n    B = 1'bx; #1;\n"
          f"    $display(\"case 0 X=%b\", X);\n    $finish;\n  end\nendmodule\n")
    assert run_icarus(tmp_path, verilog.verilog("av_th23_1"), tb) == {"0": f"X={want}"}


def test_udp_rows_cover_exactly_the_known_points():
    # every point of {0, 1, x}^(inputs + state) is in a row exactly where its output is known
    fn = StateFunction(("A", "B", "C"), "(A & B) | (A & C) | (B & C)", "!A & !B & !C")
    text = verilog.udp_of_function("t", fn)
    rows = []
    for line in text.splitlines():
        if line.strip().endswith(";") and ":" in line:
            left, state, out = (part.split() for part in line.strip(" ;").split(":"))
            rows.append((left + state, out[0]))
    for point in itertools.product("01x", repeat=4):
        readings = [(0, 1) if c == "x" else (int(c),) for c in point]
        outs = {fn.next_q(dict(zip(fn.inputs, bits[:3])), bits[3]) if not fn.holds(
            dict(zip(fn.inputs, bits[:3]))) else bits[3] for bits in itertools.product(*readings)}
        hit = {out for cols, out in rows
               if all(p in verilog.SETS[c] or (p != "x" and int(p) in verilog.SETS[c])
                      for p, c in zip(point, cols))}
        assert hit == ({str(outs.pop())} if len(outs) == 1 else set()), point


def test_a_garbled_function_writes_no_udp():
    with pytest.raises(FunctionError):
        verilog.udp_of_function("t", StateFunction(("A", "B"), "A &", "!A"))


# --- the hold bench on the schematic netlists


def run_hold(tmp_path, cell, cdl_text):
    path = tmp_path / f"{cell}.cdl"
    path.write_text(cdl_text)
    return subprocess.run([sys.executable, "-m", "avlatch", "hold", cell, "--netlist", str(path),
                           "--header", str(header(tmp_path)), "--dir", str(tmp_path / "run"),
                           "--vdd", "1.8"], cwd=ROOT, capture_output=True, text=True)


def test_an_output_hold_node_is_started_on_the_copys_own_net(tmp_path, monkeypatch):
    # a stand-in whose hold nodes are the output X and st: the copy's X net carries the .ic,
    # st is inside the instance
    ct = catalog.CELL_TYPES["av_cd2"]
    monkeypatch.setitem(catalog.CELL_TYPES, "av_cd2", dataclasses.replace(
        ct, storage_nodes=(("X", False), ("st", True))))
    text, _ = hold_bench.active_deck("av_cd2_1", 1.8, tmp_path / "h.spice", tmp_path / "n.spice")
    assert ".ic v(x_h0)=" in text and ".ic v(xh1.st)=" in text
    assert ".meas tran act_0 find v(x_h0) at=2n" in text


@pytest.mark.parametrize("cell", ["av_cd2_1", "av_th23_1"])
def test_schematic_passes_the_hold_bench(tmp_path, cell):
    run = run_hold(tmp_path, cell, netlist.cdl(cell))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout) == {"violations": 0, "edges_missed": 0, "active_fails": 0}


@pytest.mark.parametrize("cell,device", [("av_cd2_1", "XMP5 st X"), ("av_th23_1", "XMN3 n1 k")])
def test_schematic_without_a_keeper_device_fails_active_hold(tmp_path, cell, device):
    # without a device of the hold branch that the fed-back state gates (X in av_cd2_1, k in
    # av_th23_1), st floats in the held states on that side: the pfet side of av_cd2_1, the
    # nfet side of av_th23_1
    lines = netlist.cdl(cell).splitlines()
    kept = [line for line in lines if not line.startswith(device)]
    assert len(kept) == len(lines) - 1
    run = run_hold(tmp_path, cell, "\n".join(kept) + "\n")
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["active_fails"] >= 1


def test_a_hold_node_missing_from_the_netlist_stops_the_bench(tmp_path):
    # fb renamed in the netlist: ngspice only warns about the .ic, so the bench must refuse
    text = netlist.cdl("av_cfglat_1").replace(" fb ", " fb2 ")
    assert " fb " not in text and " fb2 " in text
    run = run_hold(tmp_path, "av_cfglat_1", text)
    assert run.returncode != 0 and "non-existent node" in run.stderr


def test_the_leakage_deck_sets_an_output_hold_node_on_the_copys_own_net():
    # a hold node that is the output gets no .nodeset inside the instance, where ngspice would
    # not find it; the copy's output net carries the stored value instead
    from avlatch.characterize import decks
    from avlatch.characterize.corners import corner
    fn = cd2()
    held = [(v, q) for v, q in fn.states() if fn.holds(v) and q == 1][:1]
    deck = decks.leakage("leak", "t", "av_cd2_1", catalog.CELL_TYPES["av_cd2"].ports,
                         fn.inputs, "X", held, corner("tt_025C_1v80"), "n.spice",
                         (("X", False), ("st", True)), outputs=("X",))
    assert ".nodeset v(x_s0)=1.8" in deck.text and ".nodeset v(xs0.st)=0" in deck.text
    assert "xs0.X" not in deck.text and "xs0.x" not in deck.text
