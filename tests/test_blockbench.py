"""The block's Icarus bench: the generator's netlist passes, and each fault it checks fails it."""
import pytest

from avlatch.fabric import bench, delays, pipeline
from avlatch.fabric.bench import BenchError

CASES = "tests/cases/tb"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ncl_pipeline.v"
    path.write_text(pipeline.pipeline())
    return path


def altered(netlist, old, new, count=1):
    """A copy of the netlist with `old` replaced `count` times (all with count=0)."""
    text = netlist.read_text()
    assert old in text
    copy = netlist.with_name("case.v")
    copy.write_text(text.replace(old, new, count or -1))
    return copy


def without_park(netlist):
    """A copy of the netlist without output bit 1's park drivers."""
    text = "".join(line for line in netlist.read_text().splitlines(keepends=True)
                   if " out_park1t " not in line and " out_park1f " not in line)
    copy = netlist.with_name("case.v")
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("config, invert, enable, carry, invert1", [
    (bench.CONFIG, 0, 1, 0, 1), (bench.CONFIG_INVERT, 1, 1, 1, 0), (bench.CONFIG_PARK, 1, 0, 1, 0)])
def test_generated_block_passes_every_token_in_order(netlist, tmp_path, config, invert, enable,
                                                     carry, invert1):
    got, verdict, _ = bench.run(netlist, tmp_path / "run", config=config)
    assert verdict == "PASS" and got["invert"] == invert and got["enable"] == enable
    assert got["carry"] == carry and got["invert1"] == invert1
    assert got["tokens_sent"] == got["tokens_received"] == bench.COUNT
    assert got["tokens_dropped"] == got["order_errors"] == got["invalid_pairs"] == 0
    assert got["xz_inputs"] == got["park_errors"] == 0


def test_park_drivers_enabled_with_the_output_drivers_fail(netlist, tmp_path):
    # the case: the park drivers take TE from cfg_l1, so both pairs drive together or neither
    case = altered(netlist, ".TE(cfg_n1)", ".TE(cfg_l1)", count=0)
    got, verdict, _ = bench.run(case, tmp_path / "driven", config=bench.CONFIG)
    assert verdict == "FAIL" and got["tokens_dropped"] > 0
    got, verdict, _ = bench.run(case, tmp_path / "parked", config=bench.CONFIG_PARK)
    assert verdict == "FAIL" and got["park_errors"] > 0


def test_a_block_without_park_drivers_floats_when_parked(netlist, tmp_path):
    # the pair reads z from the release on and never changes, so exactly one error is counted
    case = without_park(netlist)
    got, verdict, out = bench.run(case, tmp_path / "parked", config=bench.CONFIG_PARK)
    assert verdict == "FAIL" and got["park_errors"] == 1
    assert "out_t[1] z out_f[1] z" in out
    _got, verdict, _ = bench.run(case, tmp_path / "driven", config=bench.CONFIG)
    assert verdict == "PASS"


def test_an_instance_input_on_the_floating_pair_is_seen_as_z(netlist, tmp_path):
    # the case: no park drivers, and stage 4's completion reads bit 1 at the ports
    case = without_park(netlist)
    text = case.read_text()
    assert ".B_T(s4_t1), .B_F(s4_f1)" in text
    case.write_text(text.replace(".B_T(s4_t1), .B_F(s4_f1)", ".B_T(out_t[1]), .B_F(out_f[1])"))
    got, verdict, out = bench.run(case, tmp_path / "run", config=bench.CONFIG_PARK)
    assert verdict == "FAIL" and got["xz_inputs"] > 0
    assert "s4_done.B_T = z" in out and "s4_done.B_F = z" in out


