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


def hcd_shift(age: float, shift: dict) -> float:
    """dVth of an NMOS at `age` by a profile's [hci.shift]: Eq. 11, or its first term alone where the
    profile has one slope."""
    if "P2" not in shift:
        if age < 0:
            raise ValueError(f"AGE must not be negative, got {age}")
        return shift["P1"] * age ** shift["n1"] if age > 0 else 0.0
    return eq11(age, shift["P1"], shift["n1"], shift["P2"], shift["n2"], shift["S"])


def nbti_shift(t_eff_s: float, nbti_params: dict) -> float:
    """dVth of a PMOS after `t_eff_s` by a profile's [nbti]: saturating toward N0, or the power law
    alone where the profile has one slope."""
    if "N0" not in nbti_params:
        if t_eff_s < 0:
            raise ValueError(f"stress time must not be negative, got {t_eff_s}")
        return nbti_params["A"] * t_eff_s ** nbti_params["n"] if t_eff_s > 0 else 0.0
    return nbti(t_eff_s, nbti_params["A"], nbti_params["n"], nbti_params["N0"], nbti_params["S"])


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
