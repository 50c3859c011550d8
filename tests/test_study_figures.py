import math

import numpy as np
import pytest

from bondbreak.study.figures import StudyError, a_for_P, duty_factor, finding, knee_age, knee_size, \
    past_knee, rage_dc, relative, vgs_ratio

VDD = 1.8
T = np.arange(101) * 1e-10                 # 0 to 10 ns in 0.1 ns steps
VGS = VDD * T / 10e-9                      # a ramp to VDD over 10 ns


def triangle(height, centre_s, base_s):
    return np.maximum(0.0, height * (1 - np.abs(T - centre_s) / (base_s / 2)))


# a triangle of height 2 and base 2 ns at 3 ns: VGS there is 0.54 V, ratio 0.3
RAGE = triangle(2.0, 3e-9, 2e-9)


# VGS RATIO

def test_vgs_ratio_at_the_triangle_peak():
    assert vgs_ratio(T, VGS, RAGE, (T[10], T[60]), VDD) == pytest.approx(0.3, rel=1e-9)


# a larger pulse outside the window is the wrong edge; inside it, it is the peak
def test_vgs_ratio_takes_the_peak_inside_the_window_only():
    rage = RAGE + triangle(5.0, 8e-9, 2e-9)
    assert vgs_ratio(T, VGS, rage, (T[10], T[60]), VDD) == pytest.approx(0.3, rel=1e-9)
    assert vgs_ratio(T, VGS, rage, (T[10], T[95]), VDD) == pytest.approx(0.8, rel=1e-9)
    smaller_late = triangle(5.0, 3e-9, 2e-9) + triangle(2.0, 8e-9, 2e-9)
    assert vgs_ratio(T, VGS, smaller_late, (T[10], T[95]), VDD) == pytest.approx(0.3, rel=1e-9)


# the window ends at or starts on the peak sample, or starts past it on the falling side
@pytest.mark.parametrize("window, ratio", [((10, 30), 0.3), ((30, 60), 0.3), ((35, 60), 0.35),
                                           ((10, 25), 0.25)])
def test_vgs_ratio_peak_at_the_window_edge(window, ratio):
    w = (T[window[0]], T[window[1]])
    assert vgs_ratio(T, VGS, RAGE, w, VDD) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("t, vgs, rage, window, vdd, words", [
    (T, VGS, RAGE, (T[30], T[30]), VDD, "is empty"),
    (T, VGS, RAGE, (T[60], T[10]), VDD, "is empty"),
    (T, VGS, RAGE, (T[30] + 1e-12, T[30] + 2e-12), VDD, "holds no sample"),
    (T, VGS, RAGE, (T[10], 11e-9), VDD, "outside the samples"),
    (T, VGS[:-1], RAGE, (T[10], T[60]), VDD, "unequal lengths"),
    (T, np.where(T > 5e-9, np.nan, VGS), RAGE, (T[10], T[60]), VDD, "vgs\\[51\\] = nan is not finite"),
    (T, VGS, np.zeros_like(T), (T[10], T[60]), VDD, "Rage is zero throughout the window"),
    (T, VGS, RAGE, (T[50], T[90]), VDD, "Rage is zero throughout the window"),
    (T, VGS, -RAGE, (T[10], T[60]), VDD, "is negative"),
    (T, VGS, RAGE, (T[10], T[60]), 0.0, "VDD 0.0 is not positive"),
    ([], [], [], (0, 1), VDD, "t is empty"),
    (T, VGS, RAGE, None, VDD, "is not a pair"),
])
def test_vgs_ratio_fails_naming_the_input(t, vgs, rage, window, vdd, words):
    with pytest.raises(StudyError, match=words):
        vgs_ratio(t, vgs, rage, window, vdd)


# DUTY FACTOR

# Rage_DC 4 over T = 10 ns against the triangle's 2 x 2 ns / 2: 4 x 10 / 2 = 20
def test_duty_factor_on_the_triangle():
    assert duty_factor(T, RAGE, 10e-9, 4.0) == pytest.approx(20.0, rel=1e-9)


