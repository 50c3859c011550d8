# Engine benchmark

Written by `python -m bondbreak.bench report` (`make bench`).

Run: the two runs of `python -m bondbreak.bench run` that `make bench` makes, of 2026-12-21, on the trees of commits 7d0f364 (before) and 9910189 (after), each on its own core (7 and 6) while other jobs ran on the machine's other cores. Each job: `bondbreak char` at tt_025C_1v80 with `--jobs 1`, pinned to one core by taskset, from an empty cache, timed by /usr/bin/time (CPU: user and system, children included).

| job | tree | wall (s) | CPU (s) | ngspice sessions | points measured | table points | CPU ms per table point |
|---|---|---|---|---|---|---|---|
| refined | 7d0f364 | 709.6 | 706.4 | 39 | 8138 | 5746 | 122.9 |
| refined | 9910189 | 271.8 | 271.6 | 39 | 8138 | 5746 | 47.3 |
| refined | after / before | 0.383 | 0.385 | | | | |
| kit_grid | 7d0f364 | 414.7 | 413.9 | 60 | 1960 | 2548 | 162.4 |
| kit_grid | 9910189 | 92.1 | 92.0 | 60 | 1960 | 2548 | 36.1 |
| kit_grid | after / before | 0.222 | 0.222 | | | | |

The first inv_1 delay session of the refined job, three times on the same core:

| models | three processes (s) | one process, `source` x 3 (s) | one process, `sourcepath` set back (s) |
|---|---|---|---|
| the deck's own (reduced) | 11.90 | 12.38 | 11.47 |
| the kit's whole section | 22.33 | 37.49 | 22.00 |

CharLib 1.0.0 took 11316.1 CPU-s for the kit-grid job's cells (the CharLib report's run-time table): 123.0 times 9910189's 92.0 s.
