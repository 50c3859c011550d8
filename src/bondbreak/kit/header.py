from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit")
THRESHOLD_ATTRS = tuple(f"{kind}_pct_{edge}" for kind in (
    "input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall"))
REQUIRED = UNIT_ATTRS + THRESHOLD_ATTRS + ("slew_derate_from_library", "delay_model")
_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0,
          "ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}


class HeaderError(ValueError):
    """The kit Liberty is missing, garbled, or lacks an attribute bondbreak needs."""


@dataclass
class Header:
    path: Path
    attrs: dict                      # Liberty name -> value, for the REQUIRED names
    capacitive_load_unit: tuple      # (1.0, "pf")
    voltage_map: list                # [(name, volts)]
    templates: list                  # liberty Group objects: lu_table_template
    driver_waveform: object          # liberty Group: normalized_driver_waveform
    axes: dict = field(default_factory=dict)  # cell -> {(pin, related_pin, table): (index_1, index_2)}
    operating_conditions: dict = field(default_factory=dict)  # name -> {voltage, temperature, process}

    @property
    def time_s(self) -> float:
        return _unit_seconds(str(self.attrs["time_unit"]))

    @property
    def cap_f(self) -> float:
        num, unit = self.capacitive_load_unit
        return float(num) * _SCALE[str(unit).strip('"').lower()]

    def threshold(self, name: str) -> float:
        return float(self.attrs[name]) / 100.0


def _unit_seconds(text: str) -> float:
    m = re.fullmatch(r'"?\s*([0-9.]*)\s*([a-z]+)\s*"?', text.strip().lower())
    if not m or m.group(2) not in _SCALE:
        raise HeaderError(f"unreadable time_unit {text!r}")
    return float(m.group(1) or 1) * _SCALE[m.group(2)]


def _group_span(text: str, start: int) -> int:
    """Index just past the brace that closes the group whose '{' follows `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise HeaderError("unbalanced braces")


def _parse(text: str, path: Path, what: str):
    try:
        return parse_liberty(text)
    except Exception as err:  # liberty-parser raises its own lark errors
        raise HeaderError(f"{path}: garbled {what}: {str(err).splitlines()[0][:200]}") from err


def _floats(value) -> list[float]:
    if isinstance(value, list):
        value = ",".join(str(v) for v in value)
    return [float(x) for x in str(value).replace('"', "").split(",") if x.strip()]


# from the kit: header attributes and table axes, never a table value, capacitance, power or area
def read_header(path: Path, cells: list[str] | tuple[str, ...] = ()) -> Header:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise HeaderError(f"kit Liberty missing or unreadable: {path}: {err.strerror}") from err
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: first_cell.start()] if first_cell else text.rstrip().rstrip("}")
    lib = _parse(head.rstrip() + "\n}\n", path, "header")
    if lib.group_name != "library":
        raise HeaderError(f"{path}: not a Liberty library")
    attrs = {}
    for name in REQUIRED:
        try:
            attrs[name] = lib[name]
        except KeyError:
            attrs[name] = None
        if attrs[name] is None:
            raise HeaderError(f"{path}: header has no {name}")
    load_unit = [a.value for a in lib.attributes if a.name == "capacitive_load_unit"]
    if not load_unit:
        raise HeaderError(f"{path}: header has no capacitive_load_unit")
    vmap = [(str(v[0]).strip('"'), float(v[1])) for a in lib.attributes
            if a.name == "voltage_map" for v in [a.value]]
    if not vmap:
        raise HeaderError(f"{path}: header has no voltage_map")
    templates = [g for g in lib.groups if g.group_name == "lu_table_template"]
    waves = [g for g in lib.groups if g.group_name == "normalized_driver_waveform"]
    if not waves:
        raise HeaderError(f"{path}: header has no normalized_driver_waveform")
    hdr = Header(path, attrs, tuple(load_unit[0]), vmap, templates, waves[0])
    for g in lib.groups:
        if g.group_name == "operating_conditions":
            hdr.operating_conditions[str(g.args[0]).strip('"')] = {
                k: g[k] for k in ("voltage", "temperature", "process") if g[k] is not None}
    for cell in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
        if not m:
            raise HeaderError(f"{path}: no cell {cell}")
        group = _parse(text[m.start(): _group_span(text, m.start())], path, f"cell {cell}")
        hdr.axes[cell] = _cell_axes(group, path, cell)
    return hdr


def _cell_axes(cell, path: Path, name: str) -> dict:
    """(pin, related pin, table) -> (index_1, index_2), and the same keyed with the group's
    timing_type as a fourth item (a three-state pin has an enable and a disable group from one
    related pin). A `scalar` table (the kit's three_state_disable transitions) has no axes and is
    passed over; any other table without axes fails."""
    axes = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"] or "combinational").strip('"')
            for table in timing.groups:
                if table.args and str(table.args[0]).strip('"') == "scalar":
                    continue
                try:
                    i1, i2 = _floats(table["index_1"]), _floats(table["index_2"])
                except (KeyError, ValueError) as err:
                    raise HeaderError(f"{path}: cell {name}: table without axes: {err}") from err
                key = (str(pin.args[0]).strip('"'), related, table.group_name)
                if kind == "combinational" or key not in axes:
                    axes[key] = (i1, i2)
                axes[key + (kind,)] = (i1, i2)
    if not axes:
        raise HeaderError(f"{path}: cell {name} has no timing tables")
    return axes
