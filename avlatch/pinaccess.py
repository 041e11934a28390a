"""Met1 track crossings that a router can use on each signal pin's li1.

A crossing is a point (0.23 + 0.46 i, 0.17 + 0.34 j) um in cell coordinates where an mcon
square 0.17 um centred there lies inside the pin's li1 (the union of its li1 PORT rects), its
met1 landing (0.29 x 0.23 um, as the kit's L1M1_PR) keeps m1.2 (0.14 um, Euclidean) to every
other met1 shape of the macro, and the router can get away from it. Other met1 means supply
rails, OBS and the met1 of other pins.

Getting away means a minimum-width met1 wire (m1.1, 0.14 um, half-width end extension) runs from
the crossing along the track grid, crossing to crossing, keeping m1.2 to every other met1 shape,
to a crossing outside the cell outline or to one where the met1 pad of the platform's M1M2_PR
(0.32 x 0.26 um, either way round) also keeps m1.2, so a via1 can take the route up. A single
wire of one pitch is not enough: av_c2r_1's B as first written (B-1) had two crossings joined by
a free pitch, and a free pitch out of the second, into a pocket that neither wire nor via1 could
leave; the router shorted there.

met1 placed by a VIA statement counts as an obstacle to every pin (the kit's hd LEF has none in
its macros, and avlatch.lef writes none).
"""
import os
import sys

import klayout.db as db

# grid and shapes, nm
TRACK_X0, TRACK_PITCH_X = 230, 460      # met1 x tracks: 0.23 + 0.46 i um
TRACK_Y0, TRACK_PITCH_Y = 170, 340      # met1 y tracks: 0.17 + 0.34 j um
MCON = 170                              # ct.1
LANDING_W, LANDING_H = 290, 230         # L1M1_PR met1 pad
MET1_SPACE = 140                        # m1.2
MET1_WIDTH = 140                        # m1.1
VIA1_PAD = (320, 260)                   # M1M2_PR met1, sky130hd tech LEF

# KLayout's LEF reader does not pass USE on, so supply pins go by the hd names: every
# USE POWER/GROUND pin of sky130_fd_sc_hd.lef is one of these.
SUPPLY_PINS = frozenset({"VPWR", "VGND", "VPB", "VNB", "KAPWR", "LOWLVPWR", "VPWRIN"})

# Where the reader puts LEF layers: sky130 GDS numbers, purpose by datatype.
LAYER_MAP = "li1 : 67\nmet1 : 68\nnwell : 64\npwell : 122\nOUTLINE : 235/4"
PIN_DT, OBS_DT, LABEL_DT, VIA_DT = 16, 20, 5, 0
LI1, MET1 = 67, 68
OUTLINE = (235, 4)
PIN_PROPERTY = "PIN"
VIA_PREFIX = "LEFVIA__"


class PinAccessError(Exception):
    """A LEF that cannot be judged: missing, unreadable, or without what the rule needs."""


def _reader_options():
    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.layer_map = db.LayerMap.from_string(LAYER_MAP)
    cfg.create_other_layers = True
    cfg.produce_lef_pins = True
    cfg.lef_pins_datatype = PIN_DT
    cfg.produce_obstructions = True
    cfg.obstructions_datatype = OBS_DT
    cfg.produce_lef_labels = True
    cfg.lef_labels_datatype = LABEL_DT
    cfg.via_geometry_datatype = VIA_DT
    cfg.via_cellname_prefix = VIA_PREFIX
    cfg.pin_property_name = PIN_PROPERTY
    return opts


def read_lef(path):
    """Layout of one LEF file through KLayout's LEF reader; raises PinAccessError if it can't."""
    if not os.path.isfile(path):
        raise PinAccessError(f"{path}: no such LEF file")
    layout = db.Layout()
    try:
        layout.read(path, _reader_options())
    except RuntimeError as err:
        raise PinAccessError(f"{path}: KLayout's LEF reader failed: {err}") from err
    return layout


def _macros(layout):
    cells = [c for c in layout.each_cell() if not c.name.startswith(VIA_PREFIX)]
    return sorted(cells, key=lambda c: c.name)


