# bondbreak

bondbreak tells a flight-hardware team how much slower its sky130 cells get after years in orbit. The
open kit ships no ageing data, so we characterise the kit's cells with ngspice on the kit's own device
models and extracted layouts, age every transistor by a mission profile, characterise the aged cells
again and write fresh and end-of-life (EOL) Liberty that OpenSTA and Yosys read, with derates for
OpenSTA. The ageing models come from the chapter "Transistor Degradations in Very Large-Scale-Integrated
CMOS Technologies": hot-carrier degradation (HCD) by the energy-driven rate of Eq. 9, NBTI by a power
law with exponent 0.17 saturating toward N0, and the two-slope saturation of Eq. 11. Beside the
library we build device look-up tables and run CharLib on the same cells.

## The two commands

    make age      # the main job on its default profile (profiles/ci.toml): characterise the library's
                  # cells fresh, then age them -> build/lib/fresh/, build/aged/, build/lib/eol/
    make test     # the unit and flow tests, one pytest-xdist worker per core the run may use

Each sets up what it needs, a virtual environment in `.venv` with the packages of `pyproject.toml`.
Both need `ngspice`, the kit under `$PDK_ROOT` (`sky130A`) and the machine's sign-off tool `signoff`,
which also extracts the cells' netlists. `.ci/run` calls `make test` and then the steps below.

The virtual environment holds the exact versions of `constraints.txt`, the same on Python 3.11 and
3.13. `make constraints` regenerates the file from the newest versions the registry serves for
`python3`. Updating it is a deliberate commit of its own, made after `make test` and `make fit` pass
on the new versions. `make test VENV=.venv-newest CONSTRAINTS=` tries the newest versions in a second
environment beside `.venv`, where `tests/test_constraints.py` fails, as its versions are not the
pinned ones.

## Normal operation

### Characterisation

`make char` extracts each cell's layout with `signoff extract` (C only, flat) into `build/extracted/`
and characterises it at each corner of the library. A cell that does not extract is left out with
signoff's message. The kit's plain netlist is used only when asked for (`bondbreak char --netlist
kit`). While working on one cell, `make char CELLS=sky130_fd_sc_hd__inv_1` takes about a minute.

- Arcs come from each cell's `function` and `three_state`. An input that is non-unate by the function
  (mux2i_2's `S`) gets a `positive_unate` and a `negative_unate` group, as the kit writes it.
- Each table point holds the slowest side state. An arc with more than one side state for an output
  edge also gets one group per state with `when` and `sdf_cond`.
- The tables use the kit's axes with every interval split (13 x 13). A between-point probe adds slew
  rows, and load columns where needed, until its worst grid-cell centre is within 0.8 of the
  specification's bound.
- Each point's stop time and largest step come from the spans at the grid's four corners, so a value
  does not depend on the other points of its ngspice session.
- Three-state outputs get `three_state_enable` and `three_state_disable` arcs and a capacitance with
  the driver off.

Each ngspice session reads the kit's model section without the subcircuits that no instance of its
deck reaches. `spice/models.py` writes that section once into `build/models/`, with the same
statements in the same order, so the models a deck uses are built as before. A session then starts
in about 0.2 s instead of about 5 s. A table point reaches its load and input ramp by `alter`, with
the values the deck's `.param` line would give them, so no `reset` reads the deck anew between
points. A cell's arcs run their refinement rounds independently, and each worker takes the next
session as soon as it is free, across arcs, cells and the pin capacitances.

### Ageing

`make age` ages the library by `profiles/ci.toml`. `make age PROFILE=leo-10y` takes another profile;
it writes everything, then exits 1 while its findings are not rows of `signoff/pending`, and prints
the rows. The model parameters in `profiles/` are illustrative, since the kit ships no ageing data.

- A stress bench walks every input edge in every side state at the mission's supply and temperature.
- Each NMOS gets an HCD age by Eq. 9, counted only while VDS > VDSAT, and each PMOS an NBTI stress
  time. The shifts follow Eq. 11.
- Each aged netlist carries a DC source in each gate. A device-drive gate stops the write if any aged
  device drives more than the fresh one.
- The EOL library comes from the same characteriser. Aged points faster than fresh beyond the noise of
  a zero-shift twin are findings, listed in `signoff/pending`.
- Where the profile has `[hci.dynamic]`, each NMOS shift carries the dynamic-stress correction
  described below. The EOL header and the EOL report say whether it was applied.

The ledger and aged netlists of each timing corner go to `build/aged/ci__CORNER/` and the EOL library
to `build/lib/eol/ci__CORNER.lib`. The stress is the mission's, so every corner's aged netlists carry
the same shifts and the corners differ only in where they are timed.

### Dynamic stress

    make dynamic                     # inv_1 and a2bb2oi_1 by the test profile past its knee -> reports/
    make dynamic SAMPLE=ci           # inv_1 alone, as CI runs it, into build/ci/

Our HCD integration is quasi-static. The reference document "Recent progress in understanding
hot-carrier degradation: new assignments for modeling investigations?" (its section on dynamic
stressing) finds that holes injected at low gate voltage leave positive charge that slows the damage
under static stress, while electrons injected at high gate voltage in the same cycle neutralise it
under dynamic stress. We correct for this from the stress bench's own waveforms, with no new
simulation.

