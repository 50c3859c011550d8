import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bondbreak.fit import command, devices, identify, models, slopes, synthetic
from bondbreak.fit.models import Fit

from fit_stub import stub_op_quantities  # tests/fit_stub.py

CASES = Path(__file__).resolve().parent / "cases" / "fit"
SEED = 1
RUNS = ("hcd_both", "hcd_p20", "nbti_both", "knee_short", "hcd_both_units", "hcd_p1_knee_inside",
        "knee_half_decade")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(devices, "op_quantities", stub_op_quantities)
        yield {name: synthetic.run(synthetic.read_case(CASES / f"{name}.toml"), SEED, build)
               for name in RUNS}


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(devices, "op_quantities", stub_op_quantities)


# RECOVERY

FITTED = {("hcd_both", "HCD"): {"B", "P1", "n1", "P2", "n2", "S"},
          ("hcd_p20", "HCD"): {"B", "P1", "n1", "P2", "n2", "S"},
          ("nbti_both", "NBTI"): {"A", "N0", "S"},
          ("knee_short", "HCD"): {"B", "P1", "n1"},
          ("knee_short", "NBTI"): {"A"},
          ("hcd_both_units", "HCD"): {"B", "P1", "n1", "P2", "n2", "S"},
          ("hcd_p1_knee_inside", "HCD"): {"B", "P1", "n1", "P2", "n2", "S"},
          ("knee_half_decade", "HCD"): {"B", "P1", "n1", "P2", "n2"}}       # S held


@pytest.mark.parametrize("name", RUNS)
def test_noise_free_data_recover_every_parameter_to_1e_6(results, name):
    for part in results[name].parts:
        final, true = part.clean.settled.final, part.stress.true
        assert set(final.stderr) == FITTED[(name, part.mechanism)]
        for p in final.stderr:
            assert abs(final.values[p] - true[p]) <= 1e-6 * abs(true[p]), (part.mechanism, p)


@pytest.mark.parametrize("name", RUNS)
def test_noisy_data_put_each_true_value_within_3_standard_errors(results, name):
    for part in results[name].parts:
        final, true = part.noisy.settled.final, part.stress.true
        assert set(final.stderr) == FITTED[(name, part.mechanism)]
        for p, se in final.stderr.items():
            assert se is not None and abs(final.values[p] - true[p]) <= 3 * se, (part.mechanism, p)


@pytest.mark.parametrize("name", RUNS)
def test_every_check_of_the_case_passes(results, name):
    assert results[name].failures == []


# KNEE NOT REACHED

def test_knee_short_reports_the_second_slopes_unidentifiable(results):
    hcd, nbti = results["knee_short"].parts
    for run in (hcd.clean, hcd.noisy):
        assert set(run.settled.left_out) == {"P2", "n2", "S"}
    for run in (nbti.clean, nbti.noisy):
        assert set(run.settled.left_out) == {"N0", "S"}


def test_knee_short_writes_a_one_slope_profile_figures_and_a_report(stubbed, tmp_path, capsys):
    out, md = tmp_path / "knee_short.toml", tmp_path / "reports" / "fit_knee_short.md"
    status = command.synthetic(CASES / "knee_short.toml", SEED, tmp_path / "build", figures=True,
                               report=md, run_words="pytest run", base_profile=CASES / "base_profile.toml",
                               out=out)
    assert status == 0
    profile = tomllib.loads(out.read_text())
    assert set(profile["hci"]["shift"]) == {"P1", "n1", "AGE_max"}
    assert set(profile["nbti"]) == {"A", "n", "Ea_eV", "T_ref_c", "t_max_s", "vgs_v"}
    assert "# P2 unidentifiable:" in out.read_text() and "# N0 unidentifiable:" in out.read_text()

    lines = capsys.readouterr().out.splitlines()
    assert lines and all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    figures = {k: float(v) for k, v in (line.split(" = ") for line in lines)}
    assert figures["knee_short_hcd_slopes"] == 1 and figures["knee_short_nbti_slopes"] == 1
    assert figures["knee_short_hcd_P_pick"] == 2
    assert figures["knee_short_hcd_P1_rel_err"] <= 1e-6 and figures["knee_short_nbti_A_z"] <= 3

    text = md.read_text()
    assert text.startswith("# Fit knee_short: pytest run")
    assert "## Recovered against true" in text and (md.parent / "fit_knee_short_residuals.png").is_file()


# UNITS, AND THE KNEE NEAR THE LAST ROW

def test_the_same_curve_in_other_units_gives_the_same_slopes_and_shift_at_every_row(results):
    same, = results["hcd_both_units"].same
    assert same.other == "hcd_both" and same.slopes_equal and same.picks_equal
    assert same.shift_rel <= 1e-6
    units, both = results["hcd_both_units"].parts[0], results["hcd_both"].parts[0]
    for a, b in ((units.clean, both.clean), (units.noisy, both.noisy)):
        assert a.settled.final.fitted == pytest.approx(b.settled.final.fitted, rel=1e-6)
        assert a.settled.rule == b.settled.rule == "nested test"


