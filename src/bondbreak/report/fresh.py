from __future__ import annotations

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..char.grid import ARC_PCT, ARC_PS
from .inputs import ReportInputError, _count, _csv_rows, _float_field, _get, _md_table, _number, \
    _read_json, _text

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# signoff's quantity/edge in an arcs item name -> Liberty table name
SIGNOFF_TABLE = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                 ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
# kit median error bounds, per netlist kind
KIT_MEDIAN_BOUND_EXTRACTED_PCT = 10.0
KIT_MEDIAN_BOUND_PLAIN_PCT = 25.0
EXTRACTED, PLAIN = "extracted", "plain"     # signoff's words in the figure and the reference item name
KIT_MEDIAN_BOUND_PCT = {EXTRACTED: KIT_MEDIAN_BOUND_EXTRACTED_PCT, PLAIN: KIT_MEDIAN_BOUND_PLAIN_PCT}
NETLIST_WORDS = {EXTRACTED: "the kit layouts extracted by `signoff extract` (C only)",
                 PLAIN: "the kit's plain netlists"}
CSV_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
HIST_RANGE_PCT = 60.0         # histogram x range is +-this; entries beyond it are drawn in the end bins
HIST_BIN_PCT = 2.5
FIGSIZE_IN = (8.0, 6.0)
DPI = 100


@dataclass(frozen=True)
class ArcError:
    table: str          # Liberty table name
    cell: str
    arc: str            # signoff's arc name, e.g. A-Y
    between: bool       # True: a point between grid points; False: a grid point
    table_ps: float
    ngspice_ps: float   # the slowest (largest) of signoff's values, one per side state
    status: str
    name: str           # signoff's item name

    @property
    def error_ps(self) -> float:
        return abs(self.table_ps - self.ngspice_ps)

    @property
    def error_pct(self) -> float:
        return self.error_ps / abs(self.ngspice_ps) * 100

    @property
    def bound_ps(self) -> float:
        return max(ARC_PCT / 100 * abs(self.ngspice_ps), ARC_PS)

    @property
    def of_bound(self) -> float:
        return self.error_ps / self.bound_ps


# READING

def arc_errors(report: dict, corner: str, where: str) -> list[ArcError]:
    """Every delay and slew item of signoff's arcs check at `corner`; capacitance items are not tables."""
    arcs = _get(_get(report, "checks", where), "arcs", f"{where}: checks")
    items = _get(arcs, "items", f"{where}: checks.arcs")
    if not isinstance(items, list):
        raise ReportInputError(f"{where}: checks.arcs.items is not a list")
    out = []
    for i, item in enumerate(items):
        at = f"{where}: checks.arcs.items[{i}]"
        name = _text(_get(item, "name", at), f"{at}.name")
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportInputError(f"{at}: cannot read item name {name!r}")
        cell, item_corner, quantity = parts[:3]
        if item_corner != corner:
            continue
        if quantity == "capacitance":
            continue
        if quantity not in ("delay", "slew") or len(parts) not in (5, 6) or \
                (len(parts) == 6 and parts[5] != "between"):
            raise ReportInputError(f"{at}: cannot read item name {name!r}")
        arc, edge = parts[3], parts[4]
        if (quantity, edge) not in SIGNOFF_TABLE:
            raise ReportInputError(f"{at}: edge {edge!r} in {name!r} is neither rise nor fall")
        table_ps = _number(_get(item, "table_ps", at), f"{at}.table_ps")
        ngspice = _get(item, "ngspice_ps", at)
        if not isinstance(ngspice, list) or not ngspice:
            raise ReportInputError(f"{at}.ngspice_ps: {ngspice!r} is not a non-empty list")
        values = [_number(v, f"{at}.ngspice_ps[{j}]") for j, v in enumerate(ngspice)]
        # one value per side state that gives the edge; a table point is the slowest of them (the
        # largest delay or slew), which is what signoff judges it against
        slowest = max(values)
        if slowest == 0:
            raise ReportInputError(f"{at}: ngspice value is 0 ps, so no error in % can be given")
        out.append(ArcError(SIGNOFF_TABLE[(quantity, edge)], cell, arc, len(parts) == 6, table_ps,
                            slowest, _text(_get(item, "status", at), f"{at}.status"), name))
    if not out:
        raise ReportInputError(f"{where}: checks.arcs has no delay or slew item at corner {corner}")
    return out


