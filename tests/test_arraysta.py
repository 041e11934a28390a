"""OpenSTA's latency and cycle of a routed array: the output's reader, and a missing input."""
import subprocess

import pytest

from avlatch.fabric import arraysta
from avlatch.fabric.arraysta import StaError

OUT = "data_to_output = 2.5758\ndata_to_ack = 2.0749\nnull_to_ack = 3.0467\n"


def test_the_cycle_is_the_sum_of_both_acknowledge_paths():
    # the routed av array of this study's first trial: 2.0749 + 3.0467 = 5.1216 ns
    got = arraysta.figures(OUT)
    assert got == {"latency_ns": 2.5758, "cycle_ns": pytest.approx(5.1216, abs=1e-9)}


@pytest.mark.parametrize("text, match", [
    (OUT.replace("null_to_ack = 3.0467\n", ""), "no null_to_ack"),
    (OUT.replace("3.0467", "none"), "found no such path"),
    (OUT + "Error: something\n", "unread line"),
    ("", "no data_to_output")])
def test_a_missing_or_garbled_output_fails(text, match):
    with pytest.raises(StaError, match=match):
        arraysta.figures(text)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(StaError, match="missing"):
        arraysta.run(tmp_path, [tmp_path / "none.lib"])


def test_a_run_that_does_not_end_fails(tmp_path, monkeypatch):
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc", "own.lib"):
        (tmp_path / name).write_text("")

    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs.get("timeout"))
    monkeypatch.setattr(arraysta.shutil, "which", lambda name: "/bin/" + name)
    monkeypatch.setattr(arraysta.subprocess, "run", hang)
    with pytest.raises(StaError, match="did not end"):
        arraysta.run(tmp_path, [tmp_path / "own.lib"])