# Rage is zero over 9.8 of the 10 ns: 4 x 10 / (2 x 0.2 / 2) = 200
def test_duty_factor_with_rage_zero_over_most_of_the_period():
    rage = triangle(2.0, 3e-9, 0.2e-9)
    assert duty_factor(T, rage, 10e-9, 4.0) == pytest.approx(200.0, rel=1e-9)


# the integral runs over [t[0], t[0] + T]: a pulse past the first period is not counted
def test_duty_factor_integrates_one_period_from_the_first_sample():
    rage = RAGE + triangle(5.0, 8e-9, 2e-9)
    assert duty_factor(T, rage, 6e-9, 4.0) == pytest.approx(4 * 6 / 2, rel=1e-9)
    assert duty_factor(T, rage, 10e-9, 4.0) == pytest.approx(4 * 10 / 7, rel=1e-9)


@pytest.mark.parametrize("rage, period_s, dc, words", [
    (np.zeros_like(T), 10e-9, 4.0, "integral of Rage over T = 1e-08 s is zero"),
    (RAGE, 0.0, 4.0, "period T 0.0 is not positive"),
    (RAGE, -10e-9, 4.0, "period T -1e-08 is not positive"),
    (RAGE, 10e-9, 0.0, "Rage_DC 0.0 is not positive"),
    (RAGE, 10e-9, math.nan, "Rage_DC nan is not finite"),
    (np.where(T > 5e-9, np.inf, RAGE), 10e-9, 4.0, "rage\\[51\\] = inf is not finite"),
    (RAGE, 10.1e-9, 4.0, "less than one period"),
    (RAGE[:-1], 10e-9, 4.0, "unequal lengths"),
])
def test_duty_factor_fails_naming_the_input(rage, period_s, dc, words):
    with pytest.raises(StudyError, match=words):
        duty_factor(T, rage, period_s, dc)


# RAGE_DC

# the largest Rage first and last in the sweep
@pytest.mark.parametrize("rage, at", [([3.0, 2.0, 1.0], 0.6), ([1.0, 2.0, 3.0], 1.8)])
def test_rage_dc_is_the_largest_and_where(rage, at):
    assert rage_dc([0.6, 1.2, 1.8], rage) == (3.0, at)


@pytest.mark.parametrize("vgs, rage, words", [
    ([], [], "vgs_sweep is empty"),
    ([0.6, 1.2], [1.0, math.nan], "rage_sweep\\[1\\] = nan is not finite"),
    ([0.6, 1.2], [0.0, 0.0], "zero over the whole VGS sweep"),
    ([0.6, 1.2], [1.0], "unequal lengths"),
])
def test_rage_dc_fails_naming_the_input(vgs, rage, words):
    with pytest.raises(StudyError, match=words):
        rage_dc(vgs, rage)


# A FOR P AND THE KNEE OF EQ. 11

def test_a_for_P_at_a_hand_point():
    assert a_for_P(1.0, 2, 20, 1.8, 0.45) == pytest.approx(1.35 ** -18, rel=1e-12)
    assert a_for_P(3.0, 2, 2, 1.8, 0.45) == 3.0


# every P has the profile's DC rate at VGS = VDS = VDD
@pytest.mark.parametrize("P", [1, 2, 20])
def test_a_for_P_keeps_the_dc_rate(P):
    assert a_for_P(0.7, 2, P, 1.8, 0.45) * 1.35 ** P == pytest.approx(0.7 * 1.35 ** 2, rel=1e-12)


def test_a_for_P_just_past_the_overdrive_limit():
    assert a_for_P(1.0, 2, 1, 0.45 + 1e-9, 0.45) == pytest.approx(1e-9, rel=1e-6)
    with pytest.raises(StudyError, match="VDD 0.45 V is not above Vth 0.45 V"):
        a_for_P(1.0, 2, 1, 0.45, 0.45)
    with pytest.raises(StudyError, match="a nan is not finite"):
        a_for_P(math.nan, 2, 1, 1.8, 0.45)


SHIFT = {"P1": 1e-4, "n1": 0.5, "P2": 0.1, "n2": 0.2, "S": -2.0}


