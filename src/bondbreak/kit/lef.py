from __future__ import annotations

import re
from pathlib import Path


def cell_size_um(lef: Path, cell: str) -> tuple[float, float]:
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {cell}")
    s = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", m.group(1), re.M)
    if not s:
        raise ValueError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def cell_area_um2(lef: Path, cell: str) -> float:
    w, h = cell_size_um(lef, cell)
    return w * h
