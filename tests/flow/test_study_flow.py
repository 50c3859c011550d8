import re
from dataclasses import replace
from pathlib import Path

import pytest

from bondbreak.aging import drive, ledger, profile, stress
from bondbreak.aging.flow import MISSION_SECTION
from bondbreak.char.corner import Corner
from bondbreak.kit import catalogue
from bondbreak.kit.extract import cell_netlists
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.lut.build import build as build_table
from bondbreak.lut.devices import device
from bondbreak.study import chain, drive_loss

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
HAND = ROOT / "tests/cases/profiles/hand.toml"
DYNAMIC = ROOT / "tests/cases/profiles/dynamic_past_knee.toml"
INV1, INV2 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
SIZE = 2
# Measured on inv_2's chain at hand.toml, P = 2: the table's NMOS loss lies 1.5 % (main) and 1.6 %
# (pre) above the simulated one, 1.4 % of it from the table's W of 1 um against the cells' 0.65 um
# and 0.25 % from interpolating between VGS nodes 25 mV apart; the PMOS (W 1 um in both) 0.25 %.
TABLE_NMOS = 0.02
TABLE_PMOS = 0.005
# The pre-driver's Rage over T lay 11.8 % below the stress bench's inv_1 loaded by inv_2's pin
# capacitance from the kit Liberty, since inv_2's gate is no linear capacitor. Its PMOS stress time
# agreed to 2e-11, as it depends on the input alone.
BENCH_NMOS = 0.15
BENCH_PMOS = 1e-9


def _pin_capacitance_pf(liberty: Path, cell: str) -> float:
    text = liberty.read_text()
    start = text.index(f'cell ("{cell}")')
    return float(re.search(r"^\s*capacitance : ([0-9.eE+-]+);", text[start:], re.M).group(1))


@pytest.fixture(scope="module")
def study():
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        kit = open_kit()
        p = profile.load(HAND)
        _, netlists, failed = cell_netlists([INV1, INV2], BUILD)
        assert not failed, failed
        attrs = read_header(kit.liberty(CORNER), [INV1]).attrs
        init = kit.spinit.read_text()
        text, ch = chain.deck(netlists[INV1], netlists[INV2], SIZE, kit.model_lib, MISSION_SECTION, p,
                              attrs, p.mission["load_pf"])
        bench = chain.run(text, ch, BUILD, init, "study/flow")
        dc = chain.run_dc(ch.stages["main"].fingers("nmos")[0], kit.model_lib, MISSION_SECTION, p, BUILD,
                          init, "study/flow_dc")
        figures = {s: chain.stage_figures(bench, dc, s, p.hci["P"], p) for s in chain.STAGES}
        cases = [drive_loss.Case(ch.load_pf, p.hci["P"], SIZE, s, ch.stages[s].cell, ch.stages[s].netlist,
                                 figures[s].dvth_n_v, figures[s].dvth_p_v) for s in chain.STAGES]
        corner = Corner("mission_hand", MISSION_SECTION, p.mission["temp_c"], p.mission["vdd"])
        aged = BUILD / "study" / "flow_aged"
        losses = drive_loss.simulated(cases, aged, p.name, kit.model_lib, corner, BUILD, init,
                                      "study/flow_drive")

        # the device tables at the mission's temperature between their nodes, at the cells' L
        tables = BUILD / "luts_study"
        for name in drive_loss.TABLE_DEVICES.values():
            dev = device(name)
            build_table(dev, kit, MISSION_SECTION, BUILD, tables / f"{name}.npz", temps=(75.0, 87.5),
                        lengths=dev.lengths_um[:2], export_temps=())
        luts = drive_loss.load_tables(tables)
        table = [drive_loss.tabulated(c, luts, p.mission["vdd"], p.mission["temp_c"]) for c in cases]
        yield {"kit": kit, "profile": p, "netlists": netlists, "attrs": attrs, "init": init,
               "figures": figures, "cases": cases, "losses": losses, "table": table, "aged": aged,
               "corner": corner, "bench": bench, "dc": dc}


