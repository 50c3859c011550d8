from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..aging.devices import devices
from ..aging.netlist import aged_subckt, read_sources
from ..lut.table import Lut, TableError
from ..spice.deck import render
from ..spice.run import run_deck
from .chain import w_l_um
from .figures import StudyError

LUTS = Path("build/luts")
TABLE_DEVICES = {"nmos": "nfet_01v8", "pmos": "pfet_01v8_hvt"}
DEVICE_KEYS = {"nmos": "n", "pmos": "p"}
_LINE = re.compile(r"^i\(vd_(fresh|aged)_(\d+)_([np])\) = (\S+)\s*$", re.M)


@dataclass(frozen=True)
class Case:
    load_pf: float
    P: float
    size: int
    stage: str               # pre or main
    cell: str
    netlist: Path            # the stage cell's extracted netlist
    dvth_n_v: float
    dvth_p_v: float
    corrected: bool = False  # dvth_n_v carries the dynamic-stress correction

    @property
    def label(self) -> str:
        label = f"{self.cell}_{self.stage}_size{self.size}_P{self.P:g}_{self.load_pf:g}pF"
        return label + "_dynamic" if self.corrected else label

    def fingers(self) -> dict:
        """nmos, pmos -> the first finger of each, which stands for the stage."""
        devs = devices(self.netlist, self.cell)
        out = {}
        for polarity in ("nmos", "pmos"):
            found = [d for d in devs if d.polarity == polarity]
            if not found:
                raise StudyError(f"{self.cell}: no {polarity.upper()} transistor")
            out[polarity] = found[0]
        return out


def check_table_models(cell: str, netlist: Path) -> None:
    """Every NMOS of the cell must be nfet_01v8 and every PMOS pfet_01v8_hvt, the tables queried."""
    for d in devices(netlist, cell):
        want = f"sky130_fd_pr__{TABLE_DEVICES[d.polarity]}"
        if d.model.lower() != want:
            raise StudyError(f"{cell} {d.name} is {d.model}, not {want}: the second method's table "
                             f"does not stand for it")


# AGED NETLISTS AND THEIR DRIVE

def write_aged(case: Case, folder: Path, profile_name: str) -> Path:
    shifts = {d.name: (case.dvth_n_v if d.polarity == "nmos" else case.dvth_p_v)
              for d in devices(case.netlist, case.cell)}
    with_words = ", NMOS shift with the dynamic-stress correction" if case.corrected else ""
    note = (f"Aged copy of the subcircuit {case.cell} of {case.netlist} for the driver study on profile "
            f"{profile_name}: the {case.stage} stage with main-driver size {case.size}, P = {case.P:g}, "
            f"load {case.load_pf:g} pF{with_words}; written by bondbreak study drivers; do not edit.")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.label}.sp"
    path.write_text(aged_subckt(case.netlist, case.cell, shifts, note))
    return path


def deck(cases: list[Case], aged: list[Path], model_lib: Path, corner) -> str:
    # One session for every case, as each ngspice start spends seconds reading the kit's models: each
    # case's standing fingers, fresh and aged, biased as the device-drive gate biases them, the aged
    # gate through the source its aged netlist holds.
    lines, prints = [], ["set numdgt=12"]
    for k, (case, path) in enumerate(zip(cases, aged)):
        sources = read_sources(path)
        for polarity, d in case.fingers().items():
            if d.name not in sources:
                raise StudyError(f"{path}: no gate source for {d.name}")
            on, off = ("hi", "lo") if polarity == "nmos" else ("lo", "hi")
            bulk = "lo" if polarity == "nmos" else "hi"
            key = DEVICE_KEYS[polarity]
            for kind in ("fresh", "aged"):
                n = f"{kind}_{k}_{key}"
                lines.append(f"VD_{n} d_{n} {on} dc 0")
                gate = on
                if kind == "aged":
                    gate = f"g_{n}"
                    lines.append(f"VAGE_{n} {gate} {on} dc {sources[d.name][2]:.9g}")
                lines.append(f"X_{n} d_{n} {gate} {off} {bulk} {d.model} {d.params}")
            prints.append(f"print i(VD_fresh_{k}_{key}) i(VD_aged_{k}_{key})")
    return render("drive.sp", title=f"driver study, {len(cases)} aged stages at {corner.name}",
                  model_lib=model_lib, section=corner.section, temp_c=corner.temp_c, vdd=corner.vdd,
                  devices="\n".join(lines), prints="\n".join(prints))


