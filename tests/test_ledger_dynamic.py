from dataclasses import replace
from pathlib import Path

import pytest

from bondbreak.aging import dynamic, ledger, shift, walk
from bondbreak.aging.dynamic import Times
from bondbreak.aging.flow import dynamic_words
from bondbreak.aging.profile import load
from bondbreak.aging.stress import DeviceStress, StressResult

CASES = Path(__file__).parent / "cases/profiles"
PROFILE = load(CASES / "dynamic_past_knee.toml")


def inverter(prof):
    # one NMOS ageing on the output-falling edge only, and one PMOS; the walk of one input
    edges = walk.eulerian_walk(1)
    sched = walk.schedule(1, edges, prof.mission["activity"], prof.mission["clock_mhz"],
                          prof.mission["signal_probability"], 1e-9)
    nmos = DeviceStress("X0", "sky130_fd_pr__nfet_01v8", "nmos", "HCD", edge=[2e-10, 0.0],
                        hold_rate={(0,): 0.0, (1,): 0.0},
                        times=[Times(17e-12, 55e-12, 121e-12), Times(0.0, 0.0, 0.0)])
    pmos = DeviceStress("X1", "sky130_fd_pr__pfet_01v8_hvt", "pmos", "NBTI", edge=[1e-10, 5e-10],
                        hold_rate={(0,): 1.0, (1,): 0.0})
    return StressResult("sky130_fd_sc_hd__inv_1", edges, sched, [nmos, pmos], [0.0, 1.8])


def test_nmos_row_carries_times_nu_and_both_shifts():
    rows = ledger.entries(inverter(PROFILE), PROFILE)
    n = rows[0]
    assert (n.tau_h_s, n.tau_e_s, n.tau_c_s) == (17e-12, 55e-12, 121e-12)
    assert n.nu == pytest.approx(17 / 121)
    assert n.dvth_static_v == shift.hcd_shift(n.mission, PROFILE.hci_shift)
    assert n.dvth_v == pytest.approx((1 - 17 / 121) * n.dvth_static_v
                                     + 17 / 121 * 3.1e-4 * n.mission ** 0.5, rel=1e-12)
    assert n.dvth_v > n.dvth_static_v


def test_pmos_row_has_no_dynamic_figures():
    p = ledger.entries(inverter(PROFILE), PROFILE)[1]
    assert (p.tau_h_s, p.tau_e_s, p.tau_c_s, p.nu, p.dvth_static_v) == (None,) * 5


def test_without_the_section_the_shift_is_static(tmp_path):
    prof = replace(PROFILE, dynamic=None)
    n = ledger.entries(inverter(prof), prof)[0]
    assert (n.tau_h_s, n.tau_e_s, n.nu) == (None, None, None)
    assert n.tau_c_s == 121e-12 and n.dvth_v == n.dvth_static_v
    ledger.write(tmp_path / "ledger.csv", [n])
    row = ledger.read(tmp_path / "ledger.csv")[0]
    assert (row["nu"], row["tau_h_s"], row["tau_c_s"]) == ("", "", "1.21e-10")


def test_header_words_name_the_parameters_and_the_largest_nu():
    rows = ledger.entries(inverter(PROFILE), PROFILE)
    words = dynamic_words(PROFILE, rows)
    assert "r_h = 0.5, r_e = 1 and v_h = 1.2 V" in words
    assert "largest nu is 0.1405 (sky130_fd_sc_hd__inv_1 X0)" in words
    assert "no [hci.dynamic]" in dynamic_words(replace(PROFILE, dynamic=None), rows)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_header_picks_the_largest_nu_in_both_orders(order):
    rows = ledger.entries(inverter(PROFILE), PROFILE)
    a, b = (replace(rows[0], device=d, nu=nu) for d, nu in zip(("X0", "X2"), order))
    top = "X0" if order[0] > order[1] else "X2"
    assert f"largest nu is 0.3 (sky130_fd_sc_hd__inv_1 {top})" in dynamic_words(PROFILE, [a, b])


def test_times_list_must_match_the_edges():
    res = inverter(PROFILE)
    res.devices[0].times.pop()
    with pytest.raises(ValueError, match="1 edges' times for 2 weights"):
        ledger.entries(res, PROFILE)


def test_nu_by_hand_from_the_edges():
    assert dynamic.neutralised_share(dynamic.walk_times(inverter(PROFILE).devices[0].times, (1.0, 1.0))) \
        == pytest.approx(17 / 121)
