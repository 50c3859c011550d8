from __future__ import annotations

import math
import sys
import tomllib
from pathlib import Path

from . import fragment, identify, synthetic as synthetic_case
from .data import FitDataError
from .devices import FitOpError
from .models import FitError, InputError, RowError
from .report import FitReportError, write_report

OK, FAILED, BAD_INPUT = 0, 1, 2
BAD = (FitDataError, RowError, InputError, synthetic_case.CaseError, fragment.FragmentError,
       FitReportError)
BROKEN = (FitError, FitOpError)


def _say(verb: str, text: str) -> None:
    print(f"bondbreak fit {verb}: {text}", file=sys.stderr)


def _base(path, section: str, keys: tuple, optional: tuple = ()) -> dict:
    """The keys of one section of a base profile, each a finite number; an optional key the section
    lacks is left out."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise fragment.FragmentError(f"{path}: cannot read: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise fragment.FragmentError(f"{path}: garbled TOML: {err}") from err
    node = data
    for part in section.split("."):
        if not isinstance(node, dict) or part not in node:
            raise fragment.FragmentError(f"{path}: missing section [{section}]")
        node = node[part]
    out = {}
    for key in (*keys, *optional):
        if key not in node:
            if key in optional:
                continue
            raise fragment.FragmentError(f"{path}: missing key {section}.{key}")
        v = node[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise fragment.FragmentError(f"{path}: {section}.{key} is not a number: {v!r}")
        out[key] = float(v)
    return out


def _input(name: str, given, base: dict, key: str, base_path):
    """A fit input from the flag or the base profile; both given must agree."""
    if given is not None and key in base and float(given) != base[key]:
        raise fragment.FragmentError(f"{name} = {given:g} differs from {base_path}'s {key} = "
                                     f"{base[key]:g}")
    return float(given) if given is not None else base.get(key)


def _emit(sections: dict, base_profile, out) -> None:
    if out is None:
        print(fragment.fragment_text(sections), end="")
    elif base_profile is not None:
        fragment.write_profile(base_profile, sections, out)
    else:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(fragment.fragment_text(sections))


def _flags(verb: str, fits) -> None:
    for fit in fits:
        for flag in fit.flags:
            _say(verb, f"flag: {flag}")


def _unidentified(verb: str, fits) -> bool:
    """Report each parameter of a final fit that is unidentifiable; True where there is one."""
    found = False
    for fit in fits:
        for name, why in fit.settled.unidentifiable.items():
            _say(verb, f"{fit.mechanism} {fit.label}: {name} unidentifiable, not written: {why}")
            found = True
        for name, why in fit.settled.left_out.items():
            _say(verb, f"{fit.mechanism} {fit.label}: second slope left out, {name}: {why}")
    return found


# COMMANDS

def fit_hcd(csv, build, a=None, s_held=None, base_profile=None, out=None, report=None, run_words=None,
            kit=None, header=None, netlist=None) -> int:
    """bondbreak fit hcd: Eq. 9 and Eq. 11 fitted to an HCD stress file at P = 1, 2 and 20. S is held
    at s_held, else at the base profile's [hci.shift] S, where the rows stop within a decade of the
    knee."""
    try:
        base = _base(base_profile, "hci", ("a",)) if base_profile else {}
        shift = _base(base_profile, "hci.shift", (), ("S",)) if base_profile else {}
        a = _input("a", a, base, "a", base_profile)
        s_held = _input("S", s_held, shift, "S", base_profile)
        if a is None:
            raise fragment.FragmentError("no a: give it, or a base profile with [hci] a")
        fit = identify.hcd_file(csv, build, a, s_held, kit=kit, header=header, netlist=netlist)
        _flags("hcd", [fit])
        _emit(fragment.hcd_sections(fit.outcome, fit.frame), base_profile, out)
        if report is not None:
            write_report(report, run_words, [fit])
    except BAD as err:
        _say("hcd", str(err))
        return BAD_INPUT
    except BROKEN as err:
        _say("hcd", str(err))
        return FAILED
    return FAILED if _unidentified("hcd", [fit]) else OK


def fit_nbti(csv, build, ea_ev=None, t_ref_c=None, s_held=None, n_free=False, base_profile=None,
             out=None, report=None, run_words=None, kit=None, header=None, netlist=None) -> int:
    """bondbreak fit nbti: the NBTI power law and its saturation fitted to an NBTI stress file. With
    no T_ref_c from the flags or a base profile, the data's one temperature is taken. S is held at
    s_held, else at the base profile's [nbti] S, where the rows stop within a decade of the knee."""
    try:
        base = _base(base_profile, "nbti", ("Ea_eV", "T_ref_c"), ("S",)) if base_profile else {}
        ea_ev = _input("Ea_eV", ea_ev, base, "Ea_eV", base_profile)
        t_ref_c = _input("T_ref_c", t_ref_c, base, "T_ref_c", base_profile)
        s_held = _input("S", s_held, base, "S", base_profile)
        if ea_ev is None:
            raise fragment.FragmentError("no Ea_eV: give it, or a base profile with [nbti] Ea_eV")
        if t_ref_c is None:
            from .data import read_nbti
            temps = sorted(set(read_nbti(csv)[0]["temp_c"]))
            if len(temps) != 1:
                raise fragment.FragmentError(f"no T_ref_c, and the data hold {len(temps)} "
                                             f"temperatures; give T_ref_c")
            t_ref_c = temps[0]
            _say("nbti", f"T_ref_c = {t_ref_c:g} C, the data's temperature")
        fit = identify.nbti_file(csv, build, ea_ev, t_ref_c, s_held, n_free, kit=kit, header=header,
                                 netlist=netlist)
        _flags("nbti", [fit])
        if base_profile:
            _supply("nbti", base_profile, fit)
        _emit(fragment.nbti_sections(fit.outcome, fit.frame), base_profile, out)
        if report is not None:
            write_report(report, run_words, [fit])
    except BAD as err:
        _say("nbti", str(err))
        return BAD_INPUT
    except BROKEN as err:
        _say("nbti", str(err))
        return FAILED
    return FAILED if _unidentified("nbti", [fit]) else OK


