"""LEF from the final layout: a LEF 5.7 MACRO like the kit's hd cells, read from the cell's GDS.

Signal pins are the merged li1 shapes their labels sit on, with every li1 and met1 shape joined
to them through mcon (the pin's whole net, so a router sees the net's own met1 as the pin, not as
an obstruction in the way of it); VGND/VPWR the met1 rails carrying their labels (SHAPE
ABUTMENT); VPB the nwell, VNB the pwell under their labels, as the kit's LEF has them. OBS holds
every other li1 and met1 shape, and every mcon: a router that drops its own li1-met1 via onto a
pin must keep it a cut spacing from the cell's cuts (av_sbtbuf_4's TE took a via overlapping the
cell's own mcon in the routed block, a merged cut 0.30 um long, where ct.1 allows 0.17). Rects
are maximal horizontal strips, sorted, printed %.3f, so a rebuilt LEF equals the committed one.
"""
import os

import klayout.db as db

# sky130 GDS layer/datatype numbers
LI1, MET1, NWELL = (67, 20), (68, 20), (64, 20)
MCON = (67, 44)
PWELL = ((64, 44), (122, 16))               # pwell drawing, pwell pin (the kit's VNB box)
AREAID_SC, PR_BOUNDARY = (81, 4), (235, 4)
HEIGHT = 2720                               # hd row height, 2.72 um in nm (unithd)

# Where each port's label is looked for, and the pin layer it then names (LEF layer, GDS layers).
LABEL_LAYERS = {
    "li1": ([(67, 5), (67, 16)], [LI1]),
    "met1": ([(68, 5), (68, 16)], [MET1]),
    "nwell": ([(64, 5), (64, 16)], [NWELL]),
    "pwell": ([(122, 16), (64, 59), (122, 5)], list(PWELL)),
}
PIN_LAYER_BY_USE = {"signal": ["li1"], "power": ["met1", "nwell", "pwell"],
                    "ground": ["met1", "pwell", "nwell"]}
DIRECTIONS = ("input", "output", "inout")


class LefError(Exception):
    """The GDS cannot give a LEF: missing file or cell, a port without label or shape."""


def _um(v):
    return f"{v / 1000:.3f}"


def _region(layout, cell, layers):
    region = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        if index is not None:
            region.insert(db.RecursiveShapeIterator(layout, cell, index))
    return region.merged()


def _labels(layout, cell, layers):
    """[(text, point)] of the texts on the given layers, flattened."""
    found = []
    for layer, datatype in layers:
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        if index is None:
            continue
        it = db.RecursiveShapeIterator(layout, cell, index)
        it.shape_flags = db.Shapes.STexts
        while not it.at_end():
            text = it.shape().text.transformed(it.trans())
            found.append((text.string, text.position()))
            it.next()
    return found


def _outline(layout, cell, name):
    for layers in ([AREAID_SC], [PR_BOUNDARY]):
        box = _region(layout, cell, layers).bbox()
        if not box.empty():
            break
    else:
        raise LefError(f"{name}: no areaid.sc (81/4) or prBoundary (235/4) to size the macro")
    if box.left != 0 or box.bottom != 0 or box.height() != HEIGHT:
        raise LefError(f"{name}: outline {box} is not 0,0 to W,2.72 um (unithd row)")
    return box


def _rects(polygons, what):
    """Sorted (x0, y0, x1, y1) maximal horizontal strips covering the polygons (as Magic's
    tiles): slabs cut at every vertex y, then vertically adjacent slabs of one x span joined."""
    slabs = []
    for poly in polygons:
        for piece in poly.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{what}: shape {piece} is not Manhattan, no LEF RECT for it")
            b = piece.bbox()
            slabs.append([b.left, b.bottom, b.right, b.top])
    slabs.sort(key=lambda r: (r[0], r[2], r[1]))
    strips = []
    for r in slabs:
        last = strips[-1] if strips else None
        if last and (last[0], last[2], last[3]) == (r[0], r[2], r[1]):
            last[3] = r[3]
        else:
            strips.append(r)
    return sorted({tuple(r) for r in strips}, key=lambda r: (r[1], r[0], r[3], r[2]))


def _pin_geometry(layout, cell, name, port, use, shapes):
    """(LEF layer, [polygons]) of one port: the merged shapes its labels sit on."""
    for lef_layer in PIN_LAYER_BY_USE[use]:
        label_layers, shape_layers = LABEL_LAYERS[lef_layer]
        points = [p for text, p in _labels(layout, cell, label_layers) if text == port]
        if not points:
            continue
        if lef_layer not in shapes:
            shapes[lef_layer] = list(_region(layout, cell, shape_layers).each())
        hit = []
        for point in points:
            under = [i for i, poly in enumerate(shapes[lef_layer]) if poly.inside(point)]
            if not under:
                raise LefError(f"{name} {port}: label at {point} on {lef_layer} sits on no "
                               f"{lef_layer} shape")
            hit += [i for i in under if i not in hit]
        return lef_layer, sorted(hit)
    where = " or ".join(f"{k} labels {LABEL_LAYERS[k][0]}" for k in PIN_LAYER_BY_USE[use])
    raise LefError(f"{name} {port}: no label '{port}' on {where}")


