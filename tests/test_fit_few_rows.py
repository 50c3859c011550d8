import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bondbreak.fit import command, data, devices, identify, models, slopes

from fit_stub import stub_op_quantities  # tests/fit_stub.py

DATA_HCD = Path(__file__).resolve().parent / "cases" / "fit" / "data_hcd.csv"


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(devices, "op_quantities", stub_op_quantities)


def noise(count):
    return np.exp(0.03 * np.random.default_rng(3).standard_normal(count))


def hcd_rows(count):
    """One-slope HCD shifts at P = 2 over three VGS, so that the pick of P is decided."""
    frame = pd.DataFrame(dict(device="nfet_01v8", w_um=0.65, l_um=0.15,
                              vgs_v=np.resize([1.2, 1.5, 1.8], count), vds_v=np.resize([1.8, 1.2], count),
                              temp_c=25.0, t_s=np.logspace(1, 5, count)))
    frame = stub_op_quantities(frame, None)
    age = models.hcd_age(frame, 1e-4, 2, 2.0)
    return frame.assign(dvth_v=models.hcd_shift(age, 6e-3, 0.5) * noise(count))


def nbti_rows(count):
    frame = pd.DataFrame(dict(device="pfet_01v8", w_um=1.0, l_um=0.15, vgs_v=1.8, vth_v=0.86,
                              temp_c=np.resize([25.0, 125.0], count), t_s=np.logspace(1, 5, count)))
    shift = models.nbti_shift(models.t_eff(frame, 0.1, 25.0), 1.5e-3, 0.17)
    return frame.assign(dvth_v=shift * noise(count))


def write_csv(path, frame, columns):
    zero = frame.iloc[[0]].assign(t_s=0.0, dvth_v=0.0)      # a row before stress, left out of the fit
    pd.concat([zero, frame])[list(columns)].to_csv(path, index=False, float_format="%.17g")
    return path


def no_two_slope_fit(*args, **kwargs):
    pytest.fail("a two-slope fit was made")


# HCD

def test_hcd_at_6_stressed_rows_leaves_out_the_second_slope_unfitted(monkeypatch):
    monkeypatch.setattr(slopes, "fit_two", no_two_slope_fit)
    settled = identify.hcd_at(hcd_rows(6), 1e-4, 2, None)
    assert settled.two is None and settled.final.slopes == 1 and settled.rule == "count"
    assert settled.left_out == {name: "6 stressed rows, no more than the two-slope fit's 6 parameters"
                                for name in ("P2", "n2", "S")}
    assert set(settled.final.stderr) == {"B", "P1", "n1"} and settled.unidentifiable == {}


def test_hcd_at_7_stressed_rows_makes_the_two_slope_fit():
    settled = identify.hcd_at(hcd_rows(7), 1e-4, 2, -2.0)
    # S held here: the fitted knee lies within a decade of the last row
    assert settled.two is not None and settled.two.ndata == 7 and settled.two.nvarys == 5
    assert not any("stressed rows" in why for why in settled.left_out.values())


def test_hcd_at_3_stressed_rows_fails_naming_the_count():
    with pytest.raises(models.FitError, match="HCD, one slope: 3 stressed rows, no more than the one-slope "
                                              "fit's 3 parameters"):
        identify.hcd_at(hcd_rows(3), 1e-4, 2, None)


def test_a_garbled_row_of_a_short_file_is_named_before_the_count():
    frame = hcd_rows(3)
    frame.loc[1, "dvth_v"] = 0.0
    with pytest.raises(models.RowError, match="HCD row 2: dvth_v = 0"):
        identify.hcd_at(frame, 1e-4, 2, None)


# NBTI

@pytest.mark.parametrize("n_free, rows", [(False, 3), (True, 4)])
def test_nbti_at_as_many_rows_as_the_two_slope_fit_has_parameters_fits_one_slope(monkeypatch, n_free, rows):
    monkeypatch.setattr(slopes, "fit_two", no_two_slope_fit)
    settled = identify.nbti(nbti_rows(rows), 0.1, 25.0, -4.0, n_free=n_free)
    assert settled.two is None and settled.final.slopes == 1
    why = f"{rows} stressed rows, no more than the two-slope fit's {rows} parameters"
    assert settled.left_out == {"N0": why, "S": why}
    assert set(settled.final.stderr) == ({"A", "n"} if n_free else {"A"})


