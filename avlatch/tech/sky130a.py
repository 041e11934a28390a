"""lclayout technology file for sky130A at the hd template, and the one rule table that every
layout path reads (sky130A periphery rules, um).

Each key is the rule's name as the kit's DRC decks name it (sky130A_mr.drc for KLayout,
sky130A.tech for Magic); each value is that rule's minimum in um (areas in um^2).
The lclayout part below and avlatch/layout/fallback.py both derive their spacings from RULES, so a cut here moves the drawn shapes of every cell.
"""

RULES = {
    # poly
    "poly.1a": 0.15,    # min poly width (gate length L = 0.15 um)
    "poly.2": 0.21,     # min poly spacing
    "poly.4": 0.075,    # min poly (field) spacing to diff
    "poly.7": 0.25,     # min diff extension beyond a gate (source/drain overhang)
    "poly.8": 0.13,     # min poly extension beyond diff (end cap)
    # diff
    "difftap.1": 0.15,  # min diff width
    "difftap.2": 0.42,  # min transistor width (W) in the kit's standard cells
    "difftap.3": 0.27,  # min difftap spacing
    "difftap.8": 0.18,  # min nwell enclosure of p diff
    "difftap.9": 0.34,  # min nwell spacing to n diff
    # licon1
    "licon.1": 0.17,    # licon size (square)
    "licon.2": 0.17,    # min licon spacing
    "licon.4": 0.09,    # min spacing of a diff licon to npc
    "licon.5a": 0.04,   # min diff enclosure of licon
    "licon.5c": 0.06,   # min diff enclosure of licon on one of two adjacent sides
    "licon.8": 0.05,    # min poly enclosure of poly licon
    "licon.8a": 0.08,   # min poly enclosure of poly licon on one of two adjacent sides
    "licon.11": 0.055,  # min spacing of a diff licon to gate
    "licon.14": 0.19,   # min spacing of a poly licon to diff
    "licon.9": 0.11,    # min spacing of a poly licon to psdm
    # npc
    "npc.1": 0.27,      # min npc width
    "npc.2": 0.27,      # min npc spacing
    "npc.4": 0.1,       # min npc enclosure of poly licon (periphery)
    # li1
    "li.1": 0.17,       # min li1 width
    "li.3": 0.17,       # min li1 spacing
    "li.5": 0.08,       # min li1 enclosure of licon on two adjacent sides
    "li.6": 0.0561,     # min li1 area (um^2)
    # mcon
    "ct.1": 0.17,       # mcon size (square)
    "ct.2": 0.19,       # min mcon spacing
    # met1
    "met1.1": 0.14,     # min met1 width
    "met1.2": 0.14,     # min met1 spacing
    "met1.4": 0.03,     # min met1 enclosure of mcon
    "met1.5": 0.06,     # min met1 enclosure of mcon on two adjacent sides
    "met1.6": 0.083,    # min met1 area (um^2)
    # via (met1 side)
    "via.1a": 0.15,     # via size (square)
    "via.4a": 0.055,    # min met1 enclosure of via
    "via.5a": 0.085,    # min met1 enclosure of via on two adjacent sides
    # implants, threshold marker, well
    "nsd.5a": 0.125,    # min nsdm enclosure of n diff
    "psd.5a": 0.125,    # min psdm enclosure of p diff
    "nsdm.1": 0.38,     # min nsdm spacing
    "nsdm.2": 0.38,     # min nsdm width
    "hvtp.1": 0.38,     # min hvtp width
    "hvtp.2": 0.38,     # min hvtp spacing
    "hvtp.4": 0.18,     # min hvtp enclosure of a pfet (spacing pFET to hvtp edge)
    "nwell.1": 0.84,    # min nwell width
    "nwell.2a": 1.27,   # min nwell spacing
}

# The row template of architecture section 1 (um), read from the kit's inv_1, maj3_1 and dlxtp_1.
TEMPLATE = {
    "height": 2.72,           # unithd site height
    "site_width": 0.46,       # unithd site width
    "rail_half": 0.24,        # met1 rails y -0.24..0.24 and 2.48..2.96
    "li_rail_half": 0.085,    # li1 rails y -0.085..0.085 and 2.635..2.805
    "mcon_pitch": 0.46,       # rail mcon pitch, centred on x = 0.23 + 0.46 i
    "nwell_y": (1.305, 2.91), "nwell_ext": 0.19,
    "psdm_y": (1.355, 2.91),
    "nsdm_y": (-0.19, 1.015),
    "hvtp_y": (1.25, 2.72),
}


