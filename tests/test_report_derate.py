"""The derate report from tiny inputs: the Tcl against the CSV, the path error against hand figures."""

import json

import pytest

from bondbreak.report.derate import ReportInputError, write_derate_report

PROFILE, CORNER = "ci", "tt_025C_1v80"
NAME = f"{PROFILE}__{CORNER}"
CELL = "sky130_fd_sc_hd__inv_1"
LIBRARY = "bondbreak_t"
SLEW_NS, LOAD_PF = [0.01, 0.1], [0.001, 0.01]
# ns; floor max(2 ps, 10 % of slew): 2 ps at 0.01 ns, 10 ps at 0.1 ns
FRESH = {"cell_rise": [[0.020, 0.040], [0.030, 0.050]], "cell_fall": [[0.010, 0.030], [0.005, 0.025]]}
AGED = {"cell_rise": [[0.021, 0.044], [0.033, 0.060]], "cell_fall": [[0.0098, 0.033], [0.008, 0.026]]}
# rise: ratios 1.05 1.10 1.10 1.20; fall: 0.98 1.10, 5 ps below the 10 ps floor (3 ps slower), 1.04
CSV = ("cell,arc,edge,least_ratio,least_at_slew_ns,least_at_load_pf,greatest_ratio,greatest_at_slew_ns,"
       "greatest_at_load_pf,points_ratio,points_below_floor,below_floor_worst_diff_ps,ratio_at_profile,"
       "early_derate,late_derate,aged_points_not_on_fresh_grid\n"
       f"{CELL},A->Y,rise,1.050000,0.01,0.001,1.200000,0.1,0.01,4,0,0.0000,1.200000,1.000000,1.200000,0\n"
       f"{CELL},A->Y,fall,0.980000,0.01,0.001,1.100000,0.01,0.01,3,1,3.0000,1.040000,0.980000,1.100000,0\n")
TCL = ("# derates\n"
       f"set_timing_derate -late -cell_delay -fall 1.100000 [get_lib_cells {LIBRARY}/{CELL}]\n"
       f"set_timing_derate -early -cell_delay -fall 0.980000 [get_lib_cells {LIBRARY}/{CELL}]\n"
       f"set_timing_derate -late -cell_delay -rise 1.200000 [get_lib_cells {LIBRARY}/{CELL}]\n"
       f"set_timing_derate -early -cell_delay -rise 1.000000 [get_lib_cells {LIBRARY}/{CELL}]\n")


def _liberty(tables):
    groups = "".join(
        f'        {name} ("t") {{\n'
        f'          index_1 ("{", ".join(map(str, SLEW_NS))}");\n'
        f'          index_2 ("{", ".join(map(str, LOAD_PF))}");\n'
        f'          values ({", ".join(chr(34) + ", ".join(map(str, r)) + chr(34) for r in rows)});\n'
        f'        }}\n' for name, rows in tables.items())
    return (f'library ("{LIBRARY}") {{\n  cell ("{CELL}") {{\n    pin ("Y") {{\n'
            f'      direction : "output";\n      timing () {{\n        related_pin : "A";\n{groups}'
            f'      }}\n    }}\n  }}\n}}\n')


POINTS = {"profile": (0.1, 0.01), "min_slew_min_load": (0.01, 0.001), "min_slew_max_load": (0.01, 0.01),
          "max_slew_min_load": (0.1, 0.001), "max_slew_max_load": (0.1, 0.01)}


def _case(build, point, case, lib, derate, gated, sta, spice, err, edge):
    return {"chain": "inv2", "point": point, "slew_ns": POINTS[point][0], "load_pf": POINTS[point][1],
            "case": case, "lib": str(build / "lib" / lib), "derate": derate, "gated": gated,
            "netlists": "aged netlists" if "eol" in lib or derate else "extracted netlists",
            "output_edge": {"rise": "rise", "fall": "fall"},
            "sta_ns": {"rise": sta[0], "fall": sta[1], "rise_sdf": sta[0], "fall_sdf": sta[1]},
            "ngspice_ns": {"rise": spice[0], "fall": spice[1]},
            "error_pct": {"rise": err[0], "fall": err[1]}, "worst_edge": edge,
            "worst_pct": err[0] if edge == "rise" else err[1]}


