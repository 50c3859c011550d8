"""NBTI alone and HCD alone on inv_1: aged arcs that get faster are expected, and listed (design review A2).

With only the PMOS aged, the weaker pull-up fights the pull-down less, so cell_fall gets faster at large
slew and small load; with only the NMOS aged, cell_rise does. Each run characterises inv_1 (its extracted
netlist) fresh, aged and as the zero-shift twin in build/tests/ (the ngspice cache persists there).
"""

import json
from pathlib import Path

from bondbreak.aging import flow

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def faster_after(profile: str, fresh_extracted):
    fresh_extracted([INV1])
    status = flow.age(ROOT / f"tests/cases/profiles/{profile}.toml", [INV1], BUILD, 2,
                      pending_check=False)
    assert status == 0
    folder = BUILD / "aged" / f"{profile}__{CORNER}"
    found = json.loads((folder / "compare.json").read_text())["faster"]
    rows = (folder / "faster.txt").read_text().splitlines()
    return found, rows


def test_nbti_alone_makes_cell_fall_faster_at_large_slew_and_is_listed(fresh_extracted):
    found, rows = faster_after("nbti_only", fresh_extracted)
    fall = [f for f in found if f["table"] == "cell_fall"]
    assert fall, "expected faster cell_fall points under NBTI alone"
    worst = max(fall, key=lambda f: f["fresh_ns"] - f["aged_ns"])
    assert worst["slew_ns"] >= 0.5 and worst["load_pf"] <= 0.01
    assert any(r.startswith(f"finding:faster:nbti_only__{CORNER}:{INV1}:A->Y:cell_fall ") for r in rows)


def test_hcd_alone_makes_cell_rise_faster_at_large_slew_and_is_listed(fresh_extracted):
    found, rows = faster_after("hcd_only", fresh_extracted)
    rise = [f for f in found if f["table"] == "cell_rise"]
    assert rise, "expected faster cell_rise points under HCD alone"
    worst = max(rise, key=lambda f: f["fresh_ns"] - f["aged_ns"])
    assert worst["slew_ns"] >= 0.5 and worst["load_pf"] <= 0.01
    assert any(r.startswith(f"finding:faster:hcd_only__{CORNER}:{INV1}:A->Y:cell_rise ") for r in rows)
