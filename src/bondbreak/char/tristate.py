from __future__ import annotations

import math
import re
from dataclasses import replace
from typing import NamedTuple

from ..spice.deck import render
from . import delay, pincap_ac
from .delay import MAX_RETRIES, MIN_STEP_S, SPAN_MARGIN, STEP_SHARE, TD_PS, Point, Stimulus

ENABLE, DISABLE = "three_state_enable", "three_state_disable"
AT_RAIL_SHARE = 0.01      # Z "at a rail": within 1 % of VDD (the enable's start)
DISABLE_SHARE = 0.10      # disable delay: Z has moved 10 % of VDD from its driven level
# the disable's driven level lies within this share of VDD of A's rail: a level further off would
# start the measured move from beyond the share it measures
DRIVEN_SHARE = DISABLE_SHARE
DISABLE_FAR_SHARE = 0.30  # second level of the disable's moved time (10 % -> 30 % of VDD moved)
# R_PULL stands for the bus that pulls Z away once the driver lets go. The disable delay is the turn-off
# plus R_PULL x (load + Z's own C) x ln(1 / 0.9): 1 Mohm makes it mostly that RC time (about 1.7 ns at
# 5 fF, 13 ns at the kit's largest load), and 10 kohm drags the extracted ebufn_2's Z off A's level
# before the edge (1.027 V for A = 1, 0.250 V for A = 0 at tt_025C_1v80; 1.7229 V and 0.0252 V against
# 100 kohm).
R_PULL_OHM = 1e5
CZ_GUESS_PF = 0.005       # Z's own capacitance, for the disable's first stop time only
BEFORE_EDGE_PS = 1.0      # Z's start (enable) or driven level (disable) is read at td - 1 ps
ZCAP_TD_PS = 20.0
ZCAP_SETTLE_PS = 300.0
ZCAP_STEP_PS = 0.5

