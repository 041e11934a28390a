"""Cell types of the library."""
from dataclasses import dataclass, field, replace

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")   # hd order
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L_UM = 0.15                                  # poly.1a


class CatalogError(Exception):
    """An unknown cell type, drive or malformed entry."""


# A network is a series-parallel expression over gate nets: a net name is one transistor,
# ("S", a, b, ...) puts its parts in series and ("P", a, b, ...) in parallel.
@dataclass(frozen=True)
class Stage:
    out: str
    nfets: object   # pull-down to VGND
    pfets: object   # pull-up to VPWR
    wn: float       # um
    wp: float       # um


@dataclass(frozen=True)
class CellType:
    name: str
    inputs: tuple
    outputs: tuple
    function: str                 # in words
    set_when: str                 # output goes to 1
    reset_when: str               # output goes to 0; otherwise it holds
    stages: object                # drive -> tuple of Stage
    layout_path: dict             # drive -> "lclayout" or "fallback"
    layout_order: dict = field(default_factory=dict)
                                  # drive -> (gate columns, sites[, rank]), tried first by the
                                  # fallback
    layout_groups: dict = field(default_factory=dict)
                                  # drive -> groups of stage outputs, drawn side by side
    layout_extra_sites: dict = field(default_factory=dict)
                                  # drive -> most sites the fallback spreads into the contact
                                  # gaps, where more than its MAX_EXTRA_SITES
    state_node: str = ""          # labelled in the layout
    state_inverts: object = None
    storage_nodes: tuple = ()     # (node, inverts) where there are several
    latch: tuple = ()             # (data pin, enable pin)
    kit_equivalent: str = ""
    kit_axes: str = ""            # kit cell whose slew and load axes the tables take
    kit_cells: tuple = ()
    kit_wrapper: tuple = ()       # instance lines of the kit-only equivalent
    kit_drives: dict = field(default_factory=dict)
                                  # drive -> kit_* fields of that drive, where they differ
    legal: str = "1"              # input vectors the cell may see
    logic: dict = field(default_factory=dict)
                                  # output -> expression, for combinational outputs
    three_state: dict = field(default_factory=dict)
                                  # output -> (expression while driven, when high impedance)
    extra: dict = field(default_factory=dict)

    @property
    def combinational(self):
        return bool(self.logic)

    @property
    def hold_nodes(self):
        """(node, inverts) of each node that the active-hold bench starts off its rail."""
        if self.storage_nodes:
            return tuple(self.storage_nodes)
        return ((self.state_node, self.state_inverts),) if self.state_node else ()

    @property
    def ports(self):
        """hd port order: inputs, VGND VNB VPB VPWR, outputs."""
        return self.inputs + SUPPLIES + self.outputs


def _fingers(gate, count):
    """count parallel devices on one gate: an output stage drawn as fingers of inv_1's size"""
    return gate if count == 1 else ("P",) + (gate,) * count


def _c2_stages(drive):
    # mirror majority gate maj(A, B, X) on st, then the output inverter. Drives 2 and 4 take the
    # kit's maj3_2 widths for the majority: with maj3_4's (0.65/1.0 um) none of the 784 distinct
    # placements of 10 to 14 sites routed, most for want of two met1 crossings on a pin.
    maj = ("P", ("S", "A", "B"), ("S", "X", ("P", "A", "B")))
    wn, wp = {1: (0.42, 0.42), 2: (0.42, 0.64), 4: (0.42, 0.64)}[drive]
    return (
        Stage(out="st", nfets=maj, pfets=maj, wn=wn, wp=wp),
        Stage(out="X", nfets=_fingers("st", drive), pfets=_fingers("st", drive), wn=0.65,
              wp=1.0),
    )


def _c2r_stages(drive):
    # The RESET_B nfet sits at the st end of the whole pull-down so that both rows share one
    # gate order, which the fallback can place in 10 sites. The st stage is 0.55 um wide for the
    # three-high nfet stack (reports/layout-paths.md has the widths tried).
    maj = ("P", ("S", "A", "B"), ("S", "X", ("P", "A", "B")))
    pull_down = ("S", "RESET_B", maj)
    pull_up = ("P", maj, "RESET_B")
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="st", nfets=pull_down, pfets=pull_up, wn=0.55, wp=0.55),
        Stage(out="X", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
    )


def _cfglat_stages(drive):
    # st = !D while WE = 1, else !fb; the loop st - fb stays apart from the output Q
    mux_n = ("P", ("S", "D", "WE"), ("S", "fb", "WE_N"))
    mux_p = ("P", ("S", "D", "WE_N"), ("S", "fb", "WE"))
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="WE_N", nfets="WE", pfets="WE", wn=0.42, wp=0.42),
        Stage(out="st", nfets=mux_n, pfets=mux_p, wn=0.42, wp=0.42),
        Stage(out="fb", nfets="st", pfets="st", wn=0.42, wp=0.42),
        Stage(out="Q", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
    )


