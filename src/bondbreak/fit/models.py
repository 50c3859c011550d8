from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import pandas as pd

from ..aging.rates import hcd_rate
from ..aging.shift import arrhenius, eq11, nbti

MECHANISMS = {1: "field-driven", 2: "EES", 20: "MVHR"}     # Eq. 9's P
N_NBTI = 0.17                   # Section 3.2

_eq11 = np.vectorize(eq11, otypes=[float])
_nbti = np.vectorize(nbti, otypes=[float])
_arrhenius = np.vectorize(arrhenius, otypes=[float])


class FitError(RuntimeError):
    """A fit that did not converge or gave no finite figure; the message names the fit."""


class RowError(ValueError):
    """A stress row the model cannot take; the message names the line."""


class InputError(ValueError):
    """A fit input that is missing or garbled, such as the S to hold; the message names it."""


@dataclass
class Fit:
    name: str               # e.g. "HCD P = 2, two slopes"
    mechanism: str          # HCD or NBTI
    slopes: int
    values: dict            # fitted and held parameters by their profile names, e.g. P1
    stderr: dict            # profile names of the fitted parameters, by the delta method; None where
                            # the Jacobian is singular
    fitted: dict            # the parameters as fitted: B, ln_Q1, n1, ln_knee, n2, S (fit/slopes.py)
    fitted_stderr: dict
    correl: dict            # {(p, q): r} between fitted parameters, each pair once
    fixed: dict             # inputs held, e.g. a, P and a held S
    redchi: float           # of the ln residuals
    ndata: int
    nvarys: int
    fitted_v: np.ndarray    # dVth per row
    residual: np.ndarray    # ln(fitted / measured) per row
    centre: float           # ln of the rows' geometric-centre AGE (V^P s) or t_eff (s)
    knee: float | None      # AGE or t_eff at the knee, two slopes only
    spread: dict = field(default_factory=dict)   # fitted name -> how far apart starts of equal
                                                  # chi-square ended


# ROWS

def _where(frame: pd.DataFrame, position: int) -> str:
    if "line" in frame.columns:
        return f"line {int(frame['line'].iloc[position])}"
    return f"row {position + 1}"


def _need(frame: pd.DataFrame, columns: tuple, what: str) -> None:
    missing = [c for c in columns if c not in frame.columns]
    if missing:
        raise RowError(f"{what} rows have no column {', '.join(missing)}")
    for c in columns:
        if c == "device":
            continue
        values = frame[c].to_numpy(float)
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise RowError(f"{what} {_where(frame, bad[0])}: {c} is {float(values[bad[0]])}, not a "
                           f"finite number")


def _positive_shift(frame: pd.DataFrame, what: str) -> None:
    for k, (t, dv) in enumerate(zip(frame["t_s"], frame["dvth_v"])):
        if not t > 0:
            raise RowError(f"{what} {_where(frame, k)}: t_s = {t:g}; a row before any stress has no "
                           f"shift to fit")
        if not dv > 0:
            raise RowError(f"{what} {_where(frame, k)}: dvth_v = {dv:g}; the fit compares logarithms "
                           f"and takes shifts above 0")


def check_hcd_rows(frame: pd.DataFrame) -> None:
    """Every row ages by Eq. 9 as the stress bench counts it: VGS above Vth and VDS above VDSAT."""
    _need(frame, ("vgs_v", "vds_v", "t_s", "dvth_v", "vth_v", "vdsat_v"), "HCD")
    _positive_shift(frame, "HCD")
    for k, (vgs, vds, vth, vdsat) in enumerate(zip(frame["vgs_v"], frame["vds_v"], frame["vth_v"],
                                                   frame["vdsat_v"])):
        if not vgs > vth:
            raise RowError(f"HCD {_where(frame, k)}: VGS {vgs:g} V is not above Vth {vth:.4g} V; "
                           f"Eq. 9 gives no age")
        if not vds > vdsat:
            raise RowError(f"HCD {_where(frame, k)}: VDS {vds:g} V is not above VDSAT {vdsat:.4g} V; "
                           f"Eq. 9 is counted in saturation only")


def check_nbti_rows(frame: pd.DataFrame) -> None:
    """Every row is a stress as the stress bench counts it: |VGS| above |Vth|."""
    _need(frame, ("vgs_v", "temp_c", "t_s", "dvth_v", "vth_v"), "NBTI")
    _positive_shift(frame, "NBTI")
    for k, (vgs, vth) in enumerate(zip(frame["vgs_v"], frame["vth_v"])):
        if not abs(vgs) > abs(vth):
            raise RowError(f"NBTI {_where(frame, k)}: |VGS| {abs(vgs):g} V is not above |Vth| "
                           f"{abs(vth):.4g} V; the stress bench counts no stress time there")


# MODELS

def hcd_age(rows, a: float, P: float, B: float) -> np.ndarray:
    """AGE = Rage t at each row's constant bias, Eq. 9 as the stress bench counts it; `rows` a frame
    or a mapping of its columns to arrays."""
    rate = hcd_rate(rows["vgs_v"], rows["vds_v"], 0.0, rows["vth_v"], rows["vdsat_v"], a, P, B)
    return rate * np.asarray(rows["t_s"], float)


def hcd_shift(age, P1: float, n1: float, P2: float | None = None, n2: float | None = None,
              S: float | None = None) -> np.ndarray:
    """Eq. 11, or its first slope P1 AGE^n1 alone when P2, n2 and S are None."""
    age = np.asarray(age, float)
    if P2 is None and n2 is None and S is None:
        return P1 * age ** n1
    return _eq11(age, P1, n1, P2, n2, S)


def t_eff(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float) -> np.ndarray:
    """Stress time scaled to T_ref_c by Arrhenius."""
    return frame["t_s"].to_numpy(float) * _arrhenius(frame["temp_c"].to_numpy(float), Ea_eV, T_ref_c)


def nbti_shift(t_eff_s, A: float, n: float, N0: float | None = None,
               S: float | None = None) -> np.ndarray:
    """[(A t^n)^S + N0^S]^(1/S), or A t^n alone when N0 and S are None."""
    t_eff_s = np.asarray(t_eff_s, float)
    if N0 is None and S is None:
        return A * t_eff_s ** n
    return _nbti(t_eff_s, A, n, N0, S)


# MECHANISM PICK

TIE_REL = 1e-6


def pick_mechanism(redchi: dict) -> int:
    """The P of the least reduced chi-square; a tie or a figure that is not finite fails. A tie names
    every P within TIE_REL of the least, in ascending order."""
    if not redchi:
        raise FitError("mechanism pick: no fit to pick from")
    for P, x in redchi.items():
        if x is None or not math.isfinite(x):
            raise FitError(f"mechanism pick: P = {P:g} has reduced chi-square {x!r}")
    least = min(redchi.values())
    # data at one VGS give every P the same fit but for rounding: such a near tie is a tie
    tied = sorted(P for P, x in redchi.items() if x - least <= TIE_REL * x)
    if len(tied) > 1:
        names = ", ".join(f"{P:g}" for P in tied[:-1]) + f" and {tied[-1]:g}"
        raise FitError(f"mechanism pick: P = {names} tie at reduced chi-square {least:.6g}")
    return tied[0]
