# Committed samples

Every file here is generated; none is edited. `make liberty` copies each from the build of the
library's cells (inv_1, inv_8 and a2bb2oi_1 at tt_025C_1v80, profile ci), and a `[[rebuilt]]` entry of a signoff
configuration compares each with the file the CI run has just built.

| file | generator | built file | compared by |
|---|---|---|---|
| `bondbreak_sky130_fd_sc_hd__tt_025C_1v80.lib` | `bondbreak char` (`make char`), on the extracted netlists | `build/lib/fresh/tt_025C_1v80.lib` | `signoff/fresh.toml` |
| `bondbreak_sky130_fd_sc_hd__tt_025C_1v80_eol_ci.lib` | `bondbreak age --profile profiles/ci.toml` (`make age`) | `build/lib/eol/ci__tt_025C_1v80.lib` | `signoff/aged.toml` |
| `derate_ci__tt_025C_1v80.tcl`, `.csv` | `bondbreak derate --profile profiles/ci.toml` (`make derate`) | `build/derate/ci__tt_025C_1v80.tcl`, `.csv` | `signoff/aged.toml` |
| `ledger_ci__tt_025C_1v80.csv` | `bondbreak age --profile profiles/ci.toml` (`make age`): per transistor its model, mechanism, age or stress time per walk and over the mission, and dVth | `build/aged/ci__tt_025C_1v80/ledger.csv` | `signoff/aged.toml` |

The Liberty files and the derate Tcl name their generator in their first lines; the CSV files have
no comment syntax, so this table names theirs.
