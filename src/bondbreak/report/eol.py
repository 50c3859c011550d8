from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from ..aging.flow import FINDING, aged_name
from ..aging.ledger import COLUMNS as LEDGER_COLUMNS
from ..liberty.reader import read_tables
from .inputs import ReportInputError, _at, _count, _count_field, _csv_rows, _float_field, _get, \
    _md_table, _need_file, _number, _read_json, _short, _text

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# A ratio of a near-zero or negative delay says nothing, so a point below the floor gives
# |aged - fresh| in ps instead.
FLOOR_PS = 2.0           # a fresh value below this gives no ratio
FLOOR_SLEW_PCT = 10.0    # ... nor one below this share of the input slew (index_1)
MECHANISM = {"nmos": "HCD", "pmos": "NBTI"}
RATIO_BIN = 0.005        # histogram bin width (aged/fresh)
HIST_MAX_BINS = 100
FIGSIZE_IN = (8.0, 6.0)
DPI = 100
MATCH_NS = 1e-9          # compare.json figures against the Liberty values they were read from
REVIEW = "the design review table, row A2"


# LEDGER

@dataclass(frozen=True)
class Device:
    cell: str
    device: str
    model: str
    polarity: str
    mechanism: str          # HCD (NMOS) or NBTI (PMOS)
    mission: float          # AGE (HCD) or t_eff (NBTI)
    mission_name: str       # "AGE" or "t_eff"
    mission_unit: str       # V^P s (AGE) or s (t_eff)
    dvth_v: float
    edge_share: float
    hold_share: float
    events: int

    def figures(self) -> tuple:
        """Everything but the device name: devices of one cell with equal figures share a row."""
        return (self.cell, self.model, self.polarity, self.mechanism, self.mission, self.mission_name,
                self.mission_unit, self.dvth_v, self.edge_share, self.hold_share, self.events)


def read_ledger(path: Path) -> list[Device]:
    """Rows of ledger.csv; a row that cannot be read raises, naming file and line."""
    out, seen = [], set()
    for at, r in _csv_rows(path, "ledger", LEDGER_COLUMNS):
        for col in ("cell", "device", "model", "per_walk_unit", "mission_unit"):
            if not r[col]:
                raise ReportInputError(f"{at}: no {col}")
        x = {col: _float_field(r[col], f"{at}: {col}")
             for col in ("per_walk", "mission", "dvth_v", "edge_share", "hold_share")}
        events = _count_field(r["events"], f"{at}: events")
        if MECHANISM.get(r["polarity"]) != r["mechanism"]:
            raise ReportInputError(f"{at}: polarity {r['polarity']!r} with mechanism "
                                   f"{r['mechanism']!r} (HCD for nmos, NBTI for pmos)")
        if r["mechanism"] == "HCD":
            if r["mission_unit"] != r["per_walk_unit"]:
                raise ReportInputError(f"{at}: HCD mission_unit {r['mission_unit']!r} differs "
                                       f"from per_walk_unit {r['per_walk_unit']!r}")
            name, unit = "AGE", r["mission_unit"]
        else:
            if r["mission_unit"] != "s":
                raise ReportInputError(f"{at}: NBTI mission_unit {r['mission_unit']!r}, not s")
            name, unit = "t_eff", "s"
        for col in ("per_walk", "mission", "dvth_v"):
            if x[col] < 0:
                raise ReportInputError(f"{at}: {col} {r[col]} is negative")
        for col in ("edge_share", "hold_share"):
            if not 0 <= x[col] <= 1:
                raise ReportInputError(f"{at}: {col} {r[col]} is not between 0 and 1")
        if (r["cell"], r["device"]) in seen:
            raise ReportInputError(f"{at}: {r['cell']} {r['device']} listed twice")
        seen.add((r["cell"], r["device"]))
        out.append(Device(r["cell"], r["device"], r["model"], r["polarity"], r["mechanism"],
                          x["mission"], name, unit, x["dvth_v"], x["edge_share"],
                          x["hold_share"], events))
    if not out:
        raise ReportInputError(f"{path}: no rows")
    return out


