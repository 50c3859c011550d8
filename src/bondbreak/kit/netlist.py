from __future__ import annotations

import re
from pathlib import Path


def subckt_text(netlist: Path, cell: str) -> str:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return m.group(0) + "\n"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    first = subckt_text(netlist, cell).splitlines()[0].split()
    return first[2:]
