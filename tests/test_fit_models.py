import math

import numpy as np
import pandas as pd
import pytest

from bondbreak.fit import models, slopes


def one_row(**over):
    row = dict(vgs_v=1.5, vds_v=1.8, vth_v=0.77, vdsat_v=0.30, t_s=1000.0, temp_c=25.0, dvth_v=0.01)
    row.update(over)
    return pd.DataFrame([row])


# HAND CALCULATIONS

def test_age_of_one_row_against_a_hand_calculation():
    # Eq. 9: 1e-4 x (1.5 - 0.77)^2 x exp(2 x (1.8 - 0.30)) = 1e-4 x 0.5329 x 20.0855 = 1.07036e-3 per s
    age = models.hcd_age(one_row(), a=1e-4, P=2, B=2.0)
    assert age[0] == pytest.approx(1.07036, rel=1e-5)


def two_rows(age, other=1.0, **over):
    """An axis of two rows at AGE `age` and `other` (B = 0 spans nothing: one VDS - VDSAT)."""
    base = np.log([age, other])
    return slopes.Axis("HCD", base, np.array([1.0, 1.0]), np.log([0.01, 0.01]))


def centred(axis, P1, n1, P2=None, n2=None, S=None):
    """Profile parameters in the fit's centred ones, by hand: ln Q1 = ln P1 + n1 L, the knee where
    P1 AGE^n1 = P2 AGE^n2, both taken from the centre L of the rows' ln AGE."""
    L = axis.centre(0.0)
    v = {"B": 0.0, "ln_Q1": math.log(P1) + n1 * L, "n1": n1}
    if P2 is not None:
        v.update(ln_knee=math.log(P2 / P1) / (n1 - n2) - L, n2=n2, S=S)
    return v


def test_shift_of_one_row_on_the_fit_path_against_a_hand_calculation():
    # Eq. 11 at AGE 1.07036: 0.02 x 1.07036^0.5 = 0.020692 and 0.03 x 1.07036^0.1 = 0.030205,
    # (0.020692^-2 + 0.030205^-2)^-1/2 = 0.017070 V; the second row, at AGE 50, moves the centre
    axis = two_rows(1.07036, 50.0)
    two, _ = slopes.log_shift(centred(axis, 0.02, 0.5, 0.03, 0.1, -2.0), axis, True)
    assert math.exp(two[0]) == pytest.approx(0.017070, rel=1e-4)
    one, _ = slopes.log_shift(centred(axis, 0.02, 0.5), axis, False)
    assert math.exp(one[0]) == pytest.approx(0.020692, rel=1e-4)


def test_profile_parameters_come_back_from_the_centred_ones():
    axis = two_rows(1.07036, 50.0)
    v = centred(axis, 0.02, 0.5, 0.03, 0.1, -2.0)
    s = slopes.solved(axis, v, ("ln_Q1", "n1", "ln_knee", "n2", "S"), True)
    values, _ = slopes.profile_values("HCD", axis, s)
    for name, want in dict(P1=0.02, n1=0.5, P2=0.03, n2=0.1, S=-2.0).items():
        assert values[name] == pytest.approx(want, rel=1e-12), name
    # the knee (0.03 / 0.02)^(1 / 0.4) = 2.7557 V^2 s
    assert slopes.knee_age(axis, s) == pytest.approx(1.5 ** 2.5, rel=1e-12)


def test_analytic_derivatives_match_central_differences():
    base = np.log([1e-3, 0.2, 3.0, 40.0, 900.0])
    axis = slopes.Axis("HCD", base, np.array([0.9, 1.1, 1.3, 1.0, 1.5]), np.zeros(5))
    v = {"B": 1.7, "ln_Q1": -4.0, "n1": 0.45, "ln_knee": 1.3, "n2": 0.12, "S": -2.5}
    _, d = slopes.log_shift(v, axis, True)
    for name in slopes.NAMES:
        h = 1e-6 * max(1.0, abs(v[name]))
        up, _ = slopes.log_shift({**v, name: v[name] + h}, axis, True)
        down, _ = slopes.log_shift({**v, name: v[name] - h}, axis, True)
        assert np.allclose(d[name], (up - down) / (2 * h), rtol=1e-6, atol=1e-9), name