# EOL: -10 % at the profile's point alone (108/120), -8 % at the grid's corners (110.4/120), so that
# the worst path is one point, not the first of five equal ones
EOL_STA = {True: (0.108, 0.102), False: (0.1104, 0.102)}
EOL_ERRORS = {True: (-10.0, 2.0), False: (-8.0, 2.0)}


def _paths(build, failed=(), drop=0):
    """The timed-path JSON of one chain of two inverters at the five points, with the hand errors
    (STA - ngspice) / ngspice: fresh 105/100 -> +5 % and 98/100 -> -2 % at every point, EOL as
    EOL_ERRORS."""
    entries = []
    for point in POINTS:
        entries += [
            _case(build, point, "fresh", f"fresh/{CORNER}.lib", "", True, (0.105, 0.098),
                  (0.100, 0.100), (5.0, -2.0), "rise"),
            _case(build, point, "eol", f"eol/{NAME}.lib", "", True, EOL_STA[point == "profile"],
                  (0.120, 0.100), EOL_ERRORS[point == "profile"], "rise"),
            _case(build, point, "fresh_derate", f"fresh/{CORNER}.lib",
                  str(build / "derate" / f"{NAME}.tcl"), False, (0.132, 0.112), (0.120, 0.100),
                  (10.0, 12.0), "fall")]
    # the kit's Liberty on the fresh case's ngspice run: 111/100 -> +11 % (beyond the bound, not
    # gated), 93/100 -> -7 %
    entries += [_case(build, point, "kit", f"sky130_fd_sc_hd__{CORNER}.lib", "", False,
                      (0.111, 0.093), (0.100, 0.100), (11.0, -7.0), "rise") for point in POINTS]
    return {"bound_pct": 10.0, "profile_point": {"slew_ns": 0.1, "load_pf": 0.01},
            "cells": [CELL], "not_run": {"nor3_A": ["sky130_fd_sc_hd__nor3_1"]},
            "chains": {"inv2": {"cells": [CELL], "output_edge": {"rise": "rise", "fall": "fall"},
                                "stages": [{"cell": CELL, "pin": "A", "out": "Y", "side": {}}] * 2,
                                "points": {p: {"slew_ns": s, "load_pf": l}
                                           for p, (s, l) in POINTS.items()}}},
            "paths": entries[drop:], "worst": {}, "failed": list(failed)}


def _inputs(tmp_path, csv=CSV, tcl=TCL, paths=True, **kw):
    build = tmp_path / "build"
    for d in ("derate", "paths", "lib/fresh", "lib/eol"):
        (build / d).mkdir(parents=True)
    (build / "lib" / "fresh" / f"{CORNER}.lib").write_text(_liberty(FRESH))
    (build / "lib" / "eol" / f"{NAME}.lib").write_text(_liberty(AGED))
    (build / "derate" / f"{NAME}.csv").write_text(csv)
    (build / "derate" / f"{NAME}.tcl").write_text(tcl)
    if paths:
        (build / "paths" / f"{NAME}.json").write_text(json.dumps(_paths(build, **kw)))
    return build, tmp_path / "reports" / f"derate_{PROFILE}_{CORNER}.md"


def test_report_holds_hand_computed_path_error(tmp_path):
    build, out = _inputs(tmp_path)
    write_derate_report(build, PROFILE, CORNER, out, "make derate on 2025-01-01")
    text = out.read_text()
    assert text.splitlines()[0] == f"# Derates and timed paths, {NAME}: make derate on 2025-01-01"
    # fresh case: STA 105 / 98 ps against ngspice 100 / 100 ps, at each point
    assert ("| inv2 | max_slew_min_load | (0.1 ns, 0.001 pF) | fresh | fresh | extracted netlists | "
            "105.000 | 98.000 | 100.000 | 100.000 | +5.00 | -2.00 | +5.00 (rise) | within |") in text
    assert "the worst -10.00 % (inv2, profile, eol, rise input)" in text
    # the kit's error beside ours, per chain and point; the kit's +11 % gates nothing
    assert "| inv2 | max_slew_min_load | (0.1 ns, 0.001 pF) | +5.00 | -2.00 | +11.00 | -7.00 |" in text
    assert "| kit | kit's own | extracted netlists | 111.000 | 93.000 | 100.000 | 100.000 | +11.00 | " \
           "-7.00 | +11.00 (rise) | figure |" in text
    assert "- nor3_A: not part of this run (nor3_1 not characterised)" in text
    assert ("| fall | 0.9800 at (0.01 ns, 0.001 pF) | 1.1000 at (0.01 ns, 0.01 pF) | 1.0400 | 3 "
            "| 1 (worst 3.00 ps) | 0.980000 | 1.100000 |") in text
    assert (out.parent / f"derate_{PROFILE}_{CORNER}_ratios.png").stat().st_size > 0
    assert f"](derate_{PROFILE}_{CORNER}_ratios.png)" in text


