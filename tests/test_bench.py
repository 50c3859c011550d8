import pytest

from bondbreak.bench import BenchError, read_time, report, simulated_points, table_points

LIB = """library (x) {
  cell (a) { pin (Y) { timing () {
    cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.002, 0.004");
      values ("0.1, 0.2, 0.3", \\
              "0.4, 0.5, 0.6"); }
    rise_transition ("t") { values ("1, 2, 3", "4, 5, 6"); }
    cell_fall ("t") { values ("0.1, 0.2"); }
  } } }
}
"""


def test_table_points_count_cell_rise_and_cell_fall_values_only():
    assert table_points(LIB) == 6 + 2


@pytest.mark.parametrize("text, says", [
    ("library (x) { }", "no cell_rise"),
    ('cell_rise ("t") { index_1 ("0.1"); }', "without values"),
])
def test_table_points_fail_on_a_library_without_tables(text, says):
    with pytest.raises(BenchError, match=says):
        table_points(text)


def test_simulated_points_count_measured_points_not_misses(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "ngspice.out").write_text("BBPOINT 0 1e-11 2e-11 1e-9\nBBPOINT 1 miss miss 2e-9\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "ngspice.out").write_text("BBPOINT 0 3e-11 2e-11 1e-9\n")
    assert simulated_points(tmp_path) == (2, 2)
    with pytest.raises(BenchError, match="no ngspice log"):
        simulated_points(tmp_path / "a" / "none")


def test_read_time_takes_wall_and_user_plus_system(tmp_path):
    f = tmp_path / "time"
    f.write_text("12.50 10.25 1.50\n")
    assert read_time(f) == (12.5, 11.75)
    f.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(BenchError, match="no line"):
        read_time(f)


def _run(label, wall, cpu, points=100):
    return {"label": label, "jobs": [{"job": "refined", "wall_s": wall, "cpu_s": cpu, "sessions": 4,
                                      "simulated_points": 300, "table_points": points,
                                      "cpu_s_per_table_point": cpu / points}]}


def test_report_gives_after_over_before_in_that_order():
    text = report(_run("old", 200.0, 180.0), _run("new", 50.0, 45.0), "a run")
    assert "| refined | after / before | 0.250 | 0.250 |" in text
    assert "| refined | old | 200.0 | 180.0 | 4 | 300 | 100 | 1800.0 |" in text
    slower = report(_run("old", 50.0, 45.0), _run("new", 200.0, 180.0), "a run")
    assert "| refined | after / before | 4.000 | 4.000 |" in slower


def test_report_fails_where_the_trees_wrote_other_tables():
    with pytest.raises(BenchError, match="100 table points before, 101 after"):
        report(_run("old", 1.0, 1.0), _run("new", 1.0, 1.0, points=101), "a run")
    with pytest.raises(BenchError, match="in old only"):
        report(_run("old", 1.0, 1.0), {"label": "new", "jobs": []}, "a run")
