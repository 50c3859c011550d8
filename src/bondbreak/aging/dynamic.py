from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import rates, shift

KEYS = ("r_h", "r_e", "v_h")


@dataclass(frozen=True)
class Dynamic:
    r_h: float          # greatest VGS/VDS of a hot-hole instant
    r_e: float          # least VGS/VDS of a hot-electron instant
    v_h: float          # least VDS of a hot-hole instant, V


@dataclass(frozen=True)
class Times:
    hole_s: float       # tau_h
    electron_s: float   # tau_e
    counted_s: float    # tau_c, every instant Eq. 9 counts

    def __add__(self, other: "Times") -> "Times":
        return Times(self.hole_s + other.hole_s, self.electron_s + other.electron_s,
                     self.counted_s + other.counted_s)

    def scaled(self, w: float) -> "Times":
        return Times(w * self.hole_s, w * self.electron_s, w * self.counted_s)

    @property
    def both(self) -> bool:
        """Both kinds of injection in this stretch."""
        return self.hole_s > 0 and self.electron_s > 0


NO_TIME = Times(0.0, 0.0, 0.0)


def classes(vg, vd, vs, vth, vdsat, dyn: Dynamic | None) -> tuple:
    """Per sample, the margins (counted, hot-hole, hot-electron), each positive inside its class: an
    instant is counted where Eq. 9 counts it (VDS > VDSAT and VGS > Vth, the drain the higher
    terminal), hot-hole where also VGS/VDS <= r_h and VDS >= v_h, hot-electron where also
    VGS/VDS >= r_e. Without `dyn` the two classes are empty. The ratios are taken as r_h VDS - VGS and
    VGS - r_e VDS, which are linear in the node voltages and share the ratio's sign as VDS > 0."""
    vg, vd, vs = np.asarray(vg, float), np.asarray(vd, float), np.asarray(vs, float)
    vth, vdsat = np.abs(np.asarray(vth, float)), np.abs(np.asarray(vdsat, float))
    low = np.minimum(vd, vs)
    vgs = vg - low
    vds = np.maximum(vd, vs) - low
    counted = np.minimum(vds - vdsat, vgs - vth)
    if dyn is None:
        empty = np.full_like(vgs, -1.0)
        return counted, empty, empty
    hole = np.minimum.reduce([counted, dyn.r_h * vds - vgs, vds - dyn.v_h])
    electron = np.minimum(counted, vgs - dyn.r_e * vds)
    return counted, hole, electron


def positive_time(t, margin, t0: float, t1: float) -> float:
    """The time in [t0, t1] at which the margin, linear between samples, is positive: a class's
    time moves continuously with r_h, r_e and v_h, not by whole steps."""
    tt, g = rates.window(t, margin, t0, t1)
    a, b, dt = g[:-1], g[1:], np.diff(tt)
    with np.errstate(divide="ignore", invalid="ignore"):
        down = np.where((a > 0) & (b <= 0), dt * a / (a - b), 0.0)
        up = np.where((a <= 0) & (b > 0), dt * b / (b - a), 0.0)
    inside = np.where((a > 0) & (b > 0), dt, 0.0)
    return float(np.sum(inside + down + up))


def times(t, counted, hole, electron, t0: float, t1: float) -> Times:
    """Each class's time in [t0, t1] from the margins of classes()."""
    return Times(positive_time(t, hole, t0, t1), positive_time(t, electron, t0, t1),
                 positive_time(t, counted, t0, t1))


def walk_times(edge_times: list, weights) -> Times:
    """Over the walk: each edge's times by its weight. A hold is static and adds to no class."""
    if len(edge_times) != len(weights):
        raise ValueError(f"{len(edge_times)} edges' times for {len(weights)} weights")
    total = NO_TIME
    for x, w in zip(edge_times, weights):
        total = total + x.scaled(w)
    return total


def neutralised_share(x: Times) -> float:
    """nu = min(tau_h, tau_e) / tau_c: at most 1/2, as the two classes share the counted time."""
    for what, v in (("tau_h", x.hole_s), ("tau_e", x.electron_s), ("tau_c", x.counted_s)):
        if not np.isfinite(v) or v < 0:
            raise ValueError(f"{what} = {v!r}: a class time is finite and >= 0")
    if x.hole_s + x.electron_s > x.counted_s * (1 + 1e-9) + 1e-30:
        raise ValueError(f"tau_h + tau_e = {x.hole_s + x.electron_s:.6g} s exceeds tau_c = "
                         f"{x.counted_s:.6g} s: the classes are parts of the counted time")
    if x.counted_s == 0:
        return 0.0
    return min(x.hole_s, x.electron_s) / x.counted_s


def corrected_shift(age: float, shift_params: dict, nu: float) -> float:
    """dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1: the neutralised share loses Eq. 11's saturation.
    A one-slope profile's dP is the first term, so nothing changes."""
    if not 0 <= nu <= 1:
        raise ValueError(f"nu = {nu!r} lies outside [0, 1]")
    static = shift.hcd_shift(age, shift_params)
    if nu == 0:
        return static
    first = shift_params["P1"] * age ** shift_params["n1"] if age > 0 else 0.0
    return (1 - nu) * static + nu * first


def local_slope(age: float, shift_params: dict, nu: float) -> float:
    """d ln dVth_n / d ln AGE of the corrected shift at `age`: n2 well past Eq. 11's knee when nu = 0,
    n1 below it or when nu = 1."""
    if not age > 0:
        raise ValueError(f"AGE must be > 0 for a slope, got {age!r}")
    if not 0 <= nu <= 1:
        raise ValueError(f"nu = {nu!r} lies outside [0, 1]")
    n1 = shift_params["n1"]
    first = shift_params["P1"] * age ** n1
    if "P2" not in shift_params or first == 0:
        return n1
    S, n2 = shift_params["S"], shift_params["n2"]
    second = shift_params["P2"] * age ** n2
    if second == 0:
        return n1
    static = shift.hcd_shift(age, shift_params)
    static_slope = (n1 * first ** S + n2 * second ** S) / (first ** S + second ** S)
    total = (1 - nu) * static + nu * first
    return ((1 - nu) * static * static_slope + nu * first * n1) / total


def quasi_saturated(age: float, shift_params: dict, nu: float) -> bool:
    """Eq. 11's quasi-saturation holds where the shift's local slope lies nearer n2 than n1."""
    if "P2" not in shift_params:
        return False
    return local_slope(age, shift_params, nu) < (shift_params["n1"] + shift_params["n2"]) / 2