- Each instant of an NMOS's edges that Eq. 9 counts (VDS > VDSAT and VGS > Vth) is hot-hole where
  VGS/VDS <= r_h and VDS >= v_h, and hot-electron where VGS/VDS >= r_e. The profile gives the three
  in `[hci.dynamic]`, with no default. A hold adds to no class.
- tau_h, tau_e and tau_c are the walk's times of the two classes and of all counted instants. Each
  class's time is the time its margin, linear between samples, is positive, so it moves smoothly with
  r_h, r_e and v_h.
- The neutralised share is nu = min(tau_h, tau_e) / tau_c, at most 1/2. The shift becomes
  dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1, so the neutralised share loses Eq. 11's saturation. With
  S < 0 the correction never lowers a shift, and a one-slope profile gets none.
- The ledger gains tau_h, tau_e, tau_c, nu and the shift without the correction. The aged netlists
  carry the corrected shift.
- `bondbreak report --dynamic` writes `reports/dynamic_PROFILE.md`. It gives each NMOS's times, nu
  and both shifts, every arc's tables at the profile's slew and load on the aged netlists without
  and with the correction, a histogram of nu, and the edges that see both injections.
- The driver study gives each stage's nu and its NMOS loss without and with the correction, and says
  whether the 2-to-4 knee and the chapter's quasi-saturation (its section 2.5) survive.

`profiles/ci.toml` carries the section, but its NMOS lie far below the knee, where the correction is
near zero. `tests/cases/profiles/dynamic_past_knee.toml` puts the knee a decade of AGE below inv_1's
NMOS, and `signoff/ci_dynamic_aged.toml` signs off inv_1's EOL library by that profile in CI. Its
planted fault `nu_max` takes nu with max in place of min.

### Derates, mapping and timed paths

`make derate` writes aged / fresh derates per arc and edge to `build/derate/ci__CORNER.tcl`
(`set_timing_derate`) and `.csv`. `make paths` maps a small design that needs NOR, AOI and MUX logic
with each library in Yosys, times it in OpenSTA with its SDF read back, and runs the timed-path gate.
Each chain of the library's cells, side inputs tied to the values that sensitise it, is timed by
OpenSTA and simulated by ngspice on the same transistor netlists at the profile's slew and load and at
the tables' smallest and largest slew and load, and mux2i_2 `S` with A0 = 1 and A1 = 0 into inv_1 also
at 1.5 ns and 20 fF. Every fresh and EOL path must agree within 10 %. OpenSTA 3.1.0 merges into a cell's
output the slews of the timing groups that the tied inputs disable, so the timing scripts disable each
such group by constraint (`sta/common.tcl`) and the next stage takes the slew of the group that
switches. A design timed with these libraries in OpenSTA 3.1.0 with tied inputs needs the same
(`bb_disable_constant_edges` after its constraints).

Yosys's `abc -liberty` does not map with these libraries (`signoff/pending` says why), so ABC maps
to the gate types of the library's cell classes and a techmap puts its cells in them.

Each chain is also timed with the kit's own Liberty of the corner, against the same ngspice run. That
figure gates nothing. It tells, per chain, whether a miss is the NLDM model's or ours.

The derate report of each library corner (`make report`) sets every arc's ratio and late derate beside
those at the other corner (`bondbreak report --derate --against CORNER`). The shifts are the same, so
the comparison shows how much of the ageing a hotter corner's timing keeps.

### Sign-off

`make signoff` characterises, ages and derates the library, then runs `signoff run
signoff/fresh.toml` and `signoff run signoff/aged.toml`. These simulate the libraries again in ngspice
on the extracted and aged netlists, read them in OpenSTA and Yosys, compare them with the kit's
tables and the committed samples with the ones just built, and plant the project's faults in copies
of the project. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off.

