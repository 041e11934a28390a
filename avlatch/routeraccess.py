"""Router pin access: OpenROAD's detailed router looks for an access point on every signal pin."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .pinaccess import PinAccessError, SUPPLY_PINS

PLATFORM = "platforms/sky130hd"
TECH_LEF = "lef/sky130_fd_sc_hd.tlef"
TRACKS = "make_tracks.tcl"
ORIENTS = ("R0", "MX")
SITE_X, ROW_Y = 2.76, 5.44        # one cell placed 6 sites and 2 rows into a small core
TIMEOUT_S = 300
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for u0/(\S+) \((\S+)\)")

SCRIPT = """read_lef {tech}
read_lef {lef}
read_verilog {verilog}
link_design top
initialize_floorplan -die_area "0 0 40 20" -core_area "2.76 2.72 37.26 17.04" -site unithd
source {tracks}
place_inst -name u0 -location [list {x} {y}] -orient {orient} -status FIRM
place_pins -hor_layers met3 -ver_layers met2
pin_access
puts "PIN_ACCESS_DONE"
"""


class RouterAccessError(Exception):
    """A run that could not judge a cell: no OpenROAD, no platform, a LEF it cannot read."""


def macros(lef_path):
    """{macro: [signal pins]} of a LEF file, pins in file order."""
    if not os.path.isfile(lef_path):
        raise RouterAccessError(f"{lef_path}: no such LEF file")
    out, macro = {}, None
    for line in Path(lef_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
            out[macro] = []
        elif words[:1] == ["PIN"] and len(words) == 2 and macro:
            if words[1] not in SUPPLY_PINS:
                out[macro].append(words[1])
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == macro:
            macro = None
    if not out:
        raise RouterAccessError(f"{lef_path}: no MACRO read from this LEF")
    for name, pins in out.items():
        if not pins:
            raise RouterAccessError(f"{lef_path}: {name} has no signal pin")
    return out


def platform():
    root = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / PLATFORM
    for part in (TECH_LEF, TRACKS):
        if not (root / part).is_file():
            raise RouterAccessError(f"no {part} in the platform at {root}")
    return root


def judge(output, pins):
    """The pins that OpenROAD found no access point for; a run that neither finished nor named
    a pin raises. OpenROAD stops at the first such pin, so a run names at most one."""
    missing = [m.group(1) for m in NO_ACCESS.finditer(output)]
    unknown = [p for p in missing if p not in pins]
    if unknown:
        raise RouterAccessError(f"OpenROAD named pins that the LEF lacks: {', '.join(unknown)}")
    if not missing and "PIN_ACCESS_DONE" not in output:
        tail = " ".join(output.strip().splitlines()[-2:])
        raise RouterAccessError(f"pin access did not finish: {tail[-300:]}")
    return missing


def run_one(macro, pins, lef_path, orient, folder):
    """Pins of one macro in one orientation without an access point."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = platform()
    nets = ", ".join(f"n_{p}" for p in pins)
    conns = ", ".join(f".{p}(n_{p})" for p in pins)
    (folder / "top.v").write_text(f"module top ({nets});\n    inout {nets};\n"
                                  f"    {macro} u0 ({conns});\nendmodule\n")
    (folder / "access.tcl").write_text(SCRIPT.format(
        tech=root / TECH_LEF, lef=Path(lef_path).resolve(), verilog=folder / "top.v",
        tracks=root / TRACKS, x=SITE_X, y=ROW_Y, orient=orient))
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "access.tcl"],
                             cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RouterAccessError(f"{macro} {orient}: OpenROAD ran past {TIMEOUT_S} s") from None
    (folder / "openroad.log").write_text(run.stdout + run.stderr)
    try:
        return judge(run.stdout + run.stderr, pins)
    except RouterAccessError as err:
        raise RouterAccessError(f"{macro} {orient}: {err} (log {folder / 'openroad.log'})") from None


def check(lef_paths, folder, jobs=1):
    """[(macro, orient, pin)] of every pin without an access point, over the LEFs."""
    if shutil.which("openroad") is None:
        raise RouterAccessError("openroad is not on PATH")
    if not lef_paths:
        raise RouterAccessError("no LEF file given")
    runs = []
    for lef in lef_paths:
        for macro, pins in macros(lef).items():
            for orient in ORIENTS:
                runs.append((macro, pins, lef, orient, Path(folder) / f"{macro}_{orient}"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda r: run_one(*r), runs))
    return [(macro, orient, pin) for (macro, _p, _l, orient, _f), missing in zip(runs, found)
            for pin in missing]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch routeraccess", description=__doc__)
    ap.add_argument("lef", nargs="+")
    ap.add_argument("--dir", default="build/routeraccess")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    try:
        missing = check(args.lef, args.dir, args.jobs)
    except (RouterAccessError, PinAccessError) as err:
        print(f"avlatch routeraccess: error: {err}", file=sys.stderr)
        return 2
    for macro, orient, pin in missing:
        print(f"{macro} {orient} {pin} no access point")
    print(f"pins_without_access = {len(missing)}")
    return 1 if missing else 0
