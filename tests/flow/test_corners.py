import re
import shutil
from pathlib import Path

import pytest

from bondbreak.aging.flow import age
from bondbreak.char import delay
from bondbreak.char.arcs import cell_arcs
from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import read_corner
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

pytestmark = pytest.mark.flow
ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
SS = "ss_100C_1v60"


def _sources(path: Path) -> dict:
    """gate source name -> value of an aged netlist."""
    return dict(re.findall(r"^(VAGE_\S+) \S+ \S+ dc (\S+)$", path.read_text(), re.M))


def test_every_corner_gets_the_same_shifts(monkeypatch):
    # the stress is the mission's, not the timing corner's
    monkeypatch.chdir(ROOT)
    shutil.rmtree(BUILD / "aged" / "two_corners__tt_025C_1v80", ignore_errors=True)
    shutil.rmtree(BUILD / "aged" / f"two_corners__{SS}", ignore_errors=True)
    assert age(ROOT / "tests/cases/profiles/two_corners.toml", [INV1], BUILD, 2, stage="ledger",
               pending_check=False) == 0
    tt = BUILD / "aged" / "two_corners__tt_025C_1v80"
    ss = BUILD / "aged" / f"two_corners__{SS}"
    assert (tt / "ledger.csv").read_text() == (ss / "ledger.csv").read_text()
    got_tt, got_ss = _sources(tt / f"{INV1}.sp"), _sources(ss / f"{INV1}.sp")
    assert len(got_tt) == 2 and got_tt == got_ss
    assert all(float(v) != 0 for v in got_tt.values())


def _stimulus(corner):
    kit = open_kit()
    cell = catalogue.load()[INV1]
    ch = Characteriser(kit, read_header(kit.liberty(corner.name), [INV1]), corner, BUILD, 1)
    arc = cell_arcs(cell)[0]
    rise = next(s for s in arc.sessions if s.input_edge == "rise")
    return kit, ch.stimulus(cell, arc, rise)


def test_the_corner_supply_and_temperature_reach_the_deck():
    _, st = _stimulus(read_corner(open_kit(), SS))
    text = delay.deck(st, [delay.Point(0.1, 0.005)])
    assert ".param vdd=1.6 " in text and ".temp 100.0" in text and '.lib "' in text and "\" ss\n" in text


SECOND = """* second simulation of inv_1's fall at one point, written apart from delay.sp
.lib "{model_lib}" {section}
.include "{netlist}"
.temp {temp}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PWL(0 0 20p 0 {t_end}p {vdd})
XDUT {ports} sky130_fd_sc_hd__inv_1
CL Y 0 {load_ff}f
.control
tran 0.1p 2n 0 0.1p
meas tran tin when v(a)={half} rise=1
meas tran tout when v(y)={half} fall=1
echo BBSECOND $&tin $&tout
.endc
.end
"""


def _second(kit, st, vdd, temp, job, load_ff=5):
    deck = SECOND.format(model_lib=st.model_lib, section=st.section, netlist=st.netlist, temp=temp,
                         vdd=vdd, t_end=20 + 100 / 0.6, ports=" ".join(st.ports), half=vdd / 2,
                         load_ff=load_ff)
    log = run_deck(deck, job, BUILD, kit.spinit.read_text()).log
    tin, tout = (float(x) for x in next(ln for ln in log.splitlines() if ln.startswith("BBSECOND")).split()[1:])
    return (tout - tin) * 1e9


def test_one_delay_at_ss_against_a_second_simulation_that_a_1v80_deck_fails():
    # inv_1 at ss_100C_1v60, A rising over 0.1 ns (20-80 %), 5 fF: the characteriser's delay against a
    # deck written apart at 1.6 V and 100 C, 2 %; the same deck at 1.8 V misses by far more
    kit, st = _stimulus(read_corner(open_kit(), SS))
    p = delay.Point(0.1, 0.005)
    mine = delay.measure(lambda deck, attempt: run_deck(deck, f"corners/inv1_ss/try{attempt}", BUILD,
                                                        kit.spinit.read_text()).log, st, [p])[p][0]
    right = _second(kit, st, 1.6, 100, "corners/second_ss")
    wrong = _second(kit, st, 1.8, 100, "corners/second_ss_1v80")
    print(f"inv_1 at ss: characteriser {mine:.5g} ns, second simulation {right:.5g} ns, at 1.80 V {wrong:.5g} ns")
    assert mine == pytest.approx(right, rel=0.02)
    assert abs(wrong - mine) / mine > 0.05


def test_one_delay_at_the_hot_corner_against_a_second_simulation_that_a_25C_deck_fails():
    # inv_1 at tt_100C_1v80, A rising over 0.1 ns (20-80 %), 50 fF: the characteriser's delay against
    # a deck written apart at 1.8 V and 100 C, 2 %; the same deck at 25 C misses by more
    kit, st = _stimulus(read_corner(open_kit(), "tt_100C_1v80"))
    assert (st.vdd, st.temp_c, st.section) == (1.8, 100.0, "tt")
    p = delay.Point(0.1, 0.05)
    mine = delay.measure(lambda deck, attempt: run_deck(deck, f"corners/inv1_hot/try{attempt}", BUILD,
                                                        kit.spinit.read_text()).log, st, [p])[p][0]
    right = _second(kit, st, 1.8, 100, "corners/second_hot", load_ff=50)
    wrong = _second(kit, st, 1.8, 25, "corners/second_hot_25C", load_ff=50)
    print(f"inv_1 at tt_100C_1v80: characteriser {mine:.5g} ns, second simulation {right:.5g} ns, "
          f"at 25 C {wrong:.5g} ns")
    assert mine == pytest.approx(right, rel=0.02)
    assert abs(wrong - mine) / mine > 0.04
