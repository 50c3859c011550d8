from pathlib import Path

import pytest

from bondbreak.aging import derate, flow
from bondbreak.char import delay
from bondbreak.char.arcs import cell_arcs
from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import parse_corner
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.liberty.reader import read_tables
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def test_greatest_rise_ratio_against_a_second_simulation(tmp_path, fresh_extracted, extracted):
    # inv_1's greatest cell_rise ratio, its point simulated again on the extracted and on the aged
    # netlist, each alone in its own ngspice session (2 %)
    kit, corner = open_kit(), parse_corner(CORNER)
    fresh_lib = fresh_extracted([INV1])
    assert flow.age(ROOT / "tests/cases/profiles/hand.toml", [INV1], BUILD, 2, pending_check=False) == 0
    eol_lib = BUILD / "lib" / "eol" / f"hand__{CORNER}.lib"
    (rise,) = [r for r in derate.derates(read_tables(fresh_lib), read_tables(eol_lib), [INV1], 0.1, 0.01)
               if r.edge == "rise"]
    slew, load = rise.greatest_at

    cell = catalogue.load()[INV1]
    (arc,) = cell_arcs(cell)
    sess = next(s for s in arc.sessions if s.output_edge == "rise")
    header = read_header(kit.liberty(CORNER), [INV1])
    point = delay.Point(slew, load)
    values = {}
    for tag, netlist in (("fresh", str(extracted(INV1))),
                         ("aged", str(BUILD / "aged" / f"hand__{CORNER}" / "{cell}.sp"))):
        ch = Characteriser(kit, header, corner, tmp_path, 1, netlist=netlist)
        st = ch.stimulus(cell, arc, sess)
        run = lambda text, attempt, tag=tag: run_deck(text, f"{tag}{attempt}", tmp_path,  # noqa: E731
                                                      kit.spinit.read_text()).log
        values[tag] = delay.measure(run, st, [point])[point][0]
    assert values["aged"] / values["fresh"] == pytest.approx(rise.greatest, rel=0.02)
    assert rise.greatest > 1.0
