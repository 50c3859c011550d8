from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import boolexpr
from ..spice.deck import render
from ..spice.run import run_deck
from . import dynamic, rates
from .bench import (FLOATING, KEEP_OFF_OHM, KEEP_ON_OHM, PRE_PS, SETTLE_NS, SETTLED,  # noqa: F401
                    STEP_PS, check_settled, input_sources, op_lines, parse_ops, ramp_ns, read_data)
from .device_rates import device_rate
from .devices import devices, ports_of, vectors
from .walk import eulerian_walk, schedule, state_probability


@dataclass
class DeviceStress:
    name: str
    model: str
    polarity: str
    mechanism: str
    edge: list = field(default_factory=list)      # per edge: age (HCD) or stress seconds (NBTI)
    hold_rate: dict = field(default_factory=dict)  # state -> Rage (HCD, 1/s) or 0/1 (NBTI)
    times: list = field(default_factory=list)      # per edge, HCD: dynamic.Times of its classes


@dataclass
class StressResult:
    cell: str
    edges: list
    schedule: object
    devices: list
    output_final: list       # output voltage at each window's end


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
        if d.polarity == "nmos":
            cls = dynamic.classes(*(series[vv[q]] for q in ("vg", "vd", "vs", "vth", "vdsat")),
                                  profile.dynamic)
            ds.times = [dynamic.times(t, *cls, k * edge_ns * 1e-9, (k + 1) * edge_ns * 1e-9)
                        for k in range(len(edges))]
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
