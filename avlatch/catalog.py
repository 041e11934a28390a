"""Cell types of the library: ports, function, transistor networks, drives and layout path.

A network is a series-parallel expression over gate nets: a net name is one transistor,
("S", a, b, ...) puts its parts in series, ("P", a, b, ...) in parallel. Each stage drives one
node: its nfet network pulls the node to VGND, its pfet network pulls it to VPWR.
"""
from dataclasses import dataclass, field

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")   # hd order of the supply ports (architecture section 1)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L_UM = 0.15                                  # gate length, poly.1a


class CatalogError(Exception):
    """An unknown cell type, drive or malformed entry."""


@dataclass(frozen=True)
class Stage:
    out: str        # node driven
    nfets: object   # pull-down network (conducts to VGND)
    pfets: object   # pull-up network (conducts to VPWR)
    wn: float       # nfet width, um
    wp: float       # pfet width, um


@dataclass(frozen=True)
class CellType:
    name: str
    inputs: tuple
    outputs: tuple
    function: str                 # in words, as architecture section 2 states it
    set_when: str                 # boolean expression over inputs: output goes to 1
    reset_when: str               # output goes to 0; otherwise it holds
    stages: object                # drive (int) -> tuple of Stage, in order
    layout_path: dict             # drive -> "lclayout" or "fallback", committed (DR-2)
    state_node: str = ""          # labelled in the layout for the active-hold bench
    state_inverts: object = None  # True where the state node holds the output's inverse
    kit_equivalent: str = ""
    kit_axes: str = ""            # kit cell whose 7 x 7 slew and load axes the tables take
    kit_cells: tuple = ()         # kit cells of the kit-only equivalent
    kit_wrapper: tuple = ()       # its instance lines, on the av cell's port names
    legal: str = "1"              # input vectors the cell may see (signoff's `legal`)
    extra: dict = field(default_factory=dict)

    @property
    def ports(self):
        """hd port order: inputs, VGND VNB VPB VPWR, outputs (DR-8)."""
        return self.inputs + SUPPLIES + self.outputs


def _c2_stages(drive):
    # TH22: the inverting mirror majority gate maj(A, B, X) on the state node st (10T), then the
    # output inverter st -> X; the feedback input X of the mirror gate is the cell's output.
    maj = ("P", ("S", "A", "B"), ("S", "X", ("P", "A", "B")))
    out_w = {1: (0.65, 1.0), 2: (1.3, 2.0), 4: (2.6, 4.0)}[drive]   # the kit's inv_1 widths, scaled
    return (
        Stage(out="st", nfets=maj, pfets=maj, wn=0.42, wp=0.42),
        Stage(out="X", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
    )


CELL_TYPES = {
    "av_c2": CellType(
        name="av_c2",
        inputs=("A", "B"),
        outputs=("X",),
        function="TH22 Muller C-element: X rises when A = B = 1, falls when A = B = 0, else holds",
        set_when="A & B",
        reset_when="!A & !B",
        stages={1: _c2_stages(1)},
        layout_path={1: "fallback"},
        state_node="st",
        state_inverts=True,       # st drives X through the output inverter
        kit_equivalent="sky130_fd_sc_hd__maj3_1 with X fed back to C",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__maj3_1",),
        kit_wrapper=("xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1",),
    ),
}


def cell_type(name):
    try:
        return CELL_TYPES[name]
    except KeyError:
        known = ", ".join(sorted(CELL_TYPES))
        raise CatalogError(f"unknown cell type {name!r} (known: {known})") from None


def split_cell(cell):
    """'av_c2_1' -> ('av_c2', 1)."""
    base, _, drive = cell.rpartition("_")
    if not base or not drive.isdigit():
        raise CatalogError(f"cell name {cell!r} is not TYPE_DRIVE")
    return base, int(drive)


def lookup(cell_or_type, drive=None):
    """The CellType and drive of 'av_c2_1' or ('av_c2', 1); unknown ones raise CatalogError."""
    if drive is None:
        cell_or_type, drive = split_cell(cell_or_type)
    ct = cell_type(cell_or_type)
    if drive not in ct.stages:
        have = ", ".join(str(d) for d in sorted(ct.stages))
        raise CatalogError(f"{ct.name} has no drive {drive} (drives: {have})")
    return ct, drive


def all_cells():
    """Every cell of the catalog, as TYPE_DRIVE names."""
    return [f"{t}_{d}" for t, ct in sorted(CELL_TYPES.items()) for d in sorted(ct.stages)]
