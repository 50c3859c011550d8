from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


@dataclass
class Plot:
    name: str
    complex: bool
    variables: list            # (name, type) in file order
    data: dict = field(default_factory=dict)   # name -> ndarray


def simple_name(name: str) -> str:
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    return n


def read(path) -> Plot:
    path = Path(path)
    blob = path.read_bytes()
    head = {}
    variables = []
    pos = 0
    in_vars = False
    n_vars = None
    # header lines, then `Binary:` (8-byte doubles, two for a complex value) or `Values:` (text)
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: no Binary: or Values: line")
        line = blob[pos:end].decode("ascii", errors="replace").rstrip("\r")
        pos = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line.split(":")[0]
            break
        if in_vars and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: garbled variable line '{line}'")
            variables.append((simple_name(parts[1]), parts[2]))
            continue
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
        in_vars = key.strip() == "Variables"
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise RawError(f"{path}: header lacks '{key}:'")
    n_vars, n_points = int(head["No. Variables"]), int(head["No. Points"])
    if len(variables) != n_vars:
        raise RawError(f"{path}: {n_vars} variables announced, {len(variables)} listed")
    is_complex = "complex" in head["Flags"].lower()
    width = 2 if is_complex else 1
    if mode == "Binary":
        count = n_points * n_vars * width
        if len(blob) - pos < 8 * count:
            raise RawError(f"{path}: {n_points} points announced, data ends early")
        flat = np.frombuffer(blob, dtype="<f8", count=count, offset=pos)
    else:
        flat = _ascii_values(blob[pos:].decode("ascii", errors="replace"), n_points, n_vars,
                             is_complex, path)
    table = flat.reshape(n_points, n_vars, width)
    plot = Plot(head["Plotname"], is_complex, variables)
    for i, (name, _type) in enumerate(variables):
        col = table[:, i, 0] + 1j * table[:, i, 1] if is_complex else table[:, i, 0].copy()
        plot.data[name] = col
    return plot


def _ascii_values(text, n_points, n_vars, is_complex, path):
    words = text.split()
    out = []
    i = 0
    for p in range(n_points):
        if i >= len(words):
            raise RawError(f"{path}: {n_points} points announced, data ends early")
        i += 1                                   # the point's index
        for _ in range(n_vars):
            if i >= len(words):
                raise RawError(f"{path}: {n_points} points announced, data ends early")
            if is_complex:
                re_, im_ = words[i].split(",")
                out += [float(re_), float(im_)]
            else:
                out.append(float(words[i]))
            i += 1
    return np.asarray(out, float)
