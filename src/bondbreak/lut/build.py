from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from ..spice import rawfile
from ..spice.deck import render
from ..spice.run import ngspice_version, run_deck
from .devices import EXPORT_TEMPS_C, EXPORT_VSB, QUANTITIES, RATED_TEMP_C, TEMPS_C, W_UM, Device

SIGN_CONVENTION = ("VGS and VDS are the gate and drain voltages against source and body, negative "
                   "for a PMOS; id, vth and vdsat are as ngspice's device gives them, positive for "
                   "both polarities (a PMOS's id is the magnitude of the current out of its drain); "
                   "gm and gds are positive")
UNITS = {"vgs": "V", "vds": "V", "l_um": "um", "temp_c": "C", "id": "A", "vth": "V", "vdsat": "V",
         "gm": "S", "gds": "S", "w_um": "um"}


class LutError(RuntimeError):
    pass


def _fmt(x: float) -> str:
    return f"{x:.9g}"


def sweep_deck(dev: Device, model_lib: Path, section: str, temps=TEMPS_C, lengths=None,
               export_temps=EXPORT_TEMPS_C) -> tuple:
    """The deck text, the output files of each (L index, T index) at VSB = 0, and those of each
    (L index, T index) of an exported temperature at VSB = EXPORT_VSB."""
    lengths = dev.lengths_um if lengths is None else lengths
    vectors = " ".join(["v(g)", "v(d)"] + [f"{dev.instance}[{q}]" for q in QUANTITIES])
    vgs = dev.vgs
    missing = [t for t in export_temps if t not in temps]
    if missing:
        raise LutError(f"exported temperatures {missing} are not nodes of the table")
    lines, outputs, vsb_outputs = [], {}, {}

    def sweeps(i, j, suffix, into):
        for k, (first, last, step) in enumerate(dev.vds_segments):
            name = f"lut_{i}_{j}_{k}{suffix}.raw"
            into.setdefault((i, j), []).append(name)
            lines.extend([f"dc vd {_fmt(dev.sign * first)} {_fmt(dev.sign * last)} "
                          f"{_fmt(dev.sign * step)} vg 0 {_fmt(vgs[-1])} {_fmt(vgs[1] - vgs[0])}",
                          f"write {name} {vectors}"])

    for i, l_um in enumerate(lengths):
        for j, t in enumerate(temps):
            lines += [f"alterparam lval={_fmt(l_um)}", "reset", f"option temp={_fmt(t)}",
                      f"save {vectors}"]
            sweeps(i, j, "", outputs)
            if t in export_temps:
                # reverse body bias: the body below the source for an NMOS, above it for a PMOS
                lines.append(f"alter vb dc = {_fmt(-dev.sign * EXPORT_VSB)}")
                sweeps(i, j, "_vsb", vsb_outputs)
                lines.append("alter vb dc = 0")
    sign_words = "both negative, a PMOS" if dev.polarity == "p" else "both positive, an NMOS"
    deck = render("lut_sweep.sp", title=f"sky130_fd_pr__{dev.name}", w_um=_fmt(W_UM),
                  sign_words=sign_words, model_lib=model_lib, section=section,
                  l0_um=_fmt(lengths[0]), device=dev.name, sweeps="\n".join(lines),
                  vsb=_fmt(EXPORT_VSB))
    return deck, outputs, vsb_outputs


def read_sweep(paths: list, dev: Device) -> dict:
    """One (L, T): its VDS segments' sweeps side by side, each quantity as an array [VGS, VDS], the
    axes checked against the grid."""
    parts = [_read_segment(p, dev, k) for k, p in enumerate(paths)]
    out = {q: np.concatenate([part[q] for part in parts], axis=1) for q in parts[0]}
    vgs, vds = np.asarray(dev.vgs), np.asarray(dev.vds)
    if out["g"].shape != (len(vgs), len(vds)):
        raise LutError(f"{paths[0]}: the sweeps give {out['g'].shape} points, the grid "
                       f"{(len(vgs), len(vds))}")
    if np.max(np.abs(out["g"] - vgs[:, None])) > 1e-6 or np.max(np.abs(out["d"] - vds[None, :])) > 1e-6:
        raise LutError(f"{paths[0]}: the swept VGS and VDS are not the grid's")
    return {q: out[q] for q in QUANTITIES}


