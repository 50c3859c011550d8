import hashlib
import json

import pytest

from bondbreak.char.cell import Table
from bondbreak.report.eol import ReportInputError, read_summary, table_ratios, write_eol_report

PROFILE, CORNER = "ci", "tt_025C_1v80"
NAME = f"{PROFILE}__{CORNER}"
CELL = "sky130_fd_sc_hd__inv_1"
SLEW_NS, LOAD_PF = [0.01], [0.001, 0.002]
# fresh and aged (ns) on a 1 x 2 grid; cell_fall is 1 ps faster aged at the first load
FRESH = {"cell_rise": [[0.020, 0.040]], "cell_fall": [[0.010, 0.020]],
         "rise_transition": [[0.015, 0.030]], "fall_transition": [[0.012, 0.024]]}
AGED = {"cell_rise": [[0.022, 0.044]], "cell_fall": [[0.009, 0.022]],
        "rise_transition": [[0.016, 0.031]], "fall_transition": [[0.013, 0.025]]}
LEDGER = ("cell,device,model,polarity,mechanism,per_walk,per_walk_unit,mission,mission_unit,dvth_v,"
          "edge_share,hold_share,events,tau_h_s,tau_e_s,tau_c_s,nu,dvth_static_v\n"
          f"{CELL},X0,sky130_fd_pr__nfet_01v8,nmos,HCD,3e-10,V^2 s,2.4e5,V^2 s,0.03,1,0,1,"
          "1.7e-11,5.5e-11,1.2e-10,0.14,0.029\n"
          f"{CELL},X1,sky130_fd_pr__pfet_01v8_hvt,pmos,NBTI,3.8e-7,s,3.0e8,s,0.041,0.006,0.994,2,,,,,\n")


def _liberty(tables):
    groups = "".join(
        f'        {name} ("t") {{\n'
        f'          index_1 ("{", ".join(map(str, SLEW_NS))}");\n'
        f'          index_2 ("{", ".join(map(str, LOAD_PF))}");\n'
        f'          values ({", ".join(chr(34) + ", ".join(map(str, r)) + chr(34) for r in rows)});\n'
        f'        }}\n' for name, rows in tables.items())
    return (f'library ("t") {{\n  cell ("{CELL}") {{\n    pin ("Y") {{\n      direction : "output";\n'
            f'      timing () {{\n        related_pin : "A";\n{groups}      }}\n    }}\n  }}\n}}\n')


def _inputs(tmp_path, ledger=LEDGER):
    build = tmp_path / "build"
    aged = build / "aged" / NAME
    for d in (aged, build / "lib" / "fresh", build / "lib" / "eol", build / "signoff" / "aged"):
        d.mkdir(parents=True)
    if ledger is not None:
        (aged / "ledger.csv").write_text(ledger)
    (build / "lib" / "fresh" / f"{CORNER}.lib").write_text(_liberty(FRESH))
    eol = build / "lib" / "eol" / f"{NAME}.lib"
    eol.write_text(_liberty(AGED))
    noise_ps = 0.1
    # cell_rise is slower aged at every point: no candidate, so no twin point and no noise
    counts = {f"{CELL} A->Y {t}": {"compared": 2, "not_on_fresh_grid": 0,
                                   "noise_ps": noise_ps if t == "cell_fall" else None}
              for t in ("cell_rise", "cell_fall")}
    faster = [{"cell": CELL, "arc": "A->Y", "table": "cell_fall", "slew_ns": 0.01, "load_pf": 0.001,
               "fresh_ns": 0.010, "aged_ns": 0.009, "noise_ns": noise_ps / 1e3}]
    (aged / "compare.json").write_text(json.dumps({"counts": counts, "faster": faster}))
    (aged / "faster.txt").write_text(f"finding:faster:{NAME}:{CELL}:A->Y:cell_fall  aged faster\n")
    (aged / "summary.json").write_text(json.dumps(
        {"command": f"bondbreak char --corner {NAME}", "corner": NAME, "library": str(eol),
         "wall_s": 12.5, "sessions": 3, "simulated": 2, "cells": {CELL: {"error": None}}}))
    (build / "signoff" / "aged" / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "checks": {},
         "inputs": {str(eol): hashlib.sha256(eol.read_bytes()).hexdigest()}}))
    return build, tmp_path / "reports" / f"eol_{NAME}.md"


def _one(slew_ns, fresh_ns, aged_ns):
    return table_ratios(CELL, "A->Y", "cell_fall", Table([slew_ns], [0.001], [[fresh_ns]]),
                        Table([slew_ns], [0.001], [[aged_ns]]))


# ratios 1.10 and 1.25, the two loads given in either order
@pytest.mark.parametrize("fresh, aged, least_pf, greatest_pf",
                         [([[0.020, 0.040]], [[0.022, 0.050]], 0.001, 0.002),
                          ([[0.040, 0.020]], [[0.050, 0.022]], 0.002, 0.001)])
