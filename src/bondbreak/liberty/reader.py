"""Read the timing tables of a Liberty file bondbreak wrote (liberty-parser)."""

from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

from ..char.cell import Table


def _floats(value) -> list[float]:
    if isinstance(value, list):
        value = ",".join(str(v) for v in value)
    return [float(x) for x in str(value).replace('"', "").replace("\\", "").split(",") if x.strip()]


def parse(path: Path):
    """The parsed Liberty file; a missing or garbled file raises ValueError."""
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as err:
        raise ValueError(f"{path}: cannot read: {err.strerror}") from err
    except Exception as err:
        raise ValueError(f"{path}: garbled Liberty: {str(err).splitlines()[0][:200]}") from err


def read_tables(path: Path) -> dict:
    """cell -> {(related_pin, pin): {table name: Table}}."""
    path = Path(path)
    lib = parse(path)
    out = {}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        arcs = out.setdefault(cname, {})
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                tables = arcs.setdefault((related, pname), {})
                for t in timing.groups:
                    i1, i2 = _floats(t["index_1"]), _floats(t["index_2"])
                    vals = t["values"]
                    rows = [_floats(r) for r in (vals if isinstance(vals, list) else [vals])]
                    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                        raise ValueError(f"{path}: {cname} {related}->{pname} {t.group_name}: "
                                         f"values do not match the axes")
                    tables[t.group_name] = Table(i1, i2, rows)
    if not out:
        raise ValueError(f"{path}: no cell")
    return out
