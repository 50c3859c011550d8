import math
import tomllib
from pathlib import Path

import pytest

from bondbreak.char import grid

T = tomllib.loads((Path(__file__).parent / "cases/table_corners_differ.toml").read_text())
I1, I2, V = T["index_1"], T["index_2"], T["values"]


def hand_bilinear(x, y, r, c):
    """Written out from the four corners of grid cell (r, c)."""
    x0, x1, y0, y1 = I1[r], I1[r + 1], I2[c], I2[c + 1]
    q00, q10, q01, q11 = V[r][c], V[r + 1][c], V[r][c + 1], V[r + 1][c + 1]
    return (q00 * (x1 - x) * (y1 - y) + q10 * (x - x0) * (y1 - y)
            + q01 * (x1 - x) * (y - y0) + q11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def test_bilinear_on_grid_points_returns_the_table():
    for r, x in enumerate(I1):
        for c, y in enumerate(I2):
            assert grid.bilinear(I1, I2, V, x, y) == pytest.approx(V[r][c], abs=1e-15)


@pytest.mark.parametrize("x,y,r,c", [
    (0.03, 0.002, 0, 0),      # off the grid in both axes, first interval
    (0.12, 0.011, 1, 1),      # off the grid in both axes, last interval of each
    (0.15, 0.002, 1, 0),      # last slew interval, first load interval
    (0.02, 0.015, 0, 1),      # first slew interval, last load interval
])
def test_bilinear_off_the_grid(x, y, r, c):
    assert grid.bilinear(I1, I2, V, x, y) == pytest.approx(hand_bilinear(x, y, r, c), rel=1e-12)


def test_bilinear_swapped_axes_would_differ():
    # the table transposed with its axes gives the same value, and the wrong grid cell another
    x, y = 0.12, 0.011
    swapped = grid.bilinear(I2, I1, [list(r) for r in zip(*V)], y, x)
    assert swapped == pytest.approx(grid.bilinear(I1, I2, V, x, y))
    assert grid.bilinear(I1, I2, V, x, y) != pytest.approx(hand_bilinear(x, y, 0, 0))


def test_bilinear_with_a_wrong_shape_fails():
    with pytest.raises(ValueError):
        grid.bilinear(I1, I2, V[:2], 0.03, 0.002)


def test_split_geometric_doubles_the_intervals():
    out = grid.split_geometric([0.01, 0.04, 0.16])
    assert out == pytest.approx([0.01, 0.02, 0.04, 0.08, 0.16])
    assert len(grid.split_geometric(list(range(1, 8)))) == 13


@pytest.mark.parametrize("bad", [[0.1], [0.1, 0.1], [0.2, 0.1], [0.0, 0.1]])
def test_split_geometric_refuses_a_bad_axis(bad):
    with pytest.raises(ValueError):
        grid.split_geometric(bad)


def test_bound_just_past_each_limit():
    # 5 % of 1 ns is 50 ps, above the 2 ps floor
    assert grid.within_bound(1.0499, 1.0)
    assert not grid.within_bound(1.0501, 1.0)
    assert grid.within_bound(0.9501, 1.0)
    assert not grid.within_bound(0.9499, 1.0)
    # at 20 ps the 2 ps floor is larger than 5 % (1 ps)
    assert grid.within_bound(0.0219, 0.020)
    assert not grid.within_bound(0.0221, 0.020)
    # negative delays: the bound is on the magnitude
    assert grid.within_bound(-0.0619, -0.060)
    assert not grid.within_bound(-0.0651, -0.060)


def test_probe_misses_worst_first_and_needs_every_cell():
    xs, ys = grid.centres(I1), grid.centres(I2)
    exact = {(r, c): grid.bilinear(I1, I2, V, xs[r], ys[c]) for r in range(2) for c in range(2)}
    assert grid.probe_misses(I1, I2, V, exact) == []
    off = dict(exact)
    off[(1, 1)] = exact[(1, 1)] * 1.2
    off[(0, 1)] = exact[(0, 1)] * 1.1
    misses = grid.probe_misses(I1, I2, V, off)
    assert [(m[0], m[1]) for m in misses] == [(1, 1), (0, 1)]
    off[(0, 1)], off[(1, 1)] = exact[(0, 1)] * 1.2 * exact[(1, 1)] / exact[(0, 1)], exact[(1, 1)] * 1.1
    # the larger absolute error is listed first whichever cell holds it
    misses = grid.probe_misses(I1, I2, V, off)
    assert misses[0][3] - misses[0][2] >= misses[-1][3] - misses[-1][2]
    del off[(0, 0)]
    with pytest.raises(ValueError, match="no direct value"):
        grid.probe_misses(I1, I2, V, off)


def test_centres_are_arithmetic():
    assert grid.centres([1.0, 3.0, 7.0]) == [2.0, 5.0]
    assert not math.isclose(grid.centres([0.01, 1.0])[0], math.sqrt(0.01))
