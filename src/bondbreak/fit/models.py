from __future__ import annotations

import math
from dataclasses import dataclass

import lmfit
import numpy as np
import pandas as pd

from ..aging.rates import hcd_rate
from ..aging.shift import arrhenius, eq11, nbti

MECHANISMS = {1: "field-driven", 2: "EES", 20: "MVHR"}     # Eq. 9's P
N_NBTI = 0.17                   # Section 3.2
S_BOUNDS = (-10.0, -0.1)        # Eq. 11's shape factor, negative
EXPONENT_BOUNDS = (1e-3, 3.0)   # n1, n2, n
B_BOUNDS = (-50.0, 50.0)        # 1/V
LOG10_BOUNDS = (-30.0, 10.0)    # prefactors P1, P2, A, N0 are fitted as log10
TOLERANCE = 1e-12               # leastsq xtol and ftol
KNEE_QUANTILES = (0.25, 0.5, 0.75)
SHAPE_START = -2.0
EVALUATIONS_PER_PARAMETER = 500  # a start that takes more has not converged
# Difference the Jacobian at 1e-3 of each parameter, not lmfit's 1e-5: at the smaller step the columns
# of a second slope the data do not reach sink into rounding noise, and on noise-free data their
# correlation then reads below the limit that marks them unidentifiable.
EPSFCN = 1e-6                   # leastsq's forward-difference step, squared and relative
SAME_CHISQR = 1e-6              # two starts at the same minimum, relative
ZERO_CHISQR = 1e-20             # sum of squared ln residuals of noise-free data
OUT_OF_RANGE = 1e3              # ln residual of a trial step beyond the float range
LOG10 = {"log10_P1": "P1", "log10_P2": "P2", "log10_A": "A", "log10_N0": "N0"}

_eq11 = np.vectorize(eq11, otypes=[float])
_nbti = np.vectorize(nbti, otypes=[float])
_arrhenius = np.vectorize(arrhenius, otypes=[float])


class FitError(RuntimeError):
    """A fit that did not converge or gave no finite figure; the message names the fit."""


class RowError(ValueError):
    """A stress row the model cannot take; the message names the line."""


@dataclass
class Fit:
    name: str               # e.g. "HCD P = 2, two slopes"
    slopes: int
    values: dict            # fitted and held parameters by their profile names, e.g. P1 not log10
    stderr: dict            # fitted parameters only; None where lmfit had no covariance
    correl: dict            # {(p, q): r} between fitted parameters, each pair once
    fixed: dict             # inputs held, e.g. a and P
    redchi: float           # of the ln residuals
    ndata: int
    nvarys: int
    fitted_v: np.ndarray    # dVth per row
    residual: np.ndarray    # ln(fitted / measured) per row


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
    _need(frame, ("vgs_v", "temp_c", "t_s", "dvth_v"), "NBTI")
    _positive_shift(frame, "NBTI")
    if "vth_v" in frame.columns:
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


# LEAST SQUARES

def _minimize(params: lmfit.Parameters, model, measured: np.ndarray):
    """lmfit's leastsq on the residuals ln(model / measured), in which multiplicative noise has the
    same size at every shift; None when the start did not converge."""
    log_measured = np.log(measured)

    # A trial step whose shift leaves the float range counts as a very poor fit, so that leastsq
    # shortens the step rather than stopping. The converged fit must be free of it.
    def residual(p):
        try:
            with np.errstate(all="ignore"):
                r = np.log(model(p.valuesdict())) - log_measured
        except (OverflowError, ZeroDivisionError):
            return np.full_like(log_measured, OUT_OF_RANGE)
        return np.where(np.isfinite(r), r, OUT_OF_RANGE)

    nvarys = sum(p.vary for p in params.values())
    out = lmfit.Minimizer(residual, params, nan_policy="raise",
                          max_nfev=EVALUATIONS_PER_PARAMETER * (nvarys + 1)).minimize(
        method="leastsq", xtol=TOLERANCE, ftol=TOLERANCE, epsfcn=EPSFCN)
    if not out.success or not math.isfinite(out.redchi) or np.any(np.abs(out.residual) >= OUT_OF_RANGE):
        return None
    return out


