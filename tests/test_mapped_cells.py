import re
from pathlib import Path

import pytest

from bondbreak.timing.mapped_cells import MappingError, abc_gates, cell_class, check_mapped, instances, \
    library_classes

LIB = Path(__file__).parent / "cases" / "classes_five_cells.lib"
P = "sky130_fd_sc_hd__"


def netlist(tmp_path, cells: list) -> Path:
    """A Yosys-style mapped module instantiating `cells` in order."""
    body = "".join(f"  {c} _{k}_ (\n    .A(a),\n    .Y(y{k})\n  );\n" for k, c in enumerate(cells))
    p = tmp_path / "mapped.v"
    p.write_text(f"module m(a, y0);\n  input a;\n  wire a;\n{body}endmodule\n")
    return p


def without(tmp_path, cells: list) -> Path:
    text = LIB.read_text()
    for c in cells:
        text = re.sub(rf'  cell \("{c}"\) \{{.*?\n  \}}\n', "", text, flags=re.S)
    p = tmp_path / "cut.lib"
    p.write_text(text)
    return p


def test_class_by_function_under_any_pin_order():
    assert cell_class(["A"], "!A") == "INV"
    assert cell_class(["C", "A", "B"], "!(C|A|B)") == "NOR3"
    # a2bb2oi with its pins named and ordered otherwise
    assert cell_class(["P", "Q", "R", "S"], "!(R&S) & (Q|P)") == "A2BB2OI"
    # mux2i with the select as the first pin; and its data inputs swapped (select inverted)
    assert cell_class(["SEL", "D0", "D1"], "(!D0&!SEL)|(!D1&SEL)") == "MUX2I"
    assert cell_class(["A0", "A1", "S"], "(!A1&!S)|(!A0&S)") == "MUX2I"
    assert cell_class(["A", "B"], "!(A&B)") == "function !(A&B)"
    with pytest.raises(MappingError, match="not inputs"):
        cell_class(["A"], "!(A|B)")


def test_library_classes_and_one_class_library(tmp_path):
    assert library_classes(LIB) == {"INV": [P + "inv_1", P + "inv_8"], "NOR3": [P + "nor3_1"],
                                    "A2BB2OI": [P + "a2bb2oi_1"], "MUX2I": [P + "mux2i_2"]}
    assert abc_gates(without(tmp_path, [P + "nor3_1", P + "a2bb2oi_1"]))[0] == "NMUX"   # two classes
    with pytest.raises(MappingError, match=r"only inverters \(sky130_fd_sc_hd__inv_1, "
                                           r"sky130_fd_sc_hd__inv_8\)"):
        abc_gates(without(tmp_path, [P + "nor3_1", P + "a2bb2oi_1", P + "mux2i_2"]))


def test_every_class_mapped_passes_and_a_missing_one_fails(tmp_path):
    four = [P + "inv_1", P + "nor3_1", P + "a2bb2oi_1", P + "mux2i_2"]
    assert check_mapped(netlist(tmp_path, four + [P + "inv_8"]), LIB) == {
        "INV": 2, "NOR3": 1, "A2BB2OI": 1, "MUX2I": 1}
    # the library holds MUX2I, the netlist has none
    with pytest.raises(MappingError, match=r"no MUX2I cell \(sky130_fd_sc_hd__mux2i_2\)"):
        check_mapped(netlist(tmp_path, four[:3]), LIB)
    # told to expect MUX2I, a library without mux2i_2 fails
    cut = without(tmp_path, [P + "mux2i_2"])
    check_mapped(netlist(tmp_path, four[:3]), cut)
    with pytest.raises(MappingError, match="holds no MUX2I cell"):
        check_mapped(netlist(tmp_path, four[:3]), cut, expect=["INV", "NOR3", "A2BB2OI", "MUX2I"])
    with pytest.raises(MappingError, match="not among"):
        check_mapped(netlist(tmp_path, four), LIB, expect=["NAND2"])


def test_cell_not_in_the_library_fails(tmp_path):
    with pytest.raises(MappingError, match="instantiates nokit_nand2_1, not cells of"):
        check_mapped(netlist(tmp_path, [P + "inv_1", "nokit_nand2_1"]), LIB)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MappingError, match="cannot read"):
        check_mapped(tmp_path / "none.v", LIB)
    with pytest.raises(MappingError, match="cannot read"):
        check_mapped(netlist(tmp_path, [P + "inv_1"]), tmp_path / "none.lib")
    cut = netlist(tmp_path, [P + "inv_1"])
    cut.write_text(cut.read_text().replace("endmodule", ""))
    with pytest.raises(MappingError, match="not one Verilog module"):
        instances(cut)
    empty = tmp_path / "empty.v"
    empty.write_text("module m(a);\n  input a;\nendmodule\n")
    with pytest.raises(MappingError, match="no cell instance"):
        instances(empty)
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text()[:400])
    with pytest.raises(MappingError, match="garbled Liberty"):
        library_classes(bad)


def test_abc_gates_and_techmap_follow_the_classes_the_library_holds(tmp_path):
    from bondbreak.timing.mapped_cells import abc_gates
    gates, techmap = abc_gates(LIB)
    assert gates == "NOR,NAND,NMUX"
    # the a2bb2oi as a NAND: A1_N held high, so Y = !(B1 & B2)
    assert "sky130_fd_sc_hd__a2bb2oi_1 _TECHMAP_REPLACE_ (.A1_N(1'b1), .A2_N(1'b0), .B1(A), .B2(B), .Y(Y));" \
        in techmap
    assert "sky130_fd_sc_hd__nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b0), .Y(Y));" in techmap
    assert abc_gates(without(tmp_path, [P + "nor3_1", P + "mux2i_2"]))[0] == "NAND"
    with pytest.raises(MappingError, match="only inverters"):
        abc_gates(without(tmp_path, [P + "nor3_1", P + "a2bb2oi_1", P + "mux2i_2"]))
    with pytest.raises(MappingError, match="no inverter"):
        abc_gates(without(tmp_path, [P + "inv_1", P + "inv_8"]))
