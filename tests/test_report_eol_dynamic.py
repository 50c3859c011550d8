import pytest

from bondbreak.aging.ledger import COLUMNS
from bondbreak.report.eol import dynamic_sentence
from bondbreak.report.inputs import ReportInputError

INV = "sky130_fd_sc_hd__inv_1"


def ledger(tmp_path, nmos):
    """A ledger of a PMOS and NMOS rows given as (device, nu, dvth_v, dvth_static_v) text."""
    lines = [",".join(COLUMNS),
             f"{INV},X1,sky130_fd_pr__pfet_01v8_hvt,pmos,NBTI,3.8e-7,s,3e8,s,0.041,0.006,0.994,2,,,,,"]
    for dev, nu, dv, static in nmos:
        lines.append(f"{INV},{dev},sky130_fd_pr__nfet_01v8,nmos,HCD,3e-10,V^2 s,2.4e5,V^2 s,{dv},1,0,1,"
                     f"1.7e-11,5.5e-11,1.2e-10,{nu},{static}")
    path = tmp_path / "ledger.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rows", [
    [("X0", "0.14", "0.0574", "0.0410"), ("X2", "0.05", "0.0420", "0.0410")],
    [("X2", "0.05", "0.0420", "0.0410"), ("X0", "0.14", "0.0574", "0.0410")],
])
def test_largest_share_and_shift_change_in_both_orders(tmp_path, rows):
    # X0: nu 0.14 and 57.4 - 41.0 = 16.4 mV added, both larger than X2's
    words = dynamic_sentence(ledger(tmp_path, rows), "p")
    assert "largest nu is 0.14 (sky130_fd_sc_hd__inv_1 X0)" in words
    assert "adds at most 16.4 mV to a shift (sky130_fd_sc_hd__inv_1 X0)" in words


def test_without_the_section(tmp_path):
    words = dynamic_sentence(ledger(tmp_path, [("X0", "", "0.041", "0.041")]), "p")
    assert words.startswith("The profile has no [hci.dynamic]")


@pytest.mark.parametrize("rows, words", [
    ([("X0", "0.14", "0.0574", "0.0410"), ("X2", "", "0.041", "0.041")], "1 NMOS rows without nu"),
    ([("X0", "0.500001", "0.0574", "0.0410")], "not between 0 and 1/2"),
    ([("X0", "many", "0.0574", "0.0410")], "nu 'many' is not a number"),
    ([("X0", "0.1", "0.0574", "")], "dvth_static_v '' is not a number"),
])
def test_garbled_or_mixed_rows_fail(tmp_path, rows, words):
    with pytest.raises(ReportInputError, match=words):
        dynamic_sentence(ledger(tmp_path, rows), "p")
