"""The utilisation search: its grid, the bisection and the full routes, on stand-in flows."""
import pytest

from avlatch.fabric import utilisation
from avlatch.fabric.utilisation import Search, UtilisationError


def threshold(limit, calls):
    def passes(point):
        calls.append(point)
        return point <= limit
    return passes


def test_the_grid_holds_both_ends():
    assert utilisation.grid(0.5, 0.6, 0.05) == [0.5, 0.55, 0.6]
    assert len(utilisation.grid(0.5, 0.95, 0.01)) == 46


@pytest.mark.parametrize("low, high, step", [(0.0, 0.9, 0.1), (0.6, 0.5, 0.01), (0.5, 1.01, 0.1),
                                             (0.5, 0.6, 0.2), (0.5, 0.6, 0.0)])
def test_a_grid_past_its_limits_is_refused(low, high, step):
    with pytest.raises(UtilisationError):
        utilisation.grid(low, high, step)


@pytest.mark.parametrize("limit", [0.5, 0.51, 0.62, 0.73, 0.94, 0.95])
def test_the_bisection_finds_the_highest_passing_point(limit):
    calls = []
    found = Search(utilisation.grid(0.5, 0.95, 0.01)).highest_passing(threshold(limit, calls))
    assert found == limit
    assert len(calls) <= 8 and len(set(calls)) == len(calls)     # 46 points, no point twice


def test_no_passing_point_gives_none():
    assert Search(utilisation.grid(0.5, 0.95, 0.01)).highest_passing(lambda p: False) is None


def test_full_routes_go_down_to_the_first_clean_one():
    points = utilisation.grid(0.5, 0.95, 0.01)
    counts = {0.8: 12, 0.79: 3, 0.78: 0, 0.77: 0}
    assert utilisation.full_routes(points, 0.8, counts.get) == [(0.8, 12), (0.79, 3), (0.78, 0)]
    # at most three routes, whether or not one is clean
    counts = {0.8: 1, 0.79: 2, 0.78: 4, 0.77: 0}
    assert utilisation.full_routes(points, 0.8, counts.get) == [(0.8, 1), (0.79, 2), (0.78, 4)]
    # the first is clean
    assert utilisation.full_routes(points, 0.8, {0.8: 0}.get) == [(0.8, 0)]


def test_the_study_gives_the_highest_clean_route():
    class Stand:
        def passes(self, point):
            return point <= 0.83

        def violations(self, point):
            return {0.83: 5, 0.82: 0}[point]
    found = utilisation.study(Stand(), 0.5, 0.95, 0.01, 3)
    assert found["highest"] == 0.82 and found["routes"] == [(0.83, 5), (0.82, 0)]
    assert found["tried"][0.83] is True and found["tried"][0.84] is False


def test_zero_routes_are_refused():
    with pytest.raises(UtilisationError):
        utilisation.full_routes([0.5], 0.5, lambda p: 0, routes=0)


def test_variant_names():
    assert utilisation.variant("av", 0.7) == "av_u70" and utilisation.variant("kit", 0.85) == "kit_u85"


def test_an_orfs_run_does_not_join_the_parent_makes_jobserver():
    env = utilisation.flow_env({"MAKEFLAGS": " -j4 --jobserver-auth=fifo:/tmp/GMfifo1", "MFLAGS": "-j4",
                                "MAKELEVEL": "1", "PATH": "/usr/bin", "PDK_ROOT": "/opt/pdk"})
    assert env == {"PATH": "/usr/bin", "PDK_ROOT": "/opt/pdk", "TMPDIR": "/tmp"}
