import math

import numpy as np
import pandas as pd
import pytest

from bondbreak.fit import models


def one_row(**over):
    row = dict(vgs_v=1.5, vds_v=1.8, vth_v=0.77, vdsat_v=0.30, t_s=1000.0, temp_c=25.0, dvth_v=0.01)
    row.update(over)
    return pd.DataFrame([row])


# HAND CALCULATIONS

def test_age_of_one_row_against_a_hand_calculation():
    # Eq. 9: 1e-4 x (1.5 - 0.77)^2 x exp(2 x (1.8 - 0.30)) = 1e-4 x 0.5329 x 20.0855 = 1.07036e-3 per s
    age = models.hcd_age(one_row(), a=1e-4, P=2, B=2.0)
    assert age[0] == pytest.approx(1.07036, rel=1e-5)


def test_shift_of_one_row_on_the_fit_path_against_a_hand_calculation():
    # Eq. 11 at AGE 1.07036: 0.02 x 1.07036^0.5 = 0.020692 and 0.03 x 1.07036^0.1 = 0.030205,
    # (0.020692^-2 + 0.030205^-2)^-1/2 = 0.017070 V
    model = models._hcd_model(one_row(), a=1e-4, P=2)
    v = dict(B=2.0, log10_P1=math.log10(0.02), n1=0.5, log10_P2=math.log10(0.03), n2=0.1, S=-2.0)
    assert model(v)[0] == pytest.approx(0.017070, rel=1e-4)
    one = dict(B=2.0, log10_P1=math.log10(0.02), n1=0.5)
    assert model(one)[0] == pytest.approx(0.020692, rel=1e-4)


def test_nbti_of_one_row_against_a_hand_calculation():
    # t_eff = 1000 s x exp(0.1 eV / k (1/298.15 - 1/358.15)) = 1919.47 s at 25 C from 85 C;
    # A t^n = 5e-3 x 1919.47^0.17 = 0.018076; with N0 = 0.03, S = -2: 0.015483 V
    row = one_row(temp_c=85.0)
    t = models.t_eff(row, Ea_eV=0.1, T_ref_c=25.0)
    assert t[0] == pytest.approx(1919.47, rel=1e-5)
    model = models._nbti_model(t)
    assert model(dict(log10_A=math.log10(5e-3), n=0.17, log10_N0=math.log10(0.03), S=-2.0))[0] \
        == pytest.approx(0.015483, rel=1e-4)
    assert model(dict(log10_A=math.log10(5e-3), n=0.17))[0] == pytest.approx(0.018076, rel=1e-4)


# BOUNDS

@pytest.mark.parametrize("start", [1.0, 0.0, -1e-9, -50.0])
def test_bounds_keep_S_negative(start):
    hcd = models._hcd_params(2.0, -2.0, 0.5, (-1.5, 0.1, start))["S"]
    nbti = models._nbti_params(-2.0, 0.17, False, (-1.5, start))["S"]
    for p in (hcd, nbti):
        assert p.max < 0
        assert p.min <= p.value <= p.max


def test_exponents_are_bounded_above_zero():
    p = models._hcd_params(2.0, -2.0, -0.3, (-1.5, 0.0, -2.0))
    assert p["n1"].min > 0 and p["n2"].min > 0
    assert p["n1"].value > 0 and p["n2"].value > 0


# ROWS THE MODEL CANNOT TAKE

def test_a_row_in_the_linear_region_fails_naming_its_line():
    frame = pd.concat([one_row(), one_row(vds_v=0.25)], ignore_index=True).assign(line=[2, 3])
    with pytest.raises(models.RowError, match="line 3: VDS 0.25 V is not above VDSAT"):
        models.fit_hcd_one(frame, 1e-4, 2)


def test_a_row_below_threshold_fails_naming_its_row():
    frame = pd.concat([one_row(), one_row(vgs_v=0.7)], ignore_index=True)
    with pytest.raises(models.RowError, match="row 2: VGS 0.7 V is not above Vth"):
        models.check_hcd_rows(frame)


