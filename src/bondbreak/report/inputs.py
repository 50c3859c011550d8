from __future__ import annotations

import csv
import json
import math
from pathlib import Path


class ReportInputError(ValueError):
    """An input of a report is missing a figure, holds one that cannot be read, or disagrees with
    another input. A missing file raises FileNotFoundError instead."""


# FILES

def _need_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} does not exist")
    return path


def _read_json(path: Path, what: str) -> dict:
    _need_file(path, what)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ReportInputError(f"{what} {path} is not JSON: {e}") from e
    if not isinstance(data, dict):
        raise ReportInputError(f"{what} {path} does not hold a JSON object")
    return data


def _csv_rows(path: Path, what: str, columns: tuple) -> list[tuple[str, dict]]:
    """(FILE:LINE, {column: stripped field}) per row, once the header is exactly `columns`."""
    _need_file(path, what)
    rows = []
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header is None or tuple(h.strip() for h in header) != columns:
            raise ReportInputError(f"{path}:1: header is {header!r}, not {','.join(columns)}")
        for row in reader:
            at = f"{path}:{reader.line_num}"
            if len(row) != len(columns):
                raise ReportInputError(f"{at}: {len(row)} fields, not {len(columns)}")
            rows.append((at, dict(zip(columns, (v.strip() for v in row)))))
    return rows


# JSON VALUES
# `where` names the file and the key.

def _get(obj, key, where: str):
    if not isinstance(obj, dict) or key not in obj:
        raise ReportInputError(f"{where}: no {key!r}")
    return obj[key]


def _number(x, where: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ReportInputError(f"{where}: {x!r} is not a finite number")
    return float(x)


def _count(x, where: str) -> int:
    if isinstance(x, bool) or not isinstance(x, int) or x < 0:
        raise ReportInputError(f"{where}: {x!r} is not a count")
    return x


def _text(x, where: str, empty: bool = False) -> str:
    """A string; a blank one only where `empty` allows it."""
    if not isinstance(x, str) or (not empty and not x.strip()):
        raise ReportInputError(f"{where}: {x!r} is not a{'' if empty else ' non-empty'} string")
    return x


# TEXT FIELDS
# `field` names file, line and column as the message prints them, e.g. "ledger.csv:3: dvth_v".

def _float_field(text: str, field: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise ReportInputError(f"{field} {text!r} is not a number") from None
    if not math.isfinite(x):
        raise ReportInputError(f"{field} {text!r} is not finite")
    return x


def _count_field(text: str, field: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise ReportInputError(f"{field} {text!r} is not a count") from None
    if n < 0:
        raise ReportInputError(f"{field} {text!r} is negative")
    return n


# MARKDOWN

def _md_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(r) + " |" for r in rows]


def _short(cell: str) -> str:
    """sky130_fd_sc_hd__inv_1 -> inv_1"""
    return cell.split("__", 1)[-1]


def _at(slew_ns: float, load_pf: float) -> str:
    """A table point: (index_1 ns, index_2 pF)."""
    return f"({slew_ns:.4g} ns, {load_pf:.4g} pF)"