def test_least_and_greatest_ratio_and_their_points(fresh, aged, least_pf, greatest_pf):
    r = table_ratios(CELL, "A->Y", "cell_rise", Table([0.1], LOAD_PF, fresh), Table([0.1], LOAD_PF, aged))
    assert (r.least.ratio, r.least.load_pf) == (pytest.approx(1.10), least_pf)
    assert (r.greatest.ratio, r.greatest.load_pf) == (pytest.approx(1.25), greatest_pf)
    assert r.below == [] and r.not_on_fresh_grid == 0


# floor max(2 ps, 10 % of slew): 2 ps at a 10 ps slew, 10 ps at a 100 ps slew
@pytest.mark.parametrize("slew_ns, fresh_ns, gives_ratio", [(0.01, 0.00199, False), (0.01, 0.00201, True),
                                                            (0.1, 0.0099, False), (0.1, 0.0101, True)])
def test_floor_just_below_and_just_above(slew_ns, fresh_ns, gives_ratio):
    r = _one(slew_ns, fresh_ns, fresh_ns + 0.0005)
    assert (len(r.above), len(r.below)) == ((1, 0) if gives_ratio else (0, 1))
    if not gives_ratio:
        assert r.largest_diff.diff_ps == pytest.approx(0.5)


@pytest.mark.parametrize("fresh_ns", [-0.001, -0.5])
def test_negative_fresh_delay_gives_no_ratio(fresh_ns):
    r = _one(0.01, fresh_ns, fresh_ns - 0.002)
    assert r.above == [] and r.least is None
    assert abs(r.largest_diff.diff_ps) == pytest.approx(2.0)


def test_report_and_histogram(tmp_path):
    build, out = _inputs(tmp_path)
    write_eol_report(build, PROFILE, CORNER, out, "make age on 2025-01-01")
    text = out.read_text()
    assert text.splitlines()[0] == f"# EOL library {NAME}: make age on 2025-01-01; sign-off verdict PASS"
    # cell_fall, both points above the 2 ps floor: 10 ps -> 9 ps (0.9, faster by 1 ps), 20 -> 22 ps (1.1)
    assert "| cell_fall | 2 | 0 | 2 | 0.9000 at (0.01 ns, 0.001 pF) | 1.1000 at (0.01 ns, 0.002 pF) |" in text
    assert "| cell_fall | 2 | 1 | 0 | 1 at (0.01 ns, 0.001 pF), fresh 10.00, aged 9.00 | 0.1 |" in text
    assert "| cell_rise | 2 | 0 | 0 | no point faster | no twin point |" in text
    assert (out.parent / f"eol_{NAME}_ratios.png").stat().st_size > 0
    assert f"](eol_{NAME}_ratios.png)" in text


def test_a_faster_point_in_a_table_without_twin_noise_fails(tmp_path):
    build, out = _inputs(tmp_path)
    path = build / "aged" / NAME / "compare.json"
    data = json.loads(path.read_text())
    data["counts"][f"{CELL} A->Y cell_fall"]["noise_ps"] = None
    path.write_text(json.dumps(data))
    with pytest.raises(ReportInputError, match="no twin noise"):
        write_eol_report(build, PROFILE, CORNER, out, "run")


def test_missing_ledger_fails(tmp_path):
    build, out = _inputs(tmp_path, ledger=None)
    with pytest.raises(FileNotFoundError, match="ledger.csv"):
        write_eol_report(build, PROFILE, CORNER, out, "run")
    assert not out.exists()


def test_garbled_ledger_number_fails_naming_file_and_line(tmp_path):
    build, out = _inputs(tmp_path, ledger=LEDGER.replace(",0.041,", ",0.0x41,"))
    with pytest.raises(ReportInputError, match=r"ledger\.csv:3: dvth_v '0\.0x41'"):
        write_eol_report(build, PROFILE, CORNER, out, "run")
    assert not out.exists()


def test_a_replayed_summary_gives_the_simulating_runs_figures_and_a_garbled_one_fails(tmp_path):
    eol = tmp_path / f"{NAME}.lib"
    base = {"command": "bondbreak age", "corner": NAME, "library": str(eol), "wall_s": 2.0,
            "sessions": 3, "simulated": 0, "cells": {CELL: {"error": None}}}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(dict(base, simulating_run={"wall_s": 400.5, "sessions": 3,
                                                          "simulated": 3, "jobs": 2})))
    run = read_summary(path, NAME, eol)
    assert (run.wall_s, run.sessions, run.simulated) == (400.5, 3, 3)
    path.write_text(json.dumps(base))          # an older summary without it: its own figures
    run = read_summary(path, NAME, eol)
    assert (run.wall_s, run.simulated) == (2.0, 0)
    path.write_text(json.dumps(dict(base, simulating_run={"sessions": 3, "simulated": 3})))
    with pytest.raises(ReportInputError, match="simulating_run: no 'wall_s'"):
        read_summary(path, NAME, eol)
