import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bondbreak.aging import dynamic, flow, ledger, netlist, profile, stress
from bondbreak.aging.devices import ports_of
from bondbreak.aging.stress import read_data
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.spice.deck import render
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
PROFILE = ROOT / "tests/cases/profiles/dynamic_past_knee.toml"
DECK = ROOT / "tests/cases/dynamic_edge_inv1.sp"
PRE_NS, SETTLE_NS, STEP_PS = 0.01, 1.0, 0.1
FINE_S = 1e-15
VECTORS = ["v(a)", "v(y)", "v(vgnd)", "@m.xdut.x0.msky130_fd_pr__nfet_01v8[vth]",
           "@m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat]"]


def edge_classes(netlist: Path) -> tuple:
    """tau_h, tau_e, tau_c of inv_1's NMOS over one output-falling edge, from a deck of its own at a
    tenth of the bench's step, each class read on a 1 fs grid of the interpolated voltages."""
    prof = tomllib.loads(PROFILE.read_text())
    m, dyn = prof["mission"], prof["hci"]["dynamic"]
    ramp_ns = m["input_slew_ns"] / 0.6
    window_ns = PRE_NS + ramp_ns + SETTLE_NS
    kit = open_kit()
    text = render(DECK.read_text(), model_lib=kit.model_lib, section="tt", netlist=netlist,
                  temp_c=m["temp_c"], vdd=m["vdd"], pre_ns=PRE_NS, ramp_end_ns=f"{PRE_NS + ramp_ns:.9g}",
                  slew_ns=m["input_slew_ns"], load_ff=f"{m['load_pf'] * 1e3:.6g}", step_ps=STEP_PS,
                  window_ns=f"{window_ns:.9g}")
    res = run_deck(text, "dynamic_edge_inv1", BUILD, kit.spinit.read_text(), outputs=("edge.data",))
    t, v = read_data(res.files["edge.data"], VECTORS)
    fine = np.arange(0.0, t[-1], FINE_S)
    a, y, g, vth, vdsat = (np.interp(fine, t, v[k]) for k in VECTORS)
    vgs, vds = a - g, y - g
    counted = (vds > np.abs(vdsat)) & (vgs > np.abs(vth))
    hole = counted & (vgs <= dyn["r_h"] * vds) & (vds >= dyn["v_h"])
    electron = counted & (vgs >= dyn["r_e"] * vds)
    assert y[0] > 1.7 and abs(y[-1]) < 0.04, f"Y from {y[0]:.4g} V to {y[-1]:.4g} V"
    return tuple(float(np.count_nonzero(c)) * FINE_S for c in (hole, electron, counted))


@pytest.mark.flow
def test_bench_classes_against_a_deck_of_its_own(extracted):
    # the stress bench's output-falling edge of inv_1 (A rises) against the deck above: tau_h, tau_e,
    # tau_c and nu within 2 %
    netlist = extracted(INV1)
    kit = open_kit()
    prof = profile.load(PROFILE)
    header = read_header(kit.liberty("tt_025C_1v80"), [INV1])
    got = stress.run(catalogue.load()[INV1], netlist, kit.model_lib, "tt", prof, header.attrs, BUILD,
                     kit.spinit.read_text())
    (k,) = [i for i, e in enumerate(got.edges) if e.direction == "rise"]
    (nmos,) = [d for d in got.devices if d.polarity == "nmos"]
    bench = nmos.times[k]
    hole, electron, counted = edge_classes(netlist)
    print(f"bench tau_h {bench.hole_s:.5g}, tau_e {bench.electron_s:.5g}, tau_c {bench.counted_s:.5g}; "
          f"deck {hole:.5g}, {electron:.5g}, {counted:.5g}")
    assert hole > 5e-12 and electron > 5e-12 and counted > hole + electron
    assert bench.hole_s == pytest.approx(hole, rel=0.02)
    assert bench.electron_s == pytest.approx(electron, rel=0.02)
    assert bench.counted_s == pytest.approx(counted, rel=0.02)
    assert dynamic.neutralised_share(bench) == pytest.approx(min(hole, electron) / counted, rel=0.02)


