import math
from pathlib import Path

import pandas as pd
import pytest

from bondbreak.aging.profile import EXTRAPOLATED
from bondbreak.fit.data import FitDataError, read_hcd, read_nbti
from bondbreak.fit.devices import FitOpError, op_deck, op_quantities, parse_op, row_biases

CASES = Path(__file__).parent / "cases" / "fit"


# GOOD FILES

def test_hcd_reads_every_row_with_its_line():
    frame, flags = read_hcd(CASES / "data_hcd.csv")
    assert list(frame["line"]) == [2, 3, 4, 5, 6]
    assert set(frame["device"]) == {"nfet_01v8"}          # the kit prefix is taken off
    assert frame.loc[3, "vds_v"] == 2.2 and frame.loc[4, "temp_c"] == 125.0
    assert flags == ["data_hcd.csv line 5: vds_v = 2.2 V, above nfet_01v8's rated 1.8 V"]


def test_zero_time_with_no_shift_is_a_row():
    frame, _ = read_hcd(CASES / "data_hcd.csv")
    assert (frame.loc[0, "t_s"], frame.loc[0, "dvth_v"]) == (0.0, 0.0)


def test_zero_time_with_a_shift_fails():
    with pytest.raises(FitDataError, match=r"data_hcd_shift_at_zero.csv: line 2, column dvth_v: .*t_s = 0"):
        read_hcd(CASES / "data_hcd_shift_at_zero.csv")


def test_nbti_reads_magnitudes():
    frame, flags = read_nbti(CASES / "data_nbti.csv")
    assert list(frame["vgs_v"]) == [1.8] * 3 and list(frame["dvth_v"]) == [0.0, 0.0021, 0.0063]
    assert "vds_v" not in frame.columns and flags == []


# FAILING FILES

@pytest.mark.parametrize("case, line, column, words", [
    ("data_hcd_no_w.csv", 1, None, "no column w_um"),
    ("data_hcd_extra_column.csv", 1, "'note'", "not a column of HCD data"),
    ("data_hcd_garbled.csv", 3, "vds_v", "'1.8V' is not a number"),
    ("data_hcd_negative_time.csv", 3, "t_s", "negative time -1000 s"),
    ("data_hcd_negative_shift.csv", 2, "dvth_v", "negative shift -0.0012 V"),
    ("data_hcd_nan.csv", 3, "temp_c", "NaN"),
    ("data_hcd_empty.csv", 3, "l_um", "empty value"),
    ("data_hcd_unknown_device.csv", 3, "device", "unknown device 'nfet_03v3'"),
    ("data_hcd_pfet.csv", 3, "device", "pfet_01v8 is PMOS; HCD data take nfet_01v8"),
    ("data_hcd_zero_width.csv", 2, "w_um", "a size must be > 0"),
    ("data_hcd_negative_vds.csv", 2, "vds_v", "-0.001 V; an NMOS stress"),
])
def test_hcd_input_fails_naming_row_and_column(case, line, column, words):
    where = f"line {line}, column {column}" if column else f"line {line}"
    with pytest.raises(FitDataError) as err:
        read_hcd(CASES / case)
    assert f"{case}: {where}" in str(err.value) and words in str(err.value)


@pytest.mark.parametrize("case, line, column, words", [
    ("data_nbti_nfet.csv", 2, "device", "nfet_01v8 is NMOS; NBTI data take pfet_01v8"),
    ("data_nbti_two_vgs.csv", 4, "vgs_v", "2 V while line 2 has 1.8 V; an NBTI file holds one stress VGS"),
    ("data_nbti_negative_vgs.csv", 2, "vgs_v", "NBTI data are magnitudes: vgs_v is |VGS|"),
    ("data_nbti_zero_vgs.csv", 2, "vgs_v", "a stress |VGS| is > 0"),
    ("data_nbti_negative_shift.csv", 2, "dvth_v", "dvth_v is |dVth|"),
])
def test_nbti_input_fails_naming_row_and_column(case, line, column, words):
    with pytest.raises(FitDataError) as err:
        read_nbti(CASES / case)
    assert f"{case}: line {line}, column {column}" in str(err.value) and words in str(err.value)


def test_row_with_an_extra_field_fails_naming_its_line():
    with pytest.raises(FitDataError, match=r"data_hcd_extra_field.csv: .*line 3, saw 9"):
        read_hcd(CASES / "data_hcd_extra_field.csv")


def test_hcd_file_is_no_nbti_file():
    with pytest.raises(FitDataError, match=r"line 1, column 'vds_v': not a column of NBTI data"):
        read_nbti(CASES / "data_hcd.csv")


def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(FitDataError, match="none.csv: no such file"):
        read_hcd(tmp_path / "none.csv")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(FitDataError, match="empty.csv: empty file"):
        read_hcd(tmp_path / "empty.csv")


# FLAGS AT THE LIMITS

def test_hcd_flags_just_past_each_limit_and_not_at_it():
    _, flags = read_hcd(CASES / "data_hcd_limits.csv")
    assert flags == [
        "data_hcd_limits.csv line 3: vgs_v = 1.801 V, above nfet_01v8's rated 1.8 V",
        "data_hcd_limits.csv line 4: vds_v = 1.801 V, above nfet_01v8's rated 1.8 V",
        f"data_hcd_limits.csv line 6: temp_c = -40.001 C: {EXTRAPOLATED}",
        f"data_hcd_limits.csv line 8: temp_c = 125.001 C: {EXTRAPOLATED}",
        "data_hcd_limits.csv line 10: vgs_v = 5.001 V, above nfet_g5v0d10v5's rated 5 V",
        "data_hcd_limits.csv line 10: vds_v = 10.501 V, above nfet_g5v0d10v5's rated 10.5 V",
    ]


