from __future__ import annotations

import re
import sys
from pathlib import Path

PENDING = Path("signoff/pending")
# One row a line: KEY reason. An accuracy gate (the kit median, the LUT's unseen points, the timed
# paths) may never stand on the list: its key is `gate:...` or a signoff `reference` check.
GATE_KEYS = (re.compile(r"^gate:"), re.compile(r"^[^:]+:reference(:|$)"))
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    """The list is missing, a row is garbled, or an accuracy gate stands on it."""


def read(path: Path) -> list[tuple[str, str]]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _ROW.match(line.strip())
        if not m or ":" not in m.group(1):
            raise PendingError(f"{path}:{n}: not 'KEY reason': {line!r}")
        rows.append((m.group(1), m.group(2)))
    keys = [k for k, _ in rows]
    dupes = sorted({k for k in keys if keys.count(k) > 1})
    if dupes:
        raise PendingError(f"{path}: keys listed twice: {', '.join(dupes)}")
    return rows


def gates_listed(rows) -> list[str]:
    return [k for k, _ in rows if any(g.search(k) for g in GATE_KEYS)]


def check(path: Path) -> list[tuple[str, str]]:
    rows = read(path)
    gates = gates_listed(rows)
    if gates:
        raise PendingError(f"{path}: an accuracy gate may not stand on the list: {', '.join(gates)}")
    return rows


def pending_rows(path: Path = PENDING) -> dict:
    """key -> reason of the list's rows (none when the file is missing: the callers compare against
    it); a garbled list fails as in read()."""
    return dict(read(path)) if Path(path).is_file() else {}


def pending_keys(path: Path = PENDING) -> list[str]:
    """The keys of the list's rows, read as pending_rows() reads them."""
    return list(pending_rows(path))


def left_out_unlisted(failed: dict, corner_name: str, path: Path = PENDING) -> list[str]:
    """Print each cell left out; return those that stand in no `...:liberty:CELL/CORNER/present` row."""
    listed = pending_keys(path)
    unlisted = []
    for name, err in failed.items():
        print(f"LEFT OUT {name}: {err}", file=sys.stderr)
        if not any(k.endswith(f":liberty:{name}/{corner_name}/present") for k in listed):
            unlisted.append(name)
    if unlisted:
        print(f"bondbreak: left out and not on {PENDING}: {', '.join(unlisted)}", file=sys.stderr)
    return unlisted
