# bondbreak

bondbreak turns sky130 device and cell simulations into end-of-life timing for flight hardware. The
open kit ships no ageing data; bondbreak characterises the kit's cells with ngspice on the kit's own
device models and transistor netlists and writes Liberty that OpenSTA and Yosys read. The ageing
models (hot-carrier degradation by the energy-driven rate, Eq. 9, and NBTI by a power law with
exponent 0.17 saturating toward N0, with the two-slope saturation of Eq. 11) come from the chapter
"Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies"; the plan is in the
project's architecture document.

What is built now, at `tt_025C_1v80` (the corners `ss_100C_1v60` and `ff_n40C_1v95` are built too,
and left out while the kit median misses there: see "Corners left out"), in the library: `sky130_fd_sc_hd__inv_1`, `inv_8`, `a2bb2oi_1`
and `mux2i_2`; `nor3_1` and the three-state `ebufn_2` are characterised, aged and signed off too, but
left out of the library while timed paths through them miss (see "Cells left out"):
- the fresh characteriser, on each cell's layout as the kit draws it, extracted by the machine's
  `signoff extract` (C only, flat; the netlist `signoff run` simulates with `parasitics = "c"`): arcs
  from each cell's `function` (positive and negative unate; an input that is non-unate by the
  function, mux2i_2's `S`, as a `positive_unate` and a `negative_unate` group, as the kit writes it),
  each table point the slowest of the side states that give its output edge, and for an arc of more
  than one side state for an output edge also one group per state with `when` and `sdf_cond`; a
  three-state output's `three_state_enable` arcs (the output starting at the other rail) and
  `three_state_disable` arcs (the definition at the top of `spice/decks/disable.sp`) and its
  capacitance with the driver off; delay and transition tables on the kit's axes with every interval
  split (13 x 13) and slew rows (and, where a split slew interval still misses, load columns) added
  until the between-point probe's worst grid-cell centre is within 0.8 of the specification's bound,
  each point's stop time and largest step set from the spans at the grid's four corners, so that a
  value does not depend on the other points of its ngspice session; input pin capacitance, and a
  Liberty library;
- ageing by a mission profile (`profiles/*.toml`), on the same extracted netlists: a stress bench that
  walks every input edge in every side state, the HCD age (Eq. 9, only while VDS > VDSAT) and NBTI stress time of every transistor, the
  shifts (Eq. 11; NBTI saturating toward N0), aged netlists with a DC source in each gate, a
  device-drive gate, the end-of-life (EOL) Liberty through the same characteriser, and the aged arcs
  compared with the fresh ones point by point, with a zero-shift twin of the aged netlists simulated
  at the points where aged is below fresh to tell a finding from noise;
- derates for OpenSTA (aged / fresh per arc and edge, `set_timing_derate` Tcl); Yosys mapping a small
  design that needs NOR, AOI and MUX logic with each library (ABC maps to the gate types of the
  library's cell classes and a techmap puts its cells in them: `abc -liberty` does not map with these
  libraries, `signoff/pending` says why), OpenSTA timing it and reading its own SDF back; and the
  timed-path gate: chains of the cells, side inputs tied to the values that sensitise the path, each
  timed by OpenSTA against ngspice on the same transistor netlists at the profile's slew and load and
  at the tables' smallest and largest slew and load, 10 %, fresh and EOL.

Beside the library:
- device look-up tables (`bondbreak lut`, `make luts`) of nfet_01v8, nfet_01v8_lvt, pfet_01v8,
  pfet_01v8_hvt, pfet_01v8_lvt, nfet_g5v0d10v5 and pfet_g5v0d10v5 at W = 1 um: id, vth, vdsat, gm and
  gds over VGS, VDS, L and temperature (-55 to 150 C; outside the kit's -40 to 125 C a value carries
  the flag "extrapolated"), checked at unseen bias points (below, "Device tables");
- CharLib 1.0.0 run on the library's cells at the kit's points beside `bondbreak char`, both timed
  (`make charlib`; below, "CharLib side by side").