def parse(log: str, cases: list[Case]) -> dict:
    """(case index, n | p) -> (fresh |Id|, aged |Id|) in A; every case's two devices must be printed."""
    got = {}
    for m in _LINE.finditer(log):
        key = (m.group(1), int(m.group(2)), m.group(3))
        if key in got:
            raise StudyError(f"drive log: {m.group(0).strip()} printed twice")
        got[key] = abs(float(m.group(4)))
    out = {}
    for k, case in enumerate(cases):
        for d in ("n", "p"):
            missing = [kind for kind in ("fresh", "aged") if (kind, k, d) not in got]
            if missing:
                raise StudyError(f"drive log has no {' or '.join(missing)} current for {case.label} ({d})")
            out[(k, d)] = (got[("fresh", k, d)], got[("aged", k, d)])
    return out


def loss(fresh_a: float, aged_a: float, what: str) -> float:
    if not fresh_a > 0:
        raise StudyError(f"{what}: the fresh device drives {fresh_a} A")
    if aged_a > fresh_a:
        raise StudyError(f"{what}: the aged device drives {aged_a:.6g} A, more than the fresh "
                         f"{fresh_a:.6g} A")
    return 1 - aged_a / fresh_a


def simulated(cases: list[Case], folder: Path, profile_name: str, model_lib: Path, corner,
              build: Path, spiceinit: str, job: str) -> list[dict]:
    """Per case: {"n": loss, "p": loss}, from one ngspice session for all of them."""
    if not cases:
        raise StudyError("no stage to measure the drive of")
    aged = [write_aged(c, folder, profile_name) for c in cases]
    log = run_deck(deck(cases, aged, model_lib, corner), job, build, spiceinit).log
    got = parse(log, cases)
    return [{d: loss(*got[(k, d)], f"{c.label} {d}") for d in ("n", "p")} for k, c in enumerate(cases)]


# SECOND METHOD: THE DEVICE TABLES

def load_tables(folder: Path = LUTS) -> dict:
    """nmos, pmos -> Lut; a missing or unreadable table fails naming it."""
    out = {}
    for polarity, name in TABLE_DEVICES.items():
        path = Path(folder) / f"{name}.npz"
        if not path.is_file():
            raise StudyError(f"device table {path} missing: build it first (make luts, or bondbreak lut "
                             f"build {name})")
        try:
            out[polarity] = Lut(path)
        except TableError as err:
            raise StudyError(f"device table {path}: {err}") from err
    return out


def table_loss(lut: Lut, polarity: str, dvth_v: float, vdd: float, l_um: float, temp_c: float) -> float:
    """1 - Id(VDD - dVth, VDD) / Id(VDD, VDD), |VGS| and |VDS| from the table."""
    sign = 1.0 if polarity == "nmos" else -1.0
    try:
        fresh = lut.query(sign * vdd, sign * vdd, l_um, temp_c).values["id"]
        aged = lut.query(sign * (vdd - dvth_v), sign * vdd, l_um, temp_c).values["id"]
    except TableError as err:
        raise StudyError(f"{lut.path}: {err}") from err
    return 1 - aged / fresh


def tabulated(case: Case, tables: dict, vdd: float, temp_c: float) -> dict:
    out = {}
    for polarity, d in case.fingers().items():
        _, l_um = w_l_um(d)
        dvth = case.dvth_n_v if polarity == "nmos" else case.dvth_p_v
        out[DEVICE_KEYS[polarity]] = table_loss(tables[polarity], polarity, dvth, vdd, l_um, temp_c)
    return out