def dynamic_sentence(path: Path, profile_name: str) -> str:
    """Whether the NMOS shifts of the ledger carry the dynamic-stress correction, and its largest share
    and shift change. Every NMOS has a nu or none has."""
    shares = []
    for at, r in _csv_rows(path, "ledger", LEDGER_COLUMNS):
        if r["polarity"] != "nmos":
            continue
        if not r["nu"]:
            shares.append(None)
            continue
        nu = _float_field(r["nu"], f"{at}: nu")
        if not 0 <= nu <= 0.5:
            raise ReportInputError(f"{at}: nu {r['nu']} is not between 0 and 1/2")
        added = _float_field(r["dvth_v"], f"{at}: dvth_v") - _float_field(r["dvth_static_v"],
                                                                         f"{at}: dvth_static_v")
        shares.append((nu, added, r["cell"], r["device"]))
    given = [x for x in shares if x is not None]
    if not given:
        return ("The profile has no [hci.dynamic], so the NMOS shifts carry no dynamic-stress "
                "correction.")
    if len(given) != len(shares):
        raise ReportInputError(f"{path}: {len(shares) - len(given)} NMOS rows without nu beside "
                               f"{len(given)} with it")
    nu, _, cell, dev = max(given, key=lambda x: (x[0], x[2], x[3]))
    most = max(given, key=lambda x: (x[1], x[2], x[3]))
    return (f"The NMOS shifts carry the dynamic-stress correction of the profile's [hci.dynamic]. The "
            f"largest nu is {nu:.4g} ({cell} {dev}), and the correction adds at most "
            f"{most[1] * 1e3:.3g} mV to a shift ({most[2]} {most[3]}). The dynamic-stress report of "
            f"profile {profile_name} gives each NMOS's figures.")


def group_devices(devices: list[Device]) -> list[list[Device]]:
    """Devices of one cell with identical figures, in ledger order of their first device."""
    groups: dict[tuple, list[Device]] = {}
    for d in devices:
        groups.setdefault(d.figures(), []).append(d)
    return list(groups.values())


# AGED / FRESH PER POINT

@dataclass(frozen=True)
class Point:
    slew_ns: float       # index_1
    load_pf: float       # index_2
    fresh_ns: float
    aged_ns: float

    @property
    def ratio(self) -> float:
        return self.aged_ns / self.fresh_ns

    @property
    def diff_ps(self) -> float:
        return (self.aged_ns - self.fresh_ns) * 1e3


def floor_ps(slew_ns: float) -> float:
    """The least fresh value, in ps, that gives a ratio at this input slew."""
    return max(FLOOR_PS, FLOOR_SLEW_PCT / 100 * slew_ns * 1e3)


def above_floor(fresh_ns: float, slew_ns: float) -> bool:
    return fresh_ns * 1e3 >= floor_ps(slew_ns)


@dataclass(frozen=True)
class TableRatios:
    cell: str
    arc: str                 # A->Y
    table: str               # Liberty table name
    above: list[Point]       # points on both grids with the fresh value at or above the floor
    below: list[Point]       # points on both grids below the floor
    not_on_fresh_grid: int   # aged points whose (index_1, index_2) pair the fresh table lacks

    @property
    def least(self) -> Point | None:
        return min(self.above, key=lambda p: p.ratio) if self.above else None

    @property
    def greatest(self) -> Point | None:
        return max(self.above, key=lambda p: p.ratio) if self.above else None

    @property
    def largest_diff(self) -> Point | None:
        return max(self.below, key=lambda p: abs(p.diff_ps)) if self.below else None


def _points(table, where: str) -> dict:
    out = {}
    for i, s in enumerate(table.index_1):
        for j, c in enumerate(table.index_2):
            v = table.values[i][j]
            if not (math.isfinite(s) and math.isfinite(c) and math.isfinite(v)):
                raise ReportInputError(f"{where}: value {v!r} at index_1 {s!r}, index_2 {c!r} "
                                       f"is not finite")
            out[(s, c)] = v
    return out


def table_ratios(cell: str, arc: str, name: str, fresh, aged, fresh_where: str = "fresh",
                 aged_where: str = "aged") -> TableRatios:
    """aged / fresh over the (index_1, index_2) pairs both tables hold, in the aged table's order."""
    f = _points(fresh, f"{fresh_where}: {cell} {arc} {name}")
    a = _points(aged, f"{aged_where}: {cell} {arc} {name}")
    above, below, off = [], [], 0
    for (s, c), av in a.items():
        if (s, c) not in f:
            off += 1
            continue
        p = Point(s, c, f[(s, c)], av)
        (above if above_floor(p.fresh_ns, s) else below).append(p)
    if not above and not below:
        raise ReportInputError(f"{aged_where}: {cell} {arc} {name} shares no point with {fresh_where}")
    return TableRatios(cell, arc, name, above, below, off)


