from __future__ import annotations

import math
from dataclasses import dataclass, field

import lmfit
import numpy as np
import pandas as pd

from .models import Fit, FitError, hcd_age, t_eff

LN10 = math.log(10.0)
S_BOUNDS = (-10.0, -0.1)        # Eq. 11's shape factor, negative
EXPONENT_BOUNDS = (1e-3, 3.0)   # n1, n2, n
B_BOUNDS = (-50.0, 50.0)        # 1/V
LN_Q1_BOUNDS = (-80.0, 10.0)    # ln of slope 1's shift at the centre, V
KNEE_SPAN = 10 * LN10           # the knee may lie up to ten decades beyond the rows
KNEE_QUANTILES = (0.25, 0.5, 0.75)
BEYOND_ROWS = 2.0               # the last start's knee, in ln AGE past the largest row
SHAPE_START = -2.0
TOLERANCE = 1e-12               # leastsq xtol and ftol
EVALUATIONS_PER_PARAMETER = 500  # a start that takes more has not converged
SAME_CHISQR = 1e-6              # two starts at the same minimum, relative
ZERO_CHISQR = 1e-20             # sum of squared ln residuals of noise-free data
SINGULAR = 1e-12                # least singular value of the scaled Jacobian, relative to the greatest
OUT_OF_RANGE = 1e3              # ln residual of a trial step beyond the float range
NAMES = ("B", "ln_Q1", "n1", "ln_knee", "n2", "S")
LOG_NAMES = ("ln_Q1", "ln_knee")
PROFILE_NAMES = {"HCD": {"B": "B", "ln_Q1": "P1", "n1": "n1", "ln_knee": "P2", "n2": "n2", "S": "S"},
                 "NBTI": {"ln_Q1": "A", "n1": "n", "ln_knee": "N0", "S": "S"}}
MEANING = {"B": "Eq. 9's B, 1/V",
           "ln_Q1": "ln of slope 1's shift at the centre of the rows' AGE",
           "n1": "slope 1's exponent",
           "ln_knee": "ln of the knee's AGE over the centre's",
           "n2": "slope 2's exponent",
           "S": "Eq. 11's shape factor"}


# AXIS

@dataclass(frozen=True)
class Axis:
    """The rows as the fit sees them: ln AGE at B = 0 (or ln t_eff) and VDS - VDSAT, both centred,
    and ln dVth. Centring makes every fitted parameter the same in any unit of AGE."""
    mechanism: str                  # HCD or NBTI
    base: np.ndarray                # ln AGE at B = 0, V^P s; or ln t_eff, s
    drive: np.ndarray | None        # VDS - VDSAT, V; None for NBTI
    log_y: np.ndarray               # ln dVth
    base_centred: np.ndarray = field(init=False)
    drive_centred: np.ndarray = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "base_centred", self.base - self.base.mean())
        drive = np.zeros_like(self.base) if self.drive is None else self.drive - self.drive.mean()
        object.__setattr__(self, "drive_centred", drive)

    @property
    def rows(self) -> int:
        return len(self.log_y)

    def centre(self, B: float = 0.0) -> float:
        """ln of the rows' geometric-centre AGE (or t_eff) at this B."""
        drive = 0.0 if self.drive is None else B * float(self.drive.mean())
        return float(self.base.mean()) + drive

    def u(self, B: float = 0.0) -> np.ndarray:
        """ln(AGE / AGE_ref) of each row, AGE_ref the centre at the same B."""
        return self.base_centred + B * self.drive_centred

    def with_log_y(self, log_y: np.ndarray) -> Axis:
        return Axis(self.mechanism, self.base, self.drive, np.asarray(log_y, float))


def hcd_axis(frame: pd.DataFrame, a: float, P: float) -> Axis:
    base = np.log(hcd_age(frame, a, P, 0.0))
    drive = (frame["vds_v"] - frame["vdsat_v"]).to_numpy(float)
    return Axis("HCD", base, drive, np.log(frame["dvth_v"].to_numpy(float)))


def nbti_axis(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float) -> Axis:
    base = np.log(t_eff(frame, Ea_eV, T_ref_c))
    return Axis("NBTI", base, None, np.log(frame["dvth_v"].to_numpy(float)))


# MODEL

