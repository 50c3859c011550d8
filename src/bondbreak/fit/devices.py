from __future__ import annotations

import math
import re
from pathlib import Path

import pandas as pd

from ..kit.paths import open_kit
from ..lut.devices import device
from ..spice.deck import render
from ..spice.run import run_deck
from ..values import finite
from .data import line_list

BIAS = ("w_um", "l_um", "temp_c", "vgs_v", "vds_v")
QUANTITIES = ("vth", "vdsat")
SECTION = "tt"


class FitOpError(RuntimeError):
    pass


def row_biases(frame: pd.DataFrame) -> list:
    """Each row's (w_um, l_um, temp_c, vgs_v, vds_v), magnitudes. NBTI rows have no vds_v and are
    taken at VDS = 0, as their stress is at the gate alone."""
    for column in ("device", *BIAS[:-1]):
        if column not in frame.columns:
            raise ValueError(f"the stress rows have no column {column}")
    vds = frame["vds_v"] if "vds_v" in frame.columns else pd.Series(0.0, index=frame.index)
    out = []
    for w, l, t, vgs, v_ds, line in zip(frame["w_um"], frame["l_um"], frame["temp_c"], frame["vgs_v"],
                                        vds, _lines(frame)):
        point = tuple(float(x) for x in (w, l, t, vgs, v_ds))
        if not all(math.isfinite(x) for x in point):
            raise ValueError(f"stress row {line}: a bias that is no finite number {point}")
        out.append(point)
    return out


def op_deck(name: str, points: list, model_lib, section: str = SECTION, header=None, netlist=None) -> str:
    """One session of `.op` runs of device `name`, one a point (w_um, l_um, temp_c, vgs_v, vds_v as
    magnitudes); under `signoff run`, its `header` in place of the kit's model section and the device
    through the cell fit_<device> of its `netlist` (signoff/devices/)."""
    if (header is None) != (netlist is None):
        raise ValueError("signoff's header and netlist go together")
    if not points:
        raise ValueError(f"{name}: no stress bias to run")
    dev = device(name)
    if netlist:
        dut = f'.include "{netlist}"\nXDUT d g 0 b fit_{dev.name} w={{wval}} l={{lval}}'
        inst = f"@m.xdut.xm1.msky130_fd_pr__{dev.name}"
    else:
        dut = f"XM1 d g 0 b sky130_fd_pr__{dev.name} W={{wval}} L={{lval}}"
        inst = dev.instance
    lines = []
    size = (points[0][0], points[0][1])
    for k, (w, l, t, vgs, vds) in enumerate(points):
        # a reset costs about 1.3 s and only a new W or L needs one: temperature and bias do not
        if (w, l) != size:
            lines += [f"alterparam wval={_num(w)}", f"alterparam lval={_num(l)}", "reset"]
            size = (w, l)
        lines += [f"option temp={_num(t)}", f"alter vg dc = {_num(dev.sign * vgs)}",
                  f"alter vd dc = {_num(dev.sign * vds)}", "op"]
        lines += [f"let p{k}_{q} = {inst}[{q}]" for q in QUANTITIES]
        lines.append("print " + " ".join(f"p{k}_{q}" for q in QUANTITIES))
    models = f'.include "{header}"' if header else f'.lib "{model_lib}" {section}'
    return render("fit_op.sp", title=f"sky130_fd_pr__{dev.name}, {len(points)} stress biases",
                  models=models, w0_um=_num(points[0][0]), l0_um=_num(points[0][1]), dut=dut,
                  points="\n".join(lines))


_LINE = re.compile(r"^\s*p(\d+)_(\w+)\s*=\s*(.*?)\s*$", re.M)


def parse_op(log: str, labels: list) -> list:
    """[{quantity: magnitude}] of each point from the session's printed lines, `labels` naming the
    points; a line that is not one number, or a point or quantity missing or printed twice, fails
    naming the point."""
    got = [dict() for _ in labels]
    for m in _LINE.finditer(log):
        k, q, text = int(m.group(1)), m.group(2), m.group(3)
        if k >= len(labels) or q not in QUANTITIES:
            raise FitOpError(f"unexpected line 'p{k}_{q} = {text}' in ngspice's output")
        if q in got[k]:
            raise FitOpError(f"{labels[k]}: {q} printed twice")
        try:
            got[k][q] = abs(finite(text))
        except ValueError:
            raise FitOpError(f"{labels[k]}: {q} '{text}' is no finite number") from None
    for k, values in enumerate(got):
        missing = [q for q in QUANTITIES if q not in values]
        if missing:
            raise FitOpError(f"{labels[k]}: no {', '.join(missing)} in ngspice's output")
    return got


def op_quantities(frame: pd.DataFrame, build, kit=None, header=None, netlist=None,
                  section: str = SECTION) -> pd.DataFrame:
    """The frame with columns vth_v and vdsat_v (magnitudes, V): each row's device at its W, L,
    temperature and stress bias, one ngspice session a device."""
    if len(frame) == 0:
        raise ValueError("no stress rows")
    every = row_biases(frame)
    kit = kit or open_kit()
    out = frame.copy()
    out["vth_v"] = float("nan")
    out["vdsat_v"] = float("nan")
    names = [device(text).name for text in frame["device"]]
    word = "line" if "line" in frame.columns else "row"
    for name in sorted(set(names)):
        dev = device(name)
        rows = [(position, int(line), point) for position, (line, point, own)
                in enumerate(zip(_lines(frame), every, names)) if own == name]
        points = sorted({point for _, _, point in rows})
        labels = [f"{dev.name} {_where(p)}, {line_list(sorted(n for _, n, q in rows if q == p), word)}"
                  for p in points]
        deck = op_deck(dev.name, points, kit.model_lib, section, header, netlist)
        res = run_deck(deck, f"fit_op/{dev.name}", Path(build), kit.spinit.read_text())
        values = dict(zip(points, parse_op(res.log, labels)))
        for position, _, point in rows:
            out.iloc[position, out.columns.get_loc("vth_v")] = values[point]["vth"]
            out.iloc[position, out.columns.get_loc("vdsat_v")] = values[point]["vdsat"]
    return out


def _num(value: float) -> str:
    return f"{value + 0.0:.9g}"


def _where(point: tuple) -> str:
    w, l, t, vgs, vds = point
    return f"at W {w:g} um, L {l:g} um, {t:g} C, VGS {vgs:g} V, VDS {vds:g} V"


def _lines(frame: pd.DataFrame):
    return frame["line"] if "line" in frame.columns else range(len(frame))