def worst_arcs(errors: list[ArcError], where: str) -> dict[str, ArcError]:
    """Per Liberty table, the item with the largest error as a share of the arc bound."""
    worst = {}
    for t in TABLES:
        mine = [e for e in errors if e.table == t]
        if not mine:
            raise ReportInputError(f"{where}: checks.arcs has no {t} item")
        worst[t] = max(mine, key=lambda e: e.of_bound)
    return worst


def worst_arcs_per_cell(errors: list[ArcError]) -> dict[tuple, ArcError]:
    """Per (cell, Liberty table), the item with the largest error as a share of the arc bound."""
    worst = {}
    for e in errors:
        key = (e.cell, e.table)
        if key not in worst or e.of_bound > worst[key].of_bound:
            worst[key] = e
    return worst


def slowest_state_rows(summary: dict, where: str) -> list[list[str]]:
    """Per cell, arc and table: the side state (and input edge) slowest at the most grid points,
    with its count, and how many states were slowest somewhere."""
    rows = []
    for cell, c in _get(summary, "cells", where).items():
        if c.get("error") is not None:
            continue
        for i, a in enumerate(_get(c, "arcs", f"{where}: cells.{cell}")):
            at = f"{where}: cells.{cell}.arcs[{i}]"
            states = _get(a, "slowest_states", at)
            if not isinstance(states, dict) or not states:
                raise ReportInputError(f"{at}: slowest_states is empty or not an object")
            for table, counts in states.items():
                if table not in TABLES or not isinstance(counts, dict) or not counts:
                    raise ReportInputError(f"{at}.slowest_states: {table!r} -> {counts!r} is not a "
                                           f"Liberty table with counts")
                n = {k: _count(v, f"{at}.slowest_states.{table}.{k}") for k, v in counts.items()}
                top = max(n.items(), key=lambda kv: (kv[1], -list(n).index(kv[0])))
                rows.append([cell, _text(_get(a, "arc", at), f"{at}.arc"),
                             _text(_get(a, "sense", at), f"{at}.sense"), table, top[0],
                             f"{top[1]} of {sum(n.values())}", str(len(n))])
    return rows


@dataclass(frozen=True)
class KitEntry:
    cell: str
    table: str
    own_ps: float
    kit_ps: float

    @property
    def abs_rel_pct(self) -> float:
        return abs(self.own_ps - self.kit_ps) / abs(self.kit_ps) * 100

    @property
    def rel_pct(self) -> float:
        return (self.own_ps - self.kit_ps) / self.kit_ps * 100


def read_kit_reference(path: Path) -> list[KitEntry]:
    """Rows of signoff's reference CSV; any row that cannot be read raises, naming file and line."""
    entries = []
    for at, rec in _csv_rows(path, "kit reference CSV", CSV_COLUMNS):
        if rec["table"] not in TABLES:
            raise ReportInputError(f"{at}: table {rec['table']!r} is not one of {', '.join(TABLES)}")
        if not rec["cell"]:
            raise ReportInputError(f"{at}: no cell")
        own_ps, kit_ps = (_float_field(rec[col], f"{at}: {col}") for col in ("own_ps", "kit_ps"))
        if kit_ps == 0:
            raise ReportInputError(f"{at}: kit_ps is 0, so no relative error can be given")
        entries.append(KitEntry(rec["cell"], rec["table"], own_ps, kit_ps))
    if not entries:
        raise ReportInputError(f"{path}: no rows")
    return entries


def kit_medians_pct(entries: list[KitEntry], where: str) -> dict[str, float]:
    """Median of |own_ps - kit_ps| / |kit_ps| in %, per Liberty table and over all ('all')."""
    out = {}
    for t in TABLES:
        mine = [e.abs_rel_pct for e in entries if e.table == t]
        if not mine:
            raise ReportInputError(f"{where}: no {t} rows")
        out[t] = statistics.median(mine)
    out["all"] = statistics.median(e.abs_rel_pct for e in entries)
    return out


