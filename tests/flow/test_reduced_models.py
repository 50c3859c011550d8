import os
import re
import subprocess
from pathlib import Path

import pytest

from bondbreak.aging import profile, stress
from bondbreak.char import delay, pincap
from bondbreak.char import tristate as ts
from bondbreak.char.arcs import cell_arcs
from bondbreak.char.cell import Characteriser
from bondbreak.char.corner import parse_corner
from bondbreak.kit import catalogue
from bondbreak.kit.extract import cell_netlists
from bondbreak.kit.header import read_header
from bondbreak.kit.netlist import subckt_ports
from bondbreak.kit.paths import open_kit
from bondbreak.lut import check as lut_check
from bondbreak.lut.devices import device
from bondbreak.spice.run import NgspiceError, check_log, run_deck, spiceinit_with_one_thread

ROOT = Path(__file__).resolve().parents[2]
PROFILES = ROOT / "tests/cases/profiles"
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)

pytestmark = pytest.mark.flow
CORNER = "tt_025C_1v80"
INV1 = "sky130_fd_sc_hd__inv_1"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.005, 0.18]
# echo lines (BBPOINT, BBDISABLE, BBOP, PINCAP) and `print` lines of one scalar each
MEASURED = re.compile(r"^(?:BB[A-Z]+|PINCAP) \S.*$|^\S+ = \S+$")
LIB_FILE = re.compile(r"^\s*\.lib\s+\"([^\"]+)\"\s+\S+\s*$", re.M | re.I)


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def netlists():
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        _, ok, failed = cell_netlists([INV1, EBUFN2], BUILD)
    assert not failed, failed
    return ok


def measured(log: str) -> list[str]:
    return [line.rstrip() for line in log.splitlines() if MEASURED.match(line.rstrip())]


def reduced_run(deck: str, job: str, kit, outputs=()):
    """run_deck's run of `deck`, after checking that the deck it wrote reads BUILD/models alone."""
    res = run_deck(deck, f"reduced_models/{job}", BUILD, kit.spinit.read_text(), outputs=outputs)
    written = (BUILD / "runs" / "reduced_models" / job / "deck.sp").read_text()
    libs = [Path(p).resolve() for p in LIB_FILE.findall(written)]
    assert libs and all(p.is_relative_to((BUILD / "models").resolve()) for p in libs), libs
    assert str(kit.model_lib) not in written
    return res


