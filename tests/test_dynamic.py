import math

import numpy as np
import pytest

from bondbreak.aging import dynamic, shift
from bondbreak.aging.dynamic import Dynamic, Times

DYN = Dynamic(r_h=0.5, r_e=1.0, v_h=1.2)
VTH, VDSAT = 0.4, 0.3
STEP = 0.1e-12
TWO_SLOPE = {"P1": 3.1e-4, "n1": 0.5, "P2": 0.0122, "n2": 0.1, "S": -2.0}


# HAND WAVEFORM
# VG rises 0 -> 1.8 V and VD falls 1.8 -> 0.2 V over 100 ps, VS = 0, Vth 0.4 V and VDSAT 0.3 V:
# VG = 0.018 t and VD = 1.8 - 0.016 t (t in ps)
def ramp(step=STEP):
    t = np.arange(0.0, 100e-12 + step / 2, step)
    ps = t * 1e12
    vg, vd = 0.018 * ps, 1.8 - 0.016 * ps
    n = len(t)
    return t, vg, vd, np.zeros(n), np.full(n, VTH), np.full(n, VDSAT)


def hand_times():
    counted = (1.5 / 0.016) - (0.4 / 0.018)                   # VDS > 0.3 until 93.75, VGS > 0.4 from 22.2
    hole = min(0.9 / 0.026, 0.6 / 0.016) - 0.4 / 0.018        # r <= 0.5 until 34.6, VDS >= 1.2 until 37.5
    electron = 1.5 / 0.016 - 1.8 / 0.034                      # r >= 1 from 52.9
    return hole * 1e-12, electron * 1e-12, counted * 1e-12


def ramp_times(dyn=DYN, step=STEP):
    t, *v = ramp(step)
    return dynamic.times(t, *dynamic.classes(*v, dyn), 0.0, t[-1])


def test_hand_waveform_times_and_share():
    # each class's time and nu against the hand figures above (12.4, 40.8 and 71.5 ps, nu 0.173)
    got = ramp_times(step=1e-12)
    th, te, tc = hand_times()
    assert got.hole_s == pytest.approx(th, abs=1e-15)
    assert got.electron_s == pytest.approx(te, abs=1e-15)
    assert got.counted_s == pytest.approx(tc, abs=1e-15)
    assert dynamic.neutralised_share(got) == pytest.approx(th / tc, rel=1e-4)
    assert 0.17 < th / tc < 0.18


def test_hand_waveform_swapped_classes_differ():
    # the classes are unequal here, so swapping them or doubling one misses the hand figures
    got = ramp_times()
    th, te, _ = hand_times()
    assert abs(got.hole_s - te) > 20e-12 and abs(2 * got.hole_s - th) > 10e-12


def test_without_dynamic_section_only_counted_time():
    got = ramp_times(dyn=None)
    assert (got.hole_s, got.electron_s) == (0.0, 0.0)
    assert got.counted_s == pytest.approx(hand_times()[2], abs=1e-15)


# LIMITS
def one_instant(vgs, vds, dyn=DYN):
    margins = dynamic.classes([vgs], [vds], [0.0], [VTH], [VDSAT], dyn)
    return tuple(bool(m[0] > 0) for m in margins)


@pytest.mark.parametrize("vgs, vds, hole, electron", [
    (0.5 * 1.6 * (1 - 1e-6), 1.6, True, False),     # r just below r_h
    (0.5 * 1.6 * (1 + 1e-6), 1.6, False, False),    # r just above r_h
    (0.55, 1.2 * (1 + 1e-6), True, False),          # VDS just above v_h
    (0.55, 1.2 * (1 - 1e-6), False, False),         # VDS just below v_h
    (1.0 * (1 + 1e-6), 1.0, False, True),           # r just above r_e
    (1.0 * (1 - 1e-6), 1.0, False, False),          # r just below r_e
])
def test_instants_on_each_side_of_the_limits(vgs, vds, hole, electron):
    assert one_instant(vgs, vds) == (True, hole, electron)


def test_uncounted_instant_is_in_no_class():
    # VGS below Vth at a high drain, and VDS below VDSAT at a high gate
    assert one_instant(0.39, 1.8) == (False, False, False)
    assert one_instant(1.8, 0.29) == (False, False, False)


def test_moving_r_h_across_the_least_ratio_moves_nu_by_a_step_share():
    # the trajectory's least counted VGS/VDS is 0.4 / 1.4444 at 22.2 ps; r_h swept across it in fine
    # steps takes nu from 0 up without any jump larger than one 1 ps step's share, never to 1/2
    r_min = 0.4 / (1.8 - 0.016 * 0.4 / 0.018)
    t, *v = ramp(step=1e-12)
    nus = []
    for r_h in np.linspace(r_min * 0.99, r_min * 1.2, 300):
        x = dynamic.times(t, *dynamic.classes(*v, Dynamic(r_h, 1.0, 1.2)), 0.0, t[-1])
        nus.append(dynamic.neutralised_share(x))
    step_share = 1e-12 / hand_times()[2]
    assert nus[0] == 0.0 and nus[-1] > 3 * step_share
    assert np.all(np.diff(nus) >= 0)
    assert np.max(np.diff(nus)) < step_share


