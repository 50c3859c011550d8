# Engine benchmark

Written by `python -m bondbreak.bench report` (`make bench`).

Run: make bench of 2026-12-21 at commit 6790592, in a clean clone, on core 7 while CI and characterisation runs used the machine's other seven cores. Each job: `bondbreak char` at tt_025C_1v80 with `--jobs 1`, pinned to one core by taskset, from an empty cache, timed by /usr/bin/time (CPU: user and system, children included).

| job | tree | wall (s) | CPU (s) | ngspice sessions | points measured | table points | CPU ms per table point |
|---|---|---|---|---|---|---|---|
| refined | 7d0f364 | 637.2 | 636.3 | 39 | 8138 | 5746 | 110.7 |
| refined | 6790592 | 347.1 | 345.7 | 39 | 8138 | 5746 | 60.2 |
| refined | after / before | 0.545 | 0.543 | | | | |
| kit_grid | 7d0f364 | 567.2 | 564.8 | 60 | 1960 | 2548 | 221.6 |
| kit_grid | 6790592 | 141.3 | 140.9 | 60 | 1960 | 2548 | 55.3 |
| kit_grid | after / before | 0.249 | 0.250 | | | | |

The first inv_1 delay session of the refined job, three times on the same core:

| models | three processes (s) | one process, `source` x 3 (s) | one process, `sourcepath` set back (s) |
|---|---|---|---|
| the deck's own (reduced) | 18.52 | 17.65 | 17.62 |
| the kit's whole section | 36.78 | 78.46 | 38.04 |

CharLib 1.0.0 took 11316.1 CPU-s for the kit-grid job's cells (the CharLib report's run-time table): 80.3 times 6790592's 140.9 s.
