from __future__ import annotations

import itertools
import re
from pathlib import Path

from ..char import boolexpr

# class -> (reference inputs, reference function in Liberty syntax)
CLASSES = {
    "INV": (("A",), "!A"),
    "NOR3": (("A", "B", "C"), "!A&!B&!C"),
    "A2BB2OI": (("A1_N", "A2_N", "B1", "B2"), "(A1_N|A2_N)&!(B1&B2)"),
    "MUX2I": (("A0", "A1", "S"), "(!A0&!S)|(!A1&S)"),
}
_INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\(\s*$", re.M)
_MODULE = re.compile(r"^\s*module\s+(\S+)\s*\(", re.M)


class MappingError(RuntimeError):
    """The library cannot be mapped with, or the mapped netlist misses a check."""


def _truth(tree, inputs) -> tuple:
    return tuple(boolexpr.evaluate(tree, dict(zip(inputs, bits)))
                 for bits in itertools.product((False, True), repeat=len(inputs)))


_REF = {name: _truth(boolexpr.parse(f), ins) for name, (ins, f) in CLASSES.items()}


def cell_class(inputs, function: str) -> str:
    """The class of a single-output cell with these input pins and this Liberty function: the class
    whose reference function equals it for some one-to-one assignment of its pins to the reference's
    (truth tables compared), or a class of its own named by its function."""
    tree = boolexpr.parse(function)
    inputs = tuple(inputs)
    unknown = boolexpr.variables(tree) - set(inputs)
    if unknown:
        raise MappingError(f"function {function!r} names pins that are not inputs: {sorted(unknown)}")
    for name, (ref_inputs, _) in CLASSES.items():
        if len(ref_inputs) != len(inputs):
            continue
        for perm in itertools.permutations(inputs):
            # perm[k] plays the part of the reference's k-th input
            if _truth(tree, perm) == _REF[name]:
                return name
    return f"function {function}"


def library_cells(lib: Path) -> dict:
    """cell -> class for every cell of the Liberty file with one output pin that has a function; a
    missing or garbled file raises."""
    from ..liberty.reader import parse

    lib = Path(lib)
    try:
        parsed = parse(lib)
    except ValueError as err:
        raise MappingError(str(err)) from err
    out = {}
    for cell in parsed.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        inputs, functions = [], []
        for pin in cell.get_groups("pin"):
            direction = str(pin.get("direction", "")).strip('"')
            if direction == "input":
                inputs.append(str(pin.args[0]).strip('"'))
            elif direction == "output" and pin.get("function") is not None:
                functions.append(str(pin["function"]).strip('"'))
        if len(functions) != 1:
            raise MappingError(f"{lib}: cell {name} has {len(functions)} outputs with a function, "
                               f"not one")
        out[name] = cell_class(inputs, functions[0])
    if not out:
        raise MappingError(f"{lib}: no cell")
    return out


def library_classes(lib: Path) -> dict:
    """class -> [cells] of the library."""
    out = {}
    for cell, cls in library_cells(lib).items():
        out.setdefault(cls, []).append(cell)
    return out


def instances(netlist: Path) -> dict:
    """instance -> cell type of the mapped Verilog netlist (one module); a missing or garbled file
    raises."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as err:
        raise MappingError(f"{netlist}: cannot read: {err.strerror}") from err
    modules = _MODULE.findall(text)
    if len(modules) != 1 or not re.search(r"^\s*endmodule\b", text, re.M):
        raise MappingError(f"{netlist}: not one Verilog module ({len(modules)} module lines)")
    found = {}
    for m in _INSTANCE.finditer(text):
        kind, inst = m.group(1), m.group(2)
        if kind in ("module", "input", "output", "wire", "assign"):
            continue
        if inst in found:
            raise MappingError(f"{netlist}: instance {inst} twice")
        found[inst] = kind
    if not found:
        raise MappingError(f"{netlist}: no cell instance")
    return found


def check_mapped(netlist: Path, lib: Path, expect=None) -> dict:
    """The mapped netlist instantiates only cells of `lib`, and at least one cell of each class in
    `expect` (default: each of CLASSES that the library holds); return class -> instance count."""
    cells = library_cells(lib)
    held = {cls for cls in cells.values() if cls in CLASSES}
    expect = sorted(held if expect is None else set(expect))
    unknown = [c for c in expect if c not in CLASSES]
    if unknown:
        raise MappingError(f"classes {unknown} are not among {sorted(CLASSES)}")
    used = instances(netlist)
    foreign = sorted({kind for kind in used.values() if kind not in cells})
    if foreign:
        raise MappingError(f"{netlist}: instantiates {', '.join(foreign)}, not cells of {lib}")
    counts = {}
    for kind in used.values():
        counts[cells[kind]] = counts.get(cells[kind], 0) + 1
    for cls in expect:
        if cls not in held:
            raise MappingError(f"{lib}: holds no {cls} cell, yet {cls} is expected")
        if not counts.get(cls):
            have = [c for c, k in cells.items() if k == cls]
            raise MappingError(f"{netlist}: no {cls} cell ({', '.join(have)}) among its "
                               f"{len(used)} instances")
    return counts


# Yosys's ABC gate type and its internal cell for each class: `abc -g` maps to these, and a techmap
# then puts the library's cell in each, with the pins the gate does not use tied to constants
# (the inverter is always among ABC's gates). Reference pin -> the gate's port or a constant. ABC's
# library reader warns unless a two-input AND, NAND, OR or NOR is among the gates: a library whose
# only class besides inverters is MUX2I raises that warning, which fails the mapping.
GATES = {
    "NOR3": ("NOR", "$_NOR_", {"A": "A", "B": "B", "C": "1'b0"}),                     # !(A|B)
    "A2BB2OI": ("NAND", "$_NAND_", {"A1_N": "1'b1", "A2_N": "1'b0", "B1": "A", "B2": "B"}),  # !(A&B)
    "MUX2I": ("NMUX", "$_NMUX_", {"A0": "A", "A1": "B", "S": "S"}),                  # !(S?B:A)
}
GATE_PORTS = {"$_NOT_": ("A",), "$_NOR_": ("A", "B"), "$_NAND_": ("A", "B"), "$_NMUX_": ("A", "B", "S")}


def abc_gates(lib: Path) -> tuple:
    """(ABC gate types for `abc -g`, the techmap Verilog that puts the library's cells in them): one
    cell per class, the first of the library; a library without an inverter or with no other class
    than inverters raises (a class ABC has no gate type for is not used)."""
    classes = library_classes(lib)
    if "INV" not in classes:
        raise MappingError(f"{lib}: no inverter, which every ABC gate set holds")
    usable = [c for c in GATES if c in classes]
    if not usable:
        raise MappingError(f"{lib}: only inverters ({', '.join(classes['INV'])}) among the classes ABC "
                           f"can map to ({', '.join(['INV'] + list(GATES))})")
    modules = [("$_NOT_", classes["INV"][0], {"A": "A"})]
    modules += [(GATES[c][1], classes[c][0], GATES[c][2]) for c in usable]
    from ..kit import catalogue
    known = catalogue.load()
    for _gate, cell, pins in modules:
        if cell not in known or set(known[cell].inputs) != set(pins) or \
                [o.name for o in known[cell].outputs] != ["Y"]:
            raise MappingError(f"{lib}: cell {cell}: its pins are not the catalogue's "
                               f"{sorted(pins)} -> Y, which the techmap writes")
    out_pin = "Y"
    text = ["// Generated by bondbreak (timing/mapped_cells.py): ABC's gates to the library's cells."]
    for gate, cell, pins in modules:
        ports = GATE_PORTS[gate]
        conn = ", ".join(f".{p}({v})" for p, v in pins.items())
        text += [f"module \\{gate} ({', '.join(ports)}, Y);",
                 f"  input {', '.join(ports)};", "  output Y;",
                 f"  {cell} _TECHMAP_REPLACE_ ({conn}, .{out_pin}(Y));", "endmodule"]
    return ",".join(GATES[c][0] for c in usable), "\n".join(text) + "\n"