def _supply(verb: str, base_profile, fit) -> None:
    vdd = _base(base_profile, "mission", ("vdd",))["vdd"]
    vgs = float(fit.frame["vgs_v"].iloc[0])
    if abs(vdd) != abs(vgs):
        _say(verb, f"flag: {base_profile}'s mission.vdd = {vdd:g} V differs from the data's stress "
                   f"|VGS| = {vgs:g} V; the NBTI model has no voltage term")


def synthetic(case, seed, build, figures=False, header=None, netlist=None, report=None,
              run_words=None, base_profile=None, out=None) -> int:
    """bondbreak fit synthetic CASE --seed N: data made from the case's parameters, refitted noise-free
    and noisy. Prints the noisy fit's fragment (or writes `out`), or with `figures` the figure lines
    alone, so that signoff reads no fragment line as a figure."""
    try:
        result = synthetic_case.run(synthetic_case.read_case(case), int(seed), build, header, netlist)
        fits = [f for part in result.parts for f in (part.clean, part.noisy)]
        _flags("synthetic", [p.noisy for p in result.parts])
        sections = {}
        for part in result.parts:
            fit = part.noisy
            if part.mechanism == "HCD":
                sections.update(fragment.hcd_sections(fit.outcome, fit.frame))
            else:
                sections.update(fragment.nbti_sections(fit.outcome, fit.frame))
        if figures:
            print("\n".join(synthetic_case.figure_lines(result)))
            if out is not None:
                _emit(sections, base_profile, out)
        else:
            _emit(sections, base_profile, out)
        if report is not None:
            write_report(report, run_words, fits, result)
    except BAD as err:
        _say("synthetic", str(err))
        return BAD_INPUT
    except BROKEN as err:
        _say("synthetic", str(err))
        return FAILED
    for failure in result.failures:
        _say("synthetic", f"check failed: {failure}")
    # with --figures signoff's spec rows judge the recovery, so a missed figure is printed, not a crash
    return FAILED if result.failures and not figures else OK