def _read_segment(path: Path, dev: Device, k: int) -> dict:
    first, last, step = dev.vds_segments[k]
    n_vds = round((last - first) / step) + 1
    plot = rawfile.read(path)
    vgs = np.asarray(dev.vgs)
    n = len(vgs) * n_vds
    out = {}
    for name, key in [("g", "v(g)"), ("d", "v(d)")] + [(q, f"{dev.instance}[{q}]") for q in QUANTITIES]:
        vec = rawfile.simple_name(key)
        vec = vec if vec in plot.data else f"i({vec})"   # ngspice writes a current as i(...)
        if vec not in plot.data:
            raise LutError(f"{path}: no {key} in the sweep's output")
        arr = np.real(plot.data[vec])
        if arr.size != n:
            raise LutError(f"{path}: {key} has {arr.size} points, the grid {n}")
        if not np.all(np.isfinite(arr)):
            raise LutError(f"{path}: {key} holds a NaN or infinite value")
        out[name] = arr.reshape(len(vgs), n_vds)
    return out


def build(dev: Device, kit, section: str, build_dir: Path, out: Path, temps=TEMPS_C,
          lengths=None, command: str = "", export_temps=EXPORT_TEMPS_C) -> dict:
    """Sweep `dev`, write its table file `out`; returns the file's header."""
    lengths = dev.lengths_um if lengths is None else tuple(lengths)
    t0 = time.time()

    # one session, cached by deck
    deck, outputs, vsb_outputs = sweep_deck(dev, kit.model_lib, section, temps, lengths,
                                            export_temps)
    names = [n for group in (outputs, vsb_outputs) for ns in group.values() for n in ns]
    res = run_deck(deck, f"lut/{dev.name}", build_dir, kit.spinit.read_text(), outputs=tuple(names))

    # grids at VSB = 0
    shape = (len(temps), len(lengths), len(dev.vgs), len(dev.vds))
    data = {q: np.empty(shape) for q in QUANTITIES}
    for (i, j), files in outputs.items():
        sweep = read_sweep([res.files[n] for n in files], dev)
        for q in QUANTITIES:
            data[q][j, i] = sweep[q]

    # reverse body bias slices
    exported = [t for t in temps if t in export_temps]
    vsb_shape = (len(exported), len(lengths), len(dev.vgs), len(dev.vds))
    for q in QUANTITIES:
        data[f"{q}_vsb"] = np.empty(vsb_shape)
    for (i, j), files in vsb_outputs.items():
        sweep = read_sweep([res.files[n] for n in files], dev)
        for q in QUANTITIES:
            data[f"{q}_vsb"][exported.index(temps[j]), i] = sweep[q]

    # table file
    header = {
        "device": f"sky130_fd_pr__{dev.name}", "polarity": dev.polarity, "w_um": W_UM,
        "model_lib": str(kit.model_lib), "section": section, "ngspice": ngspice_version(),
        "units": UNITS, "sign_convention": SIGN_CONVENTION,
        "axes": {"temp_c": list(temps), "l_um": list(lengths), "vgs": dev.vgs, "vds": dev.vds},
        "order": ["temp_c", "l_um", "vgs", "vds"],
        "flags": {_fmt(t): ("extrapolated" if not RATED_TEMP_C[0] <= t <= RATED_TEMP_C[1] else "")
                  for t in temps},
        "rated_temp_c": list(RATED_TEMP_C),
        "vsb_slices": {"temp_c": exported, "vsb": EXPORT_VSB,
                       "arrays": "<quantity>_vsb [temperature of temp_c, L, VGS, VDS], at VSB = vsb "
                                 "(reverse body bias, magnitude), for the pygmid export"},
        "points": int(np.prod(shape)), "build_s": round(time.time() - t0, 1),
        "simulated": not res.cached, "cache_key": res.key, "command": command,
        "generated": "by bondbreak lut build (src/bondbreak/lut/build.py); do not edit, regenerate",
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out, header=np.array(json.dumps(header)), **data)
    return header
