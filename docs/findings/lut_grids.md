# The device tables' grids

The unseen-point check of `bondbreak lut check` judges each device table at points off its grid on
every axis. The first grids missed there, and we refined them.

## Misses of the first grids

Runs of 2026-12-20, made while `lut/` was built:

| device | quantity | worst share of the bound | where | grid then |
|---|---|---|---|---|
| nfet_g5v0d10v5 | id | 4.95 | VDS 26 mV | 0.1 V VDS steps from 0 |
| pfet_01v8 | id | up to 0.99 | off the grid in temperature alone | 25 C steps |
| pfet_01v8_hvt | id | 0.89 | off the grid in L alone | L nodes 1.2 apart in ratio |

Subthreshold id / VDS bends within a few thermal voltages, which 0.1 V steps do not follow.

## The grids now

- 12.5 mV VDS steps up to 0.25 V on the 5 V devices.
- Temperature interpolated in 1/T (K), on nodes at most 15 C apart.
- L interpolated in 1/L, on nodes at most 1.06 apart in ratio, with each bin edge a node.

The grids are in `lut/devices.py` and the interpolation in `lut/table.py`. In `make luts` of
2026-12-20 the worst share of the bound was 0.674 (pfet_g5v0d10v5 id and vdsat, `reports/luts.md`).

## Points judged

id and gm are judged 5 % relative down to 1 pA and 1 nS (design review D5). In `make luts` of
2026-12-20 this judged id at 146 to 198 of 200 unseen points a device and gm at 125 to 186.
