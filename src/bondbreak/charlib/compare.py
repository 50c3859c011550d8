from __future__ import annotations

import json
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..char.cell import Table
from ..liberty import reader
from .config import RAMP_SHARE

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXIS_REL = 1e-6          # axes agree when every value does to this share (CharLib prints repr())
HIST_EDGES = (-math.inf, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, math.inf)  # %, per table kind


class CompareError(ValueError):
    pass


@dataclass
class Point:
    slew_ns: float
    load_pf: float
    ours: float
    theirs: float
    kit: float

    @property
    def diff(self) -> float:
        """(ours - CharLib) / CharLib."""
        return (self.ours - self.theirs) / self.theirs


@dataclass
class Compared:
    cell: str
    related: str
    pin: str                  # the output pin
    table: str
    ours_key: tuple           # the group of ours it is compared with
    points: list = field(default_factory=list)


@dataclass
class Result:
    compared: list            # of Compared
    extra: list               # our (cell, related, pin-with-suffix, table) that CharLib does not write
    caps: list                # (cell, pin, ours_pf, theirs_pf)


def worst(values) -> float:
    """The value of largest magnitude, its sign kept; on a tie, the first."""
    values = list(values)
    if not values:
        raise CompareError("no value to take the worst of")
    best = values[0]
    for v in values[1:]:
        if not math.isfinite(v):
            raise CompareError(f"a difference is not a number: {v}")
        if abs(v) > abs(best):
            best = v
    if not math.isfinite(best):
        raise CompareError(f"a difference is not a number: {best}")
    return best


def median(values) -> float:
    values = list(values)
    if not values:
        raise CompareError("no value to take the median of")
    return statistics.median(values)


def histogram(values_pct, edges=HIST_EDGES) -> list:
    """Counts of values in [edge_i, edge_i+1), the last bin closed above only by +inf."""
    counts = [0] * (len(edges) - 1)
    for v in values_pct:
        for i in range(len(edges) - 1):
            if edges[i] <= v < edges[i + 1]:
                counts[i] += 1
                break
        else:
            raise CompareError(f"{v} falls in no bin")
    return counts


def _same_axis(a, b) -> bool:
    return len(a) == len(b) and all(abs(x - y) <= AXIS_REL * max(abs(x), abs(y)) for x, y in zip(a, b))


def read_charlib(path: Path) -> dict:
    """CharLib's tables by our cell names (lower case), index_1 relabelled to the 20-80 % time.
    CharLib's index_1 is the slew of its whole rail-to-rail ramp, so it is taken times RAMP_SHARE."""
    out = {}
    for cname, arcs in reader.read_tables(path).items():
        out[cname.lower()] = {key: {name: Table([x * RAMP_SHARE for x in t.index_1], list(t.index_2),
                                                t.values)
                                    for name, t in tables.items()}
                              for key, tables in arcs.items()}
    return out


