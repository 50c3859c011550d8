# Derates and timed paths, ci__tt_025C_1v80: rm -rf build, then make liberty JOBS=8 (259 s wall on 8 cores), signoff run -j 8 signoff/fresh.toml and signoff run -j 8 signoff/aged.toml, on 2026-12-19

| run | profile | timing corner | derate CSV | derate Tcl | timed paths | fresh Liberty | EOL Liberty |
|---|---|---|---|---|---|---|---|
| rm -rf build, then make liberty JOBS=8 (259 s wall on 8 cores), signoff run -j 8 signoff/fresh.toml and signoff run -j 8 signoff/aged.toml, on 2026-12-19 | ci | tt_025C_1v80 | `build/derate/ci__tt_025C_1v80.csv` | `build/derate/ci__tt_025C_1v80.tcl` | `build/paths/ci__tt_025C_1v80.json` | `build/lib/fresh/tt_025C_1v80.lib` | `build/lib/eol/ci__tt_025C_1v80.lib` |

## Derates per arc and output edge

Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is at least max(2 ps, 10 % of the input slew); below that floor, the number of points and the largest |aged - fresh|. The ratio at the profile's slew and load (0.1 ns, 0.01 pF) is bilinear in both tables. Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of `ci__tt_025C_1v80.csv` agrees with the same function (bondbreak.aging.derate) run again on the two Liberty files at the timed paths' slew and load: the CSV belongs to these libraries and this profile point.

| cell | arc | output edge | least ratio | greatest ratio | ratio at (0.1 ns, 0.01 pF) | points with a ratio | points below the floor | early derate | late derate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0458 at (0.05313 ns, 0.0008171 pF) | 1.1024 at (0.6507 ns, 0.0005 pF) | 1.0514 | 169 | 0 | 1.000000 | 1.102383 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0315 at (0.01 ns, 0.0008171 pF) | 1.2170 at (0.4286 ns, 0.001335 pF) | 1.0382 | 152 | 17 (worst 35.77 ps) | 1.000000 | 1.217034 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0425 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 1.0593 | 182 | 0 | 1.000000 | 1.119849 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0124 at (0.01 ns, 0.02275 pF) | 1.0938 at (0.2823 ns, 0.003373 pF) | 1.0369 | 145 | 37 (worst 12.14 ps) | 1.000000 | 1.093847 |

Aged points not on the fresh grid: none in any row.

`ci__tt_025C_1v80.tcl` holds 8 set_timing_derate lines on library bondbreak_sky130_fd_sc_hd__tt_025C_1v80 (that of `tt_025C_1v80.lib`): per lib cell and output edge, -late is the greatest late derate and -early the least early derate over the cell's arcs; each equals the value the CSV gives.

## Timed paths

From `build/paths/ci__tt_025C_1v80.json`: the chain inv_1 -> inv_8 -> inv_1 -> inv_1 -> inv_8 -> inv_1 (6 cells), input slew 0.1 ns, load 0.01 pF, timed by OpenSTA with each library and simulated by ngspice on the matching transistor netlists. Error: (STA - ngspice) / ngspice per output edge; worst: the error of larger magnitude. With the SDF read back, OpenSTA's path delays differ from those below by at most 0.002 ps.

| case | library (+ derate file) | ngspice on | STA rise (ps) | STA fall (ps) | ngspice rise (ps) | ngspice fall (ps) | error rise (%) | error fall (%) | worst (%) | gate |
|---|---|---|---|---|---|---|---|---|---|---|
| fresh | `build/lib/fresh/tt_025C_1v80.lib` | extracted netlists | 486.302 | 467.634 | 477.844 | 464.781 | +1.77 | +0.61 | +1.77 (rise) | gated (bound 10 %): within |
| eol | `build/lib/eol/ci__tt_025C_1v80.lib` | aged netlists | 511.476 | 491.504 | 503.547 | 489.086 | +1.57 | +0.49 | +1.57 (rise) | gated (bound 10 %): within |
| fresh_derate | `build/lib/fresh/tt_025C_1v80.lib` + `build/derate/ci__tt_025C_1v80.tcl` | aged netlists | 567.540 | 544.710 | 503.547 | 489.086 | +12.71 | +11.37 | +12.71 (rise) | a figure, not a bound |

The fresh and eol cases are an accuracy gate: worst error at most 10 % in magnitude. The fresh_derate case, the fresh library with `ci__tt_025C_1v80.tcl` against ngspice on the aged netlists, is reported as a figure and is not claimed as a bound: set_timing_derate scales cell delays and does not scale slews.

## Aged / fresh, every point above the floor

From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid with their point counts in the legend; the dashed lines are each cell's late derate for that edge, as written to the Tcl.

![aged / fresh per point](derate_ci_tt_025C_1v80_ratios.png)
