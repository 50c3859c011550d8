import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bondbreak.aging import flow, ledger, netlist, profile, rates, stress
from bondbreak.aging.devices import devices, vectors
from bondbreak.kit import catalogue
from bondbreak.kit.extract import cell_netlists
from bondbreak.kit.header import read_header
from bondbreak.kit.netlist import subckt_text
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
PROFILES = ROOT / "tests/cases/profiles"
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
CORNER = "tt_025C_1v80"
NOR3 = "sky130_fd_sc_hd__nor3_1"
A2BB2OI = "sky130_fd_sc_hd__a2bb2oi_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
NEAR_VDD = 0.1             # "near VDD": within 10 % of VDD
PARALLEL_REL = 1e-3        # parallel fingers' ledger figures agree within this, relative
HAND_REL = 0.02


@dataclass
class Bench:
    cell: object           # the catalogue entry
    result: object         # stress.StressResult, the bench's own figures
    devs: list             # the subcircuit's transistors, from the netlist
    ports: list
    ops: dict              # state -> {vector: value}: the holds' .op
    t: np.ndarray
    series: dict           # vector -> samples over the walk
    edge_s: float          # one edge's window


@pytest.fixture(scope="module")
def hand():
    return profile.load(PROFILES / "hand.toml")


@pytest.fixture(scope="module")
def netlists():
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        _, ok, failed = cell_netlists([NOR3, A2BB2OI, MUX2I], BUILD)
    assert not failed, failed
    return ok


def waveforms(path: Path, vecs: list) -> tuple:
    """stress.data as stress.read_data reads it (a time and a value column per vector, the first time
    column taken for all), by pandas' faster reader."""
    data = pd.read_csv(path, sep=r"\s+", header=None).to_numpy(dtype=float)
    assert data.shape[1] == 2 * len(vecs) and np.all(np.isfinite(data))
    return data[:, 0], {v: data[:, 2 * k + 1] for k, v in enumerate(vecs)}


@pytest.fixture(scope="module")
def bench(netlists, hand):
    """bench(cell) -> Bench, run once per module."""
    kit = open_kit()
    attrs = read_header(kit.liberty(CORNER)).attrs
    init = kit.spinit.read_text()
    made = {}

    def get(name):
        if name not in made:
            cell = catalogue.load()[name]
            res = stress.run(cell, netlists[name], kit.model_lib, "tt", hand, attrs, BUILD, init)
            text, devs, ports, _, edge_ns, vecs, states = stress.deck(
                cell, netlists[name], kit.model_lib, "tt", hand, attrs)
            again = run_deck(text, f"stress/{hand.name}/{name}", BUILD, init, outputs=("stress.data",))
            assert again.cached     # the very run whose figures `res` holds
            t, series = waveforms(again.files["stress.data"], vecs)
            made[name] = Bench(cell, res, devs, ports, stress.parse_ops(again.log, states, vecs),
                               t, series, edge_ns * 1e-9)
        return made[name]
    return get


@pytest.fixture(scope="module")
def aged(hand):
    """The ledger rows and gate sources of nor3_1 and mux2i_2 written by `bondbreak age --stage ledger`."""
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        assert flow.age(PROFILES / "hand.toml", [NOR3, MUX2I], BUILD, jobs=2, stage="ledger") == 0
    folder = BUILD / "aged" / f"{hand.name}__{CORNER}"
    rows = {(r["cell"], r["device"]): r for r in ledger.read(folder / "ledger.csv")}
    return rows, {c: netlist.read_sources(folder / f"{c}.sp") for c in (NOR3, MUX2I)}


def op(values: dict, dev, ports, quantity: str) -> float:
    return values[vectors(dev, ports)[quantity].lower()]


def pmos_source_v(values: dict, dev, ports) -> float:
    """A PMOS's source: its higher-potential terminal."""
    return max(op(values, dev, ports, "vd"), op(values, dev, ports, "vs"))


