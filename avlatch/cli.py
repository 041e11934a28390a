"""avlatch command line."""
import argparse
import importlib
import sys

# commands whose modules parse their own options: name -> (module, function)
OWN_OPTIONS = {
    "characterize": ("avlatch.characterize.run", "main"),
    "verilog": ("avlatch.verilog", "main"),
    "compare": ("avlatch.compare", "main"),
    "signoff-cells": ("avlatch.signoff_cells", "main"),
    "block": ("avlatch.fabric.pipeline", "main"),
    "blockbench": ("avlatch.fabric.bench", "main"),
    "array": ("avlatch.fabric.array", "main"),
    "config": ("avlatch.fabric.config", "main"),
    "arraybench": ("avlatch.fabric.arraybench", "main"),
    "utilisation": ("avlatch.fabric.utilisation", "main"),
    "blocksummary": ("avlatch.fabric.summary", "main_summary"),
    "arrayreport": ("avlatch.fabric.arrayreport", "main"),
    "nullstudy": ("avlatch.fabric.nullstudy", "main"),
    "arraysta": ("avlatch.fabric.arraysta", "main"),
    "tbchecks": ("avlatch.fabric.checks", "main"),
    "delays": ("avlatch.fabric.delays", "main"),
    "hold": ("avlatch.hold.bench", "main"),
    "routeraccess": ("avlatch.routeraccess", "main"),
    "invalid": ("avlatch.invalid.bench", "main"),
    "static": ("avlatch.static.bench", "main"),
    "generator": ("avlatch.layout.benchmark", "main"),
}


def _pinaccess(args):
    from avlatch import pinaccess
    try:
        pinaccess.main(args.lef, kit_anchor=args.kit_anchor, netlist=args.netlist)
    except pinaccess.PinAccessError as err:
        print(f"avlatch pinaccess: error: {err}", file=sys.stderr)
        return 1
    return 0


def _build(args):
    from avlatch import build
    return build.main([args.cell_type, "--drive", str(args.drive), "--build", args.build,
                       *(["--search"] if args.search else []),
                       *(["--limit", str(args.limit)] if args.limit is not None else [])])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] and argv[0] in OWN_OPTIONS:       # these parse their own options
        module, func = OWN_OPTIONS[argv[0]]
        return getattr(importlib.import_module(module), func)(argv[1:])
    parser = argparse.ArgumentParser(prog="avlatch", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    bld = sub.add_parser("build", help="write every drawn view of one cell under build/")
    bld.add_argument("cell_type")
    bld.add_argument("--drive", type=int, required=True)
    bld.add_argument("--build", default="build")
    bld.add_argument("--search", action="store_true",
                     help="draw without the recorded placement; print placements tried and time")
    bld.add_argument("--limit", type=int, help="placements to try at most")
    bld.set_defaults(func=_build)
    sub.add_parser("characterize", add_help=False,
                   help="ngspice tables of cells at the specification's corners, and their Liberty "
                        "(avlatch characterize --help)")
    sub.add_parser("compare", add_help=False,
                   help="each cell beside its kit-only equivalent (avlatch compare --help)")
    sub.add_parser("hold", add_help=False,
                   help="the hold bench of a state-holding cell, as signoff runs it "
                        "(avlatch hold --help)")
    sub.add_parser("invalid", add_help=False,
                   help="the INVALID bench of a dual-rail mux, as signoff runs it "
                        "(avlatch invalid --help)")
    sub.add_parser("static", add_help=False,
                   help="the static bench of a cell (supply current and output levels in every "
                        "settled state), as signoff runs it (avlatch static --help)")
    sub.add_parser("signoff-cells", add_help=False,
                   help="signoff's [[cell]] entries (legal sets) from the catalog "
                        "(avlatch signoff-cells --help)")
    sub.add_parser("block", add_help=False,
                   help="the NCL pipeline block's structural Verilog (avlatch block --help)")
    sub.add_parser("array", add_help=False,
                   help="the 2 by 2 array's structural Verilog (avlatch array --help)")
    sub.add_parser("config", add_help=False,
                   help="the array's configuration bits and live pairs from a routing "
                        "description (avlatch config --help)")
    sub.add_parser("arraybench", add_help=False,
                   help="the array's Icarus four-phase bench on a netlist (avlatch arraybench "
                        "--help)")
    sub.add_parser("utilisation", add_help=False,
                   help="the highest utilisation at which a version of the array routes clean "
                        "(avlatch utilisation --help)")
    sub.add_parser("blockbench", add_help=False,
                   help="the block's Icarus four-phase bench on a netlist (avlatch blockbench --help)")
    sub.add_parser("blocksummary", add_help=False,
                   help="area, instances and utilisation of a routed block "
                        "(avlatch blocksummary --help)")
    sub.add_parser("arrayreport", add_help=False,
                   help="the routed array beside its kit-only twin, from the study's outputs "
                        "(avlatch arrayreport --help)")
    sub.add_parser("nullstudy", add_help=False,
                   help="NULL leakage and cycle time of a routed array by transient "
                        "(avlatch nullstudy --help)")
    sub.add_parser("arraysta", add_help=False,
                   help="the NULL study's latency and cycle by OpenSTA on a routed array "
                        "(avlatch arraysta --help)")
    sub.add_parser("tbchecks", add_help=False,
                   help="the block bench's x/z and INVALID checks from a netlist "
                        "(avlatch tbchecks --help)")
    sub.add_parser("delays", add_help=False,
                   help="a netlist with a seeded delay on every instance input pin "
                        "(avlatch delays --help)")
    sub.add_parser("routeraccess", add_help=False,
                   help="OpenROAD's pin access on every signal pin of the LEFs "
                        "(avlatch routeraccess --help)")
    sub.add_parser("generator", add_help=False,
                   help="every cell drawn by the search without its recorded placement, for "
                        "reports/generator.md (avlatch generator --help)")
    sub.add_parser("verilog", add_help=False,
                   help="Verilog views with specify delays from a Liberty (avlatch verilog --help)")
    pin = sub.add_parser("pinaccess", help="count met1 track crossings on each signal pin's li1")
    pin.add_argument("lef", nargs="+", metavar="LEF", help="LEF file(s) with the macros")
    pin.add_argument("--kit-anchor", action="store_true",
                     help="for the kit's LEF only: note macros without a signal pin and pins "
                          "without li1 on stderr instead of failing")
    pin.add_argument("--netlist", metavar="SPICE",
                     help="a netlist (signoff's $SIGNOFF_NETLIST) whose circuits' signal ports "
                          "must be the LEF's counted pins")
    pin.set_defaults(func=_pinaccess)
    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
