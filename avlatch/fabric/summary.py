"""Figures of a routed block from what OpenROAD-flow-scripts wrote: core and die area (the DEF's
ROW and DIEAREA statements), instances by kind and per cell (its COMPONENTS: av cells, other
logic, tap cells, fill and decap cells), and the utilisation that OpenROAD's report_design_area
printed last in the final report's log ("Design area 310 um^2 81% utilization.").

    avlatch blocksummary RESULTS_DIR LOG_DIR       prints name = value lines
"""
import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)\s*;",
                 re.M)
DIE = re.compile(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", re.M)
UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.M)
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
AREA_LINE = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", re.M)
SITE_HEIGHT_UM = {"unithd": 2.72}          # the hd row height (sky130_fd_sc_hd's site)
FILL = ("sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__decap_", "sky130_fd_sc_hd__fill")
TAP = ("sky130_fd_sc_hd__tapvpwrvgnd_",)


class SummaryError(Exception):
    """A DEF or log that is missing, or lacks or garbles a statement the figures need."""


def def_figures(text):
    """Core and die area (um2) and instance counts by kind from a DEF text."""
    units = UNITS.search(text)
    die = DIE.search(text)
    rows = ROW.findall(text)
    comp = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not (units and die and rows and comp):
        missing = [n for n, v in (("UNITS", units), ("DIEAREA", die), ("ROW", rows),
                                  ("COMPONENTS", comp)) if not v]
        raise SummaryError(f"the DEF has no {', '.join(missing)} statement")
    per_um = int(units.group(1))
    x0, y0, x1, y1 = (int(v) for v in die.groups())
    core = 0.0
    for site, nx, ny, sx, sy in rows:
        if site not in SITE_HEIGHT_UM:
            raise SummaryError(f"row of site {site}, whose height is not known here")
        if int(ny) != 1:
            raise SummaryError(f"a row of {ny} sites high; rows are one site high")
        core += int(nx) * int(sx) / per_um * SITE_HEIGHT_UM[site]
    masters = COMPONENT.findall(comp.group(2))
    if len(masters) != int(comp.group(1)):
        raise SummaryError(f"COMPONENTS says {comp.group(1)}, {len(masters)} were read")
    kinds = {"av": 0, "logic": 0, "tap": 0, "fill": 0}
    cells = {}
    for _name, master in masters:
        if not master.startswith((*TAP, *FILL)):
            cells[master] = cells.get(master, 0) + 1
        if master.startswith("av_"):
            kinds["av"] += 1
        elif master.startswith(TAP):
            kinds["tap"] += 1
        elif master.startswith(FILL):
            kinds["fill"] += 1
        else:
            kinds["logic"] += 1
    return {"core_area_um2": round(core, 3),
            "die_area_um2": round((x1 - x0) * (y1 - y0) / per_um ** 2, 3),
            "instances": kinds["av"] + kinds["logic"], "av_instances": kinds["av"],
            "tap_cells": kinds["tap"], "fill_cells": kinds["fill"], "cells": cells}


def utilisation(log_text):
    """(design area um2, utilisation %) of the last report_design_area line of a log."""
    found = AREA_LINE.findall(log_text)
    if not found:
        raise SummaryError("no 'Design area ... utilization.' line in the final report's log")
    area, pct = found[-1]
    return float(area), float(pct)


def route_violations(log_text):
    """The violations count of the detailed router's last iteration."""
    found = VIOLATIONS.findall(log_text)
    if not found:
        raise SummaryError("no 'Number of violations = N.' line in the detailed route's log")
    return int(found[-1])


def summary(results, logs):
    try:
        text = (Path(results) / "6_final.def").read_text()
        log = (Path(logs) / "6_report.log").read_text()
        route = (Path(logs) / "5_2_route.log").read_text()
    except OSError as err:
        raise SummaryError(str(err)) from None
    figs = def_figures(text)
    figs["design_area_um2"], figs["utilisation_pct"] = utilisation(log)
    figs["route_violations"] = route_violations(route)
    return figs


def cell_counts(cells):
    """Logic instances per cell as one line: av_c2_1:16 sky130_fd_sc_hd__or2_1:8 ..."""
    return " ".join(f"{master}:{count}" for master, count in sorted(cells.items()))


ORDER = ("core_area_um2", "die_area_um2", "design_area_um2", "utilisation_pct", "instances",
         "av_instances", "tap_cells", "fill_cells", "route_violations")


def main_summary(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch blocksummary", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("results")
    ap.add_argument("logs")
    args = ap.parse_args(argv)
    try:
        figs = summary(args.results, args.logs)
    except SummaryError as err:
        print(f"avlatch blocksummary: error: {err}", file=sys.stderr)
        return 1
    for key in ORDER:
        print(f"{key} = {figs[key]:g}")
    print(f"cells = {cell_counts(figs['cells'])}")
    return 0
