from pathlib import Path

import pytest

from bondbreak import review_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases/design_review"
SEVERITIES = ["high", "medium", "low"]
FINDINGS = ([f"A{n}" for n in range(1, 11)] + [f"B{n}" for n in range(1, 6)]
            + [f"C{n}" for n in range(1, 6)] + [f"D{n}" for n in range(1, 8)]
            + [f"E{n}" for n in range(1, 12)]          # E6 to E11: the minor findings of section E
            + [f"F{n}" for n in range(1, 13)]          # F7 to F12: the minor findings of section F
            + [f"S{n}" for n in range(1, 4)] + [f"W{n}" for n in range(1, 33)])


def check_case(name, findings=("X1", "X2")):
    return review_table.check(CASES / name, ROOT, list(findings), SEVERITIES)


def test_the_project_table_passes():
    rows = review_table.check(ROOT / "doc/design_review.rst", ROOT, FINDINGS, SEVERITIES)
    assert [row.cells[0].split()[0] for row in rows] == FINDINGS


def test_the_good_case_passes():
    rows = check_case("good.rst")
    assert [row.cells[2] for row in rows] == ["high", "low"]
    assert rows[0].cells[1] == "The case that fails, in a cell that runs on to a second line."


@pytest.mark.parametrize("name, words", [
    ("empty_cell.rst", r"row at line 14 \(X2\): the cell 'Failing case' is empty"),
    ("wrong_cell_count.rst", r"row at line 14 \(X2\): 4 cells against the header's 5"),
    ("missing_test_file.rst", r"row at line 9 \(X1\): tests/test_no_such_file.py does not exist"),
    ("missing_test_function.rst", r"row at line 14 \(X2\): tests/test_design_review.py defines no test_no"),
    ("orphan_function.rst", r"row at line 9 \(X1\): ::test_the_good_case_passes follows no test file"),
    ("unknown_severity.rst", r"row at line 9 \(X1\): severity 'critical' is not one of high, medium, low"),
    ("garbled_table.rst", r"line 11, in the row at line 9 \(X1\): neither a row, a cell nor"),
    ("no_header.rst", r"line 1: the list-table has no ':header-rows: 1'"),
    ("no_table.rst", r"no list-table"),
])
def test_each_faulty_case_fails_naming_its_row(name, words):
    with pytest.raises(ValueError, match=words):
        check_case(name)


def test_a_finding_without_a_row_fails():
    with pytest.raises(ValueError, match="no row for finding X3"):
        check_case("good.rst", ["X1", "X2", "X3"])
