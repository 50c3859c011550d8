import itertools
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bondbreak.fit import fragment, identify, models
from bondbreak.fit.models import Fit

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "tests" / "cases" / "fit" / "base_profile.toml"


def fit(fitted, fitted_stderr, correl=None, fixed=None, slopes=2, mechanism="HCD", spread=None,
        values=None, stderr=None, name="test fit"):
    fixed = fixed or {}
    return Fit(name, mechanism, slopes, {**fixed, **(values or {})}, stderr or {}, fitted, fitted_stderr,
               correl or {}, fixed, 1e-3, 20, len(fitted_stderr), np.ones(20), np.zeros(20), 0.0,
               None, spread or {})


# STANDARD ERROR AND CORRELATION

@pytest.mark.parametrize("value", [0.1, -0.1])
def test_stderr_just_above_the_value_is_unidentifiable_and_just_below_is_not(value):
    assert "n2" in identify.unidentifiable(fit({"n2": value}, {"n2": 0.1001}))
    assert identify.unidentifiable(fit({"n2": value}, {"n2": 0.0999})) == {}


@pytest.mark.parametrize("name, profile", [("ln_Q1", "P1"), ("ln_knee", "P2")])
def test_a_fitted_logarithm_is_unidentifiable_just_above_a_stderr_of_1_whatever_its_value(name, profile):
    # ln_knee = 0 puts the knee at the centre; a stderr of 1.0001 there is a factor e of spread
    judged = identify.unidentifiable(fit({name: 0.0}, {name: 1.0001}))
    assert set(judged) == {profile} and "stderr 1 exceeds 1" in judged[profile]
    assert identify.unidentifiable(fit({name: 0.0}, {name: 0.9999})) == {}
    assert identify.unidentifiable(fit({name: -30.0}, {name: 0.9999})) == {}


def test_the_reason_names_the_fitted_parameter_stderr_and_value():
    why = identify.unidentifiable(fit({"S": -0.1}, {"S": 0.8}))["S"]
    assert why == "S's stderr 0.8 exceeds the value -0.1"


def test_nbti_reasons_go_to_the_profile_names():
    judged = identify.unidentifiable(fit({"ln_Q1": -4.0, "ln_knee": 2.0}, {"ln_Q1": 0.01, "ln_knee": 3.0},
                                         mechanism="NBTI"))
    assert set(judged) == {"N0"}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_correlation_just_above_0_99_is_unidentifiable_and_just_below_is_not(sign):
    fitted, stderr = {"ln_knee": 0.5, "n2": 0.2, "B": 2.0}, {"ln_knee": 0.01, "n2": 0.01, "B": 0.1}
    judged = identify.unidentifiable(fit(fitted, stderr, {("ln_knee", "n2"): sign * 0.9901}))
    assert set(judged) == {"P2", "n2"}
    assert f"ln_knee's correlation {sign * 0.9901:+.4f} with n2" in judged["P2"]
    assert identify.unidentifiable(fit(fitted, stderr, {("ln_knee", "n2"): sign * 0.9899})) == {}


def test_no_stderr_is_unidentifiable_and_its_correlations_are_not_named_again():
    judged = identify.unidentifiable(fit({"ln_knee": 0.5, "ln_Q1": -3.0}, {"ln_knee": None, "ln_Q1": None},
                                         {("ln_Q1", "ln_knee"): None}))
    assert judged == {"P2": "ln_knee has no standard error (the Jacobian is singular)",
                      "P1": "ln_Q1 has no standard error (the Jacobian is singular)"}


def test_a_correlation_that_is_not_a_number_is_unidentifiable():
    judged = identify.unidentifiable(fit({"ln_knee": 0.5, "S": -2.0}, {"ln_knee": 0.01, "S": 0.1},
                                         {("S", "ln_knee"): float("nan")}))
    assert set(judged) == {"P2", "S"}


def test_starts_of_equal_chi_square_apart_just_past_the_limit_are_unidentifiable():
    # the limit is 1e-6 of max(1, |value|): 2e-6 at S = -2, 1e-6 at n2 = 0.1
    apart = {"S": 2.01e-6, "n2": 0.99e-6}
    judged = identify.unidentifiable(fit({"S": -2.0, "n2": 0.1}, {"S": 0.1, "n2": 0.01}, spread=apart))
    assert set(judged) == {"S"} and "ended 2e-06 apart in S" in judged["S"]
    apart = {"S": 1.99e-6, "n2": 1.01e-6}
    assert set(identify.unidentifiable(fit({"S": -2.0, "n2": 0.1}, {"S": 0.1, "n2": 0.01},
                                           spread=apart))) == {"n2"}


