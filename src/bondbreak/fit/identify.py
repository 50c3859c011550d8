from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import data, devices, models, nested, slopes
from .models import Fit

CORRELATION_LIMIT = 0.99
LOG_STDERR_LIMIT = 1.0          # a parameter fitted as ln X: the stderr of X would exceed X
TIED_SPREAD = 1e-6              # starts of equal chi-square this far apart, relative to max(1, |value|)
ONE_SLOPE = {"HCD": ("B", "P1", "n1"), "NBTI": ("A",)}     # fitted, and NBTI's n where freed
SECOND_SLOPE = {"HCD": ("P2", "n2", "S"), "NBTI": ("N0", "S")}
S_FACTORS = (0.5, 2.0)          # the sensitivity refits hold S at these multiples of its value
NBTI_N2 = 0.0                   # NBTI saturates toward N0: Eq. 11 with n2 = 0
RULES = ("count", "knee", "identifiability", "nested test")
ONE_SLOPE_BOUND = ("one slope: an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its "
                   "smaller term")


@dataclass
class Settled:
    mechanism: str          # HCD or NBTI
    one: Fit                # the one-slope fit
    two: Fit | None         # None where the rows are too few for it
    kept: bool              # the second slope kept
    rule: str               # the rule that decided, one of RULES
    why: str                # what the rule found
    left_out: dict          # second-slope parameter -> why, where left out
    unidentifiable: dict    # parameter of the final fit -> why
    two_judged: dict        # parameter of the two-slope fit -> why
    S_held: bool | None = None          # S held in the two-slope fit; None where none was made
    nested: nested.Nested | None = None
    S_sensitivity: dict = field(default_factory=dict)   # factor -> change of the shift at the
                                                         # largest AGE, relative
    context: tuple | None = field(default=None, repr=False)   # what the nested test needs

    @property
    def final(self) -> Fit:
        return self.two if self.kept else self.one

    @property
    def tested(self) -> bool:
        """False where the cheap rules kept the second slope and the nested test has not run."""
        return not (self.kept and self.nested is None and self.rule == "nested test")


@dataclass
class HcdOutcome:
    by_P: dict              # P -> Settled
    pick: int
    pick_redchi: dict       # P -> reduced chi-square at the pick, before the nested test

    @property
    def picked(self) -> Settled:
        return self.by_P[self.pick]

    @property
    def redchi(self) -> dict:
        return dict(self.pick_redchi)


# JUDGEMENT

def unidentifiable(fit: Fit) -> dict:
    """Profile parameter -> reason, for each fitted parameter whose standard error exceeds its value
    (for one fitted as ln X, exceeds 1), that has no standard error, whose correlation with another
    exceeds the limit in magnitude, or that starts of equal chi-square left apart. Judged on the
    parameters as fitted, which do not depend on the unit of AGE."""
    names = slopes.PROFILE_NAMES[fit.mechanism]
    out = {}

    def add(fitted: str, why: str) -> None:
        own = names[fitted]
        out[own] = f"{out[own]}; {why}" if own in out else why

    for p, se in fit.fitted_stderr.items():
        value = fit.fitted[p]
        if se is None:
            add(p, f"{p} has no standard error (the Jacobian is singular)")
        elif not math.isfinite(se) or not math.isfinite(value):
            add(p, f"{p}'s stderr {se!r} of the value {value!r} is not finite")
        elif p in slopes.LOG_NAMES and se > LOG_STDERR_LIMIT:
            add(p, f"{p}'s stderr {se:.2g} exceeds {LOG_STDERR_LIMIT:g}, so {names[p]}'s exceeds its value")
        elif p not in slopes.LOG_NAMES and se > abs(value):
            add(p, f"{p}'s stderr {se:.2g} exceeds the value {value:.4g}")
    for p, apart in fit.spread.items():
        if apart > TIED_SPREAD * max(1.0, abs(fit.fitted[p])):
            add(p, f"starts of equal chi-square ended {apart:.2g} apart in {p}")
    for (p, q), r in sorted(fit.correl.items()):
        if r is None:
            continue                # a singular Jacobian, named above
        if not math.isfinite(r):
            add(p, f"{p}'s correlation with {q} is {r!r}")
            add(q, f"{q}'s correlation with {p} is {r!r}")
        elif abs(r) > CORRELATION_LIMIT:
            add(p, f"{p}'s correlation {r:+.4f} with {q}")
            add(q, f"{q}'s correlation {r:+.4f} with {p}")
    return out


def second_slope_left_out(mechanism: str, judged: dict) -> dict:
    """The second slope's parameters with their reasons, where any of them is unidentifiable."""
    names = SECOND_SLOPE[mechanism]
    if not any(n in judged for n in names):
        return {}
    return {n: judged.get(n, "left out with the rest of the second slope") for n in names}