# (0.1 / 1e-4)^(1 / 0.3) = 1e10, with the two terms given in either order
def test_knee_age_at_a_hand_point():
    assert knee_age(1e-4, 0.5, 0.1, 0.2) == pytest.approx(1e10, rel=1e-9)
    assert knee_age(0.1, 0.2, 1e-4, 0.5) == pytest.approx(1e10, rel=1e-9)


@pytest.mark.parametrize("args, words", [((1e-4, 0.5, 0.1, 0.5), "n1 = n2 = 0.5"),
                                         ((0.0, 0.5, 0.1, 0.2), "P1 0.0 is not positive"),
                                         ((1e-4, 0.5, math.nan, 0.2), "P2 nan is not finite")])
def test_knee_age_fails_naming_the_input(args, words):
    with pytest.raises(StudyError, match=words):
        knee_age(*args)


# both terms exactly 1024 at the knee, 2^40, so that the case at the knee rests on no rounding
EXACT = {"P1": 2.0 ** -10, "n1": 0.5, "P2": 1.0, "n2": 0.25, "S": -2.0}


@pytest.mark.parametrize("age, past", [(2.0 ** 40 * (1 + 1e-6), True), (2.0 ** 40 * (1 - 1e-6), False),
                                       (2.0 ** 40, False), (0.0, False)])
def test_past_knee_just_either_side(age, past):
    assert past_knee(age, EXACT) is past


def test_a_one_slope_profile_is_never_past_its_knee():
    assert past_knee(1e30, {"P1": 1e-4, "n1": 0.5}) is False


@pytest.mark.parametrize("age, shift, words", [
    (1e10, {"P1": 1e-4, "n1": 0.5, "P2": 0.1}, "P2 but no n2"),
    (math.nan, SHIFT, "AGE nan is not finite"),
    (-1.0, SHIFT, "AGE -1.0 is negative"),
])
def test_past_knee_fails_naming_the_input(age, shift, words):
    with pytest.raises(StudyError, match=words):
        past_knee(age, shift)


# SIZE TRADE-OFF

def test_relative_to_size_1():
    assert relative({1: 0.02, 2: 0.01, 4: 0.03}) == pytest.approx({1: 1.0, 2: 0.5, 4: 1.5})


@pytest.mark.parametrize("losses, words", [({2: 0.01, 4: 0.02}, "no loss at size 1"),
                                           ({1: 0.0, 2: 0.01}, "at size 1 is zero"),
                                           ({1: 0.02, 2: math.nan}, "loss at size 2 nan")])
def test_relative_fails_naming_the_input(losses, words):
    with pytest.raises(StudyError, match=words):
        relative(losses)


SIZES = (1, 2, 4, 8)
# drops 0.5, 0.2, 0.05 against rises 0.02, 0.04, 0.09: the knee is at 4
MAIN = {1: 1.0, 2: 0.5, 4: 0.3, 8: 0.25}
PRE = {1: 0.1, 2: 0.12, 4: 0.16, 8: 0.25}


def test_knee_size_on_relative_and_absolute_losses():
    assert knee_size(SIZES, MAIN, PRE) == 4
    scale = 0.013
    assert knee_size(SIZES, {s: v * scale for s, v in MAIN.items()},
                     {s: v * scale for s, v in PRE.items()}) == 4
    assert knee_size(SIZES, [MAIN[s] for s in SIZES], [PRE[s] for s in SIZES]) == 4


# drops 0.5, 0.25, 0.125; the 2 -> 4 rise is 0.25 plus or minus 1/1024, the others smaller
@pytest.mark.parametrize("step, knee", [(1 / 1024, 2), (0.0, None), (-1 / 1024, None)])
def test_knee_size_just_either_side_of_its_definition(step, knee):
    main = {1: 1.0, 2: 0.5, 4: 0.25, 8: 0.125}
    pre = {1: 0.0, 2: 0.125, 4: 0.375 + step}
    pre[8] = pre[4] + 0.0625
    assert knee_size(SIZES, main, pre) == knee


# two doublings that do not pay, in either order: the first is the knee
@pytest.mark.parametrize("pre, knee", [({1: 0.0, 2: 0.6, 4: 0.7, 8: 1.0}, 1),
                                       ({1: 0.0, 2: 0.1, 4: 0.2, 8: 1.0}, 4)])