The model parameters in `profiles/` are illustrative: the kit ships no ageing data. Everything of the
brief not built yet stands in `signoff/pending`, one row each.

## Cells left out

A cell whose model misses is left out of the written library and stands in `signoff/pending` by name
with its measured error. `nor3_1` passes signoff's checks of its own tables (run of 2026-12-20:
`signoff run` on the fresh and the aged library of all five cells, SIGNOFF PASS), but timed paths
through it miss the 10 % gate by about 1 % at the tables' largest input slew (1.5 ns) and smallest
load (run `make left-out` of 2026-12-20: +11.33 % fresh through `A`). The inverter after it is timed
17 % too slowly although its input slew agrees within 0.3 %: nor3_1's output under a slow input is no
ramp, and NLDM tables carry only its slew (`docs/review.md` gives the per-stage figures). `make
left-out` builds the library's cells with the cells left out in `build/left_out/` and runs the gate
there again.
`mux2i_2` was left out for the same gate until its select became two unate groups and its multi-state
arcs got `when` groups (same run: worst path -4.40 % through `A0`, +5.63 % through `S`).

`ebufn_2` passes signoff's checks fresh and aged (run of 2026-12-20 on the library with it), but the
timed path through its `A` misses by up to +29 %: OpenSTA adds Z's own capacitance (4.9 fF, written
because a three-state output needs one) to the net Z drives, while signoff's arcs check takes the
tables' load index as the capacitor outside the cell, so one set of tables cannot satisfy both
(`signoff/pending`, `brief:cell:ebufn_2`; with Z's capacitance 0 in a scratch copy the path agrees
within 1.2 %). `make left-out` builds it with `nor3_1`.

## Corners left out

