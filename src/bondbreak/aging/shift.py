from __future__ import annotations

import math

K_B_EV = 8.617333262e-5   # Boltzmann constant, eV/K


def _check_shape(S: float) -> None:
    if not S < 0:
        raise ValueError(f"the shape factor S must be negative (Eq. 11), got {S}")


# Eq. 11: dP(AGE) = [(P1 AGE^n1)^S + (P2 AGE^n2)^S]^(1/S), S < 0, so the smaller term rules
def eq11(age: float, P1: float, n1: float, P2: float, n2: float, S: float) -> float:
    _check_shape(S)
    if age < 0:
        raise ValueError(f"AGE must not be negative, got {age}")
    if age == 0:
        return 0.0
    a, b = P1 * age ** n1, P2 * age ** n2
    if a <= 0 or b <= 0:
        return 0.0   # a zero slope: no shift by that mechanism
    return (a ** S + b ** S) ** (1 / S)


# Eq. 11 with n2 = 0 and P2 = N0: the shift saturates at N0
def nbti(t_eff_s: float, A: float, n: float, N0: float, S: float) -> float:
    _check_shape(S)
    if t_eff_s < 0:
        raise ValueError(f"stress time must not be negative, got {t_eff_s}")
    if t_eff_s == 0 or A == 0:
        return 0.0
    return ((A * t_eff_s ** n) ** S + N0 ** S) ** (1 / S)


def arrhenius(temp_c: float, Ea_eV: float, T_ref_c: float) -> float:
    T, Tr = temp_c + 273.15, T_ref_c + 273.15
    return math.exp(-Ea_eV / K_B_EV * (1 / T - 1 / Tr))