def log_shift(v: dict, axis: Axis, two: bool) -> tuple:
    """ln dVth of each row and its derivative by each parameter. Slope 1 is Q1 (AGE / AGE_ref)^n1,
    slope 2 meets it at the knee and runs on with n2; Eq. 11 joins them as a log-sum-exp."""
    u = axis.u(v["B"])
    ones = np.ones_like(u)
    t1 = v["ln_Q1"] + v["n1"] * u
    if not two:
        return t1, {"B": v["n1"] * axis.drive_centred, "ln_Q1": ones, "n1": u}
    k, n2, S = v["ln_knee"], v["n2"], v["S"]
    t2 = v["ln_Q1"] + v["n1"] * k + n2 * (u - k)
    z = np.logaddexp(S * t1, S * t2)
    y = z / S
    w1, w2 = np.exp(S * t1 - z), np.exp(S * t2 - z)
    d = {"B": (w1 * v["n1"] + w2 * n2) * axis.drive_centred,
         "ln_Q1": ones,
         "n1": w1 * u + w2 * k,
         "ln_knee": w2 * (v["n1"] - n2),
         "n2": w2 * (u - k),
         "S": (w1 * t1 + w2 * t2 - y) / S}
    return y, d


def knee_bounds(axis: Axis, B: float) -> tuple:
    u = axis.u(B)
    return float(u.min()) - KNEE_SPAN, float(u.max()) + KNEE_SPAN


# FIT RESULT

@dataclass
class Solved:
    """One least-squares solution in the fitted parameters."""
    two: bool
    values: dict            # every parameter of the model, fitted or held
    free: tuple             # names of the fitted ones, in NAMES order
    chisqr: float
    stderr: dict            # fitted name -> standard error, None where the Jacobian is singular
    correl: dict            # (p, q) -> r between fitted parameters, each pair once; None where singular
    log_fitted: np.ndarray
    covar: np.ndarray | None = None   # of the fitted parameters, in `free` order
    spread: dict = field(default_factory=dict)  # fitted name -> how far apart starts of equal
                                                 # chi-square ended

    @property
    def nvarys(self) -> int:
        return len(self.free)


def inverse_normal(jac: np.ndarray, rows: int) -> np.ndarray | None:
    """(J^T J)^-1 of the Jacobian at the solution, by the SVD of its scaled columns; None where that is
    singular or the rows are no more than the parameters."""
    norms = np.linalg.norm(jac, axis=0)
    if rows <= jac.shape[1] or not np.all(np.isfinite(jac)) or np.any(norms == 0):
        return None
    _, sv, vt = np.linalg.svd(jac / norms, full_matrices=False)
    if sv[-1] < SINGULAR * sv[0]:
        return None
    return (vt.T / sv ** 2) @ vt / np.outer(norms, norms)


def solved(axis: Axis, values: dict, free: tuple, two: bool) -> Solved:
    """The solution's chi-square and covariance, the residual variance chisqr / (rows - parameters)
    times (J^T J)^-1; correlations come from (J^T J)^-1 alone, which noise-free data leave defined."""
    log_fitted, d = log_shift(values, axis, two)
    residual = log_fitted - axis.log_y
    chisqr = float(residual @ residual)
    inverse = inverse_normal(np.column_stack([d[name] for name in free]), axis.rows)
    covar = None if inverse is None else inverse * (chisqr / (axis.rows - len(free)))
    stderr = {name: (None if covar is None else math.sqrt(covar[i, i])) for i, name in enumerate(free)}
    pairs = {}
    for i, p in enumerate(free):
        for j in range(i + 1, len(free)):
            r = None if inverse is None else inverse[i, j] / math.sqrt(inverse[i, i] * inverse[j, j])
            pairs[(p, free[j])] = None if r is None else float(r)
    return Solved(two, dict(values), tuple(free), chisqr, stderr, pairs, log_fitted, covar)


# ONE SLOPE

