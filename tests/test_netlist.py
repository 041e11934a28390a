"""The two decks written from one function (DR-1), the hd port order (DR-8), bad requests."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from avlatch import catalog, netlist

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


def _row(kind, d, g, s, bulk, w, l):
    """One device, comparable across readers: SPICE names are case-blind, drain and source swap."""
    ends = tuple(sorted((d.upper(), s.upper())))
    return (kind, ends, g.upper(), bulk.upper(), round(w, 4), round(l, 4))


def cdl_devices(text):
    """(kind, d, g, s, bulk, w, l) of each X card of a CDL deck; bulks named as in lclayout's."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, d, g, s, b, model, *params = line.split()
        kv = dict(p.split("=") for p in params)
        kind = {"sky130_fd_pr__nfet_01v8": "NMOS", "sky130_fd_pr__pfet_01v8_hvt": "PMOS"}[model]
        bulk = {"VNB": "VGND", "VPB": "VPWR"}[b]
        rows.append(_row(kind, d, g, s, bulk, float(kv["w"]), float(kv["l"])))
    return sorted(rows)


def lclayout_devices(text, tmp_path):
    """The same rows from the lclayout deck, read through KLayout's SPICE reader as lclayout
    reads it: NMOS only for a model starting with n, W and L in um."""
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    nl = db.Netlist()
    nl.read(str(deck), db.NetlistSpiceReader())
    circuits = list(nl.each_circuit())
    assert len(circuits) == 1
    rows = []
    for dev in circuits[0].each_device():
        kind = "NMOS" if dev.device_class().name.lower().startswith("n") else "PMOS"
        net = lambda t: dev.net_for_terminal(t).name
        rows.append(_row(kind, net("D"), net("G"), net("S"), net("B"),
                         dev.parameter("W"), dev.parameter("L")))
    return sorted(rows)


@pytest.mark.parametrize("cell", catalog.all_cells())
def test_both_decks_hold_the_same_devices(cell, tmp_path):
    cdl_rows = cdl_devices(netlist.cdl(cell))
    lcl_rows = lclayout_devices(netlist.lclayout_deck(cell), tmp_path)
    assert len(cdl_rows) == len(lcl_rows) > 0
    assert cdl_rows == lcl_rows


def test_device_compare_sees_a_changed_width(tmp_path):
    """The comparison is not blind: one W changed in the lclayout deck makes the rows differ."""
    cell = catalog.all_cells()[0]
    deck = netlist.lclayout_deck(cell).replace("W=0.42u", "W=0.43u", 1)
    assert cdl_devices(netlist.cdl(cell)) != lclayout_devices(deck, tmp_path)


def hd_port_order_ok(ports, directions):
    """The kit's rule: inputs, then VGND VNB VPB VPWR, then outputs."""
    i = next((k for k, p in enumerate(ports) if p in SUPPLIES), None)
    if i is None or ports[i:i + 4] != SUPPLIES:
        return False
    return (all(directions[p] == "I" for p in ports[:i])
            and all(directions[p] == "O" for p in ports[i + 4:]) and len(ports[i + 4:]) > 0)


def subckt_ports(text):
    head = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    dirs = dict(tok.split(":") for tok in info.group(1).split())
    return head.group(2).split(), dirs


@pytest.mark.parametrize("cell", catalog.all_cells())
def test_cdl_port_order_is_the_kits(cell):
    ports, dirs = subckt_ports(netlist.cdl(cell))
    assert hd_port_order_ok(ports, dirs), ports


def test_port_rule_holds_on_kit_cells_and_refuses_the_old_order():
    """The rule read from the kit's maj3_1, and the order the plan first had (DR-8) refused."""
    assert hd_port_order_ok("A B C VGND VNB VPB VPWR X".split(), {p: "O" if p == "X" else "I" for p in "A B C VGND VNB VPB VPWR X".split()})
    old = "A B X VGND VNB VPB VPWR".split()
    assert not hd_port_order_ok(old, {p: "O" if p == "X" else "I" for p in old})


@pytest.mark.parametrize("args", [["av_nokind", "--drive", "1"], ["av_c2", "--drive", "3"]])
def test_unknown_type_or_drive_fails_and_writes_nothing(args, tmp_path):
    out = tmp_path / "x.cdl"
    run = subprocess.run([sys.executable, "-m", "avlatch.netlist", *args, "--cdl", str(out),
                          "--lclayout", str(tmp_path / "x.sp")],
                         capture_output=True, text=True, cwd=tmp_path,
                         env={"PYTHONPATH": str(__import__("conftest").ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "unknown cell type" in run.stderr or "has no drive" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_unknown_network_operator_fails():
    with pytest.raises(ValueError):
        netlist._expand(("X", "A"), "st", "VGND", "n", 0.42, "VNB", [], lambda k: "n1")
