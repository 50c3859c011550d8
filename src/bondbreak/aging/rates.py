from __future__ import annotations

import numpy as np


# Eq. 9 without its b VG^C term: Rage = a max(VGS - Vth, 0)^P exp(B (VDS - VDSAT)), the drain being
# the higher-potential terminal at each point
def hcd_rate(vg, vd, vs, vth, vdsat, a: float, P: float, B: float):
    vg, vd, vs = np.asarray(vg, float), np.asarray(vd, float), np.asarray(vs, float)
    vth, vdsat = np.abs(np.asarray(vth, float)), np.abs(np.asarray(vdsat, float))
    low = np.minimum(vd, vs)
    vgs = vg - low
    vds = np.maximum(vd, vs) - low
    over = np.maximum(vgs - vth, 0.0)
    # counted only in saturation: the linear region has no drain-side field to heat carriers, and a
    # static on-state ages nothing
    saturated = vds > vdsat
    with np.errstate(over="ignore"):
        rate = a * over ** P * np.exp(B * (vds - vdsat))
    return np.where(saturated, rate, 0.0)


# stressed while -VGS > |Vth|, the source being the higher-potential terminal
def nbti_stressed(vg, vd, vs, vth):
    vg, vd, vs = np.asarray(vg, float), np.asarray(vd, float), np.asarray(vs, float)
    vgs = vg - np.maximum(vd, vs)
    return np.where(-vgs > np.abs(np.asarray(vth, float)), 1.0, 0.0)


def window(t, y, t0: float, t1: float) -> tuple:
    """The samples of y(t) in [t0, t1], both ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    slack = 1e-6 * (t[-1] - t[0])  # wrdata prints 9 significant digits
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise ValueError(f"window [{t0}, {t1}] lies outside the samples [{t[0]}, {t[-1]}]")
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tt, yy


def integrate(t, y, t0: float, t1: float) -> float:
    """Trapezoid integral of samples y(t) over [t0, t1], the ends interpolated."""
    tt, yy = window(t, y, t0, t1)
    return float(np.trapezoid(yy, tt))
