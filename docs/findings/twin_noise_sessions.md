# The zero-shift twin's noise and session independence

The zero-shift twin is the aged netlist with every shift at 0. Its distance from the fresh values is the
noise below which an aged point is not called faster than fresh.

## What the twin measured

The twin's noise was 0.0001 to 0.003 ps on the ci run of the plain netlists and 0.0001 to 0.015 ps on
the extracted ones. That measures the extra nodes of the aged netlist, and not the change of time
steps that a shifted netlist brings. A second probe (2026-12-20) found that a point's value also moved
with the other points of its session, by up to 0.035 ps, because each point's stop time and step came
from the point before.

## The fix

Each point's stop time and largest step now come from the spans at the grid's four corners, measured
at the start of every session of the fresh run. The aged and twin runs take the fresh run's spans, so
fresh, aged and twin simulate each point with the same stop time and step (`char/delay.py`).

`tests/flow/test_session_independence.py` times inv_1's A rise at 0.1 ns and 5 fF alone and after two
other points.

| steps | alone (ps) | after two other points (ps) |
|---|---|---|
| chained from the point before | 54.0878 | 54.0673 |
| from the corner spans | 54.0941 | 54.0941 |

The two values from the corner spans agree to the printed digit. The same test checks that an aged
deck with the fresh spans equals the fresh deck but for its netlist.

## The noise now

| run | twin noise (ps) |
|---|---|
| before the fix | 0.0001 to 0.035 |
| `make age SAMPLE=ci` of 2026-12-20 (inv_1, inv_8 and a2bb2oi_1) | 0 to 0.0012 over the 28 tables with candidate points, median 0.00005 |

The row `miss:twin-noise-steps` was removed from `signoff/pending`.
