import re
from pathlib import Path

import pytest

from bondbreak.aging import drive, flow, netlist
from bondbreak.char.corner import parse_corner
from bondbreak.kit.paths import open_kit
from bondbreak.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"

HEAD = """* second simulation of device drive: each device alone at |VDS| = 1.8 V, its gate moved directly
.lib "{lib}" tt
.temp 25
VHI hi 0 1.8
"""


def bench(k, model, params, polarity, overdrive):
    """Device k with |VGS| = overdrive and |VDS| = 1.8 V, source and bulk on their rail."""
    if polarity == "nmos":
        vg, drain, src = overdrive, "hi", "0"
    else:
        vg, drain, src = 1.8 - overdrive, "0", "hi"
    return (f"VG{k} g{k} 0 {vg:.9g}\nVD{k} d{k} {drain} 0\n"
            f"X{k} d{k} g{k} {src} {src} {model} {params}\n")


def test_drive_figures_against_a_second_simulation(tmp_path, extracted):
    # inv_1's NMOS and PMOS |Idsat| fresh, and aged with the gate source replaced by the gate voltage
    # moved by the same amount (1 %)
    kit = open_kit()
    assert flow.age(ROOT / "tests/cases/profiles/hand.toml", [INV1], BUILD, 2, stage="netlists") == 0
    aged = BUILD / "aged" / f"hand__{CORNER}" / f"{INV1}.sp"
    source = extracted(INV1)
    drives = {d.device: d for d in drive.run(INV1, aged, source, kit.model_lib,
                                              parse_corner(CORNER), tmp_path, kit.spinit.read_text(),
                                              "drive")}
    sources = netlist.read_sources(aged)
    # inv_1's extracted devices, as written out in its netlist (sizes and diffusion from the layout)
    params = {"X0": ("sky130_fd_pr__nfet_01v8", "ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15", "nmos"),
              "X1": ("sky130_fd_pr__pfet_01v8_hvt", "ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15", "pmos")}
    text = source.read_text()
    for dev, (model, p, _) in params.items():
        assert f"{dev} " in text and f"{model} {p}" in text
    deck, k = HEAD.format(lib=kit.model_lib), 0
    for dev, (model, p, pol) in params.items():
        shift = abs(sources[dev][2])
        deck += bench(k, model, p, pol, 1.8) + bench(k + 1, model, p, pol, 1.8 - shift)
        k += 2
    deck += ".control\nset noaskquit\nop\n" + "".join(f"echo BBI {j} $&i(VD{j})\n" for j in range(k))
    deck += ".endc\n.end\n"
    log = run_deck(deck, "second", tmp_path, kit.spinit.read_text()).log
    amps = {int(j): abs(float(v)) for j, v in re.findall(r"^BBI (\d+) (\S+)", log, re.M)}
    for j, dev in enumerate(params):
        assert drives[dev].fresh_a == pytest.approx(amps[2 * j], rel=0.01)
        assert drives[dev].aged_a == pytest.approx(amps[2 * j + 1], rel=0.01)
        assert drives[dev].aged_a < drives[dev].fresh_a