def _best(name: str, starts: list, model, measured: np.ndarray):
    """The least chi-square over the starts that converged; FitError if none did. The starts are
    tried in order until two of them reach the same chi-square."""
    found = []
    for params in starts:
        out = _minimize(params, model, measured)
        if out is None:
            continue
        if any(_same(out.chisqr, other.chisqr) for other in found):
            found.append(out)
            break
        found.append(out)
    if not found:
        raise FitError(f"{name}: did not converge from any of {len(starts)} starts")
    return min(found, key=lambda r: r.chisqr)


def _same(x: float, y: float) -> bool:
    return abs(x - y) <= SAME_CHISQR * max(x, y) or max(x, y) < ZERO_CHISQR


def _fit(name: str, slopes: int, out, fixed: dict, model, measured: np.ndarray) -> Fit:
    values, stderr, correl = dict(fixed), {}, {}
    names = {}
    for key, par in out.params.items():
        own = LOG10.get(key, key)
        names[key] = own
        value = 10 ** par.value if key in LOG10 else par.value
        values[own] = value
        if not par.vary:
            continue
        se = par.stderr
        if se is not None and key in LOG10:
            se = value * math.log(10) * se     # the delta method: d(10^x) = 10^x ln 10 dx
        stderr[own] = se if se is None or math.isfinite(se) else None
    for key, par in out.params.items():
        for other, r in (par.correl or {}).items():
            pair = tuple(sorted((names[key], names[other])))
            correl[pair] = float(r)
    fitted = model(out.params.valuesdict())
    return Fit(name, slopes, values, stderr, correl, dict(fixed), float(out.redchi), out.ndata,
               out.nvarys, fitted, np.log(fitted / measured))


def _linear_start(y: np.ndarray, columns: list) -> np.ndarray:
    design = np.column_stack([np.ones_like(y), *columns])
    coef, *_ = np.linalg.lstsq(design, y, rcond=None)
    return coef


def _clip(x: float, bounds: tuple) -> float:
    lo, hi = bounds
    span = 1e-3 * (hi - lo)
    return float(min(max(x, lo + span), hi - span))


def _enough(frame: pd.DataFrame, nvarys: int, name: str) -> None:
    if len(frame) <= nvarys:
        raise FitError(f"{name}: {len(frame)} rows for {nvarys} parameters; no degree of freedom left")


# HCD FIT

def _hcd_params(B, log10_P1, n1, second=None) -> lmfit.Parameters:
    p = lmfit.Parameters()
    p.add("B", value=_clip(B, B_BOUNDS), min=B_BOUNDS[0], max=B_BOUNDS[1])
    p.add("log10_P1", value=_clip(log10_P1, LOG10_BOUNDS), min=LOG10_BOUNDS[0], max=LOG10_BOUNDS[1])
    p.add("n1", value=_clip(n1, EXPONENT_BOUNDS), min=EXPONENT_BOUNDS[0], max=EXPONENT_BOUNDS[1])
    if second is not None:
        log10_P2, n2, S = second
        p.add("log10_P2", value=_clip(log10_P2, LOG10_BOUNDS), min=LOG10_BOUNDS[0],
              max=LOG10_BOUNDS[1])
        p.add("n2", value=_clip(n2, EXPONENT_BOUNDS), min=EXPONENT_BOUNDS[0], max=EXPONENT_BOUNDS[1])
        p.add("S", value=_clip(S, S_BOUNDS), min=S_BOUNDS[0], max=S_BOUNDS[1])
    return p