def test_an_output_driver_on_the_wrong_rail_fails(netlist, tmp_path):
    # the case: out_t[1]'s driver takes the false rail. A DATA1 on bit 1 leaves the pair NULL,
    # so the receiver waits (the first token with tb/config.mem); a DATA0 drives both rails.
    case = altered(netlist, ".A(s4_t1), .TE(cfg_l1)", ".A(s4_f1), .TE(cfg_l1)")
    got, verdict, _ = bench.run(case, tmp_path / "run", config=bench.CONFIG)
    assert verdict == "FAIL" and got["tokens_dropped"] > 0
    got, verdict, _ = bench.run(case, tmp_path / "invert", config=bench.CONFIG_INVERT)
    assert verdict == "FAIL" and got["invalid_pairs"] > 0


def bit_1_zero():
    """Tokens of the bench's seeded file whose bit 1 is 0: where bit 0 leaves as the OR of the
    two bits, a wrong bit 0 shows only in these."""
    lines = bench.tokens(bench.COUNT, bench.SEED).splitlines()[1:]
    return sum(1 for line in lines if line[0] == "0")


def test_a_mux_wired_straight_fails_only_when_it_should_cross(netlist, tmp_path):
    case = altered(netlist, ".A1_T(s1_f0), .A1_F(s1_t0)", ".A1_T(s1_t0), .A1_F(s1_f0)")
    got, verdict, _ = bench.run(case, tmp_path / "invert", config=bench.CONFIG_INVERT)
    assert verdict == "FAIL" and got["order_errors"] == bit_1_zero() > 0
    _got, verdict, _ = bench.run(case, tmp_path / "plain", config=bench.CONFIG)
    assert verdict == "PASS"


def test_a_select_tied_low_fails_when_it_should_cross(netlist, tmp_path):
    case = altered(netlist, ".S(cfg_l0)", ".S(1'b0)")
    got, verdict, _ = bench.run(case, tmp_path / "run", config=bench.CONFIG_INVERT)
    assert verdict == "FAIL" and got["invert"] == 1 and got["order_errors"] == bit_1_zero() > 0


def test_a_carry_of_the_wrong_sense_fails_in_both_senses(netlist, tmp_path):
    # the case: k's rails take latch 2 the wrong way round, so AND and OR trade places
    case = altered(netlist, "s3_kgate_t (.A(cfg_l2)", "s3_kgate_t (.A(cfg_n2)")
    case.write_text(case.read_text().replace("s3_kgate_f (.A(cfg_n2)", "s3_kgate_f (.A(cfg_l2)"))
    for config in (bench.CONFIG, bench.CONFIG_INVERT):
        got, verdict, _ = bench.run(case, tmp_path / config.stem, config=config)
        assert verdict == "FAIL" and got["order_errors"] > 0


def test_a_carry_rail_on_the_wrong_pair_fails(netlist, tmp_path):
    # the case: the true rail's TH23 reads bit 0's false rail
    case = altered(netlist, "s3_maj_t (.A(s2_t0)", "s3_maj_t (.A(s2_f0)")
    for config in (bench.CONFIG, bench.CONFIG_INVERT):
        got, verdict, _ = bench.run(case, tmp_path / config.stem, config=config)
        assert verdict == "FAIL"
        assert got["tokens_dropped"] + got["order_errors"] + got["invalid_pairs"] > 0


def under_draws(case, folder, config, forks=pipeline.ISOCHRONIC):
    """(seed, figures, output) of each failing run of the fixed seed list."""
    failed = []
    for seed in delays.read_seeds():
        got, verdict, out = bench.run(case, folder / f"seed{seed}", config=config,
                                      delay_seed=seed, forks=forks)
        if verdict == "FAIL":
            failed.append((seed, got, out))
    return failed


def test_a_completion_that_ignores_the_carry_fails_under_the_draws(netlist, tmp_path):
    # the case: stage 3's av_cd2_1 reads bit 1 twice, so it acknowledges before the carry (bit
    # 0) is in. It passes with the Liberty's delays alone; a draw whose k arrives late at the
    # carry's TH23 lets stage 2 go NULL before the carry has set, and the wave is lost.
    case = altered(netlist, ".A_T(s3_t0), .A_F(s3_f0)", ".A_T(s3_t1), .A_F(s3_f1)")
    _got, verdict, _ = bench.run(case, tmp_path / "plain", config=bench.CONFIG)
    assert verdict == "PASS"
    failed = under_draws(case, tmp_path, bench.CONFIG)
    assert failed
    seed, got, out = failed[0]
    assert got["tokens_dropped"] > 0 and got["delay_seed"] == seed
    assert f"slowest pins into out_t[0] out_f[0] (wave {got['failed_wave']}, delay seed {seed})" \
        in out


