from __future__ import annotations

import re
from dataclasses import dataclass

# tt_025C_1v80: section tt, 25 C, 1.80 V; n40C is -40 C
_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp_c: float
    vdd: float


def parse_corner(name: str) -> Corner:
    m = _NAME.match(name)
    if not m:
        raise ValueError(f"corner {name!r} is not of the form tt_025C_1v80")
    section, neg, temp, volts, frac = m.groups()
    t = -float(temp) if neg else float(temp)
    return Corner(name, section, t, float(f"{volts}.{frac}"))


class CornerError(ValueError):
    """A corner with no kit Liberty, no operating conditions of its name, or figures that disagree."""


def read_corner(kit, name: str) -> Corner:
    from ..kit.header import read_header
    from ..kit.paths import KitError

    try:
        path = kit.liberty(name)
    except KitError as err:
        raise CornerError(f"corner {name}: no kit Liberty ({err})") from err
    try:
        by_name = parse_corner(name)
    except ValueError as err:
        raise CornerError(f"corner {name}: {err}") from err
    oc = read_header(path).operating_conditions.get(name)
    if oc is None or "voltage" not in oc or "temperature" not in oc:
        raise CornerError(f"corner {name}: {path} has no operating_conditions ({name}) with a voltage "
                          f"and a temperature")
    vdd, temp = float(oc["voltage"]), float(oc["temperature"])
    if abs(vdd - by_name.vdd) > 1e-9 or abs(temp - by_name.temp_c) > 1e-9:
        raise CornerError(f"corner {name}: its kit Liberty says {vdd:g} V, {temp:g} C, its name "
                          f"{by_name.vdd:g} V, {by_name.temp_c:g} C")
    if not re.search(rf"^\s*\.lib\s+{by_name.section}\s*$", kit.model_lib.read_text(), re.M | re.I):
        raise CornerError(f"corner {name}: {kit.model_lib} has no section {by_name.section}")
    return Corner(name, by_name.section, temp, vdd)
