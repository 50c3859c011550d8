from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .dynamic import KEYS as DYNAMIC_KEYS, Dynamic

KIT_TEMP_RANGE_C = (-40.0, 125.0)
EXTRAPOLATED = "outside the kit models' -40..125 C range: extrapolated"
SECONDS_PER_YEAR = 365.25 * 24 * 3600
ONE_SLOPE_WORDS = "the shift is Eq. 11's first term alone, an upper bound"
VOLT_TOL = 1e-9

# mission.activity: toggles per input per clock cycle
KEYS = {
    "mission": ("vdd", "temp_c", "years", "clock_mhz", "activity", "signal_probability",
                "input_slew_ns", "load_pf", "timing_corners"),
    "hci": ("a", "P", "B"),
    "hci.shift": ("P1", "n1", "P2", "n2", "S"),
    "nbti": ("A", "n", "N0", "S", "Ea_eV", "T_ref_c"),
}
# A fit whose data do not reach the second slope leaves these keys out together: the shift is then
# Eq. 11's first term alone, an upper bound, since with S < 0 Eq. 11 never exceeds its smaller term.
SECOND_SLOPE = {"hci.shift": ("P2", "n2", "S"), "nbti": ("N0", "S")}
# the stress data a fit came from: its largest AGE and stress time, and the NBTI file's stress VGS
DATA_KEYS = {"hci.shift": ("AGE_max",), "nbti": ("t_max_s", "vgs_v")}


class ProfileError(ValueError):
    """A profile key is missing, garbled or out of range; the message names it."""


@dataclass(frozen=True)
class Profile:
    name: str
    path: Path
    mission: dict
    hci: dict
    hci_shift: dict
    nbti: dict
    flags: tuple          # e.g. ("mission.temp_c = 150: outside the kit models' ...",)
    dynamic: Dynamic | None = None   # [hci.dynamic]; None: no dynamic-stress correction

    def one_slope(self, section: str) -> bool:
        """True where the profile gives no second slope for `section` ("hci.shift" or "nbti")."""
        values = self.hci_shift if section == "hci.shift" else self.nbti
        return not any(k in values for k in SECOND_SLOPE[section])

    @property
    def mission_s(self) -> float:
        return self.mission["years"] * SECONDS_PER_YEAR


def _section(data: dict, dotted: str, path: Path) -> dict:
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ProfileError(f"{path}: missing section [{dotted}]")
        node = node[part]
    return node


def _number(sec: dict, dotted: str, key: str, path: Path) -> float:
    if key not in sec:
        raise ProfileError(f"{path}: missing key {dotted}.{key}")
    value = sec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProfileError(f"{path}: {dotted}.{key} is not a number: {value!r}")
    return float(value)


