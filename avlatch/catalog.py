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
    layout_order: dict = field(default_factory=dict)
                                  # drive -> (gate columns, sites): the fallback placement to try
                                  # first, the one its full search found (the search follows)
    state_node: str = ""          # labelled in the layout for the active-hold bench
    state_inverts: object = None  # True where the state node holds the output's inverse
    storage_nodes: tuple = ()     # (node, inverts) of every storage node, where there are several
    latch: tuple = ()             # (data pin, enable pin) of a latch: Liberty latch group, setup,
                                  # hold and pulse width (avlatch/characterize/constraints.py)
    kit_equivalent: str = ""
    kit_axes: str = ""            # kit cell whose 7 x 7 slew and load axes the tables take
    kit_cells: tuple = ()         # kit cells of the kit-only equivalent
    kit_wrapper: tuple = ()       # its instance lines, on the av cell's port names
    legal: str = "1"              # input vectors the cell may see (signoff's `legal`)
    extra: dict = field(default_factory=dict)

    @property
    def hold_nodes(self):
        """(node, inverts) of each node the active-hold bench starts off its rail, each labelled
        in the layout: storage_nodes, else the one state_node."""
        if self.storage_nodes:
            return tuple(self.storage_nodes)
        return ((self.state_node, self.state_inverts),) if self.state_node else ()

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


def _c2r_stages(drive):
    # TH22 with reset to NULL: av_c2's mirror gate on st, with an nfet gated by RESET_B in series
    # with its whole pull-down, at the st end, and a pfet gated by RESET_B that pulls st to VPWR
    # (X = 0). With the nfet at the st end the two rows share a gate order, and a 10-site
    # placement routes; with it in the feedback branch only (the data path A & B -> st left as
    # av_c2's) none of the first 48 placements routed: the one of 10 sites, 45 of the 48 of 11
    # and 2 of 12 (a scratch search of 2026-12-20 on 4 cores, stopped after 4 minutes).
    # Widths 0.55 um (av_c2's 0.42 + 30%) for the three-high nfet stack and the heavier st node.
    # Scratch `avlatch compare` runs of 2026-12-20 at tt (53 ps, 3.39 fF), A -> X rise and fall
    # delay over the kit twin's: 0.42/0.42 um gave 1.33 and 1.22, 0.55/0.42 gave 1.18 and 1.33,
    # 0.55/0.55 gave 1.23 and 1.08; 0.65/0.55 had drawn nothing after 2 minutes (the 10-site
    # placement of layout_order did not route; that search was stopped).
    maj = ("P", ("S", "A", "B"), ("S", "X", ("P", "A", "B")))
    pull_down = ("S", "RESET_B", maj)
    pull_up = ("P", maj, "RESET_B")
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="st", nfets=pull_down, pfets=pull_up, wn=0.55, wp=0.55),
        Stage(out="X", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
    )


def _cfglat_stages(drive):
    # Static latch, transparent while WE = 1 (architecture section 2): WE_N = !WE; st = !D while
    # WE = 1, else !fb (an inverting 2:1 mux, its feedback side enabled by WE_N on the nfet and
    # WE on the pfet); fb = !st closes the storage loop st - fb inside the cell, apart from the
    # output; Q = !st at the kit's inv_1 widths. 14 transistors, as sky130_fd_sc_hd__dlxtp_1.
    mux_n = ("P", ("S", "D", "WE"), ("S", "fb", "WE_N"))
    mux_p = ("P", ("S", "D", "WE_N"), ("S", "fb", "WE"))
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="WE_N", nfets="WE", pfets="WE", wn=0.42, wp=0.42),
        Stage(out="st", nfets=mux_n, pfets=mux_p, wn=0.42, wp=0.42),
        Stage(out="fb", nfets="st", pfets="st", wn=0.42, wp=0.42),
        Stage(out="Q", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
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
    "av_c2r": CellType(
        name="av_c2r",
        inputs=("A", "B", "RESET_B"),
        outputs=("X",),
        function="TH22 Muller C-element with reset to NULL: X = 0 while RESET_B = 0; otherwise X "
                 "rises when A = B = 1, falls when A = B = 0, else holds",
        set_when="RESET_B & A & B",
        reset_when="!RESET_B | (!A & !B)",
        # In an NCL register A is the data rail, held NULL (0) while reset is low (architecture
        # section 2); B is the acknowledge from the next stage, free during reset.
        legal="RESET_B | !A",
        stages={1: _c2r_stages(1)},
        layout_path={1: "fallback"},
        layout_order={1: ("st B A X A B RESET_B", 10)},   # 25th of the full search, 10 sites
        state_node="st",
        state_inverts=True,
        kit_equivalent="sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 "
                       "with RESET_B",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__and2_1"),
        kit_wrapper=("xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1",
                     "xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1"),
    ),
    "av_cfglat": CellType(
        name="av_cfglat",
        inputs=("D", "WE"),
        outputs=("Q",),
        function="configuration latch: Q follows D while WE = 1 and holds while WE = 0",
        set_when="WE & D",
        reset_when="WE & !D",
        stages={1: _cfglat_stages(1)},
        layout_path={1: "fallback"},
        state_node="st",
        state_inverts=True,
        storage_nodes=(("st", True), ("fb", False)),
        latch=("D", "WE"),
        kit_equivalent="sky130_fd_sc_hd__dlxtp_1",
        kit_axes="sky130_fd_sc_hd__dlxtp_1",
        kit_cells=("sky130_fd_sc_hd__dlxtp_1",),
        kit_wrapper=("xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1",),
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
