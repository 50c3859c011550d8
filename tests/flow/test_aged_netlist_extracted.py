from pathlib import Path

import pytest

from bondbreak.aging import netlist
from bondbreak.aging.devices import devices
from bondbreak.kit.extract import extract
from bondbreak.kit.netlist import subckt_text

pytestmark = pytest.mark.flow
ROOT = Path(__file__).resolve().parents[2]
INV8 = "sky130_fd_sc_hd__inv_8"


def test_each_device_gets_its_source_and_every_other_line_is_unchanged(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    src = extract([INV8], tmp_path)[INV8]
    assert isinstance(src, Path), src
    devs = {d.name: d for d in devices(src, INV8)}
    assert len(devs) == 16
    # unequal shifts, so that a source swapped between devices is seen
    shifts = {name: 0.001 * (k + 1) for k, name in enumerate(sorted(devs))}
    aged = netlist.aged_subckt(src, INV8, shifts, "note line").splitlines()
    assert aged[0] == "* note line"
    body = iter(aged[1:])
    source_lines = [ln for ln in subckt_text(src, INV8).splitlines()]
    assert any(ln.startswith("Cw") for ln in source_lines)
    for line in source_lines:
        got = next(body)
        name = line.split()[0] if line.strip() else ""
        if name not in devs:
            assert got == line
            continue
        d = devs[name]
        fields = line.split()
        assert got.split() == fields[:2] + [f"bb_g_{name}"] + fields[3:]
        vname, node, gate, dc, value = next(body).split()
        assert (vname, node, gate, dc) == (f"VAGE_{name}", f"bb_g_{name}", d.g, "dc")
        want = -shifts[name] if d.polarity == "nmos" else +shifts[name]
        assert float(value) == pytest.approx(want, rel=1e-9)
    assert next(body, None) is None
