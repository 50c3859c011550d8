import math
from pathlib import Path

import numpy as np
import pytest

from bondbreak.aging import profile, shift
from bondbreak.study import chain, command, drive_loss
from bondbreak.study.figures import StudyError

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests/cases/profiles/hand.toml"
DYNAMIC = ROOT / "tests/cases/profiles/dynamic_past_knee.toml"
ATTRS = {"slew_lower_threshold_pct_rise": "20.0", "slew_upper_threshold_pct_rise": "80.0",
         "slew_derate_from_library": "1.0"}
NETLIST = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_2
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def _deck(netlist, load_pf=0.01, size=2):
    return chain.deck(netlist, netlist, size, Path("models.lib"), "tt", profile.load(HAND), ATTRS, load_pf)


# DECK

def test_deck_holds_the_period_both_edges_the_cells_and_the_load(netlist):
    text, ch = _deck(netlist)
    # T = 2 / (0.1 x 50 MHz) = 400 ns; each ramp 0.1 ns / 0.6 from 10 ps into its window of
    # 0.01 + 0.1667 + 1 ns
    assert "pulse of period 400 ns" in text.splitlines()[0]
    assert ch.period_s == pytest.approx(400e-9, rel=1e-12)
    assert ("V_IN IN 0 DC 0 PWL(0n 0 0.01n 0 0.176666666667n 1.8 1.18666666667n 1.8 "
            "1.35333333333n 0)") in text
    assert "XPRE IN VGND VNB VPB VPWR MID sky130_fd_sc_hd__inv_1" in text
    assert "XMAIN MID VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_2" in text
    assert "CL OUT 0 0.01p" in text
    assert text.count(f'.include "{netlist}"') == 1
    assert "@m.xmain.x1.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "@m.xmain.x2.msky130_fd_pr__nfet_01v8[vth]" in text
    assert text.count("echo BBOP") == 2


def test_each_stage_maps_its_ports_to_the_chain():
    st = chain.Stage("main", "inv", Path("x"), ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ())
    assert [st.node_vector(n) for n in ("A", "Y", "VGND")] == ["v(mid)", "v(out)", "v(vgnd)"]
    assert st.node_vector("n1") == "v(xmain.n1)"


# BAD INPUT

@pytest.mark.parametrize("load", [-0.01, 0.0, -1e-12, "0.01", True])
def test_a_load_not_positive_fails_naming_it(load):
    with pytest.raises(StudyError, match=f"load {load!r} pF"):
        chain.check_load(load)


def test_the_least_positive_load_passes():
    assert chain.check_load(1e-9) == 1e-9


@pytest.mark.parametrize("size", [3, 16, 0, True, "2"])
def test_an_unknown_size_fails_naming_it(size):
    with pytest.raises(StudyError, match=f"size {size!r} is not one of 1, 2, 4, 8"):
        chain.cell_for_size(size)


def test_drivers_exits_2_on_a_negative_load(capsys, tmp_path):
    assert command.drivers(HAND, tmp_path, load_pf=-0.01) == 2
    assert "load -0.01 pF" in capsys.readouterr().err


def test_drivers_exits_2_on_an_unknown_size(capsys, tmp_path):
    assert command.drivers(HAND, tmp_path, sizes=(1, 3)) == 2
    assert "size 3 is not one of" in capsys.readouterr().err


def test_drivers_exits_2_on_a_profile_without_a_clock(capsys, tmp_path):
    text = "\n".join(line for line in HAND.read_text().splitlines() if not line.startswith("clock_mhz"))
    path = tmp_path / "no_clock.toml"
    path.write_text(text)
    assert command.drivers(path, tmp_path) == 2
    assert "mission.clock_mhz" in capsys.readouterr().err


