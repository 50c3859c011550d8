import math
import re
import shutil
from pathlib import Path

import pytest

from bondbreak.char.cell import Table
from bondbreak.charlib import compare as C
from bondbreak.kit.paths import open_kit

# CI does not run CharLib, so its Liberty and decks of inv_1 are committed beside our kit-grid Liberty
FIX = Path(__file__).parent / "fixtures"
OURS = FIX / "bondbreak_tt_025C_1v80_inv_1_kit_grid.lib"
THEIRS = FIX / "charlib_tt_025C_1v80_inv_1.lib"
DECKS = FIX / "charlib_inv_1_decks"
INV = "sky130_fd_sc_hd__inv_1"
KIT_INDEX_1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


@pytest.fixture(scope="module")
def kit_lib():
    return open_kit(None).liberty("tt_025C_1v80")


def test_inv_1_compares_every_table_at_49_points(kit_lib):
    r = C.compare(OURS, THEIRS, kit_lib, [INV])
    assert sorted(c.table for c in r.compared) == sorted(C.TABLES)
    assert all(len(c.points) == 49 and c.ours_key == ("A", "Y") for c in r.compared)
    assert r.extra == []
    assert [(c, p) for c, p, _o, _t in r.caps] == [(INV, "A")]


def _values(text, group, row, col):
    """The value at (row, col) of the first `group` table, by regular expression, not the project's reader."""
    block = text[text.index(f"{group} ("):]
    rows = re.search(r"values\s*\(([^;]*)\)\s*;", block, re.S).group(1)
    lines = re.findall(r'"([^"]*)"', rows)
    return float(lines[row].split(",")[col])


def test_one_difference_by_hand_from_the_two_files(kit_lib):
    """cell_rise at the third slew and load: (ours - CharLib) / CharLib from the two files' text."""
    # CharLib's index_1 there, times 0.6, is the kit's 0.0531329 ns
    ours = _values(OURS.read_text(), "cell_rise", 2, 2)
    theirs = _values(THEIRS.read_text(), "cell_rise", 2, 2)
    assert theirs == pytest.approx(0.067284)
    r = C.compare(OURS, THEIRS, kit_lib, [INV])
    rise = next(c for c in r.compared if c.table == "cell_rise")
    p = next(p for p in rise.points if p.slew_ns == pytest.approx(0.0531329)
             and p.load_pf == pytest.approx(0.00356533))
    assert (p.ours, p.theirs) == (ours, theirs)
    assert p.diff == pytest.approx((ours - theirs) / theirs, rel=1e-12)


def test_an_arc_charlib_writes_and_we_do_not_fails(tmp_path, kit_lib):
    mine = tmp_path / "ours.lib"
    mine.write_text(OURS.read_text().replace('related_pin : "A";', 'related_pin : "B";'))
    with pytest.raises(C.CompareError, match="A->Y: CharLib writes this arc and we do not"):
        C.compare(mine, THEIRS, kit_lib, [INV])


def test_axes_that_differ_fail_with_their_names(tmp_path, kit_lib):
    text = OURS.read_text()
    i = text.index("cell_rise (")
    j = text.index("index_2", i)
    k = text.index("0.0005", j)
    mine = tmp_path / "ours.lib"
    mine.write_text(text[:k] + "0.0006" + text[k + 6:])
    with pytest.raises(C.CompareError, match="sky130_fd_sc_hd__inv_1 A->Y cell_rise: axes differ"):
        C.compare(mine, THEIRS, kit_lib, [INV])


def test_our_extra_groups_are_listed(tmp_path, kit_lib):
    """A `when` group of ours, which CharLib never writes, is listed by name, each of its tables."""
    text = OURS.read_text()
    start = text.index("      timing () {")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    group = text[start:end].replace('timing_type : "combinational";',
                                    'timing_type : "combinational";\n        when : "A";')
    mine = tmp_path / "ours.lib"
    mine.write_text(text[:end] + group + text[end:])
    r = C.compare(mine, THEIRS, kit_lib, [INV])
    assert sorted(r.extra) == sorted((INV, "A", "Y[A]", t) for t in C.TABLES)


def _t(v):
    return Table([0.1, 0.2], [1.0, 2.0], [[v, v], [v, v]])


@pytest.mark.parametrize("pos, neg, picked", [(2.0, 1.0, "Y[positive_unate]"),
                                              (1.0, 2.0, "Y[negative_unate]")])
def test_split_senses_match_by_the_larger_mean_delay_either_order(pos, neg, picked):
    ours = {("S", "Y[positive_unate]"): {"cell_rise": _t(pos), "rise_transition": _t(0.1)},
            ("S", "Y[negative_unate]"): {"cell_rise": _t(neg), "rise_transition": _t(0.1)}}
    assert C.match(ours, "c", "S", "Y", "rise_transition") == ("S", picked)
    assert C.match(ours, "c", "S", "Y", "cell_rise") == ("S", picked)


@pytest.mark.parametrize("values, want", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0),
                                          ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_keeps_the_sign_of_the_largest_either_order(values, want):
    assert C.worst(values) == want


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan"), 1.0]])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(C.CompareError):
        C.worst(values)


