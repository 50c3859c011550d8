from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import boolexpr
from ..spice.deck import render
from ..spice.run import run_deck
from . import rates
from .devices import devices, ports_of, vectors
from .walk import Edge, eulerian_walk, schedule, state_probability

PRE_PS = 10.0        # each edge's ramp starts this long into its window
SETTLE_NS = 1.0      # the window runs on this long after the ramp ends
STEP_PS = 1.0        # largest step, at most slew / 50
SETTLED = 0.02       # at a window's end the output lies within 2 % of VDD of a rail
FLOATING = 0.10      # ... or, where a three-state output is off, within 10 % (it floats on the load)
_OP = re.compile(r"^BBOP (\S+)\s*$")
_VALUE = re.compile(r"^(\S+) = (\S+)\s*$")


@dataclass
class DeviceStress:
    name: str
    model: str
    polarity: str
    mechanism: str
    edge: list = field(default_factory=list)      # per edge: age (HCD) or stress seconds (NBTI)
    hold_rate: dict = field(default_factory=dict)  # state -> Rage (HCD, 1/s) or 0/1 (NBTI)


@dataclass
class StressResult:
    cell: str
    edges: list
    schedule: object
    devices: list
    output_final: list       # output voltage at each window's end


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


KEEP_ON_OHM = 1.0       # the keeper's resistor in a hold of a three-state output that is off
KEEP_OFF_OHM = 1e15     # ... and everywhere else: open


def off_states(cell, states) -> set:
    """The input states in which the cell's three-state output is off (none for other cells)."""
    out = cell.outputs[0]
    if not out.three_state:
        return set()
    tree = boolexpr.parse(out.three_state)
    return {s for s in states if boolexpr.evaluate(tree, {p: bool(v) for p, v in zip(cell.inputs, s)})}


def held_high_probability(cell, p: float) -> float:
    """The probability that a three-state output, while off, holds a 1: that its function was 1 while
    it was last on, with every input independently 1 with probability `p`."""
    out = cell.outputs[0]
    f, off = boolexpr.parse(out.function), boolexpr.parse(out.three_state)
    on = high = 0.0
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = {pin: bool(v) for pin, v in zip(cell.inputs, bits)}
        if boolexpr.evaluate(off, state):
            continue
        w = state_probability(bits, p)
        on += w
        high += w if boolexpr.evaluate(f, state) else 0.0
    if on == 0:
        raise ValueError(f"{cell.name}: its output is never on")
    return high / on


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


def deck(cell, netlist: Path, model_lib: Path, section: str, profile, header_attrs) -> tuple:
    devs = devices(netlist, cell.name)
    ports = ports_of(netlist, cell.name)
    edges = eulerian_walk(len(cell.inputs))
    ramp = ramp_ns(profile, header_attrs)
    edge_ns = PRE_PS * 1e-3 + ramp + SETTLE_NS
    m = profile.mission
    output = cell.outputs[0].name
    vecs = [f"v({output.lower()})"]
    for d in devs:
        for v in vectors(d, ports).values():
            if v not in vecs:
                vecs.append(v)
    step = min(STEP_PS, m["input_slew_ns"] * 1e3 / 50)
    states = sorted({e.before for e in edges})
    off = off_states(cell, states)
    keeper = (f"* the three-state output's keeper: open ({KEEP_OFF_OHM:g} ohm) in the walk, where the "
              f"load capacitor holds {output} while it is off;\n* {KEEP_ON_OHM:g} ohm in the holds of "
              f"the states in which it is off, with VKEEP at 0 and at VDD in turn\n"
              f"RKEEP {output} keep {KEEP_OFF_OHM:g}\nVKEEP keep 0 DC 0") if off else "* no keeper: the output is never off"
    text = render("stress.sp", title=f"{cell.name} walk of {len(edges)} edges",
                  load_pf=f"{m['load_pf']:.9g}", n_edges=len(edges), edge_ns=f"{edge_ns:.12g}",
                  pre_ps=PRE_PS, slew_ns=f"{m['input_slew_ns']:.6g}",
                  derate=header_attrs["slew_derate_from_library"],
                  hi_pct=header_attrs["slew_upper_threshold_pct_rise"],
                  lo_pct=header_attrs["slew_lower_threshold_pct_rise"],
                  model_lib=model_lib, section=section, netlist=netlist, temp_c=m["temp_c"],
                  vdd=m["vdd"], input_sources=input_sources(cell.inputs, edges, edge_ns, ramp, m["vdd"]),
                  ports=" ".join(ports), subckt=cell.name, output=output, vectors=" ".join(vecs),
                  step_ps=f"{step:.6g}", stop_ns=f"{len(edges) * edge_ns:.12g}",
                  keeper=keeper, ops=op_lines(cell.inputs, states, vecs, m["vdd"], off))
    return text, devs, ports, edges, edge_ns, vecs, states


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


