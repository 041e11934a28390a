"""The highest placement utilisation at which a version of the array routes with no DRC violation.

    avlatch utilisation av|kit [--low 0.5 --high 0.95 --step 0.01] [--routes 3] [--jobs N]

A bisection over the utilisation grid runs OpenROAD-flow-scripts through placement and global
routing at each point (the placer's target density 0.05 above it, as the flow's 0.75 is above
0.70), and takes a point as passing when both end without an error (the global
router stops with an error on congestion it cannot remove). From the highest passing point down,
at most `routes` full routes follow, and the first that the detailed router ends with no
violation gives the figure. Each point is an ORFS variant of its own under build/array.
"""
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .summary import SummaryError, route_violations

ROOT = Path(__file__).resolve().parents[2]
ARRAY = ROOT / "build" / "array"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


class UtilisationError(Exception):
    """A grid that cannot be searched, or a run that gave no verdict."""


def grid(low, high, step):
    """The utilisation points from low to high, step apart, in hundredths of a percent."""
    if not (0 < low < high <= 1 and 0 < step <= high - low):
        raise UtilisationError(f"utilisation {low} to {high} by {step}: need 0 < low < high <= 1 "
                               f"and a step inside the range")
    count = int(round((high - low) / step))
    return [round(low + k * step, 4) for k in range(count + 1)]


@dataclass
class Search:
    points: list
    tried: dict = field(default_factory=dict)     # point -> True (passes) or False

    def highest_passing(self, passes):
        """The highest point that passes, by bisection: the lowest point must pass, and above
        the first failure none is taken to pass. None where the lowest fails."""
        lo, hi = 0, len(self.points) - 1
        if not self._try(passes, lo):
            return None
        if self._try(passes, hi):
            return self.points[hi]
        while hi - lo > 1:           # points[lo] passes, points[hi] fails
            mid = (lo + hi) // 2
            if self._try(passes, mid):
                lo = mid
            else:
                hi = mid
        return self.points[lo]

    def _try(self, passes, index):
        point = self.points[index]
        if point not in self.tried:
            self.tried[point] = bool(passes(point))
        return self.tried[point]


def full_routes(points, start, violations, routes=3):
    """(point, violations) of each full route from `start` down the grid, at most `routes`, up to
    the first with no violation."""
    if routes < 1:
        raise UtilisationError("at least one full route is needed")
    done = []
    index = points.index(start)
    while index >= 0 and len(done) < routes:
        count = violations(points[index])
        done.append((points[index], count))
        if count == 0:
            break
        index -= 1
    return done


def flow_env(environ=None):
    """The environment of an ORFS run. Under `make study` the parent make's MAKEFLAGS would hand
    the run its jobserver, and ORFS's floorplan rules then failed on a missing
    2_1_floorplan.sdc at every point."""
    env = {k: v for k, v in (os.environ if environ is None else environ).items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"
    return env


def variant(version, point):
    return f"{version}_u{round(point * 100):02d}"


class Flow:
    """ORFS runs of one version at the points asked for."""

    def __init__(self, version, jobs, make=("make",)):
        self.version, self.jobs, self.make = version, jobs, list(make)

    def _run(self, point, target):
        name = variant(self.version, point)
        plan = ARRAY / f"floorplan_{name}.mk"
        subprocess.run([sys.executable, "-m", "avlatch", "array", *(["--kit"] if self.version ==
                        "kit" else []), "--out", str(ARRAY / f"ncl_array_{self.version}.v"),
                        "--floorplan", str(plan), "--utilisation", str(point),
                        "--lef", str(ROOT / "build" / "lef")], check=True, capture_output=True,
                       cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
        for part in ("results", "logs", "reports", "objects"):
            subprocess.run(["rm", "-rf", str(ARRAY / part / "sky130hd" / "ncl_array" / name)],
                           check=True)
        log = ARRAY / f"utilisation_{name}_{target}.log"
        with open(log, "w") as out:
            ran = subprocess.run([*self.make, "--no-print-directory", "-f",
                                  f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                                  f"WORK_HOME={ARRAY}", f"NUM_CORES={self.jobs}",
                                  f"FLOW_VARIANT={name}", f"ARRAY_VERSION={self.version}",
                                  f"PLACE_DENSITY={min(0.99, point + 0.05):.2f}", target],
                                 stdout=out, stderr=subprocess.STDOUT, cwd=ROOT, env=flow_env())
        return ran.returncode, name

    def passes(self, point):
        code, _name = self._run(point, "grt")
        print(f"avlatch utilisation: {self.version} at {point:.2f}: placement and global route "
              f"{'pass' if code == 0 else 'fail'}", flush=True)
        return code == 0

    def violations(self, point):
        code, name = self._run(point, "route")
        log = ARRAY / "logs" / "sky130hd" / "ncl_array" / name / "5_2_route.log"
        if code != 0:
            raise UtilisationError(f"{self.version} at {point:.2f}: the full route stopped "
                                   f"(exit {code}); see {log}")
        try:
            count = route_violations(log.read_text())
        except (OSError, SummaryError) as err:
            raise UtilisationError(f"{self.version} at {point:.2f}: {err}") from None
        print(f"avlatch utilisation: {self.version} at {point:.2f}: full route, {count} "
              f"violations", flush=True)
        return count


def study(flow, low, high, step, routes):
    """{name: value} of the search: the points tried, the routes, and the highest utilisation
    that routes with no violation (None where none did)."""
    search = Search(grid(low, high, step))
    top = search.highest_passing(flow.passes)
    done = full_routes(search.points, top, flow.violations, routes) if top is not None else []
    clean = [p for p, count in done if count == 0]
    return {"tried": dict(sorted(search.tried.items())), "routes": done,
            "highest": clean[0] if clean else None}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch utilisation", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("version", choices=("av", "kit"))
    ap.add_argument("--low", type=float, default=0.50)
    ap.add_argument("--high", type=float, default=0.95)
    ap.add_argument("--step", type=float, default=0.01)
    ap.add_argument("--routes", type=int, default=3)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    try:
        found = study(Flow(args.version, args.jobs), args.low, args.high, args.step, args.routes)
    except (UtilisationError, subprocess.CalledProcessError) as err:
        print(f"avlatch utilisation: error: {err}", file=sys.stderr)
        return 1
    tried = " ".join(f"{p:.2f}:{'pass' if ok else 'fail'}" for p, ok in found["tried"].items())
    print(f"points = {tried}")
    print(f"routes = {' '.join(f'{p:.2f}:{n}' for p, n in found['routes'])}")
    if found["highest"] is None:
        print(f"avlatch utilisation: {args.version}: no point routed with zero violations",
              file=sys.stderr)
        return 1
    print(f"highest_utilisation = {found['highest']:.2f}")
    # the search looks no higher than the grid's top: a version that routes there may route higher
    print(f"grid_top = {grid(args.low, args.high, args.step)[-1]:.2f}")
    return 0