def stub_rows(vgs_v, vds_v, t_s):
    rows = [dict(vgs_v=g, vds_v=d, t_s=t, temp_c=25.0) for g, d, t in itertools.product(vgs_v, vds_v, t_s)]
    frame = pd.DataFrame(rows)
    return frame.assign(vth_v=0.77, vdsat_v=0.26 * frame["vgs_v"] - 0.085)


def hcd_frame_of(shift_of_age, t_s=np.logspace(0, 5, 11), sigma=0.03):
    frame = stub_rows([1.2, 1.5, 1.8], [1.2, 1.8], t_s)
    shift = shift_of_age(models.hcd_age(frame, 1e-4, 2, 2.0))
    return frame.assign(dvth_v=shift * np.exp(sigma * np.random.default_rng(3).standard_normal(len(frame))))


def short_of_the_knee(age):
    return models.hcd_shift(age, 6e-3, 0.5, 9.51, 0.1, -4.0)          # knee 1e8 V^2 s


def test_noise_free_data_short_of_the_knee_give_one_slope_by_the_knee_rule():
    frame = hcd_frame_of(short_of_the_knee, sigma=0.0)
    settled = identify.hcd_at(frame, 1e-4, 2, -4.0)
    assert settled.final.slopes == 1 and settled.rule == "knee" and settled.tested
    assert settled.two.knee == pytest.approx(1e8, rel=1e-3)
    assert settled.two.knee > np.max(models.hcd_age(frame, 1e-4, 2, 2.0))


def test_noisy_data_short_of_the_knee_give_a_one_slope_refit():
    settled = identify.hcd_at(hcd_frame_of(short_of_the_knee), 1e-4, 2, -4.0)
    assert settled.final.slopes == 1 and settled.rule in ("knee", "identifiability")
    assert set(settled.left_out) == {"P2", "n2", "S"}
    assert settled.unidentifiable == {}
    assert set(settled.final.stderr) == {"B", "P1", "n1"}


def test_a_knee_inside_the_rows_waits_for_the_nested_test_and_is_kept_by_it():
    # knee (0.03 / 0.02)^(1 / 0.4) = 2.76 V^2 s, inside rows of AGE 4e-4 to 5e2
    frame = hcd_frame_of(lambda age: models.hcd_shift(age, 0.02, 0.5, 0.03, 0.1, -2.0))
    settled = identify.hcd_at(frame, 1e-4, 2, -2.0)
    assert settled.kept and settled.rule == "nested test" and not settled.tested
    done = identify.finish(settled, "test")
    assert done.kept and done.nested.exceed == 0 and done.nested.draws == 99
    assert set(done.S_sensitivity) == {0.5, 2.0}


def test_the_held_S_is_needed_only_where_a_two_slope_fit_is_made():
    frame = hcd_frame_of(lambda age: models.hcd_shift(age, 0.02, 0.5))
    with pytest.raises(models.InputError, match="HCD P = 2, two slopes: no S to hold"):
        identify.hcd_at(frame, 1e-4, 2, None)
    assert identify.hcd_at(frame.iloc[:6], 1e-4, 2, None).rule == "count"


def test_S_is_fitted_only_where_the_rows_reach_a_decade_past_the_knee():
    knee_at = lambda P1: (0.03 / P1) ** (1 / 0.4)                       # noqa: E731
    for P1, held in ((0.02, False), (2e-3, True)):                      # knee 2.8 and 2.5e3 V^2 s
        frame = hcd_frame_of(lambda age: models.hcd_shift(age, P1, 0.5, 0.03, 0.1, -2.0))
        settled = identify.hcd_at(frame, 1e-4, 2, -2.0)
        top = np.max(models.hcd_age(frame, 1e-4, 2, 2.0))
        assert (top / knee_at(P1) < 10) == held and settled.S_held == held
        assert ("S" in settled.two.fixed) == held


