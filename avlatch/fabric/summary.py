"""Figures of a routed block from what OpenROAD-flow-scripts wrote: core and die area (the DEF's
ROW and DIEAREA statements), instances by kind (its COMPONENTS: av cells, other logic, tap cells,
fill and decap cells), and the utilisation that OpenROAD's report_design_area printed last in
the final report's log ("Design area 310 um^2 81% utilization.").

    avlatch blocksummary RESULTS_DIR LOG_DIR       prints name = value lines
    avlatch blockreport --av R L --kit R L --out reports/block.md
"""
import argparse
import re
import subprocess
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
    for _name, master in masters:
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
            "tap_cells": kinds["tap"], "fill_cells": kinds["fill"]}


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


ORDER = ("core_area_um2", "die_area_um2", "design_area_um2", "utilisation_pct", "instances",
         "av_instances", "tap_cells", "fill_cells", "route_violations")


def report(av, kit, run_line):
    lines = ["# The NCL pipeline block, routed: av cells beside the kit-only twin", "",
             "Written by avlatch.fabric.summary (`make study`) from the DEF and the final report "
             "of each OpenROAD-flow-scripts run (flow/config.mk, sky130hd, every instance "
             "dont_touch, each version's core sized by `avlatch block --floorplan` for 70% of "
             "cells and estimated taps); do not edit.", "",
             f"Run: {run_line}.", "",
             "The utilisation reached differs from 70% where the platform placed fewer tap cells "
             "than the floorplan counted. signoff's routed check (DRC, LVS) judges the av block "
             "only; of the twin, only the detailed router's own count is given.", "",
             "| figure | av cells | kit-only twin | av / kit |", "|---|---|---|---|"]
    names = {"core_area_um2": "core area (um2)", "die_area_um2": "die area (um2)",
             "design_area_um2": "placed cell area, taps included (um2)",
             "utilisation_pct": "utilisation reached (%)",
             "instances": "logic instances", "av_instances": "of them av cells",
             "tap_cells": "tap cells", "fill_cells": "fill and decap cells",
             "route_violations": "violations left by the detailed router"}
    for key in ORDER:
        a, k = av[key], kit[key]
        ratio = f"{a / k:.2f}" if k else "-"
        lines.append(f"| {names[key]} | {a:g} | {k:g} | {ratio} |")
    return "\n".join(lines) + "\n"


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
    return 0


def main_report(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch blockreport", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--av", nargs=2, required=True, metavar=("RESULTS", "LOGS"))
    ap.add_argument("--kit", nargs=2, required=True, metavar=("RESULTS", "LOGS"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--commit", default=None,
                    help="the commit the study started from (default: git describe --dirty now)")
    args = ap.parse_args(argv)
    try:
        av, kit = summary(*args.av), summary(*args.kit)
    except SummaryError as err:
        print(f"avlatch blockreport: error: {err}", file=sys.stderr)
        return 1
    head = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"],
                                         capture_output=True, text=True).stdout.strip() or "unknown"
    import datetime
    run_line = (f"`make study` at commit {head}, {datetime.date.today().isoformat()}: both "
                f"versions through flow/config.mk (FLOW_VARIANT av and kit)")
    Path(args.out).write_text(report(av, kit, run_line))
    print(f"avlatch blockreport: wrote {args.out}")
    return 0
