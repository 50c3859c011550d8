"""Timing arcs from `function` and `three_state`, by boolean evaluation (no simulation).

For each input and output: every side-input assignment under which toggling the input toggles the
output. Each such (side state, input edge) is one characterisation session; a table point is the
slowest of the sessions that give that output edge.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import boolexpr


@dataclass(frozen=True)
class Session:
    """One input edge in one side state, and the output edge it gives."""
    input_edge: str              # "rise" | "fall"
    output_edge: str             # "rise" | "fall"
    side: tuple                  # ((pin, 0|1), ...) for the other inputs, in catalogue order


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str            # positive_unate | negative_unate | non_unate
    timing_type: str             # combinational (three-state arcs: not built yet)
    sessions: tuple


def side_states(inputs, pin):
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield tuple(zip(others, bits))


def combinational_arcs(inputs, output: str, function: str) -> list[Arc]:
    tree = boolexpr.parse(function)
    unknown = boolexpr.variables(tree) - set(inputs)
    if unknown:
        raise boolexpr.FunctionError(f"function {function!r} names pins that are not inputs: "
                                     f"{sorted(unknown)}")
    arcs = []
    for pin in inputs:
        sessions, senses = [], set()
        for side in side_states(inputs, pin):
            state = dict(side)
            low = boolexpr.evaluate(tree, {**state, pin: False})
            high = boolexpr.evaluate(tree, {**state, pin: True})
            if low == high:
                continue
            positive = high and not low
            senses.add("positive_unate" if positive else "negative_unate")
            for edge in ("rise", "fall"):
                out = edge if positive else ("fall" if edge == "rise" else "rise")
                sessions.append(Session(edge, out, side))
        if not sessions:
            continue
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        arcs.append(Arc(pin, output, sense, "combinational", tuple(sessions)))
    return arcs


def cell_arcs(cell) -> list[Arc]:
    arcs = []
    for out in cell.outputs:
        if out.three_state:
            raise NotImplementedError(f"{cell.name}: three-state arcs are not built yet")
        arcs += combinational_arcs(cell.inputs, out.name, out.function)
    return arcs


def slowest_of(values_by_session: dict) -> tuple:
    """The slowest session at one table point and its value: the largest (delay or transition).

    `values_by_session` maps a session to its value; a missing value is an error, never skipped. Of
    equal values the first session in the mapping's order is named."""
    if not values_by_session:
        raise ValueError("no session values to pick from")
    best = None
    for session, value in values_by_session.items():
        if value is None:
            raise ValueError(f"session {session} has no value")
        if best is None or value > best[1]:
            best = (session, value)
    return best


def slowest(values_by_session: dict) -> float:
    """The slowest value across sessions at one table point (see slowest_of)."""
    return slowest_of(values_by_session)[1]


def state_label(session: Session, pin: str) -> str:
    """A session's side state and input edge in words, e.g. 'B=0 C=0, A rise'."""
    side = " ".join(f"{p}={v}" for p, v in session.side)
    return f"{side + ', ' if side else ''}{pin} {session.input_edge}"