def fit_one(axis: Axis, n_held: float | None = None, name: str = "one slope") -> Solved:
    """Slope 1 alone, a linear least-squares problem in ln dVth: ln Q1 + n1 u0 + (n1 B) drive. With
    n_held (NBTI) n1 is held and ln Q1 is the mean."""
    hcd = axis.drive is not None
    u0, y = axis.base_centred, axis.log_y
    if n_held is not None:
        values = {"B": 0.0, "ln_Q1": float(np.mean(y - n_held * u0)), "n1": float(n_held)}
        return solved(axis, values, ("ln_Q1",), False)
    columns = [np.ones_like(u0), u0] + ([axis.drive_centred] if hcd else [])
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    ln_q1, n1 = float(coef[0]), float(coef[1])
    if not math.isfinite(n1) or not n1 > 0:
        raise FitError(f"{name}: the fitted exponent {n1:.4g} is not above 0; the shifts do not "
                         f"grow with AGE")
    B = float(coef[2]) / n1 if hcd else 0.0
    if hcd and not B_BOUNDS[0] <= B <= B_BOUNDS[1]:
        raise FitError(f"{name}: B = {B:.4g} 1/V lies outside {B_BOUNDS}")
    free = ("B", "ln_Q1", "n1") if hcd else ("ln_Q1", "n1")
    return solved(axis, {"B": B, "ln_Q1": ln_q1, "n1": n1}, free, False)


# TWO SLOPES

def _parameters(axis: Axis, start: dict, free: tuple) -> lmfit.Parameters:
    lo, hi = knee_bounds(axis, start["B"])
    bounds = {"B": B_BOUNDS, "ln_Q1": LN_Q1_BOUNDS, "n1": EXPONENT_BOUNDS, "ln_knee": (lo, hi),
              "n2": EXPONENT_BOUNDS, "S": S_BOUNDS}
    p = lmfit.Parameters()
    for name in NAMES:
        if name not in start:
            continue
        lower, upper = bounds[name]
        if name in free:
            span = 1e-3 * (upper - lower)
            value = min(max(float(start[name]), lower + span), upper - span)
            p.add(name, value=value, min=lower, max=upper)
        else:
            p.add(name, value=float(start[name]), vary=False)
    return p


def _solve(axis: Axis, start: dict, free: tuple) -> Solved | None:
    """lmfit's leastsq from one start with the analytic Jacobian; None where it did not converge or
    left the float range."""
    def residual(p):
        with np.errstate(all="ignore"):
            y, _ = log_shift(p.valuesdict(), axis, True)
        r = y - axis.log_y
        return np.where(np.isfinite(r), r, OUT_OF_RANGE)

    def jacobian(p):
        v = p.valuesdict()
        with np.errstate(all="ignore"):
            _, d = log_shift(v, axis, True)
        jac = np.column_stack([d[name] for name in NAMES if name in free])
        return np.where(np.isfinite(jac), jac, 0.0)

    params = _parameters(axis, start, free)
    out = lmfit.Minimizer(residual, params, nan_policy="raise",
                          max_nfev=EVALUATIONS_PER_PARAMETER * (len(free) + 1)).minimize(
        method="leastsq", Dfun=jacobian, xtol=TOLERANCE, ftol=TOLERANCE)
    if not out.success or not math.isfinite(out.chisqr) or np.any(np.abs(out.residual) >= OUT_OF_RANGE):
        return None
    values = {name: float(par.value) for name, par in out.params.items()}
    return solved(axis, _steeper_first(values), free, True)


def _steeper_first(v: dict) -> dict:
    """Eq. 11 is symmetric in its two terms: where n2 came out above n1, the same curve with the
    steeper, early term named slope 1. The knee stays where the terms meet."""
    if v["n2"] <= v["n1"]:
        return v
    return {**v, "ln_Q1": v["ln_Q1"] + (v["n1"] - v["n2"]) * v["ln_knee"], "n1": v["n2"], "n2": v["n1"]}


def _same(x: float, y: float) -> bool:
    return abs(x - y) <= SAME_CHISQR * max(x, y) or max(x, y) < ZERO_CHISQR


def best(name: str, axis: Axis, starts: list, free: tuple) -> Solved:
    """The solution of least chi-square over the starts that converged, tried in order until two of
    them reach the same chi-square; FitError if none converged. Of starts that tie at the least
    chi-square the first in order is taken, and how far apart they ended is kept in `spread`."""
    found = []
    for start in starts:
        out = _solve(axis, start, free)
        if out is None:
            continue
        agree = any(_same(out.chisqr, other.chisqr) for other in found)
        found.append(out)
        if agree:
            break
    if not found:
        raise FitError(f"{name}: did not converge from any of {len(starts)} starts")
    least = min(s.chisqr for s in found)
    tied = [s for s in found if _same(s.chisqr, least)]
    chosen = tied[0]
    chosen.spread = {p: max(abs(s.values[p] - chosen.values[p]) for s in tied) for p in free}
    return chosen