def check_settled(name: str, edges, finals, off, vdd: float) -> None:
    """Each window's end: a driven output within SETTLED of VDD of a rail; an output that is off
    (the state after the edge is in `off`) floats on the load capacitor, and an edge of another input
    may kick it, but it must stay within FLOATING of VDD of a rail."""
    if len(finals) != len(edges):
        raise ValueError(f"{name}: {len(finals)} window ends for {len(edges)} edges")
    for k, (e, v_end) in enumerate(zip(edges, finals)):
        share, what = ((FLOATING, "an output that is off has drifted off its rail") if e.after in off
                       else (SETTLED, f"not settled within {SETTLE_NS} ns"))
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


def device_rate(d, value, hci):
    """Rage (HCD, NMOS) or the 0/1 NBTI stress indicator (PMOS); value(quantity) gives vg, vd, vs,
    vth or vdsat as arrays over time or as one operating point."""
    if d.polarity == "nmos":
        return rates.hcd_rate(*(value(q) for q in ("vg", "vd", "vs", "vth", "vdsat")),
                              hci["a"], hci["P"], hci["B"])
    return rates.nbti_stressed(*(value(q) for q in ("vg", "vd", "vs", "vth")))


def run(cell, netlist: Path, model_lib: Path, section: str, profile, header_attrs,
        build: Path, spiceinit: str) -> StressResult:
    text, devs, ports, edges, edge_ns, vecs, states = deck(cell, netlist, model_lib, section,
                                                           profile, header_attrs)
    job = f"stress/{profile.name}/{cell.name}"
    res = run_deck(text, job, build, spiceinit, outputs=("stress.data",))
    t, series = read_data(res.files["stress.data"], vecs)
    off = off_states(cell, states)
    ops = parse_ops(res.log, states, vecs, off)
    m = profile.mission
    p_high = held_high_probability(cell, m["signal_probability"]) if off else None
    sched = schedule(len(cell.inputs), edges, m["activity"], m["clock_mhz"],
                     m["signal_probability"], edge_ns * 1e-9)
    out_vec = vecs[0]
    finals = [float(np.interp((k + 1) * edge_ns * 1e-9, t, series[out_vec])) for k in range(len(edges))]
    check_settled(cell.name, edges, finals, off, m["vdd"])
    results = []
    for d in devs:
        vv = vectors(d, ports)
        ds = DeviceStress(d.name, d.model, d.polarity, d.mechanism)
        y = device_rate(d, lambda q: series[vv[q]], profile.hci)
        for k in range(len(edges)):
            ds.edge.append(rates.integrate(t, y, k * edge_ns * 1e-9, (k + 1) * edge_ns * 1e-9))
        # holds: each state's .op rate, taken quasi-statically
        for s in states:
            if s in off:
                # the output, off, holds the level it was last driven to: 1 with probability p_high
                r0, r1 = (float(device_rate(d, lambda q, o=ops[(s, z)]: o[vv[q].lower()], profile.hci))
                          for z in (0, 1))
                ds.hold_rate[s] = (1 - p_high) * r0 + p_high * r1
            else:
                ds.hold_rate[s] = float(device_rate(d, lambda q, o=ops[s]: o[vv[q].lower()], profile.hci))
        results.append(ds)
    return StressResult(cell.name, edges, sched, results, finals)
