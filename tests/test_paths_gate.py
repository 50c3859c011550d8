"""The timed-path gate's arithmetic: error, worst pick in both orders, the bound just past its limit."""

import pytest

from bondbreak.timing import chain, paths


def test_error_and_worst_in_both_orders():
    assert paths.error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert paths.worst({"rise": 3.0, "fall": -4.0}) == ("fall", -4.0)
    assert paths.worst({"fall": -4.0, "rise": 3.0}) == ("fall", -4.0)
    assert paths.worst({"rise": 5.0, "fall": -4.0}) == ("rise", 5.0)
    with pytest.raises(ValueError):
        paths.error_pct(0.4, 0.0)


def case(w, gated=True):
    return {"worst_pct": w, "worst_edge": "rise", "gated": gated}


def test_gate_just_past_its_limit():
    paths.check_gate({"fresh": case(9.99), "eol": case(-9.99)})
    with pytest.raises(paths.PathGateError, match="eol"):
        paths.check_gate({"fresh": case(9.99), "eol": case(-10.01)})
    with pytest.raises(paths.PathGateError, match="fresh"):
        paths.check_gate({"fresh": case(10.01), "eol": case(1.0)})
    # fresh plus derates is a figure, not a bound
    paths.check_gate({"fresh": case(1.0), "fresh_derate": case(12.4, gated=False)})


def test_chain_verilog_and_its_parse():
    v = chain.verilog(["a_cell", "b_cell"])
    assert "a_cell u1 (.A(in), .Y(n1));" in v and "b_cell u2 (.A(n1), .Y(out));" in v
    assert chain.parse("BBCHAIN rise 4e-10\nBBCHAIN fall 3.9e-10\n") == pytest.approx(
        {"rise": 0.4, "fall": 0.39})
    with pytest.raises(ValueError, match="fall"):
        chain.parse("BBCHAIN rise 4e-10\n")
