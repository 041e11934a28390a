"""Liberty writer: one library per corner, header and units like the kit's sky130_fd_sc_hd."""
import itertools

from .. import function

LIB_NAME = "avlatch__{corner}"
HEADER = """/* {lib}: Liberty of the avlatch cells at {corner} ({process}, {vdd} V, {temp} C).
   Written by avlatch.characterize.liberty from ngspice runs of avlatch.characterize.run on the
   netlists that `signoff extract` writes, with the kit's combined sky130 models; axes and
   thresholds from the kit's sky130_fd_sc_hd__{corner}.lib. Do not edit: `make models`. */
library ("{lib}") {{
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : {max_slew:.10f};
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "{corner}";
    operating_conditions ("{corner}") {{
        voltage : {vdd:.10f};
        process : 1.0000000000;
        temperature : {temp:.10f};
        tree_type : "balanced_tree";
    }}
    power_lut_template ("power_inputs_1") {{
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }}
    power_lut_template ("power_outputs_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }}
    lu_table_template ("constraint_3_0_1") {{
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }}
    lu_table_template ("vio_3_3_1") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }}
    lu_table_template ("del_1_7_7") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }}
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", {vdd:.10f});
    voltage_map("VPWR", {vdd:.10f});
    input_threshold_pct_fall : {input_threshold_pct_fall:.10f};
    input_threshold_pct_rise : {input_threshold_pct_rise:.10f};
    output_threshold_pct_fall : {output_threshold_pct_fall:.10f};
    output_threshold_pct_rise : {output_threshold_pct_rise:.10f};
    slew_lower_threshold_pct_fall : {slew_lower_threshold_pct_fall:.10f};
    slew_lower_threshold_pct_rise : {slew_lower_threshold_pct_rise:.10f};
    slew_upper_threshold_pct_fall : {slew_upper_threshold_pct_fall:.10f};
    slew_upper_threshold_pct_rise : {slew_upper_threshold_pct_rise:.10f};
    slew_derate_from_library : {slew_derate_from_library:.10f};
    nom_process : 1.0000000000;
    nom_temperature : {temp:.10f};
    nom_voltage : {vdd:.10f};
"""
PG_PINS = """        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""


def _num(x):
    return f"{x:.10f}"


def _axis(values):
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(kind, template, idx1, idx2, rows, indent):
    pad = " " * indent
    out = [f'{pad}{kind} ("{template}") {{', f"{pad}    index_1({_axis(idx1)});"]
    if idx2 is not None:
        out.append(f"{pad}    index_2({_axis(idx2)});")
    body = (", \\\n" + pad + "        ").join('"' + ", ".join(_num(v) for v in r) + '"'
                                              for r in rows)
    out.append(f"{pad}    values({body});")
    out.append(f"{pad}}}")
    return "\n".join(out)


def when_of(inputs, vec, q, output, fn):
    """Liberty `when` of a leakage state: the inputs, and the output's value where it holds (not
    where a three-state output is off, q None)."""
    terms = [p if vec[p] else f"!{p}" for p in inputs]
    if q is not None and fn.holds(vec):
        terms.append(output if q else f"!{output}")
    return "&".join(terms)


def latch_group(latch):
    """The latch group of a latch cell, as the kit writes sky130_fd_sc_hd__dlxtp_1's."""
    return (f'        latch ("IQ","IQ_N") {{\n'
            f'            data_in : "{latch["data"]}";\n'
            f'            enable : "{latch["enable"]}";\n        }}\n')


def constraint_groups(res, pin):
    """setup_falling, hold_falling (data pin) and min_pulse_width (enable pin) timing groups."""
    latch, con, axes = res.get("latch"), res.get("constraints"), res.get("constraint_axes")
    if not latch:
        return ""
    text = ""
    if pin == latch["data"]:
        for kind in ("setup", "hold"):
            text += "            timing () {\n"
            for edge in ("fall", "rise"):
                text += _table(f"{edge}_constraint", "vio_3_3_1", axes["related_ns"],
                               axes["constrained_ns"], con[f"{kind}_{edge}"], 16) + "\n"
            text += (f'                related_pin : "{latch["enable"]}";\n'
                     f'                timing_type : "{kind}_falling";\n            }}\n')
    if pin == latch["enable"]:
        text += ("            timing () {\n"
                 f'                related_output_pin : "{res["outputs"][0]}";\n'
                 f'                related_pin : "{pin}";\n'
                 + _table("rise_constraint", "constraint_3_0_1", axes["width_ns"], None,
                          [con["width_rise"]], 16) + "\n"
                 '                timing_type : "min_pulse_width";\n            }\n')
    return text