def all_ratios(fresh_lib: Path, eol_lib: Path, cells: list[str]) -> list[TableRatios]:
    fresh = read_tables(_need_file(fresh_lib, "fresh Liberty"))
    aged = read_tables(_need_file(eol_lib, "EOL Liberty"))
    if set(aged) != set(cells):
        raise ReportInputError(f"{eol_lib}: cells {sorted(aged)}, but the summary's cells without an "
                               f"error are {sorted(cells)}")
    out = []
    for cell in cells:
        if cell not in fresh:
            raise ReportInputError(f"{fresh_lib}: no cell {cell}")
        for (related, pin), tables in aged[cell].items():
            arc = f"{related}->{pin}"
            mine = [t for t in TABLES if t in tables]
            if not mine:
                raise ReportInputError(f"{eol_lib}: {cell} {arc} holds none of {', '.join(TABLES)}")
            for t in mine:
                ft = fresh[cell].get((related, pin), {}).get(t)
                if ft is None:
                    raise ReportInputError(f"{fresh_lib}: {cell} {arc} has no {t}")
                out.append(table_ratios(cell, arc, t, ft, tables[t], str(fresh_lib), str(eol_lib)))
    return out


# COMPARE.JSON AND FASTER.TXT

@dataclass(frozen=True)
class Compared:
    cell: str
    arc: str
    table: str
    compared: int
    not_on_fresh_grid: int
    noise_ps: float | None        # None: no candidate point, so no twin point in the table
    faster: list[Point]

    @property
    def worst(self) -> Point | None:
        return max(self.faster, key=lambda p: -p.diff_ps) if self.faster else None


def read_compare(path: Path, ratios: list[TableRatios]) -> list[Compared]:
    """compare.json's counts and faster points, each checked against the tables they came from."""
    data = _read_json(path, "aged-against-fresh comparison")
    counts = _get(data, "counts", str(path))
    faster = _get(data, "faster", str(path))
    if not isinstance(counts, dict) or not counts:
        raise ReportInputError(f"{path}: 'counts' is empty or not an object")
    if not isinstance(faster, list):
        raise ReportInputError(f"{path}: 'faster' is not a list")
    by_key = {(r.cell, r.arc, r.table): r for r in ratios}
    out = {}
    for key, c in counts.items():
        at = f"{path}: counts.{key}"
        parts = key.split(" ")
        if len(parts) != 3 or parts[2] not in TABLES:
            raise ReportInputError(f"{at}: cannot read the key as 'cell arc table'")
        r = by_key.get(tuple(parts))
        if r is None:
            raise ReportInputError(f"{at}: no such table in the EOL Liberty")
        n = _count(_get(c, "compared", at), f"{at}.compared")
        off = _count(_get(c, "not_on_fresh_grid", at), f"{at}.not_on_fresh_grid")
        noise = _get(c, "noise_ps", at)
        if noise is not None:
            noise = _number(noise, f"{at}.noise_ps")
            if noise < 0:
                raise ReportInputError(f"{at}.noise_ps: {noise} is negative")
        if (n, off) != (len(r.above) + len(r.below), r.not_on_fresh_grid):
            raise ReportInputError(f"{at}: {n} compared, {off} not on the fresh grid; the Liberty "
                                   f"files give {len(r.above) + len(r.below)} and {r.not_on_fresh_grid}")
        out[tuple(parts)] = Compared(*parts, n, off, noise, [])
    for i, p in enumerate(faster):
        at = f"{path}: faster[{i}]"
        key = tuple(_text(_get(p, k, at), f"{at}.{k}") for k in ("cell", "arc", "table"))
        if key not in out:
            raise ReportInputError(f"{at}: {' '.join(key)} is not in counts")
        x = {k: _number(_get(p, k, at), f"{at}.{k}")
             for k in ("slew_ns", "load_pf", "fresh_ns", "aged_ns", "noise_ns")}
        c = out[key]
        if c.noise_ps is None:
            raise ReportInputError(f"{at}: a faster point in a table whose counts have no twin noise")
        if not math.isclose(x["noise_ns"] * 1e3, c.noise_ps, rel_tol=1e-9, abs_tol=1e-12):
            raise ReportInputError(f"{at}: noise_ns {x['noise_ns']} differs from counts' "
                                   f"{c.noise_ps} ps")
        pt = Point(x["slew_ns"], x["load_pf"], x["fresh_ns"], x["aged_ns"])
        r = by_key[key]
        same = [q for q in r.above + r.below if (q.slew_ns, q.load_pf) == (pt.slew_ns, pt.load_pf)]
        if len(same) != 1 or abs(same[0].fresh_ns - pt.fresh_ns) > MATCH_NS or \
                abs(same[0].aged_ns - pt.aged_ns) > MATCH_NS:
            raise ReportInputError(f"{at}: {_at(pt.slew_ns, pt.load_pf)} fresh {pt.fresh_ns} ns, aged "
                                   f"{pt.aged_ns} ns: not the Liberty tables' values at that point")
        if not -pt.diff_ps > c.noise_ps:
            raise ReportInputError(f"{at}: aged is not below fresh by more than the noise")
        c.faster.append(pt)
    return list(out.values())