def read_kit_cells(kit_liberty: Path, cells: list) -> dict:
    """The kit's tables of `cells`, each cell's group cut from the kit file and read alone."""
    text = Path(kit_liberty).read_text()
    parts = []
    for cell in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
        if not m:
            raise CompareError(f"{kit_liberty}: no cell {cell}")
        depth, i = 0, text.index("{", m.start())
        for j in range(i, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                parts.append(text[m.start(): j + 1])
                break
        else:
            raise CompareError(f"{kit_liberty}: cell {cell} is not closed")
    return reader.read_tables_text("library (kit_cells) {\n" + "\n".join(parts) + "\n}\n",
                                   f"{kit_liberty} (cells {', '.join(cells)})")


def pin_capacitances(path: Path) -> dict:
    """cell (lower case) -> input pin -> `capacitance` (pF)."""
    lib = reader.parse(path)
    out = {}
    for cell in lib.get_groups("cell"):
        pins = out.setdefault(str(cell.args[0]).strip('"').lower(), {})
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            value = pin["capacitance"]
            if value is None:
                raise CompareError(f"{path}: {cell.args[0]} pin {pin.args[0]} has no capacitance")
            pins[str(pin.args[0]).strip('"')] = float(value)
    return out


def _candidates(ours_cell: dict, related: str, pin: str) -> list:
    """Our unconditional groups of (related, pin): the plain one, or the two split by sense."""
    plain = (related, pin)
    if plain in ours_cell:
        return [plain]
    split = [(related, f"{pin}[{s}]") for s in reader.SPLIT_SENSES]
    return [k for k in split if k in ours_cell]


def match(ours_cell: dict, cell: str, related: str, pin: str, table: str) -> tuple:
    """Our group key for CharLib's (related, pin) table `table`. CharLib writes one group per input
    pin and no `when`, keeping per output edge the side state of the largest mean delay; ours is
    our unconditional group of the pin, each point its slowest side state. Where we hold two, split
    by sense (mux2i's S), CharLib's own rule picks the one of the larger mean cell_rise (cell_fall)."""
    keys = _candidates(ours_cell, related, pin)
    if not keys:
        raise CompareError(f"{cell} {related}->{pin}: CharLib writes this arc and we do not")
    edge = "rise" if "rise" in table else "fall"
    delay = f"cell_{edge}"
    for k in keys:
        if table not in ours_cell[k] or delay not in ours_cell[k]:
            raise CompareError(f"{cell} {related}->{k[1]}: CharLib writes {table} and we do not")
    if len(keys) == 1:
        return keys[0]

    def mean(k):
        vals = [v for row in ours_cell[k][delay].values for v in row]
        return sum(vals) / len(vals)
    a, b = keys
    return a if mean(a) >= mean(b) else b


def compare(ours_path: Path, theirs_path: Path, kit_liberty: Path, cells: list) -> Result:
    """Every table CharLib writes beside ours and the kit's on the same axes, or CompareError naming
    it; our tables that CharLib does not write are listed in `extra`."""
    ours = reader.read_tables(ours_path)
    theirs = read_charlib(theirs_path)
    kit = read_kit_cells(kit_liberty, cells)
    missing = [c for c in cells if c not in theirs]
    if missing:
        raise CompareError(f"{theirs_path}: CharLib wrote no {', '.join(missing)}")
    compared, used = [], set()
    for cell in cells:
        if cell not in ours:
            raise CompareError(f"{ours_path}: no cell {cell}")
        for (related, pin), tables in sorted(theirs[cell].items()):
            for name in TABLES:
                if name not in tables:
                    continue
                key = match(ours[cell], cell, related, pin, name)
                mine, their = ours[cell][key][name], tables[name]
                if not (_same_axis(mine.index_1, their.index_1)
                        and _same_axis(mine.index_2, their.index_2)):
                    raise CompareError(
                        f"{cell} {related}->{pin} {name}: axes differ: ours {mine.index_1} x "
                        f"{mine.index_2}, CharLib's (index_1 x {RAMP_SHARE}) {their.index_1} x "
                        f"{their.index_2}")
                kit_tables = kit.get(cell, {}).get(key)
                if kit_tables is None or name not in kit_tables:
                    raise CompareError(f"{cell} {related}->{key[1]} {name}: the kit has no such table")
                kt = kit_tables[name]
                if not (_same_axis(mine.index_1, kt.index_1) and _same_axis(mine.index_2, kt.index_2)):
                    raise CompareError(f"{cell} {related}->{key[1]} {name}: the kit's axes differ")
                c = Compared(cell, related, pin, name, key)
                for r, s in enumerate(mine.index_1):
                    for k, l in enumerate(mine.index_2):
                        c.points.append(Point(s, l, mine.values[r][k], their.values[r][k],
                                              kt.values[r][k]))
                compared.append(c)
                used.add((cell, key, name))
    extra = [(cell, key[0], key[1], name) for cell in cells for key, tables in sorted(ours[cell].items())
             for name in sorted(tables) if (cell, key, name) not in used]
    caps_o, caps_t = pin_capacitances(ours_path), pin_capacitances(theirs_path)
    caps = []
    for cell in cells:
        for pin, theirs_pf in sorted(caps_t.get(cell, {}).items()):
            if pin not in caps_o.get(cell, {}):
                raise CompareError(f"{cell} pin {pin}: CharLib writes its capacitance and we do not")
            caps.append((cell, pin, caps_o[cell][pin], theirs_pf))
    return Result(compared, extra, caps)


# CHARLIB'S DECKS
_UNIT = {"": 1.0, "s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _seconds(word: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(fs|ps|ns|us|ms|s)?", word)
    if not m:
        raise CompareError(f"unreadable time '{word}'")
    return float(m.group(1)) * _UNIT[m.group(2) or ""]


def ramp_of(deck: str):
    """(start, end) in s of the input ramp of a CharLib delay deck (`Vin vin 0 PWL(...)`), or None
    for a deck without one."""
    m = re.search(r"^Vin\s+vin\s+0\s+PWL\(([^)]*)\)", deck, re.M | re.I)
    if not m:
        return None
    words = m.group(1).split()
    if len(words) != 8:
        raise CompareError(f"CharLib's ramp has {len(words) // 2} points, not 4: {m.group(0)}")
    times = [_seconds(w) for w in words[0::2]]
    return times[1], times[2]


def floating_nodes(deck: str) -> list:
    """Instance lines of a deck that tie a port to one of CharLib's floating nodes (`wfloat...`)."""
    return [l for l in deck.splitlines() if l[:1] in "Xx" and re.search(r"\bwfloat\w*", l)]


def check_decks(folder: Path, kit_index_1: list) -> dict:
    """Every deck CharLib ran: none with a floating node, every DUT through a well-tying wrapper, and
    each delay deck's ramp 0.6 of which is one of the kit's index_1 values, starting at t = its
    length (CharLib's ramp runs from slew to 2 slew). Raises on the first that is not so."""
    decks = sorted(Path(folder).glob("*/deck.sp"))
    if not decks:
        raise CompareError(f"{folder}: no CharLib deck")
    delay_decks, ramps = 0, set()
    for path in decks:
        text = path.read_text()
        bad = floating_nodes(text)
        if bad:
            raise CompareError(f"{path}: a port on a floating node: {bad[0]}")
        dut = [l for l in text.splitlines() if l.lower().startswith("xdut")]
        if len(dut) != 1 or not dut[0].split()[-1].lower().endswith("_wells_tied"):
            raise CompareError(f"{path}: the cell is not instantiated through its well-tying wrapper")
        ramp = ramp_of(text)
        if ramp is None:
            continue
        delay_decks += 1
        start, end = ramp
        length = end - start
        if abs(start - length) > 1e-6 * length:
            raise CompareError(f"{path}: the ramp starts at {start} s, not at its length {length} s")
        ours_ns = length * RAMP_SHARE * 1e9
        if not any(abs(ours_ns - x) <= AXIS_REL * x for x in kit_index_1):
            raise CompareError(f"{path}: 0.6 of the ramp is {ours_ns} ns, no kit index_1 value")
        ramps.add(round(ours_ns, 9))
    return {"decks": len(decks), "delay_decks": delay_decks, "ramps_ns": sorted(ramps)}


# RUN TIMES
def read_time(path: Path) -> dict:
    """/usr/bin/time -f "%e %U %S": wall, user and system seconds; a run that failed fails."""
    try:
        lines = [l for l in Path(path).read_text().splitlines() if l.strip()]
    except OSError as err:
        raise CompareError(f"{path}: cannot read: {err.strerror}") from err
    if len(lines) != 1:
        raise CompareError(f"{path}: not one line of wall, user and system time: {lines}")
    try:
        wall, user, system = (float(x) for x in lines[0].split())
    except ValueError:
        raise CompareError(f"{path}: unreadable: '{lines[0]}'") from None
    return {"wall_s": wall, "cpu_s": user + system}


# REPORT
def _pct(x: float) -> str:
    return f"{100 * x:+.2f} %"


def _abs_pct(x: float) -> str:
    return f"{100 * x:.2f} %"


def kit_error(values) -> float:
    """The median of |tool - kit| / kit."""
    return median(abs(v - k) / k for v, k in values)


def largest(result: Result, n: int = 3) -> list:
    """The `n` compared tables with the largest worst difference, each with its worst point:
    (Compared, Point), largest first; ties keep the order of comparison."""
    worsts = []
    for c in result.compared:
        p = max(c.points, key=lambda q: abs(q.diff))
        worsts.append((c, p))
    worsts.sort(key=lambda cp: -abs(cp[1].diff))
    return worsts[:n]


def heading(c: Compared, p: Point) -> str:
    """How the explanations file names one of the largest differences."""
    return (f"{c.cell} {c.related}->{c.ours_key[1]} {c.table} at {p.slew_ns:g} ns, {p.load_pf:g} pF: "
            f"{_pct(p.diff)}")


def explained_cells(text: str) -> list:
    """The cells the explanations are of: their first line `Cells: a, b, ...`."""
    first = text.splitlines()[0] if text.strip() else ""
    if not first.startswith("Cells: "):
        raise CompareError("the explanations' first line must be 'Cells: <the run's cells>'")
    return [c.strip() for c in first[len("Cells: "):].split(",") if c.strip()]


def check_explained(text: str, biggest: list) -> None:
    """The explanations must head a section `### N. <heading>` for each of the largest differences,
    in order, and no other."""
    found = re.findall(r"^### (\d+)\. (.+)$", text, re.M)
    want = [(str(i + 1), heading(c, p)) for i, (c, p) in enumerate(biggest)]
    if found != want:
        raise CompareError("the explanations do not name the largest differences of this run; "
                           "they must head, in order: " + "; ".join(f"### {n}. {h}" for n, h in want)
                           + f" (found: {found})")


def write_report(out: Path, result: Result, decks: dict, times: dict, route: str, run: str,
                 corner: str, explained: str, ours_summary: dict, checked: bool = True) -> None:
    L = [f"# CharLib side by side at {corner}",
         "",
         f"Generated by `bondbreak charlib compare` (src/bondbreak/charlib/compare.py) from the run "
         f"{run}; do not edit, regenerate with `make charlib`. Reported, not gated (architecture "
         f"section 8).",
         "",
         "## The two runs",
         f"- CharLib 1.0.0 in its own environment (charlib/requirements.txt, PySpice 1.5 from the "
         f"registry), on the configuration charlib/*.yml (`bondbreak charlib config`): {route}",
         "- Ours: `bondbreak char --grid kit`, the kit's 7 x 7 points alone (no split, no probe), on "
         "the same extracted netlists; each point's stop time and largest step come from the spans at "
         "the grid's four corners, which the kit grid shares with the library's 13 x 13 and more, so "
         "the values are the ones the library's grid has at those points.",
         f"- Both at the kit's points: index_2 the kit's, index_1 the kit's (CharLib was given index_1 "
         f"/ {RAMP_SHARE} and is relabelled here, design review D4).",
         f"- CharLib's decks: {decks['decks']}, of which {decks['delay_decks']} delay decks; no port on "
         f"a floating node, every cell through its well-tying wrapper (design review D3); every "
         f"delay ramp's 0.6 is a kit index_1 value ({len(decks['ramps_ns'])} values: "
         f"{', '.join(f'{x:g}' for x in decks['ramps_ns'])} ns).",
         "- A difference is (ours - CharLib) / CharLib at a point; a kit error is |tool - kit| / kit. "
         "CharLib writes one group per pin and no `when`; ours is matched by its unconditional group "
         "(each point its slowest side state), and for mux2i_2's S, whose two groups are split by "
         "sense, by CharLib's own rule (the group of the larger mean delay per output edge).",
         ""]
    cells = sorted({c.cell for c in result.compared}, key=[c.cell for c in result.compared].index)
    L += ["## Per cell", "",
          "| cell | tables | points | median difference | worst difference | ours: kit median | "
          "CharLib: kit median |", "|---|---|---|---|---|---|---|"]
    for cell in cells:
        cs = [c for c in result.compared if c.cell == cell]
        pts = [p for c in cs for p in c.points]
        L.append(f"| {cell} | {len(cs)} | {len(pts)} | {_pct(median(p.diff for p in pts))} | "
                 f"{_pct(worst(p.diff for p in pts))} | "
                 f"{_abs_pct(kit_error((p.ours, p.kit) for p in pts))} | "
                 f"{_abs_pct(kit_error((p.theirs, p.kit) for p in pts))} |")
    allp = [p for c in result.compared for p in c.points]
    L.append(f"| all | {len(result.compared)} | {len(allp)} | {_pct(median(p.diff for p in allp))} | "
             f"{_pct(worst(p.diff for p in allp))} | "
             f"{_abs_pct(kit_error((p.ours, p.kit) for p in allp))} | "
             f"{_abs_pct(kit_error((p.theirs, p.kit) for p in allp))} |")
    L += ["", "## Per table kind", "",
          "Histogram of the differences, in % (bins [a, b)):", "",
          "| table | points | median | worst | ours: kit median | CharLib: kit median | "
          + " | ".join(_bin(a, b) for a, b in zip(HIST_EDGES, HIST_EDGES[1:])) + " |",
          "|---" * (6 + len(HIST_EDGES) - 1) + "|"]
    for name in TABLES:
        pts = [p for c in result.compared if c.table == name for p in c.points]
        if not pts:
            continue
        counts = histogram([100 * p.diff for p in pts])
        L.append(f"| {name} | {len(pts)} | {_pct(median(p.diff for p in pts))} | "
                 f"{_pct(worst(p.diff for p in pts))} | "
                 f"{_abs_pct(kit_error((p.ours, p.kit) for p in pts))} | "
                 f"{_abs_pct(kit_error((p.theirs, p.kit) for p in pts))} | "
                 + " | ".join(str(n) for n in counts) + " |")
    L += ["", "## Per table", "",
          "| cell | arc (our group) | table | median | worst | at slew, load | ours | CharLib | "
          "ours: kit median | CharLib: kit median |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c in result.compared:
        w = max(c.points, key=lambda q: abs(q.diff))
        L.append(f"| {c.cell} | {c.related}->{c.ours_key[1]} | {c.table} | "
                 f"{_pct(median(p.diff for p in c.points))} | {_pct(w.diff)} | "
                 f"{w.slew_ns:g} ns, {w.load_pf:g} pF | {w.ours * 1e3:.2f} ps | {w.theirs * 1e3:.2f} ps | "
                 f"{_abs_pct(kit_error((p.ours, p.kit) for p in c.points))} | "
                 f"{_abs_pct(kit_error((p.theirs, p.kit) for p in c.points))} |")
    L += ["", "## Input pin capacitance", "",
          "Ours: charge over swing of a full ramp at the smallest slew, the mean of rise and fall "
          "(architecture section 3). CharLib's: the slope of an `.ac` admittance, the other pins "
          "on 1 pF.", "",
          "| cell | pin | ours (fF) | CharLib (fF) | difference |", "|---|---|---|---|---|"]
    for cell, pin, o, t in result.caps:
        L.append(f"| {cell} | {pin} | {o * 1e3:.4f} | {t * 1e3:.4f} | {_pct((o - t) / t)} |")
    L += ["", "## Our groups that CharLib does not write", ""]
    by_group = {}
    for cell, related, pin, name in result.extra:
        by_group.setdefault((cell, related, pin), []).append(name)
    for (cell, related, pin), names in by_group.items():
        L.append(f"- {cell} {related}->{pin}: {', '.join(names)}")
    if not by_group:
        L.append("- none")
    L += ["", "## The three largest differences", "",
          "The tables with the largest worst difference, each at its worst point"
          + (", and what made it: each explained by one deck, run as written below "
             "(charlib/explained.md, written after the run and checked here to name these three)."
             if checked else ": not explained for this run (no explanations file was given)."),
          "", explained.strip(), ""]
    ch, ou = times["charlib"], times["ours"]
    L += ["## Run times", "",
          "One job each, from an empty cache, one after the other on one core (`taskset`), timed by "
          "/usr/bin/time (CPU: user and system, children included).", "",
          "| tool | wall (s) | CPU (s) | ngspice runs |", "|---|---|---|---|",
          f"| CharLib 1.0.0 | {ch['wall_s']:.1f} | {ch['cpu_s']:.1f} | {decks['decks']} decks, one "
          f"point each |",
          f"| bondbreak char --grid kit | {ou['wall_s']:.1f} | {ou['cpu_s']:.1f} | "
          f"{ours_summary['simulated']} sessions, a grid each |",
          f"| ratio CharLib / ours | {ch['wall_s'] / ou['wall_s']:.2f} | "
          f"{ch['cpu_s'] / ou['cpu_s']:.2f} | |", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(L))


def _bin(a, b) -> str:
    lo = "-inf" if a == -math.inf else f"{a:g}"
    hi = "inf" if b == math.inf else f"{b:g}"
    return f"[{lo}, {hi})"


def main(args, kit, corner, names) -> int:
    import sys
    from ..kit.header import read_header
    need = {"--ours": args.ours, "--theirs": args.theirs, "--times": args.times,
            "--decks": args.decks, "--report": args.report, "--run": args.run}
    lacking = [k for k, v in need.items() if not v]
    if lacking:
        print(f"bondbreak charlib compare: needs {', '.join(lacking)}", file=sys.stderr)
        return 2
    try:
        result = compare(Path(args.ours), Path(args.theirs), kit.liberty(corner.name), names)
        header = read_header(kit.liberty(corner.name), names)
        index_1 = sorted({x for c in names for i1, _ in header.axes[c].values() for x in i1})
        decks = check_decks(Path(args.decks), index_1)
        folder = Path(args.times)
        times = {"charlib": read_time(folder / "charlib.time"), "ours": read_time(folder / "ours.time")}
        summary_path = folder / "ours" / "char" / corner.name / "summary.json"
        ours_summary = json.loads(summary_path.read_text())
        if ours_summary.get("grid") != "kit" or ours_summary.get("jobs") != 1:
            raise CompareError(f"{summary_path}: not a run of the kit grid at one job")
        route_lines = [l for l in (folder / "charlib.out").read_text().splitlines()
                       if l.startswith("charlib launch:")]
        if len(route_lines) != 1:
            raise CompareError(f"{folder / 'charlib.out'}: no launch line naming the route")
        route = route_lines[0][len("charlib launch: "):]
        biggest = largest(result)
        if args.explained:
            explained = Path(args.explained).read_text()
            of_cells = explained_cells(explained)
            if of_cells != list(names):
                raise CompareError(f"{args.explained} explains a run of {', '.join(of_cells)}, "
                                   f"not of {', '.join(names)}")
            body = explained.split("\n", 1)[1] if "\n" in explained else ""
            write_report(Path(args.report), result, decks, times, route, args.run, corner.name,
                         body, ours_summary)
            check_explained(body, biggest)
        else:
            want = "\n".join(f"### {i + 1}. {heading(c, p)}" for i, (c, p) in enumerate(biggest))
            write_report(Path(args.report), result, decks, times, route, args.run, corner.name,
                         want, ours_summary, checked=False)
    except (CompareError, ValueError, OSError) as err:
        print(f"bondbreak charlib compare: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0
