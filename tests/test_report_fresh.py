import json

import pytest

from bondbreak.report.fresh import arc_errors, kit_medians_pct, kit_medians_per_cell_pct, \
    read_kit_reference, worst_arcs, write_fresh_report

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"


def _item(name, table_ps, ngspice_ps):
    return {"name": f"{CELL}/{CORNER}/{name}", "status": "pass", "table_ps": table_ps,
            "ngspice_ps": ngspice_ps}


# cell_fall: 4 ps of a 5.2 ps bound (0.77) against 1.9 ps of a 2 ps bound (0.95); the second is worst
FALL_GRID = _item("delay/A-Y/fall", 100.0, [104.0, 101.0])    # 104 is the slowest side state
FALL_BETWEEN = _item("delay/A-Y/fall/between", 10.0, [11.9])
OTHERS = [_item("delay/A-Y/rise", 50.0, [50.5]), _item("slew/A-Y/rise", 60.0, [61.0]),
          _item("slew/A-Y/fall/between", 70.0, [69.0]),
          {"name": f"{CELL}/{CORNER}/capacitance/A", "status": "pass", "text": "2 fF"}]

# own/kit per table: 10 %, 4 %, 3 %, 25 %; median of all four is (4 + 10) / 2 = 7 %
CSV = ("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
       f"{CELL},A-Y,combinational,cell_rise,0 0,110,100\n"
       f"{CELL},A-Y,combinational,cell_fall,0 0,96,100\n"
       f"{CELL},A-Y,combinational,rise_transition,0 0,103,100\n"
       f"{CELL},A-Y,combinational,fall_transition,0 0,50,40\n")

PROBE = {"error_ps": 1.0, "table_ps": 100.0, "direct_ps": 101.0, "slew_ns": 0.1, "load_pf": 0.01,
         "of_bound": 0.2}
TEMPLATE = "build/extracted/{cell}.spice"
INDEX_1 = [0.01, 0.0150012345, 0.5, 1.5]
SUMMARY = {"command": "bondbreak char --corner tt_025C_1v80", "corner": CORNER, "netlist": TEMPLATE,
           "wall_s": 12.5, "sessions": 4, "simulated": 2,
           "cells": {CELL: {"error": None, "capacitance_pf": {"A": {"rise": 0.00205, "fall": 0.00204}},
                            "arcs": [{"arc": "A->Y", "refinements": 1, "grid": [4, 13],
                                      "index_1": INDEX_1, "probe_worst": {"cell_rise": PROBE},
                                      "sense": "negative_unate",
                                      "slowest_states": {"cell_rise": {"A fall": 52},
                                                         "cell_fall": {"A rise": 52}}}]}}}


def _report(items, kinds=("extracted",)):
    """Signoff's report with the kit median figure and reference item of each netlist kind in `kinds`."""
    return {"verdict": "PASS",
            "figures": {f"kit_median_error_{CORNER}_{k}_pct": 7.0 for k in kinds},
            "checks": {"arcs": {"items": items},
                       "reference": {"items": [{"name": f"{CORNER}/{k}", "status": "pass",
                                                "text": "7 % (at most N)"} for k in kinds]}}}


ALL_ARCS = [FALL_GRID, FALL_BETWEEN] + OTHERS


def _inputs(tmp_path, report=None, csv=CSV, summary=SUMMARY):
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    if report is not None:
        (signoff / "report.json").write_text(json.dumps(report))
    (signoff / "models" / f"reference.{CORNER}.csv").write_text(csv)
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary))
    return signoff, path, tmp_path / "reports" / f"fresh_{CORNER}.md"


def _with_netlist(netlist):
    return {**SUMMARY, "netlist": netlist}


@pytest.mark.parametrize("fall", [[FALL_GRID, FALL_BETWEEN], [FALL_BETWEEN, FALL_GRID]])
def test_worst_cell_fall_is_the_largest_share_of_the_bound_in_either_order(fall):
    worst = worst_arcs(arc_errors(_report(fall + OTHERS), CORNER, "r"), "r")
    assert worst["cell_fall"].name.endswith("delay/A-Y/fall/between")
    assert worst["cell_fall"].error_ps == pytest.approx(1.9)
    assert worst["cell_fall"].of_bound == pytest.approx(0.95)


def test_the_slowest_side_state_is_the_reference_in_either_order():
    (e,) = arc_errors(_report([FALL_GRID]), CORNER, "r")
    assert (e.ngspice_ps, e.error_ps, e.between) == (104.0, 4.0, False)
    # mux2i_2's S: one side state 72 ps, the slowest 166 ps; the table holds the slowest
    for values in ([71.9, 166.2], [166.2, 71.9]):
        (e,) = arc_errors(_report([_item("delay/S-Y/fall", 166.3, values)]), CORNER, "r")
        assert e.ngspice_ps == 166.2 and e.error_ps == pytest.approx(0.1)


