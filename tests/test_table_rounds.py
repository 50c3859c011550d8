from types import SimpleNamespace

from bondbreak.char import cell as cellmod
from bondbreak.char.arcs import Session
from bondbreak.char.cell import ArcResult, CellResult, _TableRounds
from bondbreak.char.delay import Point


class FakeCharacteriser:
    """Arc 0 of cell `c` misses in its first slew interval until `clean_after` rounds; arc 1 never."""
    kit_grid = False

    def __init__(self, clean_after=1):
        self.clean_after, self.assembled = clean_after, []

    def _points(self, slews, loads):
        return [Point(s, l) for s in slews for l in loads]

    def stimulus(self, cell, arc, sess):
        return None

    def _session_task(self, key, st, points, kind, refs):
        return ("task", key, tuple(points))

    def _assemble(self, arc, grid_axes, by_session, probe=True):
        res = ArcResult(arc)
        rows = len(grid_axes[0]) - 2          # the rounds added so far
        if arc.name == "arc0" and rows < self.clean_after:
            res.misses = {"cell_rise": [(0, 0, 0.1, 0.2)]}
            res.probe_worst = {"cell_rise": (1, 0.1, 0.2, 0.01, 0.001, 1.5)}
        self.assembled.append((arc.name, len(grid_axes[0])))
        return res

    _intervals_to_split = staticmethod(cellmod.Characteriser._intervals_to_split)
    _load_intervals_to_split = staticmethod(cellmod.Characteriser._load_intervals_to_split)


def _rounds(ch):
    rise, fall = Session("rise", "fall", ()), Session("fall", "rise", ())
    arcs = [SimpleNamespace(name=f"arc{i}", pin="Y", sessions=[rise, fall], timing_type="combinational")
            for i in range(2)]
    plans = {"c": {"arcs": arcs, "grids": [([0.01, 1.0], [0.001, 0.1]), ([0.01, 1.0], [0.001, 0.1])]}}
    results = {"c": CellResult("c")}
    return _TableRounds(ch, [SimpleNamespace(name="c")], plans, results), results, rise, fall


def _value(points):
    return {p: (p.slew_ns, p.load_pf) for p in points}


def test_an_arc_starts_its_next_round_while_another_arc_still_runs():
    rounds, results, rise, fall = _rounds(FakeCharacteriser())
    first = rounds.first()
    assert len(first) == 4
    pts = first[("table", "c", 0, rise)][2]
    assert rounds.done(("c", 0, rise), _value(pts)) == {}
    more = rounds.done(("c", 0, fall), _value(pts))      # arc 1 has not ended its first round
    assert sorted(k[2] for k in more) == [0, 0] and ("table", "c", 1, rise) not in more
    new = next(iter(more.values()))[2]
    assert {p.slew_ns for p in new} == {0.1}             # the geometric middle of 0.01 and 1.0
    for key, task in more.items():
        assert rounds.done(key[1:], _value(task[2])) == {}
    for sess in (rise, fall):
        assert rounds.done(("c", 1, sess), _value(first[("table", "c", 1, sess)][2])) == {}
    rounds.finish()
    r = results["c"]
    assert r.error is None and [a.refinements for a in r.arcs] == [1, 0]
    assert r.max_transition == 1.0


def test_the_refinement_limit_fails_the_cell_with_the_probe_figures():
    rounds, results, rise, fall = _rounds(FakeCharacteriser(clean_after=99))
    work = rounds.first()
    for _ in range(cellmod.MAX_REFINE + 1):
        more = {}
        for key, task in work.items():
            more.update(rounds.done(key[1:], _value(task[2])))
        work = more
    assert work == {}
    rounds.finish()
    assert results["c"].arcs == []
    assert results["c"].error.startswith("between-point probe still beyond")
    assert f"after {cellmod.MAX_REFINE} refinements: arc0 cell_rise 100.00 ps" in results["c"].error


def test_a_failed_session_stops_its_cell_and_names_the_session():
    rounds, results, rise, fall = _rounds(FakeCharacteriser())
    first = rounds.first()
    assert rounds.done(("c", 1, fall), RuntimeError("no crossing")) == {}
    assert rounds.done(("c", 1, rise), _value(first[("table", "c", 1, rise)][2])) == {}
    pts = first[("table", "c", 0, rise)][2]
    rounds.done(("c", 0, rise), _value(pts))
    assert rounds.done(("c", 0, fall), _value(pts)) == {}    # no next round for a failed cell
    rounds.finish()
    assert results["c"].arcs == [] and results["c"].error == f"{fall}: no crossing"
