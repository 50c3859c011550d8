from __future__ import annotations

import math
from collections.abc import Mapping

import numpy as np

from ..aging.rates import integrate

CHAPTER_KNEE = (2, 4)      # the trade-off range of the chapter's section 2.5.2, ends included
WINDOW_SLACK = 1e-6        # share of the waveform's span a window may pass its ends by


class StudyError(ValueError):
    """A figure of the driver study cannot be taken from its inputs; the message names the input."""


# INPUT CHECKS

def _number(x, what: str) -> float:
    if isinstance(x, bool):
        raise StudyError(f"{what} {x!r} is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise StudyError(f"{what} {x!r} is not a number") from None
    if not math.isfinite(v):
        raise StudyError(f"{what} {x!r} is not finite")
    return v


def _positive(x, what: str) -> float:
    v = _number(x, what)
    if not v > 0:
        raise StudyError(f"{what} {x!r} is not positive")
    return v


def _waveforms(*named) -> list[np.ndarray]:
    """(name, samples) pairs as 1-D arrays of one length, every value finite."""
    out = []
    for name, x in named:
        try:
            a = np.asarray(x, float)
        except (TypeError, ValueError):
            raise StudyError(f"{name} is not a list of numbers") from None
        if a.ndim != 1 or a.size == 0:
            raise StudyError(f"{name} is empty or not one-dimensional")
        bad = np.flatnonzero(~np.isfinite(a))
        if bad.size:
            raise StudyError(f"{name}[{bad[0]}] = {a[bad[0]]} is not finite")
        out.append(a)
    lengths = {name: a.size for (name, _), a in zip(named, out)}
    if len(set(lengths.values())) > 1:
        raise StudyError(f"unequal lengths: {', '.join(f'{k} {v}' for k, v in lengths.items())}")
    return out


def _time_and_rage(t: np.ndarray, rage: np.ndarray) -> None:
    if np.any(np.diff(t) < 0):
        raise StudyError(f"t falls at sample {int(np.flatnonzero(np.diff(t) < 0)[0]) + 1}")
    if np.any(rage < 0):
        raise StudyError(f"rage[{int(np.flatnonzero(rage < 0)[0])}] is negative")


# VGS RATIO AND DUTY FACTOR

def vgs_ratio(t, vgs, rage, window, vdd) -> float:
    """VGS at the sample of peak Rage within `window` = (t0, t1), ends included, divided by VDD. The
    window is the stage's output-falling edge and must lie within the samples. Of tied peaks the
    first is taken."""
    t, vgs, rage = _waveforms(("t", t), ("vgs", vgs), ("rage", rage))
    _time_and_rage(t, rage)
    vdd = _positive(vdd, "VDD")
    try:
        t0, t1 = window
    except (TypeError, ValueError):
        raise StudyError(f"window {window!r} is not a pair (t0, t1)") from None
    t0, t1 = _number(t0, "window t0"), _number(t1, "window t1")
    if not t0 < t1:
        raise StudyError(f"window [{t0}, {t1}] s is empty")
    slack = WINDOW_SLACK * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise StudyError(f"window [{t0}, {t1}] s lies outside the samples [{t[0]}, {t[-1]}] s")

    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise StudyError(f"window [{t0}, {t1}] s holds no sample")
    peak = int(np.argmax(rage[inside]))
    if not rage[inside][peak] > 0:
        raise StudyError(f"Rage is zero throughout the window [{t0}, {t1}] s: no peak")
    return float(vgs[inside][peak] / vdd)


def duty_factor(t, rage, period_s, rage_dc) -> float:
    """Eq. 12 with Rage in place of ISUB^m: rage_dc x T / integral of Rage over [t[0], t[0] + T].
    The waveform starts at the period's start and spans at least one period. Samples beyond
    t[0] + T are not used."""
    t, rage = _waveforms(("t", t), ("rage", rage))
    _time_and_rage(t, rage)
    period_s = _positive(period_s, "period T")
    rage_dc = _positive(rage_dc, "Rage_DC")
    t1 = t[0] + period_s
    if t1 > t[-1] + WINDOW_SLACK * (t[-1] - t[0]):
        raise StudyError(f"the waveform spans {t[-1] - t[0]} s, less than one period T = "
                         f"{period_s} s")

    total = integrate(t, rage, t[0], min(t1, t[-1]))
    if not total > 0:
        raise StudyError(f"the integral of Rage over T = {period_s} s is zero")
    return rage_dc * period_s / total


def rage_dc(vgs_sweep, rage_sweep) -> tuple[float, float]:
    """(Rage_DC, VGS at it): the largest Rage over the VGS sweep at VDS = VDD, the first of ties."""
    vgs, rage = _waveforms(("vgs_sweep", vgs_sweep), ("rage_sweep", rage_sweep))
    k = int(np.argmax(rage))
    if not rage[k] > 0:
        raise StudyError("Rage is zero over the whole VGS sweep")
    return float(rage[k]), float(vgs[k])


# RATE PER P AND THE KNEE OF EQ. 11

def a_for_P(a, P0, P, vdd, vth) -> float:
    """a_P = a (VDD - Vth)^(P0 - P): with it every P has the profile's DC rate at VGS = VDS = VDD."""
    a, P0, P = _number(a, "a"), _number(P0, "P0"), _number(P, "P")
    vdd, vth = _number(vdd, "VDD"), _number(vth, "Vth")
    if not vdd > vth:
        raise StudyError(f"VDD {vdd} V is not above Vth {vth} V: no overdrive to scale a by")
    return a * (vdd - vth) ** (P0 - P)


def knee_age(P1, n1, P2, n2) -> float:
    """The AGE at which Eq. 11's two terms are equal: (P2/P1)^(1/(n1 - n2))."""
    P1, n1 = _positive(P1, "P1"), _number(n1, "n1")
    P2, n2 = _positive(P2, "P2"), _number(n2, "n2")
    if n1 == n2:
        raise StudyError(f"n1 = n2 = {n1}: the two slopes are parallel and never cross")
    return (P2 / P1) ** (1 / (n1 - n2))


def past_knee(age, shift_params: Mapping) -> bool:
    """True where Eq. 11's second term is the smaller at `age`, so that with S < 0 the second slope
    rules; for n1 > n2 that is age > knee_age. A one-slope profile (no P2) has no knee."""
    age = _number(age, "AGE")
    if age < 0:
        raise StudyError(f"AGE {age} is negative")
    if "P2" not in shift_params:
        return False
    for key in ("P1", "n1", "n2"):
        if key not in shift_params:
            raise StudyError(f"the shift parameters give P2 but no {key}")
    P1, n1 = _positive(shift_params["P1"], "P1"), _number(shift_params["n1"], "n1")
    P2, n2 = _positive(shift_params["P2"], "P2"), _number(shift_params["n2"], "n2")
    if age == 0:
        return False
    return P2 * age ** n2 < P1 * age ** n1


# SIZE TRADE-OFF

def relative(losses: Mapping) -> dict:
    """{size: loss / loss at size 1}."""
    if not isinstance(losses, Mapping):
        raise StudyError(f"losses {losses!r} is not a mapping of size to loss")
    if 1 not in losses:
        raise StudyError(f"no loss at size 1 to divide by (sizes {sorted(losses)})")
    values = {s: _number(v, f"loss at size {s}") for s, v in losses.items()}
    if values[1] == 0:
        raise StudyError("the loss at size 1 is zero: nothing to divide by")
    return {s: v / values[1] for s, v in values.items()}


def _doublings(sizes) -> list[int]:
    sizes = list(sizes)
    if len(sizes) < 2:
        raise StudyError(f"sizes {sizes}: a knee needs at least one doubling")
    for s in sizes:
        if isinstance(s, bool) or not isinstance(s, int):
            raise StudyError(f"size {s!r} is not a whole number")
    if sizes[0] != 1 or any(b != 2 * a for a, b in zip(sizes, sizes[1:])):
        raise StudyError(f"sizes {sizes} are not 1, 2, 4, ... each twice the one before")
    return sizes


def _by_size(sizes: list[int], losses, what: str) -> dict:
    """A mapping {size: loss}, or a sequence in the order of `sizes`."""
    if isinstance(losses, Mapping):
        missing = [s for s in sizes if s not in losses]
        if missing:
            raise StudyError(f"{what} has no loss at size {missing[0]}")
        return {s: _number(losses[s], f"{what} at size {s}") for s in sizes}
    try:
        values = list(losses)
    except TypeError:
        raise StudyError(f"{what} {losses!r} is neither a mapping nor a sequence") from None
    if len(values) != len(sizes):
        raise StudyError(f"{what} holds {len(values)} losses for {len(sizes)} sizes")
    return {s: _number(v, f"{what} at size {s}") for s, v in zip(sizes, values)}


def _relative_pair(sizes, main_loss, pre_loss) -> tuple[list[int], dict, dict]:
    sizes = _doublings(sizes)
    main = _by_size(sizes, main_loss, "main_loss")
    pre = _by_size(sizes, pre_loss, "pre_loss")
    if main[1] == 0:
        raise StudyError("the inv_1 main driver's loss is zero: nothing to divide by")
    return sizes, {s: v / main[1] for s, v in main.items()}, {s: v / main[1] for s, v in pre.items()}


def knee_size(sizes, main_loss, pre_loss) -> int | None:
    """The first size s, with sizes 1, 2, 4, ... in order, at which the doubling s -> 2s lowers the
    main driver's NMOS loss by less than it raises the pre-driver's; None where no doubling does.
    Both losses are taken relative to the inv_1 main driver's, as the chapter's Figure 14 compares
    them. One divisor for both leaves every comparison as on the absolute losses. The losses are
    mappings {size: loss} or sequences in the order of `sizes`."""
    sizes, main, pre = _relative_pair(sizes, main_loss, pre_loss)
    for s, s2 in zip(sizes, sizes[1:]):
        if main[s] - main[s2] < pre[s2] - pre[s]:
            return s
    return None


def finding(sizes, main_loss, pre_loss) -> dict:
    """Whether the chapter's trade-off appears on these NMOS losses, where its knee lies, and one
    sentence stating both. The losses are taken as in knee_size."""
    sizes, main, pre = _relative_pair(sizes, main_loss, pre_loss)
    knee = knee_size(sizes, main_loss, pre_loss)
    pairs = list(zip(sizes, sizes[1:]))
    main_falls = all(main[b] < main[a] for a, b in pairs)
    pre_rises = all(pre[b] > pre[a] for a, b in pairs)
    low, high = CHAPTER_KNEE
    in_range = knee is not None and low <= knee <= high

    main_words = ("the main driver's NMOS loss falls with size" if main_falls else
                  "the main driver's NMOS loss does not fall at every doubling")
    pre_words = ("the pre-driver's rises" if pre_rises else
                 "the pre-driver's does not rise at every doubling")
    if knee is None:
        knee_words = (f"no doubling up to {sizes[-1]} lowers the main driver's loss by less than it "
                      f"raises the pre-driver's, so there is no knee where the chapter puts one at "
                      f"{low} to {high}")
    else:
        knee_words = (f"the knee is at {knee}, {'within' if in_range else 'outside'} the chapter's "
                      f"{low} to {high}")
    return {
        "main_falls": main_falls,
        "pre_rises": pre_rises,
        "trade_off": main_falls and pre_rises,
        "knee": knee,
        "knee_in_range": in_range,
        "main_relative": main,
        "pre_relative": pre,
        "sentence": f"On this profile {main_words} and {pre_words}; {knee_words}.",
    }