def few_rows(mechanism: str, rows: int, n_free: bool = False) -> dict:
    """The second slope's parameters with their reason, where the stressed rows are no more than the
    two-slope fit's parameters; FitError where they are no more than the one-slope fit's either."""
    one = len(ONE_SLOPE[mechanism]) + (1 if n_free else 0)
    two = one + len(SECOND_SLOPE[mechanism])
    if rows <= one:
        raise models.FitError(f"{mechanism}, one slope: {rows} stressed rows, no more than the one-slope "
                              f"fit's {one} parameters; no degree of freedom left")
    if rows > two:
        return {}
    why = f"{rows} stressed rows, no more than the two-slope fit's {two} parameters"
    return {name: why for name in SECOND_SLOPE[mechanism]}


# SETTLING

def _two_slopes(name: str, axis: slopes.Axis, one: slopes.Solved, S_held: float, n_held, n2_held):
    """The two-slope fit with S held; refitted with S free where the rows reach a decade past the
    knee, the one stretch of data that sees S."""
    held = slopes.fit_two(name, axis, one, S_held, False, n_held, n2_held)
    past = float(axis.u(held.values["B"]).max()) - held.values["ln_knee"]
    if past < slopes.LN10:
        return held, False
    free = slopes.fit_two(name, axis, one, S_held, True, n_held, n2_held, extra_starts=[held.values])
    return free, True


def _range_words(axis: slopes.Axis, B: float) -> str:
    u, centre = axis.u(B), axis.centre(B)
    return f"{math.exp(u.min() + centre):.3g} to {math.exp(u.max() + centre):.3g}"


def settle(prefix: str, axis: slopes.Axis, fixed: dict, S_held: float | None, few: dict,
           n_held: float | None = None, n2_held: float | None = None) -> Settled:
    """The one-slope fit, and the two-slope fit judged by the rules in order: enough rows, the knee
    inside the rows, every fitted parameter identifiable. A second slope that passes them waits for
    the nested test (finish)."""
    mechanism = axis.mechanism
    one_solved = slopes.fit_one(axis, n_held, f"{prefix}, one slope")
    one = slopes.as_fit(f"{prefix}, one slope", axis, one_solved, fixed)
    if few:
        return Settled(mechanism, one, None, False, "count", next(iter(few.values())), dict(few),
                       unidentifiable(one), {})
    if S_held is None:
        raise models.InputError(f"{prefix}, two slopes: no S to hold; give it, or a base profile with "
                                f"its S")
    name = f"{prefix}, two slopes"
    two_solved, S_free = _two_slopes(name, axis, one_solved, S_held, n_held, n2_held)
    two = slopes.as_fit(name, axis, two_solved, fixed if S_free else {**fixed, "S": S_held})
    judged = unidentifiable(two)
    context = (axis, one_solved, two_solved, two_solved.values["S"], S_free, n_held, n2_held)
    common = dict(S_held=not S_free, context=context)
    B = two_solved.values["B"]
    u = axis.u(B)
    if not u.min() <= two_solved.values["ln_knee"] <= u.max():
        why = (f"the knee at {two.knee:.3g} lies outside the rows' {_range_words(axis, B)}, so the "
               f"data do not reach the second slope")
        left = {n: why for n in SECOND_SLOPE[mechanism]}
        return Settled(mechanism, one, two, False, "knee", why, left, unidentifiable(one), judged,
                       **common)
    left = second_slope_left_out(mechanism, judged)
    if left:
        why = "; ".join(f"{n}: {w}" for n, w in left.items() if w != "left out with the rest of the "
                                                                      "second slope")
        return Settled(mechanism, one, two, False, "identifiability", why, left, unidentifiable(one),
                       judged, **common)
    return Settled(mechanism, one, two, True, "nested test", "not tested yet", {}, judged, judged,
                   **common)


def finish(settled: Settled, name: str) -> Settled:
    """The nested test of a second slope that the other rules kept, and S's sensitivity where the
    test keeps it."""
    if settled.tested:
        return settled
    axis, one, two, S, S_free, n_held, n2_held = settled.context
    result = nested.test(name, axis, one, two, S, S_free, n_held, n2_held)
    if not result.kept:
        why = result.sentence()
        return replace(settled, kept=False, why=why, nested=result,
                       left_out={n: f"the nested test: {why}" for n in SECOND_SLOPE[settled.mechanism]},
                       unidentifiable=unidentifiable(settled.one))
    return replace(settled, why=result.sentence(), nested=result,
                   S_sensitivity=S_sensitivity(name, axis, two, n_held, n2_held))


