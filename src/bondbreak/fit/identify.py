from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import data, devices, models
from .models import Fit

CORRELATION_LIMIT = 0.99
ONE_SLOPE = {"HCD": ("B", "P1", "n1"), "NBTI": ("A",)}     # fitted, and NBTI's n where freed
SECOND_SLOPE = {"HCD": ("P2", "n2", "S"), "NBTI": ("N0", "S")}
ONE_SLOPE_BOUND = ("one slope: an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its "
                   "smaller term")


@dataclass
class Settled:
    mechanism: str          # HCD or NBTI
    two: Fit | None         # None where the rows are too few for it
    one: Fit | None         # the one-slope refit, where the second slope was left out
    left_out: dict          # second-slope parameter -> why it is unidentifiable
    unidentifiable: dict    # parameter of the final fit -> why
    two_judged: dict        # parameter of the two-slope fit -> why

    @property
    def final(self) -> Fit:
        return self.one if self.one is not None else self.two


@dataclass
class HcdOutcome:
    by_P: dict              # P -> Settled
    pick: int

    @property
    def picked(self) -> Settled:
        return self.by_P[self.pick]

    @property
    def redchi(self) -> dict:
        return {P: s.final.redchi for P, s in self.by_P.items()}


# JUDGEMENT

def unidentifiable(fit: Fit) -> dict:
    """Fitted parameter -> reason, for each whose standard error exceeds its value, that has no
    standard error, or whose correlation with another exceeds the limit in magnitude."""
    out = {}
    for name, se in fit.stderr.items():
        value = fit.values[name]
        if se is None:
            out[name] = "no standard error (lmfit found no covariance)"
        elif not math.isfinite(se) or not math.isfinite(value):
            out[name] = f"stderr {se!r} of the value {value!r} is not finite"
        elif se > abs(value):
            out[name] = f"stderr {se:.2g} exceeds the value {value:.4g}"
    for (p, q), r in sorted(fit.correl.items()):
        if r is None or not math.isfinite(r):
            reasons = {p: f"correlation with {q} is {r!r}", q: f"correlation with {p} is {r!r}"}
        elif abs(r) > CORRELATION_LIMIT:
            reasons = {p: f"correlation {r:+.4f} with {q}", q: f"correlation {r:+.4f} with {p}"}
        else:
            continue
        for name, why in reasons.items():
            out[name] = f"{out[name]}; {why}" if name in out else why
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


def settle(mechanism: str, two: Fit, refit_one) -> Settled:
    """The two-slope fit judged; where the data do not reach the second slope, the one-slope refit
    (refit_one() -> Fit) judged again."""
    judged = unidentifiable(two)
    left_out = second_slope_left_out(mechanism, judged)
    if not left_out:
        return Settled(mechanism, two, None, {}, judged, judged)
    one = refit_one()
    return Settled(mechanism, two, one, left_out, unidentifiable(one), judged)


# FITS

def hcd_at(frame: pd.DataFrame, a: float, P: float) -> Settled:
    models.check_hcd_rows(frame)
    left_out = few_rows("HCD", len(frame))
    one = models.fit_hcd_one(frame, a, P)
    if left_out:
        return Settled("HCD", None, one, left_out, unidentifiable(one), {})
    two = models.fit_hcd_two(frame, a, P, one)
    return settle("HCD", two, lambda: one)


def hcd(frame: pd.DataFrame, a: float, P_values=tuple(models.MECHANISMS)) -> HcdOutcome:
    """One settled fit for each P, and the pick: the least reduced chi-square."""
    by_P = {P: hcd_at(frame, a, P) for P in P_values}
    return HcdOutcome(by_P, models.pick_mechanism({P: s.final.redchi for P, s in by_P.items()}))


def nbti(frame: pd.DataFrame, Ea_eV: float, T_ref_c: float, n: float = models.N_NBTI,
         n_free: bool = False) -> Settled:
    models.check_nbti_rows(frame)
    left_out = few_rows("NBTI", len(frame), n_free)
    one = models.fit_nbti_one(frame, Ea_eV, T_ref_c, n, n_free)
    if left_out:
        return Settled("NBTI", None, one, left_out, unidentifiable(one), {})
    two = models.fit_nbti_two(frame, Ea_eV, T_ref_c, n, n_free, one)
    return settle("NBTI", two, lambda: one)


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


def hcd_file(csv, build, a: float, label: str | None = None, kit=None, header=None,
             netlist=None) -> FileFit:
    """An HCD stress file read, each row's Vth and VDSAT from ngspice, and fitted at each P."""
    frame, flags = _stressed(*data.read_hcd(csv), csv)
    frame = devices.op_quantities(frame, build, kit=kit, header=header, netlist=netlist)
    return FileFit(label or Path(csv).name, Path(csv), frame, flags, hcd(frame, a))


def nbti_file(csv, build, Ea_eV: float, T_ref_c: float, n_free: bool = False, label: str | None = None,
              kit=None, header=None, netlist=None) -> FileFit:
    """An NBTI stress file read and fitted. Each row's Vth is read only to check that the row is a
    stress as the stress bench counts it (|VGS| above |Vth|); the model has no voltage term."""
    frame, flags = _stressed(*data.read_nbti(csv), csv)
    frame = devices.op_quantities(frame, build, kit=kit, header=header, netlist=netlist)
    return FileFit(label or Path(csv).name, Path(csv), frame, flags,
                   nbti(frame, Ea_eV, T_ref_c, n_free=n_free))