def test_nbti_of_one_row_against_a_hand_calculation():
    # t_eff = 1000 s x exp(0.1 eV / k (1/298.15 - 1/358.15)) = 1919.47 s at 25 C from 85 C;
    # A t^n = 5e-3 x 1919.47^0.17 = 0.018076; with N0 = 0.03, S = -2: 0.015483 V
    row = one_row(temp_c=85.0)
    t = models.t_eff(row, Ea_eV=0.1, T_ref_c=25.0)
    assert t[0] == pytest.approx(1919.47, rel=1e-5)
    axis = slopes.Axis("NBTI", np.log([t[0], 10.0]), None, np.log([0.01, 0.01]))
    L = axis.centre()
    knee = math.log((0.03 / 5e-3) ** (1 / 0.17)) - L
    v = {"B": 0.0, "ln_Q1": math.log(5e-3) + 0.17 * L, "n1": 0.17, "ln_knee": knee, "n2": 0.0, "S": -2.0}
    assert math.exp(slopes.log_shift(v, axis, True)[0][0]) == pytest.approx(0.015483, rel=1e-4)
    assert math.exp(slopes.log_shift(v, axis, False)[0][0]) == pytest.approx(0.018076, rel=1e-4)
    values, _ = slopes.profile_values("NBTI", axis, slopes.solved(axis, v, ("ln_Q1", "ln_knee"), True))
    assert values["A"] == pytest.approx(5e-3, rel=1e-12) and values["N0"] == pytest.approx(0.03, rel=1e-12)


def test_a_profile_parameter_s_stderr_by_the_delta_method_against_a_hand_calculation():
    # one slope, n1 held: ln P1 = ln Q1 - n1 L, so se(P1) = P1 se(ln Q1)
    axis = slopes.Axis("NBTI", np.log([1.0, 100.0, 1e4]), None, np.log([0.010, 0.022, 0.045]))
    s = slopes.fit_one(axis, n_held=0.17)
    values, stderr = slopes.profile_values("NBTI", axis, s)
    assert stderr["A"] == pytest.approx(values["A"] * s.stderr["ln_Q1"], rel=1e-12)
    # ln Q1 is the mean of ln dVth - 0.17 u; its stderr is the residuals' spread over sqrt(3)
    r = s.log_fitted - axis.log_y
    assert s.stderr["ln_Q1"] == pytest.approx(math.sqrt(r @ r / 2) / math.sqrt(3), rel=1e-12)


# BOUNDS

def full_start(**over):
    return {"B": 2.0, "ln_Q1": -4.0, "n1": 0.5, "ln_knee": 1.0, "n2": 0.1, "S": -2.0, **over}


AXIS = slopes.Axis("HCD", np.log([1e-2, 1.0, 1e2]), np.array([1.0, 1.2, 1.4]), np.zeros(3))


@pytest.mark.parametrize("start", [1.0, 0.0, -1e-9, -50.0])
def test_bounds_keep_S_negative(start):
    p = slopes._parameters(AXIS, full_start(S=start), slopes.NAMES)["S"]
    assert p.max < 0
    assert p.min <= p.value <= p.max


def test_exponents_are_bounded_above_zero():
    p = slopes._parameters(AXIS, full_start(n1=-0.3, n2=0.0), slopes.NAMES)
    assert p["n1"].min > 0 and p["n2"].min > 0
    assert p["n1"].value > 0 and p["n2"].value > 0


def test_the_knee_may_lie_ten_decades_beyond_the_rows_and_no_further():
    p = slopes._parameters(AXIS, full_start(), slopes.NAMES)["ln_knee"]
    u = AXIS.u(2.0)
    decades = 10 * math.log(10)
    assert p.min == pytest.approx(u.min() - decades) and p.max == pytest.approx(u.max() + decades)


# ROWS THE MODEL CANNOT TAKE

def test_a_row_in_the_linear_region_fails_naming_its_line():
    frame = pd.concat([one_row(), one_row(vds_v=0.25)], ignore_index=True).assign(line=[2, 3])
    with pytest.raises(models.RowError, match="line 3: VDS 0.25 V is not above VDSAT"):
        models.check_hcd_rows(frame)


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


# NBTI ROWS

def nbti_row(vgs_v, vth_v=0.9):
    return pd.DataFrame([dict(vgs_v=vgs_v, temp_c=25.0, t_s=100.0, dvth_v=0.01, vth_v=vth_v)])


def test_an_nbti_row_just_above_vth_passes_and_just_below_fails_naming_it():
    models.check_nbti_rows(nbti_row(0.9 * (1 + 1e-6)))
    with pytest.raises(models.RowError, match=r"row 1: \|VGS\| 0.899999 V is not above \|Vth\| 0.9 V"):
        models.check_nbti_rows(nbti_row(0.9 * (1 - 1e-6)))


