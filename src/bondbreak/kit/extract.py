from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

SIGNOFF = "signoff"
CONFIG = Path("signoff/fresh.toml")
TIMEOUT_S = 600
_WROTE = re.compile(r"^wrote (\S+)\.spice\s*$")
_FAIL = re.compile(r"^FAIL\s+(\S+):\s*(.*)$")


class ExtractError(RuntimeError):
    """signoff extract could not run at all (missing tool or configuration, a time-out)."""


def netlist_path(build: Path, cell: str) -> Path:
    return Path(build) / "extracted" / f"{cell}.spice"


def extract(cells, build: Path, config: Path = CONFIG) -> dict:
    """Extract `cells`; return cell -> Path of its netlist, or cell -> error text for one that failed.

    A netlist of an earlier run is removed first, so that it can never stand for this run's."""
    build = Path(build).resolve()
    config = Path(config).resolve()
    if not config.is_file():
        raise ExtractError(f"signoff configuration missing: {config}")
    exe = shutil.which(SIGNOFF)
    if not exe:
        raise ExtractError("signoff is not on PATH: the extracted netlists come from `signoff extract`")
    # signoff extract writes build/extracted/CELL.spice under its working folder: a folder of its own
    work = build / "runs" / "extract"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for cell in cells:
        netlist_path(build, cell).unlink(missing_ok=True)
    try:
        proc = subprocess.run([exe, "extract", str(config), *cells], cwd=work, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as err:
        raise ExtractError(f"signoff extract timed out after {TIMEOUT_S} s") from err
    log = proc.stdout + proc.stderr
    (work / "extract.log").write_text(log)
    wrote, failed = set(), {}
    for line in log.splitlines():
        m = _WROTE.match(line.strip())
        if m:
            wrote.add(Path(m.group(1)).name)
            continue
        m = _FAIL.match(line.strip())
        if m:
            failed[m.group(1)] = m.group(2)
    out = {}
    for cell in cells:
        made = work / "build" / "extracted" / f"{cell}.spice"
        if cell in failed:
            out[cell] = f"signoff extract failed: {failed[cell]}"
        elif cell not in wrote or not made.is_file():
            tail = " | ".join(log.strip().splitlines()[-3:])
            out[cell] = f"signoff extract wrote no netlist (exit {proc.returncode}): {tail}"
        else:
            dest = netlist_path(build, cell)
            dest.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(made, dest)
            out[cell] = dest
    if proc.returncode != 0 and not failed:
        # a failing exit that names no cell: nothing it wrote can be trusted
        raise ExtractError(f"signoff extract exited {proc.returncode}: {log[-500:]}")
    return out


# the default netlist source: signoff extract's C-only, flat netlists with the schematic's ports and
# net names, the very netlists `signoff run` simulates with parasitics = "c"
EXTRACTED = "extracted"
KIT = "kit"                 # the kit's plain netlist (sky130_fd_sc_hd.spice), by explicit choice


def cell_netlists(cells, build: Path, source: str = EXTRACTED, kit=None) -> tuple[str, dict, dict]:
    """The netlist of each cell by `source`: EXTRACTED, KIT, or a path template with {cell}.

    Returns (template, netlists, failed): the template the characteriser formats per cell, cell -> Path
    for those that have a netlist, and cell -> error for those that do not (left out, never replaced)."""
    if source == EXTRACTED:
        got = extract(cells, build)
        ok = {c: p for c, p in got.items() if isinstance(p, Path)}
        failed = {c: e for c, e in got.items() if not isinstance(e, Path)}
        return str(Path(build) / "extracted" / "{cell}.spice"), ok, failed
    if source == KIT:
        if kit is None:
            raise ValueError("the kit netlist needs the kit")
        return str(kit.cell_netlist), {c: kit.cell_netlist for c in cells}, {}
    if "{cell}" not in source and len(cells) > 1:
        raise ValueError(f"netlist template {source!r} has no {{cell}}")
    ok, failed = {}, {}
    for c in cells:
        p = Path(source.format(cell=c))
        if p.is_file():
            ok[c] = p
        else:
            failed[c] = f"netlist missing: {p}"
    return source, ok, failed


def netlist_words(source: str, template: str) -> str:
    """How a Liberty header names the netlists its tables come from."""
    if source == EXTRACTED:
        return f"the kit layouts extracted by signoff extract (C only, flat; {template})"
    if source == KIT:
        return "the kit cell netlists (plain, no parasitics)"
    return template
