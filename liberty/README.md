# Committed samples

Every file here is generated; none is edited. `make liberty SAMPLE=ci` copies each from the build of
CI's sample of the library's cells (inv_1, a2bb2oi_1 and mux2i_2 at tt_025C_1v80, inv_1 and
a2bb2oi_1 at tt_100C_1v80, profile ci, in build/ci/), and a `[[rebuilt]]` entry of a signoff configuration compares each with the file the CI
run has just built.

| file | generator | built file | compared by |
|---|---|---|---|
| `bondbreak_sky130_fd_sc_hd__tt_025C_1v80.lib` | `bondbreak char` (`make char`), on the extracted netlists | `build/ci/lib/fresh/tt_025C_1v80.lib` | `signoff/ci_fresh.toml` |
| `bondbreak_sky130_fd_sc_hd__tt_025C_1v80_eol_ci.lib` | `bondbreak age --profile profiles/ci.toml` (`make age`) | `build/ci/lib/eol/ci__tt_025C_1v80.lib` | `signoff/ci_aged.toml` |
| `derate_ci__tt_025C_1v80.tcl`, `.csv` | `bondbreak derate --profile profiles/ci.toml` (`make derate`) | `build/ci/derate/ci__tt_025C_1v80.tcl`, `.csv` | `signoff/ci_aged.toml` |
| `bondbreak_sky130_fd_sc_hd__tt_100C_1v80.lib` | `bondbreak char` (`make char`), on the extracted netlists | `build/ci/lib/fresh/tt_100C_1v80.lib` | `signoff/ci_hot_fresh.toml` |
| `bondbreak_sky130_fd_sc_hd__tt_100C_1v80_eol_ci.lib` | `bondbreak age --profile profiles/ci.toml` (`make age`) | `build/ci/lib/eol/ci__tt_100C_1v80.lib` | `signoff/ci_hot_aged.toml` |
| `derate_ci__tt_100C_1v80.tcl`, `.csv` | `bondbreak derate --profile profiles/ci.toml` (`make derate`) | `build/ci/derate/ci__tt_100C_1v80.tcl`, `.csv` | `signoff/ci_hot_aged.toml` |
| `ledger_ci__tt_025C_1v80.csv` | `bondbreak age --profile profiles/ci.toml` (`make age`): per transistor its model, mechanism, age or stress time per walk and over the mission, and dVth; per NMOS its hot-hole, hot-electron and counted times, nu and the shift without the dynamic-stress correction | `build/ci/aged/ci__tt_025C_1v80/ledger.csv` | `signoff/ci_aged.toml` |

The Liberty files and the derate Tcl name their generator in their first lines; the CSV files have
no comment syntax, so this table names theirs. The stress is the mission's, so the ledger of the hot
corner's sample is that of tt_025C_1v80 for the same transistors, and only the latter is kept.
