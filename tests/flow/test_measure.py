import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from bondbreak.char import delay, pincap
from bondbreak.spice.run import run_deck

CASES = Path(__file__).parent.parent / "cases"
R, VDD = 10e3, 1.8


def stimulus(subckt, edge="rise"):
    netlist = CASES / f"{subckt}.sp"
    return delay.Stimulus(title=f"{subckt} test", model_lib=str(CASES / "no_models.lib"),
                          section="tt", netlist=str(netlist), subckt=subckt,
                          ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], pin="A", output="Y",
                          input_edge=edge, output_edge=edge, side=(), vdd=VDD, temp_c=25,
                          in_pct=50, out_pct=50, lo_pct=20, hi_pct=80, derate=1.0)


def rc_ramp_response(t, ramp, tau):
    """Output of an RC low-pass to a 0-to-1 ramp lasting `ramp` that starts at t = 0."""
    if t <= 0:
        return 0.0
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * math.exp(-t / tau) * (math.exp(ramp / tau) - 1)


def crossing(level, ramp, tau):
    return brentq(lambda t: rc_ramp_response(t, ramp, tau) - level, 0, ramp + 50 * tau)


@pytest.mark.parametrize("slew_ns,load_pf", [(0.1, 0.01), (1.0, 0.005)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_stage_delay_and_transition_by_formula(tmp_path, slew_ns, load_pf, edge):
    # An RC stage driven by a straight ramp has a closed-form response. A swapped edge, a wrong
    # threshold or a factor of 2 in the ramp would each miss the 1 % by far.
    st = stimulus("rc_stage", edge)
    run = lambda deck, attempt: run_deck(deck, f"rc{attempt}", tmp_path, "").log  # noqa: E731
    p = delay.Point(slew_ns, load_pf)
    got_delay, got_tran = delay.measure(run, st, [p])[p]
    ramp, tau = slew_ns * 1e-9 / 0.6, R * load_pf * 1e-12
    want_delay = crossing(0.5, ramp, tau) - ramp / 2
    want_tran = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)
    assert got_delay * 1e-9 == pytest.approx(want_delay, rel=0.01)
    assert got_tran * 1e-9 == pytest.approx(want_tran, rel=0.01)


def test_pin_capacitance_of_a_known_capacitor(tmp_path):
    st = stimulus("cap_stage", "rise")
    log = run_deck(pincap.deck(st, 0.01, 0.0005), "cap", tmp_path, "").log
    got = pincap.parse(log, VDD)
    assert got["rise"] == pytest.approx(0.005, rel=0.05)
    assert got["fall"] == pytest.approx(0.005, rel=0.05)


def test_pin_capacitance_log_without_a_value_fails():
    with pytest.raises(ValueError, match="no fall value"):
        pincap.parse("PINCAP rise -9e-15\n", VDD)
