from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..aging.flow import aged_name
from ..aging.ledger import COLUMNS as LEDGER_COLUMNS
from .eol import TABLES, above_floor, floor_ps
from .inputs import ReportInputError, _at, _csv_rows, _float_field, _get, _md_table, _number, \
    _read_json, _short, _text

DOCUMENT = ("Recent progress in understanding hot-carrier degradation: new assignments for modeling "
            "investigations?")
CHAPTER = "Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies"
NU_MAX = 0.5
# aging.dynamic lets tau_h + tau_e exceed tau_c by this share, so nu may exceed 1/2 by as much
TAU_TOL = 1e-9
LEDGER_TOL = 1e-6        # the ledger prints 9 significant digits
NU_BIN = 0.02
FIGSIZE_IN = (8.0, 4.5)
DPI = 100
TIMES = ("tau_h_s", "tau_e_s", "tau_c_s")
LEDGER_FIELDS = {"tau_h_s": "tau_h_s", "tau_e_s": "tau_e_s", "tau_c_s": "tau_c_s", "nu": "nu",
                 "dvth_static_v": "dvth_static_v", "dvth_v": "dvth_v", "age": "mission"}


class NoCorrection(ReportInputError):
    """The aged folder holds no dynamic.json, so there is nothing to report."""


# FIGURES

@dataclass(frozen=True)
class Edge:
    label: str               # the pin, its direction and the side inputs, e.g. "A rise"
    weight: float            # its weight in the walk
    tau_h_s: float
    tau_e_s: float
    tau_c_s: float
    both: bool


@dataclass(frozen=True)
class Device:
    cell: str
    device: str
    model: str
    age: float
    age_unit: str
    tau_h_s: float
    tau_e_s: float
    tau_c_s: float
    nu: float
    dvth_static_v: float
    dvth_v: float
    edges: list

    @property
    def shift_change_pct(self) -> float | None:
        if self.dvth_static_v == 0:
            return None
        return (self.dvth_v - self.dvth_static_v) / self.dvth_static_v * 100


@dataclass(frozen=True)
class Arc:
    cell: str
    arc: str
    table: str
    static_ns: float
    corrected_ns: float

    @property
    def change_ps(self) -> float:
        return (self.corrected_ns - self.static_ns) * 1e3


@dataclass(frozen=True)
class Correction:
    profile: str
    profile_path: str
    corner: str
    r_h: float
    r_e: float
    v_h: float
    slew_ns: float
    load_pf: float
    two_slope: bool
    devices: list
    arcs: list

    def change_pct(self, arc: Arc) -> float | None:
        """None below the EOL report's floor, where a ratio says nothing."""
        if not above_floor(arc.static_ns, self.slew_ns):
            return None
        return arc.change_ps / (arc.static_ns * 1e3) * 100

    @property
    def cells(self) -> list:
        return list(dict.fromkeys(d.cell for d in self.devices))


# DYNAMIC.JSON

def _list(x, where: str) -> list:
    if not isinstance(x, list) or not x:
        raise ReportInputError(f"{where}: empty or not a list")
    return x


def _times(obj, where: str) -> dict:
    out = {}
    for k in TIMES:
        out[k] = _number(_get(obj, k, where), f"{where}.{k}")
        if out[k] < 0:
            raise ReportInputError(f"{where}.{k}: {out[k]} s is negative")
    if out["tau_h_s"] + out["tau_e_s"] > out["tau_c_s"] * (1 + TAU_TOL) + 1e-30:
        raise ReportInputError(f"{where}: tau_h_s + tau_e_s = {out['tau_h_s'] + out['tau_e_s']:.9g} s "
                               f"exceeds tau_c_s = {out['tau_c_s']:.9g} s")
    return out


def _same(a: float, b: float, tol: float) -> bool:
    return math.isclose(a, b, rel_tol=tol, abs_tol=0.0)


