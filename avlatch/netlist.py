"""Function -> transistor decks: the CDL (for LVS and characterisation) and the lclayout deck.

Both decks come from one list of devices (DR-1): the CDL has X cards with the kit's
sky130_fd_pr device names, W and L in um and the hd ports; the lclayout deck has M cards with
models nfet/pfet (lclayout types a device by the first letter of its model), W and L with the u
suffix, and no VNB/VPB ports (lclayout would take them as signal pins).
"""
from dataclasses import dataclass

from .catalog import L_UM, NFET, PFET, lookup

HEADER = "* {cell}: {what}, written by avlatch.netlist from avlatch/catalog.py; do not edit\n"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # "n" or "p"
    d: str
    g: str
    s: str
    b: str          # VNB or VPB
    w: float        # um
    l: float        # um


def _expand(expr, top, rail, kind, w, bulk, devices, fresh):
    """Devices of a series-parallel network between node top and node rail."""
    if isinstance(expr, str):
        devices.append(Device(f"M{kind.upper()}{len(devices)}", kind, top, expr, rail, bulk, w, L_UM))
        return
    op, *parts = expr
    if op == "P":
        for part in parts:
            _expand(part, top, rail, kind, w, bulk, devices, fresh)
    elif op == "S":
        node = top
        for i, part in enumerate(parts):
            nxt = rail if i == len(parts) - 1 else fresh(kind)
            _expand(part, node, nxt, kind, w, bulk, devices, fresh)
            node = nxt
    else:
        raise ValueError(f"network operator {op!r} is neither 'S' nor 'P'")


def devices(cell):
    """The transistors of a cell such as 'av_c2_1', from its function's networks."""
    ct, drive = lookup(cell)
    counters = {"n": 0, "p": 0}

    def fresh(kind):
        counters[kind] += 1
        return f"{kind}{counters[kind]}"

    nmos, pmos = [], []
    for stage in ct.stages[drive]:
        _expand(stage.nfets, stage.out, "VGND", "n", stage.wn, "VNB", nmos, fresh)
        _expand(stage.pfets, stage.out, "VPWR", "p", stage.wp, "VPB", pmos, fresh)
    return nmos + pmos


def _leaves(expr):
    return 1 if isinstance(expr, str) else sum(_leaves(part) for part in expr[1:])


def stages_of(cell):
    """{device name: the node its stage drives}, as devices() names them."""
    ct, drive = lookup(cell)
    out, count = {}, {"n": 0, "p": 0}
    for stage in ct.stages[drive]:
        for kind, network in (("n", stage.nfets), ("p", stage.pfets)):
            for _ in range(_leaves(network)):
                out[f"M{kind.upper()}{count[kind]}"] = stage.out
                count[kind] += 1
    return out


def _um(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def cdl(cell):
    """The CDL deck: .subckt with the hd port order (inputs, VGND VNB VPB VPWR, outputs)."""
    ct, _ = lookup(cell)
    lines = [HEADER.format(cell=cell, what="CDL"),
             f".SUBCKT {cell} {' '.join(ct.ports)}\n",
             f"*.PININFO {' '.join(p + (':O' if p in ct.outputs else ':I') for p in ct.ports)}\n"]
    for dev in devices(cell):
        model = NFET if dev.kind == "n" else PFET
        lines.append(f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {model} w={_um(dev.w)} l={_um(dev.l)}\n")
    lines.append(f".ENDS {cell}\n")
    return "".join(lines)


def lclayout_deck(cell):
    """The lclayout deck: M cards, models nfet/pfet, W/L with u, bulks on VGND/VPWR."""
    ct, _ = lookup(cell)
    ports = ct.inputs + ("VGND", "VPWR") + ct.outputs
    lines = [HEADER.format(cell=cell, what="lclayout netlist"), f".subckt {cell} {' '.join(ports)}\n"]
    for dev in devices(cell):
        model, bulk = ("nfet", "VGND") if dev.kind == "n" else ("pfet", "VPWR")
        lines.append(f"{dev.name} {dev.d} {dev.g} {dev.s} {bulk} {model} W={_um(dev.w)}u L={_um(dev.l)}u\n")
    lines.append(f".ends {cell}\n")
    return "".join(lines)


def main(argv=None):
    """`python -m avlatch.netlist TYPE --drive N [--cdl F] [--lclayout F]`: write the decks."""
    import argparse
    import sys

    from .catalog import CatalogError

    ap = argparse.ArgumentParser(prog="avlatch netlist", description=main.__doc__)
    ap.add_argument("cell_type")
    ap.add_argument("--drive", type=int, required=True)
    ap.add_argument("--cdl", help="CDL output path")
    ap.add_argument("--lclayout", help="lclayout deck output path")
    args = ap.parse_args(argv)
    try:
        ct, drive = lookup(args.cell_type, args.drive)
    except CatalogError as err:
        print(f"avlatch netlist: {err}; nothing written", file=sys.stderr)
        return 2
    cell = f"{ct.name}_{drive}"
    for path, text in ((args.cdl, cdl), (args.lclayout, lclayout_deck)):
        if path:
            with open(path, "w") as f:
                f.write(text(cell))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
