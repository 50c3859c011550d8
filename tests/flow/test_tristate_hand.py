import dataclasses
import math
from pathlib import Path

import pytest

from bondbreak.char import tristate as ts
from bondbreak.char.corner import parse_corner
from bondbreak.char.delay import Point
from bondbreak.kit.header import read_header
from bondbreak.kit.netlist import subckt_ports
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

pytestmark = pytest.mark.flow

CASES = Path(__file__).parent.parent / "cases"
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__ebufn_2"
ATTRS = {**{f"{k}_pct_{e}": v for k, v in (("input_threshold", 50), ("output_threshold", 50),
                                           ("slew_lower_threshold", 20), ("slew_upper_threshold", 80))
            for e in ("rise", "fall")}, "slew_derate_from_library": 1.0}


def hand_stimulus(a):
    return ts.stimulus(ts.DISABLE, a, cell="tristate_switch_stage",
                       model_lib=str(CASES / "no_models.lib"), section="tt",
                       netlist=str(CASES / "tristate_switch_stage.sp"),
                       ports=["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], vdd=1.8, temp_c=25,
                       attrs=ATTRS)


def cell_common(extracted):
    kit, corner = open_kit(), parse_corner(CORNER)
    net = extracted(CELL)
    # the library header's thresholds
    hdr = read_header(kit.liberty(CORNER), [CELL])
    return kit, dict(cell=CELL, model_lib=str(kit.model_lib), section=corner.section, netlist=str(net),
                     ports=subckt_ports(net, CELL), vdd=corner.vdd, temp_c=corner.temp_c,
                     attrs=hdr.attrs)


@pytest.mark.parametrize("a,table", [(0, "cell_rise"), (1, "cell_fall")])
def test_disable_time_of_a_switch_stage_by_hand(tmp_path, a, table):
    # The switch stage holds Z at A's level until TE_B crosses VDD / 2, then lets Z relax through R_PULL
    # into the load C. Z has moved 10 % of VDD at R C ln(1 / 0.9) after TE_B's 50 %, and 30 % at
    # R C ln(1 / 0.7). A factor of 2 misses the 2 % by 50 %.
    st = hand_stimulus(a)
    assert ts.table_names(ts.DISABLE, st)[0] == table
    p = Point(0.1, 0.02)
    run = lambda deck, attempt: run_deck(deck, f"dis{a}_{attempt}", tmp_path, "").log  # noqa: E731
    got = ts.measure_disable(run, st, [p])[p]
    rc = ts.R_PULL_OHM * p.load_pf * 1e-12
    want_delay = rc * math.log(1 / (1 - ts.DISABLE_SHARE))
    want_moved = rc * math.log((1 - ts.DISABLE_SHARE) / (1 - ts.DISABLE_FAR_SHARE))
    print(f"A={a} {table}: delay {got.delay_ns:.5g} ns (hand {want_delay * 1e9:.5g}), "
          f"moved {got.moved_ns:.5g} ns (hand {want_moved * 1e9:.5g}), driven {got.z_driven_v:.4g} V")
    assert got.delay_ns * 1e-9 == pytest.approx(want_delay, rel=0.02)
    assert got.moved_ns * 1e-9 == pytest.approx(want_moved, rel=0.02)


def test_disable_of_a_0_to_z_stage_measured_as_1_to_z_fails(tmp_path):
    st = dataclasses.replace(hand_stimulus(0), output_edge="fall")   # Z driven low, pulled to ground
    run = lambda deck, attempt: run_deck(deck, f"swap{attempt}", tmp_path, "").log  # noqa: E731
    with pytest.raises(ValueError, match="driven to"):
        ts.measure_disable(run, st, [Point(0.1, 0.02)])


def test_ebufn_2_z_capacitance_charge_over_swing_matches_small_signal(extracted):
    kit, common = cell_common(extracted)
    init = kit.spinit.read_text()
    charge, small = {}, {}
    for a in (0, 1):
        st = ts.zcap_stimulus(a, **common)
        charge[a] = ts.parse_zcap(run_deck(ts.zcap_deck(st, 0.01), f"zcap/A{a}", BUILD, init).log, 1.8)
        small[a] = ts.zcap_ac_pf(run_deck(ts.zcap_ac_deck(st), f"zcap_ac/A{a}", BUILD, init).log, 1.8)
        mean = (charge[a]["rise"] + charge[a]["fall"]) / 2
        print(f"A={a}: charge rise {charge[a]['rise']:.5g} fall {charge[a]['fall']:.5g} "
              f"mean {mean:.5g} pF, small-signal {small[a]:.5g} pF")
    for a in (0, 1):
        assert (charge[a]["rise"] + charge[a]["fall"]) / 2 == pytest.approx(small[a], rel=0.05), a
    figure, state = ts.zcap_figure(charge)
    assert state == max(small, key=small.get)   # the larger state is the same by both methods


@pytest.mark.parametrize("a", [0, 1])
def test_ebufn_2_enable_point_starts_at_the_other_rail(extracted, a):
    kit, common = cell_common(extracted)
    st = ts.stimulus(ts.ENABLE, a, **common)
    init = kit.spinit.read_text()
    run = lambda deck, attempt: run_deck(deck, f"enable/A{a}/try{attempt}", BUILD, init).log  # noqa: E731
    p = Point(0.1, 0.005)
    got = ts.measure_enable(run, st, [p])[p]
    other = 0.0 if a else 1.8
    print(f"A={a} {ts.table_names(ts.ENABLE, st)}: delay {got.delay_ns:.5g} ns, transition "
          f"{got.transition_ns:.5g} ns, Z start {got.z_start_v:.4g} V")
    assert abs(got.z_start_v - other) <= 0.01 * 1.8
    assert got.delay_ns > 0 and got.transition_ns > 0


def disable_point(st, p, job, init, r_pull_ohm=ts.R_PULL_OHM):
    """The characteriser's disable measurement of one point, run in build/tests/runs/<job>/."""
    def run(deck, attempt):
        return run_deck(deck, f"{job}/try{attempt}", BUILD, init).log
    return ts.measure_disable(run, st, [p], r_pull_ohm=r_pull_ohm)[p]


@pytest.mark.parametrize("a", [0, 1])
def test_ebufn_2_is_not_driven_to_a_against_10_kohm_but_is_against_r_pull(extracted, a):
    kit, common = cell_common(extracted)
    st = ts.stimulus(ts.DISABLE, a, **common)
    init = kit.spinit.read_text()
    p = Point(0.1, 0.005)
    got = disable_point(st, p, f"disable/A{a}", init)
    print(f"A={a} R_PULL {ts.R_PULL_OHM:g} ohm: driven {got.z_driven_v:.5g} V, delay "
          f"{got.delay_ns:.5g} ns, moved {got.moved_ns:.5g} ns")
    run10k = lambda deck, attempt: run_deck(deck, f"disable_10k/A{a}/{attempt}", BUILD, init).log  # noqa: E731
    with pytest.raises(ValueError, match="driven to") as err:
        ts.measure_disable(run10k, st, [p], r_pull_ohm=1e4)
    print(f"A={a} 10 kohm: {err.value}")


SECOND = """* second simulation of one three_state_disable point of ebufn_2, written apart from disable.sp:
* one transient, A held at {a_v} V, TE_B rising from td over slew / 0.6, Z loaded with C and with
* R_PULL to {pull_v} V; delay = TE_B at VDD / 2 to Z 10 % of VDD away from its level at td
.lib "{model_lib}" {section}
.include "{netlist}"
.temp 25
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 {a_v}
VTE TE_B 0 PWL(0 0 50p 0 {t_end}p 1.8)
XDUT {ports} {cell}
CL Z 0 {load_pf}p
RP Z pull {r_pull}
VP pull 0 {pull_v}
.control
tran 0.2p {stop}n 0 0.2p
meas tran zd find v(z) at=49p
meas tran tin when v(te_b)=0.9 rise=1
let target = zd + {sign} * 0.18
meas tran tz when v(z)=target cross=1 td=49p
print (tz - tin)
echo BBSECOND $&tz $&tin
.endc
.end
"""


@pytest.mark.parametrize("a", [0, 1])
def test_disable_point_against_a_second_simulation(extracted, a):
    # one grid point of the kit's axes (slew 0.1225 ns, load 5.9 fF): the characteriser's measurement
    # against a deck of its own; 2 % catches a factor of 2 and a swapped 0 -> Z / 1 -> Z
    kit, common = cell_common(extracted)
    st = ts.stimulus(ts.DISABLE, a, **common)
    init = kit.spinit.read_text()
    p = Point(0.122474, 0.00590717)
    got = disable_point(st, p, f"disable2/A{a}", init)
    deck = SECOND.format(a_v=1.8 * a, pull_v=1.8 * (1 - a), t_end=50 + p.slew_ns * 1e3 / 0.6,
                         model_lib=common["model_lib"], section=common["section"],
                         netlist=common["netlist"], ports=" ".join(common["ports"]), cell=CELL,
                         load_pf=p.load_pf, r_pull=ts.R_PULL_OHM, stop=3, sign=1 - 2 * a)
    log = run_deck(deck, f"disable2/second_A{a}", BUILD, init).log
    tz, tin = (float(x) for x in next(ln for ln in log.splitlines() if ln.startswith("BBSECOND")).split()[1:])
    second_ns = (tz - tin) * 1e9
    print(f"A={a}: characteriser {got.delay_ns:.5g} ns, second simulation {second_ns:.5g} ns")
    assert got.delay_ns == pytest.approx(second_ns, rel=0.02)
