from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd

from .identify import ONE_SLOPE_BOUND, HcdOutcome, Settled
from .models import MECHANISMS, hcd_age, t_eff

SECTION_LINE = re.compile(r"^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$")
HCD_ORDER = {"hci": ("a", "P", "B"), "hci.shift": ("P1", "n1", "P2", "n2", "S")}
NBTI_ORDER = ("A", "n", "N0", "S", "Ea_eV", "T_ref_c")


class FragmentError(ValueError):
    """A base profile that cannot take the fitted sections; the message names file and section."""


# NUMBERS

def toml_number(x) -> str:
    """A TOML number that reads back to the same float; an integer stays an integer."""
    if isinstance(x, (int, np.integer)) and not isinstance(x, bool):
        return str(int(x))
    x = float(x)
    if not math.isfinite(x):
        raise FragmentError(f"{x!r} cannot be written into a profile")
    return repr(x)


def _line(name: str, value, comment: str = "") -> str:
    return f"{name} = {toml_number(value)}" + (f"  # {comment}" if comment else "")


def _param_lines(settled: Settled, names: tuple, held: dict) -> list[str]:
    final = settled.final
    lines = []
    for name in names:
        if name in held:
            lines.append(_line(name, final.values[name], held[name]))
        elif name in settled.left_out:
            lines.append(f"# {name} unidentifiable: {settled.left_out[name]}")
        elif name in settled.unidentifiable:
            lines.append(f"# {name} unidentifiable: {settled.unidentifiable[name]}")
        elif name in final.stderr:
            lines.append(_line(name, final.values[name], f"stderr {final.stderr[name]:.2g}"))
        elif name == "S" and "S" in final.fixed:
            lines.append(_line(name, final.values[name], "held: the rows stop within a decade of the knee"))
    return lines


def _second_slope_notes(settled: Settled, unit: str, axis: str) -> list[str]:
    """Comment lines on the second slope: the bound where it was left out, else the knee and S's
    sensitivity."""
    if not settled.kept:
        return [f"# {ONE_SLOPE_BOUND}"]
    notes = [f"# knee at {settled.final.knee:.6g} {unit}; second slope kept by the {settled.rule}"]
    if settled.S_sensitivity:
        moves = ", ".join(f"{100 * change:+.3g} % with S at {factor:g} times"
                          for factor, change in settled.S_sensitivity.items())
        notes.append(f"# shift at the data's largest {axis}: {moves}")
    return notes


# SECTIONS

def hcd_sections(outcome: HcdOutcome, frame: pd.DataFrame) -> dict:
    """{"hci": text, "hci.shift": text} of the picked P."""
    settled = outcome.picked
    final = settled.final
    P = outcome.pick
    held = {"a": "held, not fitted: only a^n1 P1 is identifiable",
            "P": f"{MECHANISMS[P]}: the least reduced chi-square of P = "
                 f"{', '.join(f'{p:g}' for p in outcome.by_P)}"}
    hci = ["[hci]", *_param_lines(settled, HCD_ORDER["hci"], held)]
    shift = ["[hci.shift]", *_second_slope_notes(settled, f"V^{P:g} s", "AGE")]
    shift += _param_lines(settled, HCD_ORDER["hci.shift"], {})
    age = hcd_age(frame, final.values["a"], P, final.values["B"])
    shift.append(_line("AGE_max", float(age.max()), f"the data's largest AGE, V^{P:g} s"))
    return {"hci": "\n".join(hci), "hci.shift": "\n".join(shift)}


def nbti_sections(settled: Settled, frame: pd.DataFrame) -> dict:
    """{"nbti": text}; t_max_s is the data's largest stress time scaled to T_ref_c, as a mission's
    t_eff is."""
    final = settled.final
    held = {"Ea_eV": "held, not fitted", "T_ref_c": "held, not fitted"}
    if "n" not in final.stderr:
        held["n"] = "held, not fitted (Section 3.2)"
    lines = ["[nbti]", *_second_slope_notes(settled, "s at T_ref_c", "t_eff")]
    lines += _param_lines(settled, NBTI_ORDER, held)
    t = t_eff(frame, final.values["Ea_eV"], final.values["T_ref_c"])
    lines.append(_line("t_max_s", float(t.max()),
                       f"the data's largest stress time at T_ref_c = {final.values['T_ref_c']:g} C"))
    vgs = sorted(set(frame["vgs_v"]))
    if len(vgs) != 1:
        raise FragmentError(f"NBTI data hold {len(vgs)} stress VGS values {vgs}; a file holds one")
    lines.append(_line("vgs_v", float(vgs[0]), "the data's stress |VGS|; the model has no voltage term"))
    return {"nbti": "\n".join(lines)}


def fragment_text(sections: dict) -> str:
    return "\n\n".join(sections[name] for name in sections) + "\n"


# WHOLE PROFILE

def _spans(lines: list[str]) -> list[tuple[str, int, int]]:
    """(section, first line, line after its last) of each [section] header of a TOML text."""
    heads = [(m.group(1), k) for k, line in enumerate(lines) if (m := SECTION_LINE.match(line))]
    return [(name, k, heads[i + 1][1] if i + 1 < len(heads) else len(lines))
            for i, (name, k) in enumerate(heads)]


def write_profile(base_path, fragment_sections: dict, out_path) -> None:
    """The base profile's text with each fitted section replaced whole, keys of a second slope that
    was left out included; a section the base lacks is added at the end."""
    base_path, out_path = Path(base_path), Path(out_path)
    try:
        text = base_path.read_text()
        tomllib.loads(text)
    except OSError as err:
        raise FragmentError(f"{base_path}: cannot read: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise FragmentError(f"{base_path}: garbled TOML: {err}") from err
    lines = text.splitlines()
    spans = _spans(lines)
    seen = [name for name, _, _ in spans]
    twice = sorted({n for n in seen if seen.count(n) > 1 and n in fragment_sections})
    if twice:
        raise FragmentError(f"{base_path}: section [{twice[0]}] given twice")

    out = lines[:spans[0][1]] if spans else list(lines)
    for name, start, end in spans:
        if name not in fragment_sections:
            out += lines[start:end]
            continue
        block = fragment_sections[name].splitlines()
        tail = lines[start:end]
        while tail and not tail[-1].strip():
            tail.pop()
        out += block + [""] * (end - start - len(tail))
    for name, block in fragment_sections.items():
        if name not in seen:
            if out and out[-1].strip():
                out.append("")
            out += block.splitlines()
    result = "\n".join(out).rstrip("\n") + "\n"

    data = tomllib.loads(result)
    for name, block in fragment_sections.items():
        want = tomllib.loads(block)
        node = data
        for part in name.split("."):
            node = node[part]
        got = {k: v for k, v in node.items() if not isinstance(v, dict)}
        if got != _leaf(want, name):
            raise FragmentError(f"{out_path}: section [{name}] reads back as {got}, not the fit's "
                                f"{_leaf(want, name)}")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(result)


def _leaf(data: dict, dotted: str) -> dict:
    for part in dotted.split("."):
        data = data[part]
    return {k: v for k, v in data.items() if not isinstance(v, dict)}
