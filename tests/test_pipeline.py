"""The NCL pipeline block's Verilog: its instances, its kit-only twin and what it refuses."""
import re

import pytest

from avlatch import catalog
from avlatch.fabric import pipeline
from avlatch.fabric.pipeline import BlockError


def instances(text):
    """(cell, name) of every instance line."""
    return re.findall(r"^\s+(\S+) (\S+) \(\.", text, re.M)


def count(text, cell):
    return sum(1 for c, _ in instances(text) if c == cell)


def test_av_block_has_a_register_per_rail_and_a_completion_per_stage():
    # 4 stages x (4 rails: av_c2r_1; one inv_1 ack; the av_c2_4 ki join) = 24; stages 1 and 2's
    # completions of two or2_1 and a C-element (av_c2_1, av_c2_2) = 6 and stages 3 and 4's
    # av_cd2_1 = 2; 4 configuration bits x (av_cfglat_1, buf_1) = 8; the two inverting muxes;
    # the carry's two av_th23_1, two and2_1 and inv_1 = 5; output bit 1's 2 av_sbtbuf_4 and 2
    # av_sbtbuf_2 parks with their conb_1 and inv_1 = 6: 53
    text = pipeline.pipeline()
    assert len(instances(text)) == 53
    assert count(text, "av_drmux2_1") == count(text, "av_drmux2_2") == 1
    assert count(text, "av_sbtbuf_2") == count(text, "av_sbtbuf_4") == 2
    assert count(text, "av_cfglat_1") == 4 and count(text, "sky130_fd_sc_hd__buf_1") == 4
    assert count(text, "av_c2r_1") == 16 and count(text, "av_c2_4") == 4
    assert count(text, "av_c2_1") == count(text, "av_c2_2") == 1
    assert count(text, "av_cd2_1") == 2 and count(text, "av_th23_1") == 2
    assert count(text, "sky130_fd_sc_hd__or2_1") == 4 and count(text, "sky130_fd_sc_hd__inv_1") == 6
    assert count(text, "sky130_fd_sc_hd__and2_1") == 2
    assert count(text, "sky130_fd_sc_hd__conb_1") == 1
    assert {c for c, _ in instances(text)} >= set(catalog.all_cells())


def test_register_takes_the_rail_before_and_the_join_of_both_acknowledges():
    text = pipeline.pipeline()
    assert "av_c2r_1 s2_reg1f (.A(s1_f1), .B(s2_ki), .RESET_B(RESET_B), .X(s2_f1));" in text
    assert "av_c2_4 s2_kijoin (.A(s3_ko), .B(s2_ko), .X(s2_ki));" in text
    assert "av_c2r_1 s4_reg0t (.A(s3_t0), .B(s4_ki), .RESET_B(RESET_B), .X(out_t[0]));" in text
    assert "av_c2_4 s4_kijoin (.A(out_ack), .B(s4_ko), .X(s4_ki));" in text
    assert "sky130_fd_sc_hd__inv_1 s1_ack (.A(s1_c), .Y(in_ack));" in text
    assert "av_c2_4 s1_kijoin (.A(s2_ko), .B(in_ack), .X(s1_ki));" in text
    # each ki drives exactly its stage's four registers and nothing else
    for s in range(1, 5):
        assert text.count(f".B(s{s}_ki)") == 4 and text.count(f"(s{s}_ki)") == 5


def test_bit_0_reaches_stage_2_through_the_mux_that_latch_0_selects():
    text = pipeline.pipeline()
    assert ("av_drmux2_1 s2_invert0 (.A0_T(s1_t0), .A0_F(s1_f0), .A1_T(s1_f0), .A1_F(s1_t0), "
            ".S(cfg_l0), .X_T(s2_in_t0), .X_F(s2_in_f0));") in text
    assert "av_c2r_1 s2_reg0f (.A(s2_in_f0), .B(s2_ki), .RESET_B(RESET_B), .X(s2_f0));" in text
    assert "sky130_fd_sc_hd__or2_1 s1_done0 (.A(s1_t0), .B(s1_f0), .X(s1_v0));" in text


def test_output_bit_1_is_driven_while_latch_1_holds_1_and_parked_at_null_while_0():
    text = pipeline.pipeline()
    assert "av_c2r_1 s4_reg1t (.A(s3_t1), .B(s4_ki), .RESET_B(RESET_B), .X(s4_t1));" in text
    assert ("av_cd2_1 s4_done (.A_T(out_t[0]), .A_F(out_f[0]), .B_T(s4_t1), .B_F(s4_f1), "
            ".X(s4_c));") in text
    assert "av_sbtbuf_4 out_drive1t (.A(s4_t1), .TE(cfg_l1), .Z(out_t[1]));" in text
    assert "av_sbtbuf_4 out_drive1f (.A(s4_f1), .TE(cfg_l1), .Z(out_f[1]));" in text
    assert "av_sbtbuf_2 out_park1t (.A(out_null), .TE(cfg_n1), .Z(out_t[1]));" in text
    assert "av_sbtbuf_2 out_park1f (.A(out_null), .TE(cfg_n1), .Z(out_f[1]));" in text
    assert "sky130_fd_sc_hd__conb_1 out_tie (.HI(), .LO(out_null));" in text
    assert "sky130_fd_sc_hd__inv_1 out_park1_enable (.A(cfg_l1), .Y(cfg_n1));" in text
    # every other instance reads the register outputs, never the port pair
    assert text.count("(out_t[1])") == 2 and text.count("(out_f[1])") == 2