def two_starts(axis: Axis, one: Solved, S: float, n2_held: float | None) -> list:
    """Starts from the one-slope fit, the knee at quartiles of the rows' AGE and beyond the largest."""
    u = axis.u(one.values["B"])
    knees = [*np.quantile(u, KNEE_QUANTILES), float(u.max()) + BEYOND_ROWS]
    n2 = 0.2 * one.values["n1"] if n2_held is None else n2_held
    return [{**one.values, "ln_knee": float(k), "n2": n2, "S": S} for k in knees]


def two_free(axis: Axis, n_held: float | None, n2_held: float | None, S_free: bool) -> tuple:
    hcd = axis.drive is not None
    names = (["B"] if hcd else []) + ["ln_Q1"] + (["n1"] if n_held is None else []) + ["ln_knee"]
    names += (["n2"] if n2_held is None else []) + (["S"] if S_free else [])
    return tuple(names)


def fit_two(name: str, axis: Axis, one: Solved, S: float, S_free: bool, n_held: float | None = None,
            n2_held: float | None = None, extra_starts: list | None = None) -> Solved:
    """Eq. 11 in the centred parameters: B (HCD), ln Q1, n1 (unless held), the knee ln(AGE_knee /
    AGE_ref), n2 (unless held, NBTI's 0) and S when free, else held at S."""
    free = two_free(axis, n_held, n2_held, S_free)
    starts = [*(extra_starts or []), *two_starts(axis, one, S, n2_held)]
    return best(name, axis, starts, free)


# PROFILE PARAMETERS

def profile_values(mechanism: str, axis: Axis, s: Solved) -> tuple:
    """(values, stderr) by the profile's names: P1, P2 (HCD) or A, N0 (NBTI) from the centred ones,
    their standard errors by the delta method on the fitted parameters' covariance."""
    v = s.values
    names = PROFILE_NAMES[mechanism]
    L = axis.centre(v["B"])
    drive_mean = 0.0 if axis.drive is None else float(axis.drive.mean())
    ln_first = v["ln_Q1"] - v["n1"] * L
    gradients = {"ln_Q1": {"ln_Q1": 1.0, "n1": -L, "B": -v["n1"] * drive_mean}}
    values = {names["ln_Q1"]: math.exp(ln_first), names["n1"]: v["n1"]}
    if axis.drive is not None:
        values["B"] = v["B"]
    if s.two:
        k, n2 = v["ln_knee"], v["n2"]
        values[names["ln_knee"]] = math.exp(v["ln_Q1"] + (v["n1"] - n2) * k - n2 * L)
        gradients["ln_knee"] = {"ln_Q1": 1.0, "n1": k, "ln_knee": v["n1"] - n2, "n2": -(k + L),
                                "B": -n2 * drive_mean}
        if "n2" in names:
            values["n2"] = n2
        values["S"] = v["S"]
    stderr = {}
    for fitted in s.free:
        own = names[fitted]
        if fitted not in gradients:
            stderr[own] = s.stderr[fitted]
        elif s.covar is None:
            stderr[own] = None
        else:
            g = np.array([gradients[fitted].get(p, 0.0) for p in s.free])
            stderr[own] = values[own] * math.sqrt(max(float(g @ s.covar @ g), 0.0))
    return values, stderr


def knee_age(axis: Axis, s: Solved) -> float:
    """AGE (or t_eff) at the knee, in the rows' own unit."""
    return math.exp(s.values["ln_knee"] + axis.centre(s.values["B"]))


def as_fit(name: str, axis: Axis, s: Solved, fixed: dict) -> Fit:
    """The solution as the rest of the fit reads it: profile names, rows' fitted shifts, residuals."""
    values, stderr = profile_values(axis.mechanism, axis, s)
    fitted_v = np.exp(s.log_fitted)
    dof = axis.rows - s.nvarys
    if dof <= 0:
        raise FitError(f"{name}: {axis.rows} rows for {s.nvarys} parameters; no degree of freedom left")
    return Fit(name, axis.mechanism, 2 if s.two else 1, {**fixed, **values}, stderr,
               {p: s.values[p] for p in s.free}, dict(s.stderr), dict(s.correl), dict(fixed),
               s.chisqr / dof, axis.rows, s.nvarys, fitted_v, s.log_fitted - axis.log_y,
               axis.centre(s.values["B"]), knee_age(axis, s) if s.two else None, dict(s.spread))