The whole library's Liberty is built by `make signoff` at both library corners, tt_025C_1v80 and
tt_100C_1v80, in `build/lib/fresh/CORNER.lib` and `build/lib/eol/ci__CORNER.lib`. The committed
samples in `liberty/` are CI's sample (inv_1, a2bb2oi_1 and mux2i_2 at tt_025C_1v80, inv_1 and
a2bb2oi_1 at tt_100C_1v80), so they hold no inv_8. `liberty/README.md` names each sample's
generator.

### Device tables

    make luts                                    # all seven: build/luts/, checked, signed off, reports/luts.md
    bondbreak lut build nfet_01v8 pfet_01v8      # some of them
    bondbreak lut query pfet_01v8 --vgs -0.9 --vds -0.9 --l 0.15 --temp 25
    bondbreak lut check                          # every table at 200 unseen bias points; exit 1 on a miss

The tables cover nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt, nfet_g5v0d10v5
and pfet_g5v0d10v5 at W = 1 um. One ngspice session a device sweeps VGS and VDS at every L and
temperature (-55 to 150 C) and saves the device's own operating point. Each table holds id, vth,
vdsat, gm and gds in `build/luts/<device>.npz`, with a header naming its axes, units, model section,
ngspice version, sign convention and the flag "extrapolated" outside the kit's -40 to 125 C. We
interpolate id as log(|id| / |VDS|), with its limit at VDS = 0 extrapolated from the first two nodes
beyond 0 (`docs/findings/lut_vds_zero_limit.md`). The exports `build/luts/gmid/<device>_<T>C.mat` are in
the format that pygmid's `Lookup` reads.

`bondbreak lut check` is an accuracy gate at 200 fixed-seed bias points a device, off the grid on
every axis, against direct `.op` runs. id and gm must agree within 5 % wherever |id| >= 1 pA and
gm >= 1 nS, vth and vdsat within 5 % or 2 mV. `signoff run signoff/devices.toml` runs the same check
as a bench and holds each worst share of the bound below 1.

### Fitting

    bondbreak fit hcd DATA.csv --profile profiles/ci.toml --out NEW.toml   # HCD stress data -> a whole profile
    bondbreak fit nbti DATA.csv --profile profiles/ci.toml                 # NBTI stress data -> a fragment
    bondbreak fit synthetic tests/cases/fit/knee_short.toml --seed 1       # data from known parameters, refitted
    bondbreak fit chapter                                                  # the chapter's Table 1
    make fit                                                               # the synthetic cases and the chapter, signed off

A reliability engineer's stress data (threshold shift against time at a few biases and temperatures)
become the parameters a profile takes, so data, fit, profile and EOL library are one path.

- pandas reads the CSV (HCD: device, w_um, l_um, vgs_v, vds_v, temp_c, t_s, dvth_v; NBTI the same
  without vds_v, one stress VGS a file, magnitudes). A bad row or column fails with its line and name.
  Rows above the device's rated voltage or outside -40 to 125 C are flagged.
- Each row's Vth and VDSAT come from one batched ngspice `.op` session a device at the row's W, L,
  temperature and bias, the device's own `@m[vth]` and `@m[vdsat]`, as the stress bench reads them.
- HCD: AGE = Rage x t at constant bias (Eq. 9, `a` held), the shift by Eq. 11. lmfit fits B, P1, n1,
  P2, n2 and S for P = 1, 2 and 20 and picks the least reduced chi-square; a tie names every tied P.
  NBTI: A, N0 and S, with n held at 0.17 unless freed.
- No verdict depends on the unit of AGE. Slope 1 is fitted as its shift at the geometric centre of the
  rows' AGE (or t_eff), slope 2 as its knee and exponent, and the profile's P1 and P2 (or A and N0) are
  converted back with their standard errors by the delta method.
- S is held at the base profile's value (`--profile`, or `--s-held`) unless the rows reach a decade
  past the knee, and the report gives how far the shift at the data's largest AGE moves with S at half
  and twice its value.
- The second slope is kept only when each rule in turn keeps it, and the report names the rule that
  decided. There must be more rows than the two-slope fit has parameters. The knee must lie inside the
  rows' AGE. No fitted parameter may be unidentifiable: a standard error above its value (above 1 for
  a fitted logarithm), none at all, starts of equal chi-square left apart, or a correlation above
  0.99. Last, a nested-model F test keeps it when none of 99 fixed-seed bootstrap draws from the
  one-slope fit reaches the data's F (level 0.01); it runs on the picked P.