def test_tcl_disagreeing_with_csv_fails(tmp_path):
    build, out = _inputs(tmp_path, tcl=TCL.replace("-rise 1.200000", "-rise 1.190000"))
    with pytest.raises(ReportInputError, match=rf"{NAME}\.tcl: {CELL} -late -rise 1\.190000, but "
                                               rf".*{NAME}\.csv gives 1\.200000"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    assert not out.parent.exists()


def test_missing_paths_json_fails(tmp_path):
    build, out = _inputs(tmp_path, paths=False)
    with pytest.raises(FileNotFoundError, match=rf"paths/{NAME}\.json"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    assert not out.parent.exists()


def test_garbled_csv_number_fails_naming_file_line_and_column(tmp_path):
    build, out = _inputs(tmp_path, csv=CSV.replace(",1.200000,0.1,", ",1.2OO000,0.1,"))
    with pytest.raises(ReportInputError, match=rf"{NAME}\.csv:2: greatest_ratio: '1\.2OO000'"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    assert not out.parent.exists()


def test_failed_run_or_missing_entry_in_paths_json_fails(tmp_path):
    build, out = _inputs(tmp_path, failed=[{"chain": "inv2", "point": "all", "what": "ngspice",
                                            "error": "no crossing"}])
    with pytest.raises(ReportInputError, match="1 timed-path runs failed, the first inv2 at all"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    build, out = _inputs(tmp_path / "b", drop=1)
    with pytest.raises(ReportInputError, match=r"no entry for inv2 profile fresh \(1 missing\)"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    assert not out.parent.exists()


def test_a_chain_of_its_own_point_is_reported_there_and_an_entry_at_a_point_it_lacks_fails(tmp_path):
    # the chain holds a sixth point; its four cases copy the profile's entries there
    build, out = _inputs(tmp_path)
    p = build / "paths" / f"{NAME}.json"
    data = json.loads(p.read_text())
    data["chains"]["inv2"]["points"]["max_slew_20ff"] = {"slew_ns": 0.1, "load_pf": 0.01}
    extra = [dict(e, point="max_slew_20ff") for e in data["paths"] if e["point"] == "profile"]
    p.write_text(json.dumps(dict(data, paths=data["paths"] + extra)))
    write_derate_report(build, PROFILE, CORNER, out, "run")
    assert "| inv2 | max_slew_20ff | (0.1 ns, 0.01 pF) | +5.00 | -2.00 | +11.00 | -7.00 |" in out.read_text()
    # the same entries with the chain's point gone: the entries stand at a point it does not hold
    del data["chains"]["inv2"]["points"]["max_slew_20ff"]
    p.write_text(json.dumps(dict(data, paths=data["paths"] + extra)))
    with pytest.raises(ReportInputError, match="point 'max_slew_20ff' is not one of chain inv2's"):
        write_derate_report(build, PROFILE, CORNER, tmp_path / "r2" / out.name, "run")
    # and the chain's point with no entry there
    data["chains"]["inv2"]["points"]["max_slew_20ff"] = {"slew_ns": 0.1, "load_pf": 0.01}
    p.write_text(json.dumps(data))
    with pytest.raises(ReportInputError, match=r"no entry for inv2 max_slew_20ff fresh \(4 missing\)"):
        write_derate_report(build, PROFILE, CORNER, tmp_path / "r3" / out.name, "run")


def test_path_error_disagreeing_with_its_delays_fails(tmp_path):
    build, out = _inputs(tmp_path)
    p = build / "paths" / f"{NAME}.json"
    data = json.loads(p.read_text())
    data["paths"][3]["error_pct"]["fall"] = -2.5
    p.write_text(json.dumps(data))
    with pytest.raises(ReportInputError, match=r"paths\[3\] \(inv2 min_slew_min_load fresh\)"
                                               r"\.error_pct\.fall: -2.5"):
        write_derate_report(build, PROFILE, CORNER, out, "run")


def test_kit_case_on_another_library_or_gated_fails(tmp_path):
    build, out = _inputs(tmp_path)
    p = build / "paths" / f"{NAME}.json"
    data = json.loads(p.read_text())
    kit = next(i for i, e in enumerate(data["paths"]) if e["case"] == "kit")
    data["paths"][kit]["lib"] = str(build / "lib" / "fresh" / f"{CORNER}.lib")
    p.write_text(json.dumps(data))
    with pytest.raises(ReportInputError, match=rf"paths\[{kit}\].*kit\)\.lib: .*not lib/sky130_fd_sc_hd__{CORNER}\.lib"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    data = json.loads(p.read_text())
    data["paths"][kit]["lib"] = f"/kit/lib/sky130_fd_sc_hd__{CORNER}.lib"
    data["paths"][kit]["gated"] = True
    p.write_text(json.dumps(data))
    with pytest.raises(ReportInputError, match=r"gated: True; the kit case is a figure, not gated"):
        write_derate_report(build, PROFILE, CORNER, out, "run")
    assert not out.parent.exists()


# another timing corner of the profile: rise ratios 1.1 1.15 1.2 1.3 by hand, and no cell_fall
HOT = "tt_100C_1v80"
AGED_HOT = {"cell_rise": [[0.022, 0.046], [0.036, 0.065]]}


def _hot_inputs(build):
    from bondbreak.aging.derate import derates, write_csv
    from bondbreak.liberty.reader import read_tables
    fresh, aged = build / "lib" / "fresh" / f"{HOT}.lib", build / "lib" / "eol" / f"{PROFILE}__{HOT}.lib"
    fresh.write_text(_liberty(FRESH))
    aged.write_text(_liberty(AGED_HOT))
    write_csv(build / "derate" / f"{PROFILE}__{HOT}.csv",
              derates(read_tables(fresh), read_tables(aged), [CELL], 0.1, 0.01))


def test_the_other_corner_sits_beside_this_one_per_arc_and_edge(tmp_path):
    build, out = _inputs(tmp_path)
    _hot_inputs(build)
    write_derate_report(build, PROFILE, CORNER, out, "make derate on 2025-01-01", against=(HOT,))
    text = out.read_text()
    assert f"## The same ageing timed at {HOT}" in text
    # late rise 1.2 here against 1.3 there (0.065 / 0.050); the fall only here
    assert f"| {CELL} | A->Y | rise | 1.2000 | 1.3000 | 1.200000 | 1.300000 | -0.100000 |" in text
    assert f"| {CELL} | A->Y | fall | 1.0400 | - | 1.100000 | - | - |" in text


def test_the_other_corner_reversed_gives_the_difference_the_other_way(tmp_path):
    from bondbreak.report.derate import corner_rows, read_derate_csv
    build, _ = _inputs(tmp_path)
    _hot_inputs(build)
    here = read_derate_csv(build / "derate" / f"{NAME}.csv")
    there = read_derate_csv(build / "derate" / f"{PROFILE}__{HOT}.csv")
    assert corner_rows(here, there)[1][-1] == "-0.100000"
    assert corner_rows(there, here)[1][-1] == "+0.100000"


def test_a_missing_or_wrong_other_corner_csv_fails(tmp_path):
    build, out = _inputs(tmp_path)
    with pytest.raises(FileNotFoundError, match=f"{PROFILE}__{HOT}.csv"):
        write_derate_report(build, PROFILE, CORNER, out, "a run", against=(HOT,))
    _hot_inputs(build)
    csv = build / "derate" / f"{PROFILE}__{HOT}.csv"
    csv.write_text(csv.read_text().replace("1.300000", "1.310000"))
    with pytest.raises(ReportInputError, match="greatest_ratio 1.31"):
        write_derate_report(build, PROFILE, CORNER, out, "a run", against=(HOT,))
    assert not out.exists()
