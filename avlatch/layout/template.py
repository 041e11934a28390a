"""Row-template post-process that every layout path runs (architecture section 1).

Draws what makes a cell a sky130_fd_sc_hd row cell: the wells, implants and hvtp as full-width
strips of the kit's edge contract, the npc strip around the poly contacts, areaid.sc and the
prBoundary, the li1 and met1 rails with mcon on the 0.46 um pitch, the supply labels and pins as
the kit's sky130_fd_sc_hd__inv_1 draws them, the signal pin labels on li1 and the probe labels
(the state node) on li1 without a pin shape.

All numbers come from avlatch.tech.sky130a.TEMPLATE and RULES; coordinates are integer nm
(database unit 0.001 um).
"""
import klayout.db as db

from avlatch.tech.sky130a import RULES, TEMPLATE

DBU_UM = 0.001

# GDS layer/purpose of each layer used, as sky130A.lyp names them (libs.tech/klayout/tech).
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}

TEXT_SIZE_NM = 100     # label text height, as the kit's rail labels


def nm(um):
    """A length in um (a rule or template value) as integer nm."""
    return int(round(um / DBU_UM))


def sites(width_nm):
    """The cell width rounded up to a whole number of unithd sites, in nm."""
    site = nm(TEMPLATE["site_width"])
    return -(-width_nm // site) * site


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rail_shapes(width):
    """The supply rails of a cell width nm wide: {net: {layer: [(x0, y0, x1, y1), ...]}}.

    met1 rails 0.48 um wide centred on y = 0 and y = height, li1 rails under them, and a rail
    mcon (ct.1 square) centred on every x = 0.23 + 0.46 i um.
    """
    height = nm(TEMPLATE["height"])
    rail, li_rail = nm(TEMPLATE["rail_half"]), nm(TEMPLATE["li_rail_half"])
    pitch, half_ct = nm(TEMPLATE["mcon_pitch"]), nm(RULES["ct.1"]) // 2
    out = {}
    for net, yc in (("VGND", 0), ("VPWR", height)):
        mcons = [(xc - half_ct, yc - half_ct, xc + half_ct, yc + half_ct)
                 for xc in range(pitch // 2, width, pitch)]
        out[net] = {"met1": [(0, yc - rail, width, yc + rail)],
                    "li1": [(0, yc - li_rail, width, yc + li_rail)],
                    "mcon": mcons}
    return out


def pin_grid(width):
    """The met1 track crossings of architecture section 1 inside the cell, in nm:
    (0.23 + 0.46 i, 0.17 + 0.34 j) um."""
    height = nm(TEMPLATE["height"])
    xs = list(range(nm(0.23), width, nm(0.46)))
    ys = list(range(nm(0.17), height, nm(0.34)))
    return [(x, y) for y in ys for x in xs]


def _box(cell, lay, x0, y0, x1, y1):
    cell.shapes(lay).insert(db.Box(x0, y0, x1, y1))


def _text(cell, lay, name, x, y):
    cell.shapes(lay).insert(db.Text(name, db.Trans(x, y), TEXT_SIZE_NM, -1))


def apply(layout, cell, width, npc_y=None, pins=(), probes=()):
    """Draw the row template on cell (width nm, a whole number of sites).

    npc_y: (y0, y1) nm of the full-width npc strip, or None when the cell has no poly contact.
    pins: (name, x, y) signal pin points on li1 (each gets a 67/5 label and a 67/16 ct.1 square).
    probes: (name, x, y) li1 labels without a pin shape (the state node).
    """
    if width % nm(TEMPLATE["site_width"]):
        raise ValueError(f"{cell.name}: width {width} nm is not a whole number of sites")
    height = nm(TEMPLATE["height"])
    ext = nm(TEMPLATE["nwell_ext"])
    strips = (
        ("nwell", -ext, width + ext, TEMPLATE["nwell_y"]),
        ("psdm", 0, width, TEMPLATE["psdm_y"]),
        ("nsdm", 0, width, TEMPLATE["nsdm_y"]),
        ("hvtp", 0, width, TEMPLATE["hvtp_y"]),
    )
    for name, x0, x1, (y0, y1) in strips:
        _box(cell, layer(layout, name), x0, nm(y0), x1, nm(y1))
    if npc_y is not None:
        _box(cell, layer(layout, "npc"), 0, npc_y[0], width, npc_y[1])
    _box(cell, layer(layout, "areaid.sc"), 0, 0, width, height)
    _box(cell, layer(layout, "prBoundary"), 0, 0, width, height)

    for net, shapes in rail_shapes(width).items():
        for lay_name, boxes in shapes.items():
            for b in boxes:
                _box(cell, layer(layout, lay_name), *b)

    # Supply labels over the first rail mcon (x 0.145..0.315 um), as the kit's inv_1.
    half_ct, first = nm(RULES["ct.1"]) // 2, nm(TEMPLATE["mcon_pitch"]) // 2
    for net, bulk, yc, pin_name, label_name in (
            ("VGND", "VNB", 0, "pwell.pin", "pwell.label"),
            ("VPWR", "VPB", height, "nwell.pin", "nwell.label")):
        sq = (first - half_ct, yc - half_ct, first + half_ct, yc + half_ct)
        _box(cell, layer(layout, "met1.pin"), *sq)
        _text(cell, layer(layout, "met1.label"), net, first, yc)
        _box(cell, layer(layout, pin_name), *sq)
        _text(cell, layer(layout, label_name), bulk, first, yc)

    for name, x, y in pins:
        _box(cell, layer(layout, "li1.pin"), x - half_ct, y - half_ct, x + half_ct, y + half_ct)
        _text(cell, layer(layout, "li1.label"), name, x, y)
    for name, x, y in probes:
        _text(cell, layer(layout, "li1.label"), name, x, y)
