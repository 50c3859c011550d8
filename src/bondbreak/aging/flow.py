from __future__ import annotations

import json
import sys
import time
from dataclasses import replace
from pathlib import Path

from ..char.corner import CornerError, read_corner
from ..char.cell import Characteriser
from ..char.library import characterise, fresh_netlist
from ..jobs import run_all
from ..kit import catalogue
from ..kit.extract import EXTRACTED, KIT, cell_netlists
from ..kit.header import read_header
from ..kit.paths import open_kit
from ..liberty.reader import read_tables
from ..pending import left_out_unlisted, pending_rows
from . import compare, drive, dynamic, ledger, netlist, profile as profile_mod, stress

FINDING = "finding:faster:"


def aged_name(profile_name: str, corner: str) -> str:
    # the aged corner and its folder share this name
    return f"{profile_name}__{corner}"


def write_netlists(netlists: dict, cells, rows, folder: Path, twin_folder: Path, prof, corner_name: str):
    """`netlists`: cell -> the netlist whose subcircuit is aged (the extracted one by default)."""
    by_cell = {}
    for r in rows:
        by_cell.setdefault(r.cell, {})[r.device] = r.dvth_v
    for cell in cells:
        note = (f"Aged copy of the subcircuit {cell} of {netlists[cell]} for profile {prof.name} at "
                f"{corner_name}, written by bondbreak age --profile {prof.path}; do not edit.\n"
                f"Each gate is fed through its own source: NMOS -dVth_n (HCD), PMOS +dVth_p (NBTI); "
                f"every other line is the source subcircuit's.")
        text = netlist.aged_subckt(netlists[cell], cell, by_cell[cell], note)
        (folder / f"{cell}.sp").write_text(text)
        twin_note = (f"Zero-shift twin of an aged netlist of {cell}, written by bondbreak age: every gate "
                     f"source at 0 V, to measure the noise of the aged-against-fresh comparison.")
        twin = netlist.aged_subckt(netlists[cell], cell, {d: 0.0 for d in by_cell[cell]}, twin_note)
        (twin_folder / f"{cell}.sp").write_text(twin)


def same_netlists(fresh_summary: Path, template: str | None) -> None:
    """The fresh library must come from the netlists that are aged (extracted, or the kit's plain)."""
    used = fresh_netlist(fresh_summary)
    if used != template:
        raise ValueError(f"the fresh library came from netlists {used!r}, the aged ones from {template!r}: "
                         f"characterise and age from the same netlists")


def fresh_spans(fresh_summary: Path) -> dict:
    """The fresh run's reference spans (cell -> {session key: spans}), which the aged and twin runs
    take, so that each point has the fresh run's stop time and step (char/delay.py)."""
    data = json.loads(Path(fresh_summary).read_text())
    spans = data.get("reference_spans")
    if not isinstance(spans, dict) or not spans:
        raise ValueError(f"{fresh_summary} has no reference spans: characterise fresh again")
    return spans


# The stress benches run on the kit's typical model section at the mission's supply and temperature:
# the mission's own conditions, not a timing corner's.
MISSION_SECTION = "tt"


