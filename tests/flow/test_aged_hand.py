import math
from pathlib import Path

import pytest

from bondbreak.aging import devices, flow, ledger, netlist, profile, stress
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit

ROOT = Path(__file__).resolve().parents[2]
PROFILES = ROOT / "tests/cases/profiles"
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def aged(name: str, cells=(INV1,)):
    """Ledger rows and gate sources of `cells` aged by tests/cases/profiles/<name>.toml."""
    assert flow.age(PROFILES / f"{name}.toml", list(cells), BUILD, jobs=2, stage="netlists") == 0
    folder = BUILD / "aged" / f"{name}__{CORNER}"
    rows = {(r["cell"], r["device"]): r for r in ledger.read(folder / "ledger.csv")}
    sources = {c: netlist.read_sources(folder / f"{c}.sp") for c in cells}
    return rows, sources


def nbti_by_hand(p, duty):
    """dVth_p of a PMOS stressed a share `duty` of the mission, written out from the formulas."""
    nb, m = p.nbti, p.mission
    arr = math.exp(-nb["Ea_eV"] / 8.617333262e-5
                   * (1 / (m["temp_c"] + 273.15) - 1 / (nb["T_ref_c"] + 273.15)))
    t_eff = duty * m["years"] * 365.25 * 24 * 3600 * arr
    return t_eff, ((nb["A"] * t_eff ** nb["n"]) ** nb["S"] + nb["N0"] ** nb["S"]) ** (1 / nb["S"])


def test_inv1_pmos_source_against_hand_nbti():
    p = profile.load(PROFILES / "hand.toml")
    rows, sources = aged("hand")
    t_eff, dvth = nbti_by_hand(p, 1 - p.mission["signal_probability"])
    assert float(rows[(INV1, "X1")]["mission"]) == pytest.approx(t_eff, rel=0.02)
    assert sources[INV1]["X1"][2] == pytest.approx(+dvth, rel=0.02)


def test_inv1_nmos_source_against_its_hcd_ledger_entry():
    p = profile.load(PROFILES / "hand.toml")
    rows, sources = aged("hand")
    row = rows[(INV1, "X0")]
    assert row["mechanism"] == "HCD" and row["polarity"] == "nmos"
    s, age = p.hci_shift, float(row["mission"])
    dvth = ((s["P1"] * age ** s["n1"]) ** s["S"] + (s["P2"] * age ** s["n2"]) ** s["S"]) ** (1 / s["S"])
    assert age > 0 and sources[INV1]["X0"][2] == pytest.approx(-dvth, rel=1e-6)
    assert float(row["hold_share"]) == 0.0     # the static states add no HCD


def test_twice_the_activity_gives_twice_the_age():
    rows1, _ = aged("hand")
    rows2, _ = aged("hand_activity2")
    a1, a2 = float(rows1[(INV1, "X0")]["mission"]), float(rows2[(INV1, "X0")]["mission"])
    assert a2 / a1 == pytest.approx(2.0, rel=0.02)


def test_duty_quarter_against_three_quarters_in_both_orders():
    r25, _ = aged("duty25")
    r75, _ = aged("duty75")
    d25, d75 = float(r25[(INV1, "X1")]["dvth_v"]), float(r75[(INV1, "X1")]["dvth_v"])
    assert d75 / d25 == pytest.approx(3 ** 0.17, rel=0.02)
    assert d25 / d75 == pytest.approx(3 ** -0.17, rel=0.02)


def test_dc_on_inverter_ages_nothing_in_its_holds(extracted):
    kit = open_kit()
    p = profile.load(PROFILES / "hand.toml")
    res = stress.run(catalogue.load()[INV1], extracted(INV1), kit.model_lib, "tt", p,
                     read_header(kit.liberty(CORNER)).attrs, BUILD, kit.spinit.read_text())
    nmos = next(d for d in res.devices if d.polarity == "nmos")
    pmos = next(d for d in res.devices if d.polarity == "pmos")
    assert nmos.hold_rate[(1,)] == 0.0 and nmos.hold_rate[(0,)] == 0.0   # on at VDS = 0; off
    assert pmos.hold_rate[(0,)] == 1.0 and pmos.hold_rate[(1,)] == 0.0   # NBTI while A is low


def test_nor3_each_nmos_ages_only_on_its_own_gate_pin_rising_from_000(extracted):
    # nor3_1's output falls only on leaving 000, through the one NMOS whose gate the rising input
    # drives (the other two stay off): each NMOS's non-zero edges are exactly its own pin rising from
    # 000, the pin found from the netlist's gate net among the subcircuit's ports
    kit = open_kit()
    p = profile.load(PROFILES / "hand.toml")
    cell = catalogue.load()["sky130_fd_sc_hd__nor3_1"]
    path = extracted(cell.name)
    res = stress.run(cell, path, kit.model_lib, "tt", p,
                     read_header(kit.liberty(CORNER)).attrs, BUILD, kit.spinit.read_text())
    ports = devices.ports_of(path, cell.name)
    nmos = [d for d in devices.devices(path, cell.name) if d.polarity == "nmos"]
    assert len(nmos) == 3 and all(d.g in ports for d in nmos)
    pin_of = {d.name: cell.inputs.index(d.g) for d in nmos}
    assert sorted(pin_of.values()) == [0, 1, 2]
    aged_edges = {d.name: [k for k, x in enumerate(d.edge) if x > 0] for d in res.devices}
    for name, pin in pin_of.items():
        own = [k for k, e in enumerate(res.edges)
               if e.before == (0, 0, 0) and e.pin == pin and e.direction == "rise"]
        assert len(own) == 1
        assert aged_edges[name] == own, (name, cell.inputs[pin])


def test_nor3_a_age_at_probability_0_1_against_a_hand_weighted_sum(extracted):
    # A's NMOS ages only on A rising from 000, which independent inputs at signal probability 0.1 give
    # 0.9 x 0.9 = 81 % of A's rising toggles (4 of the 8 toggles a walk)
    kit = open_kit()
    p = profile.load(PROFILES / "sp01.toml")
    cell = catalogue.load()["sky130_fd_sc_hd__nor3_1"]
    res = stress.run(cell, extracted(cell.name), kit.model_lib, "tt", p,
                     read_header(kit.liberty(CORNER)).attrs, BUILD, kit.spinit.read_text())
    rows = {r.device: r for r in ledger.entries(res, p)}
    dev = next(d for d in res.devices
               if d.polarity == "nmos" and res.edges[max(range(len(d.edge)), key=d.edge.__getitem__)].pin == 0)
    single_edge_age = max(dev.edge)
    tw = 2 ** 3 / (p.mission["activity"] * p.mission["clock_mhz"] * 1e6)
    by_hand = 4 * 0.9 * 0.9 * single_edge_age * p.mission["years"] * 365.25 * 86400 / tw
    assert rows[dev.name].mission == pytest.approx(by_hand, rel=0.02)
