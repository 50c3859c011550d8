from __future__ import annotations

import itertools
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ..lut.devices import DEVICES
from . import devices, identify, models
from .data import HCD_COLUMNS, NBTI_COLUMNS, PREFIX

RECOVERY_REL = 1e-6      # noise-free data recover every fitted parameter to this, relative
Z_LIMIT = 3.0            # noisy data put each true value within this many standard errors
SECTIONS = {"hcd": "HCD", "nbti": "NBTI"}
# key -> (kind, must be above 0); kind "number", "numbers" (a non-empty list), "text" or "flag"
STRESS_KEYS = {
    "hcd": {"device": ("text", False), "w_um": ("number", True), "l_um": ("number", True),
            "temp_c": ("numbers", False), "vgs_v": ("numbers", True), "vds_v": ("numbers", True),
            "t_s": ("numbers", True), "sigma": ("number", False), "S_held": ("number", False),
            "second_slope_reached": ("flag", False)},
    "nbti": {"device": ("text", False), "w_um": ("number", True), "l_um": ("number", True),
             "temp_c": ("numbers", False), "vgs_v": ("number", True), "t_s": ("numbers", True),
             "sigma": ("number", False), "S_held": ("number", False), "n_free": ("flag", False),
             "second_slope_reached": ("flag", False)},
}
TRUE_KEYS = {"hcd": ("a", "P", "B", "P1", "n1", "P2", "n2", "S"),
             "nbti": ("A", "n", "N0", "S", "Ea_eV", "T_ref_c")}
POSITIVE_TRUE = {"hcd": ("a", "P1", "n1", "P2", "n2"), "nbti": ("A", "n", "N0")}
POLARITY = {"hcd": "n", "nbti": "p"}


class CaseError(ValueError):
    """A synthetic case key that is missing or garbled; the message names file and key."""


@dataclass
class Stress:
    mechanism: str          # hcd or nbti
    stress: dict            # the case's stress keys
    true: dict              # the case's parameters


@dataclass
class Case:
    name: str
    path: Path
    parts: list             # [Stress], hcd first
    same_curve_as: Path | None = None   # a case of the same curve in other units


@dataclass
class Compared:
    name: str
    true: float
    clean: float | None     # noise-free fit; None where left out
    rel_err: float | None
    noisy: float | None
    stderr: float | None
    z: float | None


@dataclass
class Part:
    mechanism: str          # HCD or NBTI
    prefix: str             # of its figure names
    stress: Stress
    clean: identify.FileFit
    noisy: identify.FileFit
    compared: list = field(default_factory=list)
    failures: list = field(default_factory=list)


@dataclass
class Same:
    """This case's fits against those of the same curve in other units, row by row."""
    other: str              # the other case's name
    shift_rel: float        # the greatest |fitted shift / other's - 1| over the rows of both runs
    slopes_equal: bool      # both runs fitted as many slopes as the other's
    picks_equal: bool


@dataclass
class Result:
    case: Case
    seed: int
    parts: list
    same: list = field(default_factory=list)    # [Same] a part, where the case names another
    same_failures: list = field(default_factory=list)

    @property
    def failures(self) -> list:
        return [f for p in self.parts for f in p.failures] + self.same_failures


# CASE FILE

def _value(sec: dict, key: str, kind: str, positive: bool, where: str):
    if key not in sec:
        raise CaseError(f"{where}: missing key {key}")
    v = sec[key]
    if kind == "text":
        if not isinstance(v, str) or not v.strip():
            raise CaseError(f"{where}: {key} is not a device name: {v!r}")
        return v.strip()
    if kind == "flag":
        if not isinstance(v, bool):
            raise CaseError(f"{where}: {key} is not true or false: {v!r}")
        return v
    items = v if kind == "numbers" else [v]
    if kind == "numbers" and (not isinstance(v, list) or not v):
        raise CaseError(f"{where}: {key} is not a list of numbers: {v!r}")
    for x in items:
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise CaseError(f"{where}: {key} holds {x!r}, not a finite number")
        if positive and not x > 0:
            raise CaseError(f"{where}: {key} holds {x!r}; it must be above 0")
        if key == "sigma" and x < 0:
            raise CaseError(f"{where}: sigma {x!r} is negative")
        if key == "S_held" and not x < 0:
            raise CaseError(f"{where}: S_held {x!r} must be negative (Eq. 11)")
    return [float(x) for x in v] if kind == "numbers" else float(v)


