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


SPLIT_SENSES = ("positive_unate", "negative_unate")


def _attr(group, name):
    value = group[name]
    return None if value is None else str(value).strip('"')


def _kind(timing) -> str:
    return _attr(timing, "timing_type") or "combinational"


def read_tables(path: Path) -> dict:
    """cell -> {(related_pin, pin): {table name: Table}}, keyed as char.arcs.Arc.key does.

    The pin takes the group's sense where its related pin has a positive_unate and a negative_unate
    group ("Y[positive_unate]"), its timing_type in a three-state group ("Z[three_state_enable]"), and
    then its `when` ("Y[A1&!S]"). Any other two unconditional combinational groups of one related pin,
    or two groups of one key, fail."""
    path = Path(path)
    return _tables(parse(path), path)


def read_tables_text(text: str, label: str) -> dict:
    """read_tables of a Liberty text; `label` names it in errors."""
    try:
        lib = parse_liberty(text)
    except Exception as err:
        raise ValueError(f"{label}: garbled Liberty: {str(err).splitlines()[0][:200]}") from err
    return _tables(lib, label)


def _tables(lib, path) -> dict:
    out = {}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        arcs = out.setdefault(cname, {})
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            groups = {}
            for timing in pin.get_groups("timing"):
                groups.setdefault(_attr(timing, "related_pin"), []).append(timing)
            for related, timings in groups.items():
                plain = [t for t in timings if _attr(t, "when") is None and _kind(t) == "combinational"]
                senses = [_attr(t, "timing_sense") for t in plain]
                split = len(plain) == 2 and sorted(senses, key=str) == sorted(SPLIT_SENSES)
                if len(plain) > 1 and not split:
                    raise ValueError(f"{path}: {cname} {related}->{pname}: {len(plain)} timing groups "
                                     f"without `when`, with senses {senses}; only one, or one "
                                     f"positive_unate and one negative_unate, can be read")
                for timing in timings:
                    if _kind(timing) != "combinational":
                        suffix = f"[{_kind(timing)}]"
                    else:
                        suffix = f"[{_attr(timing, 'timing_sense')}]" if split else ""
                    when = _attr(timing, "when")
                    if when is not None:
                        suffix += f"[{when}]"
                    key = (related, pname + suffix)
                    if key in arcs:
                        raise ValueError(f"{path}: {cname} {related}->{pname}{suffix}: two timing groups")
                    _read_group(path, cname, key, timing, arcs.setdefault(key, {}))
    if not out:
        raise ValueError(f"{path}: no cell")
    return out


def _read_group(path, cname, key, timing, tables) -> None:
    related, pname = key
    for t in timing.groups:
        i1, i2 = _floats(t["index_1"]), _floats(t["index_2"])
        vals = t["values"]
        rows = [_floats(r) for r in (vals if isinstance(vals, list) else [vals])]
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise ValueError(f"{path}: {cname} {related}->{pname} {t.group_name}: "
                             f"values do not match the axes")
        tables[t.group_name] = Table(i1, i2, rows)
