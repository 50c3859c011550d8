import json

from bondbreak.char.library import _earlier_summary, simulating_run

CMD = "bondbreak char --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1"
FIRST = {"wall_s": 300.5, "sessions": 4, "simulated": 4, "jobs": 2}
REPLAY = {"wall_s": 2.1, "sessions": 4, "simulated": 0, "jobs": 2}


def test_a_replay_keeps_the_simulating_run_of_the_same_command():
    earlier = {"command": CMD, "simulating_run": FIRST}
    assert simulating_run(REPLAY, earlier, CMD) == FIRST
    # a second replay still names the first run
    assert simulating_run(REPLAY, {"command": CMD, "simulating_run": FIRST}, CMD) == FIRST


def test_a_run_that_simulated_names_itself_and_another_command_is_not_kept():
    earlier = {"command": CMD, "simulating_run": FIRST}
    partly = dict(REPLAY, simulated=1)
    assert simulating_run(partly, earlier, CMD) == partly
    assert simulating_run(REPLAY, earlier, CMD + ",sky130_fd_sc_hd__inv_8") == REPLAY
    assert simulating_run(REPLAY, None, CMD) == REPLAY
    assert simulating_run(REPLAY, {"command": CMD, "simulating_run": "garbled"}, CMD) == REPLAY


def test_a_missing_or_garbled_earlier_summary_is_none(tmp_path):
    assert _earlier_summary(tmp_path / "none.json") is None
    (tmp_path / "bad.json").write_text("{not json")
    assert _earlier_summary(tmp_path / "bad.json") is None
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    assert _earlier_summary(tmp_path / "list.json") is None