def _hcd_model(frame: pd.DataFrame, a: float, P: float):
    rows = {c: frame[c].to_numpy(float) for c in ("vgs_v", "vds_v", "vth_v", "vdsat_v", "t_s")}

    def model(v: dict) -> np.ndarray:
        age = hcd_age(rows, a, P, v["B"])
        if "log10_P2" in v:
            return hcd_shift(age, 10 ** v["log10_P1"], v["n1"], 10 ** v["log10_P2"], v["n2"], v["S"])
        return hcd_shift(age, 10 ** v["log10_P1"], v["n1"])
    return model


def fit_hcd_one(frame: pd.DataFrame, a: float, P: float) -> Fit:
    """dVth = P1 AGE^n1 with AGE from Eq. 9; B, P1 and n1 fitted, a and P held."""
    name = f"HCD P = {P:g}, one slope"
    check_hcd_rows(frame)
    _enough(frame, 3, name)
    # ln dVth = ln P1 + n1 ln(AGE at B = 0) + n1 B (VDS - VDSAT): linear, exact for one slope
    base = np.log(hcd_age(frame, a, P, 0.0))
    drive = (frame["vds_v"] - frame["vdsat_v"]).to_numpy(float)
    c0, c1, c2 = _linear_start(np.log(frame["dvth_v"].to_numpy(float)), [base, drive])
    n1 = _clip(c1, EXPONENT_BOUNDS)
    start = _hcd_params(c2 / n1, c0 / math.log(10), n1)
    model, measured = _hcd_model(frame, a, P), frame["dvth_v"].to_numpy(float)
    out = _best(name, [start], model, measured)
    return _fit(name, 1, out, {"a": a, "P": P}, model, measured)


def fit_hcd_two(frame: pd.DataFrame, a: float, P: float, one: Fit | None = None) -> Fit:
    """Eq. 11 of AGE from Eq. 9; B, P1, n1, P2, n2 and S fitted, a and P held. The starts take the
    one-slope fit and put the knee at quartiles of the data's AGE and beyond the largest."""
    name = f"HCD P = {P:g}, two slopes"
    one = one or fit_hcd_one(frame, a, P)
    _enough(frame, 6, name)
    B, P1, n1 = one.values["B"], one.values["P1"], one.values["n1"]
    ln_age = np.log(hcd_age(frame, a, P, B))
    knees = [*np.quantile(ln_age, KNEE_QUANTILES), ln_age.max() + 2.0]
    n2 = 0.2 * n1
    starts = [_hcd_params(B, math.log10(P1), n1,
                          (math.log10(P1) + (n1 - n2) * knee / math.log(10), n2, SHAPE_START))
              for knee in knees]
    model, measured = _hcd_model(frame, a, P), frame["dvth_v"].to_numpy(float)
    out = _best(name, starts, model, measured)
    fit = _fit(name, 2, out, {"a": a, "P": P}, model, measured)
    return _steeper_first(fit)


def _steeper_first(fit: Fit) -> Fit:
    """Eq. 11 is symmetric in its two terms; name the steeper, early one the first slope."""
    if fit.values["n1"] >= fit.values["n2"]:
        return fit
    swap = {"P1": "P2", "P2": "P1", "n1": "n2", "n2": "n1"}
    rename = lambda k: swap.get(k, k)    # noqa: E731
    fit.values = {rename(k): v for k, v in fit.values.items()}
    fit.stderr = {rename(k): v for k, v in fit.stderr.items()}
    fit.correl = {tuple(sorted((rename(p), rename(q)))): r for (p, q), r in fit.correl.items()}
    return fit


# NBTI FIT

def _nbti_params(log10_A, n, n_free, second=None) -> lmfit.Parameters:
    p = lmfit.Parameters()
    p.add("log10_A", value=_clip(log10_A, LOG10_BOUNDS), min=LOG10_BOUNDS[0], max=LOG10_BOUNDS[1])
    p.add("n", value=_clip(n, EXPONENT_BOUNDS) if n_free else n, min=EXPONENT_BOUNDS[0],
          max=EXPONENT_BOUNDS[1], vary=n_free)
    if second is not None:
        log10_N0, S = second
        p.add("log10_N0", value=_clip(log10_N0, LOG10_BOUNDS), min=LOG10_BOUNDS[0],
              max=LOG10_BOUNDS[1])
        p.add("S", value=_clip(S, S_BOUNDS), min=S_BOUNDS[0], max=S_BOUNDS[1])
    return p