def test_nbti_data_short_of_saturation_give_a_one_slope_refit():
    frame = pd.DataFrame([dict(vgs_v=1.8, temp_c=T, t_s=t, vth_v=0.86) for T in (25.0, 125.0)
                          for t in np.logspace(0, 5, 11)])
    shift = models.nbti_shift(models.t_eff(frame, 0.1, 25.0), 1.5e-3, 0.17, 0.5, -4.0)
    frame["dvth_v"] = shift * np.exp(0.03 * np.random.default_rng(3).standard_normal(len(frame)))
    settled = identify.nbti(frame, 0.1, 25.0, -4.0)
    assert settled.final.slopes == 1
    assert set(settled.left_out) == {"N0", "S"}
    assert set(settled.final.stderr) == {"A"}


# FRAGMENT AND PROFILE

HCD_FITTED = {"B": 2.0012, "ln_Q1": -4.1, "n1": 0.4987, "ln_knee": 1.4, "n2": 0.1003, "S": -1.98}


def hcd_outcome(one_slope: bool, S_held: bool = False):
    fixed = {"a": 1e-4, "P": 2, **({"S": -1.98} if S_held else {})}
    values = {"B": 2.0012, "P1": 0.0201, "n1": 0.4987, "P2": 0.0299, "n2": 0.1003, "S": -1.98}
    stderr = {"B": 0.0031, "P1": 2e-4, "n1": 2e-3, "P2": 1e-3, "n2": 5e-3, **({} if S_held else {"S": 0.12})}
    fitted = {k: v for k, v in HCD_FITTED.items() if k != "S" or not S_held}
    two = fit(fitted, {k: 0.01 for k in fitted}, fixed=fixed, values=values, stderr=stderr)
    two.knee = 2.86
    one = fit({k: HCD_FITTED[k] for k in ("B", "ln_Q1", "n1")}, {"B": 0.0031, "ln_Q1": 0.01, "n1": 2e-3},
              fixed={"a": 1e-4, "P": 2}, slopes=1, values={"B": 2.0012, "P1": 0.0201, "n1": 0.4987},
              stderr={"B": 0.0031, "P1": 2e-4, "n1": 2e-3})
    if not one_slope:
        settled = identify.Settled("HCD", one, two, True, "nested test", "F = 100", {}, {}, {},
                                   S_held=S_held, S_sensitivity={0.5: -0.07, 2.0: 0.065})
    else:
        left = {"P2": "ln_knee's stderr 1.3 exceeds 1", "n2": "n2's correlation -0.9990 with ln_knee",
                "S": "S's correlation +0.9950 with ln_knee"}
        settled = identify.Settled("HCD", one, two, False, "identifiability", "x", left, {}, left,
                                   S_held=S_held)
    return identify.HcdOutcome({1: settled, 2: settled, 20: settled}, 2, {1: 0.1, 2: 0.01, 20: 0.2})


def hcd_frame():
    frame = stub_rows([1.5], [1.8], [10.0, 1000.0])
    return frame.assign(dvth_v=0.01)


def nbti_settled():
    fixed = {"n": 0.17, "Ea_eV": 0.1, "T_ref_c": 25.0}
    one = fit({"ln_Q1": -5.0}, {"ln_Q1": 4e-3}, fixed=fixed, slopes=1, mechanism="NBTI",
              values={"A": 1.5012e-3}, stderr={"A": 6.2e-6})
    two = fit({"ln_Q1": -5.0, "ln_knee": 30.0, "S": -0.17}, {"ln_Q1": 0.01, "ln_knee": None, "S": 2.7},
              fixed=fixed, mechanism="NBTI", values={"A": 1.5e-3, "N0": 1e10, "S": -0.17},
              stderr={"A": 1e-5, "N0": None, "S": 2.7})
    left = {"N0": "ln_knee has no standard error (the Jacobian is singular)",
            "S": "S's stderr 2.7 exceeds the value -0.17"}
    return identify.Settled("NBTI", one, two, False, "identifiability", "x", left, {}, left)


def nbti_frame():
    return pd.DataFrame([dict(vgs_v=1.8, temp_c=T, t_s=1e5, dvth_v=0.01) for T in (25.0, 125.0)])


