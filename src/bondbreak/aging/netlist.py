from __future__ import annotations

import re
from pathlib import Path

from ..kit.netlist import subckt_text
from .devices import devices

_SOURCE = re.compile(r"^VAGE_(\S+)\s+(\S+)\s+(\S+)\s+dc\s+(\S+)", re.I | re.M)


def gate_source(polarity: str, dvth_v: float) -> float:
    """V(G_k) - V(G) for a device whose |Vth| grew by dvth_v."""
    if dvth_v < 0:
        raise ValueError(f"a |Vth| shift must not be negative: {dvth_v}")
    return -dvth_v if polarity == "nmos" else dvth_v


def aged_subckt(kit_netlist: Path, cell: str, shifts: dict, comment: str) -> str:
    """`shifts` maps each device name to its |Vth| shift in V; every device must have one."""
    text = subckt_text(kit_netlist, cell)
    devs = {d.name: d for d in devices(kit_netlist, cell)}
    missing = set(devs) - set(shifts)
    if missing:
        raise ValueError(f"{cell}: no shift for {sorted(missing)}")
    out = [f"* {line}" for line in comment.splitlines()]
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in devs:
            d = devs[name]
            node = f"bb_g_{d.name}"
            fields = line.split()
            fields[2] = node
            out.append(" ".join(fields))
            v = gate_source(d.polarity, shifts[name])
            out.append(f"VAGE_{d.name} {node} {d.g} dc {v:.9g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def read_sources(aged_netlist: Path) -> dict:
    """device name -> (gate node, cell gate net, V(G_k) - V(G)) from an aged netlist."""
    text = Path(aged_netlist).read_text()
    found = {m.group(1): (m.group(2), m.group(3), float(m.group(4))) for m in _SOURCE.finditer(text)}
    if not found:
        raise ValueError(f"{aged_netlist}: no gate source")
    return found