def read_faster_rows(path: Path) -> dict[str, str]:
    """faster.txt: one 'KEY  reason' row a line."""
    _need_file(path, "faster-point rows")
    rows = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.strip().split(None, 1)
        if len(parts) != 2 or not parts[0].startswith(FINDING):
            raise ReportInputError(f"{path}:{n}: not '{FINDING}... reason': {line!r}")
        if parts[0] in rows:
            raise ReportInputError(f"{path}:{n}: {parts[0]} listed twice")
        rows[parts[0]] = parts[1]
    return rows


def finding_key(name: str, c: Compared) -> str:
    return f"{FINDING}{name}:{c.cell}:{c.arc}:{c.table}"


# SIGN-OFF AND SUMMARY

def read_signoff(path: Path, eol_lib: Path) -> str:
    """The verdict, once the report's inputs name the EOL Liberty by the sha256 of the file read."""
    report = _read_json(path, "sign-off report")
    verdict = _text(_get(report, "verdict", str(path)), f"{path}: verdict")
    inputs = _get(report, "inputs", str(path))
    if not isinstance(inputs, dict):
        raise ReportInputError(f"{path}: 'inputs' is not an object")
    digest = hashlib.sha256(eol_lib.read_bytes()).hexdigest()
    if digest not in inputs.values():
        raise ReportInputError(f"{path}: no input has the sha256 of {eol_lib} ({digest}); the report "
                               f"is of another library")
    return verdict


@dataclass(frozen=True)
class CharRun:
    command: str
    sessions: int
    simulated: int
    wall_s: float
    cells: list[str]              # characterised without error, in summary order
    left_out: dict[str, str]      # cell -> error


def read_summary(path: Path, name: str, eol_lib: Path) -> CharRun:
    s = _read_json(path, "EOL characterisation summary")
    w = str(path)
    corner = _text(_get(s, "corner", w), f"{w}: corner")
    if corner != name:
        raise ReportInputError(f"{path}: corner {corner}, not {name}")
    library = _text(_get(s, "library", w), f"{w}: library")
    if Path(library).name != eol_lib.name:
        raise ReportInputError(f"{path}: library {library}, not {eol_lib.name}")
    cells = _get(s, "cells", w)
    if not isinstance(cells, dict) or not cells:
        raise ReportInputError(f"{path}: 'cells' is empty or not an object")
    good, left_out = [], {}
    for cell, c in cells.items():
        error = _get(c, "error", f"{w}: cells.{cell}")
        if error is None:
            good.append(cell)
        else:
            left_out[cell] = _text(error, f"{w}: cells.{cell}.error")
    if not good:
        raise ReportInputError(f"{path}: every cell has an error")
    # the figures of the run that simulated (a replay from the cache names it in simulating_run)
    run_s, rw = (s["simulating_run"], f"{w}: simulating_run") if "simulating_run" in s else (s, w)
    return CharRun(_text(_get(s, "command", w), f"{w}: command"),
                   _count(_get(run_s, "sessions", rw), f"{rw}: sessions"),
                   _count(_get(run_s, "simulated", rw), f"{rw}: simulated"),
                   _number(_get(run_s, "wall_s", rw), f"{rw}: wall_s"), good, left_out)


# HISTOGRAM

