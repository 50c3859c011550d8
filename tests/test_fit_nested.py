import math

import numpy as np
import pytest

from bondbreak.fit import models, nested, slopes


def test_f_statistic_against_a_hand_calculation():
    # ((2.0 - 1.0) / 2 added parameters) / (1.0 / (20 rows - 5 parameters)) = 0.5 / (1 / 15) = 7.5
    assert nested.f_statistic(2.0, 1.0, 2, 20, 5) == pytest.approx(7.5, rel=1e-12)


def test_a_two_slope_fit_worse_than_one_slope_gains_nothing():
    assert nested.f_statistic(1.0, 1.0 + 1e-9, 2, 20, 5) == 0.0
    assert nested.f_statistic(1e-3, 0.0, 2, 20, 5) == math.inf
    assert nested.f_statistic(0.0, 0.0, 2, 20, 5) == 0.0


@pytest.mark.parametrize("draws, exceed, kept", [(99, 0, True), (99, 1, False), (98, 0, False)])
def test_the_slope_is_kept_only_when_every_one_of_99_draws_stays_below_the_data(draws, exceed, kept):
    result = nested.Nested(F=10.0, draws=draws, exceed=exceed, failed=0, extra=2)
    assert result.kept is kept
    assert result.p == pytest.approx((1 + exceed) / (1 + draws), rel=1e-12)


def test_the_level_is_one_in_a_hundred():
    assert nested.LEVEL == pytest.approx(0.01, rel=1e-12)


def axis_of(shift, sigma=0.03, seed=5):
    """Rows of one VDS - VDSAT spread at ln AGE from -8 to 6 (AGE 3e-4 to 400)."""
    base = np.linspace(-8.0, 6.0, 40)
    drive = np.resize([0.9, 1.2, 1.5], 40)
    age = np.exp(base + 2.0 * drive)
    noise = np.exp(sigma * np.random.default_rng(seed).standard_normal(40))
    return slopes.Axis("HCD", base, drive, np.log(shift(age) * noise))


def one_and_two(axis, S=-2.0):
    one = slopes.fit_one(axis)
    return one, slopes.fit_two("test", axis, one, S, False)


def test_one_slope_data_leave_the_second_slope_out():
    axis = axis_of(lambda age: models.hcd_shift(age, 0.01, 0.45))
    one, two = one_and_two(axis)
    result = nested.test("test", axis, one, two, -2.0, False, None, None)
    assert not result.kept and result.exceed == 1 and result.draws < nested.BOOTSTRAP_DRAWS


def test_two_slope_data_keep_the_second_slope():
    axis = axis_of(lambda age: models.hcd_shift(age, 0.01, 0.45, 0.03, 0.1, -2.0))   # knee 23.2
    one, two = one_and_two(axis)
    result = nested.test("test", axis, one, two, -2.0, False, None, None)
    assert result.kept and result.draws == 99 and result.exceed == 0 and result.failed == 0


def test_a_draw_that_does_not_fit_counts_against_the_slope(monkeypatch):
    axis = axis_of(lambda age: models.hcd_shift(age, 0.01, 0.45, 0.03, 0.1, -2.0))
    one, two = one_and_two(axis)

    def no_fit(*args, **kwargs):
        raise models.FitError("test: did not converge from any of 4 starts")
    monkeypatch.setattr(slopes, "fit_two", no_fit)
    result = nested.test("test", axis, one, two, -2.0, False, None, None)
    assert (result.draws, result.exceed, result.failed, result.kept) == (1, 1, 1, False)
    assert "1 of them with no converged two-slope fit, stopped after 1 draws" in result.sentence()


def test_the_draws_are_the_same_on_every_run():
    axis = axis_of(lambda age: models.hcd_shift(age, 0.01, 0.45, 0.03, 0.1, -2.0))
    one, two = one_and_two(axis)
    first = nested.test("test", axis, one, two, -2.0, False, None, None)
    assert nested.test("test", axis, one, two, -2.0, False, None, None) == first
