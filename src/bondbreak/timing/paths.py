from __future__ import annotations

import json
import sys
from pathlib import Path

from ..jobs import default_jobs, run_all
from ..spice.run import run_deck
from . import chain as chain_mod, mapped_cells, tools

GATE_PCT = 10.0         # every fresh and EOL path error, in magnitude
POINTS = ("profile", "min_slew_min_load", "min_slew_max_load", "max_slew_min_load", "max_slew_max_load")
# the mapped design is timed from this input to this output (through the multiplexer's select)
SYNTH_TOP, SYNTH_FROM, SYNTH_TO = "nor_aoi_mux", "s", "y_mux"


class PathGateError(RuntimeError):
    """A timed path misses the 10 % bound."""


class PathRunError(RuntimeError):
    """A timed path could not be timed: a missing cell, netlist or table, a tool or ngspice failure."""


def error_pct(sta_ns: float, spice_ns: float) -> float:
    """(STA - ngspice) / ngspice in %, STA without SDF."""
    if not spice_ns > 0:
        raise ValueError(f"an ngspice path delay of {spice_ns} ns is no delay to compare with")
    return (sta_ns - spice_ns) / spice_ns * 100


def worst(errors: dict) -> tuple:
    """The (edge, error %) of largest magnitude; unequal values are picked in either order."""
    if not errors:
        raise ValueError("no path error to pick from")
    return max(errors.items(), key=lambda kv: abs(kv[1]))


def worst_entry(entries: list) -> dict | None:
    """The entry of largest |worst_pct| (None for no entry); unequal values are picked in either order."""
    return max(entries, key=lambda e: abs(e["worst_pct"]), default=None)


def check_gate(entries: list) -> None:
    """Each gated entry's worst path error within GATE_PCT, in magnitude; every miss is named."""
    missed = [f"{e['chain']} at {e['point']} ({e['slew_ns']:g} ns, {e['load_pf']:g} pF) {e['case']}: "
              f"{e['worst_pct']:+.2f} % ({e['worst_edge']} input)"
              for e in entries if e["gated"] and abs(e["worst_pct"]) > GATE_PCT]
    if missed:
        raise PathGateError(f"{len(missed)} timed paths beyond {GATE_PCT:g} %: " + "; ".join(missed))


def split_chains(chains, cells) -> tuple:
    """(chains whose cells are all in `cells`, {chain name: its cells not in `cells`})."""
    run, not_run = [], {}
    for c in chains:
        missing = [x for x in c.cells if x not in cells]
        if missing:
            not_run[c.name] = missing
        else:
            run.append(c)
    return run, not_run


def chain_points(ch, fresh_tables: dict, fresh_lib: Path, slew_ns: float, load_pf: float) -> dict:
    """point name -> (input slew ns, load pF): the profile's, the four corners of the first stage's
    index_1 and the last stage's index_2 (cell_rise of the arc through the stage's pin; of a pin with
    a positive and a negative group, the group of the stage's sense with its side inputs held), and
    the chain's own points."""
    def axes(stage):
        arcs = fresh_tables.get(stage.cell, {})
        key = (stage.pin, stage.out)
        if key not in arcs:
            key = (stage.pin, f"{stage.out}[{chain_mod.stage_sense(stage)}_unate]")
        table = arcs.get(key, {}).get("cell_rise")
        if table is None:
            raise PathRunError(f"{fresh_lib}: no cell_rise for {stage.cell} {key[0]}->{key[1]}")
        return table
    i1, i2 = axes(ch.stages[0]).index_1, axes(ch.stages[-1]).index_2
    s, l = (min(i1), max(i1)), (min(i2), max(i2))
    out = {"profile": (slew_ns, load_pf), "min_slew_min_load": (s[0], l[0]),
           "min_slew_max_load": (s[0], l[1]), "max_slew_min_load": (s[1], l[0]),
           "max_slew_max_load": (s[1], l[1])}
    for name, slew, load in getattr(ch, "points", ()):
        if name in out:
            raise PathRunError(f"{ch.name}: its own point {name} has the name of a standard point")
        out[name] = (slew, load)
    return out


def settle_figures(sta: dict, cases: dict | None = None) -> tuple:
    """(arrival ns, output transition ns): the largest of OpenSTA's over the cases and edges of one
    point ({case: {edge: {"ns", "slew_ns", ...}}}), from which the deck takes its edge times. A case
    marked `reference` in `cases` (the kit's own Liberty) is left out, so that it never moves our
    decks."""
    sta = {n: v for n, v in sta.items() if not (cases or {}).get(n, {}).get("reference")}
    if not sta or not all(sta.values()):
        raise ValueError("no OpenSTA figure to set the edge times from")
    return (max(x["ns"] for v in sta.values() for x in v.values()),
            max(x["slew_ns"] for v in sta.values() for x in v.values()))


