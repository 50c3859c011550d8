from pathlib import Path

import pytest

from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import parse_corner
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit

INV = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8"]


def test_missing_netlists_leave_every_cell_out_with_its_error(tmp_path):
    kit = open_kit()
    header = read_header(kit.liberty("tt_025C_1v80"), INV)
    ch = Characteriser(kit, header, parse_corner("tt_025C_1v80"), tmp_path, 1,
                       netlist=str(tmp_path / "none" / "{cell}.sp"))
    cells = catalogue.load()
    results = ch.characterise([cells[n] for n in INV])
    assert [r.name for r in results] == INV
    assert all(r.error and "none" in r.error for r in results)
    assert all(r.arcs == [] for r in results)
    assert ch.sessions == 0


def test_a_cell_without_kit_axes_is_left_out(tmp_path):
    kit = open_kit()
    header = read_header(kit.liberty("tt_025C_1v80"), INV[:1])
    ch = Characteriser(kit, header, parse_corner("tt_025C_1v80"), tmp_path, 1,
                       netlist=str(tmp_path / "none" / "{cell}.sp"))
    (r,) = ch.characterise([catalogue.load()[INV[1]]])
    assert r.error.startswith("plan: no axes")


def test_pin_capacitance_takes_the_largest_side_state_per_edge_in_any_order():
    from bondbreak.char import pincap
    a, b = (("B", 0), ("C", 0)), (("B", 1), ("C", 0))
    for by_state in ({a: {"rise": 2.0e-3, "fall": 2.6e-3}, b: {"rise": 2.4e-3, "fall": 2.1e-3}},
                     {b: {"rise": 2.4e-3, "fall": 2.1e-3}, a: {"rise": 2.0e-3, "fall": 2.6e-3}}):
        assert pincap.largest(by_state) == {"rise": 2.4e-3, "fall": 2.6e-3}
    with pytest.raises(ValueError, match="no side state"):
        pincap.largest({})
    with pytest.raises(ValueError, match="no fall"):
        pincap.largest({a: {"rise": 2.0e-3}})


def test_a_cell_keeps_its_first_failure_by_round_then_kind_then_arc_whatever_ended_first():
    from bondbreak.char.cell import first_failure
    failures = [((1, 0, 0, 1), "round 1, arc 0"), ((0, 0, 2, 0), "round 0, arc 2"),
                ((0, 1, 0, 0), "round 0 probe"), ((0, 0, 1, 3), "round 0, arc 1")]
    assert first_failure(failures) == "round 0, arc 1"
    assert first_failure(list(reversed(failures))) == "round 0, arc 1"
    assert first_failure([((3, 1, 0, 0), "probe"), ((3, 0, 4, 0), "session")]) == "session"
    assert first_failure([((3, 0, 4, 0), "session"), ((3, 1, 0, 0), "probe")]) == "session"
