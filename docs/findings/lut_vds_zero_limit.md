# The id table near VDS = 0

The device tables interpolate id as log(|id| / |VDS|), id being 0 at VDS = 0. Its limit at VDS = 0 is
extrapolated linearly in VDS from the first two nodes beyond 0 (`lut/table.py`). This note gives the
runs that ruled out the two forms the plan named before it.

## asinh(id / 1 nA)

One ngspice run on 2026-12-19 (deck `tests/cases/lut_first_vds_interval.sp`, the kit's tt models)
gave these currents.

| VDS (mV) | id from ngspice (uA) | cubic in asinh(id / 1 nA) through 0, 10, 20, 30 mV (uA) |
|---|---|---|
| 5 | 6.154 | 0.450 (-93 %) |
| 10 | 12.26 | node |
| 20 | 24.35 | node |
| 30 | 36.25 | node |

With log(id / VDS) and its limit extrapolated from the nodes at 25 and 50 mV, the table gives id at
5 mV within 1 % of the case's deck (`tests/flow/test_lut.py::test_first_vds_interval_case_within_5_percent`,
bound 5 %).

## The device's own gds

The plan took the limit of id / VDS at VDS = 0 to be the device's own `@m[gds]`. In the kit's models it
is not. A fine `.dc` of 2026-12-20 on nfet_01v8 (L 0.15 um, VGS 1.675 V, 10 C) gave these figures.

| VDS (mV) | gds (mS) | id / VDS (mS) |
|---|---|---|
| 0 | 1.466 | |
| 1 | | 1.2019 |
| 5 | | 1.1979 |
| 10 | | 1.1930 |

With gds as the limit, nfet_01v8's id missed the first VDS interval at unseen points, by 1.874 of the
bound at VDS 3.1 mV. The plan's limit is kept as the planted fault `lut_gds_limit`
(`tests/faults/lut_gds_limit.patch`), which `signoff/ci_devices.toml` and `signoff/devices.toml` apply.
Their spec row `nfet_01v8_id` must fail on it, and does.

## Now

The unseen points of `bondbreak lut check` include each table's first VDS interval. In `make luts` of
2026-12-20 every table was within its bounds (`reports/luts.md`).
