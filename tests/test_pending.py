import pytest

from bondbreak.pending import PendingError, check, read


def write(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return p


def test_rows_of_unbuilt_parts_pass(tmp_path):
    rows = check(write(tmp_path, "# comment\nbrief:ageing  not built yet\n\nbrief:sdf  not built yet\n"))
    assert rows == [("brief:ageing", "not built yet"), ("brief:sdf", "not built yet")]


@pytest.mark.parametrize("key", ["gate:timed-paths", "fresh:reference", "fresh:reference:tt/plain",
                                 "aged:reference"])
def test_an_accuracy_gate_on_the_list_fails(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gate"):
        check(write(tmp_path, f"brief:sdf  not built yet\n{key}  14% over\n"))


def test_a_cell_left_out_may_stand(tmp_path):
    rows = check(write(tmp_path, "fresh:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  6 ps over\n"))
    assert len(rows) == 1


@pytest.mark.parametrize("text", ["brief:ageing\n", "noreason\n", "nocolon  a reason\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(PendingError, match="not 'KEY reason'"):
        read(write(tmp_path, text))


def test_a_key_twice_fails(tmp_path):
    with pytest.raises(PendingError, match="twice"):
        read(write(tmp_path, "brief:a  x\nbrief:a  y\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read(tmp_path / "pending")
