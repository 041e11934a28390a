"""The pin delay draw of the block benches: seeds, range, forks, annotation and the hand check."""
import math
import os
import re
import statistics
from pathlib import Path

import pytest

from avlatch.fabric import bench, delays, pipeline
from avlatch.fabric.delays import DelayError


@pytest.fixture(scope="module")
def cdl():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pipeline.KIT_CDL).read_text()


@pytest.fixture(scope="module")
def block():
    return pipeline.pipeline()


def test_the_same_seed_draws_the_same_delays_and_two_seeds_differ(block, cdl):
    _, one = delays.annotate(block, cdl, 3)
    _, again = delays.annotate(block, cdl, 3)
    _, other = delays.annotate(block, cdl, 4)
    assert one == again
    assert set(one) == set(other)
    assert sum(one[k] != other[k] for k in one) > len(one) // 2


def test_every_input_pin_is_drawn_within_the_range(block, cdl):
    _, drawn = delays.annotate(block, cdl, 1)
    wanted = sum(len(ins) for *_x, ins, _outs in delays.instances(block, cdl)) - 1  # conb_1 none
    assert len(drawn) >= wanted - 4       # the tie-offs and 1'b0 inputs take no element
    assert all(delays.LOW_NS <= d <= delays.HIGH_NS for d in drawn.values())


def test_the_draw_is_log_uniform():
    # half the pins lie under the geometric mean of the ends, 45 ps for 1 ps to 2 ns; a uniform
    # draw would put its median at 1 ns
    draws = [delays.draw(7, f"i{n}", "A") for n in range(4000)]
    assert statistics.median(draws) == pytest.approx(math.sqrt(0.001 * 2.0), rel=0.15)
    assert min(draws) >= 0.001 and max(draws) <= 2.0 and max(draws) > 1.5


def test_the_draw_does_not_depend_on_the_netlist_order_or_escapes():
    assert delays.draw(5, "s2_reg0t", "A") == delays.draw(5, "\\s2_reg0t ", "A")
    assert delays.draw(5, "s2_reg0t", "A") != delays.draw(5, "s2_reg0t", "B")


@pytest.mark.parametrize("low, high", [
    (delays.FLOOR_NS, delays.LIMIT_NS + 0.001),     # just past the upper limit
    (delays.FLOOR_NS - 0.0005, 2.0),                # just under the bench's precision
    (-1.0, 2.0),
    (1.0, 1.0),                                     # empty
    (2.0, 1.0),                                     # reversed
    ("0", 2.0)])
def test_a_range_past_its_limits_is_refused(low, high):
    with pytest.raises(DelayError, match="delay range"):
        delays.check_range(low, high)


def test_a_range_at_its_limits_is_taken():
    delays.check_range(delays.FLOOR_NS, delays.LIMIT_NS)


def test_the_fixed_seed_list_has_at_least_eight_seeds():
    seeds = delays.read_seeds()
    assert len(seeds) >= 8 and seeds == sorted(set(seeds))


@pytest.mark.parametrize("text, match", [
    ("1\n2\nthree\n", "not a seed"),
    ("1\n-2\n", "not a seed"),
    ("1\n2.5\n", "not a seed"),
    ("1\n2\n1\n", "listed twice"),
    ("# only a comment\n\n", "empty"),
    ("", "empty")])
def test_a_garbled_or_empty_seed_list_is_refused(tmp_path, text, match):
    (tmp_path / "seeds").write_text(text)
    with pytest.raises(DelayError, match=match):
        delays.read_seeds(tmp_path / "seeds")


def test_a_missing_seed_list_is_refused(tmp_path):
    with pytest.raises(DelayError, match="no seed list"):
        delays.read_seeds(tmp_path / "none")
    assert bench.main(["unused.v", "--seeds", str(tmp_path / "none")]) == 2


def test_the_loads_of_an_isochronic_fork_share_its_driver_delay(block, cdl):
    _, drawn = delays.annotate(block, cdl, 2, forks=pipeline.ISOCHRONIC)
    for stage in range(1, 5):
        loads = {drawn[(f"s{stage}_reg{b}{r}", "B")] for b in range(2) for r in "tf"}
        assert loads == {delays.draw(2, f"s{stage}_kijoin", "X")}
    _, free = delays.annotate(block, cdl, 2)
    assert len({free[(f"s3_reg{b}{r}", "B")] for b in range(2) for r in "tf"}) == 4