def sta_chain(case: dict, netlist: Path, ch, slew_ns: float, load_pf: float, folder: Path,
              tag: str, edges: dict) -> dict:
    """OpenSTA on one chain at one point with one case's library; exactly the output edge the
    sensitised chain gives for each input edge, or this raises."""
    got = tools.sta_time(case["lib"], netlist, ch.top, "in", "out", slew_ns, load_pf,
                         folder / f"{tag}.sdf", folder / f"{tag}.sta.log", case.get("derate"))
    want = {(e, edges[e]) for e in chain_mod.EDGES}
    if set(got) != want:
        raise PathRunError(f"{ch.name}: OpenSTA times the input->output edges {sorted(got)}, but the "
                           f"sensitised chain gives {sorted(want)} (log {folder / f'{tag}.sta.log'})")
    return {e: got[(e, edges[e])] for e in chain_mod.EDGES}


def time_paths(chains, cases: dict, kit, corner, header_attrs, fresh_tables: dict, fresh_lib: Path,
               slew_ns: float, load_pf: float, spiceinit: str, out: Path, jobs: int,
               extra: dict | None = None) -> list:
    """cases: name -> {lib, netlist_of (cell -> file), netset (key of the netlists: cases on the same
    netlists share one ngspice run), netlists (words naming them), gated (bool), derate (Path or
    None)}. One ngspice session per chain and netset runs every point of the chain.

    Writes `out` (with `extra` merged in), then raises PathRunError for any path not timed and
    PathGateError for any gated path beyond the bound; returns the entries."""
    folder = out.with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice's run folders and cache go under BUILD/paths/ (runs/, cache/): the command writes only
    # there and in BUILD/synth/
    runs = out.parent
    entries, failed, tasks, timed, chain_info = [], [], {}, {}, {}
    for ch in chains:
        edges = chain_mod.output_edges(ch)
        netlist = folder / f"{ch.name}.v"
        netlist.write_text(chain_mod.verilog(ch))
        points = chain_points(ch, fresh_tables, fresh_lib, slew_ns, load_pf)
        chain_info[ch.name] = {
            "cells": ch.cells, "output_edge": edges,
            "stages": [{"cell": s.cell, "pin": s.pin, "out": s.out, "side": dict(s.side)}
                       for s in ch.stages],
            "points": {p: {"slew_ns": v[0], "load_pf": v[1]} for p, v in points.items()}}
        spice_points = []
        for point, (s, l) in points.items():
            try:
                sta = {n: sta_chain(c, netlist, ch, s, l, folder, f"{ch.name}.{point}.{n}", edges)
                       for n, c in cases.items()}
            except (tools.ToolError, PathRunError) as err:
                failed.append({"chain": ch.name, "point": point, "what": "OpenSTA",
                               "error": str(err).splitlines()[0]})
                continue
            timed[(ch.name, point)] = sta
            spice_points.append(chain_mod.Point(point, s, l, *settle_figures(sta, cases)))
        if not spice_points:
            continue
        for c in cases.values():
            key = (ch.name, c["netset"])
            if key in tasks:
                continue
            tasks[key] = (lambda c=c, ch=ch, pts=tuple(spice_points), key=key: (pts, run_deck(
                chain_mod.deck(ch, c["netlist_of"], kit.model_lib, corner, header_attrs, pts,
                               f"{ch.name} on {c['netlists']}"),
                f"{out.stem}/{ch.name}/{c['netset']}", runs, spiceinit).log))
    results = run_all(tasks, jobs, desc="timed paths", return_errors=True) if tasks else {}
    spice = {}
    for (ch_name, netset), res in results.items():
        try:
            if isinstance(res, BaseException):
                raise res
            pts, log = res
            got = chain_mod.parse(log, len(pts), chain_info[ch_name]["output_edge"], corner.vdd)
            spice.update({(ch_name, p.name, netset): d for p, d in zip(pts, got)})
        except Exception as err:    # an ngspice failure or an unsettled output: no path timed
            failed.append({"chain": ch_name, "point": "all", "what": f"ngspice on the {netset} netlists",
                           "error": str(err).splitlines()[0]})
    for ch in chains:
        info = chain_info.get(ch.name)
        for point in info["points"] if info else ():
            if (ch.name, point) not in timed:
                continue
            s, l = (info["points"][point][k] for k in ("slew_ns", "load_pf"))
            for n, c in cases.items():
                sp = spice.get((ch.name, point, c["netset"]))
                if sp is None:
                    continue
                sta = timed[(ch.name, point)][n]
                errs = {e: error_pct(sta[e]["ns"], sp[e]) for e in chain_mod.EDGES}
                edge, w = worst(errs)
                entries.append({
                    "chain": ch.name, "point": point, "slew_ns": s, "load_pf": l, "case": n,
                    "lib": str(c["lib"]), "derate": str(c.get("derate") or ""),
                    "netlists": c["netlists"], "gated": c["gated"], "output_edge": info["output_edge"],
                    "sta_ns": {**{e: sta[e]["ns"] for e in chain_mod.EDGES},
                               **{f"{e}_sdf": sta[e]["sdf_ns"] for e in chain_mod.EDGES}},
                    "sta_slew_ns": {e: sta[e]["slew_ns"] for e in chain_mod.EDGES},
                    "ngspice_ns": sp, "error_pct": errs, "worst_edge": edge, "worst_pct": w})
    summary = {}
    picks = [("gated", lambda e: e["gated"])] + [
        (n, lambda e, n=n: e["case"] == n) for n, c in cases.items() if not c["gated"]]
    for label, sel in picks:
        w = worst_entry([e for e in entries if sel(e)])
        if w is not None:
            summary[label] = {k: w[k] for k in ("chain", "point", "case", "worst_edge", "worst_pct")}
    data = {"bound_pct": GATE_PCT, "profile_point": {"slew_ns": slew_ns, "load_pf": load_pf},
            **(extra or {}), "chains": chain_info, "paths": entries, "worst": summary,
            "failed": failed}
    out.write_text(json.dumps(data, indent=1))
    try:
        check_gate(entries)
    except PathGateError as miss:
        if not failed:
            raise
        gate = f"; and {miss}"
    else:
        gate = ""
    if failed:
        raise PathRunError(f"{len(failed)} timed-path runs failed: " + "; ".join(
            f"{f['chain']} at {f['point']} ({f['what']}): {f['error']}" for f in failed) + gate)
    return entries