- A second slope that is left out leaves one slope in the profile, an upper bound that the EOL
  library's header states. A mission AGE or stress time beyond the data's largest is flagged there too.
- The output is a TOML fragment with each parameter's standard error, or with `--profile` and `--out`
  a whole profile, and with `--report` a report with the residuals and their histogram.

`signoff run signoff/fit.toml` runs each synthetic case as a bench and holds its recovery with spec
rows: noise-free data recover every fitted parameter to 1e-6 relative, noisy data (seed 1) put each
true value within 3 standard errors, and the slopes and the mechanism pick are the case's own. The
cases are these.

| case | what it holds | second slope |
|---|---|---|
| `hcd_both` | P = 2, rows three decades past the knee | kept, S fitted |
| `hcd_p20` | P = 20, for the pick | kept, S fitted |
| `nbti_both` | NBTI into saturation | kept, S fitted |
| `knee_short` | HCD and NBTI rows that stop before the knee | left out |
| `hcd_both_units` | hcd_both's curve with `a` times 1e4: the same slopes and shift at every row to 1e-6 | kept, S fitted |
| `hcd_p1_knee_inside` | P = 1, parameters used nowhere else, the knee at 40 V s inside the rows | kept, S fitted |
| `knee_half_decade` | the knee half a decade below the last row | kept, S held |

