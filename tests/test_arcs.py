import tomllib
from pathlib import Path

import pytest

from bondbreak.char import boolexpr
from bondbreak.char.arcs import (Session, cell_arcs, combinational_arcs, pin_senses, slowest, slowest_of,
                                 state_label)
from bondbreak.kit import catalogue

CASES = tomllib.loads((Path(__file__).parent / "cases/functions.toml").read_text())


def test_inverter_has_one_negative_unate_arc_with_both_edges():
    inv = catalogue.load()["sky130_fd_sc_hd__inv_1"]
    (arc,) = cell_arcs(inv)
    assert (arc.related_pin, arc.pin, arc.timing_sense) == ("A", "Y", "negative_unate")
    assert {(s.input_edge, s.output_edge) for s in arc.sessions} == {("rise", "fall"), ("fall", "rise")}
    assert all(s.side == () for s in arc.sessions)


@pytest.mark.parametrize("name", sorted(CASES))
def test_functions_from_cases(name):
    case = CASES[name]
    arcs = combinational_arcs(case["inputs"], "Y", case["function"])
    assert {a.related_pin for a in arcs} == set(case["arcs"])
    for pin, (sense, sides) in case["arcs"].items():
        groups = [a for a in arcs if a.related_pin == pin]
        assert pin_senses(arcs, pin) == sense
        # a non-unate input is two groups, positive then negative; a unate one is one group
        assert [a.timing_sense for a in groups] == (
            ["positive_unate", "negative_unate"] if sense == "non_unate" else [sense])
        assert all(a.split == (sense == "non_unate") for a in groups)
        sessions = [s for a in groups for s in a.sessions]
        got = {s.side for s in sessions}
        assert got == {tuple(tuple(p) for p in side) for side in sides}
        # every sensitising side state is simulated for both input edges, in one group only
        assert len(sessions) == 2 * len(sides)


def test_non_unate_sessions_give_each_output_edge_from_both_input_edges():
    arcs = combinational_arcs(["A", "B"], "Y", "A^B")
    pos, neg = [x for x in arcs if x.related_pin == "A"]
    assert {(s.input_edge, s.output_edge) for s in pos.sessions} == {("rise", "rise"), ("fall", "fall")}
    assert {(s.input_edge, s.output_edge) for s in neg.sessions} == {("rise", "fall"), ("fall", "rise")}
    assert (pos.name, neg.name) == ("A->Y[positive_unate]", "A->Y[negative_unate]")
    assert pos.key == ("A", "Y[positive_unate]")


def test_a_unate_arc_is_named_by_its_pins_alone():
    (a, b) = combinational_arcs(["A", "B"], "Y", "!(A&B)")
    assert (a.name, a.key, a.split) == ("A->Y", ("A", "Y"), False)


def test_mux2i_select_gives_both_output_edges_from_both_input_edges():
    mux = catalogue.load()["sky130_fd_sc_hd__mux2i_2"]
    pos, neg = [a for a in cell_arcs(mux) if a.related_pin == "S"]
    assert (pos.timing_sense, neg.timing_sense) == ("positive_unate", "negative_unate")
    got = {(s.input_edge, s.output_edge, s.side) for s in neg.sessions}
    # A0 = 0, A1 = 1: Y = !A0 at S = 0 (high) and !A1 at S = 1 (low), so S rising makes Y fall
    assert got == {("rise", "fall", (("A0", 0), ("A1", 1))), ("fall", "rise", (("A0", 0), ("A1", 1)))}
    got = {(s.input_edge, s.output_edge, s.side) for s in pos.sessions}
    assert got == {("rise", "rise", (("A0", 1), ("A1", 0))), ("fall", "fall", (("A0", 1), ("A1", 0)))}


def test_a2bb2oi_senses_from_the_catalogue():
    cell = catalogue.load()["sky130_fd_sc_hd__a2bb2oi_1"]
    senses = {a.related_pin: a.timing_sense for a in cell_arcs(cell)}
    assert senses == {"A1_N": "positive_unate", "A2_N": "positive_unate",
                      "B1": "negative_unate", "B2": "negative_unate"}


def test_liberty_operators_and_precedence():
    t = boolexpr.parse("A | B & !C ^ D'")
    # | loosest, then ^, then &; ' and ! bind tightest
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    want = a or ((b and not c) != (not d))
                    assert boolexpr.evaluate(t, dict(A=a, B=b, C=c, D=d)) == bool(want)


@pytest.mark.parametrize("bad", ["", "A &", "(A | B", "A $ B", "!"])
def test_garbled_function_fails(bad):
    with pytest.raises(boolexpr.FunctionError):
        boolexpr.parse(bad)


def test_function_naming_a_pin_that_is_not_an_input_fails():
    with pytest.raises(boolexpr.FunctionError, match="not inputs"):
        combinational_arcs(["A"], "Y", "!(A&B)")


def test_slowest_side_state_picks_the_largest_in_both_orders():
    s1 = Session("rise", "fall", (("B", 0),))
    s2 = Session("rise", "fall", (("B", 1),))
    assert slowest({s1: 0.120, s2: 0.135}) == 0.135
    assert slowest({s2: 0.135, s1: 0.120}) == 0.135
    assert slowest({s1: 0.135, s2: 0.120}) == 0.135
    # negative delays (large slew, small load): the largest is still the slowest
    assert slowest({s1: -0.063, s2: -0.070}) == -0.063
    assert slowest({s2: -0.070, s1: -0.063}) == -0.063