def _edge(e, where: str) -> Edge:
    label = _text(_get(e, "edge", where), f"{where}.edge")
    weight = _number(_get(e, "weight", where), f"{where}.weight")
    if weight < 0:
        raise ReportInputError(f"{where}.weight: {weight} is negative")
    tau = _times(e, where)
    both = _get(e, "both", where)
    if not isinstance(both, bool):
        raise ReportInputError(f"{where}.both: {both!r} is not true or false")
    if both != (tau["tau_h_s"] > 0 and tau["tau_e_s"] > 0):
        raise ReportInputError(f"{where}.both: {both}, but tau_h_s = {tau['tau_h_s']:.9g} s and "
                               f"tau_e_s = {tau['tau_e_s']:.9g} s")
    return Edge(label, weight, both=both, **tau)


def _device(d, where: str) -> Device:
    names = {k: _text(_get(d, k, where), f"{where}.{k}") for k in ("cell", "device", "model", "age_unit")}
    where = f"{where} ({_short(names['cell'])} {names['device']})"
    x = {k: _number(_get(d, k, where), f"{where}.{k}") for k in ("age", "nu", "dvth_static_v", "dvth_v")}
    if x["age"] < 0:
        raise ReportInputError(f"{where}.age: {x['age']} is negative")
    tau = _times(d, where)
    edges = [_edge(e, f"{where}.edges[{i}]") for i, e in enumerate(_list(_get(d, "edges", where),
                                                                          f"{where}.edges"))]

    # the class times and nu
    for k in TIMES:
        total = sum(e.weight * getattr(e, k) for e in edges)
        if not _same(tau[k], total, TAU_TOL):
            raise ReportInputError(f"{where}.{k}: {tau[k]:.9g} s, but its edges' weighted sum is "
                                   f"{total:.9g} s")
    if not 0 <= x["nu"] <= NU_MAX * (1 + TAU_TOL):
        raise ReportInputError(f"{where}.nu: {x['nu']} lies outside [0, 1/2]")
    share = min(tau["tau_h_s"], tau["tau_e_s"]) / tau["tau_c_s"] if tau["tau_c_s"] > 0 else 0.0
    if not _same(x["nu"], share, TAU_TOL):
        raise ReportInputError(f"{where}.nu: {x['nu']!r}, but min(tau_h_s, tau_e_s) / tau_c_s is "
                               f"{share!r}")
    return Device(names["cell"], names["device"], names["model"], x["age"], names["age_unit"],
                  tau["tau_h_s"], tau["tau_e_s"], tau["tau_c_s"], x["nu"], x["dvth_static_v"],
                  x["dvth_v"], edges)


def _arc(a, where: str) -> Arc:
    names = {k: _text(_get(a, k, where), f"{where}.{k}") for k in ("cell", "arc", "table")}
    if names["table"] not in TABLES:
        raise ReportInputError(f"{where}.table: {names['table']!r} is not one of {', '.join(TABLES)}")
    return Arc(names["cell"], names["arc"], names["table"],
               _number(_get(a, "static_ns", where), f"{where}.static_ns"),
               _number(_get(a, "corrected_ns", where), f"{where}.corrected_ns"))


