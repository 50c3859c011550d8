import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bondbreak.kit.paths import open_kit
from bondbreak.lut import check as C
from bondbreak.lut.build import LutError, build, read_sweep
from bondbreak.lut.devices import device
from bondbreak.lut.export import write_mat
from bondbreak.lut.table import Lut
from bondbreak.spice import rawfile
from bondbreak.spice.run import NgspiceError

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
TEMPS = (10.0, 25.0, 37.5)
LENGTHS = (0.15, 0.156995)
CASE = ROOT / "tests" / "cases" / "lut_first_vds_interval.sp"


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def tables(kit):
    out = {}
    for name in ("nfet_01v8", "pfet_01v8"):
        path = BUILD / "luts_small" / f"{name}.npz"
        build(device(name), kit, "tt", BUILD, path, temps=TEMPS, lengths=LENGTHS, export_temps=(25.0,))
        out[name] = path
    return out


def _run(deck_text, tmp_path, kit):
    (tmp_path / ".spiceinit").write_text(kit.spinit.read_text())
    (tmp_path / "deck.sp").write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:]
    return proc.stdout


def _printed(log, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert m, f"no {name} in the log"
    return float(m.group(1))


def test_first_vds_interval_case_within_5_percent(tables, kit, tmp_path):
    """id at VDS = 5 mV, VGS 1.8 V, L 0.15 um, 25 C: the case's own deck against the table."""
    # The table's first VDS interval is 0 to 25 mV. A cubic in asinh(id / 1 nA) missed this point by
    # -93 %, which is why the table interpolates log(id / VDS).
    log = _run(CASE.read_text().replace("MODELS", str(kit.model_lib)), tmp_path, kit)
    rows = {round(float(v), 6): float(i) for _, _sweep, v, i in          # index, v-sweep, v(d), id
            re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)}
    direct = rows[0.005]
    got = Lut(tables["nfet_01v8"]).query(1.8, 0.005, 0.15, 25.0).values["id"]
    assert got == pytest.approx(direct, rel=0.05)
    assert abs(got / direct - 1) < 0.01      # what the table gives: within 1 %


HAND = """* a second simulation, written in the test: one device, .op at each bias, its own quantities
.lib "{lib}" tt
.temp {t}
VG g 0 {vgs}
VD d 0 {vds}
XM1 d g 0 0 sky130_fd_pr__{dev} W=1 L={l}
.control
op
let idd = -i(VD)
print idd @m.xm1.msky130_fd_pr__{dev}[vth] @m.xm1.msky130_fd_pr__{dev}[vdsat]
alter VG dc = {vgs_up}
op
let id_up = @m.xm1.msky130_fd_pr__{dev}[id]
print id_up
alter VG dc = {vgs_dn}
op
let id_dn = @m.xm1.msky130_fd_pr__{dev}[id]
print id_dn
.endc
.end
"""


def _hand(kit, tmp_path, dev, vgs, vds, l, t, dv=0.002):
    s = 1 if vgs >= 0 else -1
    log = _run(HAND.format(lib=kit.model_lib, t=t, vgs=vgs, vds=vds, dev=dev, l=l,
                           vgs_up=vgs + s * dv / 2, vgs_dn=vgs - s * dv / 2, dv=dv), tmp_path, kit)
    inst = f"@m.xm1.msky130_fd_pr__{dev}"
    return {"idd": _printed(log, "idd"), "vth": _printed(log, f"{inst}[vth]"),
            "vdsat": _printed(log, f"{inst}[vdsat]"),
            "gm": (_printed(log, "id_up") - _printed(log, "id_dn")) / dv}


def test_id_and_gm_on_an_nmos_against_a_second_simulation(tables, kit, tmp_path):
    """At VGS 0.8123 V (off the grid), VDS 0.6 V, L 0.15 um, 25 C: id and gm (central difference, 2 mV)."""
    hand = _hand(kit, tmp_path, "nfet_01v8", 0.8123, 0.6, 0.15, 25.0)
    got = Lut(tables["nfet_01v8"]).query(0.8123, 0.6, 0.15, 25.0).values
    assert got["id"] == pytest.approx(hand["idd"], rel=0.01)
    assert got["gm"] == pytest.approx(hand["gm"], rel=0.01)