def test_a_knee_half_a_decade_below_the_last_row_is_kept_with_S_held(results):
    part = results["knee_half_decade"].parts[0]
    for run in (part.clean, part.noisy):
        s = run.settled
        assert s.kept and s.rule == "nested test" and s.S_held and s.nested.exceed == 0
        top = models.hcd_age(run.frame, 1e-4, 2, s.final.values["B"]).max()
        assert top / 10 < s.final.knee < top
        assert set(s.S_sensitivity) == {0.5, 2.0}


def test_a_knee_inside_the_rows_at_P_1_is_picked_and_kept_with_S_fitted(results):
    part = results["hcd_p1_knee_inside"].parts[0]
    for run in (part.clean, part.noisy):
        assert run.outcome.pick == 1 and run.settled.kept and run.settled.S_held is False


def test_a_case_naming_a_missing_same_curve_fails(tmp_path):
    bad = tmp_path / "units.toml"
    bad.write_text((CASES / "hcd_both_units.toml").read_text().replace('"hcd_both.toml"', '"nokit.toml"'))
    with pytest.raises(synthetic.CaseError, match="same_curve_as names 'nokit.toml', no other case file"):
        synthetic.read_case(bad)


# MECHANISM PICK

def test_the_pick_finds_P_2_when_the_data_were_made_with_P_2(results):
    for run in (results["hcd_both"].parts[0].clean, results["hcd_both"].parts[0].noisy):
        r = run.outcome.redchi
        assert run.outcome.pick == 2 and r[2] < r[20] and r[2] < r[1]


def test_the_pick_finds_P_20_when_the_data_were_made_with_P_20(results):
    for run in (results["hcd_p20"].parts[0].clean, results["hcd_p20"].parts[0].noisy):
        r = run.outcome.redchi
        assert run.outcome.pick == 20 and r[20] < r[2] and r[20] < r[1]


# CASE FILES

def test_a_missing_case_key_fails_naming_it(stubbed, tmp_path):
    with pytest.raises(synthetic.CaseError, match=r"\[hcd.true\]: missing key n1"):
        synthetic.read_case(CASES / "missing_key.toml")
    assert command.synthetic(CASES / "missing_key.toml", SEED, tmp_path) == 2


def test_a_garbled_case_key_fails_naming_it(stubbed, tmp_path):
    with pytest.raises(synthetic.CaseError, match=r"\[nbti\]: sigma holds 'three percent'"):
        synthetic.read_case(CASES / "garbled_key.toml")
    assert command.synthetic(CASES / "garbled_key.toml", SEED, tmp_path) == 2