def read_dynamic(path: Path) -> Correction:
    """dynamic.json, each device's times checked against its edges' and its nu against its times; a
    figure that is missing or disagrees raises, naming the file and the field."""
    data = _read_json(path, "dynamic-stress figures")
    w = str(path)
    names = {k: _text(_get(data, k, w), f"{w}: {k}") for k in ("profile", "profile_path", "corner")}
    x = {k: _number(_get(data, k, w), f"{w}: {k}") for k in ("r_h", "r_e", "v_h", "slew_ns", "load_pf")}
    for k in ("slew_ns", "load_pf"):
        if not x[k] > 0:
            raise ReportInputError(f"{w}: {k}: {x[k]} is not above 0")
    two_slope = _get(data, "two_slope", w)
    if not isinstance(two_slope, bool):
        raise ReportInputError(f"{w}: two_slope: {two_slope!r} is not true or false")

    devices, seen = [], set()
    for i, d in enumerate(_list(_get(data, "devices", w), f"{w}: devices")):
        dev = _device(d, f"{w}: devices[{i}]")
        if (dev.cell, dev.device) in seen:
            raise ReportInputError(f"{w}: devices[{i}]: {dev.cell} {dev.device} listed twice")
        seen.add((dev.cell, dev.device))
        devices.append(dev)

    arcs, seen = [], set()
    for i, a in enumerate(_list(_get(data, "arcs", w), f"{w}: arcs")):
        arc = _arc(a, f"{w}: arcs[{i}]")
        if (arc.cell, arc.arc, arc.table) in seen:
            raise ReportInputError(f"{w}: arcs[{i}]: {arc.cell} {arc.arc} {arc.table} listed twice")
        seen.add((arc.cell, arc.arc, arc.table))
        arcs.append(arc)

    device_cells, arc_cells = {d.cell for d in devices}, {a.cell for a in arcs}
    if device_cells != arc_cells:
        raise ReportInputError(f"{w}: devices name the cells {sorted(device_cells)}, but arcs name "
                               f"{sorted(arc_cells)}")
    return Correction(names["profile"], names["profile_path"], names["corner"], x["r_h"], x["r_e"],
                      x["v_h"], x["slew_ns"], x["load_pf"], two_slope, devices, arcs)


# AGAINST THE LEDGER

def check_ledger(corr: Correction, ledger_path: Path, json_path: Path) -> None:
    """Each device of dynamic.json has a ledger row with the same times, nu, AGE and both shifts."""
    rows = {(r["cell"], r["device"]): (at, r) for at, r in _csv_rows(ledger_path, "ledger", LEDGER_COLUMNS)}
    for i, d in enumerate(corr.devices):
        got = rows.get((d.cell, d.device))
        if got is None:
            raise ReportInputError(f"{ledger_path}: no row for {d.cell} {d.device}, which "
                                   f"{json_path} lists as devices[{i}]")
        at, r = got
        for key, column in LEDGER_FIELDS.items():
            if not r[column]:
                raise ReportInputError(f"{at}: {column} is empty, but {json_path} gives {d.cell} "
                                       f"{d.device} a {key}")
            x = _float_field(r[column], f"{at}: {column}")
            if not _same(x, getattr(d, key), LEDGER_TOL):
                raise ReportInputError(f"{at}: {column} {r[column]} differs from devices[{i}].{key} "
                                       f"{getattr(d, key)!r} of {json_path}")


def _no_correction(profile: str, corner: str, json_path: Path, ledger_path: Path) -> NoCorrection:
    """Why the aged folder has no dynamic.json, from its ledger."""
    if not ledger_path.is_file():
        return NoCorrection(f"{json_path} does not exist, nor does {ledger_path}: bondbreak age has not "
                            f"aged profile {profile} at {corner}")
    with ledger_path.open(newline="") as f:
        corrected = any((r.get("nu") or "").strip() for r in csv.DictReader(f))
    if corrected:
        return NoCorrection(f"{json_path} does not exist, though {ledger_path} holds nu: bondbreak age "
                            f"stopped before the delays at the profile's point (--stage all writes them)")
    return NoCorrection(f"profile {profile} has no [hci.dynamic] and so no dynamic-stress correction: "
                        f"{json_path} does not exist, and no report is written")


# HISTOGRAM

