import pytest

from bondbreak.char.corner import CornerError, read_corner
from bondbreak.kit.paths import open_kit


@pytest.mark.parametrize("name,section,vdd,temp", [("tt_025C_1v80", "tt", 1.8, 25.0),
                                                   ("tt_100C_1v80", "tt", 1.8, 100.0),
                                                   ("ss_100C_1v60", "ss", 1.6, 100.0),
                                                   ("ff_n40C_1v95", "ff", 1.95, -40.0)])
def test_corner_from_its_kit_liberty(name, section, vdd, temp):
    c = read_corner(open_kit(), name)
    assert (c.name, c.section, c.vdd, c.temp_c) == (name, section, vdd, temp)


def test_the_hot_corner_header_gives_the_thresholds_and_inv_1_axes():
    from bondbreak.kit.header import read_header
    h = read_header(open_kit().liberty("tt_100C_1v80"), ["sky130_fd_sc_hd__inv_1"])
    assert h.operating_conditions["tt_100C_1v80"]["voltage"] == 1.8
    assert h.operating_conditions["tt_100C_1v80"]["temperature"] == 100.0
    assert [h.attrs[f"{k}_pct_rise"] for k in ("input_threshold", "output_threshold", "slew_lower_threshold",
                                                "slew_upper_threshold")] == [50.0, 50.0, 20.0, 80.0]
    assert h.attrs["slew_derate_from_library"] == 1.0
    i1, i2 = h.axes["sky130_fd_sc_hd__inv_1"][("Y", "A", "cell_rise")]
    assert (len(i1), i1[0], i1[-1]) == (7, 0.01, 1.5) and (len(i2), i2[0], i2[-1]) == (7, 0.0005, 0.187693)
    with pytest.raises(CornerError, match="corner tt_100C_1v81: no kit Liberty"):
        read_corner(open_kit(), "tt_100C_1v81")


def test_a_corner_with_no_kit_liberty_fails_with_its_name():
    with pytest.raises(CornerError, match="corner nokit_025C_1v80"):
        read_corner(open_kit(), "nokit_025C_1v80")
    # a well-formed name whose kit Liberty is not in the kit
    with pytest.raises(CornerError, match="corner tt_025C_1v70: no kit Liberty"):
        read_corner(open_kit(), "tt_025C_1v70")


class _Kit:
    """A kit whose Liberty is a file of the test's and whose model file is the kit's own."""

    def __init__(self, lib):
        self.lib, self.model_lib = lib, open_kit().model_lib

    def liberty(self, name):
        return self.lib


def _header(tmp_path, volts, temp, name="tt_025C_1v80"):
    text = open_kit().liberty("tt_025C_1v80").read_text()
    head = text[:text.index("  cell (")] if "  cell (" in text else text
    head = head.replace('operating_conditions ("tt_025C_1v80")', f'operating_conditions ("{name}")')
    head = head.replace("voltage : 1.8000000000;", f"voltage : {volts};", 1)
    head = head.replace("temperature : 25.000000000;", f"temperature : {temp};", 1)
    path = tmp_path / "kit.lib"
    path.write_text(head.rstrip() + "\n}\n")
    return path


def test_a_supply_or_temperature_that_disagrees_with_the_name_fails(tmp_path):
    assert read_corner(_Kit(_header(tmp_path, "1.8000000000", "25.000000000")), "tt_025C_1v80").vdd == 1.8
    with pytest.raises(CornerError, match="says 1.6 V, 25 C, its name 1.8 V, 25 C"):
        read_corner(_Kit(_header(tmp_path, "1.6", "25.000000000")), "tt_025C_1v80")
    with pytest.raises(CornerError, match="says 1.8 V, 100 C"):
        read_corner(_Kit(_header(tmp_path, "1.8000000000", "100.0")), "tt_025C_1v80")
    with pytest.raises(CornerError, match="no operating_conditions"):
        read_corner(_Kit(_header(tmp_path, "1.8000000000", "25.000000000", "other")), "tt_025C_1v80")
