"""reports/array.md: the routed array beside its kit-only twin, from the study's outputs.

    avlatch arrayreport --av RESULTS LOGS --kit RESULTS LOGS --study DIR --out reports/array.md

DIR holds what `make study` printed for each version (utilisation_V.txt, null_V.txt and sta_V.txt
for V in av and kit), each of name = value lines.
"""
import argparse
import datetime
import re
import sys
from pathlib import Path

from .summary import SummaryError, summary

# the stated factor (DR-5) within which the transient's idle current and the Liberty sum must
# agree, either way. The two are not the same measurement: each Liberty figure is one cell alone,
# in the first `when` state its pins satisfy, from another run (ours from avlatch characterize on
# the extracted cell, the kit's from its makers), while the transient reads every device of the
# array in the state its inner nodes hold. A factor of 2 either way (a state misread, a cell
# counted twice or left out) falls outside 1.5.
BOUND = 1.5
# the stated factor within which OpenSTA's latency and cycle on the routed array must agree with
# the transient's, either way. OpenSTA takes the slowest path over every configuration and no
# environment, the transient the xor's paths with its own environment. The av latency by the
# NULL edge (4.50 ns) against the DATA edge (2.58 ns) falls outside it.
TIMING_BOUND = 1.5
LINE = re.compile(r"^(\w+) = (.+)$")


class ReportError(Exception):
    """A study output that is missing or lacks a figure."""


