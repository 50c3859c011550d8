import tomllib
from pathlib import Path

import pytest

from bondbreak.aging import derate
from bondbreak.char.cell import Table
from bondbreak.char.grid import bilinear

CORNERS = tomllib.loads((Path(__file__).parent / "cases/table_corners_differ.toml").read_text())


def one_point(fresh_ns, aged_ns, slew_ns=0.01):
    return Table([slew_ns, 2 * slew_ns], [0.001, 0.002], [[fresh_ns, 1.0], [1.0, 1.0]]), \
        Table([slew_ns, 2 * slew_ns], [0.001, 0.002], [[aged_ns, 1.1], [1.1, 1.1]])


def test_floor_just_below_and_just_above_at_small_slew():
    # at 10 ps slew the floor is 2 ps
    assert not derate.above_floor(0.00199, 0.01)
    assert derate.above_floor(0.00201, 0.01)
    f, a = one_point(0.00199, 0.008)
    r = derate.arc_derate("c", "A->Y", "cell_fall", f, a, 0.015, 0.0015)
    assert (r.below, r.ratios) == (1, 3) and r.below_worst_ps == pytest.approx(6.01)
    f, a = one_point(0.00201, 0.008)
    r = derate.arc_derate("c", "A->Y", "cell_fall", f, a, 0.015, 0.0015)
    assert r.ratios == 4 and r.greatest == pytest.approx(0.008 / 0.00201)


def test_floor_at_large_slew_is_ten_percent_of_it():
    assert not derate.above_floor(0.0099, 0.1)
    assert derate.above_floor(0.0101, 0.1)


def test_a_negative_fresh_delay_never_gives_a_ratio():
    f, a = one_point(-0.0628, -0.0735)
    r = derate.arc_derate("c", "A->Y", "cell_fall", f, a, 0.015, 0.0015)
    assert r.below == 1 and r.least == pytest.approx(1.1) and r.greatest == pytest.approx(1.1)


def test_least_and_greatest_on_unequal_values_in_both_orders():
    idx1, idx2 = [0.01, 0.02], [0.001, 0.002]
    fresh = Table(idx1, idx2, [[0.1, 0.1], [0.1, 0.1]])
    for vals in ([[0.105, 0.112], [0.108, 0.109]], [[0.112, 0.105], [0.109, 0.108]]):
        r = derate.arc_derate("c", "A->Y", "cell_rise", fresh, Table(idx1, idx2, vals), 0.015, 0.0015)
        assert r.least == pytest.approx(1.05) and r.greatest == pytest.approx(1.12)
        assert vals[idx1.index(r.least_at[0])][idx2.index(r.least_at[1])] == 0.105


def test_early_derate_is_at_most_one_when_every_ratio_is_above_one():
    # an instance that aged less than the profile keeps its fresh delay, so -early is at most 1
    idx1, idx2 = [0.01, 0.02], [0.001, 0.002]
    fresh = Table(idx1, idx2, [[0.1, 0.1], [0.1, 0.1]])
    aged = Table(idx1, idx2, [[0.105, 0.112], [0.108, 0.109]])
    r = derate.arc_derate("c", "A->Y", "cell_rise", fresh, aged, 0.015, 0.0015)
    assert r.least == pytest.approx(1.05) and r.early == 1.0 and r.late == pytest.approx(1.12)
    text = derate.tcl_text([r], "lib", "test")
    assert "set_timing_derate -early -cell_delay -rise 1.000000 [get_lib_cells lib/c]" in text
    assert "set_timing_derate -late -cell_delay -rise 1.120000 [get_lib_cells lib/c]" in text
    # a least ratio below 1 is kept as it is
    aged = Table(idx1, idx2, [[0.097, 0.112], [0.108, 0.109]])
    assert derate.arc_derate("c", "A->Y", "cell_rise", fresh, aged, 0.015, 0.0015).early == \
        pytest.approx(0.97)


def test_no_derate_at_or_below_zero():
    idx1, idx2 = [0.01, 0.02], [0.001, 0.002]
    fresh = Table(idx1, idx2, [[0.1, 0.1], [0.1, 0.1]])
    aged = Table(idx1, idx2, [[-0.01, 0.11], [0.11, 0.11]])
    with pytest.raises(derate.DerateError, match="at or below 0"):
        derate.arc_derate("c", "A->Y", "cell_rise", fresh, aged, 0.015, 0.0015)


@pytest.mark.parametrize("x,y", [(0.03, 0.002), (0.12, 0.011), (0.15, 0.015)])
def test_ratio_at_the_profile_point_is_bilinear_in_both_tables(x, y):
    i1, i2, v = CORNERS["index_1"], CORNERS["index_2"], CORNERS["values"]
    # the aged table scales each point by its own factor, so the ratio is no constant
    scale = [[1.10, 1.05, 1.02], [1.08, 1.04, 1.01], [1.20, 1.09, 1.03]]
    aged = [[v[r][c] * scale[r][c] for c in range(3)] for r in range(3)]
    r = derate.arc_derate("c", "A->Y", "cell_rise", Table(i1, i2, v), Table(i1, i2, aged), x, y)
    want = bilinear(i1, i2, aged, x, y) / bilinear(i1, i2, v, x, y)
    assert r.at_profile == pytest.approx(want, rel=1e-12)
    assert r.at_profile != pytest.approx(aged[0][0] / v[0][0])


def test_missing_cell_fails():
    with pytest.raises(derate.DerateError, match="missing"):
        derate.derates({}, {}, ["c"], 0.1, 0.01)


def test_a_non_unate_arc_gets_its_own_row_per_output_edge_and_the_tcl_takes_each_edge_apart():
    # mux2i_2's S: cell_rise and cell_fall both come from S; each output edge is its own row
    fr, ar = one_point(0.10, 0.12)
    ff, af = one_point(0.10, 0.105)
    cell = "sky130_fd_sc_hd__mux2i_2"
    fresh = {cell: {("S", "Y"): {"cell_rise": fr, "cell_fall": ff}}}
    aged = {cell: {("S", "Y"): {"cell_rise": ar, "cell_fall": af}}}
    rows = derate.derates(fresh, aged, [cell], 0.01, 0.001)
    assert [(r.arc, r.edge) for r in rows] == [("S->Y", "rise"), ("S->Y", "fall")]
    assert rows[0].greatest == pytest.approx(1.2) and rows[1].greatest == pytest.approx(1.1)
    tcl = derate.tcl_text(rows, "lib", "test")
    assert "-late -cell_delay -rise 1.200000" in tcl and "-late -cell_delay -fall 1.100000" in tcl