def _drmux2_stages(drive):
    # per rail an AOI22 of (S, A1) and (S_N, A0), then the output inverter; one S inverter.
    # Drive 2 widens the AOI's pull-up as the kit's mux2_2 widens its own.
    wp = {1: 0.42, 2: 0.64}[drive]
    stages = [Stage(out="S_N", nfets="S", pfets="S", wn=0.42, wp=wp)]
    for rail in ("T", "F"):
        pull_down = ("P", ("S", "S", f"A1_{rail}"), ("S", "S_N", f"A0_{rail}"))
        pull_up = ("S", ("P", "S", f"A1_{rail}"), ("P", "S_N", f"A0_{rail}"))
        stages.append(Stage(out=f"m_{rail}", nfets=pull_down, pfets=pull_up, wn=0.42, wp=wp))
        stages.append(Stage(out=f"X_{rail}", nfets=_fingers(f"m_{rail}", drive),
                            pfets=_fingers(f"m_{rail}", drive), wn=0.65, wp=1.0))
    return tuple(stages)


def _sbtbuf_stages(drive):
    # A and TE each through an inverter, then a three-state inverter onto Z with its enable
    # devices at the rails. Each output finger is a whole stack, so no node between data and
    # enable device needs a wire. The enable columns are split (TE below, TE_N above), and their
    # side pads keep poly.4 from the pfets beside them only up to 0.7 um, so the pull-up is
    # three stacks of 0.7 um where the kit's ebufn_2 has two of 1.0 and 0.94 um.
    # Drive 4 has four stacks each way: its pull-up is 2.8 um where the kit's ebufn_4 has 4 um,
    # because six pull-up stacks routed in none of the placements tried up to 21 sites.
    stacks_n, stacks_p = {2: (2, 3), 4: (4, 4)}[drive]
    return (
        Stage(out="A_N", nfets="A", pfets="A", wn=0.42, wp=0.64),
        Stage(out="TE_N", nfets="TE", pfets="TE", wn=0.42, wp=0.64),
        Stage(out="Z", nfets=("P",) + (("S", "A_N", "TE"),) * stacks_n,
              pfets=("P",) + (("S", "A_N", "TE_N"),) * stacks_p, wn=0.65, wp=0.7),
    )


def _cd2_stages(drive):
    # One complex gate st = !maj(a, b, X) with a = A_T | A_F and b = B_T | B_F, written
    # a (b + X) + b X, and the output inverter X = !st. The pull-up is the same form with each
    # pair in series, so both rows share one gate sequence. The four pfets in series reset X;
    # they are 0.84 um, and the nfets 0.55 um for the set arc at ss (reports/topologies.md).
    a_n, b_n = ("P", "A_T", "A_F"), ("P", "B_T", "B_F")
    pull_down = ("P", ("S", a_n, ("P", b_n, "X")), ("S", b_n, "X"))
    pull_up = ("P", ("S", ("S", "A_T", "A_F"), ("P", ("S", "B_F", "B_T"), "X")),
               ("S", "X", ("S", "B_T", "B_F")))
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="st", nfets=pull_down, pfets=pull_up, wn=0.55, wp=0.84),
        Stage(out="X", nfets="st", pfets="st", wn=out_w[0], wp=out_w[1]),
    )


