import multiprocessing
import threading
from concurrent.futures import ProcessPoolExecutor

from bondbreak.spice.run import store

LOGS = ["a" * 2_000_000 + "\n", "b" * 2_000_000 + "\n"]


def _write_many(cached, log, out_file, n=15):
    for _ in range(n):
        store(cached, log, {"out.raw": out_file})


def _check(cached):
    assert cached.read_text() in LOGS                  # whole: one writer's log, not a mix
    assert (cached.parent / "out.raw").read_text() in LOGS
    assert not list(cached.parent.glob("*.tmp"))       # no writer's own file left behind


def _setup(tmp_path):
    """The cache entry to write, and one output file per writer holding its log."""
    outs = []
    for i, log in enumerate(LOGS):
        outs.append(tmp_path / f"out{i}.raw")
        outs[-1].write_text(log)
    return tmp_path / "cache" / "k" / "ngspice.out", outs


def test_two_threads_writing_one_key(tmp_path):
    cached, outs = _setup(tmp_path)
    threads = [threading.Thread(target=_write_many, args=(cached, log, out)) for log, out in zip(LOGS, outs)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    _check(cached)


def test_two_processes_writing_one_key(tmp_path):
    cached, outs = _setup(tmp_path)
    # spawned, not forked: a fork of the multi-threaded pytest worker may deadlock (Python 3.13 warns)
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
        for f in [pool.submit(_write_many, cached, log, out) for log, out in zip(LOGS, outs)]:
            f.result()                                   # a writer that failed fails the test
    _check(cached)
