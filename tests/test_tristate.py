import dataclasses
import re

import pytest

from bondbreak.char import tristate as ts
from bondbreak.char.delay import MAX_RETRIES, MissedPoint, Point

ATTRS = {**{f"{k}_pct_{e}": v for k, v in (("input_threshold", 50), ("output_threshold", 50),
                                           ("slew_lower_threshold", 20), ("slew_upper_threshold", 80))
            for e in ("rise", "fall")}, "slew_derate_from_library": 1.0}
COMMON = dict(cell="sky130_fd_sc_hd__ebufn_2", model_lib="m.lib", section="tt", netlist="n.sp",
              ports=["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], vdd=1.8, temp_c=25, attrs=ATTRS)
P = [Point(0.1, 0.005), Point(0.1, 0.05)]


def st(kind, a):
    return ts.stimulus(kind, a, **COMMON)


# DECKS
@pytest.mark.parametrize("a,start", [(1, "0"), (0, "1.8")])
def test_enable_deck_holds_z_at_the_other_rail_and_te_b_falls(a, start):
    deck = ts.enable_deck(st(ts.ENABLE, a), P)
    assert f".ic v(Z)={start}\n" in deck
    assert "VIN TE_B 0 PWL(0 1.8 {td} 1.8 {td + slew / 0.6} 0)" in deck
    assert f"VSIDE_A A 0 {1.8 if a else 0}\n" in deck
    assert deck.count("echo BBZSTART") == deck.count("\ntran ") == len(P)
    assert "meas tran bb_z0 find v(Z) at=1.9e-11" in deck        # just before the edge at td = 20 ps


@pytest.mark.parametrize("a,rail,volts,step", [(0, "VPWR", "1.8", "0.18"), (1, "VGND", "0", "-0.18")])
def test_disable_deck_pulls_z_to_the_other_rail_and_te_b_rises(a, rail, volts, step):
    deck = ts.disable_deck(st(ts.DISABLE, a), P)
    assert f"VPULL pull_rail 0 {volts}\nRPULL Z pull_rail 100000\n" in deck
    assert f"({rail}, {volts} V)" in deck
    assert "VIN TE_B 0 PWL(0 0 {td} 0 {td + slew / 0.6} 1.8)" in deck
    assert f"let bb_l1 = bb_z0 + {step}\n" in deck                 # 10 % of VDD toward the other rail
    assert ".ic" not in deck                                      # Z is driven, not held, before the edge


def test_zcap_decks_hold_te_b_off_and_drive_z_with_no_load():
    s = ts.zcap_stimulus(0, **COMMON)
    tran, ac = ts.zcap_deck(s, 0.01), ts.zcap_ac_deck(s)
    for deck in (tran, ac):
        assert "VSIDE_TE_B TE_B 0 1.8\n" in deck and "VSIDE_A A 0 0\n" in deck
        assert "\nCL " not in deck
    assert "VZ Z 0 PWL(0 0 {td} 0 {td + slew / 0.6} {vdd}" in tran
    assert "VZ Z 0 DC 0 AC 1\n" in ac
    with pytest.raises(ValueError, match="not held at 1"):
        ts.zcap_deck(dataclasses.replace(s, side=(("A", 0), ("TE_B", 0))), 0.01)


# LIBERTY NAMES, RISE/FALL AND 0->Z/1->Z
def test_table_names_and_swapped_edges():
    assert ts.table_names(ts.ENABLE, st(ts.ENABLE, 1)) == ("cell_rise", "rise_transition")
    assert ts.table_names(ts.ENABLE, st(ts.ENABLE, 0)) == ("cell_fall", "fall_transition")
    assert ts.table_names(ts.DISABLE, st(ts.DISABLE, 0))[0] == "cell_rise"    # 0 -> Z
    assert ts.table_names(ts.DISABLE, st(ts.DISABLE, 1))[0] == "cell_fall"    # 1 -> Z
    with pytest.raises(ValueError, match="gives Z rise"):
        ts.table_names(ts.DISABLE, dataclasses.replace(st(ts.DISABLE, 0), output_edge="fall"))


# ENABLE PARSER
def enable_log(z0, d="1.2e-10", t="8e-11", n=1):
    return "".join(f"BBZSTART {k} {z0}\nBBPOINT {k} {d} {t} 7e-10\n" for k in range(n))


def test_enable_parse_reads_delay_transition_and_start():
    found, stops = ts.parse_enable(enable_log("2e-08"), st(ts.ENABLE, 1), 1)
    assert found[0] == pytest.approx((0.12, 0.08, 2e-08)) and stops[0] == 7e-10


@pytest.mark.parametrize("log,match", [
    ("BBPOINT 0 1.2e-10 8e-11 7e-10\n", "no start level"),
    ("BBZSTART 0 2e-08\n", "no result line"),
    ("BBZSTART 0 2e-08\nBBPOINT 0 1.2e-10 abc 7e-10\n", "could not convert"),
    ("BBZSTART 0 zero\nBBPOINT 0 1.2e-10 8e-11 7e-10\n", "could not convert")])
def test_enable_parse_fails_on_a_missing_or_garbled_line(log, match):
    with pytest.raises(ValueError, match=match):
        ts.parse_enable(log, st(ts.ENABLE, 1), 1)


def test_enable_start_within_1_percent_passes_and_just_past_fails():
    ts.parse_enable(enable_log("0.0179"), st(ts.ENABLE, 1), 1)
    ts.parse_enable(enable_log("1.7821"), st(ts.ENABLE, 0), 1)
    with pytest.raises(ValueError, match="not within 1% of VDD of 0 V"):
        ts.parse_enable(enable_log("0.0181"), st(ts.ENABLE, 1), 1)
    with pytest.raises(ValueError, match="not within 1% of VDD of 1.8 V"):
        ts.parse_enable(enable_log("1.7819"), st(ts.ENABLE, 0), 1)


def test_enable_that_started_where_it_goes_is_caught():
    # a rise (A = 1) whose Z sat at VDD before the edge: the .ic of the fall deck, or no edge at all
    with pytest.raises(ValueError, match="starts at 1.8 V"):
        ts.parse_enable(enable_log("1.8"), st(ts.ENABLE, 1), 1)


# DISABLE PARSER
def test_disable_parse_reads_delay_moved_and_driven_level():
    found, _ = ts.parse_disable("BBDISABLE 0 0.0025 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 0), 1)
    assert found[0] == pytest.approx((1.8, 2.7, 0.0025))
    found, _ = ts.parse_disable("BBDISABLE 0 1.79 miss miss 9e-09\n", st(ts.DISABLE, 1), 1)
    assert found[0] is None


@pytest.mark.parametrize("log,match", [
    ("", "no disable result line"),
    ("BBDISABLE 0 0.0025 1.8e-09 2.7e-09\n", "no disable result line"),
    ("BBDISABLE 0 0.0025 1.8e-09 x 9e-09\n", "could not convert"),
    ("BBDISABLE 0 0.0025 miss 2.7e-09 9e-09\n", "could not convert"),
    ("BBDISABLE 0 0.0025 1.8e-09 -2.7e-09 9e-09\n", "unusable")])
def test_disable_parse_fails_on_a_missing_or_garbled_line(log, match):
    with pytest.raises(ValueError, match=match):
        ts.parse_disable(log, st(ts.DISABLE, 0), 1)


def test_disable_driven_level_within_10_percent_passes_and_just_past_fails():
    # DRIVEN_SHARE = DISABLE_SHARE = 10 % of 1.8 V: 0.18 V
    ts.parse_disable("BBDISABLE 0 0.179 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 0), 1)
    with pytest.raises(ValueError, match="driven to 0.181 V"):
        ts.parse_disable("BBDISABLE 0 0.181 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 0), 1)
    ts.parse_disable("BBDISABLE 0 1.621 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 1), 1)
    with pytest.raises(ValueError, match="driven to 1.619 V"):
        ts.parse_disable("BBDISABLE 0 1.619 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 1), 1)


def test_disable_measured_with_its_edges_swapped_is_caught():
    # a 1 -> Z value (Z driven high) read as the 0 -> Z (cell_rise) point
    with pytest.raises(ValueError, match="driven to 1.79 V"):
        ts.parse_disable("BBDISABLE 0 1.79 1.8e-09 2.7e-09 9e-09\n", st(ts.DISABLE, 0), 1)


def test_disable_point_missing_on_every_retry_fails_with_twice_the_stop_each_time():
    stops = []

    def never_moves(deck, attempt):
        stop = float(re.findall(r"let bb_stop = (\S+)\n", deck)[0])
        stops.append(stop)
        return f"BBDISABLE 0 0.001 miss miss {stop:.6g}\n"
    with pytest.raises(MissedPoint, match="did not cross after 3 retries"):
        ts.measure_disable(never_moves, st(ts.DISABLE, 0), [P[0]])
    assert len(stops) == MAX_RETRIES + 1
    assert stops[1:] == pytest.approx([stops[0] * 2, stops[0] * 4, stops[0] * 8], rel=1e-5)


# Z CAPACITANCE
@pytest.mark.parametrize("log,match", [("ZCAP rise -8e-15\n", "no fall value"),
                                       ("ZCAP rise -8e-15\nZCAP fall 0\n", "not positive"),
                                       ("ZCAP rise -8e-15\nZCAP fall 8e-15x\n", "could not convert")])
def test_zcap_parse_fails_on_a_missing_or_garbled_line(log, match):
    with pytest.raises(ValueError, match=match):
        ts.parse_zcap(log, 1.8)


def test_zcap_figure_is_the_larger_state_and_says_which():
    by_a = {0: ts.parse_zcap("ZCAP rise -7.8e-15\nZCAP fall 7.8e-15\n", 1.8),
            1: {"rise": 0.0052, "fall": 0.0046}}
    figure, a = ts.zcap_figure(by_a)
    assert a == 1 and figure["capacitance"] == pytest.approx(0.0049)
    assert ts.zcap_figure({0: by_a[1], 1: by_a[0]})[1] == 0
    with pytest.raises(ValueError, match="not measured with A = \\[1\\]"):
        ts.zcap_figure({0: by_a[0]})
