from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

from ..char.grid import bilinear

# A ratio is taken only where the fresh delay is at least max(2 ps, 10 % of the input slew): below it
# a ratio is meaningless (1 ps becoming 8 ps is 7.5x; a negative delay flips its sign), and the .csv
# gives the difference in ps instead.
FLOOR_PS = 2.0
FLOOR_SLEW_SHARE = 0.10
EDGE_OF = {"cell_rise": "rise", "cell_fall": "fall"}


class DerateError(ValueError):
    """No ratio above the floor, a ratio at or below 0, or tables that do not match."""


def above_floor(fresh_ns: float, slew_ns: float) -> bool:
    return fresh_ns >= max(FLOOR_PS * 1e-3, FLOOR_SLEW_SHARE * slew_ns)


@dataclass(frozen=True)
class ArcDerate:
    cell: str
    arc: str               # A->Y
    edge: str              # output edge: rise | fall
    least: float           # least ratio above the floor
    least_at: tuple        # (slew_ns, load_pf)
    greatest: float
    greatest_at: tuple
    ratios: int            # points above the floor
    below: int             # points below the floor
    below_worst_ps: float  # largest |aged - fresh| below the floor, ps
    at_profile: float | None   # ratio at the profile's slew and load (None: fresh below the floor there)
    not_compared: int = 0      # aged points not on the fresh grid

    # never above 1: an instance that aged less than the profile (an input resting high) keeps its
    # fresh delay, which an early derate above 1 would hide from a hold check
    @property
    def early(self) -> float:
        return min(1.0, self.least)

    @property
    def late(self) -> float:
        return self.greatest


def _points(t) -> dict:
    return {(s, c): t.values[i][j] for i, s in enumerate(t.index_1) for j, c in enumerate(t.index_2)}


def arc_derate(cell: str, arc: str, table: str, fresh, aged, slew_ns: float, load_pf: float) -> ArcDerate:
    """Over the points both tables hold (the EOL grid starts from the fresh one; a row the EOL probe
    added is not on the fresh grid and counts in `not_compared`)."""
    fp, ap = _points(fresh), _points(aged)
    common = sorted(set(fp) & set(ap))
    if not common:
        raise DerateError(f"{cell} {arc} {table}: the fresh and aged tables share no point")
    least = greatest = None
    n_ratio = n_below = 0
    below_ps = 0.0
    for s, c in common:
        f, a = fp[(s, c)], ap[(s, c)]
        if above_floor(f, s):
            r = a / f
            n_ratio += 1
            if least is None or r < least[0]:
                least = (r, (s, c))
            if greatest is None or r > greatest[0]:
                greatest = (r, (s, c))
        else:
            n_below += 1
            below_ps = max(below_ps, abs(a - f) * 1e3)
    if least is None:
        raise DerateError(f"{cell} {arc} {table}: no point above the floor")
    if least[0] <= 0:
        raise DerateError(f"{cell} {arc} {table}: a ratio at or below 0 ({least[0]})")
    f_p = bilinear(fresh.index_1, fresh.index_2, fresh.values, slew_ns, load_pf)
    a_p = bilinear(aged.index_1, aged.index_2, aged.values, slew_ns, load_pf)
    at_profile = a_p / f_p if above_floor(f_p, slew_ns) else None
    return ArcDerate(cell, arc, EDGE_OF[table], least[0], least[1], greatest[0], greatest[1],
                     n_ratio, n_below, below_ps, at_profile, len(ap) - len(common))


def derates(fresh: dict, aged: dict, cells, slew_ns: float, load_pf: float) -> list[ArcDerate]:
    out = []
    for cell in cells:
        if cell not in fresh or cell not in aged:
            raise DerateError(f"{cell} is missing from the fresh or the aged library")
        for arc, tables in aged[cell].items():
            for table in ("cell_rise", "cell_fall"):
                if table in tables:
                    out.append(arc_derate(cell, f"{arc[0]}->{arc[1]}", table,
                                          fresh[cell][arc][table], tables[table], slew_ns, load_pf))
    return out


def write_csv(path: Path, rows: list[ArcDerate]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "arc", "edge", "least_ratio", "least_at_slew_ns", "least_at_load_pf",
                    "greatest_ratio", "greatest_at_slew_ns", "greatest_at_load_pf", "points_ratio",
                    "points_below_floor", "below_floor_worst_diff_ps", "ratio_at_profile",
                    "early_derate", "late_derate", "aged_points_not_on_fresh_grid"])
        for r in rows:
            w.writerow([r.cell, r.arc, r.edge, f"{r.least:.6f}", r.least_at[0], r.least_at[1],
                        f"{r.greatest:.6f}", r.greatest_at[0], r.greatest_at[1], r.ratios, r.below,
                        f"{r.below_worst_ps:.4f}",
                        "below floor" if r.at_profile is None else f"{r.at_profile:.6f}",
                        f"{r.early:.6f}", f"{r.late:.6f}", r.not_compared])


def tcl_text(rows: list[ArcDerate], library: str, comment: str) -> str:
    """Per lib cell and output edge, the greatest late and the least early ratio over its arcs."""
    # set_timing_derate does not scale slews: these derates do not bound the EOL library on a path
    per = {}
    for r in rows:
        late, early = per.get((r.cell, r.edge), (0.0, float("inf")))
        per[(r.cell, r.edge)] = (max(late, r.late), min(early, r.early))
    lines = [f"# {line}" for line in comment.splitlines()]
    for (cell, edge), (late, early) in sorted(per.items()):
        for kind, value in (("late", late), ("early", early)):
            if not value > 0:
                raise DerateError(f"{cell} {edge} {kind} derate {value} is not above 0")
            lines.append(f"set_timing_derate -{kind} -cell_delay -{edge} {value:.6f} "
                         f"[get_lib_cells {library}/{cell}]")
    return "\n".join(lines) + "\n"


def write_for_profile(prof, names, build: Path) -> None:
    """build/derate/<profile>__<corner>.csv and .tcl for each timing corner of the profile, from the
    fresh and the EOL library of that corner."""
    from ..liberty.reader import read_tables
    from .flow import aged_name

    for corner in prof.mission["timing_corners"]:
        name = aged_name(prof.name, corner)
        fresh_lib = build / "lib" / "fresh" / f"{corner}.lib"
        eol_lib = build / "lib" / "eol" / f"{name}.lib"
        rows = derates(read_tables(fresh_lib), read_tables(eol_lib), names,
                       prof.mission["input_slew_ns"], prof.mission["load_pf"])
        out = build / "derate" / name
        write_csv(out.with_suffix(".csv"), rows)
        comment = (f"Derates of profile {prof.name} at {corner} for OpenSTA, on the fresh library "
                   f"bondbreak_sky130_fd_sc_hd__{corner}.\nGenerated by bondbreak derate --profile "
                   f"{prof.path} from {fresh_lib.name} and {eol_lib.name}; do not edit.\n"
                   f"-late: the greatest aged/fresh ratio above the floor (max(2 ps, 10 % of the slew)); "
                   f"-early: min(1, the least).\nset_timing_derate does not scale slews: the fresh "
                   f"library with these derates is not claimed to bound the EOL library.")
        library = f"bondbreak_sky130_fd_sc_hd__{corner}"
        out.with_suffix(".tcl").write_text(tcl_text(rows, library, comment))
        print(f"wrote {out}.csv and {out}.tcl: {len(rows)} arcs and edges")
