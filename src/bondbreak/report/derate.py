from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..aging.derate import EDGE_OF, FLOOR_PS, FLOOR_SLEW_SHARE, ArcDerate, DerateError, above_floor, \
    derates
from ..aging.flow import aged_name
from ..liberty.reader import read_tables
from ..timing.paths import POINTS
from .inputs import ReportInputError, _at, _count_field, _csv_rows, _float_field, _get, _md_table, \
    _need_file, _number, _read_json, _short, _text

CSV_COLUMNS = ("cell", "arc", "edge", "least_ratio", "least_at_slew_ns", "least_at_load_pf",
               "greatest_ratio", "greatest_at_slew_ns", "greatest_at_load_pf", "points_ratio",
               "points_below_floor", "below_floor_worst_diff_ps", "ratio_at_profile",
               "early_derate", "late_derate", "aged_points_not_on_fresh_grid")
BELOW_FLOOR = "below floor"      # ratio_at_profile where the fresh delay is below the floor there
CASES = ("fresh", "eol", "fresh_derate", "kit")
GATED = {"fresh": True, "eol": True, "fresh_derate": False, "kit": False}
EDGES = ("rise", "fall")
TABLE_OF = {edge: table for table, edge in EDGE_OF.items()}   # rise -> cell_rise
RATIO_TOL = 1e-6        # the CSV and the Tcl print ratios with 6 decimals
PS_TOL = 1e-4           # the CSV prints below_floor_worst_diff_ps with 4 decimals
PCT_TOL = 1e-6          # error_pct against (STA - ngspice) / ngspice
RATIO_BIN = 0.005       # histogram bin width (aged/fresh)
HIST_MAX_BINS = 100
FIGSIZE_IN = (8.0, 6.0)
DPI = 100
TCL_LINE = re.compile(r"set_timing_derate\s+-(late|early)\s+-cell_delay\s+-(rise|fall)\s+(\S+)\s+"
                      r"\[get_lib_cells\s+([^/\s\]]+)/([^\s\]]+)\]")
LIBRARY_LINE = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)


# THE CSV

def read_derate_csv(path: Path) -> list[ArcDerate]:
    """Rows of the derate CSV; a row that cannot be read raises, naming file, line and column."""
    out, seen = [], set()
    for at, r in _csv_rows(path, "derate CSV", CSV_COLUMNS):
        if not r["cell"]:
            raise ReportInputError(f"{at}: no cell")
        if not re.fullmatch(r"[^\s>-]+->[^\s>-]+", r["arc"]):
            raise ReportInputError(f"{at}: arc {r['arc']!r} is not RELATED->PIN")
        if r["edge"] not in EDGES:
            raise ReportInputError(f"{at}: edge {r['edge']!r} is not rise or fall")
        x = {c: _float_field(r[c], f"{at}: {c}:") for c in
             ("least_ratio", "least_at_slew_ns", "least_at_load_pf", "greatest_ratio",
              "greatest_at_slew_ns", "greatest_at_load_pf", "below_floor_worst_diff_ps",
              "early_derate", "late_derate")}
        n = {c: _count_field(r[c], f"{at}: {c}:") for c in
             ("points_ratio", "points_below_floor", "aged_points_not_on_fresh_grid")}
        at_profile = (None if r["ratio_at_profile"] == BELOW_FLOOR else
                      _float_field(r["ratio_at_profile"], f"{at}: ratio_at_profile:"))
        if n["points_ratio"] < 1:
            raise ReportInputError(f"{at}: points_ratio is 0, yet a least and greatest ratio "
                                   f"are given")
        if not 0 < x["least_ratio"] <= x["greatest_ratio"]:
            raise ReportInputError(f"{at}: least_ratio {r['least_ratio']} and greatest_ratio "
                                   f"{r['greatest_ratio']} are not 0 < least <= greatest")
        if at_profile is not None and not at_profile > 0:
            raise ReportInputError(f"{at}: ratio_at_profile {r['ratio_at_profile']} is not above 0")
        if x["below_floor_worst_diff_ps"] < 0 or (n["points_below_floor"] == 0
                                                  and x["below_floor_worst_diff_ps"] != 0):
            raise ReportInputError(f"{at}: below_floor_worst_diff_ps "
                                   f"{r['below_floor_worst_diff_ps']} with "
                                   f"{n['points_below_floor']} points below the floor")
        if abs(x["early_derate"] - min(1.0, x["least_ratio"])) > RATIO_TOL:
            raise ReportInputError(f"{at}: early_derate {r['early_derate']} is not min(1, "
                                   f"least_ratio {r['least_ratio']})")
        if abs(x["late_derate"] - x["greatest_ratio"]) > RATIO_TOL:
            raise ReportInputError(f"{at}: late_derate {r['late_derate']} is not greatest_ratio "
                                   f"{r['greatest_ratio']}")
        key = (r["cell"], r["arc"], r["edge"])
        if key in seen:
            raise ReportInputError(f"{at}: {' '.join(key)} listed twice")
        seen.add(key)
        out.append(ArcDerate(r["cell"], r["arc"], r["edge"], x["least_ratio"],
                             (x["least_at_slew_ns"], x["least_at_load_pf"]), x["greatest_ratio"],
                             (x["greatest_at_slew_ns"], x["greatest_at_load_pf"]),
                             n["points_ratio"], n["points_below_floor"],
                             x["below_floor_worst_diff_ps"], at_profile,
                             n["aged_points_not_on_fresh_grid"]))
    if not out:
        raise ReportInputError(f"{path}: no rows")
    return out