def write_histogram(corr: Correction, png: Path) -> None:
    """nu of every NMOS, cells stacked."""
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    edges = np.linspace(0.0, NU_MAX, round(NU_MAX / NU_BIN) + 1)
    data = [(c, [min(d.nu, NU_MAX) for d in corr.devices if d.cell == c]) for c in corr.cells]

    fig = Figure(figsize=FIGSIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    ax = fig.subplots()
    ax.hist([v for _, v in data], bins=edges, stacked=True,
            color=[f"C{i % 10}" for i in range(len(data))],
            label=[f"{_short(c)} ({len(v)})" for c, v in data])
    ax.legend(fontsize=7, loc="upper right")
    ax.set_xlim(0.0, NU_MAX)
    ax.set_xlabel("nu = min(tau_h, tau_e) / tau_c")
    ax.set_ylabel("NMOS")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.grid(True, alpha=0.3)
    ax.set_title(f"neutralised share nu of {len(corr.devices)} NMOS, {corr.profile} at "
                 f"{corr.corner}", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


# REPORT

def _cell_text(x: str) -> str:
    return x.replace("|", "\\|")


def _count(n: int, what: str) -> str:
    return f"{n} {what}" + ("" if n == 1 else "s")


def _pct(x: float | None, missing: str) -> str:
    return missing if x is None else f"{x:+.2f}"


def _device_rows(corr: Correction) -> list[list[str]]:
    return [[d.cell, d.device, f"{d.tau_h_s * 1e12:.3f}", f"{d.tau_e_s * 1e12:.3f}",
             f"{d.tau_c_s * 1e12:.3f}", f"{d.nu:.4f}", f"{d.age:.4g} {d.age_unit}",
             f"{d.dvth_static_v * 1e3:.3f}", f"{d.dvth_v * 1e3:.3f}", _pct(d.shift_change_pct, "no shift")]
            for d in corr.devices]


def _arc_rows(corr: Correction) -> list[list[str]]:
    return [[a.cell, _cell_text(a.arc), a.table, f"{a.static_ns * 1e3:.3f}", f"{a.corrected_ns * 1e3:.3f}",
             f"{a.change_ps:+.3f}", _pct(corr.change_pct(a), "below the floor")]
            for a in corr.arcs]


def both_edges(corr: Correction) -> dict:
    """cell -> {edge label: the NMOS that see both injections on it}, edges in walk order."""
    out = {}
    for d in corr.devices:
        found = out.setdefault(d.cell, {})
        for e in d.edges:
            if e.both:
                found.setdefault(e.label, []).append(d.device)
    return out


def _design(corr: Correction) -> list[str]:
    slope = ("The profile's shift has two slopes, so the neutralised share loses Eq. 11's saturation."
             if corr.two_slope else
             "The profile's shift has one slope, so dP(AGE) is P1 AGE^n1 and the correction leaves "
             "every shift as it is.")
    return [
        f"We integrate the NMOS hot-carrier shift quasi-statically, by Eq. 9 and Eq. 11 of the chapter "
        f"\"{CHAPTER}\". The document \"{DOCUMENT}\" finds in its section on dynamic stressing that holes "
        f"injected at low gate voltage leave positive charge that slows the damage under static stress. "
        f"Under dynamic stress, electrons injected at high gate voltage in the same cycle neutralise "
        f"that charge. We correct the shift for this as follows.", "",
        f"- Each instant of an NMOS's edges that Eq. 9 counts (VDS > VDSAT and VGS > Vth) is hot-hole "
        f"where VGS/VDS <= r_h and VDS >= v_h, and hot-electron where VGS/VDS >= r_e. This profile has "
        f"r_h = {corr.r_h:g}, r_e = {corr.r_e:g} and v_h = {corr.v_h:g} V.",
        "- tau_h, tau_e and tau_c are the walk's times of the hot-hole instants, the hot-electron "
        "instants and all counted instants, each edge taken by its weight in the walk. Held states are "
        "static and add to no class.",
        "- The neutralised share is nu = min(tau_h, tau_e) / tau_c. It is at most 1/2, as the two "
        "classes share the counted time.",
        f"- The corrected shift is dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1, where dP is Eq. 11. {slope}",
        f"- Each delay and transition is simulated on the aged netlists without and with the "
        f"correction at the profile's point, input slew {corr.slew_ns:g} ns (index_1) and load "
        f"{corr.load_pf:g} pF (index_2).", ""]


def _finding(corr: Correction) -> list[str]:
    found = both_edges(corr)
    seen = [c for c in corr.cells if found[c]]
    quiet_cells = [c for c in corr.cells if not found[c]]
    quiet = [d for d in corr.devices if d.cell in seen and not any(e.both for e in d.edges)]

    md = ["Edges on which an NMOS sees both injections, with those NMOS:", ""]
    md += [f"- {c}: " + "; ".join(f"{label} ({', '.join(devs)})" for label, devs in found[c].items())
           for c in seen] or ["- none in any cell"]
    md += ["", "Cells in which no NMOS sees both injections on any edge: "
           + (", ".join(quiet_cells) if quiet_cells else "none") + ".",
           "", "NMOS in the cells above that see both injections on no edge: "
           + (", ".join(f"{d.cell} {d.device} (nu = {d.nu:.4f})" for d in quiet) if quiet else "none")
           + "."]

    # the largest changes
    top = max(corr.devices, key=lambda d: d.shift_change_pct or 0.0)
    arc = max(corr.arcs, key=lambda a: abs(a.change_ps))
    if (top.shift_change_pct or 0.0) > 0:
        md += ["", f"The correction raises the shift most on {top.cell} {top.device}, by "
               f"{top.shift_change_pct:.2f} % at nu = {top.nu:.4f}."]
    else:
        md += ["", "The correction raises no shift."]
    md[-1] += (f" The largest delay change is {arc.change_ps:+.3f} ps, on {arc.cell} "
               f"{_cell_text(arc.arc)} {arc.table}.")
    return md


def write_dynamic_report(build: Path, profile_name: str, corner: str, out: Path, run: str) -> None:
    """Write the Markdown report `out` and `<out stem>_nu.png` beside it; every figure is checked first,
    and a miss raises, naming the file, before anything is written."""
    run = _text(run, "run (words naming the command and date)")
    build, out = Path(build), Path(out)
    name = aged_name(profile_name, corner)
    folder = build / "aged" / name
    json_path = folder / "dynamic.json"
    ledger_path = folder / "ledger.csv"
    png = out.with_name(f"{out.stem}_nu.png")

    if not json_path.is_file():
        raise _no_correction(profile_name, corner, json_path, ledger_path)
    corr = read_dynamic(json_path)
    if (corr.profile, corr.corner) != (profile_name, corner):
        raise ReportInputError(f"{json_path}: profile {corr.profile} at {corr.corner}, not "
                               f"{profile_name} at {corner}")
    check_ledger(corr, ledger_path, json_path)

    # every figure is in hand: draw, then write
    write_histogram(corr, png)

    point = _at(corr.slew_ns, corr.load_pf)
    md = [f"# Dynamic-stress correction, {name}: {run}", ""]
    md += _md_table(["run", "profile", "timing corner", "figures", "ledger"],
                    [[run, f"{profile_name} (`{corr.profile_path}`)", corner, f"`{json_path}`",
                      f"`{ledger_path}`"]])

    md += ["", "## Design", ""] + _design(corr)

    md += ["## Shift per NMOS", "",
           f"From `{json_path.name}`. Each figure agrees with `{ledger_path.name}`, and each NMOS's times "
           f"are the weighted sums of its edges'. Times are per walk. The change is that of the "
           f"corrected shift over the quasi-static one.", ""]
    md += _md_table(["cell", "device", "tau_h (ps)", "tau_e (ps)", "tau_c (ps)", "nu", "AGE",
                     "dVth without (mV)", "dVth with (mV)", "change (%)"], _device_rows(corr))

    md += ["", f"## Delays at the profile's point {point}", "",
           f"Each table of each arc, simulated on the aged netlists without and with the correction. "
           f"A change in % is given where the value without the correction is at least "
           f"{floor_ps(corr.slew_ns):g} ps, the EOL report's floor at this input slew.", ""]
    md += _md_table(["cell", "arc", "table", "without (ps)", "with (ps)", "change (ps)", "change (%)"],
                    _arc_rows(corr))

    nus = [d.nu for d in corr.devices]
    md += ["", "## nu over the NMOS", "",
           f"{len(nus)} NMOS in {_count(len(corr.cells), 'cell')}, nu from {min(nus):.4f} to "
           f"{max(nus):.4f}. Cells are stacked.", "",
           f"![nu per NMOS]({png.name})", ""]

    md += ["## Finding", ""] + _finding(corr) + [""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
