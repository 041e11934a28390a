"""The Verilog view's UDP holds its state: every input pair from each stored value, in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avlatch import verilog

# (A, B) applied after the output was set to `start`; expected output: TH22 (set at 1 1, reset at 0 0)
CASES = [(start, a, b, {(0, 0): 0, (1, 1): 1}.get((a, b), start))
         for start in (0, 1) for a in (0, 1) for b in (0, 1)]

TB = """
module tb;
  reg A, B; wire X;
  av_c2_1 dut (.X(X), .A(A), .B(B));
  initial begin
{steps}
    $finish;
  end
endmodule
"""


def step(start, a, b):
    return (f"    A = {start}; B = {start}; #1;\n"
            f"    A = {a}; B = {b}; #1 $display(\"case {start}{a}{b} X=%b\", X);")


def run_icarus(tmp_path, text, tb):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH: the UDP test cannot run")
    (tmp_path / "cell.v").write_text(text)
    (tmp_path / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-o", "sim", "cell.v", "tb.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    return dict(line.split()[1:3] for line in out.splitlines() if line.startswith("case"))


def test_th22_udp_sets_resets_and_holds(tmp_path):
    got = run_icarus(tmp_path, verilog.verilog("av_c2_1"),
                     TB.format(steps="\n".join(step(*c[:3]) for c in CASES)))
    assert got == {f"{s}{a}{b}": f"X={x}" for s, a, b, x in CASES}


def test_udp_test_sees_a_model_that_does_not_hold(tmp_path):
    """A model whose disagreeing rows follow A (no hold) fails the same comparison."""
    text = verilog.verilog("av_c2_1").replace("0  1  :  ?  :  - ;", "0  1  :  ?  :  0 ;")
    got = run_icarus(tmp_path, text, TB.format(steps="\n".join(step(*c[:3]) for c in CASES)))
    assert got != {f"{s}{a}{b}": f"X={x}" for s, a, b, x in CASES}


def test_unknown_cell_type_has_no_model():
    with pytest.raises(Exception):
        verilog.verilog("av_nokind_1")


# --- specify delays from the Liberty ----------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
TT_LIB = ROOT / "views/lib/avlatch__tt_025C_1v80.lib"


def table_entry(lib_text, related, kind, i, j, cell="av_c2_1"):
    """The (i, j) entry of a timing table of the cell's X, read with plain text search so that the
    test does not share the generator's Liberty reader."""
    cell = lib_text[lib_text.index(f'cell ("{cell}")'):]
    for block in cell.split("timing () {")[1:]:
        block = block[:block.index("timing_type")]
        if f'related_pin : "{related}"' in block:
            tab = block[block.index(f'{kind} ("del_1_7_7")'):]
            start = tab.index("values(") + 7
            vals = tab[start:tab.index(");", start)]
            rows = re.findall(r'"([^"]*)"', vals)
            return float(rows[i].split(",")[j])
    raise AssertionError(f"no timing from {related}")


def test_specify_delays_are_the_stated_liberty_entries():
    text = (ROOT / "views/verilog/av_c2_1.v").read_text()
    lib = TT_LIB.read_text()
    i, j = verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD
    assert f"index_1[{i}] = 0.0531329 ns input transition and index_2[{j}] = 0.00338867 pF" in text
    for pin in ("A", "B"):
        rise, fall = map(float, re.search(rf"\({pin} => X\) = \(([\d.]+), ([\d.]+)\);", text).groups())
        assert rise == pytest.approx(table_entry(lib, pin, "cell_rise", i, j), abs=5e-4)
        assert fall == pytest.approx(table_entry(lib, pin, "cell_fall", i, j), abs=5e-4)
        assert abs(rise - fall) > 1e-3      # a swapped rise and fall would be seen


def test_specify_from_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(verilog.SpecifyError):
        verilog.verilog("av_c2_1", tmp_path / "none.lib")
    (tmp_path / "bad.lib").write_text(TT_LIB.read_text()[:5000])
    with pytest.raises(verilog.SpecifyError):
        verilog.verilog("av_c2_1", tmp_path / "bad.lib")


def test_specify_from_a_liberty_without_an_arc_fails(tmp_path):
    text = TT_LIB.read_text().replace('related_pin : "B";\n                timing_sense',
                                      'related_pin : "A";\n                timing_sense')
    (tmp_path / "one_arc.lib").write_text(text)
    with pytest.raises(verilog.SpecifyError, match="no arc from B"):
        verilog.verilog("av_c2_1", tmp_path / "one_arc.lib")


def test_reset_path_is_the_clear_arcs_fall_entry_on_the_falling_edge():
    """av_c2r_1's RESET_B -> X has only cell_fall: an edge path on negedge, as the kit writes it."""
    text = (ROOT / "views/verilog/av_c2r_1.v").read_text()
    lib = TT_LIB.read_text()
    i, j = verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD
    m = re.search(r"\(negedge RESET_B => \(X \+: RESET_B\)\) = \(([\d.]+)\);", text)
    assert m, "no negedge RESET_B path"
    assert float(m.group(1)) == pytest.approx(
        table_entry(lib, "RESET_B", "cell_fall", i, j, cell="av_c2r_1"), abs=5e-4)
    assert "(RESET_B => X)" not in text


@pytest.mark.parametrize("rise, fall, sense, want", [
    (None, 0.2, "positive_unate", "(negedge R => (X +: R)) = (0.200);"),
    (0.2, None, "positive_unate", "(posedge R => (X +: R)) = (0.200);"),
    (None, 0.2, "negative_unate", "(posedge R => (X -: R)) = (0.200);"),
    (0.2, None, "negative_unate", "(negedge R => (X -: R)) = (0.200);")])