# THE TCL

def read_tcl(path: Path) -> tuple[str, dict]:
    """(library, {(cell, edge): {"late": x, "early": x}}) from the set_timing_derate lines; a line that
    is neither a comment nor such a line raises."""
    _need_file(path, "derate Tcl")
    libraries, out = set(), {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = TCL_LINE.fullmatch(s)
        if not m:
            raise ReportInputError(f"{path}:{n}: not 'set_timing_derate -late|-early -cell_delay "
                                   f"-rise|-fall VALUE [get_lib_cells LIB/CELL]': {line!r}")
        kind, edge, value, library, cell = m.groups()
        x = _float_field(value, f"{path}:{n}: derate")
        if not x > 0:
            raise ReportInputError(f"{path}:{n}: derate {value} is not above 0")
        d = out.setdefault((cell, edge), {})
        if kind in d:
            raise ReportInputError(f"{path}:{n}: a second -{kind} -{edge} derate for {cell}")
        d[kind] = x
        libraries.add(library)
    if not out:
        raise ReportInputError(f"{path}: no set_timing_derate line")
    if len(libraries) != 1:
        raise ReportInputError(f"{path}: lines name the libraries {sorted(libraries)}, not one")
    for (cell, edge), d in out.items():
        for kind in ("late", "early"):
            if kind not in d:
                raise ReportInputError(f"{path}: {cell} -{edge} has no -{kind} derate")
    return libraries.pop(), out


def per_lib_cell(rows: list[ArcDerate]) -> dict:
    """(cell, edge) -> {"late": greatest late over the arcs, "early": least early over the arcs}."""
    out = {}
    for r in rows:
        d = out.setdefault((r.cell, r.edge), {"late": r.late, "early": r.early})
        d["late"], d["early"] = max(d["late"], r.late), min(d["early"], r.early)
    return out


def check_tcl(tcl: dict, rows: list[ArcDerate], tcl_path: Path, csv_path: Path) -> None:
    want = per_lib_cell(rows)
    if set(tcl) != set(want):
        raise ReportInputError(f"{tcl_path}: derates for {sorted(tcl)}, but {csv_path} gives "
                               f"{sorted(want)}")
    for key, d in want.items():
        for kind in ("late", "early"):
            if abs(tcl[key][kind] - d[kind]) > RATIO_TOL:
                raise ReportInputError(f"{tcl_path}: {key[0]} -{kind} -{key[1]} {tcl[key][kind]:.6f}, "
                                       f"but {csv_path} gives {d[kind]:.6f}")


def library_name(path: Path) -> str:
    m = LIBRARY_LINE.search(_need_file(path, "fresh Liberty").read_text())
    if not m:
        raise ReportInputError(f"{path}: no library (NAME) line")
    return m.group(1)


# THE CSV AGAINST THE LIBERTY FILES

def library_derates(fresh: dict, aged: dict, cells: list[str], slew_ns: float, load_pf: float,
                    fresh_lib: Path, eol_lib: Path) -> list[ArcDerate]:
    """aging.derate.derates on the two Liberty files' tables, a missing table or cell raising with
    the file's name."""
    for cell in cells:
        if cell not in aged:
            raise ReportInputError(f"{eol_lib}: no cell {cell}")
        for (related, pin), tables in aged[cell].items():
            for table in EDGE_OF:
                if table in tables and fresh.get(cell, {}).get((related, pin), {}).get(table) is None:
                    raise ReportInputError(f"{fresh_lib}: {cell} {related}->{pin} has no {table}")
    try:
        return derates(fresh, aged, cells, slew_ns, load_pf)
    except DerateError as e:
        raise ReportInputError(f"{fresh_lib} and {eol_lib}: {e}") from e


def check_csv(rows: list[ArcDerate], computed: list[ArcDerate], csv_path: Path, eol_lib: Path,
              libs: str) -> None:
    """Each CSV row against aging.derate's row from the Liberty files at the timed paths' slew and
    load: the CSV must be of these two files, and cover every cell_rise and cell_fall table of its
    cells in the EOL Liberty."""
    given = {(r.cell, r.arc, r.edge): r for r in rows}
    want = {(e.cell, e.arc, e.edge): e for e in computed}
    unlisted, absent = sorted(want.keys() - given.keys()), sorted(given.keys() - want.keys())
    if unlisted:
        cell, arc, edge = unlisted[0]
        raise ReportInputError(f"{eol_lib}: {cell} {arc} has {TABLE_OF[edge]}, which the derate CSV "
                               f"does not list")
    if absent:
        cell, arc, edge = absent[0]
        raise ReportInputError(f"{eol_lib}: {cell} {arc} has no {TABLE_OF[edge]}")
    for key, r in given.items():
        e, where = want[key], f"{csv_path}: {' '.join(key)}"
        for name, field, tol in (("least_ratio", "least", RATIO_TOL),
                                 ("greatest_ratio", "greatest", RATIO_TOL),
                                 ("below_floor_worst_diff_ps", "below_worst_ps", PS_TOL)):
            if abs(getattr(r, field) - getattr(e, field)) > tol:
                raise ReportInputError(f"{where}: {name} {getattr(r, field)}, but {libs} give "
                                       f"{getattr(e, field)}")
        for name, field in (("least_at", "least_at"), ("greatest_at", "greatest_at"),
                            ("points_ratio", "ratios"), ("points_below_floor", "below"),
                            ("aged_points_not_on_fresh_grid", "not_compared")):
            if getattr(r, field) != getattr(e, field):
                raise ReportInputError(f"{where}: {name} {getattr(r, field)}, but {libs} give "
                                       f"{getattr(e, field)}")
        if (r.at_profile is None) != (e.at_profile is None) or (
                r.at_profile is not None and abs(r.at_profile - e.at_profile) > RATIO_TOL):
            raise ReportInputError(f"{where}: ratio_at_profile "
                                   f"{BELOW_FLOOR if r.at_profile is None else r.at_profile}, but "
                                   f"{libs} give "
                                   f"{BELOW_FLOOR if e.at_profile is None else e.at_profile} at the "
                                   f"timed paths' slew and load")


def point_ratios(fresh, aged, where: str) -> list[float]:
    """aged / fresh of every point both tables hold with the fresh delay above the floor, in
    (index_1, index_2) order: the histogram's data."""
    fp, ap = ({(s, c): t.values[i][j] for i, s in enumerate(t.index_1) for j, c in enumerate(t.index_2)}
              for t in (fresh, aged))
    out = []
    for (s, c) in sorted(fp.keys() & ap.keys()):
        f, a = fp[(s, c)], ap[(s, c)]
        if not (math.isfinite(f) and math.isfinite(a)):
            raise ReportInputError(f"{where}: value at {_at(s, c)} is not finite")
        if above_floor(f, s):
            out.append(a / f)
    return out


# THE TIMED PATHS

@dataclass(frozen=True)
class PathCase:
    chain: str
    point: str
    slew_ns: float
    load_pf: float
    name: str               # the case: fresh, eol, fresh_derate or kit
    lib: str
    derate: str
    gated: bool
    sta_ns: dict            # rise, fall, rise_sdf, fall_sdf (by input edge)
    ngspice_ns: dict        # rise, fall
    error_pct: dict         # rise, fall
    worst_edge: str
    worst_pct: float
    netlists: str           # the transistor netlists ngspice simulated, in words


@dataclass(frozen=True)
class Paths:
    slew_ns: float          # the profile's input slew and load
    load_pf: float
    bound_pct: float
    chains: dict            # name -> {"cells": [...], "output_edge": {...}, "points": {...}}
    not_run: dict           # chain name -> its cells not in the run
    entries: list           # PathCase, one per (chain, point, case)

    @property
    def cells(self) -> list:
        return list(dict.fromkeys(c for ch in self.chains.values() for c in ch["cells"]))


def _tail(path: str, parts: tuple) -> bool:
    return Path(path).parts[-len(parts):] == parts


def _read_chains(data: dict, w: str) -> dict:
    chains = _get(data, "chains", w)
    if not isinstance(chains, dict) or not chains:
        raise ReportInputError(f"{w}: 'chains' is empty or not a mapping")
    out = {}
    for ch, info in chains.items():
        at = f"{w}: chains.{ch}"
        cells = _get(info, "cells", at)
        if not isinstance(cells, list) or not cells:
            raise ReportInputError(f"{at}.cells: empty or not a list")
        edges = _get(info, "output_edge", at)
        if not isinstance(edges, dict) or set(edges) != set(EDGES) or not set(edges.values()) <= set(EDGES):
            raise ReportInputError(f"{at}.output_edge: {edges!r} is not an output edge per input edge")
        points = _get(info, "points", at)
        if not isinstance(points, dict) or not set(POINTS) <= set(points):
            raise ReportInputError(f"{at}.points: {sorted(points) if isinstance(points, dict) else points!r}"
                                   f", not {', '.join(POINTS)} and the chain's own")
        pts = {}
        for p, v in points.items():
            s = _number(_get(v, "slew_ns", f"{at}.points.{p}"), f"{at}.points.{p}.slew_ns")
            l = _number(_get(v, "load_pf", f"{at}.points.{p}"), f"{at}.points.{p}.load_pf")
            if not (s > 0 and l > 0):
                raise ReportInputError(f"{at}.points.{p}: slew and load must be above 0")
            pts[p] = (s, l)
        stages = _get(info, "stages", at)
        if not isinstance(stages, list) or not stages:
            raise ReportInputError(f"{at}.stages: empty or not a list")
        words = []
        for i, s in enumerate(stages):
            sat = f"{at}.stages[{i}]"
            side = _get(s, "side", sat)
            if not isinstance(side, dict) or any(v not in (0, 1) for v in side.values()):
                raise ReportInputError(f"{sat}.side: {side!r} is not pins held at 0 or 1")
            held = " ".join(f"{p}={v}" for p, v in side.items())
            words.append(f"{_short(_text(_get(s, 'cell', sat), f'{sat}.cell'))} "
                         f"{_text(_get(s, 'pin', sat), f'{sat}.pin')}->"
                         f"{_text(_get(s, 'out', sat), f'{sat}.out')}" + (f" ({held})" if held else ""))
        out[ch] = {"cells": [_text(c, f"{at}.cells[{i}]") for i, c in enumerate(cells)],
                   "output_edge": edges, "points": pts, "stages": words}
    return out


def _read_entry(c, at: str, chains: dict, corner: str, name: str) -> PathCase:
    libs = {"fresh": ("lib", "fresh", f"{corner}.lib"), "eol": ("lib", "eol", f"{name}.lib"),
            "fresh_derate": ("lib", "fresh", f"{corner}.lib"),
            "kit": ("lib", f"sky130_fd_sc_hd__{corner}.lib")}
    chain = _text(_get(c, "chain", at), f"{at}.chain")
    point = _text(_get(c, "point", at), f"{at}.point")
    case = _text(_get(c, "case", at), f"{at}.case")
    if chain not in chains:
        raise ReportInputError(f"{at}: chain {chain!r} is not among the chains")
    if point not in chains[chain]["points"]:
        raise ReportInputError(f"{at}: point {point!r} is not one of chain {chain}'s, "
                               f"{', '.join(chains[chain]['points'])}")
    if case not in CASES:
        raise ReportInputError(f"{at}: case {case!r} is not one of {', '.join(CASES)}")
    at = f"{at} ({chain} {point} {case})"
    s = _number(_get(c, "slew_ns", at), f"{at}.slew_ns")
    l = _number(_get(c, "load_pf", at), f"{at}.load_pf")
    if (s, l) != chains[chain]["points"][point]:
        raise ReportInputError(f"{at}: slew and load ({s}, {l}) are not those of point {point} of "
                               f"chain {chain}")
    lib = _text(_get(c, "lib", at), f"{at}.lib")
    if not _tail(lib, libs[case]):
        raise ReportInputError(f"{at}.lib: {lib}, not {'/'.join(libs[case])}")
    derate = _text(_get(c, "derate", at), f"{at}.derate", empty=True)
    if case == "fresh_derate" and not _tail(derate, ("derate", f"{name}.tcl")):
        raise ReportInputError(f"{at}.derate: {derate!r}, not derate/{name}.tcl")
    if case != "fresh_derate" and derate:
        raise ReportInputError(f"{at}.derate: {derate!r}; this case takes no derate")
    gated = _get(c, "gated", at)
    if not isinstance(gated, bool):
        raise ReportInputError(f"{at}.gated: {gated!r} is not true or false")
    if gated != GATED[case]:
        raise ReportInputError(f"{at}.gated: {gated}; the {case} case is "
                               f"{'gated' if GATED[case] else 'a figure, not gated'}")
    sta = {k: _number(_get(_get(c, "sta_ns", at), k, f"{at}.sta_ns"), f"{at}.sta_ns.{k}")
           for k in ("rise", "fall", "rise_sdf", "fall_sdf")}
    spice = {k: _number(_get(_get(c, "ngspice_ns", at), k, f"{at}.ngspice_ns"),
                        f"{at}.ngspice_ns.{k}") for k in EDGES}
    err = {k: _number(_get(_get(c, "error_pct", at), k, f"{at}.error_pct"), f"{at}.error_pct.{k}")
           for k in EDGES}
    for k in EDGES:
        if not spice[k] > 0:
            raise ReportInputError(f"{at}.ngspice_ns.{k}: {spice[k]} is no path delay")
        computed = (sta[k] - spice[k]) / spice[k] * 100
        if abs(err[k] - computed) > PCT_TOL:
            raise ReportInputError(f"{at}.error_pct.{k}: {err[k]}, but (STA - ngspice) / ngspice "
                                   f"gives {computed}")
    edge = _text(_get(c, "worst_edge", at), f"{at}.worst_edge")
    worst = _number(_get(c, "worst_pct", at), f"{at}.worst_pct")
    if edge not in EDGES or worst != err[edge] or abs(worst) < max(abs(e) for e in err.values()):
        raise ReportInputError(f"{at}: worst_edge {edge!r}, worst_pct {worst} is not the error of "
                               f"largest magnitude")
    netlists = _text(_get(c, "netlists", at), f"{at}.netlists")
    return PathCase(chain, point, s, l, case, lib, derate, gated, sta, spice, err, edge, worst,
                    netlists)


def read_paths(path: Path, corner: str, name: str) -> Paths:
    """The timed-path results: one entry per chain, point and case, each error recomputed from its STA
    and ngspice delays; a run that failed, or an entry missing, raises."""
    data = _read_json(path, "timed paths")
    w = str(path)
    profile = _get(data, "profile_point", w)
    slew_ns = _number(_get(profile, "slew_ns", f"{w}: profile_point"), f"{w}: profile_point.slew_ns")
    load_pf = _number(_get(profile, "load_pf", f"{w}: profile_point"), f"{w}: profile_point.load_pf")
    bound = _number(_get(data, "bound_pct", w), f"{w}: bound_pct")
    if not (slew_ns > 0 and load_pf > 0 and bound > 0):
        raise ReportInputError(f"{path}: slew_ns, load_pf and bound_pct must be above 0")
    failed = _get(data, "failed", w)
    if not isinstance(failed, list):
        raise ReportInputError(f"{path}: 'failed' is not a list")
    if failed:
        f = failed[0]
        raise ReportInputError(f"{path}: {len(failed)} timed-path runs failed, the first "
                               f"{f.get('chain')} at {f.get('point')}: {f.get('error')}")
    not_run = _get(data, "not_run", w)
    if not isinstance(not_run, dict):
        raise ReportInputError(f"{path}: 'not_run' is not a mapping")
    chains = _read_chains(data, w)
    raw = _get(data, "paths", w)
    if not isinstance(raw, list) or not raw:
        raise ReportInputError(f"{path}: 'paths' is empty or not a list")
    entries, seen = [], set()
    for i, c in enumerate(raw):
        e = _read_entry(c, f"{w}: paths[{i}]", chains, corner, name)
        key = (e.chain, e.point, e.name)
        if key in seen:
            raise ReportInputError(f"{path}: paths[{i}]: {' '.join(key)} listed twice")
        seen.add(key)
        entries.append(e)
    absent = [(ch, p, c) for ch in chains for p in chains[ch]["points"] for c in CASES
              if (ch, p, c) not in seen]
    if absent:
        raise ReportInputError(f"{path}: no entry for {' '.join(absent[0])} ({len(absent)} missing)")
    return Paths(slew_ns, load_pf, bound, chains, not_run, entries)


# HISTOGRAM

def write_histogram(points: dict, late: dict, png: Path) -> None:
    """aged/fresh of every point above the floor ({(cell, arc, edge): ratios}), one panel per table
    (cell_rise, cell_fall), cells overlaid; a vertical line at each cell's late derate for that edge."""
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    cells = list(dict.fromkeys(cell for cell, _, _ in points))
    colours = {c: f"C{i % 10}" for i, c in enumerate(cells)}
    every = [x for v in points.values() for x in v] + [v["late"] for v in late.values()]
    lo = math.floor(min(min(every), 1.0) / RATIO_BIN) * RATIO_BIN
    hi = math.ceil(max(every) / RATIO_BIN) * RATIO_BIN + RATIO_BIN
    edges = np.linspace(lo, hi, min(round((hi - lo) / RATIO_BIN), HIST_MAX_BINS) + 1)

    fig = Figure(figsize=FIGSIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(2, 1, sharex=True)
    for ax, edge in zip(axes, EDGES):
        n = 0
        for cell in cells:
            v = [x for (c, _, e), xs in points.items() if (c, e) == (cell, edge) for x in xs]
            if not v:
                continue
            n += len(v)
            ax.hist(v, bins=edges, histtype="stepfilled", alpha=0.35, color=colours[cell],
                    edgecolor=colours[cell], label=f"{_short(cell)} ({len(v)} points)")
            d = late[(cell, edge)]["late"]
            ax.axvline(d, color=colours[cell], linestyle="--", linewidth=1.2,
                       label=f"{_short(cell)} late derate {d:.4f}")
        ax.axvline(1.0, color="black", linewidth=0.8)
        ax.set_title(f"{TABLE_OF[edge]}: {n} points", fontsize=9)
        ax.set_ylabel("points")
        ax.legend(fontsize=7, loc="best")
        ax.grid(True, alpha=0.3)
    axes[-1].set_xlabel("aged / fresh cell delay")
    fig.suptitle(f"aged / fresh per table point, fresh delay at least max({FLOOR_PS:g} ps, "
                 f"{FLOOR_SLEW_SHARE * 100:g} % of the input slew)", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


# REPORT

def _derate_rows(rows: list[ArcDerate]) -> list[list[str]]:
    out = []
    for r in rows:
        out.append([
            r.cell, r.arc, r.edge,
            f"{r.least:.4f} at {_at(*r.least_at)}", f"{r.greatest:.4f} at {_at(*r.greatest_at)}",
            BELOW_FLOOR if r.at_profile is None else f"{r.at_profile:.4f}",
            str(r.ratios),
            f"{r.below} (worst {r.below_worst_ps:.2f} ps)" if r.below else "0",
            f"{r.early:.6f}", f"{r.late:.6f}"])
    return out


def _path_rows(paths: Paths) -> list[list[str]]:
    out = []
    for c in paths.entries:
        lib = {"fresh": "fresh", "eol": "EOL", "fresh_derate": "fresh + derate Tcl",
               "kit": "kit's own"}[c.name]
        if c.gated:
            gate = f"{'within' if abs(c.worst_pct) <= paths.bound_pct else '**beyond**'}"
        else:
            gate = "figure"
        out.append([c.chain, c.point, _at(c.slew_ns, c.load_pf), c.name, lib, c.netlists,
                    f"{c.sta_ns['rise'] * 1e3:.3f}", f"{c.sta_ns['fall'] * 1e3:.3f}",
                    f"{c.ngspice_ns['rise'] * 1e3:.3f}", f"{c.ngspice_ns['fall'] * 1e3:.3f}",
                    f"{c.error_pct['rise']:+.2f}", f"{c.error_pct['fall']:+.2f}",
                    f"{c.worst_pct:+.2f} ({c.worst_edge})", gate])
    return out


def _kit_rows(paths: Paths) -> list[list[str]]:
    """Per chain and point, the fresh case's errors beside the kit case's."""
    of = {(c.chain, c.point, c.name): c for c in paths.entries}
    out = []
    for ch, info in paths.chains.items():
        for p in info["points"]:
            ours, kit = of[(ch, p, "fresh")], of[(ch, p, "kit")]
            out.append([ch, p, _at(ours.slew_ns, ours.load_pf),
                        f"{ours.error_pct['rise']:+.2f}", f"{ours.error_pct['fall']:+.2f}",
                        f"{kit.error_pct['rise']:+.2f}", f"{kit.error_pct['fall']:+.2f}"])
    return out


def _chain_lines(paths: Paths) -> list[str]:
    out = []
    for ch, info in paths.chains.items():
        edges = ", ".join(f"input {e} -> output {o}" for e, o in info["output_edge"].items())
        out.append(f"- {ch}: {' -> '.join(info['stages'])}; {edges}")
    for ch, cells in paths.not_run.items():
        out.append(f"- {ch}: not part of this run ({', '.join(_short(c) for c in cells)} not "
                   f"characterised)")
    return out


def libraries_of(rows: list[ArcDerate], build: Path, profile_name: str, corner: str, slew_ns: float,
                 load_pf: float) -> tuple[dict, dict, str]:
    """(fresh tables, aged tables, their two paths in words) of a corner, once each row of its derate
    CSV agrees with them at the given slew and load."""
    name = aged_name(profile_name, corner)
    fresh_lib = build / "lib" / "fresh" / f"{corner}.lib"
    eol_lib = build / "lib" / "eol" / f"{name}.lib"
    fresh = read_tables(_need_file(fresh_lib, "fresh Liberty"))
    aged = read_tables(_need_file(eol_lib, "EOL Liberty"))
    libs = f"{fresh_lib} and {eol_lib}"
    computed = library_derates(fresh, aged, list(dict.fromkeys(r.cell for r in rows)), slew_ns,
                               load_pf, fresh_lib, eol_lib)
    check_csv(rows, computed, build / "derate" / f"{name}.csv", eol_lib, libs)
    return fresh, aged, libs


def checked_rows(build: Path, profile_name: str, corner: str, slew_ns: float,
                 load_pf: float) -> tuple[Path, list[ArcDerate]]:
    """(CSV path, rows) of a corner's derate CSV, each row agreeing with its two Liberty files at the
    given slew and load."""
    csv_path = build / "derate" / f"{aged_name(profile_name, corner)}.csv"
    rows = read_derate_csv(csv_path)
    libraries_of(rows, build, profile_name, corner, slew_ns, load_pf)
    return csv_path, rows


def corner_rows(here: list[ArcDerate], there: list[ArcDerate]) -> list[list[str]]:
    """Per arc and edge of either corner: the ratio at the profile's point and the late derate at this
    corner and the other, and the late derates' difference (this minus the other)."""
    a = {(r.cell, r.arc, r.edge): r for r in here}
    b = {(r.cell, r.arc, r.edge): r for r in there}

    def ratio(r):
        return "-" if r is None else (BELOW_FLOOR if r.at_profile is None else f"{r.at_profile:.4f}")
    out = []
    for key in sorted(a.keys() | b.keys()):
        x, y = a.get(key), b.get(key)
        out.append([*key, ratio(x), ratio(y), "-" if x is None else f"{x.late:.6f}",
                    "-" if y is None else f"{y.late:.6f}",
                    "-" if x is None or y is None else f"{x.late - y.late:+.6f}"])
    return out


def write_derate_report(build: Path, profile_name: str, corner: str, out: Path, run: str,
                        against: tuple = ()) -> None:
    """Write the Markdown report `out` and `<out stem>_ratios.png` beside it; every figure must be found
    in the inputs, or this raises, naming the file, before anything is written. `against` names other
    timing corners of the profile whose derates the report sets beside this corner's."""
    run = _text(run, "run (words naming the command and date)")
    build, out = Path(build), Path(out)
    name = aged_name(profile_name, corner)
    csv_path = build / "derate" / f"{name}.csv"
    tcl_path = build / "derate" / f"{name}.tcl"
    paths_path = build / "paths" / f"{name}.json"
    fresh_lib = build / "lib" / "fresh" / f"{corner}.lib"
    eol_lib = build / "lib" / "eol" / f"{name}.lib"
    png = out.with_name(f"{out.stem}_ratios.png")

    rows = read_derate_csv(csv_path)
    library, tcl = read_tcl(tcl_path)
    check_tcl(tcl, rows, tcl_path, csv_path)
    fresh_library = library_name(fresh_lib)
    if library != fresh_library:
        raise ReportInputError(f"{tcl_path}: get_lib_cells names library {library}, but {fresh_lib} "
                               f"is library {fresh_library}")
    paths = read_paths(paths_path, corner, name)
    missing = sorted(set(paths.cells) - {cell for cell, _ in tcl})
    if missing:
        raise ReportInputError(f"{paths_path}: chain cells {missing} have no derate in {tcl_path}")
    fresh, aged, libs = libraries_of(rows, build, profile_name, corner, paths.slew_ns, paths.load_pf)
    points = {}
    for r in rows:
        arc, table = tuple(r.arc.split("->")), TABLE_OF[r.edge]
        points[(r.cell, r.arc, r.edge)] = point_ratios(
            fresh[r.cell][arc][table], aged[r.cell][arc][table], f"{libs}: {r.cell} {r.arc} {table}")

    others = {c: checked_rows(build, profile_name, c, paths.slew_ns, paths.load_pf) for c in against}

    # every figure is in hand: draw, then write
    write_histogram(points, tcl, png)

    off_grid = [r for r in rows if r.not_compared]
    md = [f"# Derates and timed paths, {name}: {run}", ""]
    md += _md_table(["run", "profile", "timing corner", "derate CSV", "derate Tcl", "timed paths",
                     "fresh Liberty", "EOL Liberty"],
                    [[run, profile_name, corner, f"`{csv_path}`", f"`{tcl_path}`", f"`{paths_path}`",
                      f"`{fresh_lib}`", f"`{eol_lib}`"]])

    md += ["", "## Derates per arc and output edge", "",
           f"Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) "
           f"at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is "
           f"at least max({FLOOR_PS:g} ps, {FLOOR_SLEW_SHARE * 100:g} % of the input slew); below "
           f"that floor, the number of points and the largest |aged - fresh|. The ratio at the "
           f"profile's slew and load {_at(paths.slew_ns, paths.load_pf)} is bilinear in both tables. "
           f"Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of "
           f"`{csv_path.name}` agrees with the same function (bondbreak.aging.derate) run again on "
           f"the two Liberty files at the timed paths' slew and load: the CSV belongs to these "
           f"libraries and this profile point.",
           ""]
    md += _md_table(["cell", "arc", "output edge", "least ratio", "greatest ratio",
                     f"ratio at {_at(paths.slew_ns, paths.load_pf)}", "points with a ratio",
                     "points below the floor", "early derate", "late derate"], _derate_rows(rows))
    md += ["", f"Aged points not on the fresh grid: "
           + ("; ".join(f"{r.cell} {r.arc} {r.edge}: {r.not_compared}" for r in off_grid)
              if off_grid else "none in any row") + ".",
           "", f"`{tcl_path.name}` holds {2 * len(tcl)} set_timing_derate lines on library "
           f"{library} (that of `{fresh_lib.name}`): per lib cell and output edge, -late is the "
           f"greatest late derate and -early the least early derate over the cell's arcs; each equals "
           f"the value the CSV gives. `set_timing_derate -cell_delay` on a lib cell scales the delay of "
           f"every timing arc of that cell in OpenSTA: combinational arcs and, of a three-state cell, "
           f"its three_state_enable and three_state_disable arcs alike; the arcs above are the ones "
           f"whose ratios set its value."]

    sdf_ps = max(abs(c.sta_ns[f"{e}_sdf"] - c.sta_ns[e]) * 1e3 for c in paths.entries for e in EDGES)
    gated = [c for c in paths.entries if c.gated]
    beyond = [c for c in gated if abs(c.worst_pct) > paths.bound_pct]
    top = max(gated, key=lambda c: abs(c.worst_pct))
    for other, (other_csv, other_rows) in others.items():
        md += ["", f"## The same ageing timed at {other}", "",
               f"The profile's shifts are the mission's, so both corners' EOL libraries carry the same "
               f"aged netlists and differ only in the corner they are timed at. Per arc and output edge: "
               f"the aged / fresh ratio at the profile's point {_at(paths.slew_ns, paths.load_pf)} and "
               f"the late derate here and at {other} (from `{other_csv}`, whose every figure agrees "
               f"with its two Liberty files at that point), and the difference of the late derates. A "
               f"dash marks an arc that only one corner holds.", ""]
        md += _md_table(["cell", "arc", "output edge", f"ratio at {corner}", f"ratio at {other}",
                         f"late derate at {corner}", f"late derate at {other}",
                         f"{corner} - {other}"], corner_rows(rows, other_rows))

    md += ["", "## Timed paths", "",
           f"From `{paths_path}`: each chain timed by OpenSTA with each library and simulated by ngspice "
           f"on the matching transistor netlists, at the profile's input slew and load "
           f"{_at(paths.slew_ns, paths.load_pf)} and at the four corners of the tables (smallest and "
           f"largest index_1 of the first stage's arc, index_2 of the last stage's arc). Error: "
           f"(STA - ngspice) / ngspice per input edge; worst: the error of larger magnitude. With the "
           f"SDF read back, OpenSTA's path delays differ from those below by at most {sdf_ps:.3f} ps.",
           "", "Chains (side inputs held at the constants that sensitise each stage):", ""]
    md += _chain_lines(paths)
    md += ["", f"Gated paths (fresh and eol): {len(gated)}, of which {len(beyond)} beyond "
           f"{paths.bound_pct:g} %; the worst {top.worst_pct:+.2f} % ({top.chain}, {top.point}, "
           f"{top.name}, {top.worst_edge} input).", ""]
    md += _md_table(["chain", "point", "slew, load", "case", "library", "ngspice on", "STA rise (ps)",
                     "STA fall (ps)", "ngspice rise (ps)", "ngspice fall (ps)", "error rise (%)",
                     "error fall (%)", "worst (%)", "gate"], _path_rows(paths))
    md += ["", f"The fresh and eol cases are an accuracy gate: worst error at most "
           f"{paths.bound_pct:g} % in magnitude. The fresh_derate case, the fresh library with "
           f"`{tcl_path.name}` against ngspice on the aged netlists, is reported as a figure and is not "
           f"claimed as a bound: set_timing_derate scales cell delays and does not scale slews. Rise "
           f"and fall name the input edge."]
    md += ["", "### The kit's tables on the same chains", "",
           "The kit case times each chain with the kit's own Liberty of this corner (OpenSTA, the same "
           "slews and loads) against the same ngspice run as the fresh case. It gates nothing. Where "
           "the kit's tables miss by about as much as ours, the miss is the NLDM model's; where only "
           "ours miss, it is ours.", ""]
    md += _md_table(["chain", "point", "slew, load", "ours rise (%)", "ours fall (%)", "kit rise (%)",
                     "kit fall (%)"], _kit_rows(paths))

    md += ["", "## Aged / fresh, every point above the floor", "",
           "From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid "
           "with their point counts in the legend; the dashed lines are each cell's late derate for "
           "that edge, as written to the Tcl.", "", f"![aged / fresh per point]({png.name})", ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