def test_drivers_exits_2_on_an_inverter_the_kit_lacks(capsys, tmp_path, monkeypatch):
    def kit_without_inv_8(netlist, cell):
        if cell == "sky130_fd_sc_hd__inv_8":
            raise ValueError(f"{netlist}: no .subckt {cell}")
    monkeypatch.setattr(command, "subckt_text", kit_without_inv_8)
    assert command.drivers(HAND, tmp_path) == 2
    assert "sky130_fd_sc_hd__inv_8 is not in the kit's netlist" in capsys.readouterr().err


def test_drivers_exits_1_on_an_inverter_that_does_not_extract(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(command.drive_loss, "load_tables", lambda folder: {})
    monkeypatch.setattr(command, "cell_netlists", lambda cells, build: (
        "", {}, {"sky130_fd_sc_hd__inv_4": "signoff extract failed: no layout"}))
    assert command.drivers(HAND, tmp_path) == 1
    assert "sky130_fd_sc_hd__inv_4 has no extracted netlist" in capsys.readouterr().err


def test_a_missing_device_table_fails_naming_it(tmp_path):
    with pytest.raises(StudyError, match="nfet_01v8.npz missing"):
        drive_loss.load_tables(tmp_path)


def _at_1_ghz(tmp_path, activity):
    path = tmp_path / f"fast_{activity}.toml"
    path.write_text(HAND.read_text().replace("clock_mhz = 50", "clock_mhz = 1000").replace(
        "activity = 0.1", f"activity = {activity}"))
    return profile.load(path)


def test_half_a_period_no_longer_than_a_window_fails(netlist, tmp_path):
    # a window is 1.17667 ns; at 1 GHz half the period is 1 / activity ns
    chain.deck(netlist, netlist, 2, Path("models.lib"), "tt", _at_1_ghz(tmp_path, 0.849), ATTRS, 0.01)
    with pytest.raises(StudyError, match="period of 2.353 ns"):
        chain.deck(netlist, netlist, 2, Path("models.lib"), "tt", _at_1_ghz(tmp_path, 0.85), ATTRS, 0.01)


def test_a_cell_whose_nmos_is_not_the_tables_fails_naming_it(tmp_path):
    path = tmp_path / "lvt.spice"
    path.write_text(NETLIST.replace("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ",
                                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt "))
    with pytest.raises(StudyError, match="inv_1 X0 is sky130_fd_pr__nfet_01v8_lvt"):
        drive_loss.check_table_models("sky130_fd_sc_hd__inv_1", path)
    drive_loss.check_table_models("sky130_fd_sc_hd__inv_2", path)


# ONE PERIOD AND THE MISSION

def test_period_waveform_adds_the_windows_and_the_holds():
    t = np.linspace(0, 2e-9, 201)
    y = np.where(t < 1e-9, 2.0, 0.0)
    tc, yc = chain.period_waveform(t, y, 1e-9, (3.0, 0.5), 10e-9)
    # window 0: 2 x 1 ns less half of its last 0.01 ns interval, where y falls to 0; the hold at the
    # input's 1: 3 x 4 ns; window 1: nothing; the hold at its 0: 0.5 x 4 ns
    assert tc[0] == 0 and tc[-1] == pytest.approx(10e-9, rel=1e-12)
    assert chain.integral(tc, yc) == pytest.approx(1.99e-9 + 12e-9 + 2e-9, rel=1e-9)


def test_a_hold_that_is_not_positive_fails():
    t = np.linspace(0, 2e-9, 11)
    with pytest.raises(StudyError, match="too short"):
        chain.period_waveform(t, t, 1e-9, (0.0, 0.0), 2e-9)


def _synthetic_bench(ch, vg_windows: float):
    """The pre-driver's NMOS at VG = vg_windows through both windows and at the input's 1, 0 V at its 0,
    VDS = 1.8 V, Vth 0.5 V, VDSAT 0.3 V; its PMOS at |Vth| 0.9 V, so stressed only at the input's 0."""
    t = np.linspace(0, 2 * ch.window_s, 401)
    st = ch.stages["pre"]
    level = {"v(in)": vg_windows, "v(mid)": 1.8, "v(vpwr)": 1.8, "v(vgnd)": 0.0}
    for d in st.devices:
        vv = st.vectors(d)
        level[vv["vth"]] = 0.5 if d.polarity == "nmos" else -0.9
        level[vv["vdsat"]] = 0.3
    series = {v: np.full_like(t, level.get(v, 0.0)) for v in ch.vectors}
    ops = {(1,): {v.lower(): level.get(v, 0.0) for v in ch.vectors},
           (0,): {v.lower(): (0.0 if v == "v(in)" else level.get(v, 0.0)) for v in ch.vectors}}
    return chain.Bench(ch, t, series, ops)


def test_the_age_of_a_constant_bias_against_a_hand_calculation(netlist):
    _, ch = _deck(netlist)
    p = profile.load(HAND)
    bench = _synthetic_bench(ch, 1.0)
    vgs = np.linspace(0, 1.8, 361)
    dc = chain.DcSweep(vgs, np.full_like(vgs, 0.5), np.full_like(vgs, 0.3), 1.8)
    f = chain.stage_figures(bench, dc, "pre", 2, p)

    # Rage = 1 x (1.0 - 0.5)^2 exp(2 (1.8 - 0.3)) through both windows (2 x 1.17667 ns) and the hold
    # at the input's 1 (200 - 1.17667 ns), none at its 0; ten years over T = 400 ns
    rate = 0.25 * math.exp(3.0)
    window = (0.01 + 0.1 / 0.6 + 1.0) * 1e-9
    per_period = rate * (2 * window + 200e-9 - window)
    years_s = 10 * 365.25 * 24 * 3600
    assert f.per_period == pytest.approx(per_period, rel=1e-9)
    assert f.age == pytest.approx(per_period * years_s / 400e-9, rel=1e-9)
    assert f.dvth_n_v == pytest.approx(shift.hcd_shift(f.age, p.hci_shift), rel=1e-12)

    # the PMOS: stressed through the hold at the input's 0 alone
    arrhenius = math.exp(-0.1 / 8.617333262e-5 * (1 / (85 + 273.15) - 1 / (25 + 273.15)))
    assert f.stress_per_period_s == pytest.approx(200e-9 - window, rel=1e-9)
    assert f.t_eff_s == pytest.approx((200e-9 - window) * arrhenius * years_s / 400e-9, rel=1e-9)


@pytest.mark.parametrize("moved", [0, 1])
def test_a_stage_whose_fingers_disagree_fails_naming_them(netlist, moved):
    _, ch = _deck(netlist)
    bench = _synthetic_bench(ch, 1.0)
    st = ch.stages["main"]
    bench.series["v(mid)"][:] = 1.0
    bench.series["v(out)"][:] = 1.8
    fingers = st.fingers("nmos")
    for d in fingers:
        vv = st.vectors(d)
        bench.series[vv["vth"]][:] = 0.5
        bench.series[vv["vdsat"]][:] = 0.3
    vgs = np.linspace(0, 1.8, 361)
    dc = chain.DcSweep(vgs, np.full_like(vgs, 0.5), np.full_like(vgs, 0.3), 1.8)
    assert chain.stage_figures(bench, dc, "main", 2, profile.load(HAND)).per_period > 0

    # 1 mV on one finger's Vth moves its Rage by about 0.4 %, past the 0.1 % the fingers may differ by
    vth = st.vectors(fingers[moved])["vth"]
    bench.series[vth] = bench.series[vth] + 0.001
    with pytest.raises(StudyError, match="fingers X1 and X2 disagree"):
        chain.stage_figures(bench, dc, "main", 2, profile.load(HAND))


def test_fingers_agree_just_within_the_bound_and_not_past_it():
    chain._fingers_agree({"X1": 1.0, "X2": 1.0 + 0.99e-3}, "x")
    chain._fingers_agree({"X1": 1.0 + 0.99e-3, "X2": 1.0}, "x")
    with pytest.raises(StudyError, match="disagree"):
        chain._fingers_agree({"X1": 1.0, "X2": 1.0 + 1.01e-3}, "x")
    with pytest.raises(StudyError, match="disagree"):
        chain._fingers_agree({"X1": 1.0 + 1.01e-3, "X2": 1.0}, "x")


def test_a_dc_sweep_that_stops_short_of_vdd_fails():
    vgs = np.linspace(0, 1.7, 11)
    dc = chain.DcSweep(vgs, np.full_like(vgs, 0.5), np.full_like(vgs, 0.3), 1.8)
    with pytest.raises(StudyError, match="stops at VGS = 1.7 V"):
        dc.vth_at_vdd


# DYNAMIC STRESS

# Sample ranges of the stage's NMOS over 20001 samples, 10000 a window, with Vth 0.5 V, VDSAT 0.3 V and
# the profile's r_h 0.5, r_e 1.0, v_h 1.2 V; every other sample has VG = 0 and counts for nothing.
SEGMENTS = [
    (1000, 3000, 0.6, 1.8),      # window 0, hot holes: VGS/VDS 0.33, VDS 1.8 V
    (4000, 5500, 1.8, 1.0),      # window 0, hot electrons: VGS/VDS 1.8
    (6000, 7000, 0.9, 1.5),      # window 0, counted only: VGS/VDS 0.6
    (11000, 12000, 0.55, 1.3),   # window 1, hot holes: VGS/VDS 0.42, VDS 1.3 V
    (13000, 13500, 0.52, 1.1),   # window 1, counted only: VDS below v_h
]
RUN_ENDS = 2e-3                  # a run moves its class time by up to a step at each end


def _dynamic_bench(ch, stage_name):
    t = np.linspace(0, 2 * ch.window_s, 20001)
    st = ch.stages[stage_name]
    gate, drain = st.node_vector("A"), st.node_vector("Y")
    level = {gate: 0.0, drain: 1.8, "v(vpwr)": 1.8, "v(vgnd)": 0.0}
    for d in st.devices:
        vv = st.vectors(d)
        level[vv["vth"]] = 0.5 if d.polarity == "nmos" else -0.9
        level[vv["vdsat"]] = 0.3
    series = {v: np.full_like(t, level.get(v, 0.0)) for v in ch.vectors}
    for first, end, vg, vd in SEGMENTS:
        series[gate][first:end] = vg
        series[drain][first:end] = vd
    ops = {s: {v.lower(): level.get(v, 0.0) for v in ch.vectors} for s in ((0,), (1,))}
    return chain.Bench(ch, t, series, ops)


def _dynamic_chain(netlist):
    p = profile.load(DYNAMIC)
    _, ch = chain.deck(netlist, netlist, 2, Path("models.lib"), "tt", p, ATTRS, 0.01)
    vgs = np.linspace(0, 1.8, 361)
    return p, ch, chain.DcSweep(vgs, np.full_like(vgs, 0.5), np.full_like(vgs, 0.3), 1.8)


def test_nu_of_a_stage_against_a_hand_calculation(netlist):
    p, ch, dc = _dynamic_chain(netlist)
    f = chain.stage_figures(_dynamic_bench(ch, "pre"), dc, "pre", 2, p)

    # in steps of window / 10000: tau_h 2000 + 1000, tau_e 1500, tau_c 6000, so nu = 1500 / 6000
    step = ch.window_s / 10000
    assert f.tau_h_s == pytest.approx(3000 * step, rel=RUN_ENDS)
    assert f.tau_e_s == pytest.approx(1500 * step, rel=RUN_ENDS)
    assert f.tau_c_s == pytest.approx(6000 * step, rel=RUN_ENDS)
    assert f.nu == pytest.approx(0.25, rel=2 * RUN_ENDS)

    # Eq. 11 on AGE, and its first term alone on the neutralised quarter
    static = shift.hcd_shift(f.age, p.hci_shift)
    first = 3.1e-4 * f.age ** 0.5
    assert f.dvth_n_v == pytest.approx(static, rel=1e-12)
    assert f.dvth_n_corrected_v == pytest.approx((1 - f.nu) * static + f.nu * first, rel=1e-12)
    assert f.local_slope < f.local_slope_corrected


def test_without_hci_dynamic_nu_and_the_corrected_figures_are_none(netlist):
    _, ch = _deck(netlist)
    vgs = np.linspace(0, 1.8, 361)
    dc = chain.DcSweep(vgs, np.full_like(vgs, 0.5), np.full_like(vgs, 0.3), 1.8)
    f = chain.stage_figures(_dynamic_bench(ch, "pre"), dc, "pre", 2, profile.load(HAND))
    assert f.tau_c_s == pytest.approx(6000 * ch.window_s / 10000, rel=RUN_ENDS)
    assert (f.tau_h_s, f.tau_e_s, f.nu, f.dvth_n_corrected_v) == (None, None, None, None)
    assert (f.local_slope, f.local_slope_corrected) == (None, None)
    assert (f.quasi_saturated, f.quasi_saturated_corrected) == (None, None)


def test_one_share_serves_every_p(netlist):
    p, ch, dc = _dynamic_chain(netlist)
    bench = _dynamic_bench(ch, "pre")
    share = chain.neutralised_share(bench, "pre", p)
    assert [chain.stage_figures(bench, dc, "pre", P, p, share).nu for P in chain.P_VALUES] == [share.nu] * 3
    assert chain.stage_figures(bench, dc, "pre", 20, p).nu == share.nu


@pytest.mark.parametrize("moved", [0, 1])
def test_fingers_whose_nu_disagree_fail_naming_them(netlist, moved):
    p, ch, _ = _dynamic_chain(netlist)
    bench = _dynamic_bench(ch, "main")
    assert chain.neutralised_share(bench, "main", p).nu == pytest.approx(0.25, rel=2 * RUN_ENDS)

    # Vth above VGS over the hot-electron run of one finger: its nu falls to 0
    vth = ch.stages["main"].vectors(ch.stages["main"].fingers("nmos")[moved])["vth"]
    bench.series[vth][4000:5500] = 2.0
    with pytest.raises(StudyError, match="NMOS nu: parallel fingers X1 and X2 disagree"):
        chain.neutralised_share(bench, "main", p)


# DRIVE LOG

def test_parse_reads_each_case_and_fails_on_a_missing_current(netlist):
    case = drive_loss.Case(0.01, 2, 2, "main", "sky130_fd_sc_hd__inv_2", netlist, 0.02, 0.04)
    log = ("i(vd_fresh_0_n) = -2.72e-04\ni(vd_aged_0_n) = -2.62e-04\n"
           "i(vd_fresh_0_p) = 1.43e-04\ni(vd_aged_0_p) = 1.36e-04\n")
    assert drive_loss.parse(log, [case]) == {(0, "n"): (2.72e-4, 2.62e-4), (0, "p"): (1.43e-4, 1.36e-4)}
    with pytest.raises(StudyError, match=r"no aged current for .*inv_2_main_size2_P2_0.01pF \(p\)"):
        drive_loss.parse(log.replace("i(vd_aged_0_p) = 1.36e-04\n", ""), [case])
    with pytest.raises(StudyError, match="printed twice"):
        drive_loss.parse(log + "i(vd_aged_0_p) = 1.36e-04\n", [case])


def test_loss_fails_where_the_aged_device_drives_more():
    assert drive_loss.loss(2.0, 1.5, "x") == pytest.approx(0.25)
    assert drive_loss.loss(2.0, 2.0, "x") == 0.0
    with pytest.raises(StudyError, match="more than the fresh"):
        drive_loss.loss(2.0, 2.000001, "x")
    with pytest.raises(StudyError, match="fresh device drives 0"):
        drive_loss.loss(0.0, 0.0, "x")
