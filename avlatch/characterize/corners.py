"""Corners of the specification and what the kit's Liberty of each corner fixes for our tables:
the 7 x 7 slew and load axes of a named kit cell, the delay and slew thresholds, and the
operating conditions (architecture section 3: axes and thresholds follow the kit's Liberty)."""
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .libparse import LibertyError, floats, parse

LIMITS = Path("signoff/avlatch.limits.toml")     # the locked specification: corners live there
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


class CornerError(Exception):
    """A corner the specification does not name, or a kit Liberty that lacks what we read."""


@dataclass(frozen=True)
class Corner:
    name: str          # as the kit's Liberty files end: tt_025C_1v80
    process: str       # section of sky130.lib.spice: tt, ss
    vdd: float         # V
    temp: float        # C


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set (the sky130A kit is needed)")
    return Path(root)


def spec_corners(limits=LIMITS):
    """The corners of the locked specification, in its order."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CornerError(f"cannot read the corners of {limits}: {err}") from None
    out = []
    for row in data.get("corner", []):
        try:
            out.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])))
        except KeyError as err:
            raise CornerError(f"{limits}: a corner lacks {err}") from None
    if not out:
        raise CornerError(f"{limits} names no corner")
    return out


def corner(name, limits=LIMITS):
    for c in spec_corners(limits):
        if c.name == name:
            return c
    raise CornerError(f"corner {name!r} is not in {limits}")


def kit_liberty_path(corner_name):
    path = pdk_root() / KIT_LIB.format(corner=corner_name)
    if not path.is_file():
        raise CornerError(f"no kit Liberty for corner {corner_name}: {path}")
    return path


def _cell_block(text, cell):
    """The text of one `cell ("NAME") { ... }` group of a large Liberty file."""
    key = f'cell ("{cell}")'
    start = text.find(key)
    if start < 0:
        raise CornerError(f"the kit Liberty has no cell {cell}")
    depth, pos = 0, text.index("{", start)
    for pos in range(pos, len(text)):
        if text[pos] == "{":
            depth += 1
        elif text[pos] == "}":
            depth -= 1
            if depth == 0:
                return text[start:pos + 1]
    raise CornerError(f"the kit Liberty's cell {cell} is not closed")


def _kit_text(corner_name, path=None):
    """(path, header before the first cell, whole text) of the kit's Liberty of the corner."""
    path = Path(path) if path else kit_liberty_path(corner_name)
    try:
        text = path.read_text()
    except OSError as err:
        raise CornerError(f"cannot read {path}: {err}") from None
    first = text.find("\n    cell (")
    if first < 0:
        raise CornerError(f"{path}: no cell group found")
    return path, text[:first], text


@dataclass(frozen=True)
class KitAxes:
    slews_ns: tuple          # index_1 of the kit cell's delay tables (input_net_transition)
    loads_pf: tuple          # index_2 (total_output_net_capacitance)
    thresholds: dict         # THRESHOLDS -> value (percent, or the derate)
    voltage: float           # operating_conditions
    temperature: float
    header: str              # the library's text before its first cell (units, templates)


def kit_axes(corner_name, kit_cell, path=None):
    """Axes and thresholds of `kit_cell` in the kit's Liberty of the corner."""
    path, header, text = _kit_text(corner_name, path)
    try:
        lib = parse(header + "\n" + _cell_block(text, kit_cell) + "\n}\n")
        cell = lib.one("cell", kit_cell)
        out_pins = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
        timing = out_pins[0].find("timing")[0] if out_pins and out_pins[0].find("timing") else None
        if timing is None:
            raise CornerError(f"{path}: {kit_cell} has no timing group on an output")
        rise = timing.one("cell_rise")
        slews = floats(rise.complex["index_1"][0])
        loads = floats(rise.complex["index_2"][0])
        thresholds = {name: lib.number(name) for name in THRESHOLDS}
        cond = lib.one("operating_conditions")
        voltage, temperature = cond.number("voltage"), cond.number("temperature")
    except (LibertyError, KeyError) as err:
        raise CornerError(f"{path}: {err}") from None
    if len(slews) != 7 or len(loads) != 7:
        raise CornerError(f"{path}: {kit_cell}'s axes are {len(slews)} x {len(loads)}, not 7 x 7")
    return KitAxes(tuple(slews), tuple(loads), thresholds, voltage, temperature, header)


@dataclass(frozen=True)
class ConstraintAxes:
    related_ns: tuple        # index_1 of the kit cell's setup tables (related_pin_transition)
    constrained_ns: tuple    # index_2 (constrained_pin_transition)
    width_ns: tuple          # index_1 of its min_pulse_width table


def kit_constraint_axes(corner_name, kit_cell, path=None):
    """Axes of `kit_cell`'s setup (or hold) and min_pulse_width tables in the kit's Liberty of
    the corner, as sky130_fd_sc_hd__dlxtp_1 has them (3 x 3 and 3 points)."""
    path, header, text = _kit_text(corner_name, path)
    try:
        lib = parse(header + "\n" + _cell_block(text, kit_cell) + "\n}\n")
        cell = lib.one("cell", kit_cell)
        setup = width = None
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                kind = t.attrs.get("timing_type", "")
                if setup is None and kind.startswith(("setup", "hold")):
                    setup = (t.find("rise_constraint") or t.find("fall_constraint"))[0]
                if width is None and kind == "min_pulse_width":
                    width = (t.find("rise_constraint") or t.find("fall_constraint"))[0]
        if setup is None or width is None:
            raise CornerError(f"{path}: {kit_cell} has no setup/hold or min_pulse_width table")
        related = floats(setup.complex["index_1"][0])
        constrained = floats(setup.complex["index_2"][0])
        widths = floats(width.complex["index_1"][0])
    except (LibertyError, KeyError, IndexError) as err:
        raise CornerError(f"{path}: {err}") from None
    return ConstraintAxes(tuple(related), tuple(constrained), tuple(widths))
