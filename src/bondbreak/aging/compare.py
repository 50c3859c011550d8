from __future__ import annotations

from dataclasses import dataclass

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Faster:
    cell: str
    arc: str                 # A->Y
    table: str
    slew_ns: float
    load_pf: float
    fresh_ns: float
    aged_ns: float
    noise_ns: float

    @property
    def by_ps(self) -> float:
        return (self.fresh_ns - self.aged_ns) * 1e3


def _points(table) -> dict:
    return {(s, l): table.values[i][j] for i, s in enumerate(table.index_1)
            for j, l in enumerate(table.index_2)}


def candidates(fresh: dict, aged: dict, cells) -> dict:
    """(cell, key, table) -> the points of the fresh grid where the aged value is below the fresh one
    (read_tables() results); a cell or table missing from either library fails."""
    out = {}
    for cell, arc, name, f, a in _pairs(fresh, aged, cells):
        pts = sorted(p for p in set(a) & set(f) if a[p] < f[p])
        if pts:
            out[(cell, arc, name)] = pts
    return out


def _pairs(fresh: dict, aged: dict, cells):
    for cell in cells:
        for key, lib in (("fresh", fresh), ("aged", aged)):
            if cell not in lib:
                raise ValueError(f"{cell} is not in the {key} library")
        for arc, tables in aged[cell].items():
            for name in TABLES:
                if name not in tables:
                    continue
                if arc not in fresh[cell] or name not in fresh[cell][arc]:
                    raise ValueError(f"{cell} {arc} {name}: not in the fresh library")
                yield cell, arc, name, _points(fresh[cell][arc][name]), _points(tables[name])


def noise(fresh_points: dict, twin_points: dict) -> float:
    """The largest |twin - fresh| over the twin's points; every one must be a fresh point."""
    if not twin_points:
        raise ValueError("the twin has no point")
    off = [p for p in twin_points if p not in fresh_points]
    if off:
        raise ValueError(f"twin points not on the fresh grid: {off[:3]}")
    return max(abs(v - fresh_points[p]) for p, v in twin_points.items())


def compare(fresh: dict, aged: dict, twin: dict, cells) -> tuple[list[Faster], dict]:
    """fresh, aged: read_tables() results; twin: (cell, key, table) -> {(slew, load): value} at least
    at every candidate point. Returns the faster points and, per (cell, arc, table), the count of
    aged points compared, of those not compared (not on the fresh grid), and the twin's noise (None
    where no point is a candidate)."""
    # an aged arc can be faster than fresh: a weaker opposing network fights the switching one less
    found, counts = [], {}
    cand = candidates(fresh, aged, cells)
    for cell, arc, name, f, a in _pairs(fresh, aged, cells):
        common = sorted(set(a) & set(f))
        pts = cand.get((cell, arc, name), [])
        n = None
        if pts:
            t = twin.get((cell, arc, name), {})
            missing = [p for p in pts if p not in t]
            if missing:
                raise ValueError(f"{cell} {arc} {name}: no twin value at candidate points {missing[:3]}")
            n = noise(f, {p: t[p] for p in pts})
        counts[(cell, f"{arc[0]}->{arc[1]}", name)] = (len(common), len(a) - len(common), n)
        for p in pts:
            if a[p] < f[p] - n:
                found.append(Faster(cell, f"{arc[0]}->{arc[1]}", name, p[0], p[1], f[p], a[p], n))
    return found, counts


def pending_rows(found: list[Faster], corner_name: str) -> dict:
    """key -> reason, one row per cell, arc and table, naming each faster point and its size."""
    rows = {}
    for f in found:
        key = f"finding:faster:{corner_name}:{f.cell}:{f.arc}:{f.table}"
        rows.setdefault(key, []).append(f)
    out = {}
    for key, pts in rows.items():
        worst = max(pts, key=lambda x: x.by_ps)
        listed = "; ".join(f"({p.slew_ns:.4g} ns, {p.load_pf:.4g} pF) {p.by_ps:.3g} ps" for p in pts)
        out[key] = (f"aged faster than fresh at {len(pts)} points, at most {worst.by_ps:.3g} ps "
                    f"(twin noise {worst.noise_ns * 1e3:.3g} ps): {listed}. A finding, not an accuracy "
                    f"miss: the rule 'every aged arc at least as slow as fresh' holds for devices, not arcs "
                    f"(design review A2)")
    return out


def stale_rows(found_rows: dict, listed: dict) -> list[str]:
    """How the finding rows of signoff/pending (`listed`, key -> reason) differ from this run's
    (`found_rows`): a row found and not listed, a row listed and not found, and a row whose text (its
    points, sizes, worst) differs. Empty when they agree row for row."""
    out = []
    for k in sorted(set(found_rows) - set(listed)):
        out.append(f"not on signoff/pending: {k}  {found_rows[k]}")
    for k in sorted(set(listed) - set(found_rows)):
        out.append(f"on signoff/pending but not found: {k}")
    for k in sorted(set(listed) & set(found_rows)):
        if " ".join(listed[k].split()) != " ".join(found_rows[k].split()):
            out.append(f"on signoff/pending with other text than found: {k}\n  listed: {listed[k]}\n"
                       f"  found:  {found_rows[k]}")
    return out
