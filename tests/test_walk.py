import itertools
import math

import pytest

from bondbreak.aging import walk


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_each_input_toggles_once_each_way_in_every_side_state(n):
    edges = walk.eulerian_walk(n)
    assert len(edges) == n * 2 ** n
    seen = [(e.pin, tuple(b for i, b in enumerate(e.before) if i != e.pin), e.direction) for e in edges]
    assert len(set(seen)) == len(seen)
    for pin in range(n):
        for side in itertools.product((0, 1), repeat=n - 1):
            for d in ("rise", "fall"):
                assert (pin, side, d) in seen
    # a circuit: each edge starts where the last one ended, and the walk returns to its start
    assert all(a.after == b.before for a, b in zip(edges, edges[1:]))
    assert edges[-1].after == edges[0].before


def test_weights_follow_the_side_state_probability():
    # nor3_1 at signal probability 0.1: A discharges the output only in side state B = C = 0,
    # which independent inputs give 81 % of A's toggles; the walk gives it 1 of 4 side states.
    edges = walk.eulerian_walk(3)
    a_rise_00 = next(e for e in edges if e.pin == 0 and e.before == (0, 0, 0))
    assert walk.edge_weight(a_rise_00, 0.1) == pytest.approx(4 * 0.81)
    a_rise_11 = next(e for e in edges if e.pin == 0 and e.before == (0, 1, 1))
    assert walk.edge_weight(a_rise_11, 0.1) == pytest.approx(4 * 0.01)
    # each input keeps 2^N toggles per walk
    for pin in range(3):
        assert sum(walk.edge_weight(e, 0.1) for e in edges if e.pin == pin) == pytest.approx(8)


def test_nor3_a_age_against_a_hand_weighted_sum():
    # single-edge ages: only A rising from 000 (the output's fall) ages A's NMOS, by 1.0 each
    edges = walk.eulerian_walk(3)
    age = sum(walk.edge_weight(e, 0.1) * (1.0 if (e.pin == 0 and e.before == (0, 0, 0)) else 0.0)
              for e in edges)
    # written out: A toggles 2^3 = 8 times per walk, half of them rising, 81 % of those with B = C = 0
    assert age == pytest.approx(8 / 2 * 0.9 * 0.9)
    # the unweighted walk would give 1.0: 3.24 times too little
    assert age / 1.0 == pytest.approx(3.24)


def test_holds_share_the_rest_of_the_period_by_probability():
    edges = walk.eulerian_walk(2)
    s = walk.schedule(2, edges, activity=0.1, clock_mhz=50, signal_probability=0.25, edge_s=1e-9)
    assert s.tw_s == pytest.approx(4 / (0.1 * 50e6))
    busy = sum(w * 1e-9 for w in s.weights)
    assert busy == pytest.approx(2 * 4 * 1e-9)
    assert sum(s.holds_s.values()) + busy == pytest.approx(s.tw_s)
    assert s.holds_s[(1, 1)] / s.holds_s[(0, 0)] == pytest.approx((0.25 * 0.25) / (0.75 * 0.75))
    assert math.isclose(s.holds_s[(0, 1)], s.holds_s[(1, 0)])