@pytest.mark.parametrize("n_free, rows", [(False, 4), (True, 5)])
def test_nbti_at_one_row_more_makes_the_two_slope_fit(n_free, rows):
    settled = identify.nbti(nbti_rows(rows), 0.1, 25.0, -4.0, n_free=n_free)
    assert settled.two is not None and settled.two.ndata == rows
    assert settled.two.nvarys == (3 if n_free else 2)        # A, the knee and n where freed; S held


@pytest.mark.parametrize("n_free, rows", [(False, 1), (True, 2)])
def test_nbti_at_as_many_rows_as_the_one_slope_fit_has_parameters_fails_naming_the_count(n_free, rows):
    with pytest.raises(models.FitError, match=f"NBTI, one slope: {rows} stressed rows, no more than the "
                                              f"one-slope fit's {rows} parameters"):
        identify.nbti(nbti_rows(rows), 0.1, 25.0, -4.0, n_free=n_free)


# COMMANDS

def test_fit_hcd_prints_a_one_slope_fragment_and_a_report_naming_the_reason(stubbed, tmp_path, capsys):
    csv = write_csv(tmp_path / "hcd_6.csv", hcd_rows(6), data.HCD_COLUMNS)
    md = tmp_path / "reports" / "fit_hcd_6.md"
    assert command.fit_hcd(csv, tmp_path, a=1e-4, report=md, run_words="pytest run") == 0
    out = capsys.readouterr().out
    assert set(tomllib.loads(out)["hci"]["shift"]) == {"P1", "n1", "AGE_max"}
    assert "# P2 unidentifiable: 6 stressed rows, no more than the two-slope fit's 6 parameters" in out
    text = md.read_text()
    assert "The data hold 6 stressed rows, no more than the two-slope fit's 6 parameters." in text
    assert "| P2 | - | - | left out: 6 stressed rows" in text
    assert "Unidentifiable in the two-slope fit" not in text


def test_fit_nbti_prints_a_one_slope_fragment_and_a_report_naming_the_reason(stubbed, tmp_path, capsys):
    csv = write_csv(tmp_path / "nbti_3.csv", nbti_rows(3), data.NBTI_COLUMNS)
    md = tmp_path / "reports" / "fit_nbti_3.md"
    assert command.fit_nbti(csv, tmp_path, ea_ev=0.1, t_ref_c=25.0, report=md, run_words="pytest run") == 0
    assert set(tomllib.loads(capsys.readouterr().out)["nbti"]) == {"A", "n", "Ea_eV", "T_ref_c", "t_max_s",
                                                                    "vgs_v"}
    assert "The data hold 3 stressed rows, no more than the two-slope fit's 3 parameters." in md.read_text()


def test_fit_hcd_of_data_hcd_csv_fails_at_the_pick_of_P_not_at_the_two_slope_fit(stubbed, tmp_path, capsys):
    # The file's rows share one VGS, at which (VGS - Vth)^P only scales P1: every P fits alike.
    assert command.fit_hcd(DATA_HCD, tmp_path, a=1e-4) == 1
    err = capsys.readouterr().err
    assert "mechanism pick: P = 1, 2 and 20 tie" in err and "two slopes" not in err


def test_data_hcd_csv_gives_one_slope_identifiable_at_its_centre():
    # P1 read at AGE = 1 V^2 s, far below these rows, had a stderr above its value; slope 1 judged at
    # the rows' centre has ln Q1 within 0.15
    frame, _ = data.read_hcd(DATA_HCD)
    frame = stub_op_quantities(frame[frame["t_s"] > 0].reset_index(drop=True), None)
    settled = identify.hcd_at(frame, 1e-4, 2, None)
    assert settled.two is None and set(settled.left_out) == {"P2", "n2", "S"}
    assert settled.unidentifiable == {}
    assert settled.final.fitted_stderr["ln_Q1"] < 0.15