def map_and_time(lib: Path, derate: Path | None, mapped: Path, slew_ns: float, load_pf: float) -> dict:
    """Yosys maps synth/nor_aoi_mux.v with `lib` by ABC, the check of the mapped netlist, and OpenSTA
    timing it with its SDF read back; raises on any failure."""
    classes = mapped_cells.library_classes(lib)
    try:
        tools.yosys_map(lib, mapped, mapped.with_suffix(".yosys.log"))
    except (tools.ToolError, mapped_cells.MappingError) as err:
        held = "; ".join(f"{k}: {', '.join(v)}" for k, v in classes.items())
        raise tools.ToolError(f"{str(err).splitlines()[0]} (the library's cell classes: {held})") \
            from err
    counts = mapped_cells.check_mapped(mapped, lib)
    sta = tools.sta_time(lib, mapped, SYNTH_TOP, SYNTH_FROM, SYNTH_TO, slew_ns, load_pf,
                         mapped.with_suffix(".sdf"), mapped.with_suffix(".sta.log"), derate)
    return {"classes": counts, "sta_ns": {f"{i}->{o}": v for (i, o), v in sta.items()}}


def library_missing(tables: dict, cells) -> list:
    return [c for c in cells if c not in tables]


def run_for_profile(prof, build: Path, cells: list, jobs: int | None = None) -> int:
    """Yosys mapping and OpenSTA with SDF on the fresh and EOL library (and the fresh one with the
    derate Tcl), then the timed-path gate on every chain whose cells are all in `cells` (the cells
    the run characterised), at each timing corner of the profile; the exit status."""
    from ..aging.flow import aged_name
    from ..char.corner import CornerError, read_corner
    from ..char.library import fresh_netlist
    from ..kit import catalogue
    from ..kit.header import read_header
    from ..kit.paths import open_kit
    from ..liberty.reader import read_tables

    unknown = [c for c in cells if c not in catalogue.load()]
    if unknown:
        print(f"bondbreak paths: cells not in the catalogue: {', '.join(unknown)}", file=sys.stderr)
        return 2
    slew_ns, load_pf = prof.mission["input_slew_ns"], prof.mission["load_pf"]
    run, not_run = split_chains(chain_mod.CHAINS, cells)
    in_no_chain = [c for c in cells if not any(c in ch.cells for ch in run)]
    status = 0
    kit = open_kit()
    for corner_name in prof.mission["timing_corners"]:
        name = aged_name(prof.name, corner_name)
        try:
            corner = read_corner(kit, corner_name)
        except CornerError as err:
            print(f"bondbreak paths: {name}: {err}", file=sys.stderr)
            status = 1
            continue
        fresh_lib = build / "lib" / "fresh" / f"{corner_name}.lib"
        eol_lib = build / "lib" / "eol" / f"{name}.lib"
        derate_tcl = build / "derate" / f"{name}.tcl"
        aged = (build / "aged" / name).resolve()
        try:
            fresh_tables, eol_tables = read_tables(fresh_lib), read_tables(eol_lib)
        except ValueError as err:
            print(f"bondbreak paths: {err}", file=sys.stderr)
            status = 1
            continue
        missing = {lib: library_missing(t, cells) for lib, t in ((fresh_lib, fresh_tables),
                                                                  (eol_lib, eol_tables))}
        if any(missing.values()):
            for lib, m in missing.items():
                if m:
                    print(f"bondbreak paths: {lib} has no cell {', '.join(m)} of --cells",
                          file=sys.stderr)
            status = 1
            continue
        # Yosys maps the small design with each library by ABC, and OpenSTA times it with SDF read back
        synth = {}
        for tag, lib, derate in (("fresh", fresh_lib, None), ("eol", eol_lib, None),
                                 ("fresh_derate", fresh_lib, derate_tcl)):
            mapped = build / "synth" / f"{name}_{tag}.v"
            try:
                synth[tag] = map_and_time(lib, derate, mapped, slew_ns, load_pf)
                print(f"{name} {tag}: mapped by ABC to {synth[tag]['classes']}; OpenSTA with SDF, "
                      f"{SYNTH_FROM} -> {SYNTH_TO}: " + ", ".join(
                          f"{k} {v['ns']:.4f} ns" for k, v in synth[tag]["sta_ns"].items()))
            except (tools.ToolError, mapped_cells.MappingError) as err:
                synth[tag] = {"error": str(err).splitlines()[0]}
                print(f"bondbreak paths: {name} {tag}: {str(err).splitlines()[0]}", file=sys.stderr)
                status = 1
        # the fresh chain is simulated on the netlists the fresh library came from
        template = fresh_netlist(build / "char" / corner_name / "summary.json")
        cases = {
            "fresh": {"lib": fresh_lib, "gated": True, "netset": "fresh",
                      "netlists": "kit's plain netlists" if template is None else "extracted netlists",
                      "netlist_of": lambda c, t=template: (kit.cell_netlist if t is None
                                                           else Path(t.format(cell=c)).resolve())},
            "eol": {"lib": eol_lib, "netlist_of": lambda c, a=aged: a / f"{c}.sp", "gated": True,
                    "netset": "aged", "netlists": "aged netlists"},
            # a figure, not a bound: set_timing_derate scales cell delays and leaves slews alone
            "fresh_derate": {"lib": fresh_lib, "netlist_of": lambda c, a=aged: a / f"{c}.sp",
                             "netset": "aged", "netlists": "aged netlists", "gated": False,
                             "derate": derate_tcl},
        }
        # the kit's own tables against the same ngspice run as the fresh case: whether a miss is
        # the NLDM model's or ours
        cases["kit"] = {**cases["fresh"], "lib": kit.liberty(corner_name), "gated": False,
                        "reference": True}
        absent = sorted({f"{c['netlist_of'](x)}" for c in cases.values() for ch in run
                         for x in ch.cells if not Path(c["netlist_of"](x)).is_file()})
        if absent:
            print(f"bondbreak paths: no netlist {', '.join(absent)}", file=sys.stderr)
            status = 1
            continue
        header = read_header(kit.liberty(corner_name))
        out = build / "paths" / f"{name}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)     # no earlier run's figures pass for this run's
        extra = {"cells": list(cells), "not_run": not_run, "cells_in_no_chain": in_no_chain,
                 "synth": synth}
        for ch, m in not_run.items():
            print(f"{name}: chain {ch} is not part of this run (not in --cells: {', '.join(m)})")
        if in_no_chain:
            print(f"{name}: cells of --cells in no timed-path chain: {', '.join(in_no_chain)}")
        try:
            entries = time_paths(run, cases, kit, corner, header.attrs, fresh_tables, fresh_lib,
                                 slew_ns, load_pf, kit.spinit.read_text(), out,
                                 jobs or default_jobs(), extra)
        except (PathGateError, PathRunError) as err:
            print(f"bondbreak paths: {err} (see {out})", file=sys.stderr)
            status = 1
            entries = json.loads(out.read_text())["paths"] if out.is_file() else []
        for e in entries:
            print(f"{name} {e['chain']} {e['point']} ({e['slew_ns']:g} ns, {e['load_pf']:g} pF) "
                  f"{e['case']}: rise {e['error_pct']['rise']:+.2f} %, fall "
                  f"{e['error_pct']['fall']:+.2f} %{'' if e['gated'] else ' (a figure, not gated)'}")
    return status