def test_a_case_file_that_is_no_toml_fails_naming_it(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[hcd\n")
    with pytest.raises(synthetic.CaseError, match="bad.toml: garbled TOML"):
        synthetic.read_case(bad)


# CHECKS OF A CASE

def fake_part(clean_A, noisy_A, stderr, slopes=1, reached=False):
    true = {"A": 1.5e-3, "n": 0.17, "N0": 0.5, "S": -4.0, "Ea_eV": 0.1, "T_ref_c": 25.0}

    def file_fit(A):
        fit = Fit("NBTI, one slope", "NBTI", slopes, {"A": A, "n": 0.17}, {"A": stderr}, {"ln_Q1": -6.5},
                  {"ln_Q1": 0.01}, {}, {"n": 0.17}, 1e-3, 10, 1, np.ones(10), np.zeros(10), 0.0, None)
        left = {} if slopes == 2 else {"N0": "x", "S": "x"}
        rule = "nested test" if slopes == 2 else "knee"
        return identify.FileFit("run", Path("x.csv"), pd.DataFrame(), [],
                                identify.Settled("NBTI", fit, fit, slopes == 2, rule, "x", left, {}, {}))

    stress = synthetic.Stress("nbti", {"second_slope_reached": reached}, true)
    part = synthetic.Part("NBTI", "case_", stress, file_fit(clean_A), file_fit(noisy_A))
    synthetic._compare(part)
    return part


def test_recovery_just_inside_1e_6_passes_and_just_outside_fails():
    assert fake_part(1.5e-3 * (1 + 0.99e-6), 1.5e-3, 1e-5).failures == []
    failed = fake_part(1.5e-3 * (1 - 1.01e-6), 1.5e-3, 1e-5).failures
    assert len(failed) == 1 and "relative error 1e-06 above 1e-06" in failed[0]


def test_a_true_value_just_inside_3_standard_errors_passes_and_just_outside_fails():
    # hand calculation: z = |1.5299e-3 - 1.5e-3| / 1e-5 = 2.99
    part = fake_part(1.5e-3, 1.5299e-3, 1e-5)
    assert part.failures == [] and part.compared[0].z == pytest.approx(2.99, rel=1e-9)
    assert part.compared[0].rel_err == 0.0
    failed = fake_part(1.5e-3, 1.5e-3 - 3.01e-5, 1e-5).failures
    assert len(failed) == 1 and "3.01 standard errors, limit 3" in failed[0]


def test_a_noisy_fit_without_a_standard_error_fails():
    failed = fake_part(1.5e-3, 1.5e-3, None).failures
    assert len(failed) == 1 and "no standard error" in failed[0]


def test_a_second_slope_the_case_does_not_expect_fails_in_both_directions():
    assert any("1 slope(s) fitted" in f for f in fake_part(1.5e-3, 1.5e-3, 1e-5, 1, True).failures)
    assert any("2 slope(s) fitted" in f for f in fake_part(1.5e-3, 1.5e-3, 1e-5, 2, False).failures)


def test_reduced_chi_square_against_a_hand_calculation():
    # two rows at one stress time, ln residuals -0.1 and +0.1 about the fitted A = 0.01:
    # (0.01 + 0.01) / (2 rows - 1 parameter) = 0.02
    frame = pd.DataFrame({"vgs_v": [1.8, 1.8], "temp_c": [25.0, 25.0], "t_s": [1.0, 1.0],
                          "dvth_v": [0.01 * math.exp(0.1), 0.01 * math.exp(-0.1)]})
    axis = slopes.nbti_axis(frame, 0.1, 25.0)
    fit = slopes.as_fit("NBTI, one slope", axis, slopes.fit_one(axis, n_held=0.17), {"n": 0.17})
    assert fit.values["A"] == pytest.approx(0.01, rel=1e-9)
    assert fit.redchi == pytest.approx(0.02, rel=1e-6)


# COMMANDS ON A STRESS FILE

def test_fit_hcd_takes_a_from_the_base_profile_and_writes_a_whole_profile(results, stubbed, tmp_path):
    csv = results["knee_short"].parts[0].noisy.csv
    out = tmp_path / "fitted.toml"
    assert command.fit_hcd(csv, tmp_path, base_profile=CASES / "base_profile.toml", out=out) == 0
    profile = tomllib.loads(out.read_text())
    assert profile["hci"]["a"] == 1e-4 and profile["hci"]["P"] == 2
    assert set(profile["hci"]["shift"]) == {"P1", "n1", "AGE_max"}
    assert profile["nbti"] == tomllib.loads((CASES / "base_profile.toml").read_text())["nbti"]


def test_fit_hcd_with_an_a_that_differs_from_the_base_profile_is_bad_input(results, stubbed, tmp_path,
                                                                           capsys):
    csv = results["knee_short"].parts[0].noisy.csv
    assert command.fit_hcd(csv, tmp_path, a=1.0, base_profile=CASES / "base_profile.toml") == 2
    assert "a = 1 differs" in capsys.readouterr().err
    assert command.fit_hcd(csv, tmp_path) == 2


def test_fit_nbti_prints_a_one_slope_fragment_of_data_short_of_saturation(results, stubbed, tmp_path,
                                                                          capsys):
    csv = results["knee_short"].parts[1].noisy.csv
    assert command.fit_nbti(csv, tmp_path, ea_ev=0.1, t_ref_c=25.0, s_held=-4.0) == 0
    nbti = tomllib.loads(capsys.readouterr().out)["nbti"]
    assert set(nbti) == {"A", "n", "Ea_eV", "T_ref_c", "t_max_s", "vgs_v"}
    assert command.fit_nbti(csv, tmp_path, t_ref_c=25.0, s_held=-4.0) == 2


def test_fit_without_an_S_to_hold_is_bad_input_naming_it(results, stubbed, tmp_path, capsys):
    csv = results["knee_short"].parts[1].noisy.csv
    assert command.fit_nbti(csv, tmp_path, ea_ev=0.1, t_ref_c=25.0) == 2
    assert "NBTI, two slopes: no S to hold" in capsys.readouterr().err
    assert command.fit_hcd(results["knee_short"].parts[0].noisy.csv, tmp_path, a=1e-4) == 2
    assert "HCD P = 1, two slopes: no S to hold" in capsys.readouterr().err


def test_an_S_that_differs_from_the_base_profile_s_is_bad_input(results, stubbed, tmp_path, capsys):
    csv = results["knee_short"].parts[0].noisy.csv
    assert command.fit_hcd(csv, tmp_path, s_held=-2.0, base_profile=CASES / "base_profile.toml") == 2
    assert "S = -2 differs" in capsys.readouterr().err
