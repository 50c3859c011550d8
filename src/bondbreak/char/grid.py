from __future__ import annotations

import bisect
import math

import numpy as np

ARC_PCT = 5.0      # the arc bound: 5 % ...
ARC_PS = 2.0       # ... or 2 ps, whichever is larger
PROBE_SHARE = 0.8  # the probe refines until its worst grid-cell centre is within this share of the
                   # bound, so that signoff's own between-point choice, near it, does not land on a
                   # point that passes by a hair; the bound itself is unchanged


def split_geometric(axis) -> list[float]:
    """Every interval of `axis` split once at its geometric mid-point."""
    # the kit's 7 x 7 grid misses 5 % between points on inverters; split once, it is 13 x 13
    axis = [float(a) for a in axis]
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
        raise ValueError(f"axis must be positive and strictly increasing: {axis}")
    out = [axis[0]]
    for a, b in zip(axis, axis[1:]):
        out += [math.sqrt(a * b), b]
    return out


def centres(axis) -> list[float]:
    """The arithmetic centre of each interval: where linear interpolation errs most on a smooth curve."""
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def bilinear(index_1, index_2, values, x, y) -> float:
    """Bilinear interpolation in a Liberty table (index_1 rows, index_2 columns), as OpenSTA does it
    inside the table; outside it, the end interval extrapolates linearly."""
    i1 = np.asarray(index_1, float)
    i2 = np.asarray(index_2, float)
    v = np.asarray(values, float)
    if v.shape != (len(i1), len(i2)):
        raise ValueError(f"table shape {v.shape} does not match axes {len(i1)} x {len(i2)}")
    if len(i1) < 2 or len(i2) < 2:
        raise ValueError("a table needs at least two points on each axis")
    r = min(max(bisect.bisect_right(i1, x) - 1, 0), len(i1) - 2)
    c = min(max(bisect.bisect_right(i2, y) - 1, 0), len(i2) - 2)
    u = (x - i1[r]) / (i1[r + 1] - i1[r])
    w = (y - i2[c]) / (i2[c + 1] - i2[c])
    return float((1 - u) * (1 - w) * v[r, c] + u * (1 - w) * v[r + 1, c]
                 + (1 - u) * w * v[r, c + 1] + u * w * v[r + 1, c + 1])


def bound_ns(direct_ns: float) -> float:
    """The arc bound at a value: 5 % of it, or 2 ps, whichever is larger."""
    return max(ARC_PCT / 100 * abs(direct_ns), ARC_PS * 1e-3)


def within_bound(table_value_ns: float, direct_ns: float, share: float = 1.0) -> bool:
    """Within `share` of the arc bound (5 % of the direct value, or 2 ps)."""
    return abs(table_value_ns - direct_ns) <= share * bound_ns(direct_ns)


def probe_misses(index_1, index_2, values, direct, share: float = PROBE_SHARE) -> list[tuple]:
    """Grid cells whose centre misses `share` of the bound (default the probe's 0.8).

    `direct` maps (row, column) of a grid cell to the value simulated at its centre; every cell of the
    grid must be present. Returns [(row, column, table, direct)], worst first.
    """
    rows, cols = len(index_1) - 1, len(index_2) - 1
    misses = []
    xs, ys = centres(index_1), centres(index_2)
    for r in range(rows):
        for c in range(cols):
            if (r, c) not in direct or direct[(r, c)] is None:
                raise ValueError(f"no direct value at grid cell ({r}, {c})")
            got = bilinear(index_1, index_2, values, xs[r], ys[c])
            want = direct[(r, c)]
            if not within_bound(got, want, share):
                misses.append((r, c, got, want))
    misses.sort(key=lambda m: -abs(m[2] - m[3]))
    return misses