def nearest_output_pmos(b: Bench):
    out = b.cell.outputs[0].name
    (dev,) = [d for d in b.devs if d.polarity == "pmos" and out in (d.d, d.s)]
    return dev


def terminals(b: Bench, dev) -> dict:
    """Over the walk, terminals ordered per time point: VDS, VGS, |Vth|, |VDSAT| of an NMOS."""
    q = {k: b.series[v] for k, v in vectors(dev, b.ports).items()}
    low = np.minimum(q["vd"], q["vs"])
    return {"vds": np.maximum(q["vd"], q["vs"]) - low, "vgs": q["vg"] - low,
            "vth": np.abs(q["vth"]), "vdsat": np.abs(q["vdsat"])}


def window(b: Bench, k: int):
    return (b.t >= k * b.edge_s) & (b.t <= (k + 1) * b.edge_s)


# NOR3_1, NBTI ON THE SERIES PMOS STACK

def test_nor3_stacked_pmos_hold_stress_where_gate_low_and_source_near_vdd(bench, hand):
    # each PMOS of the series stack is stressed in a hold exactly where its gate is low and its source
    # node lies near VDD; where its gate is low its source is either near VDD or below |Vth|
    b = bench(NOR3)
    vdd = hand.mission["vdd"]
    pmos = [d for d in b.devs if d.polarity == "pmos"]
    assert len(pmos) == 3
    stress_of = {d.name: d for d in b.result.devices}
    for dev in pmos:
        pin = b.cell.inputs.index(dev.g)
        for state, values in b.ops.items():
            source = pmos_source_v(values, dev, b.ports)
            near_vdd = source >= vdd * (1 - NEAR_VDD)
            gate_low = state[pin] == 0
            if gate_low:
                assert near_vdd or source < abs(op(values, dev, b.ports, "vth")), (dev.name, state)
            want = 1.0 if gate_low and near_vdd else 0.0
            assert stress_of[dev.name].hold_rate[state] == want, (dev.name, state, source)


def test_nor3_pmos_nearest_output_has_its_source_near_vdd_only_in_000(bench, hand):
    # its gate is low in 000, 010, 100, 110; only in 000 does the stack above it conduct
    b = bench(NOR3)
    dev = nearest_output_pmos(b)
    pin = b.cell.inputs.index(dev.g)
    vdd = hand.mission["vdd"]
    low_gate = [s for s in b.ops if s[pin] == 0]
    assert len(low_gate) == 4
    for state in low_gate:
        source = pmos_source_v(b.ops[state], dev, b.ports)
        if state == (0, 0, 0):
            assert source >= vdd * (1 - NEAR_VDD)
        else:
            assert source < abs(op(b.ops[state], dev, b.ports, "vth")), (state, source)
    stressed = [s for s, r in next(d for d in b.result.devices if d.name == dev.name).hold_rate.items()
                if r > 0]
    assert stressed == [(0, 0, 0)]


def test_nor3_stacked_pmos_edge_stress_is_the_time_its_own_source_is_vth_above_its_gate(bench):
    # over each edge window, a PMOS's NBTI stress time is the time its source (the higher of its two
    # terminals, which in the stack is a floating node as often as a rail) lies more than |Vth| above
    # its gate, recomputed here from the saved waveforms
    b = bench(NOR3)
    for dev in (d for d in b.devs if d.polarity == "pmos"):
        q = {k: b.series[v] for k, v in vectors(dev, b.ports).items()}
        stressed = np.where(np.maximum(q["vd"], q["vs"]) - q["vg"] > np.abs(q["vth"]), 1.0, 0.0)
        times = next(d for d in b.result.devices if d.name == dev.name).edge
        for k, seconds in enumerate(times):
            assert seconds == pytest.approx(
                rates.integrate(b.t, stressed, k * b.edge_s, (k + 1) * b.edge_s), rel=1e-9, abs=1e-18)