def test_report_medians_and_histogram(tmp_path):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS))
    medians = kit_medians_pct(read_kit_reference(signoff / "models" / f"reference.{CORNER}.csv"), "c")
    assert medians["all"] == pytest.approx(7.0)
    assert medians["fall_transition"] == pytest.approx(25.0)
    write_fresh_report(signoff, summary, out, CORNER, "bondbreak report, 2025-01-01")
    text = out.read_text()
    assert text.splitlines()[0] == (f"# Fresh library {CORNER}: bondbreak report, 2025-01-01; "
                                    "sign-off verdict PASS")
    assert "| cell_fall | 2 (0 not pass) | sky130_fd_sc_hd__inv_1 | A-Y | between points |" in text
    # one cell: its row and the all-cells row are the per-table medians 10, 4, 3, 25 and 7 overall
    assert f"| {CELL} | 4 | 10.000 | 4.000 | 3.000 | 25.000 | 7.000 |" in text
    assert "| all cells | 4 | 10.000 | 4.000 | 3.000 | 25.000 | 7.000 |" in text
    assert "## Findings" not in text
    assert (out.parent / f"fresh_{CORNER}_errors.png").stat().st_size > 0
    assert f"](fresh_{CORNER}_errors.png)" in text


def test_missing_report_json_fails(tmp_path):
    signoff, summary, out = _inputs(tmp_path, report=None)
    with pytest.raises(FileNotFoundError, match="report.json"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


def test_garbled_number_in_csv_fails_naming_file_and_line(tmp_path):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS), csv=CSV.replace(",96,", ",9x6,"))
    with pytest.raises(ValueError, match=rf"reference\.{CORNER}\.csv:3: own_ps '9x6'"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


def test_report_without_arcs_check_fails(tmp_path):
    report = _report([])
    del report["checks"]["arcs"]
    signoff, summary, out = _inputs(tmp_path, report)
    with pytest.raises(ValueError, match="no 'arcs'"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


@pytest.mark.parametrize("kind, netlist, bound, words", [
    ("extracted", TEMPLATE, 10, "the kit layouts extracted by `signoff extract` (C only)"),
    ("plain", None, 25, "the kit's plain netlists")])
def test_extracted_and_plain_each_read_with_their_own_bound(tmp_path, kind, netlist, bound, words):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS, (kind,)), summary=_with_netlist(netlist))
    write_fresh_report(signoff, summary, out, CORNER, "run")
    text = out.read_text()
    assert (f"kit_median_error_{CORNER}_{kind}_pct; the specification's bound for {kind} netlists "
            f"is {bound} %); signoff's item {CORNER}/{kind} is pass") in text
    assert f"characterised on {words}." in text
    assert ("`build/extracted/{cell}.spice`" if netlist else "null (the kit's plain netlist)") in text


@pytest.mark.parametrize("kinds", [("extracted", "plain"), ()])
def test_both_kit_median_figures_or_neither_fails(tmp_path, kinds):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS, kinds))
    with pytest.raises(ValueError, match=r"report\.json: figures holds \d of .* not exactly one"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


@pytest.mark.parametrize("kind, netlist", [("extracted", None), ("plain", TEMPLATE)])
def test_summary_netlist_disagreeing_with_signoffs_kind_fails(tmp_path, kind, netlist):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS, (kind,)), summary=_with_netlist(netlist))
    with pytest.raises(ValueError, match=rf"summary\.json has netlist .* judges .*_{kind}_pct"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


# Two cells, kit_ps 100 (one row 40), so |own - kit| / |kit| in % is |own - 100|; every value differs.
#   inv_1 cell_rise        1, 12, 8  -> 8  (the median is last)
#         cell_fall        2         -> 2
#         rise_transition  3, 6      -> 4.5
#         fall_transition  25 (50 against 40) -> 25
#         all: 1 2 3 6 8 12 25      -> 6
#   inv_8 cell_rise        22        -> 22
#         cell_fall        10, 14, 7 -> 10 (the median is first)
#         rise_transition  20, 16    -> 18
#         fall_transition  5         -> 5
#         all: 5 7 10 14 16 20 22   -> 14
#   all cells: cell_rise 1 8 12 22 -> 10; cell_fall 2 7 10 14 -> 8.5; rise_transition 3 6 16 20 -> 11;
#         fall_transition 5 25 -> 15; all 1 2 3 5 6 7 8 10 12 14 16 20 22 25 -> (8 + 10) / 2 = 9
INV_8 = "sky130_fd_sc_hd__inv_8"
TWO_CELLS = "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(
    f"{c},A-Y,combinational,{t},0 {i},{own},{kit}\n" for i, (c, t, own, kit) in enumerate([
        (CELL, "cell_rise", 101, 100), (CELL, "cell_rise", 88, 100), (CELL, "cell_rise", 108, 100),
        (CELL, "cell_fall", 98, 100), (CELL, "rise_transition", 97, 100),
        (CELL, "rise_transition", 106, 100), (CELL, "fall_transition", 50, 40),
        (INV_8, "cell_rise", 122, 100), (INV_8, "cell_fall", 110, 100), (INV_8, "cell_fall", 86, 100),
        (INV_8, "cell_fall", 107, 100), (INV_8, "rise_transition", 120, 100),
        (INV_8, "rise_transition", 84, 100), (INV_8, "fall_transition", 95, 100)]))