@pytest.mark.xfail(strict=True, reason="listed miss test:blockbench_completion_ignores_bit1: no "
                   "draw of the fixed list fails it, because stage 4's completion reads bit 1")
def test_a_completion_that_ignores_bit_1_fails(netlist, tmp_path):
    # the case: stage 3's av_cd2_1 reads bit 0 twice, so it completes without bit 1
    case = altered(netlist, ".B_T(s3_t1), .B_F(s3_f1)", ".B_T(s3_t0), .B_F(s3_f0)")
    failed = []
    for config in bench.CONFIGS:
        failed += under_draws(case, tmp_path / config.stem, config)
    assert failed


def test_the_ki_fork_must_be_isochronic(netlist, tmp_path):
    # the case that names the fork: with its branches drawn apart, seed 18 gives s3_reg1f's ki
    # 1.863 ns where the other three get less. A wave that leaves bit 1's false rail NULL never
    # acknowledges that branch, so s3_reg1f still sees the last wave's ki = 1 when the next
    # DATA0 arrives. With the cells drawn before 5d8d523 it set while stage 4 still held DATA1
    # and bit 1 went INVALID; with the one-gate av_cd2_1 and av_th23_1 the pipeline stops at
    # wave 3 on bit 1 instead, and 3 of the 64 tokens arrive.
    _got, verdict, _ = bench.run(netlist, tmp_path / "shared", config=bench.CONFIG_INVERT,
                                 delay_seed=18)
    assert verdict == "PASS"
    got, verdict, out = bench.run(netlist, tmp_path / "apart", config=bench.CONFIG_INVERT,
                                  delay_seed=18, forks=())
    assert verdict == "FAIL" and got["failed_pairs"] == 0b10
    assert got["failed_wave"] == 3 and got["tokens_dropped"] > 0
    assert "s3_reg1f.B = 1.863 ns" in out


def test_blockbench_runs_every_configuration(netlist, tmp_path):
    assert bench.main([str(netlist), "--dir", str(tmp_path)]) == 0
    for name in ("config", "config_invert", "config_park"):
        assert (tmp_path / name / "bench.out").is_file()


def test_a_stage_that_ignores_its_acknowledge_drops_tokens(netlist, tmp_path):
    # the case: stage 2's registers take B = 1 instead of their ki
    case = altered(netlist, ".B(s2_ki)", ".B(1'b1)", count=0)
    got, verdict, _ = bench.run(case, tmp_path / "run")
    assert verdict == "FAIL" and got["tokens_dropped"] > 0


def test_an_input_left_open_is_seen_as_z(netlist, tmp_path):
    # the case: one register's acknowledge input unconnected
    case = altered(netlist, ".B(s2_ki)", ".B()")
    got, verdict, out = bench.run(case, tmp_path / "run")
    assert verdict == "FAIL" and got["xz_inputs"] > 0
    assert "s2_reg0t.B = z" in out


def test_an_invalid_input_token_is_counted(netlist, tmp_path):
    # the stimulus: token 6 of the file drives both rails of bit 0 high
    got, verdict, _ = bench.run(netlist, tmp_path / "run", f"{CASES}/invalid_token.mem")
    assert verdict == "FAIL" and got["invalid_pairs"] > 0


def test_an_empty_token_file_fails(netlist, tmp_path):
    (tmp_path / "none.mem").write_text("// no tokens\n")
    got, verdict, _ = bench.run(netlist, tmp_path / "run", tmp_path / "none.mem")
    assert verdict == "FAIL" and got["tokens_sent"] == 0


