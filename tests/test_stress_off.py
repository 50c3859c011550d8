import pytest

from bondbreak.aging import stress
from bondbreak.kit import catalogue

EBUFN = catalogue.load()["sky130_fd_sc_hd__ebufn_2"]
INV1 = catalogue.load()["sky130_fd_sc_hd__inv_1"]
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]          # (A, TE_B)
VECS = ["v(z)", "v(a)"]


def test_off_states_are_those_with_te_b_high():
    assert stress.off_states(EBUFN, STATES) == {(0, 1), (1, 1)}
    assert stress.off_states(INV1, [(0,), (1,)]) == set()


def test_the_floating_output_holds_a_1_with_the_probability_that_a_was_1():
    # Z = A while on, whatever TE_B's probability: P(Z held at 1) = p (hand: p / (p + (1 - p)))
    for p in (0.1, 0.5, 0.8):
        assert stress.held_high_probability(EBUFN, p) == pytest.approx(p)


def test_op_lines_hold_an_off_output_at_0_then_at_vdd_and_open_the_keeper_after():
    text = stress.op_lines(EBUFN.inputs, STATES, VECS, 1.8, {(0, 1), (1, 1)})
    block = text.split("echo BBOP 01z0")[0].split("echo BBOP 00")[1]
    assert "alter RKEEP = 1\n" in block and "alter VKEEP dc = 0\n" in block
    assert text.count("echo BBOP") == 6
    assert "alter VKEEP dc = 1.8\nop\necho BBOP 01z1" in text
    # the keeper is opened again before the next driven state's .op
    after = text.split("echo BBOP 01z1")[1].split("echo BBOP 10")[0]
    assert "alter RKEEP = 1e+15" in after


def _log(labels):
    return "".join(f"BBOP {lab}\nv(z) = 0.5\nv(a) = 1.8\n" for lab in labels)


def test_parse_ops_keys_an_off_state_by_its_held_level():
    ops = stress.parse_ops(_log(["00", "01z0", "01z1", "10", "11z0", "11z1"]), STATES, VECS,
                           {(0, 1), (1, 1)})
    assert set(ops) == {(0, 0), ((0, 1), 0), ((0, 1), 1), (1, 0), ((1, 1), 0), ((1, 1), 1)}


@pytest.mark.parametrize("labels,match", [
    (["00", "01z0", "10", "11z0", "11z1"], r"no operating point printed for state \(\(0, 1\), 1\)"),
    (["00", "01z0", "01z1", "10", "11z0", "11z1", "01"], "not asked for"),
    (["00", "01z2", "01z1", "10", "11z0", "11z1"], "garbled"),
    (["00", "01z", "01z1", "10", "11z0", "11z1"], "garbled"),
])
def test_parse_ops_fails_on_a_missing_extra_or_garbled_hold(labels, match):
    with pytest.raises(ValueError, match=match):
        stress.parse_ops(_log(labels), STATES, VECS, {(0, 1), (1, 1)})


def test_window_ends_driven_within_2_percent_and_floating_within_10_percent():
    from bondbreak.aging.walk import Edge
    on = Edge((0, 0), 0, (1, 0))           # A rises with TE_B = 0: Z driven
    off = Edge((0, 1), 0, (1, 1))          # A rises with TE_B = 1: Z floats
    offs = {(1, 1)}
    stress.check_settled("c", [on, off], [1.8 - 0.0359, 0.179], offs, 1.8)
    with pytest.raises(ValueError, match="end of edge 0: not settled"):
        stress.check_settled("c", [on, off], [1.8 - 0.0361, 0.179], offs, 1.8)
    with pytest.raises(ValueError, match="end of edge 1: an output that is off has drifted"):
        stress.check_settled("c", [on, off], [1.8, 0.181], offs, 1.8)
    # the same level after an edge that leaves the output on is held to 2 %
    with pytest.raises(ValueError, match="not settled"):
        stress.check_settled("c", [off, on], [0.179, 1.8], {(0, 1)}, 1.8)
    with pytest.raises(ValueError, match="window ends"):
        stress.check_settled("c", [on, off], [1.8], offs, 1.8)