def test_a_fork_whose_driver_is_missing_is_refused(block, cdl):
    with pytest.raises(DelayError, match="no such driver"):
        delays.annotate(block, cdl, 1, forks=(("s*_nojoin", "X"),))


def routed_style(text):
    """The generator's netlist written as OpenROAD writes it: one pin a line, instances in
    another order, escaped names."""
    body = re.findall(r"^    (\S+) (\S+) \((.*)\);$", text, re.M)
    lines = [line for line in text.splitlines() if not re.match(r"^    \S+ \S+ \(.*\);$", line)]
    end = lines.index("endmodule")
    cells = []
    for cell, name, conns in reversed(body):
        pins = ",\n    ".join(conns.split(", "))
        cells.append(f" {cell} \\{name} ({pins});")
    return "\n".join(lines[:end] + cells + lines[end:]) + "\n"


def test_a_routed_style_netlist_draws_every_pin_as_the_generator_does(block, cdl):
    routed = routed_style(block)
    assert routed != block and "\\s3_done (" in routed
    only, differ = delays.same_draw(block, routed, cdl, 6, pipeline.ISOCHRONIC)
    assert only == [] and differ == []
    # one instance renamed: its pins are drawn apart
    only, _ = delays.same_draw(block, routed.replace("\\s3_done ", "\\s3_done_r "), cdl, 6)
    assert "s3_done.A_T" in only and "s3_done_r.A_T" in only


def test_an_unknown_cell_or_a_netlist_without_instances_is_refused(block, cdl):
    with pytest.raises(DelayError, match="av_nokind"):
        delays.annotate(block.replace("av_c2_1 s1_join", "av_nokind_1 s1_join"), cdl, 1)
    with pytest.raises(DelayError, match="no cell instance"):
        delays.annotate("module m (a);\n input a;\nendmodule\n", cdl, 1)
    with pytest.raises(DelayError, match="no module"):
        delays.annotate("garbled", cdl, 1)


def test_the_slowest_pins_come_first_in_either_order():
    # two drivers of out: u1 with pins of 0.5 and 1.5 ns, u2 behind u1's A
    cells = [("kit", "u1", {"A": "n1", "B": "n2", "X": "out"}, ["A", "B"], ["X"]),
             ("kit", "u2", {"A": "n3", "X": "n1"}, ["A"], ["X"])]
    for a, b in ((0.5, 1.5), (1.5, 0.5)):
        drawn = {("u1", "A"): a, ("u1", "B"): b, ("u2", "A"): 1.0}
        top = delays.slowest(cells, drawn, ["out"], count=2)
        assert [ns for _pin, ns, _back in top] == [1.5, 1.0]
        assert top[1] == ("u2.A", 1.0, 2)
    # within one cell back, u2 is out of reach
    top = delays.slowest(cells, drawn, ["out"], count=3, depth=1)
    assert [pin for pin, _ns, _back in top] == ["u1.A", "u1.B"]


def test_a_drawn_delay_shows_up_between_driver_and_pin(block, tmp_path, cdl):
    # the hand check: stage 4's bit 0 true register reads stage 3's through its own element;
    # each edge of the driver's output must reach the pin exactly the drawn delay later
    netlist = tmp_path / "block.v"
    netlist.write_text(block)
    _, drawn = delays.annotate(block, cdl, 1, forks=pipeline.ISOCHRONIC)
    d = drawn[("s4_reg0t", "A")]
    probes = ('always @(dut.s3_reg0t.X) if (released) $display("PROBE driver %b %0.4f", '
              'dut.s3_reg0t.X, $realtime);\n'
              'always @(dut.s4_reg0t.A) if (released) $display("PROBE pin %b %0.4f", '
              'dut.s4_reg0t.A, $realtime);\n')
    got, verdict, out = bench.run(netlist, tmp_path / "run", delay_seed=1, probes=probes)
    assert verdict == "PASS"
    edges = {kind: [(v, float(t)) for v, t in re.findall(rf"PROBE {kind} (\w) ([\d.]+)", out)]
             for kind in ("driver", "pin")}
    assert len(edges["driver"]) >= 20
    # a pin edge before the release may come from a driver edge under reset, so pair from the end
    pairs = list(zip(edges["driver"][-20:], edges["pin"][-20:]))
    for (v_driver, t_driver), (v_pin, t_pin) in pairs:
        assert v_driver == v_pin
        assert t_pin - t_driver == pytest.approx(d, abs=0.001)
    assert got["delay_seed"] == 1
