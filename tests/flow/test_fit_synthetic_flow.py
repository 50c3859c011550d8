from pathlib import Path

import pytest

from bondbreak.fit import synthetic

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
CASE = ROOT / "tests" / "cases" / "fit" / "hcd_both.toml"


def test_hcd_both_on_ngspice_vth_and_vdsat_recovers_every_parameter_to_1e_6(monkeypatch):
    monkeypatch.chdir(ROOT)
    result = synthetic.run(synthetic.read_case(CASE), 1, BUILD)
    (part,) = result.parts
    rows = part.clean.frame
    assert rows["vth_v"].between(0.2, 1.2).all() and (rows["vds_v"] > rows["vdsat_v"]).all()

    final, true = part.clean.settled.final, part.stress.true
    assert part.clean.outcome.pick == 2
    assert set(final.stderr) == {"B", "P1", "n1", "P2", "n2", "S"}
    for name in final.stderr:
        assert final.values[name] == pytest.approx(true[name], rel=1e-6), name
    assert result.failures == []