def test_nor3_pmos_nearest_output_t_eff_and_gate_source_against_hand(aged, bench, hand):
    # The hand calculation, from hand.toml: p = 0.5, 10 years at 85 C, Ea 0.1 eV against T_ref 25 C.
    # The PMOS nearest the output (its gate is C) is stressed while its gate is low and its source,
    # the node between it and the PMOS above, is above |Vth|:
    #   holds: 000: the whole stack conducts, the source is at VDD: stressed.
    #          100, 010, 110: a PMOS above is off, and this one passes the low output to its source
    #          only weakly: the source stays at a few hundred mV (0.34-0.36 V in the bench's .op),
    #          below its own |Vth| (0.96 V there, raised by the body effect): not stressed.
    #          xx1: its gate is high: not stressed.
    #   So it is stressed in 000 alone, P(000) = 0.5^3 = 1/8 of the hold time.
    #   edges: at p = 0.5 every edge weighs 2^2 x 0.5^2 = 1, so the 24 windows w take 24 w of the
    #          bench period Tw and 000 holds (Tw - 24 w) / 8. Of the six windows that leave or enter
    #          000, one that enters is stressed from the switching ramp to its end and one that leaves
    #          from its start to the ramp: each such pair adds about one window, 3 w = 24 w / 8.
    #   Per walk Tw / 8, so t_eff = t_mission / 8 x exp(-Ea/k (1/358.15 K - 1/298.15 K)) = 7.57e7 s.
    rows, sources = aged
    dev = nearest_output_pmos(bench(NOR3))
    nb, m = hand.nbti, hand.mission
    arrhenius = math.exp(-nb["Ea_eV"] / 8.617333262e-5
                         * (1 / (m["temp_c"] + 273.15) - 1 / (nb["T_ref_c"] + 273.15)))
    t_eff = m["years"] * 365.25 * 24 * 3600 / 8 * arrhenius
    dvth = ((nb["A"] * t_eff ** nb["n"]) ** nb["S"] + nb["N0"] ** nb["S"]) ** (1 / nb["S"])
    assert float(rows[(NOR3, dev.name)]["mission"]) == pytest.approx(t_eff, rel=HAND_REL)
    assert sources[NOR3][dev.name][2] == pytest.approx(+dvth, rel=HAND_REL)


# A2BB2OI_1, HCD ON THE SERIES NMOS OF B1 AND B2

def b_stack(b: Bench):
    """(upper, lower): the NMOS whose gates are B2 and B1, the upper one on the output, the lower one
    on VGND, sharing their other node."""
    out = b.cell.outputs[0].name
    stack = [d for d in b.devs if d.polarity == "nmos" and d.g in ("B1", "B2")]
    (upper,) = [d for d in stack if out in (d.d, d.s)]
    (lower,) = [d for d in stack if "VGND" in (d.d, d.s)]
    assert ({upper.d, upper.s} - {out}) == ({lower.d, lower.s} - {"VGND"})
    return upper, lower


def test_a2bb2oi_series_nmos_age_only_while_own_vds_above_vdsat(bench, hand):
    # the bench's own Rage is zero at every time point where the device's own VDS <= VDSAT, also where
    # it conducts (VGS > Vth: the linear region); an edge in which the device never has VDS > VDSAT
    # while on ages zero, one in which it has ages; and each edge age is the integral of Eq. 9 over
    # the window, recomputed here from the saved waveforms
    b = bench(A2BB2OI)
    h = hand.hci
    for dev in b_stack(b):
        v = terminals(b, dev)
        saturated = v["vds"] > v["vdsat"]
        on = v["vgs"] > v["vth"]
        bench_rate = stress.device_rate(dev, lambda q: b.series[vectors(dev, b.ports)[q]], h)
        assert np.all(bench_rate[~saturated] == 0.0)
        assert np.any(on & ~saturated)      # the rule is met: it conducts in the linear region
        eq9 = np.where(saturated, h["a"] * np.maximum(v["vgs"] - v["vth"], 0.0) ** h["P"]
                       * np.exp(h["B"] * (v["vds"] - v["vdsat"])), 0.0)
        ages = next(d for d in b.result.devices if d.name == dev.name).edge
        for k, age in enumerate(ages):
            hot = (saturated & on)[window(b, k)].any()
            assert (age > 0) == hot, (dev.name, k, age)
            assert age == pytest.approx(rates.integrate(b.t, eq9, k * b.edge_s, (k + 1) * b.edge_s),
                                        rel=1e-9, abs=1e-30)


