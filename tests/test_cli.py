from pathlib import Path

import pytest

from bondbreak.cli import main


def test_pending_prints_the_list_and_refuses_a_gate(tmp_path, capsys):
    p = tmp_path / "pending"
    p.write_text("brief:sdf  not built yet\n")
    assert main(["pending", "--file", str(p)]) == 0
    assert "brief:sdf" in capsys.readouterr().out
    p.write_text("gate:timed-paths  12 % over\n")
    assert main(["pending", "--file", str(p)]) == 1


def test_age_with_a_missing_profile_exits_2(tmp_path):
    assert main(["age", "--profile", str(tmp_path / "none.toml")]) == 2


def test_char_with_an_unknown_cell_exits_2():
    assert main(["char", "--cells", "nokit__inv_1"]) == 2


def test_study_without_a_profile_or_with_a_bad_load_exits_2(tmp_path):
    with pytest.raises(SystemExit) as e:
        main(["study", "drivers"])
    assert e.value.code == 2
    profile = Path(__file__).resolve().parents[1] / "profiles" / "ci.toml"
    assert main(["study", "drivers", "--profile", str(profile), "--load-pf", "-0.01",
                 "--build", str(tmp_path)]) == 2


def test_fit_with_no_input_or_no_seed_exits_2(tmp_path):
    assert main(["fit", "hcd", "--build", str(tmp_path)]) == 2
    case = Path(__file__).parent / "cases" / "fit" / "hcd_both.toml"
    assert main(["fit", "synthetic", str(case), "--build", str(tmp_path)]) == 2


def test_fit_hcd_of_a_garbled_file_exits_2_naming_it(tmp_path, capsys):
    data = Path(__file__).parent / "cases" / "fit" / "data_hcd_garbled.csv"
    assert main(["fit", "hcd", str(data), "--a", "1", "--build", str(tmp_path)]) == 2
    assert "data_hcd_garbled.csv" in capsys.readouterr().err


def test_fit_chapter_of_a_missing_table_exits_1(tmp_path, capsys):
    assert main(["fit", "chapter", "--table", str(tmp_path / "none.csv"),
                 "--report", str(tmp_path / "r.md")]) == 1
    assert "none.csv" in capsys.readouterr().err


def test_every_verb_has_help(capsys):
    for verb in ("char", "age", "derate", "paths", "report", "pending", "lut", "charlib", "fit", "study"):
        with pytest.raises(SystemExit) as e:
            main([verb, "--help"])
        assert e.value.code == 0


def test_report_with_missing_inputs_exits_1_with_a_message_and_writes_nothing(tmp_path, capsys):
    assert main(["report", "--run", "test", "--signoff-dir", str(tmp_path), "--out",
                 str(tmp_path / "r.md"), "--findings", str(tmp_path / "none.md")]) == 1
    assert "bondbreak report:" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_findings_with_an_eol_report_exit_2(tmp_path):
    assert main(["report", "--run", "test", "--profile", "ci", "--findings", str(tmp_path / "f.md")]) == 2


def test_char_at_a_corner_with_no_kit_liberty_exits_1_naming_it(tmp_path, capsys):
    assert main(["char", "--corner", "nokit_025C_1v80", "--cells", "sky130_fd_sc_hd__inv_1",
                 "--build", str(tmp_path)]) == 1
    assert "corner nokit_025C_1v80" in capsys.readouterr().err