def rule(name):
    """The value of one rule; an unknown name is an error, never a default."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in RULES of avlatch/tech/sky130a.py") from None


# ---------------------------------------------------------------------------------------------
# lclayout technology (read by `lclayout --tech avlatch/tech/sky130a.py`); every spacing below is
# derived from RULES and TEMPLATE above.
# ---------------------------------------------------------------------------------------------

# lclayout's abstract layer names (lclayout.layout.layers, 0.0.18), spelled here so that this file
# imports without lclayout. Its "metal1" is drawn as li1, its contacts as licon1, its "via1" as mcon
# and its "metal2" as met1: the kit's hd cells wire in li1 and keep met1 for the router above.
l_nwell, l_pwell = "nwell", "pwell"
l_ndiffusion, l_pdiffusion = "ndiffusion", "pdiffusion"
l_nplus, l_pplus = "nplus", "pplus"
l_poly = "poly"
l_ndiff_contact, l_pdiff_contact, l_poly_contact = "ndiff_contact", "pdiff_contact", "poly_contact"
l_metal1, l_metal1_label, l_metal1_pin = "metal1", "metal1_label", "metal1_pin"
l_via1 = "via1"
l_metal2, l_metal2_label, l_metal2_pin = "metal2", "metal2_label", "metal2_pin"
l_abutment_box = "abutment_box"

# GDS numbers of the kit's layers (sky130A_mr.drc layer definitions; prBoundary 235/4).
output_map = {
    l_nwell: (64, 20),          # nwell
    l_ndiffusion: (65, 20),     # diff
    l_pdiffusion: (65, 20),     # diff
    l_poly: (66, 20),           # poly
    l_ndiff_contact: (66, 44),  # licon1
    l_pdiff_contact: (66, 44),  # licon1
    l_poly_contact: (66, 44),   # licon1 (npc comes from the post-process, npc.4)
    l_metal1: (67, 20),         # li1
    l_metal1_label: (67, 5),    # li1 label
    l_metal1_pin: (67, 16),     # li1 pin
    l_via1: (67, 44),           # mcon
    l_metal2: (68, 20),         # met1
    l_metal2_label: (68, 5),    # met1 label
    l_metal2_pin: (68, 16),     # met1 pin
    l_abutment_box: (235, 4),   # prBoundary
}
# Not written: pwell (the kit draws none in hd cells), nplus/pplus (lclayout's well-tap markers; the
# cells have no taps, and nsdm/psdm come from the post-process as the kit's full-width strips).

db_unit = 1e-9          # 1 nm database unit; every length below is in nm
GRID_NM = 5             # the kit's manufacturing grid (x.1b OFFGRID checks at 0.005 um)
KIT_INV_W = (0.65, 1.0) # nfet and pfet W of the kit's inv_1 (um): the largest devices of a _1 cell


def nm(um):
    """A length in um (as RULES holds it) in lclayout's integer nm."""
    return int(round(um * 1000))


def nm2(um2):
    """An area in um^2 in nm^2."""
    return int(round(um2 * 1e6))