def test_a2bb2oi_upper_and_lower_series_nmos_age_as_their_own_vds_says(bench, hand):
    # B2 rising with B1 high, output falling: the lower device is already on with its drain (the stack
    # node) near VGND, so it stays in the linear region and ages nothing; the upper one takes the
    # output's swing and ages. B1 rising with B2 high: the stack node was charged through the upper
    # device, so the lower one has VDS > VDSAT while on and ages too.
    b = bench(A2BB2OI)
    upper, lower = b_stack(b)
    age = {d.name: d.edge for d in b.result.devices}
    b1, b2 = b.cell.inputs.index("B1"), b.cell.inputs.index("B2")
    half = hand.mission["vdd"] / 2
    finals = b.result.output_final       # the walk is a circuit: edge 0 starts where the last ends

    def falls(k):
        return finals[k - 1] > half > finals[k]

    def hot(dev, k):
        v = terminals(b, dev)
        return ((v["vds"] > v["vdsat"]) & (v["vgs"] > v["vth"]))[window(b, k)].any()

    b2_rises = [k for k, e in enumerate(b.result.edges)
                if e.pin == b2 and e.direction == "rise" and e.before[b1] == 1 and falls(k)]
    b1_rises = [k for k, e in enumerate(b.result.edges)
                if e.pin == b1 and e.direction == "rise" and e.before[b2] == 1 and falls(k)]
    assert len(b2_rises) == 3 and len(b1_rises) == 3      # A1_N A2_N in 01, 10, 11
    for k in b2_rises:
        v = terminals(b, lower)
        assert np.all((v["vds"] <= v["vdsat"])[window(b, k)]), k
        assert age[lower.name][k] == 0.0 and not hot(lower, k)
        assert age[upper.name][k] > 0.0 and hot(upper, k)
    for k in b1_rises:
        assert age[lower.name][k] > 0.0 and hot(lower, k)


# MUX2I_2, ONE LEDGER ROW PER FINGER

def test_mux2i_every_finger_has_its_own_ledger_row_and_parallel_fingers_agree(aged, netlists):
    rows, _ = aged
    text = subckt_text(netlists[MUX2I], MUX2I)
    names = [line.split()[0] for line in text.splitlines() if re.match(r"X\d+\s", line)]
    assert sorted(names) == sorted(f"X{i}" for i in range(18))
    assert sorted(d for c, d in rows if c == MUX2I) == sorted(names)
    groups = {}
    for d in devices(netlists[MUX2I], MUX2I):
        groups.setdefault((d.polarity, d.g, frozenset((d.d, d.s))), []).append(d.name)
    parallel = [g for g in groups.values() if len(g) > 1]
    assert len(parallel) == 8 and all(len(g) == 2 for g in parallel)   # all but the S inverter
    for first, second in parallel:
        a, b = rows[(MUX2I, first)], rows[(MUX2I, second)]
        for column in ("per_walk", "mission", "dvth_v", "edge_share", "hold_share"):
            assert float(a[column]) == pytest.approx(float(b[column]), rel=PARALLEL_REL), \
                (first, second, column)


# HOLD .OP AGAINST THE SETTLED TRANSIENT

HISTORY = ("listed miss: nor3_1's stack node between the A and B PMOS floats in 101; entered from 100 (C "
           "rising) it ends the window at 0.84 V, below the B PMOS's |Vth| there (0.90 V), while the .op of "
           "101 (a leakage balance) puts it at 1.76 V, so the bench counts the B PMOS stressed for the whole "
           "101 hold whatever state came before")


@pytest.mark.parametrize("name", [pytest.param(NOR3, marks=pytest.mark.xfail(strict=True, reason=HISTORY)),
                                  A2BB2OI, MUX2I])