def test_kit_medians_per_cell_and_over_all_cells_against_hand_worked_values(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(TWO_CELLS)
    entries = read_kit_reference(path)
    order = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "all")
    per_cell = kit_medians_per_cell_pct(entries, "c")
    assert list(per_cell) == [CELL, INV_8]
    assert [per_cell[CELL][k] for k in order] == pytest.approx([8, 2, 4.5, 25, 6])
    assert [per_cell[INV_8][k] for k in order] == pytest.approx([22, 10, 18, 5, 14])
    assert [kit_medians_pct(entries, "c")[k] for k in order] == pytest.approx([10, 8.5, 11, 15, 9])


def test_index_1_is_printed_per_arc_and_an_arc_without_it_fails(tmp_path):
    signoff, summary, out = _inputs(tmp_path / "a", _report(ALL_ARCS))
    write_fresh_report(signoff, summary, out, CORNER, "run")
    assert "| A->Y | 4 x 13 | 0.01, 0.015, 0.5, 1.5 | 1 |" in out.read_text()   # 4 significant digits
    arc = {k: v for k, v in SUMMARY["cells"][CELL]["arcs"][0].items() if k != "index_1"}
    bad = {**SUMMARY, "cells": {CELL: {**SUMMARY["cells"][CELL], "arcs": [arc]}}}
    signoff, summary, out = _inputs(tmp_path / "b", _report(ALL_ARCS), summary=bad)
    with pytest.raises(ValueError, match=r"arcs\[0\]: no 'index_1'"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


def test_slowest_side_state_is_the_most_frequent_in_either_order_and_garbled_fails(tmp_path):
    states = [{"B=0, A rise": 30, "B=1, A rise": 22}, {"B=1, A rise": 22, "B=0, A rise": 30}]
    for k, counts in enumerate(states):
        arc = {**SUMMARY["cells"][CELL]["arcs"][0], "slowest_states": {"cell_fall": counts}}
        summ = {**SUMMARY, "cells": {CELL: {**SUMMARY["cells"][CELL], "arcs": [arc]}}}
        signoff, summary, out = _inputs(tmp_path / str(k), _report(ALL_ARCS), summary=summ)
        write_fresh_report(signoff, summary, out, CORNER, "run")
        assert "| cell_fall | B=0, A rise | 30 of 52 | 2 |" in out.read_text()
    for k, bad in enumerate(({}, {"cell_fall": {}}, {"cell_fall": {"A rise": "many"}},
                             {"delay": {"A rise": 1}})):
        arc = {**SUMMARY["cells"][CELL]["arcs"][0], "slowest_states": bad}
        summ = {**SUMMARY, "cells": {CELL: {**SUMMARY["cells"][CELL], "arcs": [arc]}}}
        signoff, summary, out = _inputs(tmp_path / f"bad{k}", _report(ALL_ARCS), summary=summ)
        with pytest.raises(ValueError, match="slowest_states"):
            write_fresh_report(signoff, summary, out, CORNER, "run")
        assert not out.exists()


@pytest.mark.parametrize("text", [None, " \n"])
def test_a_missing_or_empty_findings_file_fails_before_writing(tmp_path, text):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS))
    findings = tmp_path / "findings.md"
    if text is not None:
        findings.write_text(text)
    with pytest.raises(ValueError, match="findings file .*findings.md (does not exist|is empty)"):
        write_fresh_report(signoff, summary, out, CORNER, "run", findings=findings)
    assert not out.exists() and not (out.parent / f"fresh_{CORNER}_errors.png").exists()


def test_findings_end_the_report_verbatim_with_headings_one_level_down(tmp_path):
    signoff, summary, out = _inputs(tmp_path, _report(ALL_ARCS))
    findings = tmp_path / "findings.md"
    findings.write_text("# inv_8 cell_fall\n\nThe probe split one interval.\n\n```\n# not a heading\n```\n")
    write_fresh_report(signoff, summary, out, CORNER, "run", findings=findings)
    text = out.read_text()
    assert text.endswith("## Findings\n\n## inv_8 cell_fall\n\nThe probe split one interval.\n\n"
                         "```\n# not a heading\n```\n")


def test_worst_arc_per_cell_and_table_in_both_orders():
    from bondbreak.report.fresh import ArcError, worst_arcs_per_cell
    small = ArcError("cell_fall", CELL, "A->Y", False, 100.0, 101.0, "pass", "a")
    large = ArcError("cell_fall", CELL, "B->Y", True, 100.0, 104.0, "pass", "b")
    other = ArcError("cell_fall", INV_8, "A->Y", False, 100.0, 100.5, "pass", "c")
    for errors in ([small, large, other], [large, small, other], [other, large, small]):
        worst = worst_arcs_per_cell(errors)
        assert worst[(CELL, "cell_fall")] is large and worst[(INV_8, "cell_fall")] is other