def lclayout_tables(rules, template):
    """lclayout's rule tables, each entry derived from the kit's rule of the same meaning."""
    poly_half_space = (nm(rules["poly.2"]) + 1) // 2
    diff_licon = nm(rules["licon.5c"])          # diff around licon, square (licon.5a 0.04 + licon.5c 0.06)
    npc_gap = nm(rules["npc.4"]) + nm(rules["licon.4"])   # poly licon to diff licon through npc
    t = {}
    # n diff to p diff (difftap.9 + difftap.8, 0.52 um) is left out: lclayout draws no diffusion
    # wire, and the entry would widen its keep-out ring around the cell (half the largest spacing of
    # a layer) so far that the poly nodes under the rails stay legal and form an island that its
    # router stops on ("Routing graph is not connected", av_c2_1, run of 2026-12-19).
    t["min_spacing"] = {
        (l_ndiffusion, l_ndiffusion): nm(rules["difftap.3"]),
        (l_pdiffusion, l_pdiffusion): nm(rules["difftap.3"]),
        (l_nwell, l_nwell): nm(rules["nwell.2a"]),
        (l_nwell, l_pwell): 0,                               # lclayout's template abuts them
        (l_poly, l_poly): nm(rules["poly.2"]),
        (l_poly, l_ndiffusion): nm(rules["poly.4"]),
        (l_poly, l_pdiffusion): nm(rules["poly.4"]),
        (l_poly, l_ndiff_contact): nm(rules["licon.11"]),
        (l_poly, l_pdiff_contact): nm(rules["licon.11"]),
        (l_poly_contact, l_ndiffusion): nm(rules["licon.14"]),
        (l_poly_contact, l_pdiffusion): nm(rules["licon.14"]),
        (l_ndiff_contact, l_ndiff_contact): nm(rules["licon.2"]),
        (l_pdiff_contact, l_pdiff_contact): nm(rules["licon.2"]),
        (l_poly_contact, l_poly_contact): nm(rules["licon.2"]),
        # Not given: li.3 between the square li1 pads of two different contact kinds. lclayout's
        # router reads a spacing between two contact layers as a distance of centres, but its
        # keep-out ring around the cell as one of edges, and the pads' pitch (0.5 um) in that ring
        # left no diff contact near the cell's sides (inverter: "Net 'X' has no routing terminal",
        # run of 2026-12-19). Such pads are left to DRC (li.3).
        (l_ndiff_contact, l_poly_contact): max(nm(rules["licon.2"]), npc_gap),
        (l_pdiff_contact, l_poly_contact): max(nm(rules["licon.2"]), npc_gap),
        (l_metal1, l_metal1): nm(rules["li.3"]),
        (l_via1, l_via1): nm(rules["ct.2"]),
        (l_metal2, l_metal2): nm(rules["met1.2"]),
    }
    t["minimum_enclosure"] = {
        (l_nwell, l_pdiffusion): nm(rules["difftap.8"]),
        (l_pwell, l_ndiffusion): 0,
        (l_ndiffusion, l_ndiff_contact): diff_licon,
        (l_pdiffusion, l_pdiff_contact): diff_licon,
        (l_poly, l_poly_contact): nm(rules["licon.8a"]),      # square: meets licon.8 and licon.8a
        (l_metal1, l_ndiff_contact): nm(rules["li.5"]),       # square: lclayout draws no one-sided pad
        (l_metal1, l_pdiff_contact): nm(rules["li.5"]),
        (l_metal1, l_poly_contact): nm(rules["li.5"]),
        (l_metal1, l_via1): 0,                                # li1 covers mcon (ct.4)
        (l_metal2, l_via1): nm(rules["met1.5"]),              # square: meets met1.4 and met1.5
        (l_nplus, l_ndiff_contact): nm(rules["nsd.5a"]),      # tap implants: unused, no taps in cells
        (l_pplus, l_pdiff_contact): nm(rules["psd.5a"]),
    }
    t["via_size"] = {
        l_ndiff_contact: nm(rules["licon.1"]),
        l_pdiff_contact: nm(rules["licon.1"]),
        l_poly_contact: nm(rules["licon.1"]),
        l_via1: nm(rules["ct.1"]),
    }
    t["minimum_width"] = {
        l_poly: nm(rules["poly.1a"]),
        l_ndiffusion: nm(rules["difftap.1"]),
        l_pdiffusion: nm(rules["difftap.1"]),
        l_metal1: nm(rules["li.1"]),
        l_metal2: nm(rules["met1.1"]),
    }
    # No notch filling: lclayout 0.0.18 fills per polygon with `Region += shape`, which klayout 0.30
    # refuses (PolygonWithProperties), and across shapes it also fills spaces, which would short
    # two nets. Notches are left to DRC (li.3, poly.2).
    t["minimum_notch"] = {}
    t["min_area"] = {
        l_metal1: nm2(rules["li.6"]),
        l_metal2: nm2(rules["met1.6"]),
    }
    t["wire_width"] = {
        l_poly: nm(rules["poly.1a"]),
        l_metal1: nm(rules["li.1"]),
        l_metal2: nm(rules["met1.1"]),
    }
    t["wire_width_horizontal"] = dict(t["wire_width"])
    t["gate_length"] = nm(rules["poly.1a"])
    # Gate end cap: poly.8 at least, and longer than lclayout's own clearance from a poly node to a
    # diff contact (poly.4 + half a gate, to which its router adds the contact's diff enclosure):
    # with poly.8 alone, every gate's terminal node blocks the top contact row of the columns beside
    # it, and its PathFinder loops to its iteration limit (inverter deck, run of 2026-12-19).
    t["gate_extension"] = max(nm(rules["poly.8"]),
                              nm(rules["poly.4"]) + nm(rules["poly.1a"]) // 2 + GRID_NM)
    t["minimum_gate_width_nfet"] = nm(rules["difftap.2"])
    t["minimum_gate_width_pfet"] = nm(rules["difftap.2"])
    # Distance of the diffusion rows from the cell's top and bottom edges: half poly.2 beyond the
    # gate's end cap, so that rows of flipped neighbours keep poly.2.
    t["transistor_offset_y"] = max(t["gate_extension"] + poly_half_space,
                                   (nm(rules["difftap.3"]) + 1) // 2)
    t["unit_cell_width"] = nm(template["site_width"])      # one gate column per unithd site
    t["unit_cell_height"] = nm(template["height"])
    t["power_rail_width"] = 2 * nm(template["li_rail_half"])   # li1 rails as the kit's (the met1 rails come from the post-process)
    t["minimum_pin_width"] = nm(rules["li.1"])
    # Routing grid: x every half site (gates on 0.46 i, diffusion contacts between them);
    # y on the rails and on the met1 crossing rows 0.17 + 0.34 j (architecture section 1, pin access).
    t["routing_grid_pitch_x"] = nm(template["site_width"]) // 2
    t["grid_offset_x"] = nm(template["site_width"]) // 2
    row_pitch = nm(rules["li.1"]) + nm(rules["li.3"])          # 0.34 um li1 track pitch
    t["routing_grid_pitch_y"] = row_pitch
    t["grid_offset_y"] = row_pitch // 2
    height = nm(template["height"])
    # One more row between the diffusion rows for the poly contacts of inv_1-sized devices (W 0.65
    # and 1.0 um): midway, the only y that keeps licon.14 to both diffusions.
    poly_contact_y = (t["transistor_offset_y"] + nm(KIT_INV_W[0])
                      + height - t["transistor_offset_y"] - nm(KIT_INV_W[1])) // 2
    poly_contact_y -= poly_contact_y % GRID_NM
    # And the nearest rows to the diffusion of W = difftap.2 devices that keep licon.14, so that the
    # poly contacts of two neighbouring gates can stagger (0.81 um apart: poly.2 needs 0.54).
    pc_clear = nm(rules["licon.14"]) + nm(rules["licon.1"]) // 2
    low = t["transistor_offset_y"] + nm(rules["difftap.2"]) + pc_clear
    low += -low % GRID_NM
    # A list, as lclayout's router wants it (it appends the contact rows of each device to it).
    t["grid_ys"] = sorted({0, height, poly_contact_y, low, height - low,
                           *range(row_pitch // 2, height, row_pitch)})
    return t


globals().update(lclayout_tables(RULES, TEMPLATE))

# Routing layers and their directions: diffusion only as terminals (no wire of diffusion), poly and
# li1 both ways; met1 is left to the router above the cell.
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}
# Cost per nm of wire: poly costs more than li1 (sheet resistance), so li1 carries the wiring.
weights_horizontal = {l_ndiffusion: 1000, l_pdiffusion: 1000, l_poly: 4, l_metal1: 1, l_metal2: 1}
weights_vertical = dict(weights_horizontal)
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 800,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
}
multi_via = {}
orientation_change_penalty = 100
connectable_layers = set()      # (notch filling is off, see minimum_notch)
power_layer = [l_metal1]        # li1 rails at y = 0 and y = height
pin_layer = l_metal1            # signal pins on li1 (architecture section 1)
transistor_channel_width_sizing = 1

try:    # the objects lclayout itself provides; absent where only RULES is read
    from lclayout.layout.layers import via_layers
    from lclayout.writer.gds_writer import GdsWriter
    output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]
except ImportError:
    via_layers = None
    output_writers = []