def test_histogram_edges():
    edges = C.HIST_EDGES
    five = edges.index(5)
    counts = C.histogram([5.0, 4.999999, -0.000001, 0.0, 25.0, -25.0])
    assert counts[five] == 1 and counts[five - 1] == 1           # [5, 10) and [2, 5)
    assert counts[edges.index(0)] == 1 and counts[edges.index(0) - 1] == 1
    assert counts[0] == 1 and counts[-1] == 1
    with pytest.raises(C.CompareError):
        C.histogram([math.nan])


def test_kit_error_by_hand():
    assert C.kit_error([(1.1, 1.0), (0.8, 1.0), (1.0, 1.0)]) == pytest.approx(0.1)


def test_the_fixture_decks_pass_d3_and_d4():
    """No committed deck floats a port, each runs the cell's wrapper, and its ramp is a kit slew over 0.6."""
    got = C.check_decks(DECKS, KIT_INDEX_1)
    assert got == {"decks": 2, "delay_decks": 1, "ramps_ns": [0.0531329]}


def test_one_charlib_ramp_is_the_kit_slew_over_0_6():
    start, end = C.ramp_of((DECKS / "delay" / "deck.sp").read_text())
    assert start == pytest.approx(0.0531329e-9 / 0.6, rel=1e-9)      # starts at t = its length
    assert (end - start) * 0.6 == pytest.approx(0.0531329e-9, rel=1e-9)


def _copy(tmp_path, edit):
    folder = tmp_path / "decks"
    shutil.copytree(DECKS, folder)
    deck = folder / "delay" / "deck.sp"
    deck.write_text(edit(deck.read_text()))
    return folder


@pytest.mark.parametrize("old, new, why", [
    # CharLib's own way with an unknown port: the wells on wfloat0
    ("Xdut vin vss_dyn vdd_dyn vout", "Xdut vin vss_dyn wfloat0 wfloat0 vdd_dyn vout", "floating node"),
    # the cell itself, not its well-tying wrapper
    ("SKY130_FD_SC_HD__INV_1_WELLS_TIED", "SKY130_FD_SC_HD__INV_1", "wrapper"),
    # the kit's slew given to CharLib unchanged, its 20-80 % time 0.6 of it
    ("0.08855483333333333ns 0.0V 0.17710966666666667ns", "0.0531329ns 0.0V 0.1062658ns",
     "no kit index_1 value"),
])
def test_a_deck_that_breaks_d3_or_d4_fails(tmp_path, old, new, why):
    folder = _copy(tmp_path, lambda t: t.replace(old, new))
    with pytest.raises(C.CompareError, match=why):
        C.check_decks(folder, KIT_INDEX_1)


def test_no_deck_fails(tmp_path):
    with pytest.raises(C.CompareError, match="no CharLib deck"):
        C.check_decks(tmp_path, KIT_INDEX_1)


@pytest.mark.parametrize("text", ["", "12.0 10.0\n", "Command exited with non-zero status 1\n12 10 1\n",
                                  "12.0 ten 1.0\n"])
def test_a_garbled_or_failed_time_fails(tmp_path, text):
    (tmp_path / "t.time").write_text(text)
    with pytest.raises(C.CompareError):
        C.read_time(tmp_path / "t.time")


def test_time_reads_wall_and_cpu(tmp_path):
    (tmp_path / "t.time").write_text("12.5 10.25 1.5\n")
    assert C.read_time(tmp_path / "t.time") == {"wall_s": 12.5, "cpu_s": 11.75}
    with pytest.raises(C.CompareError, match="cannot read"):
        C.read_time(tmp_path / "missing.time")


def test_explanations_must_name_the_largest_differences(kit_lib):
    r = C.compare(OURS, THEIRS, kit_lib, [INV])
    biggest = C.largest(r)
    assert len(biggest) == 3
    assert abs(biggest[0][1].diff) >= abs(biggest[1][1].diff) >= abs(biggest[2][1].diff)
    good = "\n".join(f"### {i + 1}. {C.heading(c, p)}\ntext" for i, (c, p) in enumerate(biggest))
    C.check_explained(good, biggest)
    with pytest.raises(C.CompareError, match="do not name"):
        C.check_explained(good.replace("### 2.", "### 3.", 1), biggest)
    with pytest.raises(C.CompareError, match="do not name"):
        C.check_explained("", biggest)


def test_a_garbled_or_missing_charlib_liberty_fails(tmp_path, kit_lib):
    bad = tmp_path / "theirs.lib"
    bad.write_text(THEIRS.read_text()[:2000])
    with pytest.raises(ValueError, match="garbled"):
        C.compare(OURS, bad, kit_lib, [INV])
    with pytest.raises(ValueError, match="cannot read"):
        C.compare(OURS, tmp_path / "none.lib", kit_lib, [INV])
    with pytest.raises(C.CompareError, match="CharLib wrote no sky130_fd_sc_hd__inv_8"):
        C.compare(OURS, THEIRS, kit_lib, [INV, "sky130_fd_sc_hd__inv_8"])


def test_the_explanations_name_their_cells_on_the_first_line():
    assert C.explained_cells("Cells: a, b\n### 1. x\n") == ["a", "b"]
    with pytest.raises(C.CompareError, match="first line"):
        C.explained_cells("### 1. x\n")
