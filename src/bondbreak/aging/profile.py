from __future__ import annotations

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

KIT_TEMP_RANGE_C = (-40.0, 125.0)
EXTRAPOLATED = "outside the kit models' -40..125 C range: extrapolated"
SECONDS_PER_YEAR = 365.25 * 24 * 3600

# mission.activity: toggles per input per clock cycle
KEYS = {
    "mission": ("vdd", "temp_c", "years", "clock_mhz", "activity", "signal_probability",
                "input_slew_ns", "load_pf", "timing_corners"),
    "hci": ("a", "P", "B"),
    "hci.shift": ("P1", "n1", "P2", "n2", "S"),
    "nbti": ("A", "n", "N0", "S", "Ea_eV", "T_ref_c"),
}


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
        for key in keys:
            if key == "timing_corners":
                v = sec.get(key)
                if v is None:
                    raise ProfileError(f"{path}: missing key {dotted}.{key}")
                if not isinstance(v, list) or not v or not all(isinstance(x, str) for x in v):
                    raise ProfileError(f"{path}: {dotted}.{key} is not a list of corner names")
                vals[key] = list(v)
            else:
                vals[key] = _number(sec, dotted, key, path)
        extra = set(k for k, v in sec.items() if not isinstance(v, dict)) - set(keys)
        if extra:
            raise ProfileError(f"{path}: unknown key(s) in [{dotted}]: {', '.join(sorted(extra))}")
        parsed[dotted] = vals
    m, h, s, nb = parsed["mission"], parsed["hci"], parsed["hci.shift"], parsed["nbti"]
    checks = [
        (m["activity"] > 0, "mission.activity must be > 0"),
        (0 < m["signal_probability"] < 1, "mission.signal_probability must lie in (0, 1)"),
        (m["years"] >= 0, "mission.years must be >= 0"),
        (m["vdd"] > 0, "mission.vdd must be > 0"),
        (m["clock_mhz"] > 0, "mission.clock_mhz must be > 0"),
        (m["input_slew_ns"] > 0, "mission.input_slew_ns must be > 0"),
        (m["load_pf"] > 0, "mission.load_pf must be > 0"),
        (h["a"] >= 0, "hci.a must be >= 0"),
        (s["S"] < 0, "hci.shift.S must be < 0 (Eq. 11)"),
        (nb["S"] < 0, "nbti.S must be < 0"),
        (nb["N0"] > 0, "nbti.N0 must be > 0"),
        (nb["A"] >= 0, "nbti.A must be >= 0"),
        (nb["n"] > 0, "nbti.n must be > 0"),
        (s["P1"] >= 0 and s["P2"] >= 0, "hci.shift.P1 and P2 must be >= 0"),
    ]
    for ok, what in checks:
        if not ok:
            raise ProfileError(f"{path}: {what}")
    flags = []
    for where, t in (("mission.temp_c", m["temp_c"]), ("nbti.T_ref_c", nb["T_ref_c"])):
        if not KIT_TEMP_RANGE_C[0] <= t <= KIT_TEMP_RANGE_C[1]:
            flags.append(f"{where} = {t:g} C: {EXTRAPOLATED}")
    return Profile(path.stem, path, m, h, s, nb, tuple(flags))


def only_corners(prof: Profile, corners: list[str]) -> Profile:
    """The profile narrowed to some of its timing corners (a run of part of the build, e.g. CI's
    sample at one corner); a corner the profile does not list is an error."""
    if not corners:
        raise ProfileError(f"{prof.path}: no timing corner asked for")
    unknown = [c for c in corners if c not in prof.mission["timing_corners"]]
    if unknown:
        raise ProfileError(f"{prof.path}: mission.timing_corners does not list {', '.join(unknown)}")
    return replace(prof, mission={**prof.mission, "timing_corners": list(corners)})
