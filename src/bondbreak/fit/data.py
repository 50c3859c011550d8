from __future__ import annotations

import math
from pathlib import Path

import pandas as pd

from ..aging.profile import EXTRAPOLATED, KIT_TEMP_RANGE_C
from ..lut.devices import DEVICES

HCD_COLUMNS = ("device", "w_um", "l_um", "vgs_v", "vds_v", "temp_c", "t_s", "dvth_v")
NBTI_COLUMNS = ("device", "w_um", "l_um", "vgs_v", "temp_c", "t_s", "dvth_v")
HCD_DEVICES = tuple(name for name, d in DEVICES.items() if d.polarity == "n")
NBTI_DEVICES = tuple(name for name, d in DEVICES.items() if d.polarity == "p")
PREFIX = "sky130_fd_pr__"

# NBTI voltages and shifts are magnitudes, as HCD's are, so both files hold no negative number
MAGNITUDES = ("NBTI data are magnitudes: vgs_v is |VGS| of the PMOS stress (1.8, not -1.8) "
              "and dvth_v is |dVth|")


class FitDataError(ValueError):
    pass


def read_hcd(path) -> tuple:
    """(frame, flags) of HCD stress data: NMOS rows, VGS and VDS >= 0, dvth_v >= 0."""
    return _read(path, "HCD", HCD_COLUMNS, HCD_DEVICES)


def read_nbti(path) -> tuple:
    """(frame, flags) of NBTI stress data: PMOS rows of one stress VGS, voltages and shifts as
    magnitudes (MAGNITUDES)."""
    frame, flags = _read(path, "NBTI", NBTI_COLUMNS, NBTI_DEVICES)
    first = frame["vgs_v"].iloc[0]
    other = frame[frame["vgs_v"] != first]
    if len(other):
        row = other.iloc[0]
        raise FitDataError(f"{path}: line {row['line']}, column vgs_v: {row['vgs_v']:g} V while line "
                           f"{frame['line'].iloc[0]} has {first:g} V; an NBTI file holds one stress VGS")
    return frame, flags


# READING

def _read(path, mechanism: str, columns: tuple, devices: tuple) -> tuple:
    path = Path(path)
    if not path.is_file():
        raise FitDataError(f"{path}: no such file")
    try:
        cells = pd.read_csv(path, header=None, dtype=str, keep_default_na=False, skip_blank_lines=False)
    except pd.errors.EmptyDataError:
        raise FitDataError(f"{path}: empty file, no header line") from None
    except pd.errors.ParserError as err:
        raise FitDataError(f"{path}: {err}") from None
    header = [str(name).strip() for name in cells.iloc[0]]
    _check_header(path, header, mechanism, columns)
    if len(cells) < 2:
        raise FitDataError(f"{path}: no data rows under the header")

    rows = []
    for index in range(1, len(cells)):
        line = index + 1        # header=None keeps blank lines, so a row's index is its line less one
        raw = dict(zip(header, cells.iloc[index]))
        rows.append(_row(path, line, raw, mechanism, columns, devices))
    frame = pd.DataFrame(rows, columns=[*columns, "line"])
    return frame, _flags(path, frame, mechanism)


def _check_header(path: Path, header: list, mechanism: str, columns: tuple) -> None:
    seen = set()
    for name in header:
        if name in seen:
            raise FitDataError(f"{path}: line 1, column {name}: given twice")
        seen.add(name)
        if name not in columns:
            raise FitDataError(f"{path}: line 1, column {name!r}: not a column of {mechanism} data "
                               f"({', '.join(columns)})")
    for name in columns:
        if name not in seen:
            raise FitDataError(f"{path}: line 1: no column {name} ({mechanism} data take "
                               f"{', '.join(columns)})")


def _row(path: Path, line: int, raw: dict, mechanism: str, columns: tuple, devices: tuple) -> dict:
    def fail(column, what):
        raise FitDataError(f"{path}: line {line}, column {column}: {what}")

    out = {"line": line}
    for column in columns:
        text = raw[column].strip() if isinstance(raw[column], str) else ""
        if not text:
            fail(column, "empty value")
        if column == "device":
            out[column] = _device(text, mechanism, devices, lambda what: fail(column, what))
            continue
        try:
            value = float(text)
        except ValueError:
            fail(column, f"{text!r} is not a number")
        if math.isnan(value):
            fail(column, "NaN")
        if not math.isfinite(value):
            fail(column, f"{text!r} is not finite")
        out[column] = value

    for column in ("w_um", "l_um"):
        if out[column] <= 0:
            fail(column, f"{out[column]:g} um; a size must be > 0")
    if out["t_s"] < 0:
        fail("t_s", f"negative time {out['t_s']:g} s")
    if out["dvth_v"] < 0:
        fail("dvth_v", f"negative shift {out['dvth_v']:g} V"
             + (f"; {MAGNITUDES}" if mechanism == "NBTI" else "; an HCD shift is the NMOS's rise in Vth"))
    if out["t_s"] == 0 and out["dvth_v"] > 0:
        fail("dvth_v", f"a shift of {out['dvth_v']:g} V at t_s = 0; the models start from no shift")
    if mechanism == "NBTI":
        if out["vgs_v"] <= 0:
            fail("vgs_v", f"{out['vgs_v']:g} V; {MAGNITUDES}, and a stress |VGS| is > 0")
    else:
        for column in ("vgs_v", "vds_v"):
            if out[column] < 0:
                fail(column, f"{out[column]:g} V; an NMOS stress is given with VGS and VDS >= 0")
    return out


def _device(text: str, mechanism: str, devices: tuple, fail) -> str:
    name = text.removeprefix(PREFIX)
    if name not in DEVICES:
        fail(f"unknown device {text!r}; {mechanism} data take {', '.join(devices)}")
    if name not in devices:
        kind = "NMOS" if DEVICES[name].polarity == "n" else "PMOS"
        fail(f"{name} is {kind}; {mechanism} data take {', '.join(devices)}")
    return name


# FLAGS

def _flags(path: Path, frame: pd.DataFrame, mechanism: str) -> list:
    """One flag a device, column and value beyond the kit's rating, naming its lines."""
    found = {}
    limits = (("vgs_v", "vgs_max"), ("vds_v", "vds_max")) if mechanism == "HCD" else (("vgs_v", "vgs_max"),)
    for row in frame.itertuples(index=False):
        dev = DEVICES[row.device]
        for column, limit in limits:
            value, top = getattr(row, column), getattr(dev, limit)
            if value > top:
                what = f"{column} = {value:g} V, above {dev.name}'s rated {top:g} V"
                found.setdefault((dev.name, column, value, what), []).append(row.line)
        low, high = KIT_TEMP_RANGE_C
        if not low <= row.temp_c <= high:
            what = f"temp_c = {row.temp_c:g} C: {EXTRAPOLATED}"
            found.setdefault((dev.name, "temp_c", row.temp_c, what), []).append(row.line)
    return [f"{path.name} {line_list(lines)}: {key[-1]}" for key, lines in found.items()]


def line_list(numbers: list, word: str = "line") -> str:
    """'line 4' or 'lines 2-5, 9' of ascending numbers."""
    spans = []
    for n in numbers:
        if spans and n == spans[-1][1] + 1:
            spans[-1][1] = n
        else:
            spans.append([n, n])
    text = ", ".join(f"{a}" if a == b else f"{a}-{b}" for a, b in spans)
    return f"{word} {text}" if len(numbers) == 1 else f"{word}s {text}"
