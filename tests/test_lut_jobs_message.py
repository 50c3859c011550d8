from argparse import Namespace

import pytest

from bondbreak.lut import flow


@pytest.fixture
def no_ngspice(monkeypatch):
    handed = []

    def run_all(tasks, jobs=None, desc=""):
        handed.append(jobs)
        return {name: fn() for name, fn in tasks.items()}

    monkeypatch.setattr(flow, "run_all", run_all)
    monkeypatch.setattr(flow, "build", lambda *a, **k: {"points": 10, "build_s": 2.0, "simulated": True})
    monkeypatch.setattr(flow, "write_mat", lambda table, temp, out: out)
    return handed


def last_line(capsys) -> str:
    return capsys.readouterr().out.strip().splitlines()[-1]


@pytest.mark.parametrize("jobs, words", [(1, "at 1 job)"), (3, "at 3 jobs)")])
def test_build_prints_the_jobs_handed_to_the_executor(tmp_path, capsys, no_ngspice, jobs, words):
    args = Namespace(out=str(tmp_path), devices=["nfet_01v8"], build=str(tmp_path / "b"), jobs=jobs)
    assert flow.cmd_build(args, kit=None, section="tt") == 0
    assert no_ngspice == [jobs]
    assert last_line(capsys).endswith(words)


def test_build_without_jobs_prints_the_cores_it_used(tmp_path, capsys, monkeypatch, no_ngspice):
    monkeypatch.setattr(flow, "default_jobs", lambda: 1)
    args = Namespace(out=str(tmp_path), devices=["nfet_01v8"], build=str(tmp_path / "b"), jobs=None)
    flow.cmd_build(args, kit=None, section="tt")
    assert no_ngspice == [1]
    assert last_line(capsys).endswith("at 1 job)")