def _nbti_model(t: np.ndarray):
    def model(v: dict) -> np.ndarray:
        if "log10_N0" in v:
            return nbti_shift(t, 10 ** v["log10_A"], v["n"], 10 ** v["log10_N0"], v["S"])
        return nbti_shift(t, 10 ** v["log10_A"], v["n"])
    return model


def _nbti_fixed(Ea_eV: float, T_ref_c: float, n: float, n_free: bool) -> dict:
    fixed = {"Ea_eV": Ea_eV, "T_ref_c": T_ref_c}
    if not n_free:
        fixed["n"] = n
    return fixed


def fit_nbti_one(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float, n: float = N_NBTI,
                 n_free: bool = False) -> Fit:
    """dVth = A t_eff^n; A fitted, and n where freed."""
    name = "NBTI, one slope"
    check_nbti_rows(frame)
    _enough(frame, 2 if n_free else 1, name)
    t = t_eff(frame, Ea_eV, T_ref_c)
    y = np.log(frame["dvth_v"].to_numpy(float))
    if n_free:
        c0, n = _linear_start(y, [np.log(t)])
    else:
        c0 = float(np.mean(y - n * np.log(t)))
    model, measured = _nbti_model(t), frame["dvth_v"].to_numpy(float)
    out = _best(name, [_nbti_params(c0 / math.log(10), n, n_free)], model, measured)
    return _fit(name, 1, out, _nbti_fixed(Ea_eV, T_ref_c, n, n_free), model, measured)


def fit_nbti_two(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float, n: float = N_NBTI,
                 n_free: bool = False, one: Fit | None = None) -> Fit:
    """[(A t_eff^n)^S + N0^S]^(1/S); A, N0 and S fitted, and n where freed. The starts take A and n
    from the one-slope fit and N0 from 1.1 to 10 times the largest shift."""
    name = "NBTI, two slopes"
    one = one or fit_nbti_one(frame, Ea_eV, T_ref_c, n, n_free)
    _enough(frame, 4 if n_free else 3, name)
    t = t_eff(frame, Ea_eV, T_ref_c)
    top = float(frame["dvth_v"].max())
    A, n = one.values["A"], one.values["n"]
    starts = [_nbti_params(math.log10(A), n, n_free, (math.log10(k * top), SHAPE_START))
              for k in (1.1, 2.0, 10.0)]
    model, measured = _nbti_model(t), frame["dvth_v"].to_numpy(float)
    out = _best(name, starts, model, measured)
    return _fit(name, 2, out, _nbti_fixed(Ea_eV, T_ref_c, n, n_free), model, measured)


# MECHANISM PICK

TIE_REL = 1e-6


def pick_mechanism(redchi: dict) -> int:
    """The P of the least reduced chi-square; a tie or a figure that is not finite fails."""
    if not redchi:
        raise FitError("mechanism pick: no fit to pick from")
    for P, x in redchi.items():
        if x is None or not math.isfinite(x):
            raise FitError(f"mechanism pick: P = {P:g} has reduced chi-square {x!r}")
    ranked = sorted(redchi, key=lambda P: redchi[P])
    # data at one VGS give every P the same fit but for rounding: such a near tie is a tie
    if len(ranked) > 1 and redchi[ranked[1]] - redchi[ranked[0]] <= TIE_REL * redchi[ranked[1]]:
        raise FitError(f"mechanism pick: P = {ranked[0]:g} and P = {ranked[1]:g} tie at reduced "
                       f"chi-square {redchi[ranked[0]]:.6g}")
    return ranked[0]