def write_histogram(ratios: list[TableRatios], png: Path) -> None:
    """aged/fresh of every point above the floor, one panel per Liberty table, cells stacked."""
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    cells = list(dict.fromkeys(r.cell for r in ratios))
    colours = {c: f"C{i % 10}" for i, c in enumerate(cells)}
    every = [p.ratio for r in ratios for p in r.above]
    lo, hi = (min(every), max(every)) if every else (1.0, 1.0)
    lo = math.floor(min(lo, 1.0) / RATIO_BIN) * RATIO_BIN
    hi = math.ceil(max(hi, 1.0) / RATIO_BIN) * RATIO_BIN + RATIO_BIN
    n_bins = round((hi - lo) / RATIO_BIN)
    edges = np.linspace(lo, hi, min(n_bins, HIST_MAX_BINS) + 1)

    fig = Figure(figsize=FIGSIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(2, 2, sharex=True).ravel()
    for ax, t in zip(axes, TABLES):
        data = [(c, [p.ratio for r in ratios if r.cell == c and r.table == t for p in r.above])
                for c in cells]
        data = [(c, v) for c, v in data if v]
        n = sum(len(v) for _, v in data)
        if data:
            ax.hist([v for _, v in data], bins=edges, stacked=True,
                    color=[colours[c] for c, _ in data],
                    label=[f"{_short(c)} ({len(v)})" for c, v in data])
            ax.legend(fontsize=7, loc="upper right")
        else:
            ax.text(0.5, 0.5, "no point above the floor", ha="center", va="center",
                    transform=ax.transAxes, fontsize=9)
        ax.axvline(1.0, color="black", linewidth=0.8)
        ax.set_title(f"{t}: {n} points", fontsize=9)
        ax.set_ylabel("points")
        ax.grid(True, alpha=0.3)
    for ax in axes[2:]:
        ax.set_xlabel("aged / fresh")
        ax.tick_params(labelbottom=True)
    fig.suptitle(f"aged / fresh per table point, fresh value at least max({FLOOR_PS:g} ps, "
                 f"{FLOOR_SLEW_PCT:g} % of input slew)", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


# REPORT

def _ledger_rows(devices: list[Device]) -> list[list[str]]:
    rows = []
    for g in group_devices(devices):
        d = g[0]
        names = ", ".join(x.device for x in g)
        rows.append([d.cell, names if len(g) == 1 else f"{len(g)}: {names}", d.model, d.mechanism,
                     f"{d.mission_name} = {d.mission:.4g} {d.mission_unit}", f"{d.dvth_v * 1e3:.2f}",
                     f"{d.edge_share * 100:.2f}", f"{d.hold_share * 100:.2f}", str(d.events)])
    return rows


def _ratio_rows(ratios: list[TableRatios]) -> list[list[str]]:
    rows = []
    for r in ratios:
        lo, hi, big = r.least, r.greatest, r.largest_diff
        rows.append([
            r.cell, r.arc, r.table, str(len(r.above) + len(r.below)), str(r.not_on_fresh_grid),
            str(len(r.above)),
            f"{lo.ratio:.4f} at {_at(lo.slew_ns, lo.load_pf)}" if lo else "no point above the floor",
            f"{hi.ratio:.4f} at {_at(hi.slew_ns, hi.load_pf)}" if hi else "no point above the floor",
            str(len(r.below)),
            f"{abs(big.diff_ps):.3g} at {_at(big.slew_ns, big.load_pf)}" if big else
            "no point below the floor"])
    return rows


def write_eol_report(build: Path, profile_name: str, corner: str, out: Path, run: str,
                     signoff_dir: Path | None = None) -> None:
    """Write the Markdown report `out` and `<out stem>_ratios.png` beside it; every figure must be found
    in the inputs, or this raises, naming the file, before anything is written."""
    run = _text(run, "run (words naming the command and date)")
    build, out = Path(build), Path(out)
    name = aged_name(profile_name, corner)
    folder = build / "aged" / name
    ledger_path = folder / "ledger.csv"
    compare_path = folder / "compare.json"
    faster_path = folder / "faster.txt"
    summary_path = folder / "summary.json"
    fresh_lib = build / "lib" / "fresh" / f"{corner}.lib"
    eol_lib = build / "lib" / "eol" / f"{name}.lib"
    signoff_path = (signoff_dir or build / "signoff" / "aged") / "report.json"
    png = out.with_name(f"{out.stem}_ratios.png")

    devices = read_ledger(ledger_path)
    dynamic_words = dynamic_sentence(ledger_path, profile_name)
    char = read_summary(summary_path, name, eol_lib)
    ledger_cells = list(dict.fromkeys(d.cell for d in devices))
    if set(ledger_cells) != set(char.cells) | set(char.left_out):
        raise ReportInputError(f"{ledger_path}: cells {sorted(ledger_cells)}, but {summary_path} "
                               f"names {sorted(set(char.cells) | set(char.left_out))}")
    ratios = all_ratios(fresh_lib, eol_lib, char.cells)
    compared = read_compare(compare_path, ratios)
    rows = read_faster_rows(faster_path)
    want = {finding_key(name, c) for c in compared if c.faster}
    if set(rows) != want:
        raise ReportInputError(f"{faster_path}: rows {sorted(rows)}, but {compare_path} gives faster "
                               f"points in {sorted(want)}")
    verdict = read_signoff(signoff_path, eol_lib)

    # every figure is in hand: draw, then write
    write_histogram(ratios, png)

    md = [f"# EOL library {name}: {run}; sign-off verdict {verdict}", ""]
    md += _md_table(["run", "profile", "timing corner", "EOL Liberty", "fresh Liberty",
                     "sign-off report", "verdict"],
                    [[run, profile_name, corner, f"`{eol_lib}`", f"`{fresh_lib}`", f"`{signoff_path}`",
                      f"**{verdict}**"]])

    md += ["", "## Ledger", "",
           f"From `{ledger_path}`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, "
           f"PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk "
           f"age or stress, and the edges that add to it. Devices of one cell with identical figures "
           f"share a row.", ""]
    md += _md_table(["cell", "devices", "model", "mechanism", "mission", "dVth (mV)", "edge share (%)",
                     "hold share (%)", "events"], _ledger_rows(devices))
    md += ["", dynamic_words]
    if char.left_out:
        md += ["", "Cells in the ledger left out of the EOL Liberty (their characterisation error): "
               + "; ".join(f"{c} ({e})" for c, e in char.left_out.items()) + "."]

    md += ["", "## Aged / fresh per table", "",
           f"Over the points whose (index_1, index_2) pair both tables hold: aged / fresh where the "
           f"fresh value is at least max({FLOOR_PS:g} ps, {FLOOR_SLEW_PCT:g} % of the input slew) "
           f"(a ratio of a near-zero or negative delay says nothing: design review A3); below that "
           f"floor, the number of points and the largest |aged - fresh|.", ""]
    md += _md_table(["cell", "arc", "table", "points on both grids", "aged points not on the fresh grid",
                     "above the floor", "least aged / fresh", "greatest aged / fresh",
                     "below the floor", "largest \\|aged - fresh\\| below the floor (ps)"],
                    _ratio_rows(ratios))

    n_faster = sum(len(c.faster) for c in compared)
    md += ["", "## Aged faster than fresh", "",
           f"From `{compare_path}`: points of the delay and transition tables where the aged value is "
           f"below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that "
           f"table's candidate points, those where aged is below fresh: the twin runs there alone). "
           f"{n_faster} such points in {len(want)} of {len(compared)} tables. These are findings of "
           f"{REVIEW}, not accuracy misses: the points stay in the EOL library, and `{faster_path.name}` "
           f"puts one row per table on the pending list (`signoff/pending`).", ""]
    crow = []
    for c in compared:
        w = c.worst
        below = sum(not above_floor(p.fresh_ns, p.slew_ns) for p in c.faster)
        crow.append([c.cell, c.arc, c.table, str(c.compared), str(len(c.faster)), str(below),
                     f"{-w.diff_ps:.3g} at {_at(w.slew_ns, w.load_pf)}, fresh {w.fresh_ns * 1e3:.2f}, "
                     f"aged {w.aged_ns * 1e3:.2f}" if w else "no point faster",
                     "no twin point" if c.noise_ps is None else f"{c.noise_ps:.3g}"])
    md += _md_table(["cell", "arc", "table", "points compared", "faster points",
                     "of them below the floor", "worst fresh - aged (ps)", "twin noise (ps)"], crow)

    md += ["", "## Aged / fresh, every point above the floor", "",
           "One panel per table; cells stacked, with their point counts in the legend.",
           "", f"![aged / fresh per point]({png.name})", ""]

    md += ["## EOL characterisation", ""]
    md += _md_table(["command", "ngspice sessions", "simulated (the rest from the cache)",
                     "wall time (s)"],
                    [[f"`{char.command}`", str(char.sessions), str(char.simulated),
                      f"{char.wall_s:.1f}"]])
    md.append("")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