def test_nbti_flags_name_their_lines():
    _, flags = read_nbti(CASES / "data_nbti_limits.csv")
    assert flags == ["data_nbti_limits.csv lines 2-3: vgs_v = 1.801 V, above pfet_01v8's rated 1.8 V",
                     f"data_nbti_limits.csv line 3: temp_c = 125.001 C: {EXTRAPOLATED}"]
    assert read_nbti(CASES / "data_nbti_at_rating.csv")[1] == []


# DECK TEXT

ROWS = [(0.65, 0.15, 25.0, 1.8, 1.8), (0.42, 0.18, 125.0, 1.75, 2.2)]


def test_deck_holds_each_rows_size_temperature_and_bias():
    deck = op_deck("nfet_01v8", ROWS, "/kit/sky130.lib.spice", "tt")
    assert deck.splitlines()[1].startswith("* Measures")
    assert '.lib "/kit/sky130.lib.spice" tt' in deck
    # the first row's size is the deck's .param; only a new size takes alterparam and a reset
    assert f".param wval={ROWS[0][0]:g} lval={ROWS[0][1]:g}" in deck
    blocks = deck.split("\nop\n")[:-1]
    assert len(blocks) == len(ROWS)
    for k, block in enumerate(blocks):
        w, l, t, vgs, vds = ROWS[k]
        new_size = k > 0 and (w, l) != tuple(ROWS[k - 1][:2])
        assert ("reset" in block) == new_size
        if new_size:
            assert f"alterparam wval={w:g}" in block and f"alterparam lval={l:g}" in block
        assert f"option temp={t:g}" in block
        assert f"alter vg dc = {vgs:g}" in block and f"alter vd dc = {vds:g}" in block
    for k in range(len(ROWS)):
        assert f"let p{k}_vth = @m.xm1.msky130_fd_pr__nfet_01v8[vth]" in deck


def test_rows_of_one_size_share_one_reset_free_session():
    rows = [(0.65, 0.15, 25.0, 1.8, 1.8), (0.65, 0.15, 125.0, 1.8, 2.2), (0.65, 0.15, 25.0, 1.2, 1.8)]
    assert "reset" not in op_deck("nfet_01v8", rows, "/kit/lib", "tt")
    rows.append((1.0, 0.15, 25.0, 1.8, 1.8))
    assert op_deck("nfet_01v8", rows, "/kit/lib", "tt").count("reset") == 1


def test_pmos_deck_puts_the_gate_below_the_source():
    deck = op_deck("pfet_01v8", [(1.0, 0.15, 125.0, 1.8, 0.0)], "/kit/lib", "tt")
    assert "alter vg dc = -1.8" in deck and "alter vd dc = 0\n" in deck


def test_signoff_deck_takes_header_and_cell():
    deck = op_deck("nfet_01v8", ROWS[:1], "/kit/lib", "tt", header="/s/header.sp", netlist="/s/fit.sp")
    assert '.include "/s/header.sp"' in deck and ".lib" not in deck
    assert "XDUT d g 0 b fit_nfet_01v8 w={wval} l={lval}" in deck
    assert "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    with pytest.raises(ValueError, match="go together"):
        op_deck("nfet_01v8", ROWS[:1], "/kit/lib", "tt", header="/s/header.sp")


def test_deck_of_no_rows_fails():
    with pytest.raises(ValueError, match="nfet_01v8: no stress bias"):
        op_deck("nfet_01v8", [], "/kit/lib", "tt")


# OUTPUT PARSING AND FRAME INPUT

LOG = "p0_vth = 7.726590e-01\np0_vdsat = 3.832150e-01\np1_vth = -6.9e-01\np1_vdsat = 4.8e-01\n"


def test_parse_takes_magnitudes_in_order():
    got = parse_op(LOG, ["first", "second"])
    assert got == [{"vth": 0.772659, "vdsat": 0.383215}, {"vth": 0.69, "vdsat": 0.48}]


@pytest.mark.parametrize("log, words", [
    (LOG.replace("p1_vdsat = 4.8e-01\n", ""), "second: no vdsat"),
    (LOG.replace("4.8e-01", "nan"), "second: vdsat 'nan' is no finite number"),
    (LOG + "p1_vth = 7e-01\n", "second: vth printed twice"),
    (LOG + "p2_vth = 7e-01\n", "unexpected line 'p2_vth"),
])
def test_parse_fails_naming_the_point(log, words):
    with pytest.raises(FitOpError) as err:
        parse_op(log, ["first", "second"])
    assert words in str(err.value)


def test_frame_without_a_bias_column_fails():
    frame = pd.DataFrame({"device": ["nfet_01v8"], "w_um": [0.65], "l_um": [0.15], "vgs_v": [1.8]})
    with pytest.raises(ValueError, match="no column temp_c"):
        row_biases(frame)


def test_frame_with_a_nan_bias_fails_naming_the_line():
    frame, _ = read_hcd(CASES / "data_hcd.csv")
    frame.loc[2, "vds_v"] = math.nan
    with pytest.raises(ValueError, match="stress row 4: a bias that is no finite number"):
        row_biases(frame)


def test_empty_frame_fails(tmp_path):
    frame, _ = read_hcd(CASES / "data_hcd.csv")
    with pytest.raises(ValueError, match="no stress rows"):
        op_quantities(frame.iloc[:0], tmp_path)
