from __future__ import annotations

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

QUANTITIES = ("id", "vth", "vdsat", "gm", "gds")
EXTRAPOLATED = "extrapolated"


class TableError(ValueError):
    pass


@dataclass
class Answer:
    values: dict            # quantity -> value (id, vth, vdsat positive for both polarities)
    flag: str               # "" or "extrapolated"


def _weights(axis: np.ndarray, x: float, name: str):
    """(index of the interval's low node, weight of its high node) of `x` on `axis`; the last node
    belongs to the last interval. Outside the axis raises."""
    lo, hi = axis[0], axis[-1]
    tol = 1e-9 * max(abs(lo), abs(hi), 1.0)
    if not (lo - tol <= x <= hi + tol):
        raise TableError(f"{name} = {x:g} is outside the table's {lo:g} to {hi:g}")
    i = min(max(bisect.bisect_right(axis.tolist(), x) - 1, 0), len(axis) - 2)
    w = (x - axis[i]) / (axis[i + 1] - axis[i])
    return i, min(max(w, 0.0), 1.0)


def multilinear(grid: np.ndarray, axes: list, point: list, names=None) -> float:
    """Multilinear interpolation of `grid` (one dimension per axis, axes increasing) at `point`."""
    names = names or [f"axis {k}" for k in range(len(axes))]
    if grid.shape != tuple(len(a) for a in axes):
        raise TableError(f"grid {grid.shape} does not match axes {[len(a) for a in axes]}")
    idx_w = [_weights(np.asarray(a, float), float(x), n) for a, x, n in zip(axes, point, names)]
    total = 0.0
    for corner in range(2 ** len(axes)):
        w, index = 1.0, []
        for k, (i, t) in enumerate(idx_w):
            up = (corner >> k) & 1
            w *= t if up else 1.0 - t
            index.append(i + up)
        if w:
            total += w * grid[tuple(index)]
    return float(total)


def increasing(values) -> np.ndarray:
    """An axis, which must have two nodes or more and increase strictly."""
    a = np.asarray(values, float)
    if len(a) < 2 or not np.all(np.diff(a) > 0):
        raise TableError(f"axis does not increase strictly: {list(values)}")
    return a


# interpolation axes for L and temperature, 1/L and 1/T unless asked otherwise
L_AXES = {"log": lambda l: math.log(l), "inv": lambda l: -1.0 / l}
T_AXES = {"lin": lambda t: t, "inv": lambda t: -1000.0 / (t + 273.15)}


class Lut:
    def __init__(self, path: Path, l_axis: str = "inv", t_axis: str = "inv"):
        path = Path(path)
        try:
            z = np.load(path)
            self.header = json.loads(str(z["header"]))
            raw = {q: np.asarray(z[q], float) for q in QUANTITIES}
        except (OSError, KeyError, ValueError) as err:
            raise TableError(f"{path}: not a device table: {err}") from err
        h = self.header
        if h.get("order") != ["temp_c", "l_um", "vgs", "vds"]:
            raise TableError(f"{path}: axes order {h.get('order')}")
        for q, a in raw.items():
            if not np.all(np.isfinite(a)):
                raise TableError(f"{path}: {q} holds a NaN or infinite value")
        self.path = path
        self.temp = increasing(h["axes"]["temp_c"])
        self.l_um = increasing(h["axes"]["l_um"])
        # VGS and VDS are held as magnitudes (sign x value, the sign -1 for a PMOS), increasing from 0
        self.sign = -1.0 if h.get("polarity") == "p" else 1.0
        self.vgs = increasing([self.sign * v for v in h["axes"]["vgs"]])
        self.vds = increasing([self.sign * v for v in h["axes"]["vds"]])
        self.rated = tuple(h["rated_temp_c"])
        self._grids = self._transform(raw)
        self._lx, self._tx = L_AXES[l_axis], T_AXES[t_axis]
        self._axes = [np.array([self._tx(t) for t in self.temp]),
                      np.array([self._lx(l) for l in self.l_um]), self.vgs, self.vds]

    def _transform(self, raw: dict) -> dict:
        """Each quantity in a form nearly linear between nodes: id and gm as log(|q| / |VDS|), gds as
        log(gds), vth and vdsat as they are."""
        vds = self.vds                           # magnitudes, increasing
        if vds[0] != 0 or len(vds) < 3:
            raise TableError(f"{self.path}: VDS = 0 must be the first node of at least three")
        gds = raw["gds"]
        if np.any(gds <= 0):
            raise TableError(f"{self.path}: gds is not positive everywhere")
        grids = {"gds": np.log(gds), "vth": raw["vth"], "vdsat": raw["vdsat"]}
        avds_safe = np.where(vds == 0, 1.0, vds)
        for q in ("id", "gm"):
            per_vds = np.abs(raw[q]) / avds_safe
            if np.any(per_vds[..., 1:] <= 0):
                raise TableError(f"{self.path}: {q} is 0 or less at a node with VDS != 0")
            y = np.log(np.where(per_vds > 0, per_vds, 1.0))
            # The limit at VDS = 0 is extrapolated linearly in VDS through the first two nodes beyond 0,
            # as id = a VDS - b VDS^2 near 0 makes id / VDS linear there; an asinh(id / 1 nA) cubic
            # missed the first VDS interval by -93 % at 5 mV. The device's own gds at VDS = 0 is not
            # that limit in the kit's models: on nfet_01v8 (L 0.15 um, VGS 1.675 V, 10 C) @m[gds] is
            # 1.466 mS at VDS = 0 while id / VDS tends to 1.203 mS.
            v1, v2 = vds[1], vds[2]
            y[..., 0] = y[..., 1] - (y[..., 2] - y[..., 1]) * v1 / (v2 - v1)
            grids[q] = y
        return grids

    def flag(self, temp_c: float) -> str:
        return "" if self.rated[0] <= temp_c <= self.rated[1] else EXTRAPOLATED

    def query(self, vgs: float, vds: float, l_um: float, temp_c: float) -> Answer:
        """The quantities at a bias, VGS and VDS signed; a point outside the grid on any axis fails,
        and a temperature outside the kit's rated range carries the flag "extrapolated"."""
        if l_um <= 0:
            raise TableError(f"L = {l_um} um is not positive")
        natural = [temp_c, l_um, self.sign * vgs, self.sign * vds]
        names = ["temperature (C)", "L (um)", "|VGS| (V)", "|VDS| (V)"]
        for x, axis, name in zip(natural, [self.temp, self.l_um, self.vgs, self.vds], names):
            _weights(axis, x, name)              # outside the grid fails in the query's own units
        point = [self._tx(temp_c), self._lx(l_um), natural[2], natural[3]]
        out = {}
        for q in QUANTITIES:
            v = multilinear(self._grids[q], self._axes, point, names)
            if q in ("id", "gm"):
                v = math.exp(v) * abs(vds)
            elif q == "gds":
                v = math.exp(v)
            out[q] = v
        return Answer(out, self.flag(temp_c))
