from pathlib import Path

import pytest

from bondbreak.char.corner import parse_corner
from bondbreak.char.library import characterise
from bondbreak.kit.extract import cell_netlists, extract
from bondbreak.kit.paths import open_kit

pytestmark = pytest.mark.flow
ROOT = Path(__file__).resolve().parents[2]
NOKIT = "sky130_fd_sc_hd__nokit_1"
INV1 = "sky130_fd_sc_hd__inv_1"


def test_a_cell_that_does_not_exist_fails_with_signoffs_words(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    stale = tmp_path / "extracted" / f"{NOKIT}.spice"
    stale.parent.mkdir()
    stale.write_text("* a netlist of an earlier run\n")
    # a netlist of an earlier run must not stand in for the cell
    got = extract([INV1, NOKIT], tmp_path)
    assert isinstance(got[INV1], Path) and ".subckt sky130_fd_sc_hd__inv_1 " in got[INV1].read_text()
    assert "Cw" in got[INV1].read_text()            # C-only extraction: wiring capacitors
    assert isinstance(got[NOKIT], str) and "no .subckt sky130_fd_sc_hd__nokit_1" in got[NOKIT]
    assert not stale.exists()


def test_no_library_is_written_when_no_cell_has_a_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "lib" / "fresh.lib"
    out.parent.mkdir()
    out.write_text("/* a library of an earlier run */\n")
    template, ok, failed = cell_netlists([NOKIT], tmp_path)
    assert ok == {} and NOKIT in failed
    results, left, summary = characterise(open_kit(), parse_corner("tt_025C_1v80"), [NOKIT], tmp_path,
                                          1, out, "nokit_lib", "tt_025C_1v80", netlist=template,
                                          left_out=failed)
    assert not out.exists() and summary["library"] is None
    assert "signoff extract failed" in left[NOKIT] and results[0].error == left[NOKIT]
