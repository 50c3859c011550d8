from pathlib import Path

import pytest

from bondbreak.char import delay, pincap, pincap_ac
from bondbreak.char.arcs import Session
from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import parse_corner
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.netlist import subckt_ports
from bondbreak.kit.paths import open_kit
from bondbreak.spice.models import with_reduced_models
from bondbreak.spice.run import run_deck

CASES = Path(__file__).parent.parent / "cases"
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
CORNER = "tt_025C_1v80"


def inv1_stimulus(netlist):
    kit = open_kit()
    cell = "sky130_fd_sc_hd__inv_1"
    return kit, delay.Stimulus(
        title=f"{cell} capacitance", model_lib=str(kit.model_lib), section="tt",
        netlist=str(netlist), subckt=cell, ports=subckt_ports(netlist, cell),
        pin="A", output="Y", input_edge="rise", output_edge="fall", side=(), vdd=1.8, temp_c=25,
        in_pct=50, out_pct=50, lo_pct=20, hi_pct=80, derate=1.0)


def test_inv_1_charge_over_swing_matches_small_signal_mean(extracted):
    # The charge over a full ramp between settled states is the integral of the quasi-static C(V), so
    # the charge and the mean small-signal C(V) over the swing agree, here within 5 %.
    kit, st = inv1_stimulus(extracted("sky130_fd_sc_hd__inv_1"))
    init = kit.spinit.read_text()
    charge = pincap.parse(run_deck(pincap.deck(st, 0.01, 0.0005), "tran/inv_1", BUILD, init).log, 1.8)
    small = pincap_ac.mean_capacitance_pf(
        run_deck(pincap_ac.deck(st, 0.0005), "ac/inv_1", BUILD, init).log, 1.8)
    mean_charge = (charge["rise"] + charge["fall"]) / 2
    assert mean_charge == pytest.approx(small, rel=0.05)
    # the two would be a factor of 2 apart if the swing or an edge were counted twice
    assert 0.0015 < small < 0.003


@pytest.mark.parametrize("cell,pin", [("sky130_fd_sc_hd__nor3_1", "B"), ("sky130_fd_sc_hd__a2bb2oi_1", "B1"),
                                      ("sky130_fd_sc_hd__mux2i_2", "S")])
def test_stacked_cell_pin_charge_over_swing_matches_small_signal_mean(cell, pin, extracted):
    # the characteriser's own figure (its capacitance task: the largest over the side states that
    # sensitise the pin's arc, at the smallest table slew and load) against the small-signal method
    # in each of those states, with the same stimulus
    kit, corner = open_kit(), parse_corner(CORNER)
    path = extracted(cell)
    ch = Characteriser(kit, read_header(kit.liberty(CORNER), [cell]), corner, BUILD, 1,
                       netlist=str(path.parent / "{cell}.spice"))
    entry = catalogue.load()[cell]
    plan = ch._plan(entry)
    charge = ch._cap_task(entry, pin, plan)()
    # an input that is non-unate by the function (mux2i_2 S) has two groups: the states of both
    arcs = [a for a in plan["arcs"] if a.related_pin == pin]
    arc = arcs[0]
    slews, loads = plan["grids"][plan["arcs"].index(arc)]
    per_state = {}
    for sess in (s for a in arcs for s in a.sessions):
        if sess.side in per_state:
            continue
        st = ch.stimulus(entry, arc, Session("rise", sess.output_edge, sess.side))
        side = "".join(f"_{p}{v}" for p, v in sess.side)
        ran = BUILD / "runs" / CORNER / f"{cell}_cap_{pin}{side}" / "try0" / "deck.sp"
        # the same stimulus and side inputs, on the models run_deck gives every deck
        assert ran.read_text() == with_reduced_models(pincap.deck(st, slews[0], loads[0]), ran.parent,
                                                      BUILD / "models")
        # the same deck run again: the cache gives the characteriser's own log
        mine = pincap.parse(run_deck(pincap.deck(st, slews[0], loads[0]), f"cap2/{cell}/{pin}{side}", BUILD,
                                     ch.spiceinit).log, corner.vdd)
        small = pincap_ac.mean_capacitance_pf(
            run_deck(pincap_ac.deck(st, loads[0]), f"ac/{cell}/{pin}{side}", BUILD, ch.spiceinit).log,
            corner.vdd)
        per_state[sess.side] = (mine, small)
    for side, (mine, small) in per_state.items():
        assert (mine["rise"] + mine["fall"]) / 2 == pytest.approx(small, rel=0.05), side
    assert charge == pincap.largest({side: mine for side, (mine, _s) in per_state.items()})
    # the product's figure is the largest state's; in each of these pins the largest state is the same
    # by both methods, so the mean of its rise and fall meets the largest small-signal value
    assert (charge["rise"] + charge["fall"]) / 2 == pytest.approx(max(s for _m, s in per_state.values()),
                                                                  rel=0.05)


def test_known_capacitor_by_small_signal(tmp_path):
    st = delay.Stimulus(title="cap", model_lib=str(CASES / "no_models.lib"), section="tt",
                        netlist=str(CASES / "cap_stage.sp"), subckt="cap_stage",
                        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], pin="A", output="Y",
                        input_edge="rise", output_edge="rise", side=(), vdd=1.8, temp_c=25,
                        in_pct=50, out_pct=50, lo_pct=20, hi_pct=80, derate=1.0)
    log = run_deck(pincap_ac.deck(st, 0.0005), "ac", tmp_path, "").log
    assert pincap_ac.mean_capacitance_pf(log, 1.8) == pytest.approx(0.005, rel=0.01)


def test_a_missing_bias_point_fails():
    log = "".join(f"BBAC {1.8 * k / 36:.6g} 2e-15\n" for k in range(36))
    with pytest.raises(ValueError, match="36 of 37"):
        pincap_ac.mean_capacitance_pf(log, 1.8)


def test_a_non_positive_capacitance_fails():
    log = "".join(f"BBAC {1.8 * k / 36:.6g} {0 if k == 5 else 2e-15}\n" for k in range(37))
    with pytest.raises(ValueError, match="not positive"):
        pincap_ac.mean_capacitance_pf(log, 1.8)
