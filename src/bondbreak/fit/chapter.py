from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

COLUMNS = ("vds_v", "vgs_v", "vdg_v", "isub_over_id", "age_fd", "dvth0_mv")
VDG_TOLERANCE_V = 1e-6      # vdg_v against vds_v - vgs_v, and VDG = 0
VTH_BELOW_VGS_V = 0.01      # Eq. 10's Vth stays this far below the smallest VGS
# Eq. 10's Vth is kept at or above 0 V. Table 1 does not fix it: the squared log residual falls as Vth
# drops below 0 V, and without the 2.3/2.3 or 2.3/1.9 point it keeps falling down to -100 V, where
# (VGS - Vth)^p has turned into an exponential in VGS.
VTH_LEAST_V = 0.0
CORRELATION_SHOWN = 0.9
EQ8 = "Eq. 8, AGE_FD(H = 1) exp(h VDG)"
EQ10 = "Eq. 10, AGE_ED"


class ChapterError(ValueError):
    """A table that cannot be read, or a check that cannot run on it."""


class ChapterFitError(RuntimeError):
    """A fit that did not converge."""


# TABLE

def _number(text: str, where: str, column: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ChapterError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ChapterError(f"{where}: {column} is {text!r}, not a finite number")
    return value


def read_table(path) -> pd.DataFrame:
    """Table 1 as written by tests/fixtures/make_chapter_table1.py: leading '#' lines, then a header
    holding COLUMNS. Every value must be a finite number, and vdg_v must equal vds_v - vgs_v."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as e:
        raise ChapterError(f"{path}: cannot be read ({e.strerror})") from None
    skip = 0
    while skip < len(lines) and lines[skip].startswith("#"):
        skip += 1
    rows = list(csv.reader(lines[skip:]))
    if not rows:
        raise ChapterError(f"{path}: no header line")
    header = [h.strip() for h in rows[0]]
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise ChapterError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise ChapterError(f"{path}: no data rows")

    records = []
    for k, row in enumerate(rows[1:]):
        where = f"{path}: line {skip + k + 2}"
        if len(row) != len(header):
            raise ChapterError(f"{where}: {len(row)} fields, the header has {len(header)}")
        fields = dict(zip(header, row))
        records.append({c: _number(fields[c].strip(), where, c) for c in COLUMNS} | {"line": skip + k + 2})

    # checks
    for r in records:
        where = f"{path}: line {r['line']}"
        if abs(r["vdg_v"] - (r["vds_v"] - r["vgs_v"])) > VDG_TOLERANCE_V:
            raise ChapterError(f"{where}: vdg_v {r['vdg_v']:g} V differs from vds_v - vgs_v = "
                               f"{r['vds_v'] - r['vgs_v']:g} V")
        if not 0.0 < r["isub_over_id"] < 1.0:
            raise ChapterError(f"{where}: isub_over_id {r['isub_over_id']:g} is outside (0, 1)")
        for c in ("age_fd", "dvth0_mv"):
            if r[c] <= 0.0:
                raise ChapterError(f"{where}: {c} {r[c]:g} is not above 0")
    seen = {}
    for r in records:
        key = (round(r["vds_v"], 6), round(r["vgs_v"], 6))
        if key in seen:
            raise ChapterError(f"{path}: line {r['line']}: VDS/VGS {key[0]:g}/{key[1]:g} V also on line {seen[key]}")
        seen[key] = r["line"]
    return pd.DataFrame(records, columns=[*COLUMNS, "line"])


# FINDING

@dataclass(frozen=True)
class VdsFinding:
    vds_v: float
    points: int
    vdg_of_largest_dvth0: tuple     # VDG of every point holding the largest dVTH0 (more than one: a tie)
    vdg_of_largest_isub: tuple
    vdg_of_largest_age_fd: tuple
    dvth0_largest_at_zero: bool     # the VDG = 0 point's dVTH0 exceeds every other point's
    isub_largest_elsewhere: bool    # some VDG != 0 point's ISUB/ID exceeds the VDG = 0 point's
    age_fd_largest_elsewhere: bool  # as for ISUB/ID; a figure, not part of `holds`

    @property
    def holds(self) -> bool:
        return self.dvth0_largest_at_zero and self.isub_largest_elsewhere


@dataclass(frozen=True)
class Finding:
    per_vds: tuple
    single_point_vds: tuple         # VDS values with one point, not judged

    @property
    def holds(self) -> bool:
        return all(f.holds for f in self.per_vds)


def _largest_at(group: pd.DataFrame, column: str) -> tuple:
    top = group[column].max()
    return tuple(float(v) for v in group.loc[group[column] == top, "vdg_v"])


def _exceeds(group: pd.DataFrame, column: str, zero: pd.Series, greater_at_zero: bool) -> bool:
    others = group.loc[~zero, column]
    if not zero.any():
        return not greater_at_zero
    if others.empty:
        return greater_at_zero
    at_zero = group.loc[zero, column].max()
    return bool(at_zero > others.max()) if greater_at_zero else bool(others.max() > at_zero)


def finding(df: pd.DataFrame) -> Finding:
    """The chapter's statement under Table 1, per drain voltage with two or more points: the largest
    dVTH0 is at VDG = 0 and the largest ISUB/ID is not. A tie for the largest counts against it."""
    per_vds, single = [], []
    for vds, group in df.groupby(df["vds_v"].round(6), sort=True):
        if len(group) < 2:
            single.append(float(vds))
            continue
        zero = group["vdg_v"].abs() <= VDG_TOLERANCE_V
        per_vds.append(VdsFinding(
            vds_v=float(vds), points=len(group),
            vdg_of_largest_dvth0=_largest_at(group, "dvth0_mv"),
            vdg_of_largest_isub=_largest_at(group, "isub_over_id"),
            vdg_of_largest_age_fd=_largest_at(group, "age_fd"),
            dvth0_largest_at_zero=_exceeds(group, "dvth0_mv", zero, True),
            isub_largest_elsewhere=_exceeds(group, "isub_over_id", zero, False),
            age_fd_largest_elsewhere=_exceeds(group, "age_fd", zero, False)))
    if not per_vds:
        raise ChapterError("finding: no drain voltage has two or more points")
    return Finding(tuple(per_vds), tuple(single))


# KENDALL

@dataclass(frozen=True)
class Tau:
    x: str
    y: str
    tau: float          # scipy.stats.kendalltau, tau-b
    p_value: float
    concordant: int
    discordant: int
    tied_x: int         # pairs tied in x only
    tied_y: int
    tied_both: int
    pairs: int


def pair_counts(x, y) -> dict:
    counts = {"concordant": 0, "discordant": 0, "tied_x": 0, "tied_y": 0, "tied_both": 0, "pairs": 0}
    for i in range(len(x)):
        for j in range(i + 1, len(x)):
            s = np.sign(x[i] - x[j]) * np.sign(y[i] - y[j])
            if x[i] == x[j] and y[i] == y[j]:
                counts["tied_both"] += 1
            elif x[i] == x[j]:
                counts["tied_x"] += 1
            elif y[i] == y[j]:
                counts["tied_y"] += 1
            elif s > 0:
                counts["concordant"] += 1
            else:
                counts["discordant"] += 1
            counts["pairs"] += 1
    return counts


def tau_b(c: dict) -> float:
    untied_x = c["pairs"] - c["tied_x"] - c["tied_both"]
    untied_y = c["pairs"] - c["tied_y"] - c["tied_both"]
    if untied_x == 0 or untied_y == 0:
        raise ChapterError("kendall: every pair is tied in one of the two columns")
    return (c["concordant"] - c["discordant"]) / math.sqrt(untied_x * untied_y)


def kendall_pair(df: pd.DataFrame, x: str, y: str) -> Tau:
    from scipy.stats import kendalltau

    xs, ys = df[x].to_numpy(float), df[y].to_numpy(float)
    counts = pair_counts(xs, ys)
    ours = tau_b(counts)
    result = kendalltau(xs, ys)
    if not math.isfinite(result.statistic) or abs(result.statistic - ours) > 1e-12:
        raise ChapterError(f"kendall: scipy's tau {result.statistic} for {x} against {y} differs from "
                           f"the pair count's {ours}")
    return Tau(x, y, float(result.statistic), float(result.pvalue), **counts)


def kendall(df: pd.DataFrame) -> tuple:
    """Pooled over the whole table, a figure only: the chapter's statement is per drain voltage."""
    return kendall_pair(df, "isub_over_id", "dvth0_mv"), kendall_pair(df, "age_fd", "dvth0_mv")


# MODELS

def eq8_dvth0_mv(age_fd, vdg_v, c, n, h):
    """dVTH0 = C AGE_FD(h)^n with AGE_FD(h) = AGE_FD(H = 1) exp(h VDG). H divides the age in Eq. 8,
    so this is H = exp(-h VDG)."""
    return c * (np.asarray(age_fd) * np.exp(h * np.asarray(vdg_v))) ** n


def eq10_dvth0_mv(vgs_v, isub_over_id, c, vth_v, p, q):
    """dVTH0 = C (VGS - Vth)^p (1 / ln(ID/ISUB))^q, one stress time: p = n nG, q = n nD."""
    return c * (np.asarray(vgs_v) - vth_v) ** p * (1.0 / -np.log(np.asarray(isub_over_id))) ** q


# FITS

@dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    stderr: float | None    # None: lmfit gave no covariance
    unit: str
    at_bound: str = ""      # "lower" | "upper" when the fit ends on that bound
    bound: float | None = None


@dataclass(frozen=True)
class FitPoint:
    vds_v: float
    vgs_v: float
    measured_mv: float
    fitted_mv: float
    loo_mv: float           # from the fit without this point

    @property
    def residual_mv(self) -> float:
        return self.fitted_mv - self.measured_mv

    @property
    def residual_pct(self) -> float:
        return 100.0 * self.residual_mv / self.measured_mv

    @property
    def loo_residual_mv(self) -> float:
        return self.loo_mv - self.measured_mv

    @property
    def loo_residual_pct(self) -> float:
        return 100.0 * self.loo_residual_mv / self.measured_mv


@dataclass(frozen=True)
class Fit:
    name: str
    parameters: tuple
    points: tuple
    dof: int
    chisqr: float           # sum of squared log residuals
    redchi: float           # chisqr / dof, unit weights
    correlations: tuple     # (name, name, correlation) from lmfit


# A model value at or below 0 gets a large residual instead of a NaN, which would stop the optimizer
# on a trial step; the converged fit is checked for positive values.
def _log_residual(model, measured):
    with np.errstate(invalid="ignore", divide="ignore"):
        r = np.log(model) - np.log(measured)
    return np.where(np.isfinite(r), r, 1e6)


def _eq8_start(df):
    a = np.column_stack([np.ones(len(df)), np.log(df["age_fd"]), df["vdg_v"]])
    b = np.linalg.lstsq(a, np.log(df["dvth0_mv"]), rcond=None)[0]
    n = b[1] if abs(b[1]) > 1e-9 else 1e-9
    return {"c": math.exp(b[0]), "n": n, "h": b[2] / n}


def _eq8(df):
    import lmfit

    start = _eq8_start(df)
    params = lmfit.Parameters()
    params.add("c", value=start["c"], min=0.0)
    params.add("n", value=start["n"])
    params.add("h", value=start["h"])
    age, vdg, dvth = (df[k].to_numpy(float) for k in ("age_fd", "vdg_v", "dvth0_mv"))

    def residual(p):
        return _log_residual(eq8_dvth0_mv(age, vdg, p["c"].value, p["n"].value, p["h"].value), dvth)

    return lmfit.minimize(residual, params, method="least_squares")


def _eq8_predict(values, df):
    return eq8_dvth0_mv(df["age_fd"], df["vdg_v"], values["c"], values["n"], values["h"])


def _eq10_upper(df):
    return float(df["vgs_v"].min()) - VTH_BELOW_VGS_V


def _eq10_start(df):
    y = np.log(df["dvth0_mv"])
    energy = -np.log(-np.log(df["isub_over_id"]))
    best = None
    for vth in np.linspace(VTH_LEAST_V, _eq10_upper(df), 202)[1:-1]:
        a = np.column_stack([np.ones(len(df)), np.log(df["vgs_v"] - vth), energy])
        b = np.linalg.lstsq(a, y, rcond=None)[0]
        sse = float(np.sum((a @ b - y) ** 2))
        if best is None or sse < best[0]:
            best = (sse, vth, b)
    _, vth, b = best
    return {"c": math.exp(b[0]), "vth_v": vth, "p": b[1], "q": b[2]}


def _eq10(df):
    import lmfit

    start = _eq10_start(df)
    params = lmfit.Parameters()
    params.add("c", value=start["c"], min=0.0)
    params.add("vth_v", value=start["vth_v"], min=VTH_LEAST_V, max=_eq10_upper(df))
    params.add("p", value=start["p"])
    params.add("q", value=start["q"])
    vgs, isub, dvth = (df[k].to_numpy(float) for k in ("vgs_v", "isub_over_id", "dvth0_mv"))

    def residual(p):
        return _log_residual(eq10_dvth0_mv(vgs, isub, p["c"].value, p["vth_v"].value, p["p"].value,
                                           p["q"].value), dvth)

    return lmfit.minimize(residual, params, method="least_squares")


def _eq10_predict(values, df):
    return eq10_dvth0_mv(df["vgs_v"], df["isub_over_id"], values["c"], values["vth_v"], values["p"], values["q"])


MODELS = {
    EQ8: (_eq8, _eq8_predict, {"c": "mV per AGE_FD^n", "n": "", "h": "1/V"}),
    EQ10: (_eq10, _eq10_predict, {"c": "mV", "vth_v": "V", "p": "", "q": ""}),
}


def _converged(result, name: str):
    if not result.success:
        raise ChapterFitError(f"{name}: did not converge ({result.message})")
    values = {k: p.value for k, p in result.params.items()}
    if not all(math.isfinite(v) for v in values.values()):
        raise ChapterFitError(f"{name}: did not converge (a parameter is not finite: {values})")
    return values


def _bound(p) -> tuple:
    span = 1e-6 * max(1.0, abs(p.value))
    if math.isfinite(p.min) and p.value - p.min <= span:
        return "lower", float(p.min)
    if math.isfinite(p.max) and p.max - p.value <= span:
        return "upper", float(p.max)
    return "", None


def fit(df: pd.DataFrame, name: str) -> Fit:
    """One slope, in log space: the residual is ln(fitted) - ln(measured), unit weights. Each point is
    also predicted by a refit without it (leave-one-out)."""
    run, predict, units = MODELS[name]
    df = df.reset_index(drop=True)
    result = run(df)
    values = _converged(result, name)
    fitted = np.asarray(predict(values, df), float)
    if not np.all(np.isfinite(fitted) & (fitted > 0)):
        raise ChapterFitError(f"{name}: a fitted dVTH0 is not a positive number ({fitted})")

    loo = []
    for i in range(len(df)):
        rest = df.drop(index=i)
        refit = _converged(run(rest), f"{name} without line {df.at[i, 'line']}")
        loo.append(float(np.asarray(predict(refit, df.iloc[[i]]), float)[0]))
        if not math.isfinite(loo[-1]):
            raise ChapterFitError(f"{name} without line {df.at[i, 'line']}: its prediction is {loo[-1]}")

    parameters = tuple(
        Parameter(k, p.value, p.stderr if result.errorbars and p.stderr is not None else None, units[k],
                  *_bound(p))
        for k, p in result.params.items())
    points = tuple(FitPoint(float(r.vds_v), float(r.vgs_v), float(r.dvth0_mv), float(f), float(o))
                   for r, f, o in zip(df.itertuples(), fitted, loo))
    correlations = tuple((a, b, float(c)) for a, p in result.params.items()
                         for b, c in (p.correl or {}).items() if a < b and abs(c) > CORRELATION_SHOWN)
    return Fit(name, parameters, points, int(result.nfree), float(result.chisqr), float(result.redchi),
               correlations)


def fits(df: pd.DataFrame) -> tuple:
    return fit(df, EQ8), fit(df, EQ10)
