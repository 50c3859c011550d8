from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit.netlist import subckt_text

_DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s*(.*)$",
                     re.I)
_WIRING_C = re.compile(r"^C\S*\s+\S+\s+\S+\s+[0-9.eE+-]+[a-zA-Z]*\s*$")


@dataclass(frozen=True)
class Device:
    name: str          # instance name in the cell, e.g. X0
    d: str
    g: str
    s: str
    b: str
    model: str         # e.g. sky130_fd_pr__nfet_01v8
    params: str        # w=... l=...

    @property
    def polarity(self) -> str:
        return "nmos" if "__nfet" in self.model else "pmos"

    @property
    def mechanism(self) -> str:
        return "HCD" if self.polarity == "nmos" else "NBTI"


def devices(netlist: Path, cell: str) -> list[Device]:
    text = subckt_text(netlist, cell)
    out = []
    for line in text.splitlines()[1:]:
        m = _DEVICE.match(line.strip())
        if m:
            out.append(Device(*m.groups()))
        elif _WIRING_C.match(line.strip()):
            continue    # a wiring capacitance of the extracted netlist: no transistor, not aged
        elif line.strip() and not line.lower().startswith(".ends") and not line.startswith("*"):
            raise ValueError(f"{cell}: a line that is no kit transistor or capacitor: {line.strip()}")
    if not out:
        raise ValueError(f"{cell}: no transistor in the subcircuit")
    return out


def ports_of(netlist: Path, cell: str) -> list[str]:
    return subckt_text(netlist, cell).splitlines()[0].split()[2:]


def node_vector(node: str, ports: list[str], inst: str = "xdut") -> str:
    """The ngspice vector of a cell net: a port is the top-level net of the same name."""
    return f"v({node.lower()})" if node in ports else f"v({inst}.{node.lower()})"


def device_vector(dev: Device, quantity: str, inst: str = "xdut") -> str:
    return f"@m.{inst}.{dev.name.lower()}.m{dev.model.lower()}[{quantity}]"


def vectors(dev: Device, ports: list[str]) -> dict:
    """quantity -> ngspice vector: vg, vd, vs (node voltages), vth, vdsat (from the model)."""
    return {"vg": node_vector(dev.g, ports), "vd": node_vector(dev.d, ports),
            "vs": node_vector(dev.s, ports), "vth": device_vector(dev, "vth"),
            "vdsat": device_vector(dev, "vdsat")}