@pytest.mark.flow
def test_ledger_nu_and_gate_source_against_a_deck_of_its_own(extracted):
    # the aged inv_1's ledger nu and NMOS gate source against the deck above: nu = min(tau_h, tau_e) /
    # tau_c within 2 %, and the source -[(1 - nu) dP(AGE) + nu P1 AGE^n1] within 1 %
    hole, electron, counted = edge_classes(extracted(INV1))
    nu = min(hole, electron) / counted
    assert flow.age(PROFILE, [INV1], BUILD, jobs=2, stage="netlists") == 0
    folder = BUILD / "aged" / f"dynamic_past_knee__{CORNER}"
    row = {r["device"]: r for r in ledger.read(folder / "ledger.csv")}["X0"]
    assert float(row["nu"]) == pytest.approx(nu, rel=0.02)
    s = profile.load(PROFILE).hci_shift
    age = float(row["mission"])
    first = s["P1"] * age ** s["n1"]
    static = (first ** s["S"] + (s["P2"] * age ** s["n2"]) ** s["S"]) ** (1 / s["S"])
    source = netlist.read_sources(folder / f"{INV1}.sp")["X0"][2]
    assert source == pytest.approx(-((1 - nu) * static + nu * first), rel=0.01)
    assert float(row["dvth_static_v"]) == pytest.approx(static, rel=1e-6)


SECOND = """* second simulation of inv_1's fall at the profile's point, written apart from delay.sp
.lib "{model_lib}" tt
.include "{netlist}"
.temp 25
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PWL(0 0 20p 0 {t_end}p 1.8)
XDUT {ports} sky130_fd_sc_hd__inv_1
CL Y 0 {load_ff}f
.control
tran 0.1p 2n 0 0.1p
meas tran tin when v(a)=0.9 rise=1
meas tran tout when v(y)=0.9 fall=1
echo BBSECOND $&tin $&tout
.endc
.end
"""


def second_fall_ns(netlist: Path, job: str) -> float:
    m = tomllib.loads(PROFILE.read_text())["mission"]
    kit = open_kit()
    deck = SECOND.format(model_lib=kit.model_lib, netlist=netlist, t_end=20 + m["input_slew_ns"] * 1e3 / 0.6,
                         ports=" ".join(ports_of(netlist, INV1)), load_ff=m["load_pf"] * 1e3)
    log = run_deck(deck, job, BUILD, kit.spinit.read_text()).log
    tin, tout = (float(x) for x in next(ln for ln in log.splitlines() if ln.startswith("BBSECOND")).split()[1:])
    return (tout - tin) * 1e9


@pytest.mark.flow
def test_report_delay_change_against_a_second_simulation(fresh_extracted):
    # inv_1's cell_fall at the profile's slew and load on the aged netlists without and with the
    # correction (dynamic.json) against a deck written apart: each within 1 %, the change within 10 %
    fresh_extracted([INV1])
    assert flow.age(PROFILE, [INV1], BUILD, jobs=2, pending_check=False) == 0
    name = f"dynamic_past_knee__{CORNER}"
    data = json.loads((BUILD / "aged" / name / "dynamic.json").read_text())
    (arc,) = [a for a in data["arcs"] if a["cell"] == INV1 and a["table"] == "cell_fall"]
    static = second_fall_ns(BUILD / "static" / name / f"{INV1}.sp", "dynamic_second/static")
    corrected = second_fall_ns(BUILD / "aged" / name / f"{INV1}.sp", "dynamic_second/corrected")
    print(f"cell_fall without {arc['static_ns']:.6g} ns against {static:.6g}, with {arc['corrected_ns']:.6g} "
          f"against {corrected:.6g}")
    assert arc["static_ns"] == pytest.approx(static, rel=0.01)
    assert arc["corrected_ns"] == pytest.approx(corrected, rel=0.01)
    assert corrected - static > 0.5e-3
    assert arc["corrected_ns"] - arc["static_ns"] == pytest.approx(corrected - static, rel=0.1)
