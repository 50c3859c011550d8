"""The fresh report from tiny signoff and summary inputs: worst arc per table, kit median, failures."""

import json

import pytest

from bondbreak.report.fresh import arc_errors, kit_medians_pct, read_kit_reference, worst_arcs, \
    write_fresh_report

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"


def _item(name, table_ps, ngspice_ps):
    return {"name": f"{CELL}/{CORNER}/{name}", "status": "pass", "table_ps": table_ps,
            "ngspice_ps": ngspice_ps}


# cell_fall: 4 ps of a 5.2 ps bound (0.77) against 1.9 ps of a 2 ps bound (0.95); the second is worst
FALL_GRID = _item("delay/A-Y/fall", 100.0, [104.0, 101.0])    # 104 is furthest from 100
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
SUMMARY = {"command": "bondbreak char --corner tt_025C_1v80", "corner": CORNER, "wall_s": 12.5,
           "sessions": 4, "simulated": 2,
           "cells": {CELL: {"error": None, "capacitance_pf": {"A": {"rise": 0.00205, "fall": 0.00204}},
                            "arcs": [{"arc": "A->Y", "refinements": 1, "grid": [14, 13],
                                      "probe_worst": {"cell_rise": PROBE}}]}}}


def _report(items):
    return {"verdict": "PASS", "figures": {f"kit_median_error_{CORNER}_plain_pct": 7.0},
            "checks": {"arcs": {"items": items},
                       "reference": {"items": [{"name": f"{CORNER}/plain", "status": "pass",
                                                "text": "7 % (at most 25)"}]}}}


def _inputs(tmp_path, report=None, csv=CSV):
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    if report is not None:
        (signoff / "report.json").write_text(json.dumps(report))
    (signoff / "models" / f"reference.{CORNER}.csv").write_text(csv)
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps(SUMMARY))
    return signoff, summary, tmp_path / "reports" / f"fresh_{CORNER}.md"


@pytest.mark.parametrize("fall", [[FALL_GRID, FALL_BETWEEN], [FALL_BETWEEN, FALL_GRID]])
def test_worst_cell_fall_is_the_largest_share_of_the_bound_in_either_order(fall):
    worst = worst_arcs(arc_errors(_report(fall + OTHERS), CORNER, "r"), "r")
    assert worst["cell_fall"].name.endswith("delay/A-Y/fall/between")
    assert worst["cell_fall"].error_ps == pytest.approx(1.9)
    assert worst["cell_fall"].of_bound == pytest.approx(0.95)


def test_ngspice_value_furthest_from_the_table_is_used():
    (e,) = arc_errors(_report([FALL_GRID]), CORNER, "r")
    assert (e.ngspice_ps, e.error_ps, e.between) == (104.0, 4.0, False)


def test_report_medians_and_histogram(tmp_path):
    signoff, summary, out = _inputs(tmp_path, _report([FALL_GRID, FALL_BETWEEN] + OTHERS))
    medians = kit_medians_pct(read_kit_reference(signoff / "models" / f"reference.{CORNER}.csv"), "c")
    assert medians["all"] == pytest.approx(7.0)
    assert medians["fall_transition"] == pytest.approx(25.0)
    write_fresh_report(signoff, summary, out, CORNER, "bondbreak report, 2025-01-01")
    text = out.read_text()
    assert text.splitlines()[0] == (f"# Fresh library {CORNER}: bondbreak report, 2025-01-01; "
                                    "sign-off verdict PASS")
    assert "| cell_fall | 2 (0 not pass) | sky130_fd_sc_hd__inv_1 | A-Y | between points |" in text
    assert "| all four, from the CSV | 4 | 7.000 |" in text
    assert (out.parent / f"fresh_{CORNER}_errors.png").stat().st_size > 0
    assert f"](fresh_{CORNER}_errors.png)" in text


def test_missing_report_json_fails(tmp_path):
    signoff, summary, out = _inputs(tmp_path, report=None)
    with pytest.raises(FileNotFoundError, match="report.json"):
        write_fresh_report(signoff, summary, out, CORNER, "run")
    assert not out.exists()


def test_garbled_number_in_csv_fails_naming_file_and_line(tmp_path):
    signoff, summary, out = _inputs(tmp_path, _report([FALL_GRID, FALL_BETWEEN] + OTHERS),
                                    csv=CSV.replace(",96,", ",9x6,"))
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