def kit_medians_per_cell_pct(entries: list[KitEntry], where: str) -> dict[str, dict[str, float]]:
    """Per cell (sorted by name), kit_medians_pct of that cell's entries alone."""
    return {c: kit_medians_pct([e for e in entries if e.cell == c], f"{where}: cell {c}")
            for c in sorted({e.cell for e in entries})}


def netlist_kind(report: dict, corner: str, where: str) -> tuple[str, str, float]:
    """(kind, figure name, kit median %) from signoff's figures, which must hold exactly one of
    kit_median_error_CORNER_extracted_pct and kit_median_error_CORNER_plain_pct."""
    figures = _get(report, "figures", where)
    if not isinstance(figures, dict):
        raise ReportInputError(f"{where}: figures is not an object")
    keys = {kind: f"kit_median_error_{corner}_{kind}_pct" for kind in (EXTRACTED, PLAIN)}
    present = [kind for kind, key in keys.items() if key in figures]
    if len(present) != 1:
        raise ReportInputError(f"{where}: figures holds {len(present)} of {keys[EXTRACTED]} and "
                               f"{keys[PLAIN]}, not exactly one, so the netlist kind is unknown")
    kind = present[0]
    return kind, keys[kind], _number(figures[keys[kind]], f"{where}: figures.{keys[kind]}")


def summary_netlist_kind(summary: dict, where: str) -> tuple[str, str | None]:
    """(kind, the summary's "netlist"): null is the kit's plain netlist, a path template is extracted."""
    netlist = _get(summary, "netlist", where)
    if netlist is None:
        return PLAIN, None
    return EXTRACTED, _text(netlist, f"{where}: netlist (a path template, or null for the kit's)")


_FENCE = re.compile(r" {0,3}(`{3,}|~{3,})")
_HEADING = re.compile(r" {0,3}#{1,6}(\s|$)")


def read_findings(path: Path) -> str:
    """The findings file's text verbatim, but for its #-headings, each demoted by one level (outside
    fenced code); a missing or empty file raises."""
    if not path.is_file():
        raise ReportInputError(f"findings file {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as e:
        raise ReportInputError(f"findings file {path} is not UTF-8 text: {e}") from e
    if not text.strip():
        raise ReportInputError(f"findings file {path} is empty")
    lines, fence = [], None
    for line in text.rstrip("\n").split("\n"):
        m = _FENCE.match(line)
        if fence is not None:
            if m and m.group(1)[0] == fence[0] and len(m.group(1)) >= len(fence):
                fence = None
        elif m:
            fence = m.group(1)
        elif _HEADING.match(line):
            line = line.replace("#", "##", 1)
        lines.append(line)
    return "\n".join(lines)


# HISTOGRAM

def write_histogram(entries: list[KitEntry], png: Path) -> dict[str, int]:
    """(own - kit) / kit in % per entry, one panel per Liberty table; returns, per table, how many
    entries lie beyond +-HIST_RANGE_PCT (drawn in the end bins)."""
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=FIGSIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(2, 2, sharex=True).ravel()
    edges = np.arange(-HIST_RANGE_PCT, HIST_RANGE_PCT + HIST_BIN_PCT / 2, HIST_BIN_PCT)
    beyond = {}
    for ax, t in zip(axes, TABLES):
        rel = np.array([e.rel_pct for e in entries if e.table == t])
        beyond[t] = int(np.count_nonzero(np.abs(rel) > HIST_RANGE_PCT))
        ax.hist(np.clip(rel, -HIST_RANGE_PCT, HIST_RANGE_PCT), bins=edges, color="tab:blue")
        ax.axvline(0.0, color="black", linewidth=0.8)
        title = f"{t}: {len(rel)} entries"
        if beyond[t]:
            title += f", {beyond[t]} beyond ±{HIST_RANGE_PCT:g} % in end bins"
        ax.set_title(title, fontsize=9)
        ax.set_ylabel("entries")
        ax.grid(True, alpha=0.3)
    for ax in axes[2:]:
        ax.set_xlabel("own vs kit table (%)")
        ax.tick_params(labelbottom=True)
    fig.suptitle("(own - kit) / kit per table entry", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})
    return beyond


# REPORT