@pytest.fixture(scope="module")
def corrected(study):
    # the dynamic profile has hand.toml's mission, so hand.toml's chain serves it
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        p = profile.load(DYNAMIC)
        assert p.mission == study["profile"].mission
        figures = {s: chain.stage_figures(study["bench"], study["dc"], s, p.hci["P"], p)
                   for s in chain.STAGES}
        cases = []
        for s, c in zip(chain.STAGES, study["cases"]):
            f = figures[s]
            cases += [replace(c, dvth_n_v=f.dvth_n_v),
                      replace(c, dvth_n_v=f.dvth_n_corrected_v, corrected=True)]
        losses = drive_loss.simulated(cases, BUILD / "study" / "flow_dynamic", p.name, study["kit"].model_lib,
                                      study["corner"], BUILD, study["init"], "study/flow_dynamic")
        yield {"figures": figures, "losses": {s: losses[2 * k:2 * k + 2] for k, s in enumerate(chain.STAGES)}}


def test_every_stage_is_aged_and_its_devices_lose_drive(study):
    for s, loss in zip(chain.STAGES, study["losses"]):
        f = study["figures"][s]
        assert f.age > 0 and f.dvth_n_v > 0 and f.dvth_p_v > 0
        assert 0 < f.vgs_ratio <= 1 and f.duty_factor > 1
        assert 0 < loss["n"] < 0.1 and 0 < loss["p"] < 0.1


def test_drive_loss_against_the_device_table(study):
    for case, sim, table in zip(study["cases"], study["losses"], study["table"]):
        assert table["n"] == pytest.approx(sim["n"], rel=TABLE_NMOS), case.label
        assert table["p"] == pytest.approx(sim["p"], rel=TABLE_PMOS), case.label


def test_one_session_gives_the_drive_gate_s_own_figures(study):
    # the drive gate's run on the main stage's aged netlist; its log prints six digits a current
    case = study["cases"][1]
    path = study["aged"] / f"{case.label}.sp"
    got = {d.device: d for d in drive.run(case.cell, path, case.netlist, study["kit"].model_lib,
                                           study["corner"], BUILD, study["init"], "study/flow_gate")}
    for key, polarity in (("n", "nmos"), ("p", "pmos")):
        d = got[case.fingers()[polarity].name]
        assert 1 - d.aged_a / d.fresh_a == pytest.approx(study["losses"][1][key], abs=2e-5)


def test_pre_driver_against_the_stress_bench_s_inv1(study):
    # the same input edges; the bench's load is inv_2's pin capacitance in the kit Liberty
    p, kit = study["profile"], study["kit"]
    load = _pin_capacitance_pf(kit.liberty(CORNER), INV2)
    loaded = replace(p, mission={**p.mission, "load_pf": load})
    res = stress.run(catalogue.load()[INV1], study["netlists"][INV1], kit.model_lib, MISSION_SECTION,
                     loaded, study["attrs"], BUILD, study["init"])
    rows = {r.polarity: r for r in ledger.entries(res, loaded)}
    pre = study["figures"]["pre"]
    assert pre.per_period == pytest.approx(rows["nmos"].per_walk, rel=BENCH_NMOS)
    assert pre.age == pytest.approx(rows["nmos"].mission, rel=BENCH_NMOS)
    assert pre.t_eff_s == pytest.approx(rows["pmos"].mission, rel=BENCH_PMOS)


def test_hand_toml_has_no_correction(study):
    for f in study["figures"].values():
        assert f.tau_c_s > 0 and f.nu is None and f.dvth_n_corrected_v is None


def test_the_correction_raises_each_stage_s_nmos_shift_and_loss(corrected):
    for s in chain.STAGES:
        f = corrected["figures"][s]
        static, dynamic = corrected["losses"][s]
        assert 0 < f.nu < 0.5 and f.tau_h_s + f.tau_e_s <= f.tau_c_s
        assert f.dvth_n_corrected_v > f.dvth_n_v
        assert f.local_slope < f.local_slope_corrected
        assert dynamic["n"] > static["n"] and dynamic["p"] == static["p"]
