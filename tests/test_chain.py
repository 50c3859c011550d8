import re
from pathlib import Path

import pytest

from bondbreak.char.corner import parse_corner
from bondbreak.timing import chain
from bondbreak.timing.chain import INV1, MUX2I, NOR3, Chain, ChainRunError, Point, Stage

SUBCKTS = Path(__file__).parent / "cases" / "chain_subckts.sp"
HEADER = {"slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_rise": "80",
          "slew_derate_from_library": "1.0"}
CORNER = parse_corner("tt_025C_1v80")
NOR3_A = Chain("nor3_A", (Stage(NOR3, "A", "Y", (("B", 0), ("C", 0))), chain.inv(INV1)))
MUX_S = Chain("mux2i_S", (Stage(MUX2I, "S", "Y", (("A0", 0), ("A1", 1))), chain.inv(INV1)))


def deck(ch, points):
    return chain.deck(ch, lambda cell: SUBCKTS, "models.lib", CORNER, HEADER, points, "test")


def test_verilog_ties_side_inputs_to_constants():
    v = chain.verilog(NOR3_A)
    assert f"{NOR3} u1 (.A(in), .B(1'b0), .C(1'b0), .Y(n1));" in v
    assert f"{INV1} u2 (.A(n1), .Y(out));" in v
    v = chain.verilog(MUX_S)
    assert f"{MUX2I} u1 (.S(in), .A0(1'b0), .A1(1'b1), .Y(n1));" in v
    assert "module bb_chain_mux2i_S (in, out);" in v


def test_deck_ties_side_inputs_to_the_rails_in_port_order():
    text = deck(NOR3_A, [Point("profile", 0.1, 0.01, 0.3, 0.1)])
    # nor3_1 A B C VGND VNB VPB VPWR Y
    assert f"X1 in VGND VGND VGND VGND VPWR VPWR n1 {NOR3}" in text
    assert f"X2 n1 VGND VGND VPWR VPWR out {INV1}" in text
    text = deck(MUX_S, [Point("profile", 0.1, 0.01, 0.3, 0.1)])
    # mux2i_2 ports written in the order Y VPWR S VNB A1 VGND A0 VPB
    assert f"X1 n1 VPWR in VGND VPWR VGND VGND VPWR {MUX2I}" in text
    assert not re.search(r"\{\{|\}\}", text)


def test_sense_and_output_edges():
    assert chain.stage_sense(MUX_S.stages[0]) == "negative"      # A0=0, A1=1: Y = !S
    assert chain.stage_sense(Stage(MUX2I, "S", "Y", (("A0", 1), ("A1", 0)))) == "positive"
    assert chain.output_edges(MUX_S) == {"rise": "rise", "fall": "fall"}     # two inversions
    assert chain.output_edges(Chain("x", NOR3_A.stages[:1])) == {"rise": "fall", "fall": "rise"}
    assert chain.output_edges(chain.CHAINS[0]) == {"rise": "rise", "fall": "fall"}


def test_stage_that_does_not_sensitise_or_misnames_pins_fails():
    with pytest.raises(ValueError, match="do not sensitise"):
        chain.stage_sense(Stage(NOR3, "A", "Y", (("B", 1), ("C", 0))))
    with pytest.raises(ValueError, match="do not sensitise"):
        chain.stage_sense(Stage(MUX2I, "S", "Y", (("A0", 1), ("A1", 1))))
    with pytest.raises(ValueError, match="each once"):
        chain.stage_sense(Stage(NOR3, "A", "Y", (("B", 0),)))
    with pytest.raises(ValueError, match="each once"):
        chain.verilog(Chain("x", (Stage(NOR3, "D", "Y", (("B", 0), ("C", 0))),)))
    with pytest.raises(ValueError, match="not in the cell catalogue"):
        chain.stage_sense(Stage("nokit_inv_1", "A", "Y"))


def test_a_three_state_stage_needs_its_output_on():
    ebufn = "sky130_fd_sc_hd__ebufn_2"
    assert chain.stage_sense(Stage(ebufn, "A", "Z", (("TE_B", 0),))) == "positive"
    with pytest.raises(ValueError, match="keep the three-state output Z on"):
        chain.stage_sense(Stage(ebufn, "A", "Z", (("TE_B", 1),)))
    with pytest.raises(ValueError, match="not an output"):
        chain.stage_sense(Stage(ebufn, "A", "Y", (("TE_B", 0),)))


def _times(text, k=0):
    block = text.split(f"* point {k}:")[1]
    t_fall = float(re.search(r"alterparam tfall=(\S+)n", block).group(1))
    stop = float(re.search(r"^tran \S+ (\S+)n", block, re.M).group(1))
    return t_fall, stop


def test_edge_times_and_stop_follow_slew_and_arrival():
    # ramp = slew / 0.6; window = ramp + 2 arrival + 3 output slew
    text = deck(NOR3_A, [Point("a", 0.01, 0.0005, 0.1, 0.02), Point("b", 1.5, 0.05, 2.0, 1.2)])
    for k, (slew, arr, out) in enumerate(((0.01, 0.1, 0.02), (1.5, 2.0, 1.2))):
        window = slew / 0.6 + 2 * arr + 3 * out
        t_fall, stop = _times(text, k)
        assert t_fall == pytest.approx(chain.T_START_NS + window)
        assert stop == pytest.approx(chain.T_START_NS + 2 * window + 0.01)
    assert _times(text, 1)[1] > 8.0      # a 1.5 ns slew with a 2 ns arrival runs past 8 ns
    with pytest.raises(ValueError, match="above 0"):
        deck(NOR3_A, [Point("a", 0.1, 0.01, 0.0, 0.1)])


GOOD = ("BBCHAIN 0 1.0e-10 2.0e-10 1.8 1e-4 1.79\n"
        "BBCHAIN 1 3.0e-10 4.0e-10 1.7 0.17 1.75\n")


def test_parse_delays_and_settled_levels():
    inverting = {"rise": "fall", "fall": "rise"}
    got = chain.parse(GOOD, 2, inverting, 1.8)
    assert got == [pytest.approx({"rise": 0.1, "fall": 0.2}), pytest.approx({"rise": 0.3, "fall": 0.4})]
    # 0.19 V before the fall is just past 10 % of 1.8 V from the rail
    with pytest.raises(ChainRunError, match="point 1: output at 0.19 V before the fall"):
        chain.parse(GOOD.replace("0.17", "0.19"), 2, inverting, 1.8)
    # read as a non-inverting chain, the levels are at the wrong rails
    with pytest.raises(ChainRunError, match="not settled"):
        chain.parse(GOOD, 2, {"rise": "rise", "fall": "fall"}, 1.8)


def test_parse_missing_or_garbled_log_fails():
    inverting = {"rise": "fall", "fall": "rise"}
    with pytest.raises(ChainRunError, match="no complete line for point 1"):
        chain.parse(GOOD.splitlines()[0], 2, inverting, 1.8)
    with pytest.raises(ChainRunError, match="garbled"):
        chain.parse(GOOD.replace("3.0e-10", "3.0e-1O"), 2, inverting, 1.8)
    with pytest.raises(ChainRunError, match="delay"):
        chain.parse(GOOD.replace("3.0e-10", "-3.0e-10"), 2, inverting, 1.8)
    with pytest.raises(ChainRunError, match="twice"):
        chain.parse(GOOD + GOOD, 2, inverting, 1.8)
    with pytest.raises(ChainRunError, match="beyond"):
        chain.parse(GOOD, 1, inverting, 1.8)