def timing_type(fn, pin):
    """Liberty's timing_type of the arc pin -> output: "clear" (or "preset") where one level of
    the pin resets (sets) the output whatever the other inputs are, as the kit writes RESET_B
    -> Q of sky130_fd_sc_hd__dlrtp; otherwise "combinational"."""
    others = [p for p in fn.inputs if p != pin]
    for level in (0, 1):
        vecs = [dict(zip(others, bits), **{pin: level})
                for bits in itertools.product((0, 1), repeat=len(others))]
        if all(fn.reset_when(v) for v in vecs):
            return "clear"
        if all(fn.set_when(v) for v in vecs):
            return "preset"
    return "combinational"


def arc_type(fn, pin, latch=None):
    """timing_type of pin -> output: a latch's enable opens it (rising_edge, as the kit's GATE
    -> Q); otherwise timing_type()."""
    if latch and pin == latch["enable"]:
        return "rising_edge"
    return timing_type(fn, pin)


def arc_sense(fn, pin, latch=None):
    """timing_sense: an edge arc is non_unate (the data decides the output's edge)."""
    if latch and pin == latch["enable"]:
        return "non_unate"
    return fn.sense(pin)


def statetable(inputs, fn):
    """The statetable group of a set/reset/hold function, one row per input vector."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vec = dict(zip(inputs, bits))
        nxt = "H" if fn.set_when(vec) else "L" if fn.reset_when(vec) else "N"
        rows.append(" ".join("H" if b else "L" for b in bits) + " : - : " + nxt)
    body = ", \\\n                     ".join(rows)
    return (f'        statetable ("{" ".join(inputs)}", "IQ") {{\n'
            f'            table : "{body}";\n        }}\n')


def functions_of(res):
    """{output: StateFunction} of a cell's results."""
    f, inputs = res["function"], res["inputs"]
    legal = f["legal"] or "1"
    if f.get("logic"):
        return {out: function.combinational(inputs, f["logic"][out], legal)
                for out in res["outputs"]}
    if f.get("three_state"):
        return {out: function.three_state(inputs, *f["three_state"][out], legal)
                for out in res["outputs"]}
    return {res["outputs"][0]: function.StateFunction(inputs, f["set"], f["reset"], legal)}


def _input_pin(res, pin, slews, latch):
    p = res["pins"][pin]
    clock = "true" if latch and pin == latch["enable"] else "false"
    text = (f'        pin ("{pin}") {{\n'
            f"            capacitance : {_num(p['capacitance_pf'])};\n"
            f'            clock : "{clock}";\n'
            f'            direction : "input";\n'
            f"            fall_capacitance : "
            f"{_num(p.get('fall_capacitance_pf', p['capacitance_pf']))};\n")
    if "rise_energy_pj" in p or "fall_energy_pj" in p:
        text += "            internal_power () {\n"
        for edge in ("fall", "rise"):
            if f"{edge}_energy_pj" in p:
                text += _table(f"{edge}_power", "power_inputs_1", slews, None,
                               [p[f"{edge}_energy_pj"]], 16) + "\n"
        text += "            }\n"
    text += (f"            max_transition : {_num(max(slews))};\n"
             f'            related_ground_pin : "VGND";\n'
             f'            related_power_pin : "VPWR";\n'
             f"            rise_capacitance : "
             f"{_num(p.get('rise_capacitance_pf', p['capacitance_pf']))};\n")
    return text + constraint_groups(res, pin) + "        }\n"


