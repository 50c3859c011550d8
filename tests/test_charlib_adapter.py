import math
import shutil
import subprocess
from pathlib import Path

import pytest

from bondbreak.char import boolexpr
from bondbreak.charlib import config, meas
from bondbreak.spice import rawfile

CASES = Path(__file__).parent / "cases" / "charlib"
PRINTED = ["Measurements for Transient Analysis",
           "prop_in_out         =  4.670732e-11 targ=  1.967073e-10 trig=  1.500000e-10",
           "trans_out           =  3.365755e-11 targ=  2.123211e-10 trig=  1.786636e-10"]


def test_meas_reads_each_asked_name():
    got = meas.parse(PRINTED, ["prop_in_out", "trans_out"])
    assert got == {"prop_in_out": 4.670732e-11, "trans_out": 3.365755e-11}


@pytest.mark.parametrize("lines, why", [
    (PRINTED[:2], "trans_out"),                                     # one measure missing
    (PRINTED[:2] + ["trans_out           =  failed"], "trans_out"),  # ngspice's failed measure
    (PRINTED[:2] + ["trans_out = nan"], "trans_out"),                # no number
    ([], "prop_in_out"),
])
def test_meas_fails_naming_the_measure(lines, why):
    with pytest.raises(meas.MeasureError, match=why):
        meas.parse(lines, ["prop_in_out", "trans_out"])


def test_rawfile_matches_the_rc_by_hand(tmp_path):
    """ngspice's raw file of an RC low-pass: |v(out)| against 1 / sqrt(1 + (f / fc)^2) at four frequencies."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    shutil.copy(CASES / "rc_ac.sp", tmp_path / "rc.sp")
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    plot = rawfile.read(tmp_path / "rc.raw")
    assert plot.complex and "frequency" in plot.data and "out" in plot.data
    f = plot.data["frequency"].real
    v = abs(plot.data["out"])
    fc = 1 / (2 * math.pi * 1e3 * 1e-9)
    for i in (0, 10, 20, len(f) - 1):
        assert v[i] == pytest.approx(1 / math.sqrt(1 + (f[i] / fc) ** 2), rel=1e-6)


def test_rawfile_garbled_and_short_fail(tmp_path):
    shutil.copy(CASES / "rc_ac.sp", tmp_path / "rc.sp")
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    blob = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-16])
    with pytest.raises(rawfile.RawError, match="ends early"):
        rawfile.read(tmp_path / "short.raw")
    (tmp_path / "nohead.raw").write_bytes(blob.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(rawfile.RawError, match="No. Points"):
        rawfile.read(tmp_path / "nohead.raw")
    (tmp_path / "nodata.raw").write_bytes(b"Title: x\nPlotname: AC\n")
    with pytest.raises(rawfile.RawError, match="no Binary"):
        rawfile.read(tmp_path / "nodata.raw")


@pytest.mark.parametrize("function", ["(!A)", "((A1_N|A2_N)&!(B1&B2))", "((!A0&!S)|(!A1&S))",
                                      "!(A^B)'", "A B | !C"])
def test_charlib_function_is_python_after_charlib_turns_not_into_not(function):
    # CharLib 1.0.0 evaluates `expr.replace('!', '~').replace('~', ' not ')` as Python, so the text we
    # give it must compile after that and agree with the function on every input
    text = config.charlib_function(function)
    tree = boolexpr.parse(function)
    names = sorted(boolexpr.variables(tree))
    f = eval(f"lambda {','.join(names)}: int({text.replace('!', ' not ')})")
    for n in range(2 ** len(names)):
        values = {p: (n >> i) & 1 for i, p in enumerate(names)}
        assert f(**values) == int(boolexpr.evaluate(tree, values))


def test_the_plain_function_would_not_compile_in_charlib():
    with pytest.raises(SyntaxError):
        compile("int((A1_N|A2_N)& not (B1&B2))", "charlib", "eval")


def test_wrapper_ties_each_well_to_its_supply():
    text = config.wrapper_text("sky130_fd_sc_hd__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                               "../x.spice")
    lines = text.splitlines()
    sub = next(l for l in lines if l.startswith(".subckt"))
    inst = next(l for l in lines if l.startswith("X0"))
    assert sub.split()[2:] == ["A", "VGND", "VPWR", "Y"]                      # no well outside
    assert inst.split()[1:-1] == ["A", "VGND", "VGND", "VPWR", "VPWR", "Y"]   # VNB->VGND, VPB->VPWR
    with pytest.raises(ValueError, match="VNB"):
        config.wrapper_text("x", ["A", "VGND", "VPB", "VPWR", "Y"], "../x.spice")