def test_kit_twin_replaces_each_av_cell_by_its_catalog_wrapper():
    # av_c2r_1 -> maj3_1 + and2_1 (16 each); av_c2_1 -> maj3_1 fed back; av_cd2_1 -> two
    # or2_1 and maj3_1 fed back (2); av_th23_1 -> maj3_1, or3_1 and a21o_1 (2): 21 maj3_1;
    # av_c2_2 and av_c2_4 -> maj3_2 and maj3_4 fed back; 18 and2_1 with the carry's two, 8
    # or2_1 with stages 1 and 2's four
    text = pipeline.pipeline(twin=True)
    for cell in catalog.all_cells():
        assert count(text, cell) == 0
    assert count(text, "sky130_fd_sc_hd__dlxtp_1") == 4
    assert "sky130_fd_sc_hd__dlxtp_1 cfg2_lat (.D(cfg_d[2]), .GATE(cfg_we), .Q(cfg_l2));" in text
    assert count(text, "sky130_fd_sc_hd__maj3_1") == 21
    assert count(text, "sky130_fd_sc_hd__maj3_2") == 1 and count(text, "sky130_fd_sc_hd__maj3_4") == 4
    assert count(text, "sky130_fd_sc_hd__and2_1") == 18
    assert count(text, "sky130_fd_sc_hd__or2_1") == 8
    assert count(text, "sky130_fd_sc_hd__or3_1") == count(text, "sky130_fd_sc_hd__a21o_1") == 2
    assert ("sky130_fd_sc_hd__maj3_1 s2_reg1f_maj (.A(s1_f1), .B(s2_ki), .C(s2_reg1f_fb_net), "
            ".X(s2_f1));") in text
    assert ("sky130_fd_sc_hd__maj3_4 s2_kijoin_maj (.A(s3_ko), .B(s2_ko), .C(s2_ki), "
            ".X(s2_ki));") in text
    assert "sky130_fd_sc_hd__maj3_2 s2_join_maj (.A(s2_v0), .B(s2_v1), .C(s2_c), .X(s2_c));" in text
    assert "sky130_fd_sc_hd__and2_1 s2_reg1f_and (.A(s2_f1), .B(RESET_B), .X(s2_reg1f_fb_net));" in text
    assert "sky130_fd_sc_hd__maj3_1 s1_join_maj (.A(s1_v0), .B(s1_v1), .C(s1_c), .X(s1_c));" in text
    assert ("sky130_fd_sc_hd__or2_1 s3_done_b (.A(s3_t1), .B(s3_f1), .X(s3_done_b_net));") in text
    assert ("sky130_fd_sc_hd__maj3_1 s3_done_maj (.A(s3_done_a_net), .B(s3_done_b_net), .C(s3_c), "
            ".X(s3_c));") in text
    assert ("sky130_fd_sc_hd__a21o_1 s3_maj_t_ao (.A1(s3_carry_t), .A2(s3_maj_t_o_net), "
            ".B1(s3_maj_t_m_net), .X(s3_carry_t));") in text
    # av_drmux2_1 and av_drmux2_2 -> two mux2_1 or two mux2_2 sharing S
    assert count(text, "sky130_fd_sc_hd__mux2_1") == count(text, "sky130_fd_sc_hd__mux2_2") == 2
    assert ("sky130_fd_sc_hd__mux2_1 s2_invert0_f (.A0(s1_f0), .A1(s1_t0), .S(cfg_l0), "
            ".X(s2_in_f0));") in text
    assert ("sky130_fd_sc_hd__mux2_2 s3_invert1_t (.A0(s2_t1), .A1(s2_f1), .S(cfg_l3), "
            ".X(s3_in_t1));") in text
    # av_sbtbuf_2 and av_sbtbuf_4 -> inv_1 on TE into ebufn_2's or ebufn_4's TE_B; inv_1: 4
    # acks, the park enable, k's inverse and 4 more
    assert count(text, "sky130_fd_sc_hd__ebufn_2") == count(text, "sky130_fd_sc_hd__ebufn_4") == 2
    assert count(text, "sky130_fd_sc_hd__inv_1") == 10
    assert "sky130_fd_sc_hd__inv_1 out_park1f_inv (.A(cfg_n1), .Y(out_park1f_te_b_net));" in text
    assert ("sky130_fd_sc_hd__ebufn_2 out_park1f_buf (.A(out_null), .TE_B(out_park1f_te_b_net), "
            ".Z(out_f[1]));") in text


