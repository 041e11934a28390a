"""The Verilog view's UDP holds its state: every input pair from each stored value, in Icarus."""
import shutil
import subprocess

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
