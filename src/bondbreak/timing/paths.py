"""Timed paths, an accuracy gate: the chain timed by OpenSTA with each library against ngspice on the
matching transistor netlists (for fresh, the netlists the fresh library came from, by default the
extracted ones; for EOL, the aged netlists). Worst path-delay error at
most 10 % for fresh and EOL; fresh plus the derate Tcl against the aged netlists is a figure, not a
bound (set_timing_derate does not touch slews; design review A9).
"""

from __future__ import annotations

import json
from pathlib import Path

from ..spice.run import run_deck
from . import chain, tools

GATE_PCT = 10.0


class PathGateError(RuntimeError):
    """A timed path misses the 10 % bound."""


def error_pct(sta_ns: float, spice_ns: float) -> float:
    if not spice_ns > 0:
        raise ValueError(f"an ngspice path delay of {spice_ns} ns is no delay to compare with")
    return (sta_ns - spice_ns) / spice_ns * 100


def worst(errors: dict) -> tuple:
    """The (edge, error %) of largest magnitude; unequal values are picked in either order."""
    if not errors:
        raise ValueError("no path error to pick from")
    return max(errors.items(), key=lambda kv: abs(kv[1]))


def time_chain(cases: dict, kit, corner, header_attrs, slew_ns: float, load_pf: float, build: Path,
               spiceinit: str, out: Path) -> dict:
    """cases: name -> {lib, netlist_of (cell -> file), netlists (words naming them), gated (bool),
    derate (Path or None)}."""
    folder = build / "paths"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{chain.TOP}.v"
    netlist.write_text(chain.verilog())
    results = {}
    for name, c in cases.items():
        sta = tools.sta_time(c["lib"], netlist, chain.TOP, "in", "out", slew_ns, load_pf,
                             folder / f"{name}.sdf", folder / f"{name}.sta.log", c.get("derate"))
        deck = chain.deck(chain.CHAIN, c["netlist_of"], kit.model_lib, corner, header_attrs, slew_ns,
                          load_pf, f"{name}: {len(chain.CHAIN)} cells")
        spice = chain.parse(run_deck(deck, f"paths/{name}", build, spiceinit).log)
        errs = {e: error_pct(sta[e], spice[e]) for e in ("rise", "fall")}
        edge, w = worst(errs)
        results[name] = {"lib": str(c["lib"]), "derate": str(c.get("derate") or ""),
                         "netlists": c["netlists"],
                         "gated": c["gated"], "sta_ns": sta, "ngspice_ns": spice,
                         "error_pct": errs, "worst_edge": edge, "worst_pct": w}
    out.write_text(json.dumps({"slew_ns": slew_ns, "load_pf": load_pf, "chain": list(chain.CHAIN),
                               "bound_pct": GATE_PCT, "cases": results}, indent=1))
    check_gate(results)
    return results


def check_gate(results: dict) -> None:
    """Each gated case's worst path error within GATE_PCT, in magnitude."""
    missed = [f"{n}: {r['worst_pct']:+.2f} % ({r['worst_edge']})" for n, r in results.items()
              if r["gated"] and abs(r["worst_pct"]) > GATE_PCT]
    if missed:
        raise PathGateError(f"timed paths beyond {GATE_PCT:g} %: " + "; ".join(missed))


def run_for_profile(prof, build: Path) -> int:
    """Yosys mapping and OpenSTA with SDF on the fresh and EOL library (and the fresh one with the
    derate Tcl), then the timed-path gate, at each timing corner of the profile; the exit status."""
    import sys

    from ..aging.flow import aged_name
    from ..char.corner import parse_corner
    from ..char.library import fresh_netlist
    from ..kit.header import read_header
    from ..kit.paths import open_kit

    kit = open_kit()
    status = 0
    for corner_name in prof.mission["timing_corners"]:
        corner = parse_corner(corner_name)
        name = aged_name(prof.name, corner_name)
        fresh_lib = build / "lib" / "fresh" / f"{corner_name}.lib"
        eol_lib = build / "lib" / "eol" / f"{name}.lib"
        aged = (build / "aged" / name).resolve()
        # Yosys maps the small design with each library, and OpenSTA times it with SDF read back
        for tag, lib, derate_tcl in (("fresh", fresh_lib, None), ("eol", eol_lib, None),
                                     ("fresh_derate", fresh_lib, build / "derate" / f"{name}.tcl")):
            mapped = build / "synth" / f"{name}_{tag}.v"
            tools.yosys_map(lib, "sky130_fd_sc_hd__inv_1", mapped, mapped.with_suffix(".yosys.log"))
            tools.sta_time(lib, mapped, "inv_tree", "a", "y_chain", prof.mission["input_slew_ns"],
                           prof.mission["load_pf"], mapped.with_suffix(".sdf"),
                           mapped.with_suffix(".sta.log"), derate_tcl)
        # the fresh chain is simulated on the netlists the fresh library came from
        template = fresh_netlist(build / "char" / corner_name / "summary.json")
        cases = {
            "fresh": {"lib": fresh_lib, "gated": True,
                      "netlists": "kit's plain netlists" if template is None else "extracted netlists",
                      "netlist_of": lambda c, t=template: (kit.cell_netlist if t is None
                                                           else Path(t.format(cell=c)).resolve())},
            "eol": {"lib": eol_lib, "netlist_of": lambda c, a=aged: a / f"{c}.sp", "gated": True,
                    "netlists": "aged netlists"},
            "fresh_derate": {"lib": fresh_lib, "netlist_of": lambda c, a=aged: a / f"{c}.sp",
                             "netlists": "aged netlists",
                             "gated": False, "derate": build / "derate" / f"{name}.tcl"},
        }
        header = read_header(kit.liberty(corner_name))
        out = build / "paths" / f"{name}.json"
        try:
            res = time_chain(cases, kit, corner, header.attrs, prof.mission["input_slew_ns"],
                                   prof.mission["load_pf"], build, kit.spinit.read_text(), out)
        except PathGateError as err:
            print(f"bondbreak paths: {err} (see {out})", file=sys.stderr)
            status = 1
            continue
        for n, r in res.items():
            print(f"{name} {n}: worst path error {r['worst_pct']:+.2f} % ({r['worst_edge']})"
                  f"{'' if r['gated'] else ' (a figure, not gated)'}")
    return status
