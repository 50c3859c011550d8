import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from bondbreak.aging import rates
from bondbreak.aging.devices import devices, ports_of, vectors
from bondbreak.aging.stress import read_data
from bondbreak.kit.extract import CONFIG, extract
from bondbreak.kit.paths import open_kit
from bondbreak.spice.deck import render
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
DECK = Path("tests/cases/hcd_edge_inv1.sp")
PROFILE = Path("tests/cases/profiles/hand.toml")
MODULE = Path("tests/flow/test_hcd_second_sim.py")
PATCH = Path("tests/faults/halved_integral.patch")
PRE_NS, SETTLE_NS, STEP_PS = 0.01, 1.0, 1.0
SLEW_SPAN = 0.6            # the slew is taken 20-80 %: ramp = slew / 0.6
AGE_LINE = re.compile(r"^HCD_AGE_NGSPICE (\S+)\s*$", re.M)
RATIO = re.compile(r"^AssertionError: AGE_edge python / ngspice = (\S+) ", re.M)


@dataclass(frozen=True)
class EdgeAges:
    ngspice: float          # AGE_edge by meas tran ... integ
    python: float           # AGE_edge by rates.integrate of rates.hcd_rate
    saturated_points: int   # time points at which X0 is on and VDS > VDSAT (Rage > 0)


def extracted_inv1() -> Path:
    got = extract([INV1], BUILD, ROOT / CONFIG)[INV1]
    if not isinstance(got, Path):
        pytest.fail(f"no extracted netlist of {INV1}: {got}")
    return got


def compare(root: Path, netlist: Path, build: Path) -> EdgeAges:
    """Run root's edge deck on `netlist`; assert both AGE_edge > 0, X0 saturated for part of the edge,
    Y fallen and settled, and python / ngspice within 2 %."""
    prof = tomllib.loads((root / PROFILE).read_text())
    m, hci = prof["mission"], prof["hci"]
    ramp_ns = m["input_slew_ns"] / SLEW_SPAN
    window_ns = float(f"{PRE_NS + ramp_ns + SETTLE_NS:.9g}")
    kit = open_kit()
    text = render((root / DECK).read_text(), model_lib=kit.model_lib, section="tt", netlist=netlist,
                  temp_c=m["temp_c"], vdd=m["vdd"], pre_ns=PRE_NS, ramp_end_ns=f"{PRE_NS + ramp_ns:.9g}",
                  slew_ns=m["input_slew_ns"], load_ff=f"{m['load_pf'] * 1e3:.6g}", step_ps=STEP_PS,
                  window_ns=f"{window_ns:.9g}", a=hci["a"], P=hci["P"], B=hci["B"])
    (nmos,) = [d for d in devices(netlist, INV1) if d.polarity == "nmos"]
    vv = vectors(nmos, ports_of(netlist, INV1))
    order = [vv[q] for q in ("vg", "vd", "vs", "vth", "vdsat")]
    written = re.search(r"^wrdata edge\.data (.+)$", text, re.M).group(1).split()
    assert written == order, f"the deck writes {written}; {INV1}'s NMOS is {order}"

    res = run_deck(text, "hcd_edge_inv1", build, kit.spinit.read_text(), outputs=("edge.data",))
    line = AGE_LINE.search(res.log)
    if not line:
        pytest.fail("ngspice printed no HCD_AGE_NGSPICE line:\n" + "\n".join(res.log.splitlines()[-15:]))
    age_ngspice = float(line.group(1))
    t, v = read_data(res.files["edge.data"], order)
    rage = rates.hcd_rate(*(v[name] for name in order), hci["a"], hci["P"], hci["B"])
    age_python = rates.integrate(t, rage, 0.0, window_ns * 1e-9)
    saturated = int(np.count_nonzero(rage > 0))

    y = v[vv["vd"]]
    assert y[0] > 0.98 * m["vdd"] and abs(y[-1]) < 0.02 * m["vdd"], f"Y from {y[0]:.4g} V to {y[-1]:.4g} V"
    assert math.isfinite(age_ngspice) and age_ngspice > 0, f"ngspice AGE_edge = {age_ngspice}"
    assert math.isfinite(age_python) and age_python > 0, f"Python AGE_edge = {age_python}"
    assert saturated >= 10, f"X0 on and saturated at only {saturated} time points of the edge"
    ratio = age_python / age_ngspice
    assert abs(ratio - 1) <= 0.02, (f"AGE_edge python / ngspice = {ratio:.6g} "
                                    f"(python {age_python:.6g}, ngspice {age_ngspice:.6g})")
    return EdgeAges(age_ngspice, age_python, saturated)


@pytest.mark.flow
def test_edge_age_against_ngspice_integral():
    # inv_1's NMOS over one falling edge: Eq. 9's Rage integrated by ngspice's `meas tran ... integ` and
    # by rates.integrate on the vectors the same run wrote
    ages = compare(ROOT, extracted_inv1(), BUILD)
    print(f"AGE_edge ngspice {ages.ngspice:.7g}, python {ages.python:.7g}, "
          f"ratio {ages.python / ages.ngspice:.7g}, saturated at {ages.saturated_points} points")


@pytest.mark.flow
def test_halved_python_integral_fails_the_comparison(tmp_path):
    # a copy of the project with tests/faults/halved_integral.patch must fail with a ratio near 0.5
    netlist = extracted_inv1()
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for rel in (DECK, PROFILE, MODULE, Path("tests/flow/build_dir.py")):
        (copy / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / rel, copy / rel)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(ROOT / PATCH)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{PATCH} did not apply:\n{applied.stdout}{applied.stderr}"
    rates_copy = copy / "src/bondbreak/aging/rates.py"
    assert "deliberate test bug" in rates_copy.read_text()

    code = ("import sys; from pathlib import Path; sys.path.insert(0, 'tests/flow'); "
            "import bondbreak.aging.rates as r; print('RATES', r.__file__); "
            "import test_hcd_second_sim as t; "
            f"t.compare(Path.cwd(), Path({str(netlist)!r}), Path.cwd() / 'build/tests')")
    env = dict(os.environ, PYTHONPATH=str(copy / "src"), OMP_NUM_THREADS="1")
    run = subprocess.run([sys.executable, "-c", code], cwd=copy, env=env, capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert f"RATES {rates_copy}" in out, f"the copy's rates.py did not run:\n{out[-2000:]}"
    assert run.returncode != 0, f"the halved Python integral passed the comparison:\n{out[-2000:]}"
    ratio = RATIO.search(out)
    assert ratio, f"failed for another reason than the comparison:\n{out[-2000:]}"
    print(f"halved copy: {ratio.group(0).strip()}")
    assert float(ratio.group(1)) == pytest.approx(0.5, rel=0.02)
