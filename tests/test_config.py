"""avlatch config: the five configurations, each refusal with a case just inside it, and the
reference values computed from a description."""
import pytest

from avlatch.fabric import config
from avlatch.fabric.array import CUSE, EN_E, EN_S, SEL_A, SEL_B, USE_E, USE_S
from avlatch.fabric.config import ConfigError

XOR = {"T00": {"f": "a ^ b", "a": "west", "b": "north", "drive": ["e_0"]},
       "T01": {"f": "a", "a": "west", "b": "west", "drive": ["z_0"]}}


def with_tiles(**tiles):
    data = {k: dict(v) for k, v in XOR.items()}
    for key, entry in tiles.items():
        if entry is None:
            data.pop(key)
        else:
            data[key] = entry
    return data


def word(text):
    """cfg_d[10:0] as printed, to a list indexed by bit."""
    return [int(ch) for ch in reversed(text)]


@pytest.mark.parametrize("name, inputs, outputs", [
    ("xor", ("x_0", "y_0"), ("z_0",)),
    ("fanout", ("x_0", "y_0"), ("z_0", "z_1")),
    ("late_carry", ("x_0", "x_1", "y_0", "ci_0"), ("z_0", "z_1", "co_0")),
    ("south", ("x_0", "x_1", "y_1", "ci_1"), ("zs_0", "zs_1", "co_1")),
    ("carry_unused", ("x_0", "y_0", "ci_0"), ("z_0",))])
def test_each_configuration_lists_its_live_pairs(name, inputs, outputs):
    cfg = config.read(f"tb/array/{name}.toml")
    assert cfg.live_inputs == inputs and cfg.live_outputs == outputs
    assert len(cfg.bits) == 4 and all(len(w) == 11 for w in cfg.bits)


def test_the_xor_words():
    cfg = config.read("tb/array/xor.toml")
    assert cfg.word(0, 0) == word("01010000110")    # a ^ b, a west, b north, east driven
    assert cfg.word(0, 1) == word("01010101100")    # passes a, both from the west, z_0 driven
    assert cfg.word(1, 0) == cfg.word(1, 1) == [0] * 11


def test_a_tile_that_feeds_two_receivers_waits_for_both():
    cfg = config.read("tb/array/fanout.toml")
    t00 = cfg.word(0, 0)
    assert t00[EN_E] == t00[EN_S] == t00[USE_E] == t00[USE_S] == 1
    t01 = config.read("tb/array/south.toml").word(0, 1)   # south-only, with the carry
    assert (t01[EN_E], t01[EN_S], t01[USE_E], t01[USE_S], t01[CUSE]) == (0, 1, 0, 1, 1)
    assert (t01[SEL_A], t01[SEL_B]) == (1, 1)


def test_a_carry_read_below_makes_the_join_wait_south():
    cfg = config.read("tb/array/late_carry.toml")
    assert cfg.word(0, 0)[USE_S] == 1 and cfg.word(1, 0)[USE_S] == 1   # T10: co_0 is live


@pytest.mark.parametrize("values, expected", [
    # worked by hand: T00 f = x_0 ^ y_0 and carry maj(x_0, y_0, ci_0); T10 f = x_1 ^ T00's f,
    # co_0 = maj(x_1, T00's f, T00's carry); z_0 = T00's f, z_1 = T10's f
    ({"x_0": 1, "y_0": 1, "ci_0": 0, "x_1": 0}, {"z_0": 0, "z_1": 0, "co_0": 0}),
    ({"x_0": 1, "y_0": 0, "ci_0": 1, "x_1": 1}, {"z_0": 1, "z_1": 0, "co_0": 1}),
    ({"x_0": 0, "y_0": 0, "ci_0": 1, "x_1": 1}, {"z_0": 0, "z_1": 1, "co_0": 0}),
    ({"x_0": 0, "y_0": 1, "ci_0": 0, "x_1": 0}, {"z_0": 1, "z_1": 1, "co_0": 0})])
def test_the_reference_of_late_carry_by_hand(values, expected):
    assert config.read("tb/array/late_carry.toml").outputs(values) == expected


def test_the_reference_of_south_by_hand():
    # T01 = y_1 ^ x_0 with carry maj(y_1, x_0, ci_1); T11 = T01 ^ x_1, co_1 = maj(T01, x_1,
    # T01's carry); zs_0 = x_1
    cfg = config.read("tb/array/south.toml")
    assert cfg.outputs({"x_0": 1, "y_1": 1, "ci_1": 0, "x_1": 1}) == \
        {"zs_0": 1, "zs_1": 1, "co_1": 1}
    assert cfg.outputs({"x_0": 0, "y_1": 1, "ci_1": 0, "x_1": 0}) == \
        {"zs_0": 0, "zs_1": 1, "co_1": 0}


def test_a_track_with_two_drivers_is_refused():
    with pytest.raises(ConfigError, match="track z_0 has two drivers: T01 and T11"):
        config.configure(with_tiles(T11={"f": "a", "a": "west", "b": "west",
                                         "drive": ["z_0"]}))
    # just inside: T11 drives its own track, z_1
    config.configure(with_tiles(T11={"f": "a", "a": "north", "b": "north", "drive": ["z_1"]},
                                T01={"f": "a", "a": "west", "b": "west",
                                     "drive": ["z_0", "s_1"]}))