_ZSTART = re.compile(r"^BBZSTART (\d+) (\S+)\s*$", re.M)
_DISABLE = re.compile(r"^BBDISABLE (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
_ZCAP = re.compile(r"^ZCAP (rise|fall) (\S+)\s*$", re.M)


class Enabled(NamedTuple):
    delay_ns: float
    transition_ns: float     # 20-80 % time over slew_derate_from_library, as char/delay.py
    z_start_v: float         # Z just before the edge


class Disabled(NamedTuple):
    # moved_ns fills the arc's transition tables, which OpenSTA asks for: no 20-80 % transition of a
    # released output through R_PULL is made
    delay_ns: float
    moved_ns: float          # time from DISABLE_SHARE to DISABLE_FAR_SHARE of VDD moved, not derated
    z_driven_v: float        # Z just before the edge


# -- stimuli -------------------------------------------------------------------------------------
def stimulus(kind: str, a: int, *, cell: str, model_lib: str, section: str, netlist: str, ports: list,
             vdd: float, temp_c: float, attrs: dict, enable_pin: str = "TE_B", data_pin: str = "A",
             output: str = "Z") -> Stimulus:
    """The delay Stimulus of one three-state arc (kind ENABLE or DISABLE) with the data input at `a`,
    for a cell whose output floats while `enable_pin` is 1 (`three_state : "(TE_B)"`).

    Enable: the pin falls; Z goes to A's level (output edge rise for A = 1). Disable: the pin rises;
    Z leaves A's level toward the other rail (output edge rise for A = 0: 0 -> Z, Liberty cell_rise).
    Thresholds come from the kit header's `attrs`."""
    if a not in (0, 1):
        raise ValueError(f"data input level must be 0 or 1, not {a!r}")
    if kind == ENABLE:
        input_edge, output_edge = "fall", ("rise" if a else "fall")
    elif kind == DISABLE:
        input_edge, output_edge = "rise", ("fall" if a else "rise")
    else:
        raise ValueError(f"unknown three-state arc {kind!r}")
    return Stimulus(
        title=f"{cell} {enable_pin}->{output} {kind} {data_pin}{a}", model_lib=model_lib,
        section=section, netlist=netlist, subckt=cell, ports=list(ports), pin=enable_pin,
        output=output, input_edge=input_edge, output_edge=output_edge, side=((data_pin, a),),
        vdd=vdd, temp_c=temp_c, in_pct=float(attrs[f"input_threshold_pct_{input_edge}"]),
        out_pct=float(attrs[f"output_threshold_pct_{output_edge}"]),
        lo_pct=float(attrs[f"slew_lower_threshold_pct_{output_edge}"]),
        hi_pct=float(attrs[f"slew_upper_threshold_pct_{output_edge}"]),
        derate=float(attrs["slew_derate_from_library"]))


def zcap_stimulus(a: int, *, cell: str, model_lib: str, section: str, netlist: str, ports: list,
                  vdd: float, temp_c: float, attrs: dict, enable_pin: str = "TE_B",
                  data_pin: str = "A", output: str = "Z") -> Stimulus:
    """The Stimulus of Z's off-state capacitance: the enable pin held at 1 (driver off), A at `a`."""
    st = stimulus(ENABLE, a, cell=cell, model_lib=model_lib, section=section, netlist=netlist,
                  ports=ports, vdd=vdd, temp_c=temp_c, attrs=attrs, enable_pin=enable_pin,
                  data_pin=data_pin, output=output)
    return replace(st, title=f"{cell} {output} off {data_pin}{a}", pin=output, input_edge="rise",
                   output_edge="rise", side=((data_pin, a), (enable_pin, 1)),
                   lo_pct=float(attrs["slew_lower_threshold_pct_rise"]),
                   hi_pct=float(attrs["slew_upper_threshold_pct_rise"]))


def table_names(kind: str, st: Stimulus) -> tuple[str, str]:
    """Liberty's delay and transition table names of a three-state arc's stimulus. For a disable arc,
    rise is 0 -> Z (Z starts low) and fall is 1 -> Z; the stimulus's output edge is the way Z moves."""
    # as the Liberty Reference Manual's timing_type table (0Z, 1Z) and OpenSTA's reader take them
    if kind not in (ENABLE, DISABLE):
        raise ValueError(f"unknown three-state arc {kind!r}")
    a = dict(st.side).get("A")
    want = {ENABLE: {1: "rise", 0: "fall"}, DISABLE: {0: "rise", 1: "fall"}}[kind].get(a)
    if want is not None and want != st.output_edge:
        raise ValueError(f"{st.title}: A = {a} gives Z {want} in {kind}, the stimulus says "
                         f"{st.output_edge}")
    edge = st.output_edge
    return f"cell_{edge}", f"{edge}_transition"


def _before_edge_s() -> float:
    return (TD_PS - BEFORE_EDGE_PS) * 1e-12


def _ramp_ends(st: Stimulus) -> tuple[float, float]:
    return (0, st.vdd) if st.input_edge == "rise" else (st.vdd, 0)


# -- three_state_enable ----------------------------------------------------------------------------
def enable_start_v(st: Stimulus) -> float:
    """The rail Z starts at: the other one from where it goes."""
    return 0.0 if st.output_edge == "rise" else st.vdd


def enable_block(st: Stimulus, points: list, fixed: dict | None = None) -> str:
    """char/delay.py's point loop, with Z's level just before the edge printed after each `tran`."""
    lines, k = [], 0
    for line in delay.control_block(st, points, fixed).splitlines():
        lines.append(line)
        if line.startswith("tran "):
            lines += [f"meas tran bb_z0 find v({st.output}) at={_before_edge_s():.6g}",
                      f"echo BBZSTART {k} $&bb_z0"]
            k += 1
    if k != len(points):
        raise ValueError(f"point loop has {k} tran lines for {len(points)} points")
    return "\n".join(lines)


def enable_deck(st: Stimulus, points: list, fixed: dict | None = None) -> str:
    # Z is held at the other rail by `.ic` through the load capacitor until the edge
    v_start, v_end = _ramp_ends(st)
    return render("enable.sp", title=st.title, pin=st.pin, input_edge=st.input_edge,
                  output=st.output, out_pct=st.out_pct, in_pct=st.in_pct, lo_pct=st.lo_pct,
                  hi_pct=st.hi_pct, derate=st.derate, z_start=f"{enable_start_v(st):.6g}",
                  start_pct=f"{AT_RAIL_SHARE * 100:g}", model_lib=st.model_lib, section=st.section,
                  netlist=st.netlist, temp_c=st.temp_c, vdd=st.vdd, slew0_ns=points[0].slew_ns,
                  load0_pf=points[0].load_pf, td_ps=TD_PS, v_start=v_start, v_end=v_end,
                  ramp_share=f"{delay.ramp_share_of(st):.9g}", side_sources=delay.side_sources(st),
                  ports=" ".join(st.ports), subckt=st.subckt, points=enable_block(st, points, fixed))


def parse_enable(log: str, st: Stimulus, n: int) -> tuple[dict, dict]:
    """Position -> Enabled or None for a miss; position -> stop_s. Every point must have its result
    and start lines, and Z must start within AT_RAIL_SHARE of VDD of the other rail."""
    found, stops = delay.parse(log, n, st.derate)
    starts = {}
    for m in _ZSTART.finditer(log):
        starts[int(m.group(1))] = float(m.group(2))
    missing = [k for k in range(n) if k not in starts]
    if missing:
        raise ValueError(f"{st.title}: log has no start level for points {missing}")
    rail = enable_start_v(st)
    out = {}
    for k in range(n):
        z0 = starts[k]
        if not abs(z0 - rail) <= AT_RAIL_SHARE * st.vdd:
            raise ValueError(f"{st.title}: point {k}: Z starts at {z0:.6g} V before the edge, not within "
                             f"{AT_RAIL_SHARE:.0%} of VDD of {rail:g} V (Z {st.output_edge}s)")
        out[k] = None if found[k] is None else Enabled(found[k][0], found[k][1], z0)
    return out, stops


def measure_enable(run, st: Stimulus, points: list, max_retries: int = MAX_RETRIES) -> dict:
    """Point -> Enabled(delay_ns, transition_ns, z_start_v). `run(deck_text, attempt)` -> ngspice log."""
    return delay.measure_with(run, st, points, enable_deck, lambda log, n: parse_enable(log, st, n),
                              max_retries)


# -- three_state_disable ---------------------------------------------------------------------------
def driven_v(st: Stimulus) -> float:
    """A's rail, where the driver holds Z before the edge: 0 for 0 -> Z (Z then rises)."""
    return 0.0 if st.output_edge == "rise" else st.vdd


def pull_rail(st: Stimulus) -> tuple[str, float]:
    """The other rail, that R_PULL pulls Z toward."""
    return ("VPWR", st.vdd) if st.output_edge == "rise" else ("VGND", 0.0)


def disable_first_stop_s(st: Stimulus, p: Point, r_pull_ohm: float) -> tuple[float, float]:
    """(stop_s, step_s) before any retry: the ramp, then SPAN_MARGIN x (100 ps + the RC time to move
    DISABLE_FAR_SHARE, with Z's own capacitance guessed as CZ_GUESS_PF)."""
    ramp = p.slew_ns * 1e-9 / delay.ramp_share_of(st)
    tau = r_pull_ohm * (p.load_pf + CZ_GUESS_PF) * 1e-12
    to_far = math.log(1 / (1 - DISABLE_FAR_SHARE)) * tau
    stop = TD_PS * 1e-12 + ramp + SPAN_MARGIN * (delay.FIRST_SPAN_S + to_far)
    step = max(MIN_STEP_S, (ramp + math.log(1 / (1 - DISABLE_SHARE)) * tau) / STEP_SHARE)
    return stop, step


def disable_block(st: Stimulus, points: list, fixed: dict | None = None,
                  r_pull_ohm: float = R_PULL_OHM) -> str:
    """Nutmeg lines: per point, the driven level just before the edge, the two moved levels, the
    delay and moved time, or "miss" when Z has not moved DISABLE_FAR_SHARE by the stop time."""
    sign = 1 if st.output_edge == "rise" else -1
    cmp = ">" if sign > 0 else "<"
    v, edge = st.vdd, st.output_edge
    trig = f"v({st.pin}) val={v * st.in_pct / 100:.6g} {st.input_edge}=1"
    lines = []
    for k, p in enumerate(points):
        stop, step = fixed[k] if fixed and k in fixed else disable_first_stop_s(st, p, r_pull_ohm)
        lines += [f"* point {k}: slew {p.slew_ns:.6g} ns, load {p.load_pf:.6g} pF",
                  *delay.set_point(st, p),
                  f"let bb_stop = {stop:.6g}", f"let bb_step = {step:.6g}",
                  "tran $&bb_step $&bb_stop 0 $&bb_step",
                  f"meas tran bb_z0 find v({st.output}) at={_before_edge_s():.6g}",
                  f"let bb_l1 = bb_z0 + {sign * DISABLE_SHARE * v:.6g}",
                  f"let bb_l2 = bb_z0 + {sign * DISABLE_FAR_SHARE * v:.6g}",
                  "let bb_at = 0.999 * bb_stop",
                  f"meas tran bb_zend find v({st.output}) at=$&bb_at",
                  f"if bb_zend {cmp} bb_l2",
                  f"  meas tran bb_d trig {trig} targ v({st.output}) val=$&bb_l1 {edge}=1",
                  f"  meas tran bb_t trig v({st.output}) val=$&bb_l1 {edge}=1 "
                  f"targ v({st.output}) val=$&bb_l2 {edge}=1",
                  f"  echo BBDISABLE {k} $&bb_z0 $&bb_d $&bb_t $&bb_stop",
                  "else",
                  f"  echo BBDISABLE {k} $&bb_z0 miss miss $&bb_stop",
                  "end",
                  "destroy all"]
    return "\n".join(lines)


def disable_deck(st: Stimulus, points: list, fixed: dict | None = None,
                 r_pull_ohm: float = R_PULL_OHM) -> str:
    v_start, v_end = _ramp_ends(st)
    rail, v_pull = pull_rail(st)
    transition = "0 -> Z (cell_rise)" if st.output_edge == "rise" else "1 -> Z (cell_fall)"
    return render("disable.sp", title=st.title, pin=st.pin, input_edge=st.input_edge,
                  output=st.output, share_pct=f"{DISABLE_SHARE * 100:g}",
                  far_pct=f"{DISABLE_FAR_SHARE * 100:g}", in_pct=st.in_pct,
                  driven_pct=f"{DRIVEN_SHARE * 100:g}", transition=transition,
                  r_pull_ohm=f"{r_pull_ohm:.6g}", pull_rail=rail, v_pull=f"{v_pull:.6g}",
                  derate=st.derate, hi_pct=st.hi_pct, lo_pct=st.lo_pct, model_lib=st.model_lib,
                  section=st.section, netlist=st.netlist, temp_c=st.temp_c, vdd=st.vdd,
                  slew0_ns=points[0].slew_ns, load0_pf=points[0].load_pf, td_ps=TD_PS,
                  v_start=v_start, v_end=v_end, ramp_share=f"{delay.ramp_share_of(st):.9g}",
                  side_sources=delay.side_sources(st), ports=" ".join(st.ports), subckt=st.subckt,
                  points=disable_block(st, points, fixed, r_pull_ohm))


def parse_disable(log: str, st: Stimulus, n: int) -> tuple[dict, dict]:
    """Position -> Disabled or None for a miss; position -> stop_s. Every point must have its line,
    and Z's driven level must be within DRIVEN_SHARE of VDD of A's rail."""
    got = {}
    for m in _DISABLE.finditer(log):
        got[int(m.group(1))] = m.groups()[1:]
    missing = [k for k in range(n) if k not in got]
    if missing:
        raise ValueError(f"{st.title}: log has no disable result line for points {missing}")
    rail = driven_v(st)
    found, stops = {}, {}
    for k in range(n):
        z0_text, d_text, t_text, stop_text = got[k]
        z0, stops[k] = float(z0_text), float(stop_text)
        if not abs(z0 - rail) <= DRIVEN_SHARE * st.vdd:
            raise ValueError(f"{st.title}: point {k}: Z is driven to {z0:.6g} V before the edge, not "
                             f"within {DRIVEN_SHARE:.0%} of VDD of {rail:g} V (Z {st.output_edge}s)")
        if d_text == "miss" and t_text == "miss":
            found[k] = None
        else:
            d, t = float(d_text), float(t_text)
            if not (math.isfinite(d) and math.isfinite(t) and t > 0):
                raise ValueError(f"{st.title}: point {k}: unusable disable result {d_text} {t_text}")
            found[k] = Disabled(d * 1e9, t * 1e9, z0)
    return found, stops


def measure_disable(run, st: Stimulus, points: list, max_retries: int = MAX_RETRIES,
                    r_pull_ohm: float = R_PULL_OHM) -> dict:
    """Point -> Disabled(delay_ns, moved_ns, z_driven_v). `run(deck_text, attempt)` -> ngspice log."""
    return delay.measure_with(run, st, points,
                              lambda s, pts, fixed=None: disable_deck(s, pts, fixed, r_pull_ohm),
                              lambda log, n: parse_disable(log, st, n), max_retries)


# -- Z's capacitance with the driver off ----------------------------------------------------------
def _held_off(st: Stimulus) -> str:
    """The enable pin of a zcap stimulus: its last side input, held at 1."""
    pin, level = st.side[-1]
    if level != 1:
        raise ValueError(f"{st.title}: the enable pin {pin} is not held at 1 (driver off)")
    return pin


def zcap_deck(st: Stimulus, slew_ns: float) -> str:
    """`st` from zcap_stimulus; Z ramps 0 -> VDD, then back, each edge slew / ramp share long."""
    # no load capacitor: the source alone drives Z
    return render("zcap.sp", title=st.title, output=st.output, enable=_held_off(st),
                  derate=st.derate, hi_pct=st.hi_pct, lo_pct=st.lo_pct, model_lib=st.model_lib,
                  section=st.section, netlist=st.netlist, temp_c=st.temp_c, vdd=st.vdd,
                  slew_ns=f"{slew_ns:.9g}", td_ps=ZCAP_TD_PS, settle_ps=ZCAP_SETTLE_PS,
                  ramp_share=f"{delay.ramp_share_of(st):.9g}",
                  side_sources=delay.side_sources(st), ports=" ".join(st.ports), subckt=st.subckt,
                  step_ps=ZCAP_STEP_PS)


def parse_zcap(log: str, vdd: float) -> dict:
    """{'rise': C_pf, 'fall': C_pf}: |charge| / VDD of each ramp; both present and positive."""
    got = {}
    for m in _ZCAP.finditer(log):
        got[m.group(1)] = abs(float(m.group(2))) / vdd * 1e12
    for edge in ("rise", "fall"):
        if edge not in got:
            raise ValueError(f"Z capacitance log has no {edge} value")
        if not (math.isfinite(got[edge]) and got[edge] > 0):
            raise ValueError(f"Z capacitance {edge} is not positive: {got[edge]}")
    return got


def zcap_ac_deck(st: Stimulus, steps: int = pincap_ac.STEPS, freq_hz: float = pincap_ac.FREQ_HZ) -> str:
    """Small-signal C(V) of Z with the driver off, at `steps` + 1 biases over 0..VDD."""
    return render("zcap_ac.sp", title=st.title, freq_hz=f"{freq_hz:.6g}", steps=steps,
                  output=st.output, enable=_held_off(st), model_lib=st.model_lib,
                  section=st.section, netlist=st.netlist, temp_c=st.temp_c, vdd=st.vdd,
                  side_sources=delay.side_sources(st), ports=" ".join(st.ports), subckt=st.subckt,
                  points=pincap_ac.bias_points("VZ", st.vdd, steps, freq_hz))


def zcap_ac_pf(log: str, vdd: float, steps: int = pincap_ac.STEPS) -> float:
    """Trapezoid mean of C(V) over 0..VDD, pF (char/pincap_ac.py's parser: every bias present)."""
    return pincap_ac.mean_capacitance_pf(log, vdd, steps)


def zcap_figure(by_a: dict) -> tuple[dict, int]:
    """({'rise', 'fall', 'capacitance'} in pF, A's level) of the A state whose capacitance (mean of
    rise and fall) is the larger; `by_a` maps 0 and 1 to parse_zcap's result. A missing state fails."""
    missing = [a for a in (0, 1) if a not in by_a]
    if missing:
        raise ValueError(f"Z capacitance not measured with A = {missing}")
    figures = {}
    for a in (0, 1):
        got = by_a[a]
        if not isinstance(got, dict) or "rise" not in got or "fall" not in got:
            raise ValueError(f"Z capacitance with A = {a}: no rise and fall values")
        figures[a] = {"rise": got["rise"], "fall": got["fall"],
                      "capacitance": (got["rise"] + got["fall"]) / 2}
    a = max((0, 1), key=lambda s: figures[s]["capacitance"])
    return figures[a], a