def _th23_stages(drive):
    # TH23 with hysteresis is the 2-of-4 threshold function of A, B, C and X, so one complex
    # gate st = !((A + B)(C + X) + AB + CX) and the output inverter X = !st. The gate reads the
    # state from k = !st, an inverter of its own, so that X drives the load alone. The series
    # order of each network lets both rows share one gate sequence; resetting X takes four pfets
    # in series, 0.84 um wide.
    pull_down = ("P", ("S", ("P", "A", "B"), ("P", "C", "k")), ("S", "A", "B"), ("S", "C", "k"))
    pull_up = ("S", ("P", "C", "k"), ("P", ("S", "A", "B"), ("S", "k", "C")), ("P", "A", "B"))
    out_w = {1: (0.65, 1.0)}[drive]
    return (
        Stage(out="st", nfets=pull_down, pfets=pull_up, wn=0.55, wp=0.84),
        Stage(out="k", nfets="st", pfets="st", wn=0.42, wp=0.42),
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
        stages={d: _c2_stages(d) for d in (1, 2, 4)},
        layout_path={1: "fallback", 2: "fallback", 4: "fallback"},
        # drive 2's fingers are drawn X st VGND st X after a break: with X between the two st
        # pads, X cannot cross the pad row in li1. The 24 placements of those columns ahead of
        # the one recorded (by rank) do not route.
        layout_order={1: ("st B A X A B", 8), 2: ("A B B A X st st", 10, 24),
                      4: ("B A X A B st st st st", 13)},
        layout_groups={2: (("st",), ("X",)), 4: (("st",), ("X",))},
        state_node="st",
        state_inverts=True,
        kit_equivalent="sky130_fd_sc_hd__maj3_1 with X fed back to C",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__maj3_1",),
        kit_wrapper=("xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1",),
        kit_drives={d: {"kit_equivalent": f"sky130_fd_sc_hd__maj3_{d} with X fed back to C",
                        "kit_axes": f"sky130_fd_sc_hd__maj3_{d}",
                        "kit_cells": (f"sky130_fd_sc_hd__maj3_{d}",),
                        "kit_wrapper": (
                            f"xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_{d}",)}
                    for d in (2, 4)},
    ),
    "av_c2r": CellType(
        name="av_c2r",
        inputs=("A", "B", "RESET_B"),
        outputs=("X",),
        function="TH22 Muller C-element with reset to NULL: X = 0 while RESET_B = 0; otherwise X "
                 "rises when A = B = 1, falls when A = B = 0, else holds",
        set_when="RESET_B & A & B",
        reset_when="!RESET_B | (!A & !B)",
        # in a register A is the data rail, NULL during reset; B, the acknowledge, is free
        legal="RESET_B | !A",
        stages={1: _c2r_stages(1)},
        layout_path={1: "fallback"},
        layout_order={1: ("st B A X A B RESET_B", 10)},
        state_node="st",
        state_inverts=True,
        kit_equivalent="sky130_fd_sc_hd__maj3_1 with X fed back to C through sky130_fd_sc_hd__and2_1 "
                       "with RESET_B",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__and2_1"),
        kit_wrapper=("xmaj A B fb VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1",
                     "xand X RESET_B VGND VNB VPB VPWR fb sky130_fd_sc_hd__and2_1"),
    ),
    "av_cd2": CellType(
        name="av_cd2",
        inputs=("A_T", "A_F", "B_T", "B_F"),
        outputs=("X",),
        function="completion of two dual-rail bits: X rises when both pairs are DATA, falls when "
                 "both are NULL, else holds",
        set_when="(A_T | A_F) & (B_T | B_F)",
        reset_when="!A_T & !A_F & !B_T & !B_F",
        legal="!(A_T&A_F) & !(B_T&B_F)",
        stages={1: _cd2_stages(1)},
        layout_path={1: "fallback"},
        layout_groups={1: (("st",), ("X",))},
        layout_order={1: ("B_T B_F X B_F B_T X A_T A_F st", 17, 5)},
        layout_extra_sites={1: 7},
        state_node="st",
        state_inverts=True,
        kit_equivalent="two sky130_fd_sc_hd__or2_1 and sky130_fd_sc_hd__maj3_1 with X fed back "
                       "to C",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__maj3_1"),
        kit_wrapper=("xa A_T A_F VGND VNB VPB VPWR a sky130_fd_sc_hd__or2_1",
                     "xb B_T B_F VGND VNB VPB VPWR b sky130_fd_sc_hd__or2_1",
                     "xmaj a b X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1"),
    ),
    "av_th23": CellType(
        name="av_th23",
        inputs=("A", "B", "C"),
        outputs=("X",),
        function="TH23 with hysteresis: X rises when at least two inputs are 1, falls when all "
                 "three are 0, else holds",
        set_when="(A & B) | (A & C) | (B & C)",
        reset_when="!A & !B & !C",
        stages={1: _th23_stages(1)},
        layout_path={1: "fallback"},
        layout_groups={1: (("st",), ("k", "X"))},
        layout_order={1: ("B A B A C k k C st st", 19, 1)},
        layout_extra_sites={1: 7},
        state_node="st",
        state_inverts=True,
        storage_nodes=(("st", True), ("k", False)),
        kit_equivalent="sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__or3_1 and "
                       "sky130_fd_sc_hd__a21o_1 with X fed back (X = maj(A, B, C) | X & (A | B | C))",
        kit_axes="sky130_fd_sc_hd__maj3_1",
        kit_cells=("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__or3_1", "sky130_fd_sc_hd__a21o_1"),
        kit_wrapper=("xmaj A B C VGND VNB VPB VPWR m sky130_fd_sc_hd__maj3_1",
                     "xor A B C VGND VNB VPB VPWR o sky130_fd_sc_hd__or3_1",
                     "xao X o m VGND VNB VPB VPWR X sky130_fd_sc_hd__a21o_1"),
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
        layout_order={1: ("st WE WE -/fb D fb/- WE_N st", 11)},
        state_node="st",
        state_inverts=True,
        storage_nodes=(("st", True), ("fb", False)),
        latch=("D", "WE"),
        kit_equivalent="sky130_fd_sc_hd__dlxtp_1",
        kit_axes="sky130_fd_sc_hd__dlxtp_1",
        kit_cells=("sky130_fd_sc_hd__dlxtp_1",),
        kit_wrapper=("xlat D WE VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1",),
    ),
    "av_drmux2": CellType(
        name="av_drmux2",
        inputs=("A0_T", "A0_F", "A1_T", "A1_F", "S"),
        outputs=("X_T", "X_F"),
        function="dual-rail 2:1 mux: X_T and X_F follow pair A1 while S = 1, pair A0 while S = 0",
        set_when="",
        reset_when="",
        logic={"X_T": "(S&A1_T) | (!S&A0_T)", "X_F": "(S&A1_F) | (!S&A0_F)"},
        legal="!(A0_T&A0_F) & !(A1_T&A1_F)",
        stages={d: _drmux2_stages(d) for d in (1, 2)},
        layout_path={1: "fallback", 2: "fallback"},
        layout_groups={1: (("m_T", "X_T"), ("S_N",), ("m_F", "X_F")),
                       2: (("X_T",), ("m_T",), ("S_N",), ("m_F",), ("X_F",))},
        # drive 1's first placement that routes leaves A1_T without router access
        layout_order={1: ("m_T A0_T S_N/- S A1_T -/S_N S A0_F/- S_N S A1_F -/A0_F m_F", 16),
                      2: ("m_T m_T A0_T S_N S A1_T S A0_F S_N S A1_F m_F m_F", 19)},
        kit_equivalent="two sky130_fd_sc_hd__mux2_1 sharing S",
        kit_axes="sky130_fd_sc_hd__mux2_1",
        kit_cells=("sky130_fd_sc_hd__mux2_1",),
        kit_wrapper=("xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_1",
                     "xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_1"),
        kit_drives={2: {"kit_equivalent": "two sky130_fd_sc_hd__mux2_2 sharing S",
                        "kit_axes": "sky130_fd_sc_hd__mux2_2",
                        "kit_cells": ("sky130_fd_sc_hd__mux2_2",),
                        "kit_wrapper": (
                            "xt A0_T A1_T S VGND VNB VPB VPWR X_T sky130_fd_sc_hd__mux2_2",
                            "xf A0_F A1_F S VGND VNB VPB VPWR X_F sky130_fd_sc_hd__mux2_2")}},
    ),
    "av_sbtbuf": CellType(
        name="av_sbtbuf",
        inputs=("A", "TE"),
        outputs=("Z",),
        function="switch-box three-state buffer: Z = A while TE = 1, else high impedance",
        set_when="",
        reset_when="",
        three_state={"Z": ("A", "!TE")},
        stages={d: _sbtbuf_stages(d) for d in (2, 4)},
        layout_path={2: "fallback", 4: "fallback"},
        # drive 4 draws A's inverter at the far end: in the 16-site placements that routed, A
        # had no access point for OpenROAD. The six placements of its columns ranked ahead of
        # the recorded one do not route.
        layout_groups={2: (("A_N", "TE_N"), ("Z",)), 4: (("TE_N",), ("Z",), ("A_N",))},
        layout_order={2: ("TE A TE/TE_N A_N A_N TE/TE_N -/TE_N -/A_N", 12),
                      4: ("TE TE/TE_N A_N A_N TE/TE_N TE/TE_N A_N A_N TE/TE_N A", 17, 6)},
        kit_equivalent="sky130_fd_sc_hd__ebufn_2 with sky130_fd_sc_hd__inv_1 on TE",
        kit_axes="sky130_fd_sc_hd__ebufn_2",
        kit_cells=("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"),
        kit_wrapper=("xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1",
                     "xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2"),
        kit_drives={4: {"kit_equivalent": "sky130_fd_sc_hd__ebufn_4 with sky130_fd_sc_hd__inv_1 "
                                          "on TE",
                        "kit_axes": "sky130_fd_sc_hd__ebufn_4",
                        "kit_cells": ("sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__inv_1"),
                        "kit_wrapper": (
                            "xinv TE VGND VNB VPB VPWR te_b sky130_fd_sc_hd__inv_1",
                            "xbuf A te_b VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4")}},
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
    if drive in ct.kit_drives:
        ct = replace(ct, **ct.kit_drives[drive])
    return ct, drive


def all_cells():
    """Every cell of the catalog, as TYPE_DRIVE names."""
    return [f"{t}_{d}" for t, ct in sorted(CELL_TYPES.items()) for d in sorted(ct.stages)]
