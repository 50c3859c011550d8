import json
import multiprocessing as mp

import pytest

from bondbreak.jsonstore import StoreError, merge_devices


def test_merge_keeps_other_devices_and_replaces_its_own(tmp_path):
    p = tmp_path / "check.json"
    merge_devices(p, {"points": 200, "devices": {"a": {"v": 1}, "b": {"v": 2}}})
    got = merge_devices(p, {"points": 100, "devices": {"b": {"v": 3}, "c": {"v": 4}}})
    assert got == json.loads(p.read_text())
    assert got == {"points": 100, "devices": {"a": {"v": 1}, "b": {"v": 3}, "c": {"v": 4}}}


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"points": 1}', '{"devices": [1]}'])
def test_a_garbled_or_empty_file_fails_and_is_left_as_it_was(tmp_path, text):
    p = tmp_path / "check.json"
    p.write_text(text)
    with pytest.raises(StoreError, match="check.json"):
        merge_devices(p, {"devices": {"a": {}}})
    assert p.read_text() == text


def _writer(path, name, rounds):
    for i in range(rounds):
        merge_devices(path, {"devices": {name: {"round": i, "pad": "x" * 20000}}})


def _reader(path, rounds, q):
    bad = 0
    for _ in range(rounds):
        try:
            json.loads(path.read_text())
        except FileNotFoundError:
            pass
        except json.JSONDecodeError:
            bad += 1
    q.put(bad)


def test_concurrent_writers_lose_no_device_and_a_reader_never_sees_a_torn_file(tmp_path):
    p = tmp_path / "check.json"
    ctx = mp.get_context("fork")
    q = ctx.Queue()
    names = ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt"]
    procs = [ctx.Process(target=_writer, args=(p, n, 40)) for n in names]
    procs.append(ctx.Process(target=_reader, args=(p, 400, q)))
    for pr in procs:
        pr.start()
    for pr in procs:
        pr.join(60)
        assert pr.exitcode == 0
    assert q.get(timeout=5) == 0
    got = json.loads(p.read_text())["devices"]
    assert sorted(got) == sorted(names)
    assert all(got[n]["round"] == 39 for n in names)
    assert not list(tmp_path.glob("*.tmp"))