def _only(sec: dict, keys, where: str) -> None:
    extra = sorted(set(sec) - set(keys))
    if extra:
        raise CaseError(f"{where}: unknown key(s) {', '.join(extra)}")


def read_case(path) -> Case:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise CaseError(f"{path}: cannot read: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise CaseError(f"{path}: garbled TOML: {err}") from err
    _only(data, [*SECTIONS, "same_curve_as"], str(path))
    same = None
    if "same_curve_as" in data:
        v = data["same_curve_as"]
        if not isinstance(v, str) or not v.strip():
            raise CaseError(f"{path}: same_curve_as is not a case file name: {v!r}")
        same = path.parent / v.strip()
        if not same.is_file() or same.resolve() == path.resolve():
            raise CaseError(f"{path}: same_curve_as names {v!r}, no other case file beside it")
    parts = []
    for mech in SECTIONS:
        if mech not in data:
            continue
        sec = data[mech]
        if not isinstance(sec, dict) or not isinstance(sec.get("true"), dict):
            raise CaseError(f"{path}: missing section [{mech}.true]")
        _only(sec, [*STRESS_KEYS[mech], "true"], f"{path}: [{mech}]")
        stress = {k: _value(sec, k, kind, pos, f"{path}: [{mech}]")
                  for k, (kind, pos) in STRESS_KEYS[mech].items()}
        name = stress["device"].removeprefix(PREFIX)
        if name not in DEVICES or DEVICES[name].polarity != POLARITY[mech]:
            raise CaseError(f"{path}: [{mech}] device {stress['device']!r} is not one of "
                            f"{', '.join(d for d in DEVICES if DEVICES[d].polarity == POLARITY[mech])}")
        stress["device"] = name
        where = f"{path}: [{mech}.true]"
        _only(sec["true"], TRUE_KEYS[mech], where)
        true = {k: _value(sec["true"], k, "number", k in POSITIVE_TRUE[mech], where)
                for k in TRUE_KEYS[mech]}
        if true.get("B", 1.0) == 0:
            raise CaseError(f"{where}: B is 0; a relative error needs a true value other than 0")
        if not true["S"] < 0:
            raise CaseError(f"{where}: S {true['S']!r} must be negative (Eq. 11)")
        if mech == "hcd":
            if true["P"] not in models.MECHANISMS:
                raise CaseError(f"{where}: P {true['P']!r} is not one of "
                                f"{', '.join(map(str, models.MECHANISMS))}")
            true["P"] = int(true["P"])
        parts.append(Stress(mech, stress, true))
    if not parts:
        raise CaseError(f"{path}: neither an [hcd] nor an [nbti] section")
    return Case(path.stem, path, parts, same)


# DATA

def stress_rows(stress: Stress) -> pd.DataFrame:
    s = stress.stress
    if stress.mechanism == "hcd":
        grid = itertools.product(s["temp_c"], s["vgs_v"], s["vds_v"], s["t_s"])
        rows = [dict(vgs_v=vgs, vds_v=vds, temp_c=t, t_s=ts) for t, vgs, vds, ts in grid]
    else:
        rows = [dict(vgs_v=s["vgs_v"], temp_c=t, t_s=ts) for t, ts in itertools.product(s["temp_c"],
                                                                                      s["t_s"])]
    frame = pd.DataFrame(rows)
    frame.insert(0, "device", s["device"])
    frame.insert(1, "w_um", s["w_um"])
    frame.insert(2, "l_um", s["l_um"])
    return frame


def true_shift(stress: Stress, frame: pd.DataFrame) -> np.ndarray:
    """dVth of each row from the case's parameters, on the rows' own Vth and VDSAT."""
    t = stress.true
    if stress.mechanism == "hcd":
        models.check_hcd_rows(frame.assign(dvth_v=1.0))
        age = models.hcd_age(frame, t["a"], t["P"], t["B"])
        return models.hcd_shift(age, t["P1"], t["n1"], t["P2"], t["n2"], t["S"])
    return models.nbti_shift(models.t_eff(frame, t["Ea_eV"], t["T_ref_c"]), t["A"], t["n"], t["N0"],
                             t["S"])


def _write_csv(frame: pd.DataFrame, mechanism: str, dvth: np.ndarray, path: Path) -> Path:
    columns = HCD_COLUMNS if mechanism == "hcd" else NBTI_COLUMNS
    out = frame.assign(dvth_v=dvth)[list(columns)]
    path.parent.mkdir(parents=True, exist_ok=True)
    out.to_csv(path, index=False)
    return path


def _refit(stress: Stress, csv: Path, label: str, build, header, netlist) -> identify.FileFit:
    t = stress.true
    S_held = stress.stress["S_held"]
    if stress.mechanism == "hcd":
        return identify.hcd_file(csv, build, t["a"], S_held, label, header=header, netlist=netlist)
    return identify.nbti_file(csv, build, t["Ea_eV"], t["T_ref_c"], S_held, stress.stress["n_free"],
                              label, header=header, netlist=netlist)


# RUN

def run(case: Case, seed: int, build, header=None, netlist=None) -> Result:
    """Noise-free and noisy data of each mechanism of the case, each written as a stress file and
    refitted by the path real data take. One generator, numpy's default_rng(seed), draws the HCD
    noise first, then the NBTI noise."""
    rng = np.random.default_rng(seed)
    folder = Path(build) / "fit" / "synthetic" / case.name
    both = len(case.parts) > 1
    parts = []
    for stress in case.parts:
        mech = SECTIONS[stress.mechanism]
        rows = devices.op_quantities(stress_rows(stress), build, header=header, netlist=netlist)
        dvth = true_shift(stress, rows)
        sigma = stress.stress["sigma"]
        noisy_dvth = dvth * np.exp(sigma * rng.standard_normal(len(dvth)))
        runs = []
        for label, values, stem in (("noise-free", dvth, "noise_free"),
                                    (f"sigma {sigma:g}, seed {seed}", noisy_dvth, f"seed{seed}")):
            csv = _write_csv(rows, stress.mechanism, values, folder / f"{stress.mechanism}_{stem}.csv")
            runs.append(_refit(stress, csv, label, build, header, netlist))
        part = Part(mech, f"{case.name}_{stress.mechanism}_" if both else f"{case.name}_", stress, *runs)
        _compare(part)
        parts.append(part)
    result = Result(case, seed, parts)
    if case.same_curve_as is not None:
        other = replace(read_case(case.same_curve_as), same_curve_as=None)
        _same_curve(result, run(other, seed, build, header, netlist))
    return result


SAME_SHIFT_REL = 1e-6    # the same curve in other units gives the same shift at every row


def _same_curve(result: Result, other: Result) -> None:
    if [p.mechanism for p in other.parts] != [p.mechanism for p in result.parts]:
        raise CaseError(f"{result.case.path}: {other.case.name} holds other mechanisms")
    for mine, theirs in zip(result.parts, other.parts):
        worst, slopes, picks = 0.0, True, True
        for a, b in ((mine.clean, theirs.clean), (mine.noisy, theirs.noisy)):
            fa, fb = a.settled.final.fitted_v, b.settled.final.fitted_v
            if len(fa) != len(fb):
                raise CaseError(f"{result.case.path}: {other.case.name} has {len(fb)} rows against "
                                f"{len(fa)}")
            worst = max(worst, float(np.max(np.abs(fa / fb - 1.0))))
            slopes &= a.settled.final.slopes == b.settled.final.slopes
            if isinstance(a.outcome, identify.HcdOutcome):
                picks &= a.outcome.pick == b.outcome.pick
        same = Same(other.case.name, worst, slopes, picks)
        result.same.append(same)
        if not worst <= SAME_SHIFT_REL:
            result.same_failures.append(f"{mine.mechanism}: the fitted shift differs from "
                                        f"{other.case.name}'s by {worst:.2g} at some row, above "
                                        f"{SAME_SHIFT_REL:g}")
        if not slopes:
            result.same_failures.append(f"{mine.mechanism}: the slopes differ from {other.case.name}'s")
        if not picks:
            result.same_failures.append(f"{mine.mechanism}: the pick differs from {other.case.name}'s")


def _compare(part: Part) -> None:
    true, want_two = part.stress.true, part.stress.stress["second_slope_reached"]
    for run in (part.clean, part.noisy):
        settled = run.settled
        if isinstance(run.outcome, identify.HcdOutcome) and run.outcome.pick != true["P"]:
            part.failures.append(f"{part.mechanism} {run.label}: the pick is P = {run.outcome.pick}, "
                                 f"the data were made with P = {true['P']}")
        slopes = settled.final.slopes
        if (slopes == 2) != want_two:
            part.failures.append(f"{part.mechanism} {run.label}: {slopes} slope(s) fitted, the case "
                                 f"says the data {'reach' if want_two else 'stop before'} the second")
        for name, why in settled.unidentifiable.items():
            part.failures.append(f"{part.mechanism} {run.label}: {name} unidentifiable: {why}")
    clean, noisy = part.clean.settled.final, part.noisy.settled.final
    for name in dict.fromkeys([*clean.stderr, *noisy.stderr]):
        c = clean.values[name] if name in clean.stderr else None
        x = noisy.values[name] if name in noisy.stderr else None
        se = noisy.stderr.get(name)
        rel = None if c is None else abs(c - true[name]) / abs(true[name])
        z = None if x is None or not se else abs(x - true[name]) / se
        part.compared.append(Compared(name, true[name], c, rel, x, se, z))
        if rel is not None and not rel <= RECOVERY_REL:
            part.failures.append(f"{part.mechanism} noise-free: {name} = {c:.10g} against the true "
                                 f"{true[name]:.10g}, relative error {rel:.2g} above {RECOVERY_REL:g}")
        if x is not None and (z is None or not z <= Z_LIMIT):
            why = "no standard error" if z is None else f"{z:.2f} standard errors"
            part.failures.append(f"{part.mechanism} {part.noisy.label}: {name} = {x:.6g} against the "
                                 f"true {true[name]:.6g}: {why}, limit {Z_LIMIT:g}")


# FIGURES

def figures(result: Result) -> list[tuple[str, float]]:
    """(name, number) for signoff to hold: each parameter's relative error in the noise-free fit
    (_rel_err) and its distance from the true value in standard errors in the noisy fit (_z), and the
    slopes of both fits, and the noisy fit's reduced chi-square per P and pick."""
    out = []
    for part in result.parts:
        for c in part.compared:
            if c.rel_err is not None:
                out.append((f"{part.prefix}{c.name}_rel_err", c.rel_err))
            if c.z is not None:
                out.append((f"{part.prefix}{c.name}_z", c.z))
        out.append((f"{part.prefix}slopes", part.noisy.settled.final.slopes))
        out.append((f"{part.prefix}slopes_noise_free", part.clean.settled.final.slopes))
        for refit, tag in ((part.noisy, ""), (part.clean, "_noise_free")):
            test = refit.settled.nested
            if test is not None:
                out.append((f"{part.prefix}nested_exceed{tag}", test.exceed))
        if isinstance(part.noisy.outcome, identify.HcdOutcome):
            out.append((f"{part.prefix}P_pick", part.noisy.outcome.pick))
            for P, x in part.noisy.outcome.redchi.items():
                out.append((f"{part.prefix}redchi_P{P:g}", x))
    for part, same in zip(result.parts, result.same):
        out.append((f"{part.prefix}same_shift_rel", same.shift_rel))
        out.append((f"{part.prefix}same_slopes", int(same.slopes_equal)))
    return out


def figure_lines(result: Result) -> list[str]:
    return [f"{name} = {value:.6g}" for name, value in figures(result)]
