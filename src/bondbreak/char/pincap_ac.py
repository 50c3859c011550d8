from __future__ import annotations

import math
import re

from ..spice.deck import render
from .delay import side_sources

FREQ_HZ = 1e6
STEPS = 36
_LINE = re.compile(r"^BBAC (\S+) (\S+)\s*$", re.M)


def bias_points(source: str, vdd: float, steps: int = STEPS, freq_hz: float = FREQ_HZ) -> str:
    """Nutmeg lines: `source` biased at `steps` + 1 levels over 0..VDD, an .ac run at `freq_hz` at
    each, and C = |Im(I)| / (2 pi f) printed as BBAC <bias> <C>."""
    lines = []
    for k in range(steps + 1):
        v = vdd * k / steps
        lines += [f"alter {source} dc = {v:.6g}", f"ac lin 1 {freq_hz:.6g} {freq_hz:.6g}",
                  f"let bb_c = abs(imag(i({source}))) / (2 * pi * {freq_hz:.6g})",
                  f"echo BBAC {v:.6g} $&bb_c", "destroy all"]
    return "\n".join(lines)


def deck(st, load_pf: float, steps: int = STEPS) -> str:
    return render("pincap_ac.sp", title=st.title, freq_hz=f"{FREQ_HZ:.6g}", steps=steps,
                  load_pf=f"{load_pf:.9g}", model_lib=st.model_lib, section=st.section,
                  netlist=st.netlist, temp_c=st.temp_c, vdd=st.vdd, pin=st.pin,
                  side_sources=side_sources(st), ports=" ".join(st.ports), subckt=st.subckt,
                  output=st.output, points=bias_points("VIN", st.vdd, steps))


def mean_capacitance_pf(log: str, vdd: float, steps: int = STEPS) -> float:
    """Trapezoid mean of C(V) over 0..VDD, in pF. Every bias step must be present and finite."""
    # the quasi-static charge over swing: it must agree with the transient deck's (pincap.py)
    pts = sorted((float(v), float(c)) for v, c in _LINE.findall(log))
    if len(pts) != steps + 1:
        raise ValueError(f"small-signal capacitance log has {len(pts)} of {steps + 1} bias points")
    if abs(pts[0][0]) > 1e-9 or abs(pts[-1][0] - vdd) > 1e-6:
        raise ValueError("small-signal bias points do not span 0..VDD")
    if any(not math.isfinite(c) or c <= 0 for _, c in pts):
        raise ValueError("small-signal capacitance not positive and finite at every bias")
    area = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(pts, pts[1:]))
    return area / vdd * 1e12