def test_knee_size_is_the_first_doubling_that_does_not_pay(pre, knee):
    assert knee_size(SIZES, {1: 1.0, 2: 0.5, 4: 0.3, 8: 0.25}, pre) == knee


@pytest.mark.parametrize("sizes, main, pre, words", [
    ((1, 2, 3), MAIN, PRE, "not 1, 2, 4"),
    ((2, 4, 8), MAIN, PRE, "not 1, 2, 4"),
    ((1,), MAIN, PRE, "at least one doubling"),
    ((1, 2.0), MAIN, PRE, "size 2.0 is not a whole number"),
    (SIZES, {1: 1.0, 2: 0.5, 4: 0.3}, PRE, "main_loss has no loss at size 8"),
    (SIZES, MAIN, {**PRE, 4: math.nan}, "pre_loss at size 4 nan is not finite"),
    (SIZES, {**MAIN, 1: 0.0}, PRE, "inv_1 main driver's loss is zero"),
    (SIZES, MAIN, [0.1, 0.12], "pre_loss holds 2 losses for 4 sizes"),
])
def test_knee_size_fails_naming_the_input(sizes, main, pre, words):
    with pytest.raises(StudyError, match=words):
        knee_size(sizes, main, pre)


def test_finding_on_a_trade_off():
    f = finding(SIZES, MAIN, PRE)
    assert (f["main_falls"], f["pre_rises"], f["trade_off"], f["knee"], f["knee_in_range"]) == \
        (True, True, True, 4, True)
    assert f["sentence"] == ("On this profile the main driver's NMOS loss falls with size and the "
                             "pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.")


# the main driver's loss rises by 0.2 while the pre-driver's falls by 0.1: the knee is at 1
def test_finding_without_a_trade_off():
    f = finding(SIZES, {1: 1.0, 2: 1.2, 4: 1.5, 8: 2.0}, {1: 0.5, 2: 0.4, 4: 0.3, 8: 0.2})
    assert (f["main_falls"], f["pre_rises"], f["trade_off"], f["knee"], f["knee_in_range"]) == \
        (False, False, False, 1, False)
    assert f["sentence"] == ("On this profile the main driver's NMOS loss does not fall at every "
                             "doubling and the pre-driver's does not rise at every doubling; the knee "
                             "is at 1, outside the chapter's 2 to 4.")


def test_finding_without_a_knee():
    f = finding(SIZES, {1: 1.0, 2: 0.5, 4: 0.25, 8: 0.125}, {1: 0.1, 2: 0.11, 4: 0.12, 8: 0.13})
    assert (f["trade_off"], f["knee"], f["knee_in_range"]) == (True, None, False)
    assert f["sentence"].endswith("; no doubling up to 8 lowers the main driver's loss by less than "
                                  "it raises the pre-driver's, so there is no knee where the chapter "
                                  "puts one at 2 to 4.")


# the knee at 1, 2, 4 and 8: the ends of 2 to 4 are inside, the sizes next to them outside
@pytest.mark.parametrize("pre, knee, inside", [
    ({1: 0.0, 2: 0.6, 4: 0.7, 8: 0.8, 16: 0.9}, 1, False),         # 1 -> 2 drops 0.5, rises 0.6
    ({1: 0.0, 2: 0.01, 4: 0.3, 8: 0.4, 16: 0.5}, 2, True),         # 2 -> 4 drops 0.2, rises 0.29
    ({1: 0.0, 2: 0.01, 4: 0.02, 8: 0.2, 16: 0.3}, 4, True),        # 4 -> 8 drops 0.01, rises 0.18
    ({1: 0.0, 2: 0.01, 4: 0.02, 8: 0.025, 16: 0.04}, 8, False),    # 8 -> 16 drops 0.001, rises 0.015
])
def test_finding_knee_range_ends(pre, knee, inside):
    main = {1: 1.0, 2: 0.5, 4: 0.3, 8: 0.29, 16: 0.289}
    f = finding((1, 2, 4, 8, 16), main, pre)
    assert (f["knee"], f["knee_in_range"]) == (knee, inside)
