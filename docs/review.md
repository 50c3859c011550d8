# The project's review table

One row for each finding of the plan's design review (A1-A10, B1-B5) and of the second review of the
plan (cases 1-3), naming the test or run that covers it in what is built now, or "not built yet"
with the row of `signoff/pending` that holds it. A run named here is one that was made; a test named
here runs in CI.

## Design review of the architecture

| finding | what covers it now |
|---|---|
| A1 HCD age from the static on-state | not built yet (`brief:ageing`) |
| A2 aged at least as slow as fresh, every point | not built yet (`brief:aged-vs-fresh`, `brief:device-drive-gate`) |
| A3 derate ratios at near-zero or negative delays | not built yet (`brief:derate`) |
| A4 Gray walk cannot give each input its share | not built yet (`brief:ageing`) |
| A5 LUT `id` in log magnitude breaks at VDS = 0 | not built yet (`brief:lut:*`); the second review's case 3 finds the plan's asinh fix short as well (`brief:lut:first-vds-interval`) |
| A6 cache keyed on deck text and paths | `spice/run.py` keys on the deck with every `.include`/`.lib` resolved, recursively, to its bytes, the ngspice version and `.spiceinit`. Tests: `tests/flow/test_runner.py` (a changed included file misses the cache; a changed `.spiceinit` misses it; a deck with a syntax error raises and leaves nothing in the cache; a missing include raises). A changed ngspice version was not tried (one version on this machine). |
| A7 planted faults not caught by the named checks | not built yet (`brief:fault:*`) |
| A8 aged corner and folder names differ | not built yet (`brief:ageing`) |
| A9 derates do not scale slews | not built yet (`brief:derate`, `brief:timed-paths`) |
| A10 degenerate profiles | not built yet (`brief:ageing`) |
| B1 characterisation cost | each point has its own stop time and largest step (`char/delay.py`); missed points are retried alone, at most 3 times (`tests/test_retry.py`). Session count and wall time of the sample: `reports/fresh_tt_025C_1v80.md`. |
| B2 stress bench grew with the bench period | not built yet (`brief:ageing`) |
| B3 whole-library cost | not built yet (`brief:distributed`) |
| B4 the first step did not fit one issue | the order of work is one issue per capability; this is its first step |
| B5 kit grid misses the between-point bound | every kit interval split once (13 x 13) and the centre of every grid cell simulated; a slew interval whose centre misses 5 % / 2 ps is split, at most 3 rounds (`char/cell.py`, `char/grid.py`). Tests: `tests/test_grid.py`, `tests/test_probe.py`. Run: `make signoff` (see the report), where signoff's own between-point items pass. |

## Second review of the plan (cases found by reading; nothing was simulated in that review)

| case | held for the plan? | where it stands |
|---|---|---|
| 1 HCD age ignores signal_probability on multi-input cells: the Eulerian walk gives each side state of nor3_1 an equal share of A's edges (25 % discharge the output) where independent inputs at signal_probability 0.1 give 81 %, so A's NMOS AGE is 3.24x too low | yes, by the plan's text: section 5 weights only the holds by signal_probability | not built yet; the rule (weight each edge by 2^(N-1) times its side state's probability, holds from the remainder, and a nor3_1 test at 0.1 against a hand-weighted sum) is the row `brief:ageing:side-state-weight` |
| 2 an early derate above 1 assumes every instance aged at least as much as the profile, hiding hold violations on instances that aged less | yes, by the plan's text: section 5 writes `-early` with the least ratio | not built yet; the rule (`-early` is min(1, least ratio), the least ratio kept in the `.csv`, a test with all ratios above 1) is the row `brief:derate:early-at-most-1` |
| 3 asinh(id / 1 nA) interpolation misses by about ten times in the first VDS interval | yes: one ngspice run on 2026-12-19 (deck `tests/cases/lut_first_vds_interval.sp`, kit tt models) gave id = 12.26, 24.35, 36.25 uA at 10, 20, 30 mV and 6.154 uA at 5 mV; a cubic in asinh(id / 1 nA) through 0, 10, 20, 30 mV gives 0.450 uA at 5 mV, -93 % | not built yet; the rule (interpolate log(id / VDS) with gds at VDS = 0, keep the first-interval test points) is the row `brief:lut:first-vds-interval` |
