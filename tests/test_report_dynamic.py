import json
from pathlib import Path

import pytest

from bondbreak.cli import main
from bondbreak.report.dynamic import ReportInputError, write_dynamic_report

CASES = Path(__file__).parent / "cases" / "report_dynamic"
PROFILE, CORNER = "dynamic_past_knee", "tt_025C_1v80"
NAME = f"{PROFILE}__{CORNER}"
INV, A2BB = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a2bb2oi_1"
X0_TIMES = "1.7e-11,5.4666667e-11,1.20666667e-10,0.140883978"   # inv_1 X0 in ledger.csv


def _build(where, case="inv_1", edit=None, ledger=None):
    """An aged folder holding the case's dynamic.json and ledger.csv, each changed as asked."""
    folder = where / "build" / "aged" / NAME
    folder.mkdir(parents=True)
    data = json.loads((CASES / case / "dynamic.json").read_text())
    if edit:
        edit(data)
    (folder / "dynamic.json").write_text(json.dumps(data))
    text = (CASES / case / "ledger.csv").read_text()
    (folder / "ledger.csv").write_text(ledger(text) if ledger else text)
    return where / "build", where / "reports" / f"dynamic_{PROFILE}.md"


def _row(text, *first):
    """The cells of the table row that begins with `first`."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[:len(first)] == list(first):
            return cells
    raise AssertionError(f"no row beginning {first}")


def _x0(data):
    return data["devices"][0]


# inv_1 X0 against a hand calculation from its figures
def test_nu_shift_change_and_delay_change_of_inv_1_against_the_json(tmp_path):
    build, out = _build(tmp_path)
    write_dynamic_report(build, PROFILE, CORNER, out, "test run")
    text = out.read_text()
    d = _x0(json.loads((CASES / "inv_1" / "dynamic.json").read_text()))

    row = _row(text, INV, "X0")
    assert [float(x) for x in row[2:6]] == pytest.approx([17.0, 54.667, 120.667, 17.0 / 120.666667],
                                                         abs=1e-3)
    assert float(row[5]) == pytest.approx(0.14088, abs=1e-4)
    # 57.424 mV over 40.974 mV
    assert float(row[9]) == pytest.approx((d["dvth_v"] / d["dvth_static_v"] - 1) * 100, abs=0.01)
    assert float(row[9]) == pytest.approx(40.15, abs=0.01)

    # cell_fall: 82.497 ps -> 84.023 ps
    row = _row(text, INV, "A->Y", "cell_fall")
    assert float(row[5]) == pytest.approx(84.0231 - 82.4967, abs=1e-3)
    assert float(row[6]) == pytest.approx((84.0231 / 82.4967 - 1) * 100, abs=0.01)
    assert (out.parent / f"dynamic_{PROFILE}_nu.png").stat().st_size > 0


# the smaller class time sets nu, and each column keeps its class
@pytest.mark.parametrize("swap", [False, True])
def test_tau_h_and_tau_e_unequal_in_either_order(tmp_path, swap):
    def edit(data):
        for obj in [_x0(data), *_x0(data)["edges"]]:
            obj["tau_h_s"], obj["tau_e_s"] = obj["tau_e_s"], obj["tau_h_s"]

    build, out = _build(tmp_path, edit=edit if swap else None,
                        ledger=(lambda t: t.replace("1.7e-11,5.4666667e-11", "5.4666667e-11,1.7e-11"))
                        if swap else None)
    write_dynamic_report(build, PROFILE, CORNER, out, "test run")
    row = _row(out.read_text(), INV, "X0")
    hole, electron = (54.667, 17.0) if swap else (17.0, 54.667)
    assert (float(row[2]), float(row[3])) == pytest.approx((hole, electron), abs=1e-3)
    assert float(row[5]) == pytest.approx(17.0 / 120.666667, abs=1e-4)


def _drop(data, key):
    del _x0(data)[key]


def _set(key, value):
    return lambda data: _x0(data).__setitem__(key, value)


# each bad figure fails naming the file and the field, and nothing is written
@pytest.mark.parametrize("edit, ledger, match", [
    (lambda d: _drop(d, "tau_e_s"), None, r"dynamic\.json: devices\[0\] \(inv_1 X0\): no 'tau_e_s'"),
    (_set("dvth_v", float("nan")), None, r"dynamic\.json: devices\[0\] \(inv_1 X0\)\.dvth_v: nan"),
    (_set("nu", 0.6), None, r"dynamic\.json: devices\[0\] \(inv_1 X0\)\.nu: 0\.6 lies outside"),
    (_set("nu", 5.4666667e-11 / 1.20666667e-10), None,
     r"dynamic\.json: devices\[0\] \(inv_1 X0\)\.nu: .* but min\(tau_h_s, tau_e_s\) / tau_c_s"),
    (lambda d: _x0(d)["edges"][0].__setitem__("weight", 2.0), None,
     r"dynamic\.json: devices\[0\] \(inv_1 X0\)\.tau_h_s: .* edges' weighted sum"),
    (None, lambda t: "\n".join(x for x in t.splitlines() if ",X0," not in x) + "\n",
     rf"ledger\.csv: no row for {INV} X0"),
    (None, lambda t: t.replace(X0_TIMES, X0_TIMES.replace("0.140883978", "0.1409")),
     r"ledger\.csv:2: nu 0\.1409 differs from devices\[0\]\.nu"),
], ids=["missing key", "NaN", "nu above 1/2", "nu not min over tau_c", "edges' sum",
        "device not in ledger", "ledger nu differs"])
def test_a_bad_figure_fails_naming_file_and_field(tmp_path, edit, ledger, match):
    build, out = _build(tmp_path, edit=edit, ledger=ledger)
    with pytest.raises(ReportInputError, match=match):
        write_dynamic_report(build, PROFILE, CORNER, out, "test run")
    assert not out.parent.exists()


# a2bb2oi_1 X5: both on B1 rise, hot electrons alone on B2 rise; X9: hot electrons alone
def test_finding_names_the_edge_with_both_injections_and_not_the_edge_with_one(tmp_path):
    build, out = _build(tmp_path / "two", "two_cells")
    write_dynamic_report(build, PROFILE, CORNER, out, "test run")
    finding = out.read_text().split("## Finding")[1]
    assert f"- {INV}: A rise (X0)\n" in finding
    assert f"- {A2BB}: B1 rise, A1_N=1 A2_N=0 B2=1 (X5)\n" in finding
    assert "B2 rise" not in finding
    assert "on any edge: none." in finding
    assert f"on no edge: {A2BB} X9 (nu = 0.0000)." in finding

    # without X5 no NMOS of a2bb2oi_1 sees both
    build, out = _build(tmp_path / "one", "two_cells",
                        edit=lambda d: d["devices"].pop(1))
    write_dynamic_report(build, PROFILE, CORNER, out, "test run")
    finding = out.read_text().split("## Finding")[1]
    assert f"on any edge: {A2BB}." in finding
    assert "on no edge: none." in finding


def test_a_profile_without_hci_dynamic_fails_and_writes_nothing(tmp_path, capsys):
    build, out = _build(tmp_path, ledger=lambda t: t.replace(X0_TIMES, ",,1.20666667e-10,"))
    (build / "aged" / NAME / "dynamic.json").unlink()
    assert main(["report", "--dynamic", "--profile", PROFILE, "--corner", CORNER, "--build", str(build),
                 "--run", "test run", "--out", str(out)]) == 1
    assert "has no [hci.dynamic] and so no dynamic-stress correction" in capsys.readouterr().err
    assert not out.parent.exists()


def test_dynamic_with_derate_or_without_a_profile_exits_2(tmp_path):
    build, out = _build(tmp_path)
    common = ["report", "--dynamic", "--build", str(build), "--run", "test run", "--out", str(out)]
    assert main([*common, "--derate", "--profile", PROFILE]) == 2
    assert main(common) == 2
    assert not out.parent.exists()
