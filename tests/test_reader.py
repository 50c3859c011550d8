from pathlib import Path

import pytest

from bondbreak.liberty.reader import read_tables

CASE = Path(__file__).parent / "cases/split_sense.lib"


def test_two_groups_of_one_pin_are_keyed_by_their_sense():
    arcs = read_tables(CASE)["mux_like"]
    assert set(arcs) == {("A0", "Y"), ("A0", "Y[A1&!S]"), ("A0", "Y[!A1&!S]"), ("S", "Y[positive_unate]"),
                         ("S", "Y[negative_unate]")}
    assert arcs[("A0", "Y[A1&!S]")]["cell_rise"].values == [[0.5, 1.5], [2.5, 3.5]]
    assert arcs[("S", "Y[positive_unate]")]["cell_rise"].values == [[5, 6], [7, 8]]
    assert arcs[("S", "Y[negative_unate]")]["cell_rise"].values == [[9, 10], [11, 12]]
    assert arcs[("A0", "Y")]["cell_rise"].values == [[1, 2], [3, 4]]


@pytest.mark.parametrize("old,new", [
    # two groups of one sense
    ('timing_sense : "negative_unate";\n        cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); '
     'values ("9', 'timing_sense : "positive_unate";\n        cell_rise ("t") { index_1 ("0.1, 0.2"); '
     'index_2 ("0.01, 0.02"); values ("9'),
    # a group without a sense
    ('        timing_sense : "negative_unate";\n        cell_rise ("t") { index_1 ("0.1, 0.2"); '
     'index_2 ("0.01, 0.02"); values ("9', '        cell_rise ("t") { index_1 ("0.1, 0.2"); '
     'index_2 ("0.01, 0.02"); values ("9'),
])
def test_two_groups_not_one_of_each_sense_fail(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="timing groups"):
        read_tables(bad)


def test_two_groups_of_one_when_fail(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(CASE.read_text().replace('when : "!A1&!S";', 'when : "A1&!S";'))
    with pytest.raises(ValueError, match=r"A0->Y\[A1&!S\]: two timing groups"):
        read_tables(bad)


def test_values_that_do_not_match_the_axes_fail(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(CASE.read_text().replace('values ("5, 6", "7, 8")', 'values ("5, 6", "7")'))
    with pytest.raises(ValueError, match="do not match the axes"):
        read_tables(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_tables(tmp_path / "none.lib")


def test_three_state_groups_are_keyed_by_their_timing_type():
    lib = Path(__file__).parent / "fixtures/bondbreak_tt_025C_1v80_ebufn_2.lib"
    arcs = read_tables(lib)["sky130_fd_sc_hd__ebufn_2"]
    assert set(arcs) == {("A", "Z"), ("TE_B", "Z[three_state_enable]"), ("TE_B", "Z[three_state_disable]")}
    # the disable's rise (0 -> Z) and the enable's rise (to 1) are different tables
    assert arcs[("TE_B", "Z[three_state_disable]")]["cell_rise"].values != \
        arcs[("TE_B", "Z[three_state_enable]")]["cell_rise"].values