@pytest.mark.parametrize("stages, bits", [(0, 2), (1, 2), (4, 1), (4, 3)])
def test_a_block_that_cannot_be_built_fails(stages, bits):
    with pytest.raises(BlockError):
        pipeline.pipeline(stages, bits)


def test_a_kit_without_the_completion_gate_fails():
    cdl = ".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    with pytest.raises(BlockError, match="or2_1"):
        pipeline.pipeline(cdl_text=cdl)


def test_a_library_cell_left_out_of_the_block_fails(monkeypatch):
    monkeypatch.setitem(catalog.CELL_TYPES, "av_nokind", catalog.CELL_TYPES["av_c2"])
    monkeypatch.setattr(pipeline, "all_cells",
                        lambda: ["av_c2_1", "av_c2r_1", "av_cfglat_1", "av_nokind_1"])
    with pytest.raises(BlockError, match="av_nokind_1"):
        pipeline.pipeline()


def test_floorplan_is_the_smallest_core_of_whole_rows_and_sites_at_70_percent():
    # 10 cells of 4.6 x 2.72 um = 125.12 um2; each row adds 1 tap (0.46 x 2.72 = 1.2512 um2)
    # while the core is under 14 um wide, 2 up to 28 um. Worked by hand:
    # 5 rows (13.6 um): (125.12 + 5 x 1.2512) / 0.7 / 13.6 = 13.80 um = 30 sites, exactly 70%
    #   (taken), 187.68 um2; 29 sites would be 72.4%;
    # 4 rows (10.88 um): over 14 um wide, 2 taps a row: 39 sites, 195.19 um2;
    # 6 rows (16.32 um): 26 sites, 195.19 um2; 3 rows: 2.8 times wider than high, left out.
    text = "\n".join(f"    av_c2r_1 i{k} (.A(a));" for k in range(10))
    core, die, placed, core_um2 = pipeline.floorplan(text, {"av_c2r_1": (4.6, 2.72)})
    assert core == "2.76 2.72 16.56 16.32"          # 30 sites x 5 rows
    assert core_um2 == pytest.approx(187.68)
    assert placed == pytest.approx(125.12 + 5 * 1.2512)
    assert die == "0.00 0.00 19.32 19.04"
    # one cell more no longer fits 5 x 30 at 70%
    core, _die, _placed, _a = pipeline.floorplan(text + "\n    av_c2r_1 i10 (.A(a));",
                                                  {"av_c2r_1": (4.6, 2.72)})
    assert core != "2.76 2.72 16.56 16.32"


def test_floorplan_of_a_cell_without_a_size_fails():
    with pytest.raises(BlockError, match="no LEF size for av_c2r_1"):
        pipeline.floorplan("    av_c2r_1 i0 (.A(a));", {})


def test_bit_0_enters_stage_3_as_the_carry_of_stage_2s_bits_and_latch_2():
    # a TH23 per rail over stage 2's bit 0, bit 1 as it enters stage 3 (through the mux that
    # latch 3 selects) and k, whose rails are latch 2 (or its inverse) gated by stage 2's
    # completion; stages 3 and 4 complete with one av_cd2_1 each
    text = pipeline.pipeline()
    assert "av_th23_1 s3_maj_t (.A(s2_t0), .B(s3_in_t1), .C(s3_k_t), .X(s3_carry_t));" in text
    assert "av_th23_1 s3_maj_f (.A(s2_f0), .B(s3_in_f1), .C(s3_k_f), .X(s3_carry_f));" in text
    assert "sky130_fd_sc_hd__and2_1 s3_kgate_t (.A(cfg_l2), .B(s2_c), .X(s3_k_t));" in text
    assert "sky130_fd_sc_hd__and2_1 s3_kgate_f (.A(cfg_n2), .B(s2_c), .X(s3_k_f));" in text
    assert "sky130_fd_sc_hd__inv_1 s3_k_invert (.A(cfg_l2), .Y(cfg_n2));" in text
    assert "av_c2r_1 s3_reg0t (.A(s3_carry_t), .B(s3_ki), .RESET_B(RESET_B), .X(s3_t0));" in text
    assert "av_c2r_1 s3_reg1f (.A(s3_in_f1), .B(s3_ki), .RESET_B(RESET_B), .X(s3_f1));" in text
    assert ("av_cd2_1 s3_done (.A_T(s3_t0), .A_F(s3_f0), .B_T(s3_t1), .B_F(s3_f1), .X(s3_c));"
            in text)
    assert "av_c2_2 s2_join (.A(s2_v0), .B(s2_v1), .X(s2_c));" in text


def test_bit_1_reaches_stage_3_through_the_drive_2_mux_that_latch_3_selects():
    # its rails drive stage 3's registers and the carry's TH23s
    text = pipeline.pipeline()
    assert ("av_drmux2_2 s3_invert1 (.A0_T(s2_t1), .A0_F(s2_f1), .A1_T(s2_f1), .A1_F(s2_t1), "
            ".S(cfg_l3), .X_T(s3_in_t1), .X_F(s3_in_f1));") in text
    assert text.count("(s3_in_t1)") == text.count("(s3_in_f1)") == 3
