import math

import pytest

from bondbreak.aging import shift


def test_eq11_follows_the_first_slope_at_small_age_and_the_second_at_large():
    p = dict(P1=1e-3, n1=0.5, P2=0.05, n2=0.1, S=-4.0)
    small, large = 1.0, 1e12
    assert shift.eq11(small, **p) == pytest.approx(1e-3 * small ** 0.5, rel=1e-3)
    assert shift.eq11(large, **p) == pytest.approx(0.05 * large ** 0.1, rel=1e-3)
    # where the two terms are equal the result is 2^(1/S) of either
    cross = (0.05 / 1e-3) ** (1 / (0.5 - 0.1))
    assert shift.eq11(cross, **p) == pytest.approx(1e-3 * cross ** 0.5 * 2 ** (1 / -4.0), rel=1e-9)


def test_nbti_power_law_then_n0():
    assert shift.nbti(1e3, A=1e-3, n=0.17, N0=0.5, S=-3) == pytest.approx(1e-3 * 1e3 ** 0.17, rel=1e-4)
    assert shift.nbti(1e40, A=1e-3, n=0.17, N0=0.5, S=-3) == pytest.approx(0.5, rel=1e-3)
    # halving the stress time in the power-law regime moves the shift by 2^0.17, about 12 %
    r = shift.nbti(2e8, A=1e-3, n=0.17, N0=5, S=-3) / shift.nbti(1e8, A=1e-3, n=0.17, N0=5, S=-3)
    assert r == pytest.approx(2 ** 0.17, rel=1e-3)


@pytest.mark.parametrize("S", [0.0, 1e-9, 2.0])
def test_shape_factor_just_past_its_limit_fails(S):
    with pytest.raises(ValueError, match="negative"):
        shift.eq11(1.0, 1e-3, 0.5, 0.05, 0.1, S)
    with pytest.raises(ValueError, match="negative"):
        shift.nbti(1.0, 1e-3, 0.17, 0.5, S)
    assert shift.eq11(1.0, 1e-3, 0.5, 0.05, 0.1, -1e-9) >= 0


def test_zero_age_and_zero_prefactor_give_no_shift():
    assert shift.eq11(0.0, 1e-3, 0.5, 0.05, 0.1, -2) == 0.0
    assert shift.nbti(1e8, 0.0, 0.17, 0.5, -2) == 0.0
    with pytest.raises(ValueError):
        shift.eq11(-1.0, 1e-3, 0.5, 0.05, 0.1, -2)


def test_arrhenius_by_hand():
    # Ea 0.1 eV, 85 C against 25 C
    want = math.exp(-0.1 / 8.617333262e-5 * (1 / 358.15 - 1 / 298.15))
    assert shift.arrhenius(85, 0.1, 25) == pytest.approx(want, rel=1e-12)
    assert shift.arrhenius(25, 0.1, 25) == 1.0
    assert shift.arrhenius(125, 0.1, 25) > shift.arrhenius(85, 0.1, 25)