def _cell_rows(summary: dict, where: str) -> tuple[list[list[str]], set[str]]:
    """Rows per arc of every cell in the summary, and the set of cells without an error."""
    cells = _get(summary, "cells", where)
    if not isinstance(cells, dict) or not cells:
        raise ReportInputError(f"{where}: 'cells' is empty or not an object")
    rows, good = [], set()
    for cell, c in cells.items():
        at = f"{where}: cells.{cell}"
        error = _get(c, "error", at)
        arcs = _get(c, "arcs", at)
        if error is not None:
            # a cell with an error is left out of the Liberty; its error is its figure here
            rows.append([cell] + ["left out"] * 6 + [_text(error, f"{at}.error")])
            continue
        good.add(cell)
        if not isinstance(arcs, list) or not arcs:
            raise ReportInputError(f"{at}: no arcs, and no error")
        cap = _get(c, "capacitance_pf", at)
        for i, a in enumerate(arcs):
            aat = f"{at}.arcs[{i}]"
            arc = _text(_get(a, "arc", aat), f"{aat}.arc")
            related = arc.split("->")[0]
            grid = _get(a, "grid", aat)
            if not isinstance(grid, list) or len(grid) != 2:
                raise ReportInputError(f"{aat}.grid: {grid!r} is not [index_1, index_2] sizes")
            n1, n2 = (_count(g, f"{aat}.grid") for g in grid)
            index_1 = _get(a, "index_1", aat)
            if not isinstance(index_1, list) or not index_1:
                raise ReportInputError(f"{aat}.index_1: {index_1!r} is not the slew axis (ns)")
            index_1 = [_number(x, f"{aat}.index_1[{j}]") for j, x in enumerate(index_1)]
            if len(index_1) != n1:
                raise ReportInputError(f"{aat}: index_1 has {len(index_1)} points, grid says {n1}")
            refinements = _count(_get(a, "refinements", aat), f"{aat}.refinements")
            probe = _get(a, "probe_worst", aat)
            if not isinstance(probe, dict) or not probe:
                raise ReportInputError(f"{aat}: probe_worst is empty")
            worst_t, worst = max(probe.items(), key=lambda kv: _number(
                _get(kv[1], "of_bound", f"{aat}.probe_worst.{kv[0]}"), f"{aat}.probe_worst.{kv[0]}"))
            pat = f"{aat}.probe_worst.{worst_t}"
            err_ps = _number(_get(worst, "error_ps", pat), f"{pat}.error_ps")
            of_bound = _number(_get(worst, "of_bound", pat), f"{pat}.of_bound")
            pin_cap = _get(cap, related, f"{at}.capacitance_pf")
            rise_ff = _number(_get(pin_cap, "rise", f"{at}.capacitance_pf.{related}"),
                              f"{at}.capacitance_pf.{related}.rise") * 1e3
            fall_ff = _number(_get(pin_cap, "fall", f"{at}.capacitance_pf.{related}"),
                              f"{at}.capacitance_pf.{related}.fall") * 1e3
            rows.append([cell, arc, f"{n1} x {n2}", ", ".join(f"{x:.4g}" for x in index_1),
                         str(refinements),
                         f"{of_bound:.3f} ({worst_t}, {err_ps:.2f} ps)",
                         f"{related}: {rise_ff:.3f} / {fall_ff:.3f}", error or "none"])
    return rows, good


def _same_cells(cells: set[str], good: set[str], what: str, summary_path: Path) -> None:
    if cells != good:
        raise ReportInputError(
            f"{what} and {summary_path} name different cells: only in {what}: "
            f"{sorted(cells - good) or 'none'}; characterised without error only in the summary: "
            f"{sorted(good - cells) or 'none'}")


