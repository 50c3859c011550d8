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


def fit(values, stderr, correl=None, fixed=None, slopes=2, name="test fit"):
    fixed = fixed or {}
    return Fit(name, slopes, {**fixed, **values}, stderr, correl or {}, fixed, 1e-3, 20,
               len(stderr), np.ones(20), np.zeros(20))


# STANDARD ERROR AND CORRELATION

@pytest.mark.parametrize("value", [0.1, -0.1])
def test_stderr_just_above_the_value_is_unidentifiable_and_just_below_is_not(value):
    assert "P2" in identify.unidentifiable(fit({"P2": value}, {"P2": 0.1001}))
    assert identify.unidentifiable(fit({"P2": value}, {"P2": 0.0999})) == {}


def test_the_reason_names_stderr_and_value():
    why = identify.unidentifiable(fit({"S": -0.1}, {"S": 0.8}))["S"]
    assert why == "stderr 0.8 exceeds the value -0.1"


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_correlation_just_above_0_99_is_unidentifiable_and_just_below_is_not(sign):
    values, stderr = {"P2": 0.1, "n2": 0.2, "B": 2.0}, {"P2": 0.01, "n2": 0.01, "B": 0.1}
    judged = identify.unidentifiable(fit(values, stderr, {("P2", "n2"): sign * 0.9901}))
    assert set(judged) == {"P2", "n2"}
    assert f"correlation {sign * 0.9901:+.4f} with n2" in judged["P2"]
    assert identify.unidentifiable(fit(values, stderr, {("P2", "n2"): sign * 0.9899})) == {}


def test_no_stderr_is_unidentifiable():
    judged = identify.unidentifiable(fit({"N0": 0.5, "A": 1e-3}, {"N0": None, "A": 1e-5}))
    assert set(judged) == {"N0"}
    assert "no standard error" in judged["N0"]


def test_a_correlation_that_is_not_a_number_is_unidentifiable():
    judged = identify.unidentifiable(fit({"N0": 0.5, "S": -2.0}, {"N0": 0.01, "S": 0.1},
                                         {("N0", "S"): float("nan")}))
    assert set(judged) == {"N0", "S"}


# SECOND SLOPE LEFT OUT

def test_an_unidentifiable_second_slope_is_refitted_with_one_slope_and_judged_again():
    two = fit({"B": 2.0, "P1": 0.01, "n1": 0.5, "P2": 0.1, "n2": 0.1, "S": -2.0},
              {"B": 0.1, "P1": 1e-4, "n1": 1e-3, "P2": 0.8, "n2": 0.01, "S": 0.1},
              fixed={"a": 1e-4, "P": 2})
    one = fit({"B": 2.0, "P1": 0.01, "n1": 0.5}, {"B": 0.1, "P1": 1e-4, "n1": 0.6},
              fixed={"a": 1e-4, "P": 2}, slopes=1)
    settled = identify.settle("HCD", two, lambda: one)
    assert settled.final is one
    assert set(settled.left_out) == {"P2", "n2", "S"}
    assert settled.left_out["P2"] == "stderr 0.8 exceeds the value 0.1"
    assert set(settled.unidentifiable) == {"n1"}      # judged again on the one-slope fit


def test_an_identifiable_second_slope_is_kept():
    two = fit({"A": 1e-3, "N0": 0.03, "S": -2.0}, {"A": 1e-5, "N0": 1e-3, "S": 0.1})
    settled = identify.settle("NBTI", two, lambda: pytest.fail("no refit wanted"))
    assert settled.final is two and settled.left_out == {}


def stub_rows(vgs_v, vds_v, t_s):
    rows = [dict(vgs_v=g, vds_v=d, t_s=t, temp_c=25.0) for g, d, t in itertools.product(vgs_v, vds_v, t_s)]
    frame = pd.DataFrame(rows)
    return frame.assign(vth_v=0.77, vdsat_v=0.26 * frame["vgs_v"] - 0.085)