def test_vth_vdsat_and_the_sign_of_id_on_a_pmos(tables, kit, tmp_path):
    """pfet_01v8 at VGS = VDS = -0.9 V, L 0.15 um, 25 C: id, vth and vdsat as positive magnitudes."""
    hand = _hand(kit, tmp_path, "pfet_01v8", -0.9, -0.9, 0.15, 25.0)
    lut = Lut(tables["pfet_01v8"])
    got = lut.query(-0.9, -0.9, 0.15, 25.0).values
    assert hand["idd"] < 0 < got["id"]                        # the source sees current leave the drain
    assert got["id"] == pytest.approx(-hand["idd"], rel=1e-4)
    assert got["id"] == pytest.approx(1.134e-5, rel=1e-3)
    assert got["vth"] == pytest.approx(hand["vth"], rel=1e-6) and got["vth"] > 0
    assert got["vdsat"] == pytest.approx(hand["vdsat"], rel=1e-6) and got["vdsat"] > 0
    assert "positive for both polarities" in lut.header["sign_convention"]


def test_pygmid_reads_the_export_back(tables, tmp_path):
    import pygmid
    mat = write_mat(tables["nfet_01v8"], 25.0, tmp_path / "nfet_01v8_25C.mat")
    lk = pygmid.Lookup(str(mat))
    lut = Lut(tables["nfet_01v8"])
    ident = float(lk.look_up("ID", vgs=0.9, vds=0.9, l=0.15, vsb=0.0))
    assert ident == pytest.approx(lut.query(0.9, 0.9, 0.15, 25.0).values["id"], rel=1e-9)
    assert float(lk.look_up("ID", vgs=0.9, vds=0.9, l=0.15, vsb=0.5)) < ident   # body effect
    pmat = write_mat(tables["pfet_01v8"], 25.0, tmp_path / "pfet_01v8_25C.mat")
    pk = pygmid.Lookup(str(pmat))                                 # magnitudes, as the kit's pch
    assert float(pk.look_up("ID", vgs=0.9, vds=0.9, l=0.15, vsb=0.0)) == pytest.approx(1.134e-5, rel=1e-3)


def test_a_missing_model_fails_naming_it(tmp_path):
    kit = open_kit()

    class Kit:                                  # the kit with its model file missing
        model_lib = tmp_path / "nokit" / "models.lib.spice"
        spinit = kit.spinit
    with pytest.raises(NgspiceError, match="nokit/models.lib.spice"):
        build(device("nfet_01v8"), Kit(), "tt", tmp_path, tmp_path / "t.npz", temps=TEMPS,
              lengths=LENGTHS, export_temps=(25.0,))


def test_a_garbled_sweep_output_fails(tables, tmp_path):
    runs = BUILD / "runs" / "lut" / "nfet_01v8"
    raw = runs / "lut_0_0_0.raw"
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-64])
    with pytest.raises(rawfile.RawError, match="ends early"):
        read_sweep([cut], device("nfet_01v8"))
    renamed = tmp_path / "renamed.raw"
    renamed.write_bytes(raw.read_bytes().replace(b"[vth]", b"[vtx]"))
    with pytest.raises(LutError, match=r"\[vth\]"):
        read_sweep([renamed], device("nfet_01v8"))


def _cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "bondbreak.cli", *args], cwd=cwd, capture_output=True,
                          text=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT / "src")})


def test_the_check_fails_a_table_that_misses(tables, tmp_path):
    """`bondbreak lut check` passes the table and fails a copy with id 10 % high, naming device and id."""
    good = tmp_path / "good"
    good.mkdir()
    shutil.copy(tables["nfet_01v8"], good / "nfet_01v8.npz")
    ok = _cli("lut", "check", "nfet_01v8", "--out", str(good), "--build", str(BUILD), "--points", "40")
    assert ok.returncode == 0, ok.stderr
    bad = tmp_path / "bad"
    bad.mkdir()
    z = np.load(tables["nfet_01v8"])
    data = {k: z[k] for k in z.files}
    data["id"] = data["id"] * 1.1
    np.savez(bad / "nfet_01v8.npz", **data)
    r = _cli("lut", "check", "nfet_01v8", "--out", str(bad), "--build", str(BUILD), "--points", "40")
    assert r.returncode == 1 and "nfet_01v8 id" in r.stderr


def test_query_prints_the_flag(tables):
    folder = tables["nfet_01v8"].parent
    r = _cli("lut", "query", "nfet_01v8", "--vgs", "0.9", "--vds", "0.9", "--l", "0.15", "--temp", "37.5",
             "--out", str(folder))
    assert r.returncode == 0 and "flag" not in r.stdout
    header = json.loads(str(np.load(tables["nfet_01v8"])["header"]))
    assert header["flags"] == {"10": "", "25": "", "37.5": ""}
