"""Yosys maps a small design with each committed library and OpenSTA times it, reading its own SDF
back, with no warning; missing or garbled inputs fail."""

import re
from pathlib import Path

import pytest

from bondbreak.timing import tools

ROOT = Path(__file__).resolve().parents[2]
LIBS = sorted((ROOT / "liberty").glob("*.lib"))
INV1 = "sky130_fd_sc_hd__inv_1"


def lib_cells(lib: Path) -> set:
    return set(re.findall(r'^\s*cell \("([^"]+)"\)', lib.read_text(), re.M))


@pytest.mark.parametrize("lib", LIBS, ids=[p.name for p in LIBS])
def test_yosys_maps_and_opensta_times_with_each_library(tmp_path, lib):
    assert len(LIBS) >= 2
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, INV1, out, tmp_path / "yosys.log")
    used = set(re.findall(r"^\s*(\S+) \S+ \($", out.read_text(), re.M)) - {"inv_stage"}
    assert used and used <= lib_cells(lib)
    t = tools.sta_time(lib, out, "inv_tree", "a", "y_chain", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")
    assert t["rise"] > 0 and t["fall"] > 0
    assert t["rise_sdf"] == pytest.approx(t["rise"], abs=1e-5)
    assert t["fall_sdf"] == pytest.approx(t["fall"], abs=1e-5)


@pytest.fixture
def mapped(tmp_path):
    out = tmp_path / "mapped.v"
    tools.yosys_map(LIBS[0], INV1, out, tmp_path / "yosys.log")
    return out


def test_missing_liberty_fails(tmp_path, mapped):
    with pytest.raises(tools.ToolError, match="cannot read"):
        tools.sta_time(tmp_path / "none.lib", mapped, "inv_tree", "a", "y_chain", 0.1, 0.01,
                       tmp_path / "x.sdf", tmp_path / "sta.log")
    with pytest.raises(tools.ToolError):
        tools.yosys_map(tmp_path / "none.lib", INV1, tmp_path / "m.v", tmp_path / "y.log")


def test_garbled_liberty_fails(tmp_path, mapped):
    bad = tmp_path / "garbled.lib"
    text = LIBS[0].read_text()
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(tools.ToolError):
        tools.sta_time(bad, mapped, "inv_tree", "a", "y_chain", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")


def test_missing_or_garbled_derate_tcl_fails(tmp_path, mapped):
    with pytest.raises(tools.ToolError, match="cannot read"):
        tools.sta_time(LIBS[0], mapped, "inv_tree", "a", "y_chain", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log", derate=tmp_path / "none.tcl")
    bad = tmp_path / "garbled.tcl"
    bad.write_text("set_timing_derate -late -cell_delay -rise [get_lib_cells\n")
    with pytest.raises(tools.ToolError):
        tools.sta_time(LIBS[0], mapped, "inv_tree", "a", "y_chain", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log", derate=bad)
