"""av_drmux2_1's select is changed only while both input pairs are NULL. This is the case that
breaks that rule: S toggles with DATA0 on A0 and DATA1 on A1, on the extracted cell at tt."""
import subprocess
from pathlib import Path

import pytest

from avlatch.characterize import runner

from conftest import extract_cell
from test_hold import header

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGES_NS = (5.0, 10.0)       # S rises, then falls
SLEW_NS = 0.05               # 20-80%, as the INVALID bench
LOAD_PF = 0.005              # on each output, as the INVALID bench


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    """av_drmux2_1 as `signoff extract` writes it from the committed layout."""
    return extract_cell("av_drmux2_1", tmp_path_factory.mktemp("extract"))


def overlap_ps(tmp_path, netlist):
    """Time in ps during which X_T and X_F are both above vdd/2 over the two S edges."""
    ramp = SLEW_NS / 0.6
    rise, fall = EDGES_NS
    deck = "\n".join([
        "* S toggled under DATA on both pairs of av_drmux2_1 (tests/test_drmux2_select.py)",
        f".include {header(tmp_path)}", f".include {netlist}",
        ".option method=gear reltol=1e-4", f"vdd vdd 0 {VDD}", "",
        "* A0 = DATA0, A1 = DATA1, S 0 -> 1 -> 0",
        "va0t a0_t 0 0", f"va0f a0_f 0 {VDD}", f"va1t a1_t 0 {VDD}", "va1f a1_f 0 0",
        f"vs s 0 pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {VDD} {fall}n {VDD} "
        f"{fall + ramp:.6g}n 0)",
        "x1 a0_t a0_f a1_t a1_f s 0 0 vdd vdd x_t x_f av_drmux2_1",
        f"cxt x_t 0 {LOAD_PF}p", f"cxf x_f 0 {LOAD_PF}p", "",
        "* 1 while both rails are above vdd/2",
        f"bboth both 0 v=(min(v(x_t),v(x_f)) > {VDD / 2}) ? 1 : 0",
        ".meas tran both_high_s integ v(both) from=1n to=15n",
        ".tran 0.01n 15n 0 0.005n", ".end", ""])
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "select.sp").write_text(deck)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "select.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    values = runner.read_values(run.stdout, ["both_high_s"], folder / "select.sp", "stdout")
    return values["both_high_s"] * 1e12


@pytest.mark.xfail(strict=True, reason="the select is make-before-break: the newly selected rail "
                                       "rises before S_N turns the old one off")
def test_select_under_data_never_drives_both_rails(tmp_path, mux):
    both = overlap_ps(tmp_path, mux)
    print(f"X_T and X_F both above vdd/2 for {both:.0f} ps over two S edges")
    assert both == 0


def test_the_overlap_measure_sees_a_rail_pair_held_high(tmp_path):
    # a stand-in holding both outputs at 1.0 V for the whole run gives 14 ns of overlap
    standin = tmp_path / "standin.spice"
    standin.write_text("* both outputs held at 1.0 V (tests/test_drmux2_select.py)\n"
                       ".subckt av_drmux2_1 A0_T A0_F A1_T A1_F S VGND VNB VPB VPWR X_T X_F\n"
                       "vt X_T VGND 1.0\nvf X_F VGND 1.0\n.ends av_drmux2_1\n")
    assert overlap_ps(tmp_path, standin) == pytest.approx(14000, rel=1e-3)
