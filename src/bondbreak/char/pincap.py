from __future__ import annotations

import re

from ..spice.deck import render
from .delay import ramp_share_of, side_sources

TD_PS = 20.0
SETTLE_PS = 300.0
STEP_PS = 0.5
_LINE = re.compile(r"^PINCAP (rise|fall) (\S+)\s*$", re.M)


def deck(st, slew_ns: float, load_pf: float) -> str:
    """`st` is a delay Stimulus; its input_edge is the first ramp's edge."""
    # the second ramp starts where the first one's window ends
    first = st.input_edge
    second = "fall" if first == "rise" else "rise"
    v_start, v_end = (0, st.vdd) if first == "rise" else (st.vdd, 0)
    return render("pincap.sp", title=st.title, hi_pct=st.hi_pct, lo_pct=st.lo_pct,
                  model_lib=st.model_lib, section=st.section, netlist=st.netlist,
                  temp_c=st.temp_c, vdd=st.vdd, slew_ns=f"{slew_ns:.9g}", td_ps=TD_PS,
                  settle_ps=SETTLE_PS, pin=st.pin, v_start=v_start, v_end=v_end,
                  ramp_share=f"{ramp_share_of(st):.9g}", side_sources=side_sources(st),
                  ports=" ".join(st.ports), subckt=st.subckt, output=st.output,
                  load_pf=f"{load_pf:.9g}", step_ps=STEP_PS, first_edge=first, second_edge=second)


def parse(log: str, vdd: float) -> dict:
    """{'rise': C_pf, 'fall': C_pf} from the log; both must be present and positive."""
    got = {m.group(1): abs(float(m.group(2))) / vdd * 1e12 for m in _LINE.finditer(log)}
    for edge in ("rise", "fall"):
        if edge not in got:
            raise ValueError(f"pin capacitance log has no {edge} value")
        if not got[edge] > 0:
            raise ValueError(f"pin capacitance {edge} is not positive: {got[edge]}")
    return got


def largest(by_state: dict) -> dict:
    """{'rise': pF, 'fall': pF}: each the largest over the side states' measurements (state ->
    {'rise', 'fall'}); a missing state or value fails."""
    if not by_state:
        raise ValueError("no side state measured")
    out = {}
    for edge in ("rise", "fall"):
        values = []
        for state, got in by_state.items():
            if not isinstance(got, dict) or edge not in got:
                raise ValueError(f"side state {state}: no {edge} capacitance")
            values.append(got[edge])
        out[edge] = max(values)
    return out