def write_fresh_report(signoff_dir: Path, summary: Path, out: Path, corner: str, run: str,
                       findings: Path | None = None) -> None:
    """Write the Markdown report `out` and `<out stem>_errors.png` beside it, ending with the findings
    file's text if one is given. The inputs are signoff's report.json and models/reference.CORNER.csv
    in `signoff_dir`, and `bondbreak char`'s summary.json; every figure must be found in them, or this
    raises before anything is written."""
    run = _text(run, "run (words naming the command and date)")
    findings_md = None if findings is None else read_findings(Path(findings))
    report_path = Path(signoff_dir) / "report.json"
    csv_path = Path(signoff_dir) / "models" / f"reference.{corner}.csv"
    summary = Path(summary)
    out = Path(out)
    png = out.with_name(f"{out.stem}_errors.png")

    report = _read_json(report_path, "signoff report")
    verdict = _text(_get(report, "verdict", str(report_path)), f"{report_path}: verdict")
    errors = arc_errors(report, corner, str(report_path))
    worst = worst_arcs(errors, str(report_path))
    kind, fig_key, kit_median_pct = netlist_kind(report, corner, str(report_path))
    ref_name = f"{corner}/{kind}"
    reference = _get(_get(report, "checks", str(report_path)), "reference", f"{report_path}: checks")
    ref_items = _get(reference, "items", f"{report_path}: checks.reference")
    if not isinstance(ref_items, list):
        raise ReportInputError(f"{report_path}: checks.reference.items is not a list")
    ref_item = [r for r in ref_items if isinstance(r, dict) and r.get("name") == ref_name]
    if len(ref_item) != 1:
        raise ReportInputError(f"{report_path}: checks.reference has {len(ref_item)} items named "
                               f"{ref_name}, not 1")
    ref_text = _text(_get(ref_item[0], "text", "reference item"), f"{report_path}: reference text")
    ref_status = _text(_get(ref_item[0], "status", "reference item"), f"{report_path}: reference status")

    entries = read_kit_reference(csv_path)
    medians = kit_medians_pct(entries, str(csv_path))
    cell_medians = kit_medians_per_cell_pct(entries, str(csv_path))

    s = _read_json(summary, "characterisation summary")
    s_corner = _text(_get(s, "corner", str(summary)), f"{summary}: corner")
    if s_corner != corner:
        raise ReportInputError(f"{summary} is for corner {s_corner}, not {corner}")
    s_kind, s_netlist = summary_netlist_kind(s, str(summary))
    if s_kind != kind:
        raise ReportInputError(
            f"{summary} has netlist {s_netlist!r} ({NETLIST_WORDS[s_kind]}) but {report_path} judges "
            f"{NETLIST_WORDS[kind]} ({fig_key})")
    command = _text(_get(s, "command", str(summary)), f"{summary}: command")
    # the figures of the run that simulated (a replay from the cache names it in simulating_run)
    run_s, where = (s["simulating_run"], f"{summary}: simulating_run") if "simulating_run" in s \
        else (s, str(summary))
    wall_s = _number(_get(run_s, "wall_s", where), f"{where}: wall_s")
    sessions = _count(_get(run_s, "sessions", where), f"{where}: sessions")
    simulated = _count(_get(run_s, "simulated", where), f"{where}: simulated")
    cell_rows, good = _cell_rows(s, str(summary))
    _same_cells({e.cell for e in errors}, good, f"{report_path} (checks.arcs)", summary)
    _same_cells({e.cell for e in entries}, good, str(csv_path), summary)

    # every figure is in hand: draw, then write
    beyond = write_histogram(entries, png)

    md = [f"# Fresh library {corner}: {run}; sign-off verdict {verdict}", ""]
    md += _md_table(["run", "corner", "sign-off report", "verdict"],
                    [[run, corner, f"`{report_path}`", f"**{verdict}**"]])

    md += ["", "## Tables against ngspice", "",
           f"Signoff's arcs check ({len(errors)} table items at {corner}) compares the Liberty table "
           f"with a direct ngspice run at a grid point and at a point between grid points. Error is "
           f"|table - ngspice|; bound is {ARC_PCT:g} % of the ngspice value or {ARC_PS:g} ps, "
           f"whichever is larger. Per table, the item with the largest error as a share of the bound:",
           ""]
    rows = []
    for t in TABLES:
        w = worst[t]
        n = sum(e.table == t for e in errors)
        n_fail = sum(e.table == t and e.status != "pass" for e in errors)
        rows.append([t, f"{n} ({n_fail} not pass)", w.cell, w.arc,
                     "between points" if w.between else "on the grid",
                     f"{w.table_ps:.2f}", f"{w.ngspice_ps:.2f}", f"{w.error_ps:.2f}",
                     f"{w.error_pct:.2f}", f"{w.bound_ps:.2f}", f"{w.of_bound:.3f}", w.status])
    md += _md_table(["table", "items", "cell", "arc", "point", "table (ps)", "ngspice (ps)",
                     "error (ps)", "error (%)", "bound (ps)", "error / bound", "status"], rows)

    md += ["", "Per cell and table, the item with the largest error as a share of the bound:", ""]
    rows = []
    for (c, t), w in sorted(worst_arcs_per_cell(errors).items(),
                            key=lambda kv: (kv[0][0], TABLES.index(kv[0][1]))):
        rows.append([c, t, w.arc, "between points" if w.between else "on the grid",
                     f"{w.error_ps:.2f}", f"{w.error_pct:.2f}", f"{w.of_bound:.3f}", w.status])
    md += _md_table(["cell", "table", "arc", "point", "error (ps)", "error (%)", "error / bound",
                     "status"], rows)

    md += ["", "## Kit reference", "",
           f"The own tables are characterised on {NETLIST_WORDS[kind]}. "
           f"Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives "
           f"{kit_median_pct:.3f} % ({fig_key}; the specification's bound for {kind} netlists is "
           f"{KIT_MEDIAN_BOUND_PCT[kind]:g} %); signoff's item {ref_name} is {ref_status}: "
           f"\"{ref_text}\".",
           "",
           f"The medians below, per cell and Liberty table, are computed here from `{csv_path}` "
           f"({len(entries)} rows); the last row is over all cells. The overall figure above is "
           f"signoff's.",
           ""]
    rows = [[c, str(sum(e.cell == c for e in entries))] + [f"{m[t]:.3f}" for t in TABLES]
            + [f"{m['all']:.3f}"] for c, m in cell_medians.items()]
    rows.append(["all cells", str(len(entries))] + [f"{medians[t]:.3f}" for t in TABLES]
                + [f"{medians['all']:.3f}"])
    md += _md_table(["cell", "entries"] + [f"{t} (%)" for t in TABLES] + ["all four (%)"], rows)

    md += ["", "## Cells", "",
           "Grid is index_1 (slew) x index_2 (load) points; index_1 is the slew axis in ns after the "
           "probe, as the Liberty tables hold it; refinements is the number of rounds in "
           "which the between-point probe split slew intervals (each round adds one index_1 row per "
           "interval split, and one index_2 column per load interval of a cell that still missed in "
           "a slew interval an earlier round made); probe worst is the largest probe error as a share of the bound, "
           "with its table and error; pin capacitance is rise / fall of the arc's related pin.",
           ""]
    md += _md_table(["cell", "arc", "grid", "index_1 (ns)", "refinements", "probe worst / bound",
                     "pin capacitance (fF)", "cell error"], cell_rows)

    md += ["", "## Slowest side state", "",
           "Each table point is the slowest of the sessions (side state and input edge) that give "
           "its output edge. Per arc and table: the session slowest at the most grid points, at how "
           "many of them, and how many sessions were slowest somewhere (from the summary).", ""]
    md += _md_table(["cell", "arc", "sense", "table", "slowest session", "grid points", "sessions slowest somewhere"],
                    slowest_state_rows(s, str(summary)))

    md += ["", "## Characterisation run", ""]
    md += _md_table(["command", "netlist", "ngspice sessions", "simulated (the rest from the cache)",
                     "wall time (s)"],
                    [[f"`{command}`",
                      f"`{s_netlist}`" if s_netlist is not None else "null (the kit's plain netlist)",
                      str(sessions), str(simulated), f"{wall_s:.1f}"]])

    n_beyond = sum(beyond.values())
    md += ["", "## Own vs kit, per entry", "",
           f"(own_ps - kit_ps) / kit_ps in % for each row of `{csv_path.name}`, one panel per table; "
           + (f"{n_beyond} entries beyond ±{HIST_RANGE_PCT:g} % are drawn in the end bins "
              f"({', '.join(f'{t}: {k}' for t, k in beyond.items() if k)})."
              if n_beyond else f"no entry lies beyond ±{HIST_RANGE_PCT:g} %."),
           "", f"![own vs kit table (%)]({png.name})", ""]
    if findings_md is not None:
        md += ["## Findings", "", findings_md, ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