@pytest.mark.parametrize("column, value, words", [("dvth_v", 0.0, "dvth_v = 0"),
                                                  ("t_s", 0.0, "t_s = 0"),
                                                  ("vth_v", float("nan"), "vth_v is nan")])
def test_a_row_without_a_shift_or_with_a_nan_fails_naming_it(column, value, words):
    frame = one_row(**{column: value})
    with pytest.raises(models.RowError, match=words):
        models.check_hcd_rows(frame)


def test_a_missing_column_fails_naming_it():
    with pytest.raises(models.RowError, match="no column vdsat_v"):
        models.check_hcd_rows(one_row().drop(columns="vdsat_v"))


# CONVERGENCE

def test_a_fit_that_does_not_converge_raises_naming_the_fit(monkeypatch):
    monkeypatch.setattr(models, "_minimize", lambda *args: None)
    frame = pd.concat([one_row(t_s=t, dvth_v=1e-3 * t ** 0.5) for t in (1, 10, 100, 1000)])
    with pytest.raises(models.FitError, match="HCD P = 2, one slope: did not converge"):
        models.fit_hcd_one(frame, 1e-4, 2)
    with pytest.raises(models.FitError, match="NBTI, one slope: did not converge"):
        models.fit_nbti_one(frame, 0.1, 25.0)


def test_too_few_rows_for_two_slopes_fail_naming_the_fit():
    frame = pd.concat([one_row(t_s=t, dvth_v=1e-3 * t ** 0.5) for t in (1, 10, 100, 1000, 1e4)])
    with pytest.raises(models.FitError, match="HCD P = 2, two slopes: 5 rows for 6 parameters"):
        models.fit_hcd_two(frame, 1e-4, 2)


# MECHANISM PICK

def test_pick_is_the_least_reduced_chi_square_in_both_orders():
    assert models.pick_mechanism({1: 0.5, 2: 0.01, 20: 0.02}) == 2
    assert models.pick_mechanism({1: 0.5, 2: 0.02, 20: 0.01}) == 20
    assert models.pick_mechanism({1: 0.001, 2: 0.02, 20: 0.01}) == 1


def test_pick_fails_on_a_tie_or_a_figure_that_is_not_finite():
    with pytest.raises(models.FitError, match="tie"):
        models.pick_mechanism({1: 0.5, 2: 0.01, 20: 0.01})
    with pytest.raises(models.FitError, match="P = 20 has reduced chi-square nan"):
        models.pick_mechanism({1: 0.5, 2: 0.01, 20: float("nan")})
    with pytest.raises(models.FitError, match="no fit"):
        models.pick_mechanism({})


# ONE-SLOPE FIT

def test_one_slope_data_are_recovered_exactly():
    rows = [one_row(vgs_v=vgs, vds_v=vds, t_s=t) for vgs in (1.2, 1.8) for vds in (1.2, 1.8)
            for t in (1.0, 100.0, 1e4)]
    frame = pd.concat(rows, ignore_index=True)
    age = models.hcd_age(frame, 1e-4, 2, 1.5)
    frame["dvth_v"] = 0.01 * age ** 0.4
    fit = models.fit_hcd_one(frame, 1e-4, 2)
    assert fit.values["B"] == pytest.approx(1.5, rel=1e-9)
    assert fit.values["P1"] == pytest.approx(0.01, rel=1e-9)
    assert fit.values["n1"] == pytest.approx(0.4, rel=1e-9)
    assert np.max(np.abs(fit.residual)) < 1e-9


def test_a_near_tie_of_reduced_chi_square_is_a_tie_just_inside_and_not_just_outside():
    with pytest.raises(models.FitError, match="tie"):
        models.pick_mechanism({1: 0.0866, 2: 0.0866 * (1 + 0.9e-6), 20: 0.5})
    assert models.pick_mechanism({1: 0.0866, 2: 0.0866 * (1 + 1.1e-6), 20: 0.5}) == 1
    assert models.pick_mechanism({2: 0.0866 * (1 + 1.1e-6), 1: 0.0866, 20: 0.5}) == 1