def age(profile_path: Path, names: list[str], build: Path, jobs: int, stage: str = "all",
        pending_check: bool = True, source: str = EXTRACTED, corners: list[str] | None = None) -> int:
    """The whole flow; returns the exit status. With `pending_check`, each finding row must stand in
    signoff/pending, with the same text, and each such row there must still be found. `source` names
    the netlists that are stressed and aged (default: the extracted ones; see kit/extract.py)."""
    prof = profile_mod.load(profile_path)
    if corners is not None:
        prof = profile_mod.only_corners(prof, corners)
    for flag in prof.flags:
        print(f"bondbreak age: {flag}", file=sys.stderr)
    kit = open_kit()
    cells_all = catalogue.load()
    unknown = [n for n in names if n not in cells_all]
    if unknown:
        print(f"bondbreak age: cells not in the catalogue: {', '.join(unknown)}", file=sys.stderr)
        return 2
    spiceinit = kit.spinit.read_text()
    template, netlists, no_netlist = cell_netlists(names, build, source, kit)
    template = None if source == KIT else template
    names = [n for n in names if n in netlists]
    status = 0
    stressed = None
    for corner_name in prof.mission["timing_corners"]:
        t0 = time.time()
        name = aged_name(prof.name, corner_name)
        try:
            corner = read_corner(kit, corner_name)
        except CornerError as err:
            print(f"bondbreak age: {name}: {err}", file=sys.stderr)
            status = 1
            continue
        if left_out_unlisted(no_netlist, name):     # a cell with no netlist is left out, by name
            status = 1
        if not names:
            print(f"bondbreak age: {name}: no cell has a netlist", file=sys.stderr)
            return 1
        folder = build / "aged" / name
        twin_folder = build / "twin" / name
        folder.mkdir(parents=True, exist_ok=True)
        twin_folder.mkdir(parents=True, exist_ok=True)
        header = read_header(kit.liberty(corner_name), names)
        # stress benches, once: every corner's aged netlists carry the same shifts
        if stressed is None:
            tasks = {n: (lambda n=n: stress.run(cells_all[n], netlists[n], kit.model_lib,
                                                MISSION_SECTION, prof, header.attrs, build, spiceinit))
                     for n in names}
            stressed = run_all(tasks, jobs, desc=f"stress {prof.name}")
        rows = [e for n in names for e in ledger.entries(stressed[n], prof)]
        ledger.write(folder / "ledger.csv", rows)
        beyond = ledger.beyond_data(rows, prof)
        for flag in beyond:
            print(f"bondbreak age: {name}: {flag}", file=sys.stderr)
        # aged netlists and twins
        write_netlists(netlists, names, rows, folder, twin_folder, prof, name)
        if stage == "ledger":
            print(f"{name}: ledger and aged netlists written in {time.time() - t0:.1f} s "
                  f"(the device-drive gate not run: --stage ledger)")
            continue
        # device-drive gate
        drives = {}
        for n in names:
            drives[n] = drive.run(n, folder / f"{n}.sp", netlists[n], kit.model_lib, corner,
                                  build, spiceinit, f"drive/{name}/{n}")
        (folder / "drive.json").write_text(json.dumps(
            {n: [d.__dict__ for d in ds] for n, ds in drives.items()}, indent=1))
        try:
            for n, ds in drives.items():
                drive.check(ds, n)
        except drive.DriveGateError as err:
            # a library of an earlier run must not stand for this one
            (build / "lib" / "eol" / f"{name}.lib").unlink(missing_ok=True)
            print(f"bondbreak age: device-drive gate failed, no EOL library written: {err}",
                  file=sys.stderr)
            return 1
        print(f"{name}: ledger, aged netlists and the device-drive gate ({sum(map(len, drives.values()))} "
              f"devices) done in {time.time() - t0:.1f} s")
        if stage == "netlists":
            continue
        # EOL library on fresh grids
        fresh_lib = build / "lib" / "fresh" / f"{corner_name}.lib"
        if not fresh_lib.is_file():
            print(f"bondbreak age: {name}: no fresh library {fresh_lib}: characterise the corner first "
                  f"(bondbreak char --corner {corner_name})", file=sys.stderr)
            status = 1
            continue
        same_netlists(build / "char" / corner_name / "summary.json", template)
        spans = fresh_spans(build / "char" / corner_name / "summary.json")
        fresh = read_tables(fresh_lib)
        start = {c: {arc: (t["cell_rise"].index_1, t["cell_rise"].index_2)
                     for arc, t in fresh[c].items()} for c in names if c in fresh}
        missing = [c for c in names if c not in fresh]
        if missing:
            raise ValueError(f"{fresh_lib} lacks {missing}: characterise them fresh first")
        aged_corner = replace(corner, name=name)
        eol_lib = build / "lib" / "eol" / f"{name}.lib"
        command = f"bondbreak age --profile {prof.path} --cells {','.join(names)}"
        words = {EXTRACTED: "extracted netlists", KIT: "kit's plain netlists"}.get(source, source)
        more = (f"End-of-life library: the {words} aged by profile {prof.name} ({prof.path}); "
                f"it ages the fresh library bondbreak_sky130_fd_sc_hd__{corner_name} ({fresh_lib}).")
        more += "".join(f"\n{flag}" for flag in (*prof.flags, *beyond))
        more += f"\n{dynamic_words(prof, rows)}"
        _, failed, summary = characterise(
            kit, aged_corner, names, build, jobs, eol_lib,
            f"bondbreak_sky130_fd_sc_hd__{corner_name}_eol_{prof.name}", corner_name,
            netlist=str(folder / "{cell}.sp"), start_axes=start, comment_more=more,
            summary_path=folder / "summary.json", command=command, reference_spans=spans)
        if left_out_unlisted(failed, name):
            status = 1
        # aged against fresh; the twin runs the candidates alone (a point's value is session-free)
        good = [c for c in names if c not in failed]
        eol = read_tables(eol_lib)
        wanted = compare.candidates(fresh, eol, good)
        t_twin = time.time()
        twin = Characteriser(kit, read_header(kit.liberty(corner_name), good), aged_corner, build, jobs,
                             netlist=str(twin_folder / "{cell}.sp"), start_axes=start,
                             reference_spans=spans)
        twin_values = twin.point_values([cells_all[c] for c in good], wanted) if wanted else {}
        print(f"{name}: zero-shift twin at {sum(map(len, wanted.values()))} candidate points of "
              f"{len(wanted)} tables, {twin.sessions} ngspice sessions ({twin.simulated} simulated), "
              f"{time.time() - t_twin:.1f} s")
        found, counts = compare.compare(fresh, eol, twin_values, good)
        rows_found = compare.pending_rows(found, name)
        (folder / "faster.txt").write_text("".join(f"{k}  {v}\n" for k, v in sorted(rows_found.items())))
        (folder / "compare.json").write_text(json.dumps(
            {"counts": {" ".join(k): {"compared": v[0], "not_on_fresh_grid": v[1],
                                      "noise_ps": None if v[2] is None else v[2] * 1e3}
                        for k, v in counts.items()},
             "faster": [f.__dict__ for f in found],
             "twin": {f"{c} {k[0]}->{k[1]} {t}": [[s_, l_, v] for (s_, l_), v in sorted(vals.items())]
                      for (c, k, t), vals in twin_values.items()}}, indent=1))
        # the rows of this corner's cells: a run of a sample leaves the other cells' rows alone
        listed = {k: v for k, v in pending_rows().items()
                  if any(k.startswith(f"{FINDING}{name}:{c}:") for c in names)}
        stale = compare.stale_rows(rows_found, listed) if pending_check else []
        for line in stale:
            print(f"bondbreak age: {line}", file=sys.stderr)
        if stale:
            status = 1
        if prof.dynamic is not None:
            t_dyn = time.time()
            report = dynamic_figures(prof, rows, {n: stressed[n] for n in good}, [cells_all[c] for c in good],
                                     fresh, netlists, folder, build / "static" / name, kit, corner_name,
                                     aged_corner, build, jobs, start, spans)
            (folder / "dynamic.json").write_text(json.dumps(report, indent=1))
            print(f"{name}: delays at the profile's point without and with the dynamic-stress correction, "
                  f"{len(report['arcs'])} values, {time.time() - t_dyn:.1f} s")
        print(f"{name}: EOL library {eol_lib}, {len(found)} faster points in {len(rows_found)} tables, "
              f"{time.time() - t0:.1f} s")
    return status


