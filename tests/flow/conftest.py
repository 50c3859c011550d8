from pathlib import Path

import pytest

from bondbreak.char.corner import parse_corner
from bondbreak.char.library import characterise
from bondbreak.kit.extract import cell_netlists
from bondbreak.kit.paths import open_kit

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
CORNER = "tt_025C_1v80"


@pytest.fixture
def fresh_extracted(monkeypatch):
    """fresh_extracted(cells) -> the fresh library of `cells` at tt, from their extracted netlists."""
    monkeypatch.chdir(ROOT)

    def make(cells):
        template, _, failed = cell_netlists(list(cells), BUILD)
        assert not failed, failed
        out = BUILD / "lib" / "fresh" / f"{CORNER}.lib"
        _, left_out, _ = characterise(open_kit(), parse_corner(CORNER), list(cells), BUILD, 2, out,
                                      f"bondbreak_sky130_fd_sc_hd__{CORNER}", CORNER, netlist=template,
                                      summary_path=BUILD / "char" / CORNER / "summary.json")
        assert not left_out, left_out
        return out
    return make


@pytest.fixture
def extracted(monkeypatch):
    """extracted(cell) -> the path of the cell's extracted netlist in build/tests/extracted/."""
    monkeypatch.chdir(ROOT)

    def get(cell):
        template, ok, failed = cell_netlists([cell], BUILD)
        assert not failed, failed
        return ok[cell]
    return get