def _net_of(layout, cell, shapes, li1_hit):
    """{"li1": indices, "met1": indices} of the shapes joined to the li1 shapes li1_hit through
    mcon, li1_hit included (a closure: li1 - mcon - met1 - mcon - li1 ...)."""
    for layer in ("li1", "met1"):
        if layer not in shapes:
            shapes[layer] = list(_region(layout, cell, LABEL_LAYERS[layer][1]).each())
    cuts = _region(layout, cell, [MCON])
    net = {"li1": set(li1_hit), "met1": set()}
    grew = True
    while grew:
        grew = False
        for here, there in (("li1", "met1"), ("met1", "li1")):
            mine = db.Region([shapes[here][i] for i in net[here]])
            joined = cuts.interacting(mine)
            for i, poly in enumerate(shapes[there]):
                if i not in net[there] and not joined.interacting(db.Region(poly)).is_empty():
                    net[there].add(i)
                    grew = True
    return {layer: sorted(ix) for layer, ix in net.items()}


def macro_text(gds_path, cell, ports, source=None):
    """The LEF text of one cell. ports: [(name, direction, use)] in the CDL's order, direction
    input/output/inout, use signal/power/ground (either case). source names the GDS in the
    header; default build/gds/CELL.gds, where the build keeps it, so the text does not depend on
    the scratch path the GDS is read from."""
    if not os.path.isfile(gds_path):
        raise LefError(f"{cell}: no GDS at {gds_path} (ports {', '.join(p[0] for p in ports)})")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as err:
        raise LefError(f"{cell}: cannot read {gds_path}: {err}") from err
    if not layout.has_cell(cell):
        raise LefError(f"{cell}: no cell {cell} in {gds_path}")
    top = layout.cell(cell)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{cell}: {gds_path} has dbu {layout.dbu} um, not 0.001")
    box = _outline(layout, top, cell)

    shapes, taken, pins = {}, {}, []
    for port, direction, use in ports:
        direction, use = direction.lower(), use.lower()
        if direction not in DIRECTIONS or use not in PIN_LAYER_BY_USE:
            raise LefError(f"{cell} {port}: direction {direction!r} / use {use!r} not known")
        layer, hit = _pin_geometry(layout, top, cell, port, use, shapes)
        by_layer = _net_of(layout, top, shapes, hit) if use == "signal" else {layer: hit}
        geometry = []
        for lay, ix in by_layer.items():
            for i in ix:
                if (lay, i) in taken:
                    raise LefError(f"{cell}: ports {taken[(lay, i)]} and {port} label or join "
                                   f"the same {lay} shape")
                taken[(lay, i)] = port
            if ix:
                geometry.append((lay, _rects([shapes[lay][i] for i in ix], f"{cell} {port}")))
        pins.append((port, direction, use, layer, geometry))

    source = source or f"build/gds/{cell}.gds"
    lines = [f"# Generated by avlatch.lef from {source}; do not edit",
             "VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;',
             '  BUSBITCHARS "[]" ;', f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
             "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    for port, direction, use, layer, geometry in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {direction.upper()} ;",
                  f"    USE {use.upper()} ;"]
        if layer == "met1" and use in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        for lay, rects in geometry:
            lines += [f"      LAYER {lay} ;"]
            lines += [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
        lines += ["    END", f"  END {port}"]

    obs = []
    for layer in ("li1", "met1"):
        if layer not in shapes:
            shapes[layer] = list(_region(layout, top, LABEL_LAYERS[layer][1]).each())
        rest = [p for i, p in enumerate(shapes[layer]) if (layer, i) not in taken]
        rects = _rects(rest, f"{cell} OBS {layer}")
        if rects:
            obs += [f"      LAYER {layer} ;"]
            obs += [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
    cuts = _rects(list(_region(layout, top, [MCON]).each()), f"{cell} OBS mcon")
    if cuts:
        obs += ["      LAYER mcon ;"]
        obs += [f"        RECT {' '.join(_um(v) for v in r)} ;" for r in cuts]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines += [f"END {cell}", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell, ports, out_path, source=None):
    """Write the LEF of one cell to out_path (see macro_text); returns the text."""
    text = macro_text(gds_path, cell, ports, source)
    with open(out_path, "w") as out:
        out.write(text)
    return text