# DYNAMIC-STRESS CORRECTION

def dynamic_words(prof, rows) -> str:
    """The EOL header's sentence on the correction."""
    if prof.dynamic is None:
        return ("No dynamic-stress correction: the profile has no [hci.dynamic], so every NMOS shift is "
                "the quasi-static Eq. 11.")
    d = prof.dynamic
    nmos = [r for r in rows if r.nu is not None]
    words = (f"Dynamic-stress correction applied to every NMOS shift, dVth_n = (1 - nu) dP(AGE) + "
             f"nu P1 AGE^n1, with r_h = {d.r_h:g}, r_e = {d.r_e:g} and v_h = {d.v_h:g} V.")
    if not nmos:
        return words + " No NMOS was aged."
    top = max(nmos, key=lambda r: (r.nu, r.cell, r.device))
    return words + f" The largest nu is {top.nu:.4g} ({top.cell} {top.device})."


def edge_label(cell, edge) -> str:
    pin = cell.inputs[edge.pin]
    side = " ".join(f"{p}={b}" for i, (p, b) in enumerate(zip(cell.inputs, edge.before)) if i != edge.pin)
    return f"{pin} {edge.direction}" + (f", {side}" if side else "")


def dynamic_figures(prof, rows, stressed: dict, cells: list, fresh: dict, netlists: dict, folder: Path,
                    static_folder: Path, kit, corner_name: str, aged_corner, build: Path, jobs: int,
                    start: dict, spans: dict) -> dict:
    """The report's figures: each NMOS's class times, nu and both shifts, the edges that see both
    injections, and every table of the cells at the profile's slew and load on the aged netlists
    without and with the correction (both simulated, as the twin is)."""
    m = prof.mission
    static_folder.mkdir(parents=True, exist_ok=True)
    by_cell = {}
    for r in rows:
        by_cell.setdefault(r.cell, {})[r.device] = r.dvth_static_v if r.nu is not None else r.dvth_v
    for cell in cells:
        note = (f"Aged copy of the subcircuit {cell.name} of {netlists[cell.name]} for profile {prof.name} "
                f"without the dynamic-stress correction, written by bondbreak age; do not edit.")
        (static_folder / f"{cell.name}.sp").write_text(
            netlist.aged_subckt(netlists[cell.name], cell.name, by_cell[cell.name], note))
    point = (m["input_slew_ns"], m["load_pf"])
    wanted = {(c.name, key, table): [point] for c in cells for key, tables in fresh[c.name].items()
              for table in compare.TABLES if table in tables}
    values = {}
    for label, where in (("static", static_folder), ("corrected", folder)):
        runner = Characteriser(kit, read_header(kit.liberty(corner_name), [c.name for c in cells]),
                               aged_corner, build, jobs, netlist=str(where / "{cell}.sp"),
                               start_axes=start, reference_spans=spans)
        values[label] = runner.point_values(cells, wanted) if wanted else {}
    devices = []
    for r in rows:
        if r.nu is None or r.cell not in stressed:
            continue
        res = stressed[r.cell]
        ds = next(d for d in res.devices if d.name == r.device)
        cell = next(c for c in cells if c.name == r.cell)
        edges = [{"edge": edge_label(cell, e), "weight": w, "tau_h_s": x.hole_s, "tau_e_s": x.electron_s,
                  "tau_c_s": x.counted_s, "both": x.both}
                 for e, w, x in zip(res.edges, res.schedule.weights, ds.times)]
        devices.append({"cell": r.cell, "device": r.device, "model": r.model, "age": r.mission,
                        "age_unit": r.mission_unit, "tau_h_s": r.tau_h_s, "tau_e_s": r.tau_e_s,
                        "tau_c_s": r.tau_c_s, "nu": r.nu, "dvth_static_v": r.dvth_static_v,
                        "dvth_v": r.dvth_v, "edges": edges})
    arcs = []
    for (cname, key, table), _ in sorted(wanted.items(), key=lambda kv: (kv[0][0], str(kv[0][1]), kv[0][2])):
        before = values["static"][(cname, key, table)][point]
        after = values["corrected"][(cname, key, table)][point]
        arcs.append({"cell": cname, "arc": "->".join(key) if isinstance(key, tuple) else str(key),
                     "table": table, "static_ns": before, "corrected_ns": after})
    d = prof.dynamic
    return {"profile": prof.name, "profile_path": str(prof.path), "corner": corner_name,
            "r_h": d.r_h, "r_e": d.r_e, "v_h": d.v_h, "slew_ns": point[0], "load_pf": point[1],
            "two_slope": not prof.one_slope("hci.shift"), "devices": devices, "arcs": arcs}
