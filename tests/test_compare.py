import dataclasses

import pytest

from avlatch import catalog, compare
from avlatch.characterize.corners import pdk_root
from avlatch.characterize.decks import Copy, Deck


def test_kit_area_from_the_kit_lef():
    lef = (pdk_root() / compare.KIT_LEF).read_text()
    assert compare.lef_area(lef, "sky130_fd_sc_hd__maj3_1") == pytest.approx(3.68 * 2.72)
    with pytest.raises(compare.CompareError):
        compare.lef_area(lef, "sky130_fd_sc_hd__nokit_1")


def test_kit_twin_has_the_av_cells_ports_and_the_kit_instance(tmp_path):
    ct = catalog.CELL_TYPES["av_c2"]
    path = compare.kit_twin(ct, "av_c2_1", tmp_path)
    text = path.read_text()
    assert ".subckt av_c2_1 A B VGND VNB VPB VPWR X" in text
    assert "xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1" in text   # C fed from X
    assert f".include {(tmp_path / 'sky130_fd_sc_hd__maj3_1.spice').resolve()}" in text


def fake(delays):
    copies = [Copy(f"c{i}", [{"A": 0, "B": 1}], 0, "A", "rise", 1, 0.05, 0.003,
                   {"pin": "A", "output": "X", "edge": "rise"}) for i in range(len(delays))]
    tran = Deck("t", [], copies, 10.0, 60.0)
    vals = {}
    for c, d in zip(copies, delays):
        vals.update({f"vbe_{c.tag}": 0.0, f"ven_{c.tag}": 1.8, f"eng_{c.tag}": -1e-14,
                     f"lkg_{c.tag}": 0.0, f"qin_{c.tag}": -3e-15, f"dly_{c.tag}": d,
                     f"trn_{c.tag}": 1e-10})
    leak = Deck("l", [], [Copy("s0", [{"A": 0, "B": 0}], 0, "", "", 0, 0, 0)])
    return tran, vals, leak, {"pwr_s0": 2e-12, "vout_s0": 0.0}


@pytest.mark.parametrize("delays", [[1e-10, 2e-10], [2e-10, 1e-10]])
def test_slowest_side_state_is_kept_in_either_order(delays):
    tran, vals, leak, lvals = fake(delays)
    arcs, leaks = compare.figures_of([(tran, vals, "here")], leak, lvals, 1.8, "there")
    assert arcs[("A", "X", "rise")]["delay_ns"] == pytest.approx(0.2)
    assert leaks == [pytest.approx(0.002)]


def test_cell_without_a_kit_equivalent_is_refused(monkeypatch, tmp_path):
    ct = dataclasses.replace(catalog.CELL_TYPES["av_c2"], kit_cells=())
    monkeypatch.setitem(catalog.CELL_TYPES, "av_c2", ct)
    with pytest.raises(compare.CompareError, match="no kit-only equivalent"):
        compare.compare("av_c2_1", tmp_path, 1)


def test_kit_latch_held_states_are_found_at_their_rails_once_seeded(tmp_path):
    """dlxtp_1's held states: a bare .op settled Q at 1.44 V (run of 2026-12-20); seeded with
    each copy's node voltages at its forcing vector, every state's Q is at its rail."""
    from avlatch.characterize import runner
    from avlatch.characterize.corners import corner, kit_axes
    cell = "av_cfglat_1"
    ct, _ = catalog.lookup(cell)
    net = compare.extract(cell, ct.kit_cells, tmp_path)
    twin = compare.kit_twin(ct, cell, net)
    c = corner("tt_025C_1v80")
    axes = kit_axes(c.name, ct.kit_axes)
    *_trans, (leak, leak_folder) = compare.plan(cell, twin, "kit", c, axes, tmp_path)
    fn = compare.function.of_cell(ct)
    compare.seed_kit_leakage(cell, ct, fn, leak, c, twin, tmp_path / c.name)
    assert leak.text.count(".nodeset v(xs0.") > 3          # held state s0 got its nodes
    values, _s = runner.run_deck(leak, leak_folder)
    for copy in leak.copies:
        assert abs(values[f"vout_{copy.tag}"] - copy.q_before * c.vdd) < 0.1 * c.vdd


@pytest.mark.parametrize("cell, seeded", [("av_th23", True), ("av_cd2", True), ("av_c2", True),
                                          ("av_cfglat", True), ("av_drmux2", False),
                                          ("av_sbtbuf", False)])
def test_every_cell_with_a_state_seeds_its_kit_twin(cell, seeded):
    # whether the av cell names storage nodes does not matter: the twin's loop is the kit's
    assert compare.seeds_kit(catalog.CELL_TYPES[cell]) is seeded


def test_two_output_cell_gets_a_transient_deck_per_output(tmp_path):
    from avlatch.characterize.corners import corner, kit_axes
    ct, _ = catalog.lookup("av_drmux2_1")
    c = corner("tt_025C_1v80")
    net = tmp_path / "net.spice"
    net.write_text("* stands in for a netlist; no deck runs\n")
    *trans, (leak, _lf) = compare.plan("av_drmux2_1", net, "av", c, kit_axes(c.name, ct.kit_axes),
                                       tmp_path)
    assert [d.name for d, _f in trans] == ["av_arcs_X_T", "av_arcs_X_F"]
    pins = {(copy.extra["pin"], copy.extra["output"]) for d, _f in trans for copy in d.copies}
    assert pins == {("A0_T", "X_T"), ("A1_T", "X_T"), ("S", "X_T"),
                    ("A0_F", "X_F"), ("A1_F", "X_F"), ("S", "X_F")}
    assert len(leak.copies) == 18          # 9 legal pair values, each S


def test_kit_area_counts_each_instance_of_the_wrapper():
    # av_drmux2's twin is two mux2_1 (4.14 x 2.72 um each, the kit's LEF): 22.52 um2, not one
    lef = (pdk_root() / compare.KIT_LEF).read_text()
    ct = catalog.CELL_TYPES["av_drmux2"]
    assert compare.kit_area(ct, lef) == pytest.approx(2 * 4.14 * 2.72)
    assert compare.kit_area(catalog.CELL_TYPES["av_c2r"], lef) == pytest.approx((3.68 + 2.30) * 2.72)


def test_schematic_mode_takes_the_catalogs_cdl_and_the_kits_own_netlist(tmp_path):
    ct = catalog.CELL_TYPES["av_cd2"]
    net, includes = compare.schematics("av_cd2_1", tmp_path)
    assert (net / "av_cd2_1.spice").read_text() == compare.netlist.cdl("av_cd2_1")
    assert includes == [pdk_root() / compare.KIT_SPICE]
    text = compare.kit_twin(ct, "av_cd2_1", net, includes).read_text()
    assert f".include {(pdk_root() / compare.KIT_SPICE).resolve()}" in text
    assert "sky130_fd_sc_hd__or2_1.spice" not in text
    assert "xmaj a b X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1" in text


def test_schematic_mode_without_the_kits_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "pdk_root", lambda: tmp_path / "nokit")
    with pytest.raises(compare.CompareError, match="no kit schematic netlist"):
        compare.schematics("av_cd2_1", tmp_path)


def test_report_of_a_cell_not_drawn_says_so():
    ct = catalog.CELL_TYPES["av_cd2"]
    text = compare.report("av_cd2_1", ct, {"av": None, "kit": 20.0192}, {}, "a run", True)
    assert "Area: av_cd2_1 not drawn, kit-only 20.0192 um2." in text
    assert "Both are schematic netlists" in text