def figures(path, numbers=(), words=()):
    """{name: value} of the name = value lines of a study output: each of `numbers` as a float,
    each of `words` as its text; every one must be there."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ReportError(f"no study output: {err}") from None
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            got[m.group(1)] = m.group(2)
    missing = [w for w in (*numbers, *words) if w not in got]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)} line")
    out = {w: got[w] for w in words}
    for name in numbers:
        try:
            out[name] = float(got[name])
        except ValueError:
            raise ReportError(f"{path}: {name} = {got[name]!r} is not a number") from None
    return out


def agreement(transient, liberty, bound=BOUND):
    """(ratio of the transient's figure to the other, within bound either way)."""
    if transient <= 0 or liberty <= 0:
        raise ReportError(f"{transient} by transient and {liberty} by the other: both must be "
                          f"positive")
    ratio = transient / liberty
    return ratio, 1 / bound <= ratio <= bound


def cell(figs, key, fmt):
    """One version's figure as the table gives it: a utilisation at the top of the searched grid
    is a lower bound."""
    value = figs.get(key)
    if value is None:
        return "none"
    text = fmt.format(value)
    if key == "highest_utilisation" and value >= figs["grid_top"]:
        text += " or more (the grid's top)"
    return text


def report(versions, run_line):
    """The report's text from {version: {figure: value}}."""
    av, kit = versions["av"], versions["kit"]
    rows = [("core area at 70% (um2)", "core_area_um2", "{:.1f}"),
            ("placed cell area, taps included (um2)", "design_area_um2", "{:.0f}"),
            ("logic instances", "instances", "{:.0f}"),
            ("of them av cells", "av_instances", "{:.0f}"),
            ("tap cells", "tap_cells", "{:.0f}"),
            ("violations left by the detailed router at 70%", "route_violations", "{:.0f}"),
            ("highest utilisation routed with no violation", "highest_utilisation", "{:.2f}"),
            ("NULL leakage, transient (nW)", "transient_nw", "{:.3f}"),
            ("NULL leakage, Liberty sum (nW)", "liberty_nw", "{:.3f}"),
            ("transient over Liberty sum", "leakage_ratio", "{:.2f}"),
            ("xor DATA-to-DATA cycle (ns)", "cycle_ns", "{:.2f}"),
            ("xor input DATA to z_0 DATA (ns)", "latency_ns", "{:.2f}"),
            ("cycle by OpenSTA, slowest paths (ns)", "sta_cycle_ns", "{:.2f}"),
            ("input DATA to z_0 DATA by OpenSTA (ns)", "sta_latency_ns", "{:.2f}")]
    lines = ["# The 2 by 2 array, routed: av cells beside the kit-only twin", "",
             "Written by avlatch.fabric.arrayreport (`make study`) from each version's "
             "OpenROAD-flow-scripts runs (flow/config.mk), its utilisation search "
             "(`avlatch utilisation`) and its NULL transient on the layout extracted by Magic "
             "(`avlatch nullstudy`); do not edit.", "", f"Run: {run_line}.", "",
             "| figure | av cells | kit-only twin | av / kit |", "|---|---|---|---|"]
    for name, key, fmt in rows:
        a, k = av.get(key), kit.get(key)
        text_a, text_k = cell(av, key, fmt), cell(kit, key, fmt)
        ratio = f"{a / k:.2f}" if a is not None and k else "-"
        if key == "highest_utilisation" and "or more" in text_a + text_k:
            ratio = "-"
        lines.append(f"| {name} | {text_a} | {text_k} | {ratio} |")
    lines += ["", "Logic instances per cell, taps and fill left out:", "",
              "| version | cell | instances |", "|---|---|---|"]
    for version in ("av", "kit"):
        for master, count in sorted(versions[version].get("cells", {}).items()):
            lines.append(f"| {version} | {master} | {count} |")
    lines += ["", "The utilisation search bisects with placement and global routing, then routes in "
              "full from the highest point that passed, at most three times:", ""]
    for version in ("av", "kit"):
        lines.append(f"- {version}: points {versions[version]['points']}; full routes "
                     f"(utilisation:violations) {versions[version]['routes']}")
    lines += ["", "The NULL leakage is the supply current averaged over the transient's idle "
              "window, times 1.8 V, beside the sum of each instance's Liberty leakage (ours, "
              "the kit's tt_025C_1v80) in the state that the same transient recorded at its "
              f"end. The two agree when their ratio lies within {BOUND} either way."]
    for version in ("av", "kit"):
        ok = versions[version]["leakage_agrees"]
        lines.append(f"- {version}: ratio {versions[version]['leakage_ratio']:.2f}, "
                     f"{'within' if ok else 'outside'} the bound")
    lines += ["", "The cycle and the latency come from the same transient, whose environment "
              "answers every acknowledge at once. OpenSTA gives them again on the routed netlist "
              "with its parasitics and the Liberty (`avlatch arraysta`): the slowest x_t[0] rise "
              "to z_t[0] rise, and the slowest x_t[0] rise to x_ack[0] fall plus x_t[0] fall "
              "to x_ack[0] rise, over every configuration and with no environment. The two "
              f"agree when each ratio lies within {TIMING_BOUND} either way."]
    for version in ("av", "kit"):
        figs = versions[version]
        lines.append(f"- {version}: cycle {figs['cycle_ns'] / figs['sta_cycle_ns']:.2f}, latency "
                     f"{figs['latency_ns'] / figs['sta_latency_ns']:.2f}, "
                     f"{'within' if figs['timing_agrees'] else 'outside'} the bound")
    return "\n".join(lines) + "\n"


def collect(results, logs, study, version):
    try:
        figs = summary(results, logs)
    except SummaryError as err:
        raise ReportError(f"{version}: {err}") from None
    figs.update(figures(Path(study) / f"utilisation_{version}.txt",
                        numbers=["highest_utilisation", "grid_top"], words=["points", "routes"]))
    figs.update(figures(Path(study) / f"null_{version}.txt",
                        numbers=["transient_nw", "liberty_nw", "cycle_ns", "latency_ns"]))
    figs["leakage_ratio"], figs["leakage_agrees"] = agreement(figs["transient_nw"],
                                                              figs["liberty_nw"])
    sta = figures(Path(study) / f"sta_{version}.txt", numbers=["latency_ns", "cycle_ns"])
    figs["sta_latency_ns"], figs["sta_cycle_ns"] = sta["latency_ns"], sta["cycle_ns"]
    figs["timing_agrees"] = all(
        agreement(figs[name], figs[f"sta_{name}"], TIMING_BOUND)[1]
        for name in ("latency_ns", "cycle_ns"))
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch arrayreport", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--av", nargs=2, required=True, metavar=("RESULTS", "LOGS"))
    ap.add_argument("--kit", nargs=2, required=True, metavar=("RESULTS", "LOGS"))
    ap.add_argument("--study", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--commit", required=True, help="the commit the study started from")
    args = ap.parse_args(argv)
    try:
        versions = {"av": collect(*args.av, args.study, "av"),
                    "kit": collect(*args.kit, args.study, "kit")}
    except ReportError as err:
        print(f"avlatch arrayreport: error: {err}", file=sys.stderr)
        return 1
    run_line = (f"`make study` at commit {args.commit}, {datetime.date.today().isoformat()}")
    Path(args.out).write_text(report(versions, run_line))
    print(f"avlatch arrayreport: wrote {args.out}")
    for version, figs in versions.items():
        print(f"{version}: highest_utilisation = {figs['highest_utilisation']}")
    failed = False
    for key, bound, what in (("leakage_agrees", BOUND, "the two leakage figures"),
                             ("timing_agrees", TIMING_BOUND, "the transient's and OpenSTA's timing")):
        apart = [v for v, f in versions.items() if not f[key]]
        if apart:
            print(f"avlatch arrayreport: {what} disagree by more than {bound} in "
                  f"{', '.join(apart)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0