def S_sensitivity(name: str, axis: slopes.Axis, two: slopes.Solved, n_held, n2_held) -> dict:
    """factor -> the relative change of the fitted shift at the row of largest AGE when S is held at
    factor times its value and the other parameters are refitted."""
    top = int(np.argmax(axis.u(two.values["B"])))
    free = tuple(p for p in two.free if p != "S")
    out = {}
    for factor in S_FACTORS:
        start = {**two.values, "S": factor * two.values["S"]}
        moved = slopes.best(f"{name}, S at {factor:g} times", axis, [start], free)
        out[factor] = math.expm1(float(moved.log_fitted[top] - two.log_fitted[top]))
    return out


# FITS

def hcd_at(frame: pd.DataFrame, a: float, P: float, S_held: float | None) -> Settled:
    """The settled fit at one P, the nested test not yet run."""
    models.check_hcd_rows(frame)
    few = few_rows("HCD", len(frame))
    return settle(f"HCD P = {P:g}", slopes.hcd_axis(frame, a, P), {"a": a, "P": P}, S_held, few)


def hcd(frame: pd.DataFrame, a: float, S_held: float | None,
        P_values=tuple(models.MECHANISMS)) -> HcdOutcome:
    """One settled fit for each P; the pick, the least reduced chi-square; then the nested test of the
    pick's second slope. The other P keep the verdict of the rules before the test."""
    by_P = {P: hcd_at(frame, a, P, S_held) for P in P_values}
    redchi = {P: s.final.redchi for P, s in by_P.items()}
    pick = models.pick_mechanism(redchi)
    by_P[pick] = finish(by_P[pick], f"HCD P = {pick:g}, two slopes")
    return HcdOutcome(by_P, pick, redchi)


def nbti(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float, S_held: float | None,
         n: float = models.N_NBTI, n_free: bool = False) -> Settled:
    models.check_nbti_rows(frame)
    few = few_rows("NBTI", len(frame), n_free)
    fixed = {"Ea_eV": Ea_eV, "T_ref_c": T_ref_c, **({} if n_free else {"n": n})}
    settled = settle("NBTI", slopes.nbti_axis(frame, Ea_eV, T_ref_c), fixed, S_held, few,
                     None if n_free else n, NBTI_N2)
    return finish(settled, "NBTI, two slopes")


# DATA FILES

@dataclass
class FileFit:
    label: str              # e.g. the file's name, or "noise-free"
    csv: Path
    frame: pd.DataFrame     # the file's rows with each one's Vth and VDSAT
    flags: list
    outcome: object         # HcdOutcome or Settled

    @property
    def settled(self) -> Settled:
        return self.outcome.picked if isinstance(self.outcome, HcdOutcome) else self.outcome

    @property
    def mechanism(self) -> str:
        return self.settled.mechanism


def _stressed(frame: pd.DataFrame, flags: list, csv) -> tuple:
    """The rows after some stress, and a flag naming the rows at t_s = 0 that are left out."""
    zero = (frame["t_s"] == 0).to_numpy()
    if zero.any():
        lines = data.line_list([int(n) for n in frame.loc[zero, "line"]])
        flags = [*flags, f"{Path(csv).name} {lines}: t_s = 0, left out of the fit; every model gives "
                         f"no shift there"]
    if zero.all():
        raise models.RowError(f"{csv}: no row after any stress (every t_s is 0)")
    return frame[~zero].reset_index(drop=True), flags


def hcd_file(csv, build, a: float, S_held: float | None, label: str | None = None, kit=None,
             header=None, netlist=None) -> FileFit:
    """An HCD stress file read, each row's Vth and VDSAT from ngspice, and fitted at each P."""
    frame, flags = _stressed(*data.read_hcd(csv), csv)
    frame = devices.op_quantities(frame, build, kit=kit, header=header, netlist=netlist)
    return FileFit(label or Path(csv).name, Path(csv), frame, flags, hcd(frame, a, S_held))


def nbti_file(csv, build, Ea_eV: float, T_ref_c: float, S_held: float | None, n_free: bool = False,
              label: str | None = None, kit=None, header=None, netlist=None) -> FileFit:
    """An NBTI stress file read and fitted. Each row's Vth is read only to check that the row is a
    stress as the stress bench counts it (|VGS| above |Vth|); the model has no voltage term."""
    frame, flags = _stressed(*data.read_nbti(csv), csv)
    frame = devices.op_quantities(frame, build, kit=kit, header=header, netlist=netlist)
    return FileFit(label or Path(csv).name, Path(csv), frame, flags,
                   nbti(frame, Ea_eV, T_ref_c, S_held, n_free=n_free))
