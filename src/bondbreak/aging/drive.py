from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..spice.deck import render
from ..spice.run import run_deck
from .devices import devices
from .netlist import read_sources

_LINE = re.compile(r"^BBDRIVE (\S+) (\S+) (\S+)\s*$", re.M)


class DriveGateError(RuntimeError):
    """An aged device drives more than the fresh one."""


@dataclass(frozen=True)
class Drive:
    device: str
    polarity: str
    fresh_a: float
    aged_a: float

    @property
    def ok(self) -> bool:
        # exact: no tolerance
        return self.aged_a <= self.fresh_a


def deck(cell: str, aged_netlist: Path, kit_netlist: Path, model_lib: Path, corner) -> str:
    # |Id| at |VGS| = |VDS| = VDD: drain and gate at the `on` rail, source and bulk at the other; the
    # aged copy's gate through its own source, at the value the aged netlist holds
    sources = read_sources(aged_netlist)
    lines, prints = [], []
    for d in devices(kit_netlist, cell):
        if d.name not in sources:
            raise ValueError(f"{aged_netlist}: no gate source for {d.name}")
        v_src = sources[d.name][2]
        on, off = ("hi", "lo") if d.polarity == "nmos" else ("lo", "hi")
        bulk = "lo" if d.polarity == "nmos" else "hi"
        for kind in ("fresh", "aged"):
            n = f"{kind}_{d.name}"
            lines.append(f"VD_{n} d_{n} {on} dc 0")
            if kind == "fresh":
                gate = on
            else:
                gate = f"g_{n}"
                lines.append(f"VAGE_{n} {gate} {on} dc {v_src:.9g}")
            lines.append(f"X_{n} d_{n} {gate} {off} {bulk} {d.model} {d.params}")
        prints.append(f"echo BBDRIVE {d.name} $&i(VD_fresh_{d.name}) $&i(VD_aged_{d.name})")
    return render("drive.sp", title=f"{cell} at {corner.name}", model_lib=model_lib,
                  section=corner.section, temp_c=corner.temp_c, vdd=corner.vdd,
                  devices="\n".join(lines), prints="\n".join(prints))


def parse(log: str, cell: str, kit_netlist: Path) -> list[Drive]:
    got = {m.group(1): (abs(float(m.group(2))), abs(float(m.group(3)))) for m in _LINE.finditer(log)}
    out = []
    for d in devices(kit_netlist, cell):
        if d.name not in got:
            raise ValueError(f"drive log has no line for {cell} {d.name}")
        out.append(Drive(d.name, d.polarity, *got[d.name]))
    return out


def check(drives: list[Drive], cell: str) -> None:
    bad = [d for d in drives if not d.ok]
    if bad:
        raise DriveGateError("; ".join(
            f"{cell} {d.device} ({d.polarity}) drives {d.aged_a * 1e6:.4f} uA aged against "
            f"{d.fresh_a * 1e6:.4f} uA fresh" for d in bad))


def run(cell: str, aged_netlist: Path, kit_netlist: Path, model_lib: Path, corner, build: Path,
        spiceinit: str, job: str) -> list[Drive]:
    log = run_deck(deck(cell, aged_netlist, kit_netlist, model_lib, corner), job, build, spiceinit).log
    return parse(log, cell, kit_netlist)
