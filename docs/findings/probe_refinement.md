# Between-point probe refinement

The characteriser splits every kit interval once (13 x 13) and simulates the centre of every grid cell.
A slew interval whose centre misses 0.8 of the specification's 5 % / 2 ps bound is split, at most 3
rounds (`char/cell.py`, `char/grid.py::PROBE_SHARE`). The bound itself is unchanged.

## Grids at tt

From the fresh report (`reports/fresh_tt_025C_1v80.md`):

| cell | grid | refinement | worst share of the bound |
|---|---|---|---|
| inv_1 | 13 x 13 | none | 0.722 (cell_fall) |
| inv_8 | 14 x 13 | one slew row at 1.217 ns | 0.688 |

## Misses along the load

Before the load split, inv_8 still missed after 3 rounds at ss_100C_1v60 and ff_n40C_1v95, each time
in the last sub-interval of the slew split before. The bend lies along the load there.

| corner | cell_fall in the table (ps) | simulated (ps) | point |
|---|---|---|---|
| ss_100C_1v60 | 59.35 | 62.02 | 4.843 ns, 12.4 fF |
| ff_n40C_1v95 | 31.70 | 34.36 | 1.462 ns, 73.6 fF |

A miss in a slew interval that an earlier round made now splits that grid cell's load interval too
(`char/cell.py::_load_intervals_to_split`). inv_8 then passed after 2 rounds at both corners
(`bondbreak char --cells sky130_fd_sc_hd__inv_8` at each, 2026-12-20). The tt grids are unchanged, as
no tt arc missed twice.