def load(path: Path) -> Profile:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise ProfileError(f"{path}: cannot read: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise ProfileError(f"{path}: garbled TOML: {err}") from err
    parsed = {}
    for dotted, keys in KEYS.items():
        sec = _section(data, dotted, path)
        vals = {}
        second = SECOND_SLOPE.get(dotted, ())
        one_slope = not any(k in sec for k in second)
        for key in keys:
            if key in second and one_slope:
                continue
            if key in second and key not in sec:
                raise ProfileError(f"{path}: missing key {dotted}.{key} ({', '.join(second)} go "
                                   f"together; a one-slope [{dotted}] has none of them)")
            if key == "timing_corners":
                v = sec.get(key)
                if v is None:
                    raise ProfileError(f"{path}: missing key {dotted}.{key}")
                if not isinstance(v, list) or not v or not all(isinstance(x, str) for x in v):
                    raise ProfileError(f"{path}: {dotted}.{key} is not a list of corner names")
                vals[key] = list(v)
            else:
                vals[key] = _number(sec, dotted, key, path)
        for key in DATA_KEYS.get(dotted, ()):
            if key in sec:
                vals[key] = _number(sec, dotted, key, path)
        extra = (set(k for k, v in sec.items() if not isinstance(v, dict)) - set(keys)
                 - set(DATA_KEYS.get(dotted, ())))
        if extra:
            raise ProfileError(f"{path}: unknown key(s) in [{dotted}]: {', '.join(sorted(extra))}")
        parsed[dotted] = vals
    tables = sorted(k for k, v in data["hci"].items() if isinstance(v, dict))
    unknown = [k for k in tables if k not in ("shift", "dynamic")]
    if unknown:
        raise ProfileError(f"{path}: unknown section(s) [{'], ['.join('hci.' + k for k in unknown)}]")
    m, h, s, nb = parsed["mission"], parsed["hci"], parsed["hci.shift"], parsed["nbti"]
    dynamic = _dynamic(data["hci"]["dynamic"], m["vdd"], path) if "dynamic" in tables else None
    checks = [
        (m["activity"] > 0, "mission.activity must be > 0"),
        (0 < m["signal_probability"] < 1, "mission.signal_probability must lie in (0, 1)"),
        (m["years"] >= 0, "mission.years must be >= 0"),
        (m["vdd"] > 0, "mission.vdd must be > 0"),
        (m["clock_mhz"] > 0, "mission.clock_mhz must be > 0"),
        (m["input_slew_ns"] > 0, "mission.input_slew_ns must be > 0"),
        (m["load_pf"] > 0, "mission.load_pf must be > 0"),
        (h["a"] >= 0, "hci.a must be >= 0"),
        (s.get("S", -1) < 0, "hci.shift.S must be < 0 (Eq. 11)"),
        (nb.get("S", -1) < 0, "nbti.S must be < 0"),
        (nb.get("N0", 1) > 0, "nbti.N0 must be > 0"),
        (nb["A"] >= 0, "nbti.A must be >= 0"),
        (nb["n"] > 0, "nbti.n must be > 0"),
        (s["P1"] >= 0 and s.get("P2", 0) >= 0, "hci.shift.P1 and P2 must be >= 0"),
        (s.get("AGE_max", 1) > 0, "hci.shift.AGE_max must be > 0"),
        (nb.get("t_max_s", 1) > 0, "nbti.t_max_s must be > 0"),
    ]
    for ok, what in checks:
        if not ok:
            raise ProfileError(f"{path}: {what}")
    flags = []
    for where, t in (("mission.temp_c", m["temp_c"]), ("nbti.T_ref_c", nb["T_ref_c"])):
        if not KIT_TEMP_RANGE_C[0] <= t <= KIT_TEMP_RANGE_C[1]:
            flags.append(f"{where} = {t:g} C: {EXTRAPOLATED}")
    for dotted, values in (("hci.shift", s), ("nbti", nb)):
        if not any(k in values for k in SECOND_SLOPE[dotted]):
            flags.append(f"[{dotted}] has one slope (no {', '.join(SECOND_SLOPE[dotted])}): "
                         f"{ONE_SLOPE_WORDS}")
    if "vgs_v" in nb and abs(abs(nb["vgs_v"]) - m["vdd"]) > VOLT_TOL:
        flags.append(f"nbti.vgs_v = {nb['vgs_v']:g} V, the stress VGS of the fit's data, differs from "
                     f"mission.vdd = {m['vdd']:g} V: the NBTI model has no voltage term")
    return Profile(path.stem, path, m, h, s, nb, tuple(flags), dynamic)


def _dynamic(sec: dict, vdd: float, path: Path) -> Dynamic:
    """[hci.dynamic]: every key required, none with a default."""
    extra = sorted(set(sec) - set(DYNAMIC_KEYS))
    if extra:
        raise ProfileError(f"{path}: unknown key(s) in [hci.dynamic]: {', '.join(extra)}")
    v = {k: _number(sec, "hci.dynamic", k, path) for k in DYNAMIC_KEYS}
    for k, x in v.items():
        if not math.isfinite(x):
            raise ProfileError(f"{path}: hci.dynamic.{k} is not a finite number: {x!r}")
    if not v["r_h"] > 0:
        raise ProfileError(f"{path}: hci.dynamic.r_h must be > 0, got {v['r_h']:g}")
    if not v["r_e"] > v["r_h"]:
        raise ProfileError(f"{path}: hci.dynamic.r_e must be > hci.dynamic.r_h, got r_e = {v['r_e']:g} "
                           f"and r_h = {v['r_h']:g}")
    if not 0 < v["v_h"] <= vdd:
        raise ProfileError(f"{path}: hci.dynamic.v_h must lie in (0, mission.vdd = {vdd:g} V], got "
                           f"{v['v_h']:g}")
    return Dynamic(v["r_h"], v["r_e"], v["v_h"])


def only_corners(prof: Profile, corners: list[str]) -> Profile:
    """The profile narrowed to some of its timing corners (a run of part of the build, e.g. CI's
    sample at one corner); a corner the profile does not list is an error."""
    if not corners:
        raise ProfileError(f"{prof.path}: no timing corner asked for")
    unknown = [c for c in corners if c not in prof.mission["timing_corners"]]
    if unknown:
        raise ProfileError(f"{prof.path}: mission.timing_corners does not list {', '.join(unknown)}")
    return replace(prof, mission={**prof.mission, "timing_corners": list(corners)})
