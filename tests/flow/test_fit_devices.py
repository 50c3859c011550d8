import os
import re
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from bondbreak.fit.devices import FitOpError, op_deck, op_quantities, parse_op, row_biases
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
BUILD_FIT = BUILD / "fit_devices"

# inv_1's NMOS at the stress bench's bias, an accelerated drain, a hot row, and one NBTI row
ROWS = pd.DataFrame({
    "device": ["nfet_01v8", "nfet_01v8", "nfet_01v8", "pfet_01v8"],
    "w_um": [0.65, 0.65, 0.65, 1.0],
    "l_um": [0.15, 0.15, 0.15, 0.15],
    "vgs_v": [1.8, 1.8, 1.8, 1.8],
    "vds_v": [1.8, 2.2, 1.8, 0.0],
    "temp_c": [25.0, 25.0, 125.0, 125.0],
})

# written apart: both devices in one circuit at 125 C, the PMOS with its source, drain and body at
# 1.8 V and its gate at 0, the same bias as the fit's VGS = -1.8 V, VDS = 0
SECOND = """* second simulation: nfet_01v8 and pfet_01v8 at their stress bias, one .op at 125 C
.lib "{lib}" tt
.temp 125
VDD vdd 0 1.8
XN vdd vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XP vdd 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.control
op
print @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xn.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xp.msky130_fd_pr__pfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def got(kit):
    return op_quantities(ROWS, BUILD_FIT, kit)


def _second(kit, tmp_path) -> dict:
    (tmp_path / ".spiceinit").write_text(kit.spinit.read_text() + "set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(SECOND.format(lib=kit.model_lib))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert proc.returncode == 0, proc.stdout[-2000:]
    found = {(d, q): float(v) for d, q, v in
             re.findall(r"^@m\.(x[np])\.\S+\[(vth|vdsat)\] = (\S+)", proc.stdout, re.M)}
    assert len(found) == 4, proc.stdout[-2000:]
    return found


def test_every_row_has_vth_and_vdsat(got):
    assert got[["vth_v", "vdsat_v"]].notna().all().all()
    assert (got[["vth_v", "vdsat_v"]] > 0).all().all()


def test_hot_rows_against_a_second_simulation(got, kit, tmp_path):
    """vth and vdsat of the 125 C NMOS and PMOS rows against the deck above, within 1 mV."""
    second = _second(kit, tmp_path)
    nmos, pmos = got.iloc[2], got.iloc[3]
    print(f"nfet_01v8 125 C: vth {nmos.vth_v:.6f} / {abs(second['xn', 'vth']):.6f} V, "
          f"vdsat {nmos.vdsat_v:.6f} / {abs(second['xn', 'vdsat']):.6f} V")
    print(f"pfet_01v8 125 C: vth {pmos.vth_v:.6f} / {abs(second['xp', 'vth']):.6f} V, "
          f"vdsat {pmos.vdsat_v:.6f} / {abs(second['xp', 'vdsat']):.6f} V")
    assert nmos.vth_v == pytest.approx(abs(second["xn", "vth"]), abs=1e-3)
    assert nmos.vdsat_v == pytest.approx(abs(second["xn", "vdsat"]), abs=1e-3)
    assert pmos.vth_v == pytest.approx(abs(second["xp", "vth"]), abs=1e-3)
    assert pmos.vdsat_v == pytest.approx(abs(second["xp", "vdsat"]), abs=1e-3)


def test_temperature_moves_vth(got):
    assert got.iloc[0].vth_v - got.iloc[2].vth_v > 0.02


def test_changed_bias_gives_a_changed_vth(got, kit):
    """The same rows with the first row's drain at 0.05 V: a new deck, and only that row moves."""
    rows = ROWS.copy()
    rows.loc[0, "vds_v"] = 0.05
    again = op_quantities(rows, BUILD_FIT, kit)
    print(f"nfet_01v8 vth at VDS 1.8 V {got.iloc[0].vth_v:.6f} V, at 0.05 V {again.iloc[0].vth_v:.6f} V")
    assert abs(again.iloc[0].vth_v - got.iloc[0].vth_v) > 1e-3
    assert list(again["vth_v"].iloc[1:]) == pytest.approx(list(got["vth_v"].iloc[1:]), abs=1e-9)


def test_signoff_cell_gives_the_kit_value(got, kit, tmp_path):
    """The fit_nfet_01v8 cell of signoff/devices/ under a header that opens the kit's section."""
    header = tmp_path / "header.sp"
    header.write_text(f'.lib "{kit.model_lib}" tt\n')
    row = ROWS.iloc[[0]]
    cell = op_quantities(row, tmp_path / "build", kit, header=header,
                         netlist=ROOT / "signoff" / "devices" / "fit_nfet_01v8.sp")
    assert cell.iloc[0].vth_v == pytest.approx(got.iloc[0].vth_v, abs=1e-9)
    assert cell.iloc[0].vdsat_v == pytest.approx(got.iloc[0].vdsat_v, abs=1e-9)


def test_garbled_output_line_fails_naming_the_row(got, kit):
    nmos = ROWS[ROWS["device"] == "nfet_01v8"]
    points = sorted(set(row_biases(nmos)))
    deck = op_deck("nfet_01v8", points, kit.model_lib, "tt")
    log = run_deck(deck, "fit_op/nfet_01v8", BUILD_FIT, kit.spinit.read_text()).log   # cached
    labels = [f"point {k}" for k in range(len(points))]
    assert len(parse_op(log, labels)) == 3
    garbled = re.sub(r"^(p1_vdsat = \S+)", r"\1x", log, flags=re.M)
    assert garbled != log
    with pytest.raises(FitOpError, match=r"point 1: vdsat '\S+x' is no finite number"):
        parse_op(garbled, labels)