def test_slowest_of_three_side_states_names_the_slowest_in_any_order():
    s = [Session("rise", "fall", (("A2_N", 0), ("B1", b1), ("B2", b2))) for b1, b2 in ((0, 0), (0, 1), (1, 0))]
    vals = [0.101, 0.117, 0.109]
    for order in ((0, 1, 2), (2, 1, 0), (1, 0, 2), (0, 2, 1)):
        got = slowest_of({s[k]: vals[k] for k in order})
        assert got == (s[1], 0.117)
    # the largest wins wherever it stands
    assert slowest_of({s[0]: 0.2, s[1]: 0.1, s[2]: 0.15})[0] == s[0]
    assert slowest_of({s[0]: 0.1, s[1]: 0.15, s[2]: 0.2})[0] == s[2]
    assert state_label(s[1], "A1_N") == "A2_N=0 B1=0 B2=1, A1_N rise"
    assert state_label(Session("fall", "rise", ()), "A") == "A fall"


def test_slowest_with_a_missing_value_fails():
    s1 = Session("rise", "fall", (("B", 0),))
    s2 = Session("rise", "fall", (("B", 1),))
    with pytest.raises(ValueError):
        slowest({s1: 0.1, s2: None})
    with pytest.raises(ValueError):
        slowest({})


def test_catalogue_has_the_six_cells_of_the_brief():
    cells = catalogue.load()
    assert {c.split("__")[1] for c in cells} == {
        "inv_1", "inv_8", "nor3_1", "a2bb2oi_1", "mux2i_2", "ebufn_2"}
    assert cells["sky130_fd_sc_hd__ebufn_2"].outputs[0].three_state == "(TE_B)"
    assert pin_senses(cell_arcs(cells["sky130_fd_sc_hd__mux2i_2"]), "S") == "non_unate"


def test_garbled_catalogue_fails(tmp_path):
    bad = tmp_path / "cells.toml"
    bad.write_text('[pg_pins]\nVGND = {}\n[cells.x]\ninputs = ["A"]\n')
    with pytest.raises(ValueError, match="cell x"):
        catalogue.load(bad)
    bad.write_text("[cells.x\n")
    with pytest.raises(ValueError):
        catalogue.load(bad)


def test_the_sense_of_a_pin_without_an_arc_fails():
    arcs = combinational_arcs(["A", "B"], "Y", "!A&(B|!B)")
    assert pin_senses(arcs, "A") == "negative_unate"
    with pytest.raises(ValueError, match="no arc"):
        pin_senses(arcs, "B")


def test_when_and_sdf_cond_of_a_side_state():
    from bondbreak.char.arcs import sdf_cond_text, when_text
    side = (("A1", 1), ("S", 0))
    assert when_text(side) == "A1&!S"
    assert sdf_cond_text(side) == "A1 == 1'b1 && S == 1'b0"
    with pytest.raises(ValueError):
        when_text(())


def test_three_state_arcs_of_ebufn():
    cell = catalogue.load()["sky130_fd_sc_hd__ebufn_2"]
    arcs = {(a.related_pin, a.timing_type): a for a in cell_arcs(cell)}
    assert set(arcs) == {("A", "combinational"), ("TE_B", "three_state_enable"),
                         ("TE_B", "three_state_disable")}
    a_z = arcs[("A", "combinational")]
    # A -> Z only while TE_B = 0: no session with the driver off
    assert a_z.timing_sense == "positive_unate"
    assert {s.side for s in a_z.sessions} == {(("TE_B", 0),)}
    en, dis = arcs[("TE_B", "three_state_enable")], arcs[("TE_B", "three_state_disable")]
    # as the kit writes them: enable negative_unate (TE_B falls), disable positive_unate (TE_B rises)
    assert (en.timing_sense, dis.timing_sense) == ("negative_unate", "positive_unate")
    # enable: Z goes to A's level; disable: rise is 0 -> Z (A = 0), fall is 1 -> Z (A = 1)
    assert {(s.input_edge, s.output_edge, s.side) for s in en.sessions} == {
        ("fall", "rise", (("A", 1),)), ("fall", "fall", (("A", 0),))}
    assert {(s.input_edge, s.output_edge, s.side) for s in dis.sessions} == {
        ("rise", "rise", (("A", 0),)), ("rise", "fall", (("A", 1),))}
    assert en.key == ("TE_B", "Z[three_state_enable]") and dis.name == "TE_B->Z[three_state_disable]"


def test_an_output_enabled_by_a_high_pin_swaps_the_edges_and_senses():
    from bondbreak.char.arcs import three_state_arcs
    arcs = {a.timing_type: a for a in three_state_arcs(["A", "OE"], "Z", "A", "!OE")}
    assert (arcs["three_state_enable"].timing_sense, arcs["three_state_disable"].timing_sense) == (
        "positive_unate", "negative_unate")
    assert {s.input_edge for s in arcs["three_state_enable"].sessions} == {"rise"}
    assert {s.input_edge for s in arcs["three_state_disable"].sessions} == {"fall"}


def test_a_three_state_naming_a_pin_that_is_not_an_input_fails():
    from bondbreak.char.arcs import three_state_arcs
    with pytest.raises(boolexpr.FunctionError, match="not inputs"):
        three_state_arcs(["A"], "Z", "A", "TE_B")


def test_when_groups_only_where_an_output_edge_has_two_states():
    from bondbreak.char.arcs import needs_when
    cells = catalogue.load()
    arcs = {a.name: a for c in ("sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__ebufn_2",
                                "sky130_fd_sc_hd__nor3_1") for a in cell_arcs(cells[c])}
    assert needs_when(arcs["A0->Y"])                              # A1 either: two states per edge
    assert not needs_when(arcs["S->Y[positive_unate]"])           # one state
    assert not needs_when(arcs["TE_B->Z[three_state_enable]"])    # rise from A = 1, fall from A = 0
    assert not needs_when(arcs["A->Y"])                           # nor3_1: B = C = 0 only
