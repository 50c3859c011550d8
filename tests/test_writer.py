import pytest

from bondbreak.char.arcs import cell_arcs
from bondbreak.char.cell import ArcResult, CellResult, Table
from bondbreak.kit import catalogue
from bondbreak.liberty.reader import read_tables
from bondbreak.liberty.writer import cell_text

MUX = "sky130_fd_sc_hd__mux2i_2"
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables(base: float) -> dict:
    # every table differs: base + k for the k-th table, + 0.1 x row + 0.01 x column
    return {n: Table([0.1, 0.2], [0.01, 0.02], [[base + k + 0.1 * r + 0.01 * c for c in range(2)]
                                                  for r in range(2)]) for k, n in enumerate(NAMES)}


def mux_result(drop_state: bool = False) -> tuple:
    cell = catalogue.load()[MUX]
    res = CellResult(MUX, area=10.0, max_transition=1.5, max_capacitance={"Y": 0.2},
                     capacitance={p: {"rise": 0.002, "fall": 0.002} for p in cell.inputs})
    for i, arc in enumerate(cell_arcs(cell)):
        ar = ArcResult(arc, tables=tables(10 * i))
        states = list(dict.fromkeys(s.side for s in arc.sessions))
        if len(states) > 1:
            for j, st in enumerate(states[1:] if drop_state else states):
                when = "&".join(p if v else f"!{p}" for p, v in st)
                ar.conditional[when] = tables(10 * i + j + 1)
        res.arcs.append(ar)
    return cell, res


def write(tmp_path, cell, res):
    lib = tmp_path / "w.lib"
    lib.write_text('library ("w") {\n' + "\n".join(cell_text(cell, res, cell.pg_pins)) + "\n}\n")
    return lib


def test_groups_and_keys_round_trip(tmp_path):
    cell, res = mux_result()
    lib = write(tmp_path, cell, res)
    text = lib.read_text()
    assert text.count("timing ()") == 8   # A0, A1: one + two `when` each; S: positive and negative
    assert 'when : "A1&!S";' in text and "sdf_cond : \"A1 == 1'b1 && S == 1'b0\";" in text
    arcs = read_tables(lib)[MUX]
    assert set(arcs) == {("A0", "Y"), ("A0", "Y[!A1&!S]"), ("A0", "Y[A1&!S]"),
                         ("A1", "Y"), ("A1", "Y[!A0&S]"), ("A1", "Y[A0&S]"),
                         ("S", "Y[positive_unate]"), ("S", "Y[negative_unate]")}
    # A0's first state (A1 = 0) holds tables(1), its second (A1 = 1) tables(2); the unconditional tables(0)
    assert arcs[("A0", "Y")]["cell_fall"].values[1][1] == pytest.approx(1.11)
    assert arcs[("A0", "Y[!A1&!S]")]["cell_fall"].values[1][1] == pytest.approx(2.11)
    assert arcs[("A0", "Y[A1&!S]")]["rise_transition"].values[0][1] == pytest.approx(4.01)
    assert arcs[("S", "Y[negative_unate]")]["cell_rise"].values[0][0] == pytest.approx(30)


def test_conditional_tables_that_miss_a_side_state_fail(tmp_path):
    cell, res = mux_result(drop_state=True)
    with pytest.raises(ValueError, match="conditional tables"):
        cell_text(cell, res, cell.pg_pins)