def test_each_hold_stress_matches_the_settled_end_of_every_window_entering_it(name, bench, hand):
    # quasi-static holds: a hold's .op must give each device the same stress
    # (NBTI on or off, HCD zero or not) as the transient at the end of each window that enters it
    b = bench(name)
    ends = np.arange(1, len(b.result.edges) + 1) * b.edge_s
    at_end = {v: np.interp(ends, b.t, x) for v, x in b.series.items()}
    differ = []
    for dev in b.devs:
        vv = vectors(dev, b.ports)
        settled = stress.device_rate(dev, lambda q: at_end[vv[q]], hand.hci)
        hold = next(d for d in b.result.devices if d.name == dev.name).hold_rate
        differ += [(dev.name, e.before, e.after) for e, r in zip(b.result.edges, settled)
                   if (r > 0) != (hold[e.after] > 0)]
    assert not differ, differ


# HOLD .OP LOG

VECS = ["v(y)", "v(a)"]
STATES = [(0,), (1,)]


def op_log(*blocks):
    """A log as the bench's .op lines print it: per (state, [(vector, value)]) block."""
    return "\n".join(f"BBOP {state}\n" + "\n".join(f"{v} = {x}" for v, x in values)
                     for state, values in blocks)


def test_op_log_with_every_state_and_vector_parses():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0")]), ("1", [("v(y)", "0"), ("v(a)", "1.8")]))
    assert stress.parse_ops(log, STATES, VECS)[(1,)] == {"v(y)": 0.0, "v(a)": 1.8}


def test_op_log_missing_a_state_fails():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0")]))
    with pytest.raises(ValueError, match=r"no operating point printed for state \(1,\)"):
        stress.parse_ops(log, STATES, VECS)


def test_op_log_missing_a_vector_fails():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0")]), ("1", [("v(y)", "0")]))
    with pytest.raises(ValueError, match=r"lacks \['v\(a\)'\]"):
        stress.parse_ops(log, STATES, VECS)


def test_op_log_with_a_garbled_value_fails():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0")]), ("1", [("v(y)", "1.8V?"), ("v(a)", "1.8")]))
    with pytest.raises(ValueError, match=r"1\.8V\?"):
        stress.parse_ops(log, STATES, VECS)


def test_op_log_with_a_vector_printed_twice_in_one_state_fails():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0"), ("v(y)", "0.2")]),
                 ("1", [("v(y)", "0"), ("v(a)", "1.8")]))
    with pytest.raises(ValueError, match=r"v\(y\) printed twice"):
        stress.parse_ops(log, STATES, VECS)


def test_op_log_with_a_state_printed_twice_fails():
    log = op_log(("0", [("v(y)", "1.8"), ("v(a)", "0")]), ("1", [("v(y)", "0"), ("v(a)", "1.8")]),
                 ("0", [("v(y)", "1.7"), ("v(a)", "0")]))
    with pytest.raises(ValueError, match=r"operating point \(0,\) printed twice"):
        stress.parse_ops(log, STATES, VECS)


# WAVEFORM FILE OF THE WALK

def test_waveform_file_with_a_missing_column_fails(tmp_path):
    (tmp_path / "stress.data").write_text("0 1.8 0\n1e-12 1.8 0\n")
    with pytest.raises(ValueError, match="expected 4 columns"):
        stress.read_data(tmp_path / "stress.data", VECS)


def test_waveform_file_with_a_nan_fails(tmp_path):
    (tmp_path / "stress.data").write_text("0 1.8 0 0\n1e-12 nan 1e-12 0\n")
    with pytest.raises(ValueError, match="not finite"):
        stress.read_data(tmp_path / "stress.data", VECS)


def test_waveform_file_cut_short_in_its_last_row_fails(tmp_path):
    (tmp_path / "stress.data").write_text("0 1.8 0 0\n1e-12 1.8\n")
    with pytest.raises(ValueError):
        stress.read_data(tmp_path / "stress.data", VECS)
