"""Committed views: one per catalog cell and view, each naming its generator; LEF pins in the
hd port order of the CDL (DR-8); the CDL and Verilog equal what the generators write now (the
Verilog from the committed typical Liberty); one Liberty per corner of the specification."""
import re
from pathlib import Path

import pytest

from avlatch import catalog, netlist, verilog
from avlatch.characterize import corners, libparse

ROOT = Path(__file__).resolve().parents[1]
VIEWS = {"cdl": ".cdl", "mag": ".mag", "lef": ".lef", "verilog": ".v"}
GENERATOR = {"cdl": "avlatch.netlist", "mag": "avlatch/magic/gds2mag.tcl", "lef": "avlatch.lef",
             "verilog": "avlatch.verilog"}


@pytest.mark.parametrize("cell", catalog.all_cells())
@pytest.mark.parametrize("view", sorted(VIEWS))
def test_view_is_committed_and_names_its_generator(cell, view):
    path = ROOT / "views" / view / f"{cell}{VIEWS[view]}"
    assert path.is_file(), f"{path} missing"
    assert GENERATOR[view] in path.read_text()


@pytest.mark.parametrize("cell", catalog.all_cells())
def test_lef_pins_follow_the_cdl_port_order(cell):
    lef = (ROOT / "views/lef" / f"{cell}.lef").read_text()
    pins = re.findall(r"^\s*PIN\s+(\S+)", lef, re.M)
    ct, _ = catalog.lookup(cell)
    assert pins == list(ct.ports)


@pytest.mark.parametrize("cell", catalog.all_cells())
def test_committed_cdl_and_verilog_are_the_generators_output(cell):
    assert (ROOT / "views/cdl" / f"{cell}.cdl").read_text() == netlist.cdl(cell)
    tt = ROOT / "views/lib/avlatch__tt_025C_1v80.lib"
    assert (ROOT / "views/verilog" / f"{cell}.v").read_text() == verilog.verilog(cell, tt)


@pytest.mark.parametrize("corner", [c.name for c in corners.spec_corners(ROOT / "signoff/avlatch.limits.toml")])
def test_one_liberty_per_corner_names_its_generator_and_holds_every_cell(corner):
    path = ROOT / "views/lib" / f"avlatch__{corner}.lib"
    text = path.read_text()
    assert "avlatch.characterize.liberty" in text.split("library (")[0]
    lib = libparse.parse(text)
    assert lib.args == [f"avlatch__{corner}"]
    assert sorted(g.args[0] for g in lib.find("cell")) == sorted(catalog.all_cells())


@pytest.mark.parametrize("cell", catalog.all_cells())
def test_mag_keeps_mask_hints_and_a_fixed_timestamp(cell):
    """DR-7: the .mag keeps the drawn hvtp and implants as mask hints, and its timestamp is fixed."""
    mag = (ROOT / "views/mag" / f"{cell}.mag").read_text()
    assert re.search(r"^timestamp 1$", mag, re.M)
    for layer in ("HVTP", "NSDM", "PSDM"):
        assert f"string MASKHINTS_{layer} " in mag