def test_a_fragment_reads_back_to_the_same_numbers():
    outcome = hcd_outcome(one_slope=False)
    sections = {**fragment.hcd_sections(outcome, hcd_frame()), **fragment.nbti_sections(nbti_settled(),
                                                                                      nbti_frame())}
    text = fragment.fragment_text(sections)
    data = tomllib.loads(text)
    final = outcome.picked.final
    shift = data["hci"].pop("shift")
    assert data["hci"] == {"a": 1e-4, "P": 2, "B": 2.0012}
    for name in ("P1", "n1", "P2", "n2", "S"):
        assert shift[name] == final.values[name]
    # AGE_max, hand calculation: 1e-4 x (1.5 - 0.77)^2 x exp(2.0012 x (1.8 - 0.305)) x 1000 s, the
    # stub's VDSAT being 0.26 x 1.5 - 0.085
    assert shift["AGE_max"] == pytest.approx(1e-4 * 0.73 ** 2 * np.exp(2.0012 * 1.495) * 1000, rel=1e-9)
    assert "B = 2.0012  # stderr 0.0031" in text
    nbti = data["nbti"]
    assert nbti["A"] == 1.5012e-3 and nbti["n"] == 0.17 and nbti["vgs_v"] == 1.8
    assert "N0" not in nbti and "S" not in nbti
    assert "# N0 unidentifiable: ln_knee has no standard error" in text
    # the largest stress time, 1e5 s at 125 C, scaled to 25 C with Ea 0.1 eV
    assert nbti["t_max_s"] == pytest.approx(1e5 * np.exp(0.1 / 8.617333262e-5 * (1 / 298.15 - 1 / 398.15)),
                                            rel=1e-9)


def test_a_one_slope_fragment_comments_out_the_second_slope():
    text = fragment.fragment_text(fragment.hcd_sections(hcd_outcome(one_slope=True), hcd_frame()))
    shift = tomllib.loads(text)["hci"]["shift"]
    assert set(shift) == {"P1", "n1", "AGE_max"}
    assert "# P2 unidentifiable: ln_knee's stderr 1.3 exceeds 1" in text
    assert "# one slope: an upper bound on the shift" in text


def test_a_base_profile_rewritten_with_one_slope_has_no_second_slope(tmp_path):
    sections = {**fragment.hcd_sections(hcd_outcome(one_slope=True), hcd_frame()),
                **fragment.nbti_sections(nbti_settled(), nbti_frame())}
    out = tmp_path / "fitted.toml"
    fragment.write_profile(BASE, sections, out)
    base, new = tomllib.loads(BASE.read_text()), tomllib.loads(out.read_text())
    assert new["mission"] == base["mission"]
    assert set(new["hci"]["shift"]) == {"P1", "n1", "AGE_max"}
    assert set(new["nbti"]) == {"A", "n", "Ea_eV", "T_ref_c", "t_max_s", "vgs_v"}
    assert new["hci"]["B"] == 2.0012
    assert "# mission for the fit tests" in out.read_text()


def test_a_base_profile_keeps_the_sections_not_fitted(tmp_path):
    out = tmp_path / "fitted.toml"
    fragment.write_profile(BASE, fragment.hcd_sections(hcd_outcome(one_slope=False), hcd_frame()), out)
    base, new = tomllib.loads(BASE.read_text()), tomllib.loads(out.read_text())
    assert new["nbti"] == base["nbti"]
    assert set(new["hci"]["shift"]) == {"P1", "n1", "P2", "n2", "S", "AGE_max"}


def test_a_garbled_base_profile_fails_naming_it(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[hci]\na = \n")
    with pytest.raises(fragment.FragmentError, match="bad.toml: garbled TOML"):
        fragment.write_profile(bad, {"hci": "[hci]\na = 1.0"}, tmp_path / "out.toml")
    with pytest.raises(fragment.FragmentError, match="cannot read"):
        fragment.write_profile(tmp_path / "none.toml", {"hci": "[hci]\na = 1.0"}, tmp_path / "out.toml")


def test_a_number_that_is_not_finite_is_never_written():
    with pytest.raises(fragment.FragmentError, match="nan"):
        fragment.toml_number(float("nan"))


def test_a_held_S_is_written_as_held_with_the_knee_and_S_s_sensitivity():
    text = fragment.fragment_text(fragment.hcd_sections(hcd_outcome(False, S_held=True), hcd_frame()))
    assert tomllib.loads(text)["hci"]["shift"]["S"] == -1.98
    assert "S = -1.98  # held: the rows stop within a decade of the knee" in text
    assert "# knee at 2.86 V^2 s; second slope kept by the nested test" in text
    assert "# shift at the data's largest AGE: -7 % with S at 0.5 times, +6.5 % with S at 2 times" in text
