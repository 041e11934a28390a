"""The array generator: every row cell placed, the tile's parts counted, the kit-only twin."""
import re
from collections import Counter

import pytest

from avlatch.catalog import all_cells
from avlatch.fabric import array, pipeline
from avlatch.fabric.pipeline import BlockError


@pytest.fixture(scope="module")
def text():
    return array.array()


def cells(text):
    return Counter(re.findall(r"^    (\S+) \S+ \(\.", text, re.M))


def test_every_row_cell_of_the_library_is_in_the_array(text):
    assert set(all_cells()) <= set(cells(text))


def test_each_tile_has_the_parts_of_its_table(text):
    count = cells(text)
    tiles = array.ROWS * array.COLS
    assert count["av_cfglat_1"] == 11 * tiles            # R4-4: 11 latches a tile
    assert count["av_drmux2_2"] == 2 * tiles
    assert count["av_drmux2_1"] == 5 * tiles             # carry select and four truth steers
    assert count["av_c2_1"] == 5 * tiles                 # four minterms and the join
    assert count["av_th23_1"] == 2 * tiles
    assert count["av_c2r_1"] == 4 * tiles
    assert count["av_cd2_1"] == count["av_c2_2"] == count["av_c2_4"] == tiles
    # the tracks that leave the array (z_r from column 1, zs_c from row 1) take drive 4
    assert count["av_sbtbuf_4"] == 2 * 2 * array.ROWS
    assert count["av_sbtbuf_2"] == 4 * tiles + 2 * 2 * (tiles - array.ROWS)
    assert count["sky130_fd_sc_hd__or4_1"] == 2 * tiles


def test_the_kit_only_twin_has_no_av_cell(text):
    twin = array.array(twin=True)
    assert not [c for c in cells(twin) if c.startswith("av_")]
    assert cells(twin)["sky130_fd_sc_hd__dlxtp_1"] == cells(text)["av_cfglat_1"]


def test_a_wrapper_net_never_shares_a_name_with_an_instance():
    twin = array.array(twin=True)
    names = set(re.findall(r"^    \S+ (\S+) \(\.", twin, re.M))
    nets = set(re.findall(r"^    wire (\S+);", twin, re.M))
    assert names and nets and not names & nets


def test_each_tile_names_its_ki_fork(text):
    drivers = re.findall(r"av_c2_4 (t\d\d_kijoin) \(.*\.X\((t\d\d_ki)\)", text)
    assert len(drivers) == 4
    for _name, ki in drivers:
        assert len(re.findall(rf"\.B\({ki}\)", text)) == 4


def test_a_missing_row_cell_is_refused(monkeypatch):
    monkeypatch.setattr(array, "all_cells", lambda: all_cells() + ["av_nokind_1"])
    with pytest.raises(BlockError, match="av_nokind_1"):
        array.array()


def test_the_main_command_writes_both_versions(tmp_path):
    assert array.main(["--out", str(tmp_path / "av.v")]) == 0
    assert array.main(["--kit", "--out", str(tmp_path / "kit.v")]) == 0
    assert "kit-only twin" in (tmp_path / "kit.v").read_text()
    assert pipeline.KIT in (tmp_path / "av.v").read_text()