def _layer(layout, layer, datatype):
    return layout.find_layer(db.LayerInfo(layer, datatype))


def _pin_shapes(layout, cell, layer, datatype):
    """{pin name: Region} of the pin shapes on layer/datatype, and a Region of the unnamed ones."""
    by_pin, unnamed = {}, db.Region()
    index = _layer(layout, layer, datatype)
    if index is None:
        return by_pin, unnamed
    for shape in cell.shapes(index).each():
        name = shape.property(PIN_PROPERTY)
        region = by_pin.setdefault(str(name), db.Region()) if name is not None else unnamed
        region.insert(shape.polygon)
    return by_pin, unnamed


def _pin_names(layout, cell):
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            name = shape.property(PIN_PROPERTY)
            if name is not None:
                names.add(str(name))
    return names


def _outline(layout, cell):
    """The macro's SIZE box, as the reader draws it."""
    index = _layer(layout, *OUTLINE)
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PinAccessError(f"{cell.name}: macro has no SIZE outline")
    return box


def _met1_obstacles(layout, cell):
    """{pin: its own met1}, and all met1 that is not a pin's (OBS, via geometry, unnamed)."""
    by_pin, loose = _pin_shapes(layout, cell, MET1, PIN_DT)
    for datatype in (OBS_DT, VIA_DT):
        index = _layer(layout, MET1, datatype)
        if index is not None:
            loose.insert(db.RecursiveShapeIterator(layout, cell, index))
    return by_pin, loose


def _blocked(box, others):
    """True if a met1 box comes closer than m1.2 (Euclidean) to any shape of others."""
    land = db.Region(box)
    near = others.interacting(db.Region(box.enlarged(MET1_SPACE, MET1_SPACE)))
    if near.is_empty():
        return False
    if not near.interacting(land).is_empty():
        return True
    check = land.separation_check(near, MET1_SPACE, metrics=db.Region.Euclidian, shielded=False)
    return not check.is_empty()


def _box(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def _wire(a, b):
    """Minimum-width met1 wire between two crossings, with its end extensions."""
    half = MET1_WIDTH // 2
    return db.Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                  max(a[0], b[0]) + half, max(a[1], b[1]) + half)


def _via_fits(point, others):
    width, height = VIA1_PAD
    return any(not _blocked(_box(*point, w, h), others) for w, h in ((width, height), (height, width)))


def escapes(start, others, outline):
    """A met1 route leaves `start` over the track grid, out of `outline` or up through a via1."""
    seen, todo = {start}, [start]
    while todo:
        point = todo.pop()
        if not outline.contains(db.Point(*point)) or _via_fits(point, others):
            return True
        x, y = point
        for step in ((TRACK_PITCH_X, 0), (-TRACK_PITCH_X, 0), (0, TRACK_PITCH_Y), (0, -TRACK_PITCH_Y)):
            near = (x + step[0], y + step[1])
            if near not in seen and not _blocked(_wire(point, near), others):
                seen.add(near)
                todo.append(near)
    return False


def usable(x, y, others, outline):
    """The crossing (x, y) has a landing that keeps m1.2 to others and a way out."""
    if _blocked(_box(x, y, LANDING_W, LANDING_H), others):
        return False
    return escapes((x, y), others, outline)


