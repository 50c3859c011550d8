import pytest

from bondbreak.char import delay
from bondbreak.char.arcs import cell_arcs
from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import parse_corner
from bondbreak.kit import catalogue
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

from build_dir import BUILD

pytestmark = pytest.mark.flow
INV1 = "sky130_fd_sc_hd__inv_1"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.005, 0.18]
P = delay.Point(0.1, 0.005)
OTHERS = [delay.Point(0.01, 0.18), delay.Point(1.5, 0.0005)]   # unlike P: other stop times and steps


def _measure(points, refs, job):
    kit = open_kit()
    corner = parse_corner("tt_025C_1v80")
    cell = catalogue.load()[INV1]
    ch = Characteriser(kit, read_header(kit.liberty(corner.name), [INV1]), corner, BUILD, 1)
    arc = cell_arcs(cell)[0]
    st = ch.stimulus(cell, arc, next(s for s in arc.sessions if s.input_edge == "rise"))
    spinit = kit.spinit.read_text()
    return delay.measure(lambda deck, attempt: run_deck(deck, f"{job}/try{attempt}", BUILD, spinit).log,
                         st, points, refs=refs)


def test_one_point_in_two_sessions_of_other_composition_gives_the_same_value():
    # with the grid's reference corners, a point's stop time and largest step follow from the point
    # alone, not from the other points of its ngspice session
    refs = delay.reference_points(SLEWS, LOADS)
    alone = _measure([P], refs, "session_independence/alone")[P]
    among = _measure(OTHERS + [P], refs, "session_independence/among")[P]
    print(f"inv_1 A rise at {P}: alone {alone}, after two other points {among}")
    assert alone == among           # to the last printed digit


def test_reference_weights_are_one_at_each_corner_and_clamped_outside():
    refs = delay.reference_points(SLEWS, LOADS)
    for k, r in enumerate(refs):
        assert delay.reference_weights(refs, r) == [1.0 if i == k else 0.0 for i in range(4)]
    # the centre of the grid: a quarter each; past the greatest slew and load: the far corner
    mid = delay.Point((SLEWS[0] + SLEWS[-1]) / 2, (LOADS[0] + LOADS[-1]) / 2)
    assert delay.reference_weights(refs, mid) == pytest.approx([0.25] * 4)
    assert delay.reference_weights(refs, delay.Point(3.0, 1.0)) == [0.0, 0.0, 0.0, 1.0]
    # unequal weights in both axes, off the grid's middle
    w = delay.reference_weights(refs, delay.Point(SLEWS[0] + 0.25 * (SLEWS[-1] - SLEWS[0]),
                                                  LOADS[0] + 0.75 * (LOADS[-1] - LOADS[0])))
    assert w == pytest.approx([0.75 * 0.25, 0.75 * 0.75, 0.25 * 0.25, 0.25 * 0.75])
    with pytest.raises(ValueError, match="not the corners"):
        delay.reference_weights(list(reversed(refs)), mid)


def _stimulus_on(netlist):
    return delay.Stimulus(title="t", model_lib="m.lib", section="tt", netlist=netlist, subckt="inv",
                          ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], pin="A", output="Y",
                          input_edge="rise", output_edge="fall", side=(), vdd=1.8, temp_c=25,
                          in_pct=50, out_pct=50, lo_pct=20, hi_pct=80, derate=1.0)


def test_given_spans_give_an_aged_deck_the_fresh_decks_stop_times_and_steps():
    refs = delay.reference_points(SLEWS, LOADS)
    spans = [3.1e-11, 9.5e-10, 7.7e-10, 1.9e-9]
    fresh = delay.deck(_stimulus_on("fresh.sp"), OTHERS + [P], refs=refs, spans=spans)
    aged = delay.deck(_stimulus_on("aged.sp"), OTHERS + [P], refs=refs, spans=spans)
    assert fresh.replace("fresh.sp", "aged.sp") == aged
    assert "set bb_r3 = 1.9e-09" in aged and "* reference 0" not in aged and "BBREF" not in aged
    measured = delay.deck(_stimulus_on("fresh.sp"), [P], refs=refs)
    assert "* reference 0" in measured and "echo BBREF 3 $bb_r3" in measured
    with pytest.raises(ValueError, match="do not fit"):
        delay.deck(_stimulus_on("aged.sp"), [P], refs=refs, spans=spans[:3])
    with pytest.raises(ValueError, match="do not fit"):
        delay.deck(_stimulus_on("aged.sp"), [P], refs=refs, spans=[0.0] + spans[1:])


def test_reference_spans_are_read_from_the_log_and_a_partial_set_fails():
    log = "BBREF 0 3.1e-11\nBBREF 1 9.5e-10\nBBREF 2 7.7e-10\nBBREF 3 1.9e-09\nBBPOINT 0 1e-11 2e-11 1e-9\n"
    assert delay.parse_spans(log) == [3.1e-11, 9.5e-10, 7.7e-10, 1.9e-09]
    assert delay.parse_spans("BBPOINT 0 1e-11 2e-11 1e-9\n") is None
    with pytest.raises(ValueError, match="not 0-3"):
        delay.parse_spans("BBREF 0 3.1e-11\nBBREF 2 7.7e-10\n")
    with pytest.raises(delay.MissedPoint, match="reference point"):
        delay.parse("BBREF 1 miss\nBBPOINT 0 1e-11 2e-11 1e-9\n", 1)


def _inv1_rise():
    kit = open_kit()
    corner = parse_corner("tt_025C_1v80")
    cell = catalogue.load()[INV1]
    ch = Characteriser(kit, read_header(kit.liberty(corner.name), [INV1]), corner, BUILD, 1)
    arc = cell_arcs(cell)[0]
    return kit, ch.stimulus(cell, arc, next(s for s in arc.sessions if s.input_edge == "rise"))


def test_a_point_set_by_alter_equals_the_point_written_into_a_fresh_deck():
    # the second point of a session differs from the first in slew and load and reaches its values
    # by `alter`; the fresh deck writes them in its .param line and has no alter line at all
    kit, st = _inv1_rise()
    first, second = delay.Point(0.01, 0.0005), delay.Point(0.3, 0.05)
    stop_step = (2e-9, 2e-12)
    altered = delay.deck(st, [first, second], fixed={0: stop_step, 1: stop_step})
    fresh = "\n".join(ln for ln in delay.deck(st, [second], fixed={0: stop_step}).splitlines()
                      if not ln.startswith("alter "))
    assert "alter CL = 5e-14" in altered and "cload=0.05p" in fresh and "alter" not in fresh
    spinit = kit.spinit.read_text()
    by_alter = run_deck(altered, "session_independence/altered", BUILD, spinit).log
    written = run_deck(fresh, "session_independence/fresh_deck", BUILD, spinit).log
    got = [ln for ln in by_alter.splitlines() if ln.startswith("BBPOINT 1 ")]
    want = [ln for ln in written.splitlines() if ln.startswith("BBPOINT 0 ")]
    print(f"inv_1 A rise at {second}: by alter {got}, written {want}")
    assert len(want) == 1 and "miss" not in want[0]
    assert got == [want[0].replace("BBPOINT 0 ", "BBPOINT 1 ")]    # to the last printed digit
