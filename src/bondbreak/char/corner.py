"""Timing corners by their Liberty names: tt_025C_1v80 is the tt model section, 25 C, 1.80 V."""

from __future__ import annotations

import re
from dataclasses import dataclass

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
