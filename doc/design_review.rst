Design review table
===================

This table holds every finding of the project's design reviews and every fault we found while
building, one row each. A row names the finding, the case that fails without the fix, the worst that
case could do, the fix or the reason there is none, and the test or run that covers the finding in
what is built now. A test is named by its path, a run by its command and date, and a finding that is
not built yet by its row in ``signoff/pending``.

The ids A1 to F6 are those of the design review of the architecture, sections A to F. E6 to E11
number, in their order, the minor findings at the end of its section E, and F7 to F12 are the minor
findings of its section F by their own numbers. S1 to S3 are the three cases of the second review of
the plan, found by reading, and W1 to W32 are what we found while building.
Longer evidence for a row, its figures and the runs that made them, is in the note under
``docs/findings/`` that the row names.

Severity is high where the failing case could put a wrong figure into a signed-off library, its
derates or a device table, medium where a check could pass a wrong figure or fail a right one or a
budget is missed, and low where it costs time or clarity or meets a tool's limit.

.. list-table::
   :header-rows: 1
   :widths: 16 26 7 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A1 HCD age from the static on-state
     - inv_1 with A high for 10 ns of 20 ns took 76-95 % of its NMOS age from the on-state at a VDS
       of about 5 nV, so a tied-high input aged.
     - high
     - Eq. 9 counts only while VDS > VDSAT (``aging/rates.py``).
     - ``tests/test_aged_checks.py``, ``tests/flow/test_aged_hand.py``
   * - A2 Aged at least as slow as fresh at every point
     - With inv_1's PMOS aged 50 mV and its NMOS fresh, cell_fall was faster at all 14 points
       simulated, so the write would stop and leave an NBTI-dominated EOL library empty.
     - medium
     - The gate is each aged device's Idsat at VGS = VDS = VDD, at most the fresh one's
       (``aging/drive.py``). Faster points stay in the library and stand in ``signoff/pending`` as
       ``finding:faster:`` rows (``aging/compare.py``).
     - ``tests/test_aged_checks.py``, ``tests/flow/test_aged_one_mechanism.py``, and the
       ``make full`` build of 2026-12-20, where nor3_1, a2bb2oi_1 and mux2i_2 have listed faster
       points.
   * - A3 Derate ratios at near-zero or negative delays
     - inv_1's cell_fall of 1.13 ps fresh and 8.48 ps aged made a late fall derate of 7.5, and other
       shifts gave a negative early derate.
     - high
     - A ratio only where the fresh delay is at least max(2 ps, 10 % of the input slew), a
       difference in ps below it, and no derate at or below 0 (``aging/derate.py``).
     - ``tests/test_derate.py``, ``tests/flow/test_derate_second_sim.py``
   * - A4 A Gray walk cannot give each input its share
     - A cyclic Gray code toggles nor3_1's inputs 4:2:2 and leaves 000 once, so one NMOS took all
       the switching HCD.
     - high
     - The stress bench walks an Eulerian circuit of the directed input cube (``aging/walk.py``).
     - ``tests/test_walk.py``,
       ``tests/flow/test_aged_hand.py::test_nor3_each_nmos_ages_only_on_its_own_gate_pin_rising_from_000``,
       ``tests/flow/test_aged_stack.py`` (nor3_1's stacked PMOS against the hand NBTI figure, t_eff
       +0.35 % and gate source +0.06 %)
   * - A5 LUT id in log magnitude breaks at VDS = 0
     - On nfet_01v8 a cubic in log10 of id gave -100 % at 25 mV, and the NaN of a log of zero passed
       an "error > bound" test.
     - high
     - id is interpolated as log(id / VDS) in magnitudes, its limit at VDS = 0 extrapolated from the
       first two nodes beyond 0 (``lut/table.py``). Evidence in
       ``docs/findings/lut_vds_zero_limit.md``.
     - ``tests/test_lut_table.py::test_id_is_exact_at_nodes_and_close_in_the_first_vds_interval``,
       ``tests/flow/test_lut.py::test_first_vds_interval_case_within_5_percent``, and ``make luts``
       of 2026-12-20 with every table within its bounds (``reports/luts.md``).
   * - A6 Cache keyed on deck text and paths
     - Taking the ci profile from 10 to 15 years rewrote the aged netlists under the same paths, and
       the 10-year EOL library came back from the cache.
     - high
     - The key is the deck with every ``.include`` and ``.lib`` resolved to its bytes, the ngspice
       version and ``.spiceinit`` (``spice/run.py``). A changed ngspice version was not tried, as
       this machine has one.
     - ``tests/flow/test_runner.py``
   * - A7 Planted faults not caught by the named checks
     - NBTI moved onto the NMOS and a halved stress window passed every named check, since signoff's
       arcs check reads the same corrupted netlist.
     - medium
     - Each fault in ``signoff/aged.toml`` has its own command, ``make hand-checks`` for
       ``nbti_on_nmos`` and ``half_period`` and ``make drive-gate`` for ``sign_flipped``.
     - ``tests/flow/test_aged_hand.py`` (run by ``make hand-checks``), and
       ``signoff run signoff/aged.toml`` of 2026-12-19, which caught all three (half_period t_eff
       1.51e8 s against the hand calculation's 3.03e8 s).
   * - A8 Aged corner and folder names differ
     - The aged folder was named by ``{corner}`` and the corner by ``<profile>__<corner>``.
     - low
     - One name, ``<profile>__<corner>``, for the folder, the EOL library's operating conditions and
       signoff's corner (``aging/flow.py``).
     - No test of its own. ``signoff/aged.toml`` names the corner ``ci__tt_025C_1v80`` and reads the
       EOL library by it.
   * - A9 Derates do not scale slews
     - OpenSTA's derates scale delays and not slews, so the fresh library with the derate Tcl does
       not bound the EOL library on a path.
     - medium
     - No bound is claimed. ``bondbreak paths`` reports the fresh library with the derate Tcl
       against ngspice on the aged netlists as an ungated figure (``timing/paths.py``).
     - No test. ``make signoff`` and ``make paths`` of 2026-12-20 at commit 198bcec
       (``reports/derate_ci_tt_025C_1v80.md``).
   * - A10 Degenerate profiles
     - Activity 0 gave an infinite bench period, and a signal probability of 0 or 1 walked through
       zero-length holds.
     - medium
     - The profile reader rejects activity <= 0, signal probability outside (0, 1), years < 0 and S
       >= 0, and the schedule rejects holds shorter than the edges, each naming the key.
     - ``tests/test_profile.py``
   * - B1 Characterisation cost
     - The plan's cost was half the measured one, about 27.5 CPU-minutes a corner with one stop time
       and a 1 ps step.
     - medium
     - Each point has its own stop time and largest step (``char/delay.py``), and a missed point is
       retried alone, at most 3 times.
     - ``tests/test_retry.py``, with the session count and wall time of the sample in
       ``reports/fresh_tt_025C_1v80.md``.
   * - B2 Stress bench grew with the bench period
     - At activity 0.01 and 10 MHz the a2bb2oi_1 bench window is 40 us, about 22 GB.
     - medium
     - The bench simulates only the N 2^N edges, each a ramp and a 1 ns settle, and takes each hold
       from one ``.op`` (``aging/stress.py``). An output not within 2 % of a rail at a window's end
       fails the run.
     - ``tests/test_stress_off.py::test_window_ends_driven_within_2_percent_and_floating_within_10_percent``
       (the settle check)
   * - B3 Whole-library cost
     - 345 cells need about 5,300 sessions a corner, about 480 CPU-hours for three corners and three
       profiles.
     - medium
     - Not built yet.
     - Not built yet (``plan:distributed``).
   * - B4 The first step did not fit one issue
     - About 20 modules with their tests in one three-hour issue.
     - low
     - The order of work is one issue per capability, each ending in a runnable check.
     - No test, as it concerns the order of work.
   * - B5 Kit grid misses the between-point bound
     - Bilinear interpolation between the kit's 7 x 7 points missed 5 % by about 3x on inv_1 and
       inv_8 delay.
     - medium
     - Every kit interval is split once (13 x 13), every grid-cell centre is simulated, and a slew
       interval whose centre misses 0.8 of the bound is split, at most 3 rounds (``char/cell.py``,
       ``char/grid.py``).
     - ``tests/test_grid.py``, ``tests/test_probe.py``, and ``make signoff``, whose own
       between-point items pass.
   * - C1 The plain netlist is not the view the kit's tables come from
     - On the plain netlist the kit median was 11.77 % against the specification's 10 % bound for
       extracted netlists.
     - high
     - The extracted netlist (``kit/extract.py``) is the default for characterisation, stress
       benches, aged netlists, the drive gate and both chains, and ``signoff/fresh.toml`` sets
       ``parasitics = "c"``. Runs in ``docs/findings/extracted_netlist.md``.
     - ``tests/flow/test_extract.py``, ``tests/flow/test_aged_netlist_extracted.py``, and the runs
       of 2026-12-19 (kit median 6.125 %, ``reports/fresh_tt_025C_1v80.md``).
   * - C2 Committed derates compared with nothing
     - Halving the HCD integral moved inv_1's late fall derate from 1.213 to 1.144, and no check
       compared it with the committed sample.
     - medium
     - ``[[rebuilt]]`` entries in ``signoff/aged.toml`` for the derate ``.tcl`` and ``.csv`` and a
       committed ledger sample, which ``make signoff`` writes before ``signoff run``.
     - ``signoff run --only rebuilt signoff/aged.toml`` of 2026-12-19 failed both items with 2 %
       changed in one committed derate ratio and one committed dVth. The review's halved integral
       was not run again through the whole flow.
   * - C3 Finding rows compared by key only
     - The same mutation took inv_8 cell_fall from 9 faster points to 19 under unchanged keys, and
       ``bondbreak age`` exited 0.
     - medium
     - ``bondbreak age`` compares each ``finding:`` row by its text as well as its key and fails on
       any difference (``aging/compare.py::stale_rows``).
     - ``tests/test_aged_checks.py::test_finding_rows_compared_by_their_text``, and the first
       ``make age`` on the extracted netlists, 2026-12-19, which printed all five old rows as
       differing and exited 1.
   * - C4 The HCD age of a switching edge has no second simulation
     - Under the halved integral only the DC-stress test failed.
     - medium
     - ngspice integrates Eq. 9's Rage over one falling edge of inv_1's NMOS with ``let`` vectors in
       ``.control``, as ngspice 45 cannot read vth or vdsat in a B-source, and the Python integral
       must agree within 2 %.
     - ``tests/flow/test_hcd_second_sim.py`` (3.28172e-10 against 3.281766e-10 V^2 s on 2026-12-19,
       and a ratio of 0.500007 with ``tests/faults/halved_integral.patch``)
   * - C5 The between-point probe passes by a hair
     - inv_1 cell_fall's worst probed centre was 0.998 of the bound.
     - medium
     - The probe refines slew rows until its worst centre is within 0.8 of the unchanged bound
       (``char/grid.py::PROBE_SHARE``). New grids in ``docs/findings/probe_refinement.md``.
     - ``tests/test_probe.py``
   * - D1 CI's budget does not hold what is planned
     - The 2-core sample run took 2737 s, and the planned additions would have made it about 3790 s.
     - medium
     - One pytest-xdist worker per core, a point's value independent of its session, the zero-shift
       twin at candidate points alone, and CI's sample inv_1, a2bb2oi_1 and mux2i_2. Corners are
       judged by the full run. Figures in ``docs/findings/ci_budget.md``.
     - ``tests/flow/test_session_independence.py``,
       ``tests/test_aged_checks.py::test_the_twin_is_needed_at_the_candidates_alone``,
       ``tests/flow/test_aged_one_mechanism.py::test_the_twin_runs_at_the_candidates_alone_with_a_whole_grid_runs_values``,
       and ``make age SAMPLE=ci`` of 2026-12-20.
   * - D2 CharLib gets no delay through PySpice's subprocess simulator
     - PySpice 1.5's subprocess simulator returns the raw file without ``.meas`` values, so inv_1's
       first delay trial fails.
     - low
     - CharLib runs in its own environment through ``bondbreak.charlib.launch``, each deck run
       unchanged by ``ngspice -b`` and its ``.meas`` values handed back (``charlib/meas.py``,
       ``spice/rawfile.py``). Evidence in ``docs/findings/charlib_route.md``.
     - ``tests/test_charlib_adapter.py``, with the route printed in
       ``reports/charlib_tt_025C_1v80.md``.
   * - D3 CharLib floats the cells' wells
     - VNB and VPB share the floating node ``wfloat0`` in every delay deck.
     - medium
     - A wrapper per cell ties VPB to VPWR and VNB to VGND, and ``bondbreak charlib compare`` fails
       on a port on a ``wfloat`` node (``charlib/compare.py::check_decks``).
     - ``tests/test_charlib_compare.py::test_the_fixture_decks_pass_d3_and_d4``,
       ``tests/test_charlib_compare.py::test_a_deck_that_breaks_d3_or_d4_fails``,
       ``tests/test_charlib_adapter.py::test_wrapper_ties_each_well_to_its_supply``
   * - D4 CharLib's slew is the whole ramp
     - CharLib's 20-80 % input time is 0.6 of ours at one index_1, which would put inv_1's cell_rise
       25 % apart.
     - medium
     - CharLib is given index_1 / 0.6 and its index_1 is relabelled on reading
       (``charlib/config.py::RAMP_SHARE``), and every delay deck's ramp is checked.
     - ``tests/test_charlib_compare.py::test_one_charlib_ramp_is_the_kit_slew_over_0_6``,
       ``tests/test_charlib_compare.py::test_a_deck_that_breaks_d3_or_d4_fails``,
       ``tests/test_charlib_compare.py::test_one_difference_by_hand_from_the_two_files``
   * - D5 LUT floors of 1 nA and 1 uS leave weak inversion unjudged
     - An id error of 50 pA on 34 pA (147 %) would pass under the 1 nA floor.
     - medium
     - id and gm are judged 5 % relative down to 1 pA and 1 nS, read from the device's own
       ``@m[...]`` (``lut/check.py``).
     - ``tests/test_lut_table.py::test_floors_just_past_each_limit``,
       ``tests/test_lut_table.py::test_points_under_the_floors_are_not_judged``, and ``make luts``
       of 2026-12-20 (counts in ``docs/findings/lut_grids.md``).
   * - D6 A PMOS's id is positive in ngspice
     - pfet_01v8's ``@m[id]`` is +1.134e-5 A at VGS = VDS = -0.9 V, so log(id / VDS) is NaN at every
       PMOS point.
     - medium
     - The table file states its sign convention (``lut/build.py::SIGN_CONVENTION``), and a PMOS is
       queried with signed voltages and held as magnitudes.
     - ``tests/flow/test_lut.py::test_vth_vdsat_and_the_sign_of_id_on_a_pmos``
   * - D7 CharLib's run time and groups differ from ours by construction
     - CharLib's pool ignores taskset and it writes no ``when`` or second unate group, so a test
       failing on any missing group fails on every a2bb2oi_1 ``when`` group.
     - low
     - ``make charlib`` times both tools at one job each on one core, and the comparison covers
       CharLib's groups and lists ours that it lacks (``charlib/compare.py``).
     - ``tests/test_charlib_compare.py::test_our_extra_groups_are_listed``,
       ``tests/test_charlib_compare.py::test_split_senses_match_by_the_larger_mean_delay_either_order``,
       and the run times of 2026-12-20 in ``reports/charlib_tt_025C_1v80.md``.
   * - E1 Accelerated stress data cannot reach the fit
     - The device tables stop at 1.8 V, so Table 1's first row fails, and a 10 mV Vth error at P =
       20 is 1.49x in Rage.
     - high
     - One batched ``.op`` session a device at each row's W, L, T and bias reads the device's own
       vth and vdsat (``fit/devices.py``); rows above the rated voltage or outside -40 to 125 C
       are flagged (``fit/data.py``).
     - ``tests/flow/test_fit_devices.py::test_hot_rows_against_a_second_simulation``,
       ``tests/test_fit_data.py::test_hcd_flags_just_past_each_limit_and_not_at_it``
   * - E2 A fit of typical data writes a fragment no profile loads
     - Data stopping before the knee leave P2, n2 and S unidentifiable, while the profile reader
       requires every key.
     - medium
     - A second slope the data do not reach is left out and the fit refitted with one slope
       (``fit/identify.py``); the profile reader takes a one-slope profile, flags it as an upper
       bound in the EOL header, and flags a mission beyond the data's AGE_max or t_max_s.
     - ``tests/test_fit_synthetic.py::test_knee_short_reports_the_second_slopes_unidentifiable``,
       ``tests/test_profile_one_slope.py``, ``signoff/fit.toml``, and the loop run of ``make
       fit-loop`` named in the README
   * - E3 The Table 1 fits would compare parameter counts
     - The AGE_ED fit with Eq. 11 has 7 parameters on 7 points, a zero residual by construction.
     - medium
     - Both fits have one slope, with residuals, degrees of freedom and leave-one-out residuals as
       figures (``fit/chapter.py``): Eq. 8 keeps 4 degrees of freedom and Eq. 10 keeps 3.
     - ``tests/test_fit_chapter.py::test_eq8_fit_and_its_loo_match_a_linear_fit_in_log_space``,
       ``reports/fit_chapter.md``
   * - E4 Pooled Kendall's tau does not decide the finding
     - Pooled tau(ISUB/ID, dVTH0) is -0.24, while within each VDS the ISUB/ID order is exactly
       reversed.
     - medium
     - The finding is checked per VDS and holds at 2.2 V and 2.3 V; pooled tau is a figure
       (``fit/chapter.py``).
     - ``tests/test_fit_chapter.py::test_shuffled_dvth0_fails_the_finding``,
       ``tests/test_fit_chapter.py::test_committed_table_taus_from_their_pair_counts``
   * - E5 The study's P = 1, 2, 20 columns would measure the unit of a
     - Switching P at fixed a multiplies Rage by 222x at 1.35 V overdrive for P = 20.
     - medium
     - Each P takes a_P = a (VDD - Vth)^(P0 - P), the same DC rate at VGS = VDS = VDD
       (``study/figures.py``); a device past its knee is named in the report.
     - ``tests/test_study_figures.py::test_a_for_P_keeps_the_dc_rate``,
       ``reports/study_drivers_ci.md``
   * - E6 The driver chain is a single ramp
     - A single ramp gives the main NMOS no falling output, and ADF scales with T.
     - low
     - The chain is driven by a pulse with both edges and T = 2 / (activity x clock)
       (``study/chain.py``).
     - ``tests/test_study_chain.py::test_deck_holds_the_period_both_edges_the_cells_and_the_load``
   * - E7 The VGS ratio and duty factor have no hand check
     - Both figures of the study would be compared with nothing.
     - low
     - Both are checked on a hand waveform whose peak and integral are known.
     - ``tests/test_study_figures.py::test_vgs_ratio_at_the_triangle_peak``,
       ``tests/test_study_figures.py::test_duty_factor_on_the_triangle``
   * - E8 The study's report has no error histogram
     - The report would give the study's errors without their spread.
     - low
     - The report holds the histogram of the second method's errors, the device tables queried at
       VGS - dVth.
     - ``tests/test_study_report.py::test_report_rows_finding_and_plots``,
       ``tests/flow/test_study_flow.py::test_drive_loss_against_the_device_table``
   * - E9 The driver finding on the PMOS says nothing
     - Every inverter's PMOS has the same NBTI stress, 41.35 mV at ci.
     - low
     - The finding is stated on the NMOS loss (``study/figures.py``).
     - ``tests/test_study_figures.py::test_finding_on_a_trade_off``
   * - E10 CI has no pfet_01v8_hvt table
     - CI builds the device tables of nfet_01v8 and pfet_01v8 only, and the study's second method
       needs pfet_01v8_hvt.
     - low
     - CI builds pfet_01v8_hvt with nfet_01v8 and pfet_01v8 and signs it off
       (``signoff/ci_devices.toml``).
     - ``.ci/run`` step ``make luts``
   * - E11 The budget table predates the 2330 s run
     - The plan's budget table was not restated from the 2330 s CI run.
     - low
     - The README's CI section gives the 2-core time by step of the run with fitting and the study.
     - The README's CI table
   * - F1 The fit's identifiability depends on units
     - hcd_both written with ``a`` times 1e4 (the same curve) went from a correlation of -0.982 to
       -0.997 between P2 and n2 and lost its second slope, and a case at P = 1 with parameters the
       project had never used lost a slope that the two-slope fit had recovered exactly.
     - high
     - Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its
       knee and exponent, and the identifiability rule judges these fitted parameters
       (``fit/slopes.py``, ``fit/identify.py``). The case ``hcd_both_units`` gives hcd_both's shift
       at every row to 2.9e-14 relative (``make fit`` of 2026-12-21).
     - ``tests/test_fit_synthetic.py::test_the_same_curve_in_other_units_gives_the_same_slopes_and_shift_at_every_row``,
       ``tests/test_fit_synthetic.py::test_a_knee_inside_the_rows_at_P_1_is_picked_and_kept_with_S_fitted``,
       and the spec rows of ``hcd_both_units`` and ``hcd_p1_knee_inside`` in ``signoff/fit.toml``
       (``make fit`` of 2026-12-21).
   * - F2 The dynamic-stress share jumps from 0 to 1
     - With the share taken over the hole-class time alone, inv_1's NMOS gets a share of 1 for every
       r_h from 0.23 to 0.55 whether the hole-class time is 40 ps or one step.
     - high
     - nu = min(tau_h, tau_e) / tau_c over the whole counted time of the walk's edges, at most 1/2,
       with the drain floor v_h for hot-hole instants (``aging/dynamic.py``). Each class's time is the
       time its margin, linear between samples, is positive, so nu moves continuously with r_h, r_e
       and v_h. The driver study gives each stage's nu and its loss with and without the correction.
     - ``tests/test_dynamic.py::test_moving_r_h_across_the_least_ratio_moves_nu_by_a_step_share``,
       ``tests/test_dynamic.py::test_hand_waveform_times_and_share``,
       ``tests/test_profile_dynamic.py``, ``tests/test_ledger_dynamic.py``,
       ``tests/flow/test_dynamic_stress.py``, ``tests/test_report_dynamic.py``,
       ``tests/test_study_chain.py::test_nu_of_a_stage_against_a_hand_calculation``,
       ``tests/test_study_report.py::test_with_hci_dynamic_the_report_tables_nu_losses_slopes_and_verdicts``,
       and the fault ``nu_max`` of ``signoff/ci_dynamic_aged.toml``.
   * - F3 The stress bench cannot age a flip-flop
     - The walk toggles dfxtp_1's CLK 4 times in 40 cycles where the clock toggles 80, and one
       ``.op`` a state picks one stored value for two visits.
     - high
     - Not built yet: a clocked stress bench (``brief:aged-ff:dfxtp_1``).
     - Not built yet (``brief:aged-ff:dfxtp_1``, ``brief:aged-ff:dfrtp_1``).
   * - F4 Every setup and hold search would fail
     - At the failing end of a setup search Q never crosses 50 %, and the no-crossing retry fails
       the job.
     - medium
     - Not built yet: a probe's verdict is a result (``brief:cell:dfxtp_1``).
     - Not built yet (``brief:cell:dfxtp_1``).
   * - F5 CI has no room for the next release
     - CI took 3942 s on 2 cores before any of the next release's cells.
     - medium
     - Each session reads the model section less the subcircuits its deck never reaches
       (``spice/models.py``), a table point takes its load and ramp by ``alter`` with no ``reset``,
       and a cell's arcs run their rounds in one pool with the pin capacitances (``jobs.run_flow``).
       One ngspice process a worker was not built (W30). ``make bench`` put inv_1 and a2bb2oi_1 at
       636 CPU-s before and 346 after on one core, and every committed sample came out byte-identical.
     - ``tests/flow/test_reduced_models.py``,
       ``tests/flow/test_session_independence.py::test_a_point_set_by_alter_equals_the_point_written_into_a_fresh_deck``,
       ``tests/test_table_rounds.py``, ``tests/test_run_flow.py``, ``tests/test_models.py``, and
       ``reports/bench.md`` (``make bench`` of 2026-12-21).
   * - F6 The F1 repair alone does not keep a barely reached second slope
     - Rows at AGE 1 to 1e4 with the knee at 3000 gave a correlation of -0.999 and a stderr 6.3
       times n2 while one slope missed the last row 1.9 times.
     - high
     - Slope 2 is fitted as (ln AGE_knee, n2), S is held at the base profile's value unless the
       rows reach a decade past the knee, and a second slope that passes the knee and
       identifiability rules is kept by a nested-model test calibrated by 99 fixed-seed bootstrap
       draws (``fit/nested.py``). The report names the rule that decided.
     - ``tests/test_fit_synthetic.py::test_a_knee_half_a_decade_below_the_last_row_is_kept_with_S_held``,
       ``tests/test_fit_nested.py``,
       ``tests/test_fit_identify.py::test_S_is_fitted_only_where_the_rows_reach_a_decade_past_the_knee``,
       and the spec rows of ``knee_half_decade`` in ``signoff/fit.toml``.
   * - F7 The degrade percentage is not in the header
     - The kit header only declares ``violation_delay_degrade_pct``.
     - low
     - Not built yet: read from the kit cell's constraint groups (``brief:cell:dfxtp_1``).
     - Not built yet (``brief:cell:dfxtp_1``).
   * - F8 The kit's pulse width is the whole ramp
     - The kit's ``min_pulse_width`` at 0.5 and 1.5 ns equals slew / 0.6.
     - low
     - Not built yet: our pulse's shape is stated and compared like with like
       (``brief:cell:dfxtp_1``).
     - Not built yet (``brief:cell:dfxtp_1``).
   * - F9 The thick-oxide inverters have no LEF macro or Verilog
     - The hvsbt inverters are not in the hd SPICE and have no Liberty, LEF macro or Verilog.
     - low
     - Not built yet: signoff's ``netlist`` key, area from the GDS, a 3.3 V ``voltage_map``
       (``brief:cell:hvsbt_inv``).
     - Not built yet (``brief:cell:hvsbt_inv``).
   * - F10 One supply per profile
     - A 1.8 V stress would leave the thick-oxide devices' overdrive term about 5.6 times low.
     - medium
     - Not built yet: a supply and parameter set per device family (``brief:cell:hvsbt_inv``).
     - Not built yet (``brief:cell:hvsbt_inv``).
   * - F11 dfxtp_1 holds special_nfet_01v8 devices
     - Four of dfxtp_1's devices are ``special_nfet_01v8``, which no device list serves.
     - medium
     - Not built yet (``brief:cell:dfxtp_1``).
     - Not built yet (``brief:cell:dfxtp_1``).
   * - F12 The IO netlist passes parameters its models do not declare
     - ``topography``, ``area`` and ``perim`` reach model subcircuits that do not declare them.
     - low
     - Not built yet: ngspice 45 read hvsbt_inv_x1 as it is with no warning
       (``brief:cell:hvsbt_inv``).
     - Not built yet (``brief:cell:hvsbt_inv``).
   * - S1 HCD age ignores signal_probability on multi-input cells
     - The Eulerian walk gives each side state of nor3_1 an equal share of A's edges (25 % discharge
       the output) where inputs at probability 0.1 give 81 %, so A's NMOS AGE is 3.24x too low.
     - high
     - Each edge's age, stress time and duration count 2^(N-1) times its side state's probability,
       and the holds share the rest of the period (``aging/walk.py``, ``aging/ledger.py``). nor3_1
       is not in the library yet (``brief:cell:nor3_1``).
     - ``tests/test_walk.py``, ``tests/flow/test_aged_hand.py``
   * - S2 An early derate above 1
     - An early derate above 1 assumes every instance aged at least as much as the profile and hides
       hold violations. Every least ratio of the inverters in the ci run was above 1 (1.010 to
       1.045).
     - high
     - ``-early`` is min(1, least ratio), and the ``.csv`` keeps the measured least ratio
       (``aging/derate.py``).
     - ``tests/test_derate.py::test_early_derate_is_at_most_one_when_every_ratio_is_above_one``
   * - S3 asinh(id / 1 nA) misses the first VDS interval
     - A cubic in asinh(id / 1 nA) gives 0.450 uA at 5 mV where ngspice gives 6.154 uA, -93 % (one
       ngspice run of 2026-12-19).
     - high
     - log(id / VDS) is interpolated, its limit at VDS = 0 extrapolated from the nodes at 25 and 50
       mV, and the table gives id at 5 mV within 1 % of the case's deck. Evidence in
       ``docs/findings/lut_vds_zero_limit.md``.
     - ``tests/flow/test_lut.py::test_first_vds_interval_case_within_5_percent`` (bound 5 %) on the
       deck ``tests/cases/lut_first_vds_interval.sp``
   * - W1 ngspice runs two OpenMP threads per process
     - With more runs than cores the spinning threads stalled a clean CI run on two cores, an inv_1
       session of about 16 s still running after 12 minutes.
     - medium
     - Every ``.spiceinit`` that ``spice/run.py`` writes ends in ``set num_threads=1``.
     - ``tests/flow/test_runner.py::test_every_run_asks_ngspice_for_one_thread``
   * - W2 A point's value depended on its session
     - The zero-shift twin's noise measured only the aged netlist's extra nodes, and a point moved
       by up to 0.035 ps with the other points of its session, as its stop time and step came from
       the point before.
     - medium
     - Stop times and largest steps come from the spans at the grid's four corners, measured at the
       start of every fresh session, and the aged and twin runs take the fresh spans
       (``char/delay.py``). Figures in ``docs/findings/twin_noise_sessions.md``.
     - ``tests/flow/test_session_independence.py``, and ``make age SAMPLE=ci`` of 2026-12-20 (twin
       noise 0 to 0.0012 ps).
   * - W3 The library has no ``when``
     - Each table point holds the slowest side state, so OpenSTA timed mux2i_2's ``S`` path up to
       +157.80 % too slowly (``bondbreak paths``, 2026-12-20).
     - medium
     - A non-unate input is written as a ``positive_unate`` and a ``negative_unate`` group, and a
       multi-state arc gets one group per state with ``when`` and ``sdf_cond`` beside its
       unconditional group (``char/arcs.py``, ``char/cell.py::_assemble``, ``liberty/writer.py``).
       Figures in ``docs/findings/mux2i_2_when_groups.md``.
     - ``tests/test_arcs.py``, ``tests/test_probe.py``, ``tests/test_writer.py``,
       ``tests/test_reader.py``, ``tests/test_paths_gate.py``, and ``make left-out`` of 2026-12-20.
   * - W4 nor3_1's timed paths miss at the largest slew
     - The chain through nor3_1 A misses the 10 % gate at 1.5 ns and 0.5 fF, rise input, by +11.33 %
       fresh.
     - medium
     - Not fixed. nor3_1's output under a slow input is no ramp, which NLDM tables do not carry, so
       nor3_1 is left out (``brief:cell:nor3_1``).
     - ``make left-out`` of 2026-12-20 and a per-stage probe, figures in
       ``docs/findings/nor3_1_chain.md``.
   * - W5 The fresh report took the fastest side state as its reference
     - A mux2i_2 ``S`` item read 131 % off while signoff passed it.
     - low
     - The report compares the table with the slowest value, as signoff does
       (``report/fresh.py::arc_errors``).
     - ``tests/test_report_fresh.py::test_the_slowest_side_state_is_the_reference_in_either_order``
   * - W6 Pin capacitance from one side state
     - nor3_1 ``B`` is 1.78 to 2.76 fF over its states (probe of 2026-12-20), and the first
       sensitising state alone was measured.
     - high
     - Each input is measured in every side state that sensitises its arc, and each edge takes the
       largest (``char/pincap.py::largest``).
     - ``tests/test_char_failures.py``, ``tests/flow/test_pincap_second_method.py``
   * - W7 A floating stack node keeps its last edge's charge
     - nor3_1's node between the A and B PMOS floats in state 101 entered from 100, while the hold's
       stress comes from one ``.op``.
     - medium
     - Open, as ``miss:hold-floating-stack-node`` in ``signoff/pending``.
     - ``tests/flow/test_aged_stack.py::test_each_hold_stress_matches_the_settled_end_of_every_window_entering_it``,
       kept as a listed miss.
   * - W8 ``stress.parse_ops`` kept the last of two values
     - A vector or state printed twice took its last value without a word.
     - medium
     - A vector or state printed twice fails.
     - ``tests/flow/test_aged_stack.py::test_op_log_with_a_vector_printed_twice_in_one_state_fails``,
       ``tests/flow/test_aged_stack.py::test_op_log_with_a_state_printed_twice_fails``
   * - W9 The device's gds is not the limit of id / VDS at VDS = 0
     - With the plan's limit nfet_01v8's id missed the first VDS interval at unseen points, 1.874 of
       the bound at VDS 3.1 mV.
     - medium
     - The limit is extrapolated from the first two nodes beyond 0 (``lut/table.py``), and the
       plan's limit is the planted fault ``lut_gds_limit``. Figures in
       ``docs/findings/lut_vds_zero_limit.md``.
     - ``tests/faults/lut_gds_limit.patch`` in ``signoff/ci_devices.toml`` and
       ``signoff/devices.toml``, where the spec row ``nfet_01v8_id`` must fail, and does.
   * - W10 The device tables' first grids missed at unseen points
     - nfet_g5v0d10v5's id missed by 4.95 of its bound at VDS 26 mV with 0.1 V steps from 0.
     - medium
     - 12.5 mV VDS steps to 0.25 V on the 5 V devices, temperature in 1/T on nodes at most 15 C
       apart, and L in 1/L on nodes at most 1.06 apart in ratio (``lut/devices.py``,
       ``lut/table.py``). Figures in ``docs/findings/lut_grids.md``.
     - ``make luts`` of 2026-12-20, worst share of the bound 0.674 (``reports/luts.md``).
   * - W11 ``abc -liberty`` does not map with these libraries
     - ABC's &nf crashes without a buffer and a two-input gate in the library.
     - low
     - Open (``brief:yosys-abc-mapping``). ``abc -g`` with a techmap to the library's cells stands
       in (``synth/map.tcl``).
     - ``tests/flow/test_timing_tools.py``
   * - W12 The probe split slew intervals only
     - inv_8 at ss_100C_1v60 and ff_n40C_1v95 still missed after 3 rounds, the bend lying along the
       load.
     - medium
     - A miss in a slew interval that an earlier round made splits that grid cell's load interval
       too (``char/cell.py::_load_intervals_to_split``). Figures in
       ``docs/findings/probe_refinement.md``.
     - ``tests/test_probe.py::test_a_miss_in_a_slew_interval_the_probe_made_splits_its_load_interval_too``,
       and ``bondbreak char --cells sky130_fd_sc_hd__inv_8`` at each corner, 2026-12-20.
   * - W13 The kit's ss and ff tables lie further from ngspice
     - The kit median is 14.60 % at ss and 14.97 % at ff against the 10 % bound, while signoff's
       arcs check passes there.
     - medium
     - Open. Both corners are left out (``brief:corner:ss_100C_1v60``,
       ``brief:corner:ff_n40C_1v95``), and nothing was changed to bring them in. Figures in
       ``docs/findings/ss_ff_corner_models.md``.
     - ``make left-out-corners`` of 2026-12-20 at commit 6d2d433.
   * - W14 signoff does not simulate ``three_state_disable``
     - A wrong disable table would pass signoff.
     - high
     - The disable definition is the project's own (``spice/decks/disable.sp``), checked on a switch
       stage by hand and on ebufn_2 against a deck written apart. Figures in
       ``docs/findings/ebufn_2_three_state.md``.
     - ``tests/flow/test_tristate_hand.py``, run of 2026-12-20.
   * - W15 R_PULL sets the disable delay
     - Against 1 Mohm the delay is mostly R x C, and against 10 kohm ebufn_2 cannot hold Z near A's
       level before the edge.
     - medium
     - 100 kohm chosen (``char/tristate.py``). Not compared with the kit, as signoff's reference
       check takes no disable table.
     - ``tests/flow/test_tristate_hand.py::test_ebufn_2_is_not_driven_to_a_against_10_kohm_but_is_against_r_pull``
   * - W16 OpenSTA warns on a disable group without transitions
     - signoff's liberty check warned on the first ebufn_2 library (2026-12-20).
     - low
     - The disable group's transition tables hold the time Z takes from 10 % to 30 % of VDD through
       R_PULL (``char/cell.py``, ``char/tristate.py``). No 20-80 % transition of a released output
       is claimed.
     - No test of its own. signoff's liberty check in ``signoff run`` on the fresh and the aged
       library with ebufn_2, SIGNOFF PASS on 2026-12-20 (``brief:cell:ebufn_2``).
   * - W17 ebufn_2's Z floats in the stress bench's holds
     - With TE_B = 1 one ``.op`` does not define the output devices' bias in a hold.
     - high
     - A keeper holds Z at 0 and then at VDD in the off holds, weighted by the probability that Z
       was last driven to 1, and an off output is held to 10 % of VDD at a window's end
       (``aging/stress.py``, ``spice/decks/stress.sp``).
     - ``tests/test_stress_off.py``
   * - W18 Ageing makes ebufn_2's disable faster
     - The aged cell_fall (1 -> Z) is faster at 166 points, by up to 54.2 ps (run of 2026-12-20).
     - low
     - A finding row in ``signoff/pending`` and not an accuracy miss (design review A2).
     - ``bondbreak age`` with the ``finding:faster:`` rows of ebufn_2 in ``signoff/pending``, run of
       2026-12-20.
   * - W19 Whether OpenSTA derates three-state arcs
     - Had ``set_timing_derate -cell_delay`` passed over three-state arcs, ebufn_2's enable and
       disable would stay fresh under the derate Tcl.
     - medium
     - None needed. OpenSTA scales them.
     - OpenSTA 3.1 on a path into ebufn_2's TE_B, 2026-12-20, where a late derate of 2 doubled each
       enable and disable arrival.
   * - W20 The kit-header reader failed on ebufn_2
     - The kit's disable transitions are ``scalar`` tables without axes.
     - low
     - A ``scalar`` table is passed over, and any other table without axes still fails
       (``kit/header.py``).
     - ``tests/flow/test_tristate_hand.py``, which reads ebufn_2's header.
   * - W21 ebufn_2's tables lie further from the kit's
     - A -> Z cell_fall is 14.1 % and enable cell_fall 14.8 % from the kit, while signoff's arcs
       check passes every ebufn_2 table.
     - medium
     - Not explained and not looked into further.
     - signoff's reference CSV of the ebufn_2-only library, 2026-12-20, figures in
       ``docs/findings/ebufn_2_three_state.md``.
   * - W22 OpenSTA adds a three-state output's own capacitance to its net
     - The timed path through ebufn_2 misses by up to +29.07 %.
     - high
     - ebufn_2 is left out, as no one set of tables satisfies both signoff and OpenSTA
       (``brief:cell:ebufn_2``, a reason starting ``tool:``).
     - The run of 2026-12-20 and scratch copies of the library, figures in
       ``docs/findings/ebufn_2_three_state.md``.
   * - W23 The stress bench ran once per timing corner
     - A second corner would have aged its netlists by other shifts than the mission's.
     - high
     - The benches run once at the profile's supply and temperature on the kit's typical section,
       and each corner's aged netlists carry the same shifts (``aging/flow.py``, MISSION_SECTION).
     - ``tests/flow/test_corners.py``
   * - W24 The SDF round trip changes the paths through mux2i_2's S
     - write_sdf writes the positive_unate and negative_unate S->Y groups as two IOPATH S Y entries
       with no condition, and read_sdf gives both arcs one entry's delays: s -> y_mux rise->fall
       90.6 ps before, 180.1 ps after, and the kit's Liberty changes too.
     - medium
     - Not built: a ``when`` and ``sdf_cond`` on each S group would make the entries distinct
       (``miss:sdf-select-round-trip``). The timed-path gate judges delays without SDF.
     - ``tests/flow/test_timing_tools.py::test_sdf_round_trip_keeps_every_path_of_the_committed_fresh_sample``
       (a listed miss); probe of 2026-12-20 at commit e643305.
   * - W25 The mechanism pick named a tie by rounding
     - Rows at one VGS give P = 1, 2 and 20 equal fits, and the message named the two that rounding
       put first: "P = 1 and P = 2" under numpy 2.4.6, "P = 1 and P = 20" under numpy 2.5.5.
     - medium
     - A tie names every P within the limit of the least, in ascending order
       (``fit/models.py::pick_mechanism``).
     - ``tests/test_fit_models.py::test_a_tie_of_three_equal_fits_names_every_P_in_ascending_order``,
       ``tests/test_fit_models.py::test_a_near_tie_names_only_the_P_within_the_limit_of_the_least``
   * - W26 Installs were not pinned
     - A clean clone installed whatever the registry served that day, and a test and ``make fit``
       failed under numpy 2.5.5 and scipy 1.18.1.
     - medium
     - The venv installs the exact versions of ``constraints.txt``, which ``make constraints``
       writes.
     - ``tests/test_constraints.py``
   * - W27 Starts of equal chi-square picked by rounding
     - On noise-free data two starts below the zero chi-square ended at different parameters, and
       the least of two rounding noises decided which one was judged.
     - medium
     - Of tied starts the first in order is taken, and a fitted parameter that tied starts left
       apart is unidentifiable (``fit/slopes.py::best``, ``fit/identify.py``).
     - ``tests/test_fit_identify.py::test_starts_of_equal_chi_square_apart_just_past_the_limit_are_unidentifiable``
   * - W28 Three tests rested on a tie of their own data
     - The study's knee at 8 held by 1e-17 of rounding, the past-knee case sat 2 ulp off the knee, and
       the derate report's worst path was the first of five equal ones.
     - low
     - The data give no tie: a pre-driver loss of 0.025 at size 8, a shift whose terms are exactly
       1024 at the knee, and -8 % at the grid's corners.
     - ``tests/test_study_figures.py::test_finding_knee_range_ends``,
       ``tests/test_study_figures.py::test_past_knee_just_either_side``,
       ``tests/test_report_derate.py::test_report_holds_hand_computed_path_error``
   * - W29 The NBTI row check had no test
     - Halving |Vth| in the check passed ``make test``, ``make fit`` and ``make study``, and a frame
       without ``vth_v`` skipped the check.
     - medium
     - ``vth_v`` is a required column of NBTI rows (``fit/models.py::check_nbti_rows``).
     - ``tests/test_fit_models.py::test_an_nbti_row_just_above_vth_passes_and_just_below_fails_naming_it``,
       ``tests/test_fit_models.py::test_nbti_rows_without_vth_fail``
   * - W30 A reused ngspice process loads the models again
     - inv_1's first delay session three times by ``source`` in one ngspice 45 process took 78.5 s
       on the kit's whole section against 36.8 s as three processes, since each ``source`` parses the
       section anew and ngspice adds the folder of every file it reads to ``sourcepath``. With
       ``sourcepath`` set back the three took 38.0 s, and on the reduced section 17.6 s against 18.5 s.
     - low
     - One process a worker saves about 0.1 s a session, so it was not built. The model parse is
       cut instead by reading only the subcircuits a deck reaches (``spice/models.py``).
     - ``reports/bench.md``, the table of sessions in one process (``make bench`` of 2026-12-21)
   * - W31 Disabled groups' slews reach the next stage
     - mux2i_2 ``S`` (A0 = 1, A1 = 0) into inv_1, 1.5 ns, 20 fF: +11.58 %.
     - medium
     - OpenSTA 3.1.0 merges their slews, so ``sta/common.tcl`` disables them by constraint.
     - ``tests/flow/test_sta_disabled_edges.py``, fault ``merged_disabled_slew``.
   * - W32 Device checks at once tore their shared record
     - CI's ``signoff run`` of ``signoff/ci_devices.toml`` at db869ad: pfet_01v8's check failed
       with ``Expecting value`` at char 0 of ``build/luts/check.json``, an empty file, which each
       device's check, run at once, emptied and wrote anew.
     - medium
     - ``jsonstore.py::merge_devices`` locks the merge and replaces the file whole.
     - ``tests/test_jsonstore.py``
