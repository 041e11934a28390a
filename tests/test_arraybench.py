"""The array's Icarus bench: the clean array passes the five configurations, and each planted
fault of tests/faults/fabric_*.patch, applied to a copy of the project, fails it."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from avlatch.fabric import array, arraybench, config, delays
from avlatch.fabric.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"with (\w+), (no draw|delay seed (\d+)): RESULT (PASS|FAIL)")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "ncl_array.v"
    path.write_text(array.array())
    return path


@pytest.mark.parametrize("name", ["xor", "fanout", "late_carry", "south", "carry_unused"])
def test_the_clean_array_passes_each_configuration(netlist, tmp_path, name):
    got, verdict, _ = arraybench.run(netlist, tmp_path, f"tb/array/{name}.toml")
    assert verdict == "PASS" and got["waves"] >= 32
    assert got["waves_received"] == got["waves_sent"] == got["waves"]
    assert got["waves_lost"] == got["waves_extra"] == got["wrong_values"] == 0
    assert got["invalid_pairs"] == got["xz_inputs"] == 0 and got["config_writes"] == 4


def faulted(tmp_path, patch, descriptions):
    """(description, seed or None, verdict) of every run of the fixed list on a copy of the
    project with the patch applied, and the bench's output."""
    copy = tmp_path / "copy"
    for part in ("avlatch", "tb", "views/verilog"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / patch) as stream:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=stream, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "avlatch", "array", "--out", "arr.v"], cwd=copy,
                   env=env, check=True, capture_output=True)
    args = [a for d in descriptions for a in ("--description", f"tb/array/{d}.toml")]
    bench = subprocess.run([sys.executable, "-m", "avlatch", "arraybench", "arr.v", "--dir", "run",
                            "--jobs", "2", *args], cwd=copy, env=env, capture_output=True,
                           text=True)
    assert bench.returncode in (0, 1), bench.stderr
    runs = [(d, int(s) if s else None, v) for d, _l, s, v in RESULT.findall(bench.stdout)]
    assert len(runs) == len(descriptions) * (1 + len(delays.read_seeds()))
    return runs, bench.stdout, copy


def failing(runs, description):
    return [seed for d, seed, verdict in runs if d == description and verdict == "FAIL"]


def test_ki_without_the_tiles_own_ko_fails_carry_unused(tmp_path):
    # R4-1, R4-2: T01 takes f, ki00 falls, and co_reg00 can no longer take the late carry
    runs, out, _ = faulted(tmp_path, "fabric_ki_without_ko.patch", ["carry_unused"])
    assert None in failing(runs, "carry_unused")
    assert "waves_lost = " in out


def test_a_join_that_ignores_use_s_fails_fanout(tmp_path):
    runs, _out, _ = faulted(tmp_path, "fabric_join_ignores_use_s.patch", ["fanout"])
    assert failing(runs, "fanout")


def test_ko_without_the_carry_fails_late_carry(tmp_path):
    runs, _out, _ = faulted(tmp_path, "fabric_ko_without_carry.patch", ["late_carry"])
    assert None in failing(runs, "late_carry")


def test_crossed_carry_rails_into_t11_fail_south(tmp_path):
    runs, out, _ = faulted(tmp_path, "fabric_carry_rails_crossed.patch", ["south"])
    assert None in failing(runs, "south")
    assert "wrong_values = " in out


def test_releasing_reset_before_the_configuration_fails_the_xz_check(tmp_path):
    runs, _out, copy = faulted(tmp_path, "fabric_reset_before_config.patch", ["xor"])
    assert None in failing(runs, "xor")
    text = (copy / "run" / "xor" / "bench.out").read_text()
    assert int(re.search(r"xz_inputs = (\d+)", text).group(1)) > 0
    assert "t00_sela.S = x" in text


def test_a_completion_that_ignores_f_fails(tmp_path):
    runs, _out, _ = faulted(tmp_path, "fabric_completion_ignores_f.patch", ["xor"])
    assert failing(runs, "xor")


def test_a_completion_that_ignores_the_carry_fails_late_carry(tmp_path):
    # P7-1: only late_carry reads a carry out of the array (co_0), and that is where it shows
    runs, out, _ = faulted(tmp_path, "fabric_completion_ignores_carry.patch", ["late_carry"])
    seeds = failing(runs, "late_carry")
    assert seeds and [s for s in seeds if s is not None]
    assert "slowest pins into" in out


def test_every_fabric_fault_says_it_is_a_test_bug():
    for patch in sorted((ROOT / "tests" / "faults").glob("fabric_*.patch")):
        assert "deliberate test bug" in patch.read_text().splitlines()[0]


def test_the_waves_take_every_combination_of_the_live_inputs():
    cfg = config.read("tb/array/late_carry.toml")
    waves = arraybench.waves(cfg)
    assert len(waves) == 32
    seen = {tuple(w[i] for i in cfg.live_inputs) for w in waves[:16]}
    assert len(seen) == 16                           # every one of the 2^4 in each round
    assert waves == arraybench.waves(cfg) and waves != arraybench.waves(cfg, seed=2)


def test_the_vectors_carry_the_reference():
    cfg = config.read("tb/array/xor.toml")
    lines = arraybench.vectors(cfg).splitlines()[1:]
    for line in lines:
        inputs, outputs = int(line[6:], 2), int(line[:6], 2)
        x0, y0 = inputs & 1, inputs >> 2 & 1
        assert outputs == (x0 ^ y0)                  # z_0 alone


def test_a_missing_or_garbled_description_is_an_error(netlist, tmp_path):
    with pytest.raises(BenchError, match="no description"):
        arraybench.run(netlist, tmp_path, tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[T00]\nf = 'a'\n")
    with pytest.raises(BenchError, match="input a has no source"):
        arraybench.run(netlist, tmp_path, tmp_path / "bad.toml")


GOOD = "\n".join(f"{f} = 0" for f in arraybench.FIGURES) + "\nRESULT PASS\n"


@pytest.mark.parametrize("text", [GOOD.replace("waves_lost = 0\n", ""),
                                  GOOD.replace("wrong_values = 0", "wrong_values = ?"),
                                  GOOD.replace("RESULT PASS\n", ""), ""])
def test_missing_or_garbled_figures_are_an_error(text):
    with pytest.raises(BenchError):
        arraybench.read_figures(text, arraybench.FIGURES)
