from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

from ..spice.deck import render
from ..spice.run import run_deck
from ..values import finite
from .devices import W_UM, Device
from .table import QUANTITIES, Lut

SEED = 20261220

# bounds: id and gm relative above their floors (by the direct value), vth and vdsat relative or
# absolute, whichever is larger
ID_FLOOR_A = 1e-12
GM_FLOOR_S = 1e-9
REL = 0.05
ABS_V = 0.002
JUDGED = ("id", "gm", "vth", "vdsat")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    vgs: float
    vds: float
    l_um: float
    temp_c: float


@dataclass
class Worst:
    quantity: str
    share: float              # |table - direct| / bound; > 1 misses
    bias: Bias | None
    table: float | None
    direct: float | None
    judged: int               # points above the floor


@dataclass
class DeviceCheck:
    device: str
    points: list
    worst: dict = field(default_factory=dict)     # quantity -> Worst
    errors: dict = field(default_factory=dict)    # quantity -> [relative error of each judged point]

    @property
    def passed(self) -> bool:
        return all(w.share <= 1.0 for w in self.worst.values())


def unseen_points(axes: dict, n: int, seed: int = SEED) -> list:
    """`n` points off the grid of `axes` (temp_c, l_um, vgs, vds: node lists), each coordinate between
    10 % and 90 % of its interval. Point k takes, on axis a, the first interval when (k + a) % 4 == 0,
    the last when it is 1, and a random one otherwise. L is drawn in log L."""
    rng = np.random.default_rng(seed)
    names = ["temp_c", "l_um", "vgs", "vds"]
    nodes = {k: sorted(axes[k]) for k in names}
    out = []
    for k in range(n):
        coords = {}
        for a, name in enumerate(names):
            ax = nodes[name]
            last = len(ax) - 2
            pick = (k + a) % 4
            i = 0 if pick == 0 else last if pick == 1 else int(rng.integers(0, last + 1))
            f = float(rng.uniform(0.1, 0.9))
            lo, hi = ax[i], ax[i + 1]
            if name == "l_um":
                coords[name] = float(math.exp(math.log(lo) + f * (math.log(hi) - math.log(lo))))
            else:
                coords[name] = float(lo + f * (hi - lo))
        out.append(Bias(coords["vgs"], coords["vds"], coords["l_um"], coords["temp_c"]))
    return out


def op_deck(dev: Device, model_lib, section: str, points: list, header=None, netlist=None) -> str:
    """The direct runs' deck; under `signoff run`, its `header` in place of the kit's model section
    and the device through the cell lut_<device> of its `netlist` (signoff/devices/)."""
    if (header is None) != (netlist is None):
        raise CheckError("signoff's header and netlist go together")
    if netlist:
        dut = (f'.include "{netlist}"\nXDUT d g 0 b lut_{dev.name} l={{lval}}')
        inst = f"@m.xdut.xm1.msky130_fd_pr__{dev.name}"
    else:
        dut = f"XM1 d g 0 b sky130_fd_pr__{dev.name} W={W_UM:.9g} L={{lval}}"
        inst = dev.instance
    lines = []
    for k, p in enumerate(points):
        lines += [f"alterparam lval={p.l_um:.9g}", "reset", f"option temp={p.temp_c:.9g}",
                  f"alter vg dc = {p.vgs:.9g}", f"alter vd dc = {p.vds:.9g}", "op"]
        lines += [f"let p{k}_{q} = {inst}[{q}]" for q in QUANTITIES]
        lines.append("print " + " ".join(f"p{k}_{q}" for q in QUANTITIES))
    models = f'.include "{header}"' if header else f'.lib "{model_lib}" {section}'
    return render("lut_op.sp", title=f"sky130_fd_pr__{dev.name}", w_um=f"{W_UM:.9g}",
                  models=models, l0_um=f"{points[0].l_um:.9g}", dut=dut, points="\n".join(lines))


_LINE = re.compile(r"^\s*p(\d+)_(\w+)\s*=\s*(\S+)", re.M)


def parse_op(log: str, n: int) -> list:
    """[{quantity: value}] of each point from the session's printed lines; a point or quantity
    missing, or a value that is no finite number, fails naming it."""
    got = [dict() for _ in range(n)]
    for m in _LINE.finditer(log):
        k, q, text = int(m.group(1)), m.group(2), m.group(3)
        if k >= n or q not in QUANTITIES:
            raise CheckError(f"unexpected line 'p{k}_{q} = {text}'")
        try:
            got[k][q] = finite(text)
        except ValueError:
            raise CheckError(f"point {k} {q}: '{text}' is no finite number") from None
    for k, vals in enumerate(got):
        missing = [q for q in QUANTITIES if q not in vals]
        if missing:
            raise CheckError(f"point {k}: no {', '.join(missing)} in the direct run's output")
    return got


def bound(quantity: str, direct: float) -> float | None:
    """The bound at a direct value; None where the point is not judged for that quantity."""
    if quantity in ("vth", "vdsat"):
        return max(REL * abs(direct), ABS_V)
    if quantity == "id":
        return REL * abs(direct) if abs(direct) >= ID_FLOOR_A else None
    if quantity == "gm":
        return REL * abs(direct) if direct >= GM_FLOOR_S else None
    raise CheckError(f"no bound for {quantity}")


def judge(points: list, tables: list, directs: list) -> tuple:
    """(worst by quantity, relative errors by quantity) of tables against directs at points. A
    point's share is |table - direct| over its bound; the worst is the largest share, the first on a
    tie. A NaN or infinite value fails."""
    worst, errors = {}, {}
    for q in JUDGED:
        best = Worst(q, 0.0, None, None, None, 0)
        errs = []
        for p, t, d in zip(points, tables, directs):
            tv, dv = t[q], d[q]
            if not (math.isfinite(tv) and math.isfinite(dv)):
                raise CheckError(f"{q} at {p}: table {tv}, direct {dv}")
            b = bound(q, dv)
            if b is None:
                continue
            share = abs(tv - dv) / b
            errs.append((tv - dv) / dv if dv else math.inf)
            if best.bias is None or share > best.share:
                best = Worst(q, share, p, tv, dv, 0)
        best.judged = len(errs)
        worst[q], errors[q] = best, errs
    return worst, errors


def check(dev: Device, lut: Lut, kit, section: str, build, n: int, seed: int = SEED,
          header=None, netlist=None) -> DeviceCheck:
    points = unseen_points({"temp_c": lut.temp.tolist(), "l_um": lut.l_um.tolist(),
                            "vgs": (lut.sign * lut.vgs).tolist(), "vds": (lut.sign * lut.vds).tolist()},
                           n, seed)
    res = run_deck(op_deck(dev, kit.model_lib, section, points, header, netlist), f"lut_check/{dev.name}",
                   build, kit.spinit.read_text())
    directs = parse_op(res.log, len(points))
    tables = [lut.query(p.vgs, p.vds, p.l_um, p.temp_c).values for p in points]
    worst, errors = judge(points, tables, directs)
    return DeviceCheck(f"sky130_fd_pr__{dev.name}", points, worst, errors)