def full_run(deck: str, folder: Path, kit) -> str:
    """The same deck on the kit's whole section: ngspice started here as run_deck starts it, with no
    reduction of the models."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit_with_one_thread(kit.spinit.read_text()))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = proc.stdout + proc.stderr
    check_log(log, proc.returncode, folder / "deck.sp")
    return log


def compare(deck: str, job: str, kit, tmp_path: Path, outputs=()) -> list[str]:
    """The measured lines (and output files) of `deck` on the reduced and on the full section."""
    assert f'.lib "{kit.model_lib}" tt' in deck
    res = reduced_run(deck, job, kit, outputs)
    full = tmp_path / "full"
    log = full_run(deck, full, kit)
    reduced_lines, full_lines = measured(res.log), measured(log)
    print(f"{job}: {len(reduced_lines)} measured lines, reduced run {'cached' if res.cached else 'ran'}")
    for a, b in zip(reduced_lines, full_lines):
        if a != b:
            print(f"  reduced {a!r}\n  full    {b!r}")
    assert reduced_lines
    assert reduced_lines == full_lines
    for name in outputs:
        assert res.files[name].read_bytes() == (full / name).read_bytes(), name
    return reduced_lines


def header_attrs(kit, cells=()):
    return read_header(kit.liberty(CORNER), cells).attrs


# DECK KINDS
@pytest.mark.parametrize("source", ["extracted", "kit"])
def test_delay_deck_of_inv_1_prints_the_same_lines_on_reduced_and_full_models(kit, netlists, tmp_path,
                                                                             source):
    # the kit's cell netlist instances every device of the library, the extracted one only inv_1's
    corner = parse_corner(CORNER)
    template = str(netlists[INV1].parent / "{cell}.spice") if source == "extracted" else None
    ch = Characteriser(kit, read_header(kit.liberty(CORNER), [INV1]), corner, BUILD, 1, netlist=template)
    cell = catalogue.load()[INV1]
    arc = cell_arcs(cell)[0]
    st = ch.stimulus(cell, arc, next(s for s in arc.sessions if s.input_edge == "rise"))
    deck = delay.deck(st, [delay.Point(0.1, 0.005)], refs=delay.reference_points(SLEWS, LOADS))
    lines = compare(deck, f"delay/{source}", kit, tmp_path)
    assert [line.split()[0] for line in lines] == ["BBREF"] * 4 + ["BBPOINT"]


def test_pincap_deck_of_inv_1_prints_the_same_lines_on_reduced_and_full_models(kit, netlists, tmp_path):
    net = netlists[INV1]
    st = delay.Stimulus(
        title=f"{INV1} capacitance", model_lib=str(kit.model_lib), section="tt", netlist=str(net),
        subckt=INV1, ports=subckt_ports(net, INV1), pin="A", output="Y", input_edge="rise",
        output_edge="fall", side=(), vdd=1.8, temp_c=25, in_pct=50, out_pct=50, lo_pct=20, hi_pct=80,
        derate=1.0)
    lines = compare(pincap.deck(st, 0.01, 0.0005), "pincap", kit, tmp_path)
    assert pincap.parse("\n".join(lines), 1.8)


def test_disable_deck_of_ebufn_2_prints_the_same_lines_on_reduced_and_full_models(kit, netlists,
                                                                                 tmp_path):
    net = netlists[EBUFN2]
    corner = parse_corner(CORNER)
    st = ts.stimulus(ts.DISABLE, 1, cell=EBUFN2, model_lib=str(kit.model_lib), section=corner.section,
                     netlist=str(net), ports=subckt_ports(net, EBUFN2), vdd=corner.vdd,
                     temp_c=corner.temp_c, attrs=header_attrs(kit, [EBUFN2]))
    points = [delay.Point(0.1, 0.005), delay.Point(0.01, 0.0005)]
    lines = compare(ts.disable_deck(st, points), "disable", kit, tmp_path)
    assert len(lines) == 2 and "miss" not in " ".join(lines)


def test_stress_deck_of_inv_1_writes_the_same_data_on_reduced_and_full_models(kit, netlists, tmp_path):
    # the walk's waveforms byte for byte, and the holds' operating points line for line
    cell = catalogue.load()[INV1]
    hand = profile.load(PROFILES / "hand.toml")
    text, _, _, _, _, vecs, states = stress.deck(cell, netlists[INV1], kit.model_lib, "tt", hand,
                                                 header_attrs(kit))
    lines = compare(text, "stress", kit, tmp_path, outputs=("stress.data",))
    assert stress.parse_ops("\n".join(lines), states, vecs)


def test_device_op_deck_of_nfet_01v8_prints_the_same_lines_on_reduced_and_full_models(kit, tmp_path):
    # three bias points in other length bins and at other temperatures, each after a `reset`
    points = [lut_check.Bias(0.9, 0.9, 0.15, 25.0), lut_check.Bias(0.45, 0.1, 0.5, -40.0),
              lut_check.Bias(1.8, 1.8, 1.0, 125.0)]
    deck = lut_check.op_deck(device("nfet_01v8"), kit.model_lib, "tt", points)
    lines = compare(deck, "device_op", kit, tmp_path)
    assert lut_check.parse_op("\n".join(lines), len(points))


# A SUBCIRCUIT THE MODELS LACK
NOKIT = """* an instance of a device the kit's models do not define
* Measures nothing: the run must fail
.lib "{model_lib}" tt
VG g 0 0.9
VD d 0 0.9
XM1 d g 0 0 sky130_fd_pr__nfet_nokit W=1 L=0.15
.control
op
print i(VD)
.endc
.end
"""


def test_an_instance_of_a_subcircuit_the_models_lack_fails_in_run_deck(kit, tmp_path):
    with pytest.raises(NgspiceError, match="nfet_nokit") as err:
        run_deck(NOKIT.format(model_lib=kit.model_lib), "nokit", tmp_path, kit.spinit.read_text())
    print(str(err.value).splitlines()[0])
    written = (tmp_path / "runs" / "nokit" / "deck.sp").read_text()
    assert str(kit.model_lib) not in written and str(tmp_path / "models") in written
