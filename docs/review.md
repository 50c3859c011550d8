# The project's review table

One row for each finding of the plan's design review (A1-A10, B1-B5, C1-C5 of its review of the
first landing, and D1-D6 of its review of the next steps) and of the second review of the plan (cases 1-3), naming the test or run that covers it in what is built now, or "not built yet"
with the row of `signoff/pending` that holds it. A run named here is one that was made; a test named
here runs in CI.

## Design review of the architecture

| finding | what covers it now |
|---|---|
| A1 HCD age from the static on-state | Eq. 9 counts only while VDS > VDSAT (`aging/rates.py`). Tests: `tests/test_aged_checks.py` (a DC-on NMOS at VDS of nanovolts ages zero; Eq. 9 under DC stress is rate x time, 2 %), `tests/flow/test_aged_hand.py` (inv_1's holds add no HCD in the stress bench; twice the activity gives twice the AGE, 2 %; the NMOS ledger entry's hold share is 0). |
| A2 aged at least as slow as fresh, every point | the device-drive gate (`aging/drive.py`: every aged device's \|Idsat\| at \|VGS\| = \|VDS\| = VDD at most the fresh one's; stops the write) and the per-point comparison against fresh with the zero-shift twin's noise on all four tables (`aging/compare.py`); faster points stay in the library and stand in `signoff/pending` as `finding:faster:` rows, which `bondbreak age` compares with its own findings. Tests: `tests/test_aged_checks.py` (the gate and the comparison on unequal values in both orders), `tests/flow/test_aged_one_mechanism.py` (NBTI-only inv_1: cell_fall faster at large slew and small load, listed; HCD-only: cell_rise, listed). On the multi-input cells (run of 2026-12-20, `make full` build): nor3_1, a2bb2oi_1 and mux2i_2 have aged points faster than fresh in most of their transition tables and in some delay tables, each listed as a `finding:faster:` row. |
| A3 derate ratios at near-zero or negative delays | ratios only where the fresh delay is at least max(2 ps, 10 % of the input slew), differences in ps below it, no derate at or below 0 (`aging/derate.py`). Tests: `tests/test_derate.py` (just below and just above the floor at a small and a large slew; a negative fresh delay never gives a ratio; least and greatest in both orders; a ratio at or below 0 fails), `tests/flow/test_derate_second_sim.py` (inv_1's greatest cell_rise ratio against a second simulation, 2 %). |
| A4 Gray walk cannot give each input its share | the stress bench walks an Eulerian circuit of the directed input cube (`aging/walk.py`). Tests: `tests/test_walk.py` (every input toggles once each way in every side state, N = 1..4), `tests/flow/test_aged_hand.py::test_nor3_each_nmos_ages_only_on_its_own_gate_pin_rising_from_000` (each NMOS of nor3_1, mapped to its gate pin from the netlist, ages on exactly one edge: its own pin rising from 000). `tests/flow/test_aged_stack.py`: the stacked PMOS of nor3_1 are stressed in the holds where their gate is low and their source node near VDD (the one nearest the output only in 000), the hand NBTI check of that PMOS (t_eff +0.35 %, gate source +0.06 % against the hand figure, hand profile), the series NMOS of a2bb2oi_1 age only while their own VDS > VDSAT, and mux2i_2 has one ledger row a finger with parallel fingers equal within 1e-3. |
| A5 LUT `id` in log magnitude breaks at VDS = 0 | `id` is interpolated as log(\|id\| / \|VDS\|), with its limit at VDS = 0 extrapolated linearly in VDS from the first two nodes beyond 0 (`lut/table.py`; the plan's limit, the device's gds, is not it: "Found while building" below). Tests: `tests/test_lut_table.py::test_id_is_exact_at_nodes_and_close_in_the_first_vds_interval`, `tests/flow/test_lut.py::test_first_vds_interval_case_within_5_percent`; the unseen points of `bondbreak lut check` include each table's first VDS interval (`make luts` of 2026-12-20: every table within its bounds, `reports/luts.md`) |
| A6 cache keyed on deck text and paths | `spice/run.py` keys on the deck with every `.include`/`.lib` resolved, recursively, to its bytes, the ngspice version and `.spiceinit`. Tests: `tests/flow/test_runner.py` (a changed included file misses the cache; a changed `.spiceinit` misses it; a deck with a syntax error raises and leaves nothing in the cache; a missing include raises). A changed ngspice version was not tried (one version on this machine). |
| A7 planted faults not caught by the named checks | three `[[fault]]` entries in `signoff/aged.toml` with patches in `tests/faults/`, each with its own command: `nbti_on_nmos` and `half_period` by `make hand-checks` (inv_1's PMOS t_eff and gate source against the hand calculation, 2 %; the NMOS source against its ledger entry; the duty 0.25/0.75 ratio 3^0.17 in both orders), `sign_flipped` by `make drive-gate`. `tests/cases/profiles/hand.toml` is in the power-law regime. Run: `signoff run signoff/aged.toml` caught all three on 2026-12-19 (half_period: t_eff 1.51e8 s against the hand calculation's 3.03e8 s). |
| A8 aged corner and folder names differ | one name, `<profile>__<corner>`, for the folder `build/aged/ci__tt_025C_1v80/`, the EOL library's operating conditions and signoff's corner (`aging/flow.py`, `signoff/aged.toml`). |
| A9 derates do not scale slews | no bound is claimed: `bondbreak paths` reports the fresh library with the derate Tcl against ngspice on the aged netlists as a figure (`fresh_derate`, not gated), next to the gated fresh and EOL chains (`timing/paths.py`; report `reports/derate_ci_tt_025C_1v80.md`). |
| A10 degenerate profiles | the profile reader rejects activity <= 0, signal probability outside (0, 1), years < 0 and S >= 0, and the schedule rejects holds shorter than the edges, each naming the key. Tests: `tests/test_profile.py` (each limit just past its edge, and just inside it). |
| B1 characterisation cost | each point has its own stop time and largest step (`char/delay.py`); missed points are retried alone, at most 3 times (`tests/test_retry.py`). Session count and wall time of the sample: `reports/fresh_tt_025C_1v80.md`. |
| B2 stress bench grew with the bench period | the bench simulates only the N 2^N edges, each a ramp and a 1 ns settle, and takes each state's hold from one `.op` (`aging/stress.py`); simulated time does not depend on the bench period. The settle is checked: an output not within 2 % of a rail at a window's end fails the run. |
| B3 whole-library cost | not built yet (`brief:distributed`) |
| B4 the first step did not fit one issue | the order of work is one issue per capability; this is its first step |
| B5 kit grid misses the between-point bound | every kit interval split once (13 x 13) and the centre of every grid cell simulated; a slew interval whose centre misses 0.8 of the 5 % / 2 ps bound is split (C5), at most 3 rounds (`char/cell.py`, `char/grid.py`). Tests: `tests/test_grid.py`, `tests/test_probe.py`. Run: `make signoff` (see the report), where signoff's own between-point items pass. |

## Second review of the plan (cases found by reading; nothing was simulated in that review)

| case | held for the plan? | where it stands |
|---|---|---|
| 1 HCD age ignores signal_probability on multi-input cells: the Eulerian walk gives each side state of nor3_1 an equal share of A's edges (25 % discharge the output) where independent inputs at signal_probability 0.1 give 81 %, so A's NMOS AGE is 3.24x too low | yes, by the plan's text: section 5 weights only the holds by signal_probability | fixed: each edge's age, stress time and duration count 2^(N-1) times its side state's probability, and the holds share the rest of the period (`aging/walk.py`, `aging/ledger.py`). Tests: `tests/test_walk.py` (the weights; 3.24 against the unweighted walk), `tests/flow/test_aged_hand.py` (nor3_1 at 0.1: A's NMOS AGE against the hand-weighted single-edge age, 2 %). nor3_1 itself is not in the library yet (`brief:cell:nor3_1`). |
| 2 an early derate above 1 assumes every instance aged at least as much as the profile, hiding hold violations on instances that aged less | yes, by the plan's text: section 5 writes `-early` with the least ratio; in the ci run every least ratio of the inverters is above 1 (1.010 to 1.045), so the plan's rule would have written early derates above 1 | fixed: `-early` is min(1, least ratio), and the `.csv` keeps the measured least ratio (`aging/derate.py`). Test: `tests/test_derate.py::test_early_derate_is_at_most_one_when_every_ratio_is_above_one`. |
| 3 asinh(id / 1 nA) interpolation misses by about ten times in the first VDS interval | yes: one ngspice run on 2026-12-19 (deck `tests/cases/lut_first_vds_interval.sp`, kit tt models) gave id = 12.26, 24.35, 36.25 uA at 10, 20, 30 mV and 6.154 uA at 5 mV; a cubic in asinh(id / 1 nA) through 0, 10, 20, 30 mV gives 0.450 uA at 5 mV, -93 % | fixed: log(id / VDS) is interpolated, its limit at VDS = 0 extrapolated from the nodes at 25 and 50 mV (the plan's gds at VDS = 0 misses, "Found while building"); the table gives id at 5 mV within 1 % of the case's deck (`tests/flow/test_lut.py::test_first_vds_interval_case_within_5_percent`, bound 5 %) |

## Review of the first landing (design review, section C)

| finding | what covers it now |
|---|---|
| C1 the plain netlist is not the view the kit's tables come from | the extracted netlist is the default for fresh and aged characterisation: `bondbreak char` and `bondbreak age` run `signoff extract signoff/fresh.toml CELL...` into `build/extracted/` (`kit/extract.py`); a cell that does not extract is left out with signoff's message, and a netlist of an earlier run is removed first; the kit's plain netlist is used only by `--netlist kit`. The stress bench, the aged netlists and their zero-shift twins (copies of the extracted subcircuit, wiring capacitors unchanged), the device-drive gate and both timed-path chains use the same netlists, and `bondbreak age` refuses a fresh library made from other netlists. `signoff/fresh.toml` sets `parasitics = "c"`. Tests: `tests/flow/test_extract.py` (`sky130_fd_sc_hd__nokit_1` fails with signoff's words, a stale netlist is removed, no library is written without a cell), `tests/flow/test_aged_netlist_extracted.py` (inv_8's aged netlist against its extracted source, line by line). Runs of 2026-12-19: kit median 6.125 % on the extracted netlists (`reports/fresh_tt_025C_1v80.md`, bound 10 %), against 11.486 % on the plain netlists (a probe run: `bondbreak char --netlist kit --build build/plain`, then `signoff run` on a copy of `signoff/fresh.toml` without `parasitics`, outside the project). inv_1's rise gap: a finding in the fresh report (`docs/findings/fresh_tt_025C_1v80.md`): the kit's tables give a PMOS finger more drive the smaller the cell, ngspice with the kit models does not; the kit models' LOD parameters, inactive without SA/SB, explain about 40 % of it. |
| C2 committed derates compared with nothing | `[[rebuilt]]` entries in `signoff/aged.toml` for the derate `.tcl` and `.csv` and a committed ledger sample (`liberty/ledger_ci__tt_025C_1v80.csv`; `liberty/README.md` names each sample's generator); `make signoff` writes the derates before `signoff run`. Run of 2026-12-19: with 2 % changed in one committed derate ratio and one committed dVth, `signoff run --only rebuilt signoff/aged.toml` failed both items ("differs from build/..."); the files were restored. The review's own mutation (a halved integral) was not run again through the whole flow. |
| C3 finding rows compared by key only | `bondbreak age` compares each `finding:` row of `signoff/pending` with its own by text (count, points, sizes, worst) as well as by key, and fails on any difference (`aging/compare.py::stale_rows`). Test: `tests/test_aged_checks.py::test_finding_rows_compared_by_their_text` (a stale count, a stale worst size, a missing and an extra row each fail; an equal row passes). Run of 2026-12-19: the first `make age` on the extracted netlists printed all five old rows as differing and exited 1. |
| C4 the HCD age of a switching edge has no second simulation | `tests/flow/test_hcd_second_sim.py`: one falling edge of inv_1's NMOS (extracted netlist, `tests/cases/hcd_edge_inv1.sp`); ngspice integrates Eq. 9's Rage itself (`let` vectors in `.control`, counted only while VDS > VDSAT, `meas tran ... integ`: ngspice 45 cannot read a device's vth or vdsat inside a B-source expression) against `rates.hcd_rate` + `rates.integrate` on the same run's vectors, 2 %: 3.28172e-10 against 3.281766e-10 V^2 s on 2026-12-19. The same test on a copy with `tests/faults/halved_integral.patch` applied fails with a ratio of 0.500007. |
| C5 the between-point probe passes by a hair | the probe refines slew rows until its worst grid-cell centre is within 0.8 of the specification's bound (`char/grid.py::PROBE_SHARE`; the bound is unchanged). Test: `tests/test_probe.py` (a centre at 0.81 of the bound in the last slew interval splits that row; one at 0.79 does not). New grids (fresh report): inv_1 13 x 13, no refinement, worst 0.722 of the bound (cell_fall); inv_8 14 x 13, one slew row added at 1.217 ns, worst 0.688. |

## Review of the plan's next steps (design review, section D)

| finding | what covers it now |
|---|---|
| D1 CI's budget does not hold what is planned | `make test` runs the tests on one pytest-xdist worker per core, each worker in its own `build/tests/gwN/` (`tests/flow/build_dir.py`; on cores 4 and 5 with other runs on the machine, 2026-12-20: 628 s one at a time, 456 s on two workers); a point's value no longer depends on its session (the row on the zero-shift twin's noise below; `tests/flow/test_session_independence.py`); the zero-shift twin runs only at the candidate points, aged below fresh (`aging/compare.py::candidates`, `char/cell.py::Characteriser.point_values`; `tests/test_aged_checks.py::test_the_twin_is_needed_at_the_candidates_alone`, `tests/flow/test_aged_one_mechanism.py::test_the_twin_runs_at_the_candidates_alone_with_a_whole_grid_runs_values`): in `make age SAMPLE=ci` of 2026-12-20 (inv_1, inv_8, a2bb2oi_1, 4 jobs) the twin took 49 s at 731 points against 216 s for the EOL library; CI's sample is inv_1, a2bb2oi_1 and mux2i_2, an arc of each kind (README, "CI", with the budget measured); corners are judged by the full run (`make left-out-corners`; both are left out) |
| D2 CharLib gets no delay through PySpice's subprocess simulator | CharLib 1.0.0 runs with PySpice 1.5 from the registry in its own environment (`charlib/requirements.txt`, `make .venv-charlib/installed`), through `bondbreak.charlib.launch`: each deck it builds runs unchanged by the machine's `ngspice -b` in a folder of its own, and the values ngspice prints for the deck's `.meas` lines are handed back (`charlib/meas.py`), an `.ac` deck's waveforms from its raw file (`spice/rawfile.py`). Seen on this machine, 2026-12-20, before it: PySpice's shared-library simulator on the machine's libngspice 45 gave inv_1's decks but no `prop_in_out` (IndexError), and took about 5, 13 and 24 s for the first three decks, more for each; its subprocess simulator failed on ngspice 45's server output ("Expected label Circuit instead of Note"). One inv_1 point (0.1 ns, 5 fF) gave 80.494 ps rise and 46.707 ps fall by both the shared-library route (with the adapter reading its printed `.meas` lines) and the batch route: the same ngspice 45 as the project's runs, so no second version was compared. Tests: `tests/test_charlib_adapter.py` (measures, a missing or failed one fails; the raw file against an RC by hand); the route is printed in `reports/charlib_tt_025C_1v80.md` |
| D3 CharLib floats the cells' wells | `bondbreak charlib config` writes a wrapper per cell (`charlib/wrappers/`) that ties VPB to VPWR and VNB to VGND inside; `bondbreak charlib compare` reads every deck CharLib ran and fails on a port on a `wfloat` node or a cell not through its wrapper (`charlib/compare.py::check_decks`). Tests: `tests/test_charlib_compare.py::test_the_fixture_decks_pass_d3_and_d4`, `::test_a_deck_that_breaks_d3_or_d4_fails`; `tests/test_charlib_adapter.py::test_wrapper_ties_each_well_to_its_supply` |
| D4 CharLib's slew is the whole ramp | CharLib is given the kit's index_1 / 0.6 (`charlib/config.py::RAMP_SHARE`) and its index_1 is relabelled by 0.6 on reading; every delay deck's ramp is checked to start at t = its length and to be a kit index_1 value over 0.6 (`check_decks`). Tests: `tests/test_charlib_compare.py::test_one_charlib_ramp_is_the_kit_slew_over_0_6`, `::test_a_deck_that_breaks_d3_or_d4_fails`, `::test_one_difference_by_hand_from_the_two_files` |
| D5 LUT floors of 1 nA and 1 uS leave weak inversion unjudged | id and gm are judged 5 % relative down to 1 pA and 1 nS by the direct value, from the device's own `@m[...]` in both the table's sweeps and the direct runs (`lut/check.py`); `make luts` of 2026-12-20 judged id at 146 to 198 of 200 unseen points a device and gm at 125 to 186 (`reports/luts.md`). Tests: `tests/test_lut_table.py::test_floors_just_past_each_limit`, `::test_points_under_the_floors_are_not_judged` |
| D6 a PMOS's id is positive in ngspice | the table file states its sign convention (VGS, VDS signed; id, vth, vdsat positive for both polarities; `lut/build.py::SIGN_CONVENTION`), a PMOS table is queried with negative VGS and VDS and held as magnitudes, and log(\|id\| / \|VDS\|) is interpolated (`lut/table.py`). Test: `tests/flow/test_lut.py::test_vth_vdsat_and_the_sign_of_id_on_a_pmos` (pfet_01v8 at VGS = VDS = -0.9 V: id +1.134e-5 A, the magnitude of the drain source's current, and vth, vdsat as a second simulation gives them) |
| D7 CharLib's run time and groups differ from ours by construction | `make charlib` times both tools at one job each (CharLib without `--multithreaded`, so no pool), from an empty cache, one after the other on one core (`taskset -c $(CHARLIB_CORE)`); the comparison covers the groups CharLib writes, matching each to our unconditional group (for a pin whose groups we split by sense, by CharLib's own rule, the larger mean delay per output edge), and lists ours that it lacks by name (`charlib/compare.py`). Tests: `tests/test_charlib_compare.py::test_our_extra_groups_are_listed`, `::test_split_senses_match_by_the_larger_mean_delay_either_order`; the run times are in `reports/charlib_tt_025C_1v80.md` (2026-12-20: CharLib 11331 s, ours 475 s on one core, the same 1764 points); its three largest differences, all on mux2i_2's data-input transitions, come from CharLib's one side state per table (`charlib/explained.md`, one deck each in `tests/cases/charlib/`) |

## Found while building

| finding | where it stands |
|---|---|
| ngspice 45 as built here runs two OpenMP threads per process (its `num_threads`, 2 unless set) whatever `OMP_NUM_THREADS` says; with more runs than cores the spinning threads stalled a clean CI run on two cores (an inv_1 session of about 16 s still running after 12 minutes, its two threads in libgomp) | fixed: every `.spiceinit` that `spice/run.py` writes ends in `set num_threads=1` (one thread per run, seen as one task in /proc). Test: `tests/flow/test_runner.py::test_every_run_asks_ngspice_for_one_thread`. |
| the zero-shift twin's noise (0.0001 to 0.003 ps on the ci run of the plain netlists; 0.0001 to 0.015 ps on the extracted ones) measures the extra nodes of the aged netlist, not the change of time steps that a shifted netlist brings; a second probe (2026-12-20) found that a point's value also moved with the other points of its session, by up to 0.035 ps, because each point's stop time and step came from the point before | fixed (design review D1): each point's stop time and largest step now come from the spans at the grid's four corners, measured at the start of every session of the fresh run, and the aged and twin runs take the fresh run's spans, so fresh, aged and twin simulate each point with the same stop time and step (`char/delay.py`). Tests: `tests/flow/test_session_independence.py` (inv_1's A rise at 0.1 ns, 5 fF alone and after two other points: 54.0941 ps both times, to the printed digit, where the chained steps gave 54.0878 and 54.0673 ps; an aged deck with the fresh spans equals the fresh deck but for its netlist). Twin noise after it: 0 to 0.0012 ps over the 28 tables with candidate points (`make age SAMPLE=ci` of 2026-12-20, inv_1, inv_8 and a2bb2oi_1; median 0.00005 ps), against 0.0001 to 0.035 ps before; `miss:twin-noise-steps` is removed |
| the library has no `when`: each table point holds the slowest side state and input edge, so OpenSTA times a path in a faster side state too slowly (run of 2026-12-20, `bondbreak paths` on a build of all five cells): through mux2i_2's non-unate `S`, whose `cell_rise` at large slew comes from `S` falling (+32.66 % to +157.80 %), and through `A0` with `A1` at the other level, at the tables' largest slew (1.5 ns: +23.98 %, the stage itself 122.2 ps in the table against 63.3 ps in the chain) | fixed for mux2i_2, against the plan's section 3 ("no `when` in this release") and the issue's single non_unate `S` group: an input that is non-unate by the function is written as two groups, `positive_unate` and `negative_unate`, as the kit's own Liberty writes mux2i `S` (`char/arcs.py`); an arc of more than one side state is written as its unconditional group (the slowest state, as before) and one group per state with `when` and `sdf_cond`, tables from that state's sessions alone and probed between points like the rest (`char/cell.py::_assemble`, `liberty/writer.py`); OpenSTA disables the unconditional group where tied inputs enable a conditional one. Run `make left-out` of 2026-12-20 with both: mux2i_A0 worst -4.40 % (EOL), mux2i_S worst +5.63 % (fresh), so mux2i_2 is in the library; a2bb2oi_1 B1 unchanged (+8.16 %: its chain's state was already the slowest). SIGNOFF PASS on the fresh and aged library of all five cells with the `when` groups (244 arcs items each); the kit median went from 7.04 % to 8.13 %, since signoff compares every group, conditional ones too, with the kit's single table of the arc (mux2i_2 the furthest cell, at 11 %). Tests: `tests/test_arcs.py`, `tests/test_probe.py` (each state's tables; a between-point miss of a faster state splits its interval), `tests/test_writer.py`, `tests/test_reader.py`, `tests/test_paths_gate.py`. nor3_1 is not helped (one side state per input): see the next row. |
| nor3_1's timed paths miss by about 1 % at the largest slew (1.5 ns) and smallest load (0.5 fF), rise input (+11.33 % fresh, run `make left-out` of 2026-12-20) | open, with nor3_1 left out (`brief:cell:nor3_1`). An ad hoc per-stage probe of the chain (ngspice crossings at every net, OpenSTA's per-pin report): nor3_1 A 132.3 ps against 123.6 ps, the inv_1 after it 119.2 ps against 101.5 ps with its input slew within 0.3 %, the last nor3_1 43.4 ps against 39.9 ps (its input slew 69.7 ps in OpenSTA, 59.9 ps in ngspice). The same inv_1 driven by a straight ramp of nor3_1's output slew into the same load gives 119.8 ps: the table is right for a ramp; nor3_1's output under a slow input, slow to start and then fast, is not a ramp, which NLDM tables do not carry. Not fixed. |
| signoff's arcs items list one ngspice value per side state; the fresh report took the value furthest from the table as the reference, which on a multi-state arc is the fastest state (a mux2i_2 `S` item read 131 % off while signoff passed it) | the report compares the table with the slowest value, as signoff does (`report/fresh.py::arc_errors`); test `tests/test_report_fresh.py::test_the_slowest_side_state_is_the_reference_in_either_order` |
| pin capacitance of a multi-input cell depends on the side state: nor3_1 `B` 1.78 to 2.76 fF by the small-signal method over its states (probe of 2026-12-20); the characteriser measured the first sensitising state only | each input is measured in every side state that sensitises its arc and each edge takes the largest (`char/pincap.py::largest`); tests `tests/test_char_failures.py` (both orders, missing state), `tests/flow/test_pincap_second_method.py` (nor3_1 `B`, a2bb2oi_1 `B1`, mux2i_2 `S`: each state against the small-signal method, 5 %) |
| a stack node between two off transistors floats and keeps the charge of its last edge, while a hold's stress comes from one `.op` (nor3_1, state 101 entered from 100) | open: `miss:hold-floating-stack-node` in `signoff/pending`, with the test kept as a listed miss |
| `stress.parse_ops` kept the last of two values printed for one vector or state | fixed: a vector or state printed twice fails (`tests/flow/test_aged_stack.py`) |
| the plan's limit of id / VDS at VDS = 0, the device's own `@m[gds]`, is not that limit in the kit's models: nfet_01v8, L 0.15 um, VGS 1.675 V, 10 C gives gds 1.466 mS at VDS = 0 while id / VDS is 1.2019, 1.1979 and 1.1930 mS at 1, 5 and 10 mV (a fine `.dc` of 2026-12-20); with it, nfet_01v8's id missed the first VDS interval at unseen points (1.874 of the bound at VDS 3.1 mV) | the limit is extrapolated from the first two nodes beyond 0 (`lut/table.py`); the plan's limit is the planted fault `lut_gds_limit` (`tests/faults/lut_gds_limit.patch`, signoff/ci_devices.toml and devices.toml: the spec row nfet_01v8_id must fail, and does) |
| the device tables' first grids missed at unseen points: nfet_g5v0d10v5's id by 4.95 of its bound at VDS 26 mV with 0.1 V steps from 0 (subthreshold id / VDS bends within a few thermal voltages); pfet_01v8's id by up to 0.99 of it off the grid in temperature alone with 25 C steps, and pfet_01v8_hvt's by 0.89 off the grid in L alone with L nodes 1.2 apart in ratio (runs of 2026-12-20 while `lut/` was built) | fixed: 12.5 mV VDS steps to 0.25 V on the 5 V devices, temperature interpolated in 1/T (K) on nodes at most 15 C apart, L in 1/L on nodes at most 1.06 apart in ratio with each bin edge a node (`lut/devices.py`, `lut/table.py`); `make luts` of 2026-12-20: worst share of the bound 0.674 (pfet_g5v0d10v5 id and vdsat, `reports/luts.md`) |
| `abc -liberty` does not map with these libraries (ABC's &nf crashes without a buffer and a two-input gate) | open: `brief:yosys-abc-mapping`; `abc -g` with a techmap to the library's cells stands in (synth/map.tcl) |
| the between-point probe split slew intervals only; inv_8 at ss_100C_1v60 and ff_n40C_1v95 still missed after 3 rounds (cell_fall 59.35 ps in the table against 62.02 ps at 4.843 ns, 12.4 fF at ss; 31.70 against 34.36 ps at 1.462 ns, 73.6 fF at ff), each time in the last sub-interval of the slew split before: the bend lies along the load there | fixed: a miss in a slew interval that an earlier round made splits that grid cell's load interval too (`char/cell.py::_load_intervals_to_split`); test `tests/test_probe.py::test_a_miss_in_a_slew_interval_the_probe_made_splits_its_load_interval_too`; inv_8 then passed after 2 rounds at both corners (`bondbreak char --cells sky130_fd_sc_hd__inv_8` at each, 2026-12-20); tt's grids are unchanged, as no tt arc missed twice |
| the kit's ss_100C_1v60 and ff_n40C_1v95 tables lie further from ngspice on the kit's models than its tt tables: the kit median of the library's four cells is 14.60 % at ss and 14.97 % at ff (bound 10 %; run `make left-out-corners` of 2026-12-20 at commit 6d2d433) while signoff's arcs check passes there. One point in decks written apart from the characteriser (inv_1, 0.0794 ns, 4.68 fF at ss, 2026-12-20): the kit's cell_fall 84.3 ps and cell_rise 98.2 ps; ngspice on the combined models (which signoff requires) 69.9 and 111.3 ps, on the older `libs.tech/ngspice` models 76.6 and 118.9 ps: neither model set gives the kit's tables, and the two edges miss in opposite senses | open: both corners left out (`brief:corner:*` in `signoff/pending`, with the measured figures); `make left-out-corners` builds them fresh and aged and runs `signoff run` on `signoff/corners_fresh.toml` and `corners_aged.toml`; nothing was changed to bring them in |
| signoff does not simulate `three_state_disable` arcs (its note on a scratch library of ebufn_2, 2026-12-20: "entry types that are not simulated: three_state_disable"); its enable items start Z at the other rail, as the characteriser does | the disable definition is the project's, written at the top of `spice/decks/disable.sp`: TE_B at 50 % to Z having moved 10 % of VDD from its driven level toward the other rail, through R_PULL = 100 kohm in parallel with the index_2 capacitance; a driven level more than 10 % of VDD off A's rail fails the point. Checks: a switch stage whose answer is R C ln(1 / 0.9) by hand (within 2 %, and a 0 -> Z stage read as 1 -> Z fails), and one point of the extracted ebufn_2 against a deck written apart, within 2 % (`tests/flow/test_tristate_hand.py`; run of 2026-12-20: 0.24522 ns against 0.24523 ns with A = 0, 0.15681 against 0.1568 ns with A = 1) |
| R_PULL sets the disable delay: against 1 Mohm it is mostly R x C (about 1.7 ns at 5 fF, 13 ns at the axes' largest load); against 10 kohm ebufn_2 cannot hold Z near A's level before the edge (1.027 V with A = 1, 0.250 V with A = 0) | 100 kohm chosen (1.7229 V and 0.0252 V before the edge), as `char/tristate.py` says; the kit's own disable tables barely move with load, which a resistive definition cannot give; not compared with the kit (signoff's reference check takes no disable table) |
| OpenSTA warns on a three_state_disable group without rise_transition and fall_transition (signoff's liberty check on the first ebufn_2 library, 2026-12-20) | the disable group's transition tables hold the measured time Z takes from 10 % to 30 % of VDD moved through R_PULL (`char/cell.py`, `char/tristate.py`); no 20-80 % transition of a released output is claimed |
| the stress bench's holds take one `.op` per input state, but ebufn_2's Z floats while TE_B = 1, so its output devices' bias in those holds is not defined | a keeper (RKEEP, VKEEP) that is open in the walk, where the load capacitor holds Z, and holds Z at 0 and then at VDD in the holds of the off states; the hold rate is their mean weighted by the probability that Z was 1 when last driven (p, for Z = A) (`aging/stress.py`, `spice/decks/stress.sp`). In the walk an edge of A kicks the floating Z by up to 71 mV (4 % of VDD), past the 2 % settle bound of a driven output: an off output is held to 10 % of VDD instead. Tests: `tests/test_stress_off.py` |
| ageing makes ebufn_2's disable faster: `cell_fall` (1 -> Z) at 166 points, by up to 54.2 ps (run of 2026-12-20): an aged PMOS, its threshold higher, turns off earlier as its gate rises | a finding row in `signoff/pending`, not an accuracy miss (design review A2) |
| `set_timing_derate -cell_delay` on a lib cell: whether OpenSTA scales its three-state arcs | checked with OpenSTA 3.1 on a path from a port into ebufn_2's TE_B (A tied high), 2026-12-20: a late derate of 2 doubled the arrival of each enable and disable edge (0.2928 to 0.5856 ns, 0.1672 to 0.3343 ns) |
| the kit-header reader failed on ebufn_2: the kit's disable transitions are `scalar` tables without axes | a `scalar` table is passed over; any other table without axes still fails (`kit/header.py`); the tristate flow tests read ebufn_2's header |
| ebufn_2's own tables lie further from the kit's than the library's median: A -> Z cell_fall 14.1 %, transitions 15.5 % and 16.7 %, enable cell_fall 14.8 % (medians over 169 entries, signoff's reference CSV of the ebufn_2-only library, 2026-12-20) while signoff's arcs check passes every ebufn_2 table | not explained; like inv_1's rise arcs, a difference between the kit's tables and its models on the extracted netlist, or of definition, not looked into further |
| OpenSTA adds a three-state output's own Liberty `capacitance` to the load of the net it drives (report_net of ebufn_2 -> inv_1: u1/Z tristate 4.6 to 5.3 fF of 7.0 to 7.7 fF), while signoff's arcs check simulates index_2 as the capacitor outside the cell; the kit's ebufn_2 axes follow OpenSTA's reading (its index_2 starts at 0.5 fF plus its Z capacitance) | ebufn_2 is left out of the library: its timed path misses by up to +29.07 % (run of 2026-12-20); with Z's capacitance 0 in a scratch copy every point of that path is within 1.2 %. Tables on OpenSTA's reading fail signoff's arcs check (a scratch copy with index_2 moved by Z's capacitance, 2026-12-20: 3 of 18 items pass), and a missed delay cannot stand pending in signoff's kind models; `brief:cell:ebufn_2` says so with a reason starting `tool:` |
| the stress bench ran inside the loop over the profile's timing corners, on each corner's model section, so a second corner would have aged its netlists by other shifts than the mission's | the benches run once, at the profile's supply and temperature on the kit's typical section (`aging/flow.py`, MISSION_SECTION); each corner's aged netlists carry the same shifts. Test: `tests/flow/test_corners.py` (a profile with tt and ss: equal ledgers and equal gate sources) |
