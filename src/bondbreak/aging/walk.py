from __future__ import annotations

from dataclasses import dataclass

from .profile import ProfileError


@dataclass(frozen=True)
class Edge:
    before: tuple         # input state before the edge, one bit per input in catalogue order
    pin: int              # index of the input that toggles
    after: tuple

    @property
    def direction(self) -> str:
        return "rise" if self.after[self.pin] else "fall"


def eulerian_walk(n: int) -> list[Edge]:
    """Hierholzer's circuit over the directed n-cube, from the all-zero state, inputs in order."""
    # every input toggles once each way in every side state: a Gray walk would not give each input
    # its share
    if n < 1:
        raise ValueError("a cell needs at least one input")
    unused = {s: list(range(n)) for s in range(2 ** n)}
    stack, circuit = [(0, None)], []
    while stack:
        state, via = stack[-1]
        if unused[state]:
            pin = unused[state].pop(0)
            stack.append((state ^ (1 << (n - 1 - pin)), pin))
        else:
            stack.pop()
            circuit.append((state, via))
    circuit.reverse()
    bits = lambda s: tuple((s >> (n - 1 - i)) & 1 for i in range(n))  # noqa: E731
    edges = [Edge(bits(a), pin, bits(b)) for (a, _), (b, pin) in zip(circuit, circuit[1:])]
    if len(edges) != n * 2 ** n:
        raise AssertionError("the walk did not use every edge of the cube")
    return edges


def state_probability(state: tuple, p: float, skip: int | None = None) -> float:
    prob = 1.0
    for i, bit in enumerate(state):
        if i != skip:
            prob *= p if bit else 1 - p
    return prob


# With independent inputs at probability p, a share P(side) of an input's toggles happen in each side
# state, while the walk gives every side state the same count: each edge counts 2^(N-1) P(side) times.
def edge_weight(edge: Edge, p: float) -> float:
    n = len(edge.before)
    return 2 ** (n - 1) * state_probability(edge.before, p, skip=edge.pin)


@dataclass(frozen=True)
class Schedule:
    tw_s: float                 # bench period
    edge_s: float               # simulated window of one edge
    weights: tuple              # per edge of the walk
    holds_s: dict               # state -> hold time per bench period


def schedule(n: int, edges: list[Edge], activity: float, clock_mhz: float,
             signal_probability: float, edge_s: float) -> Schedule:
    # each input toggles 2^n times per walk
    tw = 2 ** n / (activity * clock_mhz * 1e6)
    weights = tuple(edge_weight(e, signal_probability) for e in edges)
    # the holds share what the weighted edges leave of the period, by state probability
    busy = sum(w * edge_s for w in weights)
    if busy >= tw:
        raise ProfileError(
            f"holds shorter than the edges: mission.activity x mission.clock_mhz gives a bench period "
            f"of {tw * 1e9:.4g} ns, and the {len(edges)} edges of the walk take {busy * 1e9:.4g} ns")
    states = {e.before for e in edges}
    holds = {s: state_probability(s, signal_probability) * (tw - busy) for s in sorted(states)}
    return Schedule(tw, edge_s, weights, holds)