def _track_range(lo, hi, origin, pitch, half):
    """Indices k with lo <= origin + pitch k - half and origin + pitch k + half <= hi."""
    first = -((origin - half - lo) // pitch)
    last = (hi - half - origin) // pitch
    return range(first, last + 1)


def count_pin(li1, others, outline):
    """Crossings of one pin: li1 Region of the pin, others = every other met1 of the macro."""
    box = li1.bbox()
    half = MCON // 2
    count = 0
    for i in _track_range(box.left, box.right, TRACK_X0, TRACK_PITCH_X, half):
        for j in _track_range(box.bottom, box.top, TRACK_Y0, TRACK_PITCH_Y, half):
            x, y = TRACK_X0 + TRACK_PITCH_X * i, TRACK_Y0 + TRACK_PITCH_Y * j
            mcon = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if not (mcon - li1).is_empty():
                continue
            if usable(x, y, others, outline):
                count += 1
    return count


def count_macro(layout, cell, kit_anchor=False):
    """{signal pin: crossings} of one macro, pins sorted by name.

    kit_anchor: a macro without signal pins gives {} and a pin without li1 gives None, instead
    of failing (the kit's taps and fills, and its met1-only pins).
    """
    signal = sorted(n for n in _pin_names(layout, cell) if n not in SUPPLY_PINS)
    if not signal and not kit_anchor:
        raise PinAccessError(f"{cell.name}: macro has no signal pin")
    li1_by_pin, _ = _pin_shapes(layout, cell, LI1, PIN_DT)
    met1_by_pin, loose = _met1_obstacles(layout, cell)
    outline = _outline(layout, cell)
    counts = {}
    for pin in signal:
        li1 = li1_by_pin.get(pin)
        if li1 is None or li1.is_empty():
            if kit_anchor:
                counts[pin] = None
                continue
            raise PinAccessError(f"{cell.name} {pin}: pin has no li1 shape")
        others = loose.dup()
        for other, region in met1_by_pin.items():
            if other != pin:
                others.insert(region)
        counts[pin] = count_pin(li1.merged(), others.merged(), outline)
    return counts


def count_crossings(lef_paths, kit_anchor=False):
    """{macro: {signal pin: crossings}} over the LEF files; macros by name within each file.

    kit_anchor (for reading the kit's LEF only, never for the library check): see count_macro.
    """
    if not lef_paths:
        raise PinAccessError("no LEF file given")
    result = {}
    for path in lef_paths:
        layout = read_lef(path)
        macros = _macros(layout)
        if not macros:
            raise PinAccessError(f"{path}: no MACRO read from this LEF")
        for cell in macros:
            if cell.name in result:
                raise PinAccessError(f"{path}: macro {cell.name} read twice")
            result[cell.name] = count_macro(layout, cell, kit_anchor)
    return result


def least_crossings(counts):
    """(least count, macro, pin) over all signal pins; the first such pin in order on a tie."""
    best = None
    for macro, pins in counts.items():
        for pin, n in pins.items():
            if n is not None and (best is None or n < best[0]):
                best = (n, macro, pin)
    if best is None:
        raise PinAccessError("no signal pin read")
    return best


def subckt_ports(netlist_path):
    """{subckt: [ports]} of a SPICE netlist (continuation lines joined)."""
    if not os.path.isfile(netlist_path):
        raise PinAccessError(f"no netlist at {netlist_path}")
    text = open(netlist_path).read().replace("\n+", " ")
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise PinAccessError(f"{netlist_path}: a .subckt line with no name")
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise PinAccessError(f"{netlist_path}: no .subckt in the netlist")
    return ports


def check_ports(counts, netlist_path):
    """Each circuit of the netlist has a macro whose counted signal pins are its signal ports, so
    the figures are those of the circuit that signoff extracted."""
    for cell, ports in subckt_ports(netlist_path).items():
        if cell not in counts:
            raise PinAccessError(f"{cell} of {netlist_path} has no macro in the LEFs read")
        signal = sorted(p for p in ports if p not in SUPPLY_PINS)
        if signal != sorted(counts[cell]):
            raise PinAccessError(f"{cell}: netlist signal ports {signal} differ from the LEF's "
                                 f"signal pins {sorted(counts[cell])}")


def main(lef_paths, kit_anchor=False, out=None, netlist=None):
    """Print `CELL PIN count` per pin and `least_crossings = N`; returns N. With a netlist (the
    bench's $SIGNOFF_NETLIST), its circuits' signal ports must be the counted pins."""
    out = out or sys.stdout
    counts = count_crossings(lef_paths, kit_anchor)
    if netlist:
        check_ports(counts, netlist)
    for macro, pins in counts.items():
        if not pins:
            print(f"note: {macro} has no signal pin; not counted", file=sys.stderr)
        for pin, n in pins.items():
            if n is None:
                print(f"note: {macro} {pin} has no li1 shape; not counted", file=sys.stderr)
            else:
                print(f"{macro} {pin} {n}", file=out)
    least = least_crossings(counts)[0]
    print(f"least_crossings = {least}", file=out)
    return least