def test_a_track_out_of_reach_is_refused():
    with pytest.raises(ConfigError, match="T01 cannot drive e_0"):
        config.configure(with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north",
                                         "drive": ["s_0"]},
                                    T01={"f": "a", "a": "north", "b": "north",
                                         "drive": ["z_0", "e_0"]},
                                    T10={"f": "a", "a": "north", "b": "north",
                                         "drive": ["zs_0"]}))
    with pytest.raises(ConfigError, match="'w_9', which is no track"):
        config.configure(with_tiles(T01={"f": "a", "a": "west", "b": "west", "drive": ["w_9"]}))


def test_a_used_input_without_a_source_is_refused():
    with pytest.raises(ConfigError, match="T01: input a takes its west track e_0, which no tile "
                                          "drives"):
        config.configure(with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north",
                                         "drive": ["s_0"]},
                                    T10={"f": "a", "a": "north", "b": "north",
                                         "drive": ["zs_0"]}))
    with pytest.raises(ConfigError, match="T10 uses the carry, but T00"):
        config.configure({"T10": {"f": "a", "a": "west", "b": "west", "carry": True,
                                  "drive": ["zs_0"]}})
    # just inside: the carry of a used T00
    cfg = config.configure(with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north",
                                           "drive": ["e_0"]},
                                      T10={"f": "a", "a": "west", "b": "west", "carry": True,
                                           "drive": ["co_0"]}))
    assert cfg.word(0, 0)[USE_S] == 1


def test_a_receiver_whose_join_cannot_wait_is_refused():
    # T00 drives e_0 into T01, which is not used and would take it as a, unacknowledged
    with pytest.raises(ConfigError, match="T00 drives e_0 into T01, which is not used"):
        config.configure(with_tiles(T01=None, T00={"f": "a ^ b", "a": "west", "b": "north",
                                                   "drive": ["e_0", "s_0"]},
                                    T10={"f": "a", "a": "north", "b": "north",
                                         "drive": ["zs_0"]}))
    with pytest.raises(ConfigError, match="T00 drives s_0 into T10, which is not used"):
        config.configure(with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north",
                                         "drive": ["e_0", "s_0"]}))
    # just inside: a used T01 that takes neither input from the west is no receiver of e_0
    cfg = config.configure(with_tiles(T01={"f": "a", "a": "north", "b": "north",
                                           "drive": ["z_0"]},
                                      T00={"f": "a ^ b", "a": "west", "b": "north",
                                           "drive": ["e_0", "s_0"]},
                                      T10={"f": "a", "a": "north", "b": "north",
                                           "drive": ["zs_0"]}))
    assert cfg.word(0, 0)[USE_E] == 0 and cfg.word(0, 0)[USE_S] == 1


def test_a_tile_that_nothing_reads_is_refused():
    with pytest.raises(ConfigError, match="T10 is used, but nothing reads it"):
        config.configure(with_tiles(T10={"f": "a", "a": "west", "b": "west"}))


@pytest.mark.parametrize("data, match", [
    ({}, "no tile is used"),
    ({"T22": XOR["T00"]}, "unknown entry T22"),
    (with_tiles(T00={"f": "a ^ b", "a": "west", "drive": ["e_0"]}), "input b has no source"),
    (with_tiles(T00={"f": "a ^ b", "a": "east", "b": "north", "drive": ["e_0"]}),
     "west or north"),
    (with_tiles(T00={"a": "west", "b": "north", "drive": ["e_0"]}), "no LUT function"),
    (with_tiles(T00={"f": "a + b", "a": "west", "b": "north", "drive": ["e_0"]}),
     "only a, b"),
    (with_tiles(T00={"f": "a b", "a": "west", "b": "north", "drive": ["e_0"]}),
     "not an expression"),
    (with_tiles(T00={"f": "()", "a": "west", "b": "north", "drive": ["e_0"]}),
     "not an expression"),
    (with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north", "drive": "e_0"}),
     "list of track names"),
    (with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north", "carry": "yes",
                     "drive": ["e_0"]}), "true or false"),
    (with_tiles(T00={"f": "a ^ b", "a": "west", "b": "north", "route": 1, "drive": ["e_0"]}),
     "unknown key route")])
def test_a_garbled_description_is_refused(data, match):
    with pytest.raises(ConfigError, match=match):
        config.configure(data)


def test_a_missing_or_unreadable_file_is_refused(tmp_path):
    with pytest.raises(ConfigError, match="no description"):
        config.read(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[T00\nf = 1\n")
    with pytest.raises(ConfigError, match="not a description"):
        config.read(tmp_path / "bad.toml")
    assert config.main([str(tmp_path / "bad.toml")]) == 1


@pytest.mark.parametrize("expression, table", [
    ("a ^ b", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!a & b", {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    ("~(a | b)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
    ("1", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 1})])
def test_lut_tables(expression, table):
    assert config.lut(expression, "T00") == table


def test_the_configuration_file_has_a_word_per_tile(tmp_path):
    assert config.main(["tb/array/south.toml", "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "south.mem").read_text().splitlines()
    assert lines[1:] == ["01010101100", "10101110110", "11110101100", "10101110110"]
