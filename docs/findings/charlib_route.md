# How CharLib runs here

CharLib 1.0.0 runs with PySpice 1.5 from the registry in its own environment (`charlib/requirements.txt`,
`make .venv-charlib/installed`), through `bondbreak.charlib.launch`. Each deck it builds runs unchanged
by the machine's `ngspice -b` in a folder of its own. The values ngspice prints for the deck's `.meas`
lines are handed back (`charlib/meas.py`), and an `.ac` deck's waveforms are read from its raw file
(`spice/rawfile.py`). The route is printed in `reports/charlib_tt_025C_1v80.md`.

## PySpice's own simulators

Seen on this machine on 2026-12-20, before the route above:

- PySpice's shared-library simulator on the machine's libngspice 45 gave inv_1's decks but no
  `prop_in_out` (IndexError). It took about 5, 13 and 24 s for the first three decks, and more for
  each deck after.
- Its subprocess simulator failed on ngspice 45's server output ("Expected label Circuit instead of
  Note").

## One point by both routes

One inv_1 point (0.1 ns, 5 fF) gave the same values by the shared-library route, with the adapter
reading its printed `.meas` lines, and by the batch route.

| route | rise (ps) | fall (ps) |
|---|---|---|
| shared library | 80.494 | 46.707 |
| `ngspice -b` | 80.494 | 46.707 |

Both routes use the same ngspice 45 as the project's runs, so no second version was compared.

## Run time and groups

`make charlib` times both tools at one job each (CharLib without `--multithreaded`, so no pool), from
an empty cache, one after the other on one core (`taskset -c $(CHARLIB_CORE)`). On 2026-12-20 they
characterised the same 1764 points (`reports/charlib_tt_025C_1v80.md`).

| tool | time on one core (s) |
|---|---|
| CharLib | 11331 |
| ours | 475 |

The comparison covers the groups CharLib writes and lists ours that it lacks by name. Its three
largest differences, all on mux2i_2's data-input transitions, come from CharLib's one side state per
table (`charlib/explained.md`, one deck each in `tests/cases/charlib/`).