def test_an_nbti_row_is_judged_on_magnitudes():
    models.check_nbti_rows(nbti_row(-0.9 * (1 + 1e-6), vth_v=0.9))
    with pytest.raises(models.RowError, match="is not above"):
        models.check_nbti_rows(nbti_row(0.9 * (1 - 1e-6), vth_v=-0.9))


def test_nbti_rows_without_vth_fail():
    with pytest.raises(models.RowError, match="NBTI rows have no column vth_v"):
        models.check_nbti_rows(nbti_row(1.8).drop(columns="vth_v"))


# CONVERGENCE

def test_a_fit_that_does_not_converge_raises_naming_the_fit(monkeypatch):
    monkeypatch.setattr(slopes, "_solve", lambda *args: None)
    one = slopes.fit_one(AXIS.with_log_y(np.log([1e-3, 1e-2, 0.1])))
    with pytest.raises(models.FitError, match="HCD P = 2, two slopes: did not converge from any of 4 starts"):
        slopes.fit_two("HCD P = 2, two slopes", AXIS, one, -2.0, False)


def test_a_fit_with_no_degree_of_freedom_fails_naming_it():
    axis = AXIS.with_log_y(np.log([1e-3, 1e-2, 0.1]))
    with pytest.raises(models.FitError, match="HCD P = 2, one slope: 3 rows for 3 parameters"):
        slopes.as_fit("HCD P = 2, one slope", axis, slopes.fit_one(axis), {})


def test_one_slope_data_that_do_not_grow_fail_naming_the_fit():
    with pytest.raises(models.FitError, match="NBTI, one slope: the fitted exponent -0.5 is not above 0"):
        slopes.fit_one(slopes.Axis("NBTI", np.log([1.0, 100.0]), None, np.log([0.1, 0.01])),
                       name="NBTI, one slope")


# MECHANISM PICK

def test_pick_is_the_least_reduced_chi_square_in_both_orders():
    assert models.pick_mechanism({1: 0.5, 2: 0.01, 20: 0.02}) == 2
    assert models.pick_mechanism({1: 0.5, 2: 0.02, 20: 0.01}) == 20
    assert models.pick_mechanism({1: 0.001, 2: 0.02, 20: 0.01}) == 1


def test_pick_fails_on_a_tie_or_a_figure_that_is_not_finite():
    with pytest.raises(models.FitError, match="P = 2 and 20 tie at reduced chi-square 0.01$"):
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
    axis = slopes.hcd_axis(frame, 1e-4, 2)
    fit = slopes.as_fit("HCD P = 2, one slope", axis, slopes.fit_one(axis), {"a": 1e-4, "P": 2})
    assert fit.values["B"] == pytest.approx(1.5, rel=1e-9)
    assert fit.values["P1"] == pytest.approx(0.01, rel=1e-9)
    assert fit.values["n1"] == pytest.approx(0.4, rel=1e-9)
    assert np.max(np.abs(fit.residual)) < 1e-9


def test_a_near_tie_of_reduced_chi_square_is_a_tie_just_inside_and_not_just_outside():
    with pytest.raises(models.FitError, match="tie"):
        models.pick_mechanism({1: 0.0866, 2: 0.0866 * (1 + 0.9e-6), 20: 0.5})
    assert models.pick_mechanism({1: 0.0866, 2: 0.0866 * (1 + 1.1e-6), 20: 0.5}) == 1
    assert models.pick_mechanism({2: 0.0866 * (1 + 1.1e-6), 1: 0.0866, 20: 0.5}) == 1


@pytest.mark.parametrize("order", [(1, 2, 20), (20, 2, 1), (2, 20, 1)])
def test_a_tie_of_three_equal_fits_names_every_P_in_ascending_order(order):
    with pytest.raises(models.FitError, match="P = 1, 2 and 20 tie at reduced chi-square 0.0866$"):
        models.pick_mechanism({P: 0.0866 for P in order})


def test_a_near_tie_names_only_the_P_within_the_limit_of_the_least():
    redchi = {20: 0.0866 * (1 + 1.1e-6), 2: 0.0866 * (1 + 0.9e-6), 1: 0.0866}
    with pytest.raises(models.FitError, match="P = 1 and 2 tie"):
        models.pick_mechanism(redchi)
    assert models.pick_mechanism({20: 0.0866 * (1 + 1.1e-6), 1: 0.0866}) == 1
