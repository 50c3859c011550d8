from pathlib import Path

import pytest

from bondbreak.kit.header import HeaderError, read_header
from bondbreak.kit.paths import KitError, open_kit

CASES = Path(__file__).parent / "cases"


def test_small_header_units_thresholds_and_axes():
    h = read_header(CASES / "header_small.lib", ["small_inv"])
    assert h.time_s == 1e-9
    assert h.cap_f == 1e-12
    assert h.threshold("slew_upper_threshold_pct_rise") == 0.8
    assert float(h.attrs["slew_derate_from_library"]) == 0.5
    assert ("VPWR", 1.8) in h.voltage_map
    assert [str(g.args[0]).strip('"') for g in h.templates] == ["del_1_3_2", "driver_waveform_template"]
    assert h.axes["small_inv"][("Y", "A", "cell_rise")] == ([0.01, 0.1, 1.0], [0.001, 0.01])


def test_header_reader_takes_no_value_area_or_capacitance():
    h = read_header(CASES / "header_small.lib", ["small_inv"])
    text = repr(h.attrs) + repr(h.axes)
    assert "99" not in text


def test_garbled_header_fails_with_the_file_name():
    with pytest.raises(HeaderError, match="header_garbled.lib: garbled header"):
        read_header(CASES / "header_garbled.lib")


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(HeaderError, match="missing or unreadable"):
        read_header(tmp_path / "none.lib")


def test_missing_attribute_fails_naming_it():
    with pytest.raises(HeaderError, match="slew_upper_threshold_pct_rise"):
        read_header(CASES / "header_no_threshold.lib")


def test_missing_cell_fails():
    with pytest.raises(HeaderError, match="no cell nocell"):
        read_header(CASES / "header_small.lib", ["nocell"])


def test_kit_header_of_the_sample_cells():
    kit = open_kit()
    h = read_header(kit.liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__inv_1"])
    i1, i2 = h.axes["sky130_fd_sc_hd__inv_1"][("Y", "A", "cell_rise")]
    assert len(i1) == len(i2) == 7
    assert i1[0] == pytest.approx(0.01) and i1[-1] == pytest.approx(1.5)


def test_unknown_kit_name_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        open_kit("nokit")


def test_kit_under_a_missing_root_is_refused(tmp_path):
    with pytest.raises(KitError, match="kit folder missing"):
        open_kit("sky130A", tmp_path)
