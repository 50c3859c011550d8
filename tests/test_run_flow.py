import threading

import pytest

from bondbreak.jobs import run_flow


def test_a_follow_up_runs_while_a_long_job_of_the_first_round_still_runs():
    released = threading.Event()
    seen = {}

    def then(name, value):
        seen[name] = value
        return {"next": released.set} if name == "short" else {}
    run_flow({"long": lambda: released.wait(10), "short": lambda: 1}, then, jobs=2)
    assert seen == {"long": True, "short": 1, "next": None}


def test_a_failed_job_hands_its_exception_on_and_the_rest_still_run():
    seen = {}

    def fail():
        raise ValueError("no crossing")

    def then(name, value):
        seen[name] = value
        return {("b", 1): lambda: 2} if name == "a" else {}
    run_flow({"a": fail, "c": lambda: 3}, then, jobs=1)
    assert isinstance(seen["a"], ValueError) and seen[("b", 1)] == 2 and seen["c"] == 3


def test_an_error_in_then_ends_the_run():
    def then(name, value):
        raise RuntimeError(f"bad {name}")
    with pytest.raises(RuntimeError, match="bad a"):
        run_flow({"a": lambda: 1}, then, jobs=1)
