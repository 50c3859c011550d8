import math

import pytest

from bondbreak.char import grid
from bondbreak.char.arcs import combinational_arcs
from bondbreak.char.cell import Characteriser
from bondbreak.char.delay import Point

SLEWS = grid.split_geometric([0.01, 0.1, 1.0])
LOADS = grid.split_geometric([0.001, 0.01, 0.1])


def by_session(arc, delay_fn, tran_fn):
    pts = [Point(s, l) for s in SLEWS for l in LOADS]
    pts += [Point(s, l) for s in grid.centres(SLEWS) for l in grid.centres(LOADS)]
    return {s: {p: (delay_fn(p, s), tran_fn(p, s)) for p in pts} for s in arc.sessions}


def test_a_table_linear_in_both_axes_needs_no_split():
    (arc,) = combinational_arcs(["A"], "Y", "!A")
    lin = by_session(arc, lambda p, s: 0.02 + 0.1 * p.slew_ns + 3 * p.load_pf,
                     lambda p, s: 0.01 + 5 * p.load_pf)
    res = Characteriser._assemble(arc, (SLEWS, LOADS), lin)
    assert set(res.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert Characteriser._intervals_to_split(res) == []


def test_curvature_in_the_last_slew_interval_splits_only_that_row():
    (arc,) = combinational_arcs(["A"], "Y", "!A")
    top = SLEWS[-2]

    def bend(p, s):  # a kink well inside the last slew interval, flat elsewhere
        return 0.05 + (0.4 * (p.slew_ns - top) ** 2 / (SLEWS[-1] - top) if p.slew_ns > top else 0)
    res = Characteriser._assemble(arc, (SLEWS, LOADS), by_session(arc, bend, lambda p, s: 0.03))
    assert Characteriser._intervals_to_split(res) == [len(SLEWS) - 2]


def test_each_point_takes_the_slowest_session_for_delay_and_transition_apart():
    # A inverts in both states of B (the function does not depend on B): two sessions per output edge
    arcs = combinational_arcs(["A", "B"], "Y", "!A&(B|!B)")
    a = next(x for x in arcs if x.related_pin == "A")
    # side B=0 is slower in delay, side B=1 in transition: each table takes its own largest
    data = by_session(a, lambda p, s: 0.05 + (0.01 if dict(s.side)["B"] == 0 else 0),
                      lambda p, s: 0.03 + (0.02 if dict(s.side)["B"] == 1 else 0))
    res = Characteriser._assemble(a, (SLEWS, LOADS), data)
    assert math.isclose(res.tables["cell_rise"].values[0][0], 0.06)
    assert math.isclose(res.tables["rise_transition"].values[0][0], 0.05)


def test_slowest_state_counts_name_the_session_slowest_at_each_grid_point():
    arcs = combinational_arcs(["A", "B"], "Y", "!A&(B|!B)")
    a = next(x for x in arcs if x.related_pin == "A")
    # side B=0 is slower at slews below 0.1 ns, side B=1 from 0.1 ns on
    data = by_session(a, lambda p, s: 0.05 + 0.01 * ((dict(s.side)["B"] == 0) == (p.slew_ns < 0.1)),
                      lambda p, s: 0.03)
    res = Characteriser._assemble(a, (SLEWS, LOADS), data)
    fast_rows = sum(s < 0.1 for s in SLEWS)
    # Y rises on A falling in either state of B
    assert res.slowest_states["cell_rise"] == {"B=1, A fall": (len(SLEWS) - fast_rows) * len(LOADS),
                                               "B=0, A fall": fast_rows * len(LOADS)}


@pytest.mark.parametrize("share, split", [(0.81, True), (0.79, False)])
def test_a_centre_just_past_0_8_of_the_bound_is_refined_and_just_within_is_not(share, split):
    (arc,) = combinational_arcs(["A"], "Y", "!A")
    # a flat 20 ps table (the 2 ps floor is the bound there) with one grid-cell centre off by a share
    # of the bound; the grid points themselves are exact, so only that centre can ask for a split
    row, col = 3, 2    # the last slew interval
    odd = Point(grid.centres(SLEWS)[row], grid.centres(LOADS)[col])

    def delay(p, s):
        return 0.020 + (share * grid.ARC_PS * 1e-3 if p == odd else 0.0)
    res = Characteriser._assemble(arc, (SLEWS, LOADS), by_session(arc, delay, lambda p, s: 0.03))
    assert Characteriser._intervals_to_split(res) == ([row] if split else [])
    assert res.probe_worst["cell_rise"][5] == pytest.approx(share, rel=1e-6)


def test_an_arc_of_two_side_states_gets_each_states_own_tables_beside_the_slowest():
    arcs = combinational_arcs(["A", "B"], "Y", "!A&(B|!B)")
    a = next(x for x in arcs if x.related_pin == "A")
    # B=1 is slower in delay at every point, B=0 in transition
    data = by_session(a, lambda p, s: 0.05 + 0.02 * dict(s.side)["B"],
                      lambda p, s: 0.04 - 0.01 * dict(s.side)["B"])
    res = Characteriser._assemble(a, (SLEWS, LOADS), data)
    assert set(res.conditional) == {"!B", "B"}
    assert math.isclose(res.tables["cell_fall"].values[2][3], 0.07)
    assert math.isclose(res.conditional["B"]["cell_fall"].values[2][3], 0.07)
    assert math.isclose(res.conditional["!B"]["cell_fall"].values[2][3], 0.05)
    assert math.isclose(res.tables["fall_transition"].values[0][0], 0.04)
    assert math.isclose(res.conditional["B"]["fall_transition"].values[0][0], 0.03)
    assert set(res.conditional_probe_worst) == {"!B", "B"}


def test_a_between_point_miss_of_one_states_table_splits_its_interval():
    arcs = combinational_arcs(["A", "B"], "Y", "!A&(B|!B)")
    a = next(x for x in arcs if x.related_pin == "A")
    top = SLEWS[-2]
    # B=0 is the faster state and bends in the last slew interval; the slowest table (B=1) is flat
    def d(p, s):
        if dict(s.side)["B"] == 1:
            return 0.5
        return 0.05 + (0.4 * (p.slew_ns - top) ** 2 / (SLEWS[-1] - top) if p.slew_ns > top else 0)
    res = Characteriser._assemble(a, (SLEWS, LOADS), by_session(a, d, lambda p, s: 0.03))
    assert res.probe_worst["cell_rise"][5] == 0
    assert Characteriser._intervals_to_split(res) == [len(SLEWS) - 2]


def test_an_arc_of_one_side_state_has_no_conditional_tables():
    (arc,) = combinational_arcs(["A"], "Y", "!A")
    res = Characteriser._assemble(arc, (SLEWS, LOADS), by_session(arc, lambda p, s: 0.05, lambda p, s: 0.03))
    assert res.conditional == {} and res.conditional_probe_worst == {}


def test_a_miss_in_a_slew_interval_the_probe_made_splits_its_load_interval_too():
    (arc,) = combinational_arcs(["A"], "Y", "!A")
    row, col = 3, 2
    odd = Point(grid.centres(SLEWS)[row], grid.centres(LOADS)[col])

    def delay(p, s):
        return 0.020 + (0.9 * grid.ARC_PS * 1e-3 if p == odd else 0.0)
    res = Characteriser._assemble(arc, (SLEWS, LOADS), by_session(arc, delay, lambda p, s: 0.03))
    assert Characteriser._intervals_to_split(res) == [row]
    # a first miss there: the slew interval alone is split
    assert Characteriser._load_intervals_to_split(res, SLEWS, set()) == []
    # the interval's lower or upper slew came from an earlier split: its load interval is split too
    assert Characteriser._load_intervals_to_split(res, SLEWS, {SLEWS[row]}) == [col]
    assert Characteriser._load_intervals_to_split(res, SLEWS, {SLEWS[row + 1]}) == [col]
    # a slew added elsewhere leaves this load interval alone
    assert Characteriser._load_intervals_to_split(res, SLEWS, {SLEWS[row - 1]}) == []