def test_data_short_of_the_knee_give_a_one_slope_refit():
    frame = stub_rows([1.2, 1.5, 1.8], [1.2, 1.8], np.logspace(0, 5, 11))
    age = models.hcd_age(frame, 1e-4, 2, 2.0)
    shift = models.hcd_shift(age, 6e-3, 0.5, 9.51, 0.1, -4.0)       # the knee at 1e8 V^2 s
    frame["dvth_v"] = shift * np.exp(0.03 * np.random.default_rng(3).standard_normal(len(frame)))
    settled = identify.hcd_at(frame, 1e-4, 2)
    assert settled.final.slopes == 1
    assert set(settled.left_out) == {"P2", "n2", "S"}
    assert settled.unidentifiable == {}
    assert set(settled.final.stderr) == {"B", "P1", "n1"}


def test_nbti_data_short_of_saturation_give_a_one_slope_refit():
    frame = pd.DataFrame([dict(vgs_v=1.8, temp_c=T, t_s=t) for T in (25.0, 125.0)
                          for t in np.logspace(0, 5, 11)])
    shift = models.nbti_shift(models.t_eff(frame, 0.1, 25.0), 1.5e-3, 0.17, 0.5, -4.0)
    frame["dvth_v"] = shift * np.exp(0.03 * np.random.default_rng(3).standard_normal(len(frame)))
    settled = identify.nbti(frame, 0.1, 25.0)
    assert settled.final.slopes == 1
    assert set(settled.left_out) == {"N0", "S"}
    assert set(settled.final.stderr) == {"A"}


# FRAGMENT AND PROFILE

def hcd_outcome(one_slope: bool):
    fixed = {"a": 1e-4, "P": 2}
    two = fit({"B": 2.0012, "P1": 0.0201, "n1": 0.4987, "P2": 0.0299, "n2": 0.1003, "S": -1.98},
              {"B": 0.0031, "P1": 2e-4, "n1": 2e-3, "P2": 1e-3, "n2": 5e-3, "S": 0.12}, fixed=fixed)
    if not one_slope:
        settled = identify.Settled("HCD", two, None, {}, {}, {})
    else:
        one = fit({"B": 2.0012, "P1": 0.0201, "n1": 0.4987}, {"B": 0.0031, "P1": 2e-4, "n1": 2e-3},
                  fixed=fixed, slopes=1)
        left = {"P2": "stderr 0.8 exceeds the value 0.1", "n2": "correlation -0.9990 with P2",
                "S": "correlation +0.9950 with P2"}
        settled = identify.Settled("HCD", two, one, left, {}, left)
    return identify.HcdOutcome({1: settled, 2: settled, 20: settled}, 2)


def hcd_frame():
    frame = stub_rows([1.5], [1.8], [10.0, 1000.0])
    return frame.assign(dvth_v=0.01)


def nbti_settled():
    fixed = {"n": 0.17, "Ea_eV": 0.1, "T_ref_c": 25.0}
    one = fit({"A": 1.5012e-3}, {"A": 6.2e-6}, fixed=fixed, slopes=1)
    two = fit({"A": 1.5e-3, "N0": 1e10, "S": -0.17}, {"A": 1e-5, "N0": None, "S": 2.7}, fixed=fixed)
    left = {"N0": "no standard error (lmfit found no covariance)", "S": "stderr 2.7 exceeds the value -0.17"}
    return identify.Settled("NBTI", two, one, left, {}, left)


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
    assert "# N0 unidentifiable: no standard error" in text
    # the largest stress time, 1e5 s at 125 C, scaled to 25 C with Ea 0.1 eV
    assert nbti["t_max_s"] == pytest.approx(1e5 * np.exp(0.1 / 8.617333262e-5 * (1 / 298.15 - 1 / 398.15)),
                                            rel=1e-9)


def test_a_one_slope_fragment_comments_out_the_second_slope():
    text = fragment.fragment_text(fragment.hcd_sections(hcd_outcome(one_slope=True), hcd_frame()))
    shift = tomllib.loads(text)["hci"]["shift"]
    assert set(shift) == {"P1", "n1", "AGE_max"}
    assert "# P2 unidentifiable: stderr 0.8 exceeds the value 0.1" in text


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