def test_one_edge_paths_take_the_input_edge_from_sense_and_output_edge(rise, fall, sense, want):
    assert verilog._path("R", "X", rise, fall, sense).strip().startswith(want)


def test_one_edge_arc_without_a_sense_fails():
    with pytest.raises(verilog.SpecifyError):
        verilog._path("R", "X", None, 0.2, "non_unate")


def test_specify_from_an_arc_without_delay_tables_fails(tmp_path):
    text = TT_LIB.read_text()
    cell = text.index('cell ("av_c2r_1")')
    text = text[:cell] + text[cell:].replace("cell_fall (", "cell_fall_gone (", 3)
    (tmp_path / "no_fall.lib").write_text(text)
    with pytest.raises(verilog.SpecifyError, match="neither cell_rise nor cell_fall"):
        verilog.verilog("av_c2r_1", tmp_path / "no_fall.lib")


def test_latch_checks_are_the_stated_constraint_entries():
    """av_cfglat_1's $setuphold and $width lines hold the Liberty's setup, hold and pulse width
    at the middle point, read here with plain text search."""
    text = (ROOT / "views/verilog/av_cfglat_1.v").read_text()
    lib = TT_LIB.read_text()
    cell = lib[lib.index('cell ("av_cfglat_1")'):]
    k = verilog.SPECIFY_CONSTRAINT

    def entry(kind, edge):
        for block in cell.split("timing () {")[1:]:     # each up to the next timing group
            if f'timing_type : "{kind}"' in block:
                tab = block[block.index(f"{edge}_constraint ("):]
                start = tab.index("values(") + 7
                vals = tab[start:tab.index(");", start)]
                rows = re.findall(r'"([^"]*)"', vals)
                return float(rows[0 if kind == "min_pulse_width" else k].split(",")[k])
        raise AssertionError(f"no {kind} table")

    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        m = re.search(rf"\$setuphold \(negedge WE, {word} D, (-?[\d.]+), (-?[\d.]+)\);", text)
        assert m, f"no $setuphold for D {edge}"
        assert float(m.group(1)) == pytest.approx(entry("setup_falling", edge), abs=5e-4)
        assert float(m.group(2)) == pytest.approx(entry("hold_falling", edge), abs=5e-4)
    m = re.search(r"\$width \(posedge WE, ([\d.]+)\);", text)
    assert m and float(m.group(1)) == pytest.approx(entry("min_pulse_width", "rise"), abs=5e-4)


MUX_TB = """
module tb;
  reg A0_T, A0_F, A1_T, A1_F, S; wire X_T, X_F;
  av_drmux2_1 dut (.X_T(X_T), .X_F(X_F), .A0_T(A0_T), .A0_F(A0_F), .A1_T(A1_T), .A1_F(A1_F), .S(S));
  initial begin
{steps}
    $finish;
  end
endmodule
"""
PAIRS = {"N": (0, 0), "0": (0, 1), "1": (1, 0)}


def test_drmux2_model_passes_the_selected_pair(tmp_path):
    steps, want = [], {}
    for s in (0, 1, "x"):
        for a0, (a0t, a0f) in PAIRS.items():
            for a1, (a1t, a1f) in PAIRS.items():
                name = f"{s}{a0}{a1}"
                steps.append(f"    S = 1'b{s}; A0_T = {a0t}; A0_F = {a0f}; A1_T = {a1t}; A1_F = {a1f};"
                             f" #1 $display(\"case {name} %b%b\", X_T, X_F);")
                if s == "x":   # a known output only where both pairs agree
                    want[name] = "".join(str(p) for p in PAIRS[a0]) if a0 == a1 else None
                else:
                    want[name] = "".join(str(p) for p in PAIRS[a1 if s else a0])
    got = run_icarus(tmp_path, verilog.verilog("av_drmux2_1"), MUX_TB.format(steps="\n".join(steps)))
    for name, value in want.items():
        if value is None:
            assert "x" in got[name], name
        else:
            assert got[name] == value, name


BUF_TB = """
module tb;
  reg A, TE; wire Z;
  av_sbtbuf_2 dut (.Z(Z), .A(A), .TE(TE));
  initial begin
{steps}
    $finish;
  end
endmodule
"""


def test_three_state_model_drives_while_enabled_and_floats_while_off(tmp_path):
    steps = [f"    A = {a}; TE = {te}; #1 $display(\"case {a}{te} %b\", Z);" for a in (0, 1) for te in (0, 1)]
    got = run_icarus(tmp_path, verilog.verilog("av_sbtbuf_2"), BUF_TB.format(steps="\n".join(steps)))
    assert got == {"00": "z", "01": "0", "10": "z", "11": "1"}


def test_enable_path_takes_the_enable_and_disable_arcs_in_verilogs_order():
    # (01, 10, 0z, z1, 1z, z0): turning on from the enable arc, off from the disable arc
    line = verilog._three_state_path("TE", "Z", ("TE", "Z", 0.18, 0.05), ("TE", "Z", 0.013, 0.128))
    assert line.strip() == "(TE => Z) = (0.180, 0.050, 0.013, 0.180, 0.128, 0.050);"


def test_enable_arc_without_a_disable_arc_fails(tmp_path):
    rows = [("TE", "Z", 0.18, 0.05, 0.05, 0.005, "positive_unate", "three_state_enable")]
    with pytest.raises(verilog.SpecifyError, match="no disable arc"):
        verilog._specify(rows, tmp_path / "x.lib")