def _output_pin(res, output, fn, slews, loads, latch):
    inputs = res["inputs"]
    logic = res["function"].get("logic") or {}
    arcs = {(a["pin"], a["out_edge"]): a for a in res["arcs"]
            if a.get("output", res["outputs"][0]) == output}
    three = res["function"].get("three_state") or {}
    if output in logic:
        kind = f'            function : "{logic[output]}";\n'
    elif output in three:
        cap = res["output_pins"][output]["capacitance_pf"]
        kind = (f"            capacitance : {_num(cap)};\n"
                f'            function : "{three[output][0]}";\n')
    elif latch:
        kind = f'            function : "IQ";\n'
    else:
        kind = f'            state_function : "IQ";\n            internal_node : "IQ";\n'
    text = f'        pin ("{output}") {{\n            direction : "output";\n' + kind
    related = [pin for pin in inputs if any((pin, e) in arcs for e in ("rise", "fall"))]
    for pin in related:
        text += "            internal_power () {\n"
        for edge in ("fall", "rise"):
            if (pin, edge) in arcs:
                text += _table(f"{edge}_power", "power_outputs_1", slews, loads,
                               arcs[(pin, edge)]["energy_pj"], 16) + "\n"
        text += f'                related_pin : "{pin}";\n            }}\n'
    text += (f"            max_capacitance : {_num(max(loads))};\n"
             f"            max_transition : {_num(max(slews))};\n"
             f'            power_down_function : "(!VPWR + VGND)";\n'
             f'            related_ground_pin : "VGND";\n'
             f'            related_power_pin : "VPWR";\n')
    if output in three:
        text += f'            three_state : "{three[output][1]}";\n'
    for pin in related:
        text += "            timing () {\n"
        for edge, kind in (("fall", "cell_fall"), ("rise", "cell_rise")):
            if (pin, edge) in arcs:
                text += _table(kind, "del_1_7_7", slews, loads,
                               arcs[(pin, edge)]["delay_ns"], 16) + "\n"
        for edge, kind in (("fall", "fall_transition"), ("rise", "rise_transition")):
            if (pin, edge) in arcs:
                text += _table(kind, "del_1_7_7", slews, loads,
                               arcs[(pin, edge)]["transition_ns"], 16) + "\n"
        enable = [a["in_edge"] for a in arcs.values() if a["pin"] == pin] if output in three else []
        if enable and _disabled_by(res, output, pin):
            sense, kind = ("positive_unate" if enable[0] == "rise" else "negative_unate",
                           "three_state_enable")
        else:
            sense, kind = arc_sense(fn, pin, latch), arc_type(fn, pin, latch)
        text += (f'                related_pin : "{pin}";\n'
                 f'                timing_sense : "{sense}";\n'
                 f'                timing_type : "{kind}";\n'
                 f"            }}\n")
    text += _disable_timing(res, output, slews, loads)
    return text + "        }\n"


def _disabled_by(res, output, pin):
    return any(d["output"] == output and d["pin"] == pin for d in res.get("disable", ()))


def _disable_timing(res, output, slews, loads):
    """three_state_disable groups: cell_rise from low to off, cell_fall from high to off, and
    zero transitions as the kit writes them."""
    text = ""
    found = {}
    for d in res.get("disable", ()):
        if d["output"] == output:
            found.setdefault(d["pin"], {})[d["out_edge"]] = d
    for pin, edges in found.items():
        text += "            timing () {\n"
        for edge, kind in (("fall", "cell_fall"), ("rise", "cell_rise")):
            if edge in edges:
                text += _table(kind, "del_1_7_7", slews, loads, edges[edge]["delay_ns"], 16) + "\n"
        text += ('                fall_transition ("scalar") {\n                    values("0.0000000000");\n'
                 '                }\n'
                 f'                related_pin : "{pin}";\n'
                 '                rise_transition ("scalar") {\n                    values("0.0000000000");\n'
                 '                }\n')
        disabling = next(iter(edges.values()))["in_edge"]
        text += (f'                timing_sense : "{"negative_unate" if disabling == "fall" else "positive_unate"}";\n'
                 '                timing_type : "three_state_disable";\n            }\n')
    return text


def cell_text(res):
    inputs, outputs = res["inputs"], res["outputs"]
    fns = functions_of(res)
    first = fns[outputs[0]]
    slews, loads = res["slews_ns"], res["loads_pf"]
    lines = [f'    cell ("{res["cell"]}") {{']
    leak = res["leakage"]
    for row in leak:
        lines += ["        leakage_power () {",
                  f"            value : {_num(row['nw'])};",
                  f'            when : "{when_of(inputs, row["inputs"], row["q"], outputs[0], first)}";',
                  "        }"]
    lines += [f"        area : {_num(res['area_um2'])};",
              f'        cell_footprint : "{res["cell"].rsplit("_", 1)[0]}";',
              f"        cell_leakage_power : {_num(sum(r['nw'] for r in leak) / len(leak))};"]
    latch = res.get("latch")
    text = "\n".join(lines) + "\n" + (latch_group(latch) if latch else "") + PG_PINS
    if not latch and not res["function"].get("logic") and not res["function"].get("three_state"):
        text += statetable(inputs, first)
    for pin in inputs:
        text += _input_pin(res, pin, slews, latch)
    for output in outputs:
        text += _output_pin(res, output, fns[output], slews, loads, latch)
    return text + "    }\n"


def library_text(corner_results):
    """The whole library of one corner from the results of its cells (all at that corner)."""
    if not corner_results:
        raise ValueError("no cell results to write")
    first = corner_results[0]
    corners = {(r["corner"], r["vdd"], r["temp"]) for r in corner_results}
    if len(corners) != 1:
        raise ValueError(f"results of several corners in one library: {sorted(corners)}")
    th = first["thresholds"]
    text = HEADER.format(lib=LIB_NAME.format(corner=first["corner"]), corner=first["corner"],
                         process=first["process"], vdd=first["vdd"], temp=first["temp"],
                         max_slew=max(first["slews_ns"]), **th)
    for res in sorted(corner_results, key=lambda r: r["cell"]):
        text += cell_text(res)
    return text + "}\n"