def test_class_time_is_continuous_in_v_h():
    # with r_h = 0.9 the hot-hole class runs from 22.2 ps until VDS falls to v_h = 1.32 V at 30 ps;
    # v_h 1 uV higher ends it 62.5 fs sooner, not a whole step
    t, *v = ramp(step=1e-12)
    a = dynamic.times(t, *dynamic.classes(*v, Dynamic(0.9, 1.0, 1.32)), 0.0, t[-1]).hole_s
    b = dynamic.times(t, *dynamic.classes(*v, Dynamic(0.9, 1.0, 1.32 + 1e-6)), 0.0, t[-1]).hole_s
    assert a == pytest.approx((30 - 0.4 / 0.018) * 1e-12, abs=1e-16)
    assert a - b == pytest.approx(1e-6 / 0.016 * 1e-12, rel=1e-3)


# NU
@pytest.mark.parametrize("hole, electron", [(2e-12, 5e-12), (5e-12, 2e-12)])
def test_nu_takes_the_lesser_class_in_both_orders(hole, electron):
    assert dynamic.neutralised_share(Times(hole, electron, 10e-12)) == pytest.approx(0.2)


def test_nu_at_most_one_half():
    assert dynamic.neutralised_share(Times(5e-12, 5e-12, 10e-12)) == 0.5
    assert dynamic.neutralised_share(Times(0.0, 0.0, 0.0)) == 0.0


@pytest.mark.parametrize("x, words", [
    (Times(-1e-12, 1e-12, 5e-12), "tau_h"),
    (Times(1e-12, math.nan, 5e-12), "tau_e"),
    (Times(1e-12, 1e-12, math.inf), "tau_c"),
    (Times(3e-12, 3e-12, 5e-12), "exceeds tau_c"),
])
def test_garbled_times_fail(x, words):
    with pytest.raises(ValueError, match=words):
        dynamic.neutralised_share(x)


def test_walk_times_weigh_edges():
    edges = [Times(1.0, 2.0, 4.0), Times(0.5, 0.0, 1.0)]
    assert dynamic.walk_times(edges, (2.0, 0.5)) == Times(2.25, 4.0, 8.5)
    with pytest.raises(ValueError, match="2 edges' times for 1 weights"):
        dynamic.walk_times(edges, (1.0,))


# SHIFT
def test_nu_zero_gives_exactly_the_static_shift():
    for age in (0.0, 1e2, 2.6e5, 1e9):
        assert dynamic.corrected_shift(age, TWO_SLOPE, 0.0) == shift.hcd_shift(age, TWO_SLOPE)


def test_one_slope_profile_gets_no_change():
    one = {"P1": 3.1e-4, "n1": 0.5}
    for nu in (0.0, 0.2, 0.5):
        assert dynamic.corrected_shift(2.6e5, one, nu) == pytest.approx(shift.hcd_shift(2.6e5, one),
                                                                        rel=1e-15)


def test_corrected_shift_by_hand():
    # AGE 2.6e5: first term 0.158069, second 0.042447, Eq. 11 0.040996; nu 0.145 -> 0.057971
    age, nu = 2.6e5, 0.145
    first = 3.1e-4 * age ** 0.5
    second = 0.0122 * age ** 0.1
    static = (first ** -2 + second ** -2) ** -0.5
    assert static == pytest.approx(0.040996, rel=1e-4)
    assert dynamic.corrected_shift(age, TWO_SLOPE, nu) == pytest.approx(0.855 * static + 0.145 * first,
                                                                         rel=1e-12)
    assert dynamic.corrected_shift(age, TWO_SLOPE, nu) == pytest.approx(0.057971, rel=1e-4)


def test_correction_never_lowers_a_shift():
    rng = np.random.default_rng(30)
    for _ in range(500):
        params = {"P1": 10 ** rng.uniform(-6, -2), "n1": rng.uniform(0.2, 0.8),
                  "P2": 10 ** rng.uniform(-3, 0), "n2": rng.uniform(0.01, 0.2), "S": -rng.uniform(0.5, 4)}
        age, nu = 10 ** rng.uniform(-2, 12), rng.uniform(0, 0.5)
        assert dynamic.corrected_shift(age, params, nu) >= shift.hcd_shift(age, params) * (1 - 1e-12)


@pytest.mark.parametrize("nu", [-0.01, 1.01, math.nan])
def test_nu_outside_its_range_fails(nu):
    with pytest.raises(ValueError, match="nu"):
        dynamic.corrected_shift(1e4, TWO_SLOPE, nu)


# QUASI-SATURATION
def test_local_slope_far_past_and_below_the_knee():
    assert dynamic.local_slope(1e12, TWO_SLOPE, 0.0) == pytest.approx(0.1, abs=1e-3)
    assert dynamic.local_slope(1e-2, TWO_SLOPE, 0.0) == pytest.approx(0.5, abs=1e-3)
    assert dynamic.local_slope(1e12, TWO_SLOPE, 1.0) == pytest.approx(0.5, rel=1e-12)


def test_local_slope_against_a_finite_difference():
    age, nu, h = 2.6e5, 0.145, 1e-5
    up = math.log(dynamic.corrected_shift(age * math.exp(h), TWO_SLOPE, nu))
    down = math.log(dynamic.corrected_shift(age * math.exp(-h), TWO_SLOPE, nu))
    assert dynamic.local_slope(age, TWO_SLOPE, nu) == pytest.approx((up - down) / (2 * h), rel=1e-6)


def test_quasi_saturation_lost_by_a_large_share():
    # far past the knee: static slope near n2 (saturated); nu = 1/2 brings the first slope back
    assert dynamic.quasi_saturated(1e9, TWO_SLOPE, 0.0)
    assert not dynamic.quasi_saturated(1e9, TWO_SLOPE, 0.5)
    assert not dynamic.quasi_saturated(1e9, {"P1": 3.1e-4, "n1": 0.5}, 0.0)