It plants two faults, a pick of the greatest reduced chi-square (caught by the picks' spec rows) and
no correlation limit (caught by the identifiability rule's own tests, as no case's second slope is
decided by a correlation alone). `make fit-loop` ages inv_1 by the one-slope profile that the
knee-short case writes and signs off its EOL library with `signoff/loop_aged.toml`.

### Driver study

    bondbreak study drivers --profile profiles/ci.toml               # the profile's load -> reports/study_drivers_ci.md
    bondbreak study drivers --profile profiles/ci.toml --both-loads  # and four times it, as the committed report
    make study

The chapter's section 2.5 argues that a stronger main driver ages less and loads its pre-driver into
ageing more, so that a size ratio of 2 to 4 is the trade-off. The study asks whether that holds on
sky130 under a profile. A pulse with both edges at the profile's input slew and period
T = 2 / (activity x clock) drives a pre-driver inv_1 and a main driver inv_1, inv_2, inv_4 or inv_8
into the profile's load (10 fF on ci), on the extracted netlists at the profile's supply and
temperature. The study uses the stress bench's own deck reading, rates and integral.

- For each stage's NMOS it gives the VGS ratio at peak Rage over the output-falling edge and the AC
  duty factor (Eq. 12 with Rage in place of ISUB^m).
- For both devices of each stage it gives the ten-year drive loss, 1 - Idsat_aged / Idsat_fresh at
  VGS = VDS = VDD, the shift inserted by the same gate sources as the aged netlists. The device tables
  at VGS - dVth give the same loss by a second method (nfet_01v8 and pfet_01v8_hvt, which `make luts`
  builds).
- Each of P = 1, 2 and 20 takes a_P = a (VDD - Vth)^(P0 - P), so that every P has the profile's DC
  rate at VGS = VDS = VDD. A device past its second slope's knee is named.
- The finding is stated on the NMOS loss, since every inverter's PMOS has the same NBTI stress.

### CharLib side by side

    make charlib      # CharLib and `bondbreak char --grid kit` on the library's cells -> reports/charlib_tt_025C_1v80.md

CharLib 1.0.0 runs in its own environment (`.venv-charlib`, from `charlib/requirements.txt`) through
`python -m bondbreak.charlib.launch`. That adapter runs each deck CharLib builds, unchanged, by
`ngspice -b` and hands ngspice's own `.meas` results back, because PySpice 1.5 returns none.
`bondbreak charlib config` writes CharLib's configuration and a wrapper per cell that ties the wells.
CharLib is given the kit's index_1 / 0.6, since its ramp runs rail to rail. Both tools are timed at
one job from an empty cache on one core (`CHARLIB_CORE`). The comparison is reported, not gated.

### Engine benchmark

    make bench        # `bondbreak char` of commit BENCH_BEFORE and of this tree -> reports/bench.md

The benchmark times `bondbreak char` at tt_025C_1v80 with one job on one core (`BENCH_CORE`), from an
empty cache, for inv_1 and a2bb2oi_1 on the refined grid and for the CharLib report's four cells at the
kit's points. It runs the tree of `BENCH_BEFORE` from a git worktree and then this tree, on the same
extracted netlists, and reports CPU seconds per table point. It also times one inv_1 session three
times as three ngspice processes and in one process. It gates nothing.

## Results

Each figure names the run that made it. The reports in `reports/` hold the details.

| figure | value | run |
|---|---|---|
| kit median, fresh, tt_025C_1v80 (bound 10 %) | 8.11 % over 17628 entries; mux2i_2 furthest at 11.04 % | `make signoff` and `make paths` of 2026-12-21 at commit cd7e3ea (`reports/fresh_tt_025C_1v80.md`) |
| kit median, fresh, tt_100C_1v80 (bound 10 %) | 7.60 % over 17576 entries; mux2i_2 furthest at 10.72 % | same run (`reports/fresh_tt_100C_1v80.md`) |
| `signoff run`, fresh and aged, the library's four cells at both corners | SIGNOFF PASS | same run, and again with the dynamic-stress correction in `make signoff` and `make paths` of 2026-12-21 at commit e94d546 |
| worst timed path, fresh and EOL, tt_025C_1v80 (bound 10 %) | +8.21 %, a2bb2oi_1 `B1` chain at 1.5 ns and 0.5 fF, EOL; 0 of 62 beyond | `make paths` of 2026-12-21 at commit 796cfa1, on the build of `make signoff` at commit e94d546 (`reports/derate_ci_tt_025C_1v80.md`, which gives the kit's tables beside ours on every chain) |
| worst timed path, fresh and EOL, tt_100C_1v80 (bound 10 %) | +7.68 %, the same chain and point, EOL (fresh +7.22 %); 0 of 62 beyond | same run as the row above (`reports/derate_ci_tt_100C_1v80.md`, which sets each arc's derate beside its derate at 25 C) |
| synthetic refit, seven cases (`signoff/fit.toml`) | noise-free: every fitted parameter within 1e-6 relative (largest 1.3e-8, `knee_short` A); noisy, seed 1: every true value within 3 standard errors (largest 2.94, `nbti_both` N0); picks P = 2, 20 and 1 as made; `knee_short` leaves out both second slopes (the knee's place, and for its noisy HCD rows the identifiability rule); the other six keep theirs by the nested-model test, `knee_half_decade` with S held; `hcd_both_units` gives hcd_both's shift at every row to 2.9e-14; SIGNOFF PASS with both faults caught | `make fit` of 2026-12-21 at commit 685cba9 (`reports/fit_*.md`) |
| the loop: inv_1 aged by `knee_short`'s one-slope profile | SIGNOFF PASS (`signoff/loop_aged.toml`); the EOL header states both one-slope sections and flags the PMOS t_eff 3.03e8 s beyond the data's 2.66e5 s | `make fit-loop` of 2026-12-21 at commit eb21839 |
| the chapter's Table 1 | the per-VDS finding holds at 2.2 V and 2.3 V; pooled tau -0.238 (ISUB/ID) and +0.143 (AGE_FD); one-slope Eq. 8 fit, 4 degrees of freedom, reduced chi-square 0.0222; Eq. 10, 3 degrees of freedom, 0.00604 | `make fit` of 2026-12-21 at commit 685cba9 (`reports/fit_chapter.md`) |
| driver study, profile ci, 10 fF and 40 fF | the main driver's NMOS loss falls with size and the pre-driver's rises for P = 1, 2 and 20; the knee is at 2 (10 fF) and 4 (40 fF), with and without the dynamic-stress correction; the second method (device tables) within 2.81 % of the simulated loss at every stage | `make study` of 2026-12-21 at commit 2bd0129 (`reports/study_drivers_ci.md`) |
| mux2i_2 `S` with A0 = 1 and A1 = 0 into inv_1, at 1.5 ns and 20 fF (bound 10 %) | tt_025C_1v80: -1.01 % fresh, -0.96 % EOL; tt_100C_1v80: -1.36 % fresh and EOL (rise input, the larger magnitude) | same run as the rows above |
| dynamic-stress correction, profile ci (far below the knee) | nu from 0 to 0.265 over the library's 23 NMOS; the shift grows by at most 0.06 % (inv_1, nu 0.145) and no delay at the profile's point by more than 0.002 ps | `make report` after `make signoff` and `make paths` of 2026-12-21 at commit e94d546 (`reports/dynamic_ci.md`) |
| dynamic-stress correction, test profile past its knee, inv_1 and a2bb2oi_1 | inv_1's NMOS: nu 0.145, shift 41.0 to 57.9 mV (+41 %), cell_fall at 0.1 ns and 10 fF 82.50 to 84.07 ps (+1.9 %); the EOL library SIGNOFF PASS (`signoff/dynamic_aged.toml`, fault `nu_max` caught) | `make dynamic` of 2026-12-21 at commit 2bd0129 (`reports/dynamic_dynamic_past_knee.md`) |
| driver study with the correction, test profile past its knee, 10 fF, P = 2 | nu 0.09 to 0.27 per stage; the NMOS losses rise by 0.8 to 1.7 points; no 2-to-4 knee without the correction (none) or with it (at 1); quasi-saturation kept on 6 of 8 NMOS past the knee | same run (`reports/study_drivers_dynamic_past_knee.md`) |
| device tables at the unseen points | every table within its bounds; worst 0.674 of the bound (pfet_g5v0d10v5 id and vdsat) | `make luts` of 2026-12-20 at commit c3ab28c (`reports/luts.md`) |
| CharLib against ours, 1764 points of 36 tables | median difference +0.00 %, delays within 0.8 % at every point; largest +30.29 % (mux2i_2 data-input transitions, explained in the report) | `make charlib` of 2026-12-20 (`reports/charlib_tt_025C_1v80.md`) |
| run time at the kit's 1764 points, one core | CharLib 11331 s, `bondbreak char --grid kit` 475 s | same run |
| engine, one core, from an empty cache | inv_1 and a2bb2oi_1 refined: 636 CPU-s before the repair, 346 after (111 and 60 ms a table point); the four cells at the kit's points: 565 before, 141 after, so CharLib took 80 times as long. Two earlier runs of the same jobs gave after / before 0.39 and 0.46 (refined) and 0.22 and 0.31 (kit points); every run shared the machine with other jobs | `make bench` of 2026-12-21 at commit 6790592, before = 7d0f364 (`reports/bench.md`) |

The timed paths of the left-out cells, ours beside the kit's tables on the same ngspice run:

| chain | point (slew, load) | ours, fresh: rise / fall input (%) | kit's Liberty: rise / fall input (%) |
|---|---|---|---|
| nor3_1 A -> inv_1 -> nor3_1 A | 1.5 ns, 0.5 fF | +11.33 / +3.92 | +4.26 / -10.19 |
| nor3_1 A -> inv_1 -> nor3_1 A | profile, 0.1 ns, 10 fF | -0.80 / +3.28 | -6.52 / -10.44 |
| nor3_1 C -> inv_1 -> nor3_1 C | 1.5 ns, 0.5 fF | +10.75 / +1.48 | -2.53 / -13.97 |
| ebufn_2 A -> inv_1 -> ebufn_2 A | 0.01 ns, 3.25 fF | +29.08 / +23.15 | -3.06 / -8.50 |
| ebufn_2 A -> inv_1 -> ebufn_2 A | profile, 0.1 ns, 10 fF | +22.40 / +17.09 | -2.64 / -5.22 |

Run `make left-out` of 2026-12-20, characterised and aged at commit d6c40e4, with `bondbreak paths`
run again on that build at commit f6bb568. Both columns are against the same ngspice run of each chain
on the extracted netlists. The kit's tables also miss by more than 10 % on some chains of the
library's own cells (inv_1 to inv_8 down to -21.45 %, mux2i_2's `S` up to +23.18 %), as they come
from another view of the cells.

## CI

`.ci/run` installs what is missing, runs `make test`, then builds CI's fixed sample of the library
(`SAMPLE=ci`: inv_1, a2bb2oi_1 and mux2i_2 at tt_025C_1v80, and inv_1 and a2bb2oi_1 at the hot
corner tt_100C_1v80, in `build/ci/`). It ages and derates the sample, signs it off with
`signoff/ci_fresh.toml`, `ci_aged.toml`, `ci_hot_fresh.toml` and `ci_hot_aged.toml`, and runs the
timed-path gate at both corners. It then builds the device tables of nfet_01v8, pfet_01v8 and
pfet_01v8_hvt with their gate and `signoff run signoff/ci_devices.toml`, runs `make fit` (the
synthetic cases through `signoff run signoff/fit.toml`, and the chapter's case), `make study` (the
driver study at the profile's load) and `make dynamic` (inv_1 by the test profile past its knee,
signed off by `signoff/ci_dynamic_aged.toml`, with its dynamic-stress report and driver study), and
prints `signoff/pending`. It fails when any step fails or
when an accuracy gate stands on the pending list.

The sample holds an arc of each kind the library holds. inv_1 and a2bb2oi_1's `B1` and `B2` are
negative unate, a2bb2oi_1's `A1_N` and `A2_N` positive unate, and mux2i_2's `S` is non-unate by the
function and written as two unate groups. Both multi-input cells have `when` groups. Yosys's ABC maps
only with a two-input gate class in the library, which a2bb2oi_1 gives. inv_8 adds no arc kind and is
built by the whole-library run only. At the hot corner inv_1 and a2bb2oi_1 give ABC its classes and
the timed paths through a2bb2oi_1's `A1_N` and `B1`.

CI's time by step on clean clones with an empty HOME, in seconds:

| step | 2 cores, commit 1500895 | 2 cores, commit e4e8fca | 2 cores, commit 70060b5 | 2 cores, commit eb21839 | 2 cores, commit 2942c8a |
|---|---|---|---|---|---|
| install | 1 | 0 | 0 | 1 | 1 |
| tests (`make test`) | 302 | 281 | 219 | 506 | 780 |
| characterisation | 483 | 500 | 240 | 710 | 952 |
| ageing (aged library, zero-shift twin at the candidate points) | 502 | 583 | 303 | 743 | 1348 |
| derates | 32 | 34 | 12 | 14 | 27 |
| sign-off (`signoff run`, fresh and aged, with the fault copies) | 105 | 100 | 69 | 133 | 221 |
| timed paths | 120 | 102 | 79 | 105 | 153 |
| device tables (`make luts`) | 183 | 183 | 173 | 229 | 357 |
| fitting (`make fit`) | 77 | 67 | 86 | 80 | 55 |
| driver study (`make study`) | 9 | 6 | 9 | 27 | 47 |
| dynamic stress (`make dynamic`) | 56 | - | - | - | - |
| **CI in all** | **1870** | **1856** | **1190** | **2548** | **3942** |

Each run was `bash .ci/run` on a clean clone with an empty HOME, pinned by `taskset -c 0,1`.

- 1500895, 2026-12-21, with the dynamic-stress correction and `make dynamic`: 1870 s, green. `make test`
  passed 960 with 2 listed misses, and every `signoff run` passed, `ci_dynamic_aged` with its fault
  `nu_max` caught. Other jobs (a flip-flop characterisation and its helpers' tests) ran on the other
  six cores for most of it, so the steps are not comparable one for one with e4e8fca's.
- e4e8fca, 2026-12-21, nothing else on the machine: 1856 s, with the hot corner's sample. `make test`
  passed 847 with 2 listed misses, and the nine committed samples of `liberty/` came out
  byte-identical to their builds (`cmp`). The hot sample took 183 s of characterisation and 208 s of
  ageing (aged library 186 s, twin 20 s, ledger 2 s) by the steps' own lines, and its two `signoff
  run`s about 13 s by their checks' times. The same decks of the tt_025C_1v80 sample took 312 s here
  against about 240 s at 70060b5, so this machine ran about 1.3 times slower than in that run.
- 70060b5, the same day, before the hot corner, with other jobs on the other six cores: 1190 s, and
  the five committed samples byte-identical.
- eb21839, before the engine's repair, with other jobs on the other cores for part of the run: 2548 s.
- 2942c8a, nothing else on the machine: 3942 s.

## Cells left out

A cell whose model misses is left out of the written library and stands in `signoff/pending` by name
with its measured error. `make left-out` builds the library's cells with the left-out cells in
`build/left_out/` and runs the timed-path gate there.

- `nor3_1` passes signoff's checks of its own tables, fresh and aged, but the timed paths through it
  miss the 10 % gate at the tables' largest input slew (1.5 ns) and smallest load. Under a slow input
  nor3_1's output edge starts slowly and ends fast, so the next stage switches sooner than a ramp of
  the same 20-80 % slew predicts (`docs/findings/nor3_1_chain.md`). The kit's own tables miss the same chain at the same point on the
  other edge (-10.19 %, fall input), so this miss is NLDM's as much as ours.
- `ebufn_2` passes signoff's checks fresh and aged, but the timed path through its `A` misses by up
  to +29 %. OpenSTA adds Z's own capacitance (4.9 fF) to the net Z drives, while signoff's arcs check
  takes the load index as the capacitor outside the cell, so one set of tables cannot satisfy both.
  With Z's capacitance 0 in a scratch copy the path agrees within 1.2 %. The kit's own tables, whose axes include Z's capacitance, are
  within 10 % on the same chain, so this miss is our tables' load convention.

The kit's Liberty files carry no `output_current` tables (none in any `sky130_fd_sc_hd` Liberty on
this machine), and OpenSTA's current-source delay calculator hands the next stage only the slew
between the library's slew thresholds (its `CcsCeffDelayCalc.cc`, read in a stored copy of OpenSTA's
source and not run here), so current-source models would not fix nor3_1's chain on this machine.

## Corners left out

The library is built at `tt_025C_1v80` and at the hot corner `tt_100C_1v80`, where a flight board's
end-of-life timing is signed. `ss_100C_1v60` and `ff_n40C_1v95` are defined from their kit Liberty
headers (`char/corner.py`) as the other two are, and the profiles list all four in `timing_corners`.
The stress is computed once, at the mission's supply and temperature, and each corner's aged netlists
carry the same shifts. The ss and ff corners are left out while the kit median misses there.

| corner | kit median (bound 10 %) | furthest cell | EOL sign-off | timed paths | run |
|---|---|---|---|---|---|
| ss_100C_1v60 | 14.60 % | mux2i_2, 22.24 % | SIGNOFF PASS | all within 10 % | `make left-out-corners` of 2026-12-20 at commit 6d2d433 |
| ff_n40C_1v95 | 14.97 % | inv_1, 23.81 % | SIGNOFF PASS | a2bb2oi_1 `B1` chain +12.77 % fresh, +13.12 % EOL | same run |

signoff's arcs check passes at both corners, so our tables agree with ngspice on the kit's models
there. At one inv_1 point the kit's ss tables are matched by neither the combined models that signoff
requires nor the kit's older `libs.tech/ngspice` models (`docs/findings/ss_ff_corner_models.md`).

No section, temperature or supply of the combined models gives the kit's ss fall delays at the points
we tried. We swept the model file's nine sections at 25, 100 and 125 C and at 1.40, 1.50 and 1.60 V on
inv_1's cell_fall at three of the kit's ss table points. At the smallest point ngspice gave 0.40 to
0.70 of the kit's value, and the other two came within 3 % of it only at 1.40 V, 0.2 V below the
corner's supply (`docs/findings/ss_section_study.md`, run of 2026-12-21). The
reports `reports/*_ss_100C_1v60.md` and `*_ff_n40C_1v95.md` (`make report-corners`) give the figures
per cell and table.

## Layout

    src/bondbreak/kit/        kit paths, the cell catalogue (cells.toml), kit-header reader, LEF area,
                              extracted netlists
    src/bondbreak/spice/      deck templates (decks/*.sp), the ngspice runner and its cache
    src/bondbreak/char/       arcs, grids and the between-point probe, delay and capacitance
    src/bondbreak/aging/      profile, walk, stress bench, rates, shifts, ledger, aged netlist, drive gate
    src/bondbreak/liberty/    the Liberty writer and reader
    src/bondbreak/timing/     Yosys and OpenSTA runs, the timed-path chain and its gate
    src/bondbreak/lut/        device look-up tables, the unseen-point check, the pygmid export
    src/bondbreak/charlib/    CharLib's configuration, its adapter, the comparison
    src/bondbreak/fit/        stress data, .op quantities, lmfit models, identifiability, the profile
                              fragment, the synthetic refit, the chapter's Table 1
    src/bondbreak/study/      the driver study: the chain, its figures, the drive loss, the report
    src/bondbreak/report/     reports from a signoff run
    charlib/                  CharLib's requirements, configuration and wrappers (generated)
    sta/  synth/              Tcl for OpenSTA, the Yosys mapping script and its small design
    signoff/                  signoff configurations and the pending list
    liberty/                  committed samples of CI's build (generated; liberty/README.md)
    reports/                  short reports, each naming the run that made it
    doc/design_review.rst     the design review table: each finding, its severity, fix and test
    docs/findings/            the longer evidence the table points to
    profiles/                 mission profiles (ci for CI, leo-10y a flight case)
    tests/                    unit tests; tests/flow/ needs ngspice; tests/cases/ holds inputs we
                              wrote; tests/faults/ holds the deliberate test bugs that signoff plants
