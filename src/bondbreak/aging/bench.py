from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .walk import Edge

PRE_PS = 10.0        # each edge's ramp starts this long into its window
SETTLE_NS = 1.0      # the window runs on this long after the ramp ends
STEP_PS = 1.0        # largest step, at most slew / 50
SETTLED = 0.02       # at a window's end the output lies within 2 % of VDD of a rail
FLOATING = 0.10      # ... or, where a three-state output is off, within 10 % (it floats on the load)
_OP = re.compile(r"^BBOP (\S+)\s*$")
_VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
KEEP_ON_OHM = 1.0       # the keeper's resistor in a hold of a three-state output that is off
KEEP_OFF_OHM = 1e15     # ... and everywhere else: open


def ramp_ns(profile, header_attrs) -> float:
    lo = float(header_attrs["slew_lower_threshold_pct_rise"])
    hi = float(header_attrs["slew_upper_threshold_pct_rise"])
    derate = float(header_attrs["slew_derate_from_library"])
    return profile.mission["input_slew_ns"] * derate / ((hi - lo) / 100)


def input_sources(inputs, edges: list[Edge], edge_ns: float, ramp: float, vdd: float) -> str:
    lines = []
    for i, pin in enumerate(inputs):
        v = vdd * edges[0].before[i]
        pts = [(0.0, v)]
        for k, e in enumerate(edges):
            if e.pin != i:
                continue
            t0 = k * edge_ns + PRE_PS * 1e-3
            pts += [(t0, vdd * e.before[i]), (t0 + ramp, vdd * e.after[i])]
        pwl = " ".join(f"{t:.12g}n {v:.6g}" for t, v in pts)
        lines.append(f"V_{pin} {pin} 0 DC {v:.6g} PWL({pwl})")
    return "\n".join(lines)


def op_lines(inputs, states, vecs: list[str], vdd: float, off: set = frozenset()) -> str:
    """One .op per input state; a state whose three-state output is off has two, with the output held
    at 0 and at 1 by the keeper (VKEEP through RKEEP), printed as BBOP <state>z0 and <state>z1."""
    out = []
    for s in states:
        for i, pin in enumerate(inputs):
            out.append(f"alter V_{pin} dc = {vdd * s[i]:.6g}")
        bits = ''.join(map(str, s))
        if s not in off:
            out += ["op", f"echo BBOP {bits}"]
            out += [f"print {v}" for v in vecs]
            out.append("destroy all")
            continue
        out.append(f"alter RKEEP = {KEEP_ON_OHM:g}")
        for z in (0, 1):
            out += [f"alter VKEEP dc = {vdd * z:.6g}", "op", f"echo BBOP {bits}z{z}"]
            out += [f"print {v}" for v in vecs]
            out.append("destroy all")
        out.append(f"alter RKEEP = {KEEP_OFF_OHM:g}")
    return "\n".join(out)


def parse_ops(log: str, states, vecs, off: set = frozenset()) -> dict:
    """state -> {vector: value}, or for a state in `off` (its three-state output off), (state, z) for
    z = 0 and 1 -> {vector: value}; every one of them and every vector must be printed."""
    out, cur = {}, None
    for line in log.splitlines():
        m = _OP.match(line.strip())
        if m:
            text = m.group(1)
            bits, _, z = text.partition("z")
            if not bits.isdigit() or (z and z not in ("0", "1")) or (_ and not z):
                raise ValueError(f"garbled operating point label {text!r}")
            cur = tuple(int(c) for c in bits)
            if z:
                cur = (cur, int(z))
            if cur in out:
                raise ValueError(f"operating point {cur} printed twice")
            out[cur] = {}
            continue
        m = _VALUE.match(line.strip())
        if m and cur is not None:
            name = m.group(1).lower()
            if name in out[cur]:
                raise ValueError(f"operating point {cur}: {name} printed twice")
            out[cur][name] = float(m.group(2))
    want = [k for s in states for k in ([(s, 0), (s, 1)] if s in off else [s])]
    for s in want:
        if s not in out:
            raise ValueError(f"no operating point printed for state {s}")
        missing = [v for v in vecs if v.lower() not in out[s]]
        if missing:
            raise ValueError(f"operating point {s} lacks {missing[:3]}")
    extra = [k for k in out if k not in want]
    if extra:
        raise ValueError(f"operating points printed that were not asked for: {extra[:3]}")
    return out


def check_settled(name: str, edges, finals, off, vdd: float, settle_ns: float = SETTLE_NS) -> None:
    """Each window's end: a driven output within SETTLED of VDD of a rail; an output that is off
    (the state after the edge is in `off`) floats on the load capacitor, and an edge of another input
    may kick it, but it must stay within FLOATING of VDD of a rail. `settle_ns` is the bench's settle,
    for the message."""
    if len(finals) != len(edges):
        raise ValueError(f"{name}: {len(finals)} window ends for {len(edges)} edges")
    for k, (e, v_end) in enumerate(zip(edges, finals)):
        share, what = ((FLOATING, "an output that is off has drifted off its rail") if e.after in off
                       else (SETTLED, f"not settled within {settle_ns} ns"))
        if min(abs(v_end), abs(v_end - vdd)) > share * vdd:
            raise ValueError(f"{name}: output at {v_end:.4g} V at the end of edge {k}: {what} "
                             f"(bound {share:.0%} of VDD)")


def read_data(path: Path, vecs) -> tuple:
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(vecs):
        raise ValueError(f"{path}: expected {2 * len(vecs)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    t = data[:, 0]
    return t, {v: data[:, 2 * k + 1] for k, v in enumerate(vecs)}
