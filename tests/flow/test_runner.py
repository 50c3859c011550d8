from pathlib import Path

import pytest

from bondbreak.spice.run import NgspiceError, run_deck

DECK = """* runner test
.include "{inc}"
V1 a 0 1
X1 a 0 divider
.control
op
print v(a)
.endc
.end
"""


def write_inc(path: Path, r: str):
    path.write_text(f".subckt divider a b\nR1 a b {r}\n.ends\n")


def test_syntax_error_raises_and_is_not_cached(tmp_path):
    bad = "* bad deck\nV1 a 0 1\nR1 a 0 notavalue(\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="deck.sp"):
        run_deck(bad, "bad", tmp_path, "")
    cache = tmp_path / "cache"
    assert not cache.exists() or not list(cache.glob("*/ngspice.out"))
    with pytest.raises(NgspiceError):
        run_deck(bad, "bad2", tmp_path, "")


def test_changed_included_file_misses_the_cache(tmp_path):
    inc = tmp_path / "divider.sp"
    write_inc(inc, "1k")
    deck = DECK.format(inc=inc)
    first = run_deck(deck, "a", tmp_path, "")
    again = run_deck(deck, "b", tmp_path, "")
    assert not first.cached and again.cached and again.key == first.key
    write_inc(inc, "2k")
    changed = run_deck(deck, "c", tmp_path, "")
    assert not changed.cached and changed.key != first.key


def test_changed_spiceinit_misses_the_cache(tmp_path):
    inc = tmp_path / "divider.sp"
    write_inc(inc, "1k")
    deck = DECK.format(inc=inc)
    first = run_deck(deck, "a", tmp_path, "")
    other = run_deck(deck, "b", tmp_path, "set ngbehavior=hsa\n")
    assert other.key != first.key and not other.cached


def test_missing_include_raises(tmp_path):
    with pytest.raises(NgspiceError, match="missing"):
        run_deck(DECK.format(inc=tmp_path / "none.sp"), "x", tmp_path, "")


def test_every_run_asks_ngspice_for_one_thread(tmp_path):
    # ngspice built with OpenMP starts 2 threads unless num_threads is set, whatever OMP_NUM_THREADS
    inc = tmp_path / "divider.sp"
    write_inc(inc, "1k")
    run_deck(DECK.format(inc=inc), "a", tmp_path, "set ngbehavior=hsa\n")
    lines = (tmp_path / "runs" / "a" / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set ngbehavior=hsa" and lines[-1] == "set num_threads=1"


def test_a_relative_build_folder_gives_the_deck_a_model_file_it_finds(tmp_path, monkeypatch):
    lib = tmp_path / "m.lib"
    lib.write_text(".lib tt\n.subckt divider a b\nR1 a b 1k\n.ends\n.endl tt\n")
    monkeypatch.chdir(tmp_path)
    deck = (f'* relative build\n.lib "{lib}" tt\nV1 a 0 1\nX1 a 0 divider\n'
            '.control\nop\nprint i(V1)\n.endc\n.end\n')
    res = run_deck(deck, "rel", Path("build"), "")
    assert "i(v1) = -1.00000e-03" in res.log.lower()
    assert f'.lib "{tmp_path / "build" / "models"}/' in (tmp_path / "build/runs/rel/deck.sp").read_text()