The library is built at `tt_025C_1v80`. `ss_100C_1v60` and `ff_n40C_1v95` are defined from their kit
Liberty headers (`char/corner.py`: the model section by the name, supply and temperature from the
operating conditions, thresholds, driver waveform and each cell's axes from the header; a corner with
no kit Liberty fails with its name), and the profiles list all three in `timing_corners`: the stress
is computed once, at the mission's supply and temperature, and each corner's aged netlists carry the
same shifts, timed with that corner's models, supply and temperature (`bondbreak age --corners`).
Both corners are left out of the library while the kit median misses there: run `make
left-out-corners` of 2026-12-20 (the library's four cells, fresh and aged, in `build/corners/`):
the kit median is 14.60 % at ss (mux2i_2 furthest, 22.24 %) and 14.97 % at ff (inv_1, 23.81 %),
against 10 %; the EOL libraries sign off at both, every timed path holds at ss, and at ff the
a2bb2oi_1 `B1` chain misses at the largest slew and smallest load (+12.77 % fresh, +13.12 % EOL).
The reports `reports/*_ss_100C_1v60.md` and `*_ff_n40C_1v95.md` (`make report-corners`) give the
figures per cell and table. signoff's arcs check passes at both, so the tables agree with ngspice on the kit's
models there; at one inv_1 point the kit's ss tables are matched by neither the combined models that
signoff requires nor the kit's older `libs.tech/ngspice` models (`docs/review.md`). `signoff/pending`
names each corner with its figures.

## The two commands

    make age      # the main job on its default profile: characterise the library's cells fresh, then age them
                  # by profiles/ci.toml -> build/lib/fresh/, build/aged/, build/lib/eol/
    make test     # the unit and flow tests, on one pytest-xdist worker per core the run may use,
                  # each test module on one worker, each worker in build/tests/gwN/

Each sets up what it needs (a virtual environment in `.venv` with the packages of
`pyproject.toml`). They need `ngspice`, and the kit under `$PDK_ROOT` (`sky130A`).

`make char` runs the fresh characterisation alone (one cell at a time while working:
`make char CELLS=sky130_fd_sc_hd__inv_1`). It first extracts each cell's netlist with `signoff extract
signoff/fresh.toml CELL...` into `build/extracted/`; a cell that does not extract is left out with
signoff's message, never characterised on another netlist. The kit's plain netlist is chosen only
explicitly: `bondbreak char --netlist kit` (and `bondbreak age --netlist kit`, which must match); `make age PROFILE=leo-10y` ages by another profile (it
writes everything, then exits 1 while its findings, aged points faster than fresh, are not rows of
`signoff/pending`; it prints the rows). The ledger and aged netlists go to `build/aged/ci__tt_025C_1v80/`, the EOL library to
`build/lib/eol/ci__tt_025C_1v80.lib`. `make derate` then writes the derates to
`build/derate/ci__tt_025C_1v80.tcl` and `.csv`, and `make paths` runs Yosys, OpenSTA and the timed-path
gate.

## Device tables

    make luts                                    # all seven: build/luts/, checked, signed off, reports/luts.md
    bondbreak lut build nfet_01v8 pfet_01v8      # some of them
    bondbreak lut query pfet_01v8 --vgs -0.9 --vds -0.9 --l 0.15 --temp 25
    bondbreak lut check                          # every table at 200 unseen bias points; exit 1 on a miss

One ngspice session a device sweeps VGS and VDS (nested `.dc`) at every L and temperature of its grid
and saves the device's own operating point (`@m...[id]`, never a source's current); the run is cached
by deck. Each table is `build/luts/<device>.npz`: the arrays and a header naming the axes, units, W,
the kit's model file and section, the ngspice version, the sign convention (VGS and VDS signed,
negative for a PMOS; id, vth and vdsat positive for both polarities, as ngspice gives them) and the
flag of each temperature. `id` is interpolated as log(|id| / |VDS|), its limit at VDS = 0 extrapolated
from the first two nodes beyond 0 (the device's own gds at VDS = 0, the plan's limit, is not that
limit in the kit's models; docs/review.md), gm likewise, L in 1/L and temperature in 1/T. The exports
`build/luts/gmid/<device>_<T>C.mat` (-40, 25 and 125 C) are in the gm/ID kit's format that pygmid's
`Lookup` reads, with VSB at 0 and 0.5 V (pygmid needs two values; both are simulated).

`bondbreak lut check` is an accuracy gate: at 200 fixed-seed bias points a device, off the grid on
every axis and in each axis's first and last interval, against direct `.op` runs in one session a
device: id and gm within 5 % wherever |id| >= 1 pA and gm >= 1 nS, vth and vdsat within 5 % or 2 mV.
`signoff run signoff/devices.toml` runs the same check as a bench command on signoff's own model
header and netlist and holds each worst share of the bound below 1 with a spec row; it also plants the
fault `lut_gds_limit` (the plan's limit), which the first VDS interval's points catch. Figures:
`reports/luts.md` (`make luts` of 2026-12-20: every table within its bounds, worst 0.674 of the bound,
pfet_g5v0d10v5's id and vdsat; the seven tables built in 212 s at 7 jobs).

## CharLib side by side

    make charlib      # CharLib and `bondbreak char --grid kit` on the library's cells -> reports/charlib_tt_025C_1v80.md

CharLib 1.0.0 runs in its own environment (`.venv-charlib`, from `charlib/requirements.txt`: it pins
liberty-parser below 0.0.17 and numpy below 2, and uses PySpice 1.5 from the registry) through
`python -m bondbreak.charlib.launch`, which runs each deck CharLib builds, unchanged, by `ngspice -b`
and hands ngspice's own `.meas` results back to CharLib (PySpice 1.5 returns none; design review D2).
Its configuration `charlib/*.yml` and a wrapper netlist per cell that ties the wells (CharLib floats
every port it does not know, D3) are written by `bondbreak charlib config`; CharLib is given the
kit's index_1 / 0.6, its ramp being rail to rail (D4). Both tools are timed at one job, from an empty
cache, one after the other on one core (`CHARLIB_CORE`, default 0). The comparison is reported, not
gated. `make charlib CHARLIB_CELLS=... CHARLIB_EXPLAINED=` runs other cells; `charlib/explained.md`
explains the three largest differences of the library's four cells, and the comparison fails when it
does not name them.

Figures (`reports/charlib_tt_025C_1v80.md`, run of 2026-12-20, both on one core while other runs used
the others): over 1764 points of 36 tables the median difference is +0.00 %, delays within 0.8 % at
every point; the largest, up to +30.29 %, are mux2i_2's data-input transitions, where CharLib keeps one
side state for the whole table and our table takes the larger transition at each point (the report
explains each with one deck). Kit median: ours 7.06 %, CharLib's 7.49 %. Run time: CharLib 11331 s,
`bondbreak char --grid kit` 475 s, 23.9 times less, for the same 1764 points (1969 decks against 60
sessions). A `make charlib` of inv_1 alone on a fresh clone (cores 4 and 5, 2026-12-20) wrote its
report: CharLib 660 s, ours 28 s.

## Sign-off

bondbreak needs the machine's sign-off tool, `signoff`, which also extracts the cells' netlists.
`make signoff` characterises, ages and derates the library's cells and runs `signoff run signoff/fresh.toml`
(with `-j $(JOBS)` when `JOBS` is set), which simulates the fresh library again in ngspice on the
extracted netlists, reads it in OpenSTA and Yosys, compares it with the kit's own tables and the
committed sample with the one just built, and `signoff run signoff/aged.toml`, which does the same for
the EOL library against the aged netlists, compares the committed derates and ledger sample with the
built ones, and plants the three faults of the brief in copies of the project. The last line of each
`signoff run` is its verdict: only a last line `SIGNOFF PASS` is signed off. CI also runs `make
paths`, whose timed-path gate fails CI when a path misses. CI (`.ci/run`) runs the tests, then `signoff run` whole on
what it just built, and fails when that fails; it then prints `signoff/pending`, the one list of
figures not met yet, and fails if an accuracy gate stands on it.

## CI

CI (`.ci/run`) builds a fixed sample of the library, not the whole of it: `inv_1`, `a2bb2oi_1` and
`mux2i_2` at `tt_025C_1v80` (`SAMPLE=ci`: `make char`, `age`, `derate`, `signoff`, `paths` then build
in `build/ci/` and sign off with `signoff/ci_fresh.toml` and `signoff/ci_aged.toml`, whose
`[[rebuilt]]` entries compare the committed samples in `liberty/`, which are this sample's). The whole
library is built and signed off by `make signoff` (then `make paths`) without `SAMPLE`, on
`signoff/fresh.toml` and `signoff/aged.toml`; the reports name that run. The corners left out are
built by `make left-out-corners`, not by CI.

CI also builds two device tables, `nfet_01v8` and `pfet_01v8`, on the same grid as `make luts` (73 x 73
VGS and VDS nodes, 27 lengths from 0.15 to 0.6 um, 17 temperatures), runs the unseen-point gate on
them and `signoff run signoff/ci_devices.toml` (`make luts SAMPLE=ci`): one device of each polarity,
pfet_01v8 being the one design review D6 is about; the other five are built by `make luts`.

Why these cells: the sample holds an arc of each kind the library holds: negative unate (`inv_1`,
`a2bb2oi_1`'s `B1` and `B2`, `mux2i_2`'s `A0` and `A1`), positive unate (`a2bb2oi_1`'s `A1_N` and
`A2_N`), an input that is non-unate by the function written as two unate groups (`mux2i_2`'s `S`),
and `when` groups (both multi-input cells); three-state arcs join once `ebufn_2` is in the library.
Yosys's ABC maps only with a two-input gate class in the library (`a2bb2oi_1`, used as NAND). `inv_8`
(a second drive of `inv_1`'s class, with no arc kind of its own) is built by the whole-library run
only.

The budget, measured on clean clones with an empty HOME (`bash .ci/run`), in seconds:

| step | 2 cores, with the device tables (`taskset -c 0,1`, commit 11eb358) | 2 cores, before them (commit 582cd47) | 6 cores (`taskset -c 2-7`, 582cd47) | all 8 cores (ba6e2b0) | 2 cores, the sample before (inv_1, inv_8, a2bb2oi_1; commit 3b1e0f0) |
|---|---|---|---|---|---|
| install | 0 | 0 | 0 | 0 | 0 |
| tests (`make test`) | 471 | 436 | 209 | 184 | 701 (one test at a time) |
| characterisation | 660 | 635 | 252 | 174 | 518 |
| ageing (aged library, and the zero-shift twin at the points where aged is below fresh; the whole grid before 582cd47) | 871 | 742 | 368 | 244 | 1201 |
| derates | 15 | 19 | 15 | 15 | 27 |
| sign-off (`signoff run`, fresh and aged, with the fault copies) | 123 | 146 | 102 | 121 | 185 |
| timed paths | 84 | 91 | 59 | 42 | 105 |
| device tables (`make luts`: nfet_01v8 and pfet_01v8 built, the unseen-point gate, `signoff run signoff/ci_devices.toml` with its fault copy) | 106 | - | - | - | - |
| **CI in all** | **2330** | **2069** | **1006** | **780** | **2737** |

The run with the device tables (2026-12-20) ran beside other work on the machine: CharLib's timed run
on core 7 and a `make charlib` of inv_1 on cores 4 and 5, each on cores of its own; its ageing step
took 871 s against 742 s in the run before on the same cores, with the same code for that step. The
2-core and 6-core runs of commit 582cd47 ran at once on one clean clone each, each pinned to its
cores; the 8-core run ran alone, on a clean clone of commit ba6e2b0 (the same code as 582cd47); the
run before is the README's earlier figure. On 2 cores 1270 s of the 3600 s CI may take are left. At
ss_100C_1v60 the characterisation of inv_1 and a2bb2oi_1 alone took 405 s on 2 cores (`bondbreak
char`, cores 6 and 7 with other runs on the machine, 2026-12-20, before each point's steps came from
the corner spans). Earlier: CI on 2 cores with the whole library of four cells passed in 3796 s on a
clean clone of commit 4cb4e3e (install 0, tests 760, characterisation 942, ageing 1760, derates 26,
sign-off 173, timed paths 135).

## Layout

    src/bondbreak/kit/        kit paths, the cell catalogue (cells.toml), kit-header reader, LEF area,
                              extracted netlists (`signoff extract`)
    src/bondbreak/spice/      deck templates (decks/*.sp), the ngspice runner and its cache
    src/bondbreak/char/       arcs, grids and the between-point probe, delay and capacitance
    src/bondbreak/aging/      profile, walk, stress bench, rates, shifts, ledger, aged netlist, drive gate
    src/bondbreak/liberty/    the Liberty writer and reader
    src/bondbreak/timing/     Yosys and OpenSTA runs, the timed-path chain and its gate
    src/bondbreak/lut/        device look-up tables: sweeps, interpolation, the unseen-point check, the
                              pygmid export, the report
    src/bondbreak/charlib/    CharLib's configuration, the adapter that runs it, the comparison
    charlib/                  CharLib's requirements, its configuration and wrappers (generated by
                              `bondbreak charlib config`)
    sta/  synth/              Tcl for OpenSTA; the Yosys mapping script and its small design
    src/bondbreak/report/     reports from a signoff run
    signoff/                  signoff configurations and the pending list
    liberty/                  committed samples: fresh and EOL Liberty, derates, the ledger (generated;
                              `make liberty`; liberty/README.md names each one's generator)
    reports/                  short reports, each naming the run that made it
    docs/review.md            the project's review table
    profiles/                 mission profiles (ci for CI, leo-10y a flight case)
    tests/                    unit tests; tests/flow/ needs ngspice; tests/cases/ holds inputs we wrote;
                              tests/faults/ holds the deliberate test bugs that signoff plants