def test_missing_netlist_or_unknown_cell_is_an_error(netlist, tmp_path):
    with pytest.raises(BenchError):
        bench.run(tmp_path / "none.v", tmp_path / "run")
    case = altered(netlist, "av_c2_1 s1_join", "av_nokind_1 s1_join")
    with pytest.raises(BenchError, match="av_nokind"):
        bench.run(case, tmp_path / "run")


def test_a_netlist_without_a_register_pair_is_an_error(netlist, tmp_path):
    case = altered(netlist, "av_c2r_1 s3_reg1f", "av_c2r_1 s3_regX")
    with pytest.raises(BenchError, match="s3_reg1f"):
        bench.run(case, tmp_path / "run")


GOOD = "\n".join(f"{f} = 0" for f in bench.FIGURES) + "\nRESULT PASS\n"


def test_figures_are_read_back():
    got, verdict = bench.read_figures(GOOD)
    assert verdict == "PASS" and set(got) == set(bench.FIGURES)
    got, _ = bench.read_figures(GOOD.replace("failed_wave = 0", "failed_wave = -1"))
    assert got["failed_wave"] == -1


@pytest.mark.parametrize("text", [
    GOOD.replace("xz_inputs = 0\n", ""),                 # a figure missing
    GOOD.replace("park_errors = 0\n", ""),
    GOOD.replace("delay_seed = 0\n", ""),
    GOOD.replace("RESULT PASS\n", ""),                    # no verdict
    GOOD.replace("order_errors = 0", "order_errors = x"),  # garbled value
    GOOD.replace("RESULT PASS", "RESULT MAYBE"),          # garbled verdict
    ""])
def test_missing_or_garbled_output_is_an_error(text):
    with pytest.raises(BenchError):
        bench.read_figures(text)


def test_configuration_is_written_under_reset_and_read_back(netlist, tmp_path):
    got, verdict, _ = bench.run(netlist, tmp_path / "run")
    assert verdict == "PASS" and got["config_writes"] == 2 and got["config_errors"] == 0


def test_releasing_reset_before_configuring_is_seen(netlist, tmp_path):
    # the stimulus: RESET_B released first; the four unwritten latches read x at the release
    got, verdict, out = bench.run(netlist, tmp_path / "run",
                                  config=f"{CASES}/release_first.mem")
    assert verdict == "FAIL" and got["xz_inputs"] >= 4
    assert got["invert"] == got["enable"] == -1
    assert "cfg0_out.A = x" in out


@pytest.mark.parametrize("text", ["// no steps\n", "hello\n00101\n10000\n"])
def test_a_configuration_without_writes_fails(netlist, tmp_path, text):
    (tmp_path / "case.mem").write_text(text)
    got, verdict, _ = bench.run(netlist, tmp_path / "run", config=tmp_path / "case.mem")
    assert verdict == "FAIL" and got["config_writes"] == 0 and got["invert"] == -1


def test_a_missing_or_doubled_configuration_is_an_error(netlist, tmp_path):
    with pytest.raises(BenchError, match="none.mem"):
        bench.run(netlist, tmp_path / "run", config=tmp_path / "none.mem")
    assert bench.main([str(netlist), "--dir", str(tmp_path), "--config",
                       str(tmp_path / "none.mem")]) == 2
    # two run folders of one name
    (tmp_path / "config.mem").write_text("00101\n10000\n")
    assert bench.main([str(netlist), "--dir", str(tmp_path), "--config", str(bench.CONFIG),
                       "--config", str(tmp_path / "config.mem")]) == 2


def test_a_latch_on_the_wrong_data_bit_fails_the_read_back(netlist, tmp_path):
    # the case: latch 0 takes cfg_d[1]; 0101 and 1010 read back wrong in bit 0
    case = altered(netlist, ".D(cfg_d[0])", ".D(cfg_d[1])")
    got, verdict, _ = bench.run(case, tmp_path / "run")
    assert verdict == "FAIL" and got["config_errors"] == 2
