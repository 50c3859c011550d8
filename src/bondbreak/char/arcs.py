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
    timing_type: str             # combinational | three_state_enable | three_state_disable
    sessions: tuple
    split: bool = False          # one of the two groups of an input that is non-unate by the function

    @property
    def key(self) -> tuple:
        """(related pin, pin), the pin named with its sense when the group is one of two, or with its
        timing_type when it is a three-state arc."""
        if self.timing_type != "combinational":
            return (self.related_pin, f"{self.pin}[{self.timing_type}]")
        return (self.related_pin, f"{self.pin}[{self.timing_sense}]" if self.split else self.pin)

    @property
    def name(self) -> str:
        """'A->Y', or 'S->Y[positive_unate]' for one of two groups."""
        return f"{self.key[0]}->{self.key[1]}"


def side_states(inputs, pin):
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield tuple(zip(others, bits))


def _add_toggle(by_sense: dict, low: bool, high: bool, side) -> None:
    """The sessions of one side state in which the input toggles the output (low != high): both input
    edges, under the sense they give."""
    positive = high and not low
    sessions = by_sense.setdefault("positive_unate" if positive else "negative_unate", [])
    for edge in ("rise", "fall"):
        out = edge if positive else ("fall" if edge == "rise" else "rise")
        sessions.append(Session(edge, out, side))


def _combinational(pin, output, by_sense: dict) -> list[Arc]:
    """One combinational arc per sense; two (split) when the input is non-unate by the function."""
    # two groups, as the kit's Liberty writes them: OpenSTA then times each input edge with the table of
    # the output edge it gives, where one non_unate group would time every path by the slower edge
    split = len(by_sense) == 2
    return [Arc(pin, output, sense, "combinational", tuple(by_sense[sense]), split)
            for sense in ("positive_unate", "negative_unate") if sense in by_sense]


def combinational_arcs(inputs, output: str, function: str) -> list[Arc]:
    tree = boolexpr.parse(function)
    unknown = boolexpr.variables(tree) - set(inputs)
    if unknown:
        raise boolexpr.FunctionError(f"function {function!r} names pins that are not inputs: "
                                     f"{sorted(unknown)}")
    arcs = []
    for pin in inputs:
        by_sense = {}
        for side in side_states(inputs, pin):
            state = dict(side)
            low = boolexpr.evaluate(tree, {**state, pin: False})
            high = boolexpr.evaluate(tree, {**state, pin: True})
            if low != high:
                _add_toggle(by_sense, low, high, side)
        arcs += _combinational(pin, output, by_sense)
    return arcs


def side_states_of(arc) -> list:
    """The arc's side states, each once, in the order of its sessions."""
    return list(dict.fromkeys(s.side for s in arc.sessions))


def needs_when(arc) -> bool:
    """True when some output edge of the arc comes from more than one side state: its tables are the
    slowest of them, and each state gets a conditional group (an enable arc, whose rise comes from
    A = 1 alone and fall from A = 0 alone, needs none)."""
    # OpenSTA disables the unconditional group where constants enable one of its conditional groups,
    # so a path with its side inputs tied is timed in its own state (sta/common.tcl keeps the disabled
    # groups' slews out of the output too)
    for edge in ("rise", "fall"):
        if len({s.side for s in arc.sessions if s.output_edge == edge}) > 1:
            return True
    return False


def when_text(side) -> str:
    """Liberty's `when` of a side state: 'A1&!S' for A1 = 1, S = 0."""
    if not side:
        raise ValueError("a side state with no pin has no `when`")
    return "&".join(p if v else f"!{p}" for p, v in side)


def sdf_cond_text(side) -> str:
    """Liberty's `sdf_cond` of a side state: "A1 == 1'b1 && S == 1'b0"."""
    if not side:
        raise ValueError("a side state with no pin has no `sdf_cond`")
    return " && ".join(f"{p} == 1'b{v}" for p, v in side)


def pin_senses(arcs, pin: str) -> str:
    """The sense of an input by the function, over its arcs: non_unate when it has both groups."""
    senses = {a.timing_sense for a in arcs if a.related_pin == pin}
    if not senses:
        raise ValueError(f"input {pin} has no arc")
    return senses.pop() if len(senses) == 1 else "non_unate"


def three_state_arcs(inputs, output: str, function: str, three_state: str) -> list[Arc]:
    """The arcs of a three-state output, which `three_state` true turns off (Z floats).

    Combinational arcs come from the side states where the output is on at both input levels. An
    input that turns the output on and off gets a `three_state_enable` arc (output `rise` to 1, `fall`
    to 0) and a `three_state_disable` arc (`rise` for 0 -> Z, `fall` for 1 -> Z); the enable sense is
    the input's in !three_state, the disable's the opposite (the kit's ebufn: negative, positive)."""
    tree, off_tree = boolexpr.parse(function), boolexpr.parse(three_state)
    unknown = (boolexpr.variables(tree) | boolexpr.variables(off_tree)) - set(inputs)
    if unknown:
        raise boolexpr.FunctionError(f"function {function!r} or three_state {three_state!r} names pins "
                                     f"that are not inputs: {sorted(unknown)}")
    arcs = []
    for pin in inputs:
        comb, enable, disable, senses = {}, [], [], set()
        for side in side_states(inputs, pin):
            state = dict(side)
            off = [boolexpr.evaluate(off_tree, {**state, pin: v}) for v in (False, True)]
            value = [boolexpr.evaluate(tree, {**state, pin: v}) for v in (False, True)]
            if not off[0] and not off[1]:
                if value[0] != value[1]:
                    _add_toggle(comb, value[0], value[1], side)
                continue
            if off[0] == off[1]:
                continue
            on_level = 0 if off[1] else 1                 # the pin's level that turns the output on
            level = "rise" if value[on_level] else "fall"  # the output's level while on
            on_edge = "rise" if on_level else "fall"
            off_edge = "fall" if on_level else "rise"
            senses.add("positive_unate" if on_level else "negative_unate")
            enable.append(Session(on_edge, level, side))
            # 0 -> Z is a disable `rise`, 1 -> Z a `fall`
            disable.append(Session(off_edge, "fall" if level == "rise" else "rise", side))
        arcs += _combinational(pin, output, comb)
        if enable:
            if len(senses) != 1:
                raise boolexpr.FunctionError(f"{pin} turns {output} on with either edge: not built")
            sense = senses.pop()
            other = "negative_unate" if sense == "positive_unate" else "positive_unate"
            arcs.append(Arc(pin, output, sense, "three_state_enable", tuple(enable)))
            arcs.append(Arc(pin, output, other, "three_state_disable", tuple(disable)))
    return arcs


def cell_arcs(cell) -> list[Arc]:
    arcs = []
    for out in cell.outputs:
        if out.three_state:
            arcs += three_state_arcs(cell.inputs, out.name, out.function, out.three_state)
        else:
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
