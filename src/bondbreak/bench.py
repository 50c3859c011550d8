from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .kit.extract import ExtractError, extract

CORNER = "tt_025C_1v80"
REFINED_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a2bb2oi_1")
# the cells of the CharLib report (reports/charlib_tt_025C_1v80.md), at the kit's 7 x 7 points
KIT_GRID_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a2bb2oi_1",
                  "sky130_fd_sc_hd__mux2i_2")
JOBS = {"refined": (REFINED_CELLS, "refined"), "kit_grid": (KIT_GRID_CELLS, "kit")}
CHARLIB_CPU_S = 11316.1     # CharLib 1.0.0's CPU seconds in the CharLib report's run-time table
_TABLE = re.compile(r"\b(cell_rise|cell_fall)\s*\([^)]*\)\s*\{(.*?)\}", re.S)
_VALUES = re.compile(r"values\s*\((.*?)\)\s*;", re.S)
_POINT = re.compile(r"^BBPOINT \d+ (?!miss)", re.M)
_TIME = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)\s*$")


class BenchError(RuntimeError):
    """A job that did not run to its end, or an output the benchmark could not read."""


def table_points(liberty: str) -> int:
    """The entries of every cell_rise and cell_fall table of a Liberty text, `when` groups included."""
    n = 0
    for m in _TABLE.finditer(liberty):
        v = _VALUES.search(m.group(2))
        if not v:
            raise BenchError(f"a {m.group(1)} table without values")
        n += len(re.findall(r"[-+0-9.eE]+", v.group(1).replace('"', " ").replace("\\", " ")))
    if n == 0:
        raise BenchError("no cell_rise or cell_fall table")
    return n


def simulated_points(runs: Path) -> tuple[int, int]:
    """(sessions, measured points) of a build's delay sessions: ngspice logs and their BBPOINT lines."""
    logs = sorted(Path(runs).glob("**/ngspice.out"))
    if not logs:
        raise BenchError(f"no ngspice log under {runs}")
    return len(logs), sum(len(_POINT.findall(p.read_text(errors="replace"))) for p in logs)


def read_time(path: Path) -> tuple[float, float]:
    """(wall, CPU) seconds from the one line `/usr/bin/time -f "%e %U %S"` writes."""
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.strip()]
    m = _TIME.match(lines[-1]) if lines else None
    if not m:
        raise BenchError(f"{path}: no line of wall, user and system seconds")
    return float(m.group(1)), float(m.group(2)) + float(m.group(3))


def run_job(tree: Path, job: str, core: int, work: Path, netlists: Path, python: str) -> dict:
    cells, grid = JOBS[job]
    build = work / job
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    lib = build / "out.lib"
    code = "import sys; from bondbreak.cli import main; sys.exit(main())"
    cmd = ["/usr/bin/time", "-f", "%e %U %S", "-o", str(build / "time"),
           "taskset", "-c", str(core), python, "-c", code, "char", "--corner", CORNER,
           "--cells", ",".join(cells), "--grid", grid, "--jobs", "1",
           "--netlist", str(netlists / "{cell}.spice"), "--build", str(build), "--out", str(lib)]
    env = {"PYTHONPATH": str(tree.resolve() / "src"), "OMP_NUM_THREADS": "1", "PATH": _path(),
           "PDK_ROOT": _pdk_root(), "HOME": str(Path.home())}
    proc = subprocess.run(cmd, cwd=tree, env=env, capture_output=True, text=True)
    (build / "char.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not lib.is_file():
        raise BenchError(f"{job} in {tree}: exit {proc.returncode}, see {build / 'char.log'}")
    wall, cpu = read_time(build / "time")
    sessions, points = simulated_points(build / "runs")
    tp = table_points(lib.read_text())
    return {"job": job, "cells": list(cells), "wall_s": wall, "cpu_s": cpu, "sessions": sessions,
            "simulated_points": points, "table_points": tp, "cpu_s_per_table_point": cpu / tp}


def _path() -> str:
    import os
    return os.environ.get("PATH", "/usr/bin:/bin")


def _pdk_root() -> str:
    import os
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def reuse_probe(run_dir: Path, core: int, times: int = 3) -> dict:
    """Wall seconds of one delay session's deck run `times` times: as separate ngspice processes, by
    `source` in one process, and so with `sourcepath` set back between sessions (ngspice adds the
    folder of every file a session reads to it); on the deck's own models and on the kit's section."""
    import time
    out = {}
    deck = (run_dir / "deck.sp").read_text()
    full = re.sub(r'^\.lib "[^"]+" (\S+)$', lambda m: f'.lib "{_kit_lib()}" {m.group(1)}', deck,
                  flags=re.M)
    env = {"OMP_NUM_THREADS": "1", "PATH": _path(), "HOME": str(Path.home())}
    for name, text in (("deck", deck), ("full", full)):
        work = run_dir.parent / f"reuse_{name}"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()
        (work / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
        (work / "one.sp").write_text(text)
        sessions = {"one_process": "source one.sp\n" * times,
                    "one_process_sourcepath_reset": "source one.sp\nset sourcepath = ( . )\n" * times}
        got = {}
        start = time.perf_counter()
        for _ in range(times):
            n = len(_POINT.findall(_ngspice(["taskset", "-c", str(core), "ngspice", "-b", "one.sp"],
                                            work, env)))
        got["apart_s"] = time.perf_counter() - start
        for mode, body in sessions.items():
            (work / f"{mode}.sp").write_text(f"* {mode}\n.control\n{body}.endc\n.end\n")
            start = time.perf_counter()
            log = _ngspice(["taskset", "-c", str(core), "ngspice", "-b", f"{mode}.sp"], work, env)
            got[f"{mode}_s"] = time.perf_counter() - start
            if len(_POINT.findall(log)) != times * n or n == 0:
                raise BenchError(f"{work}: {mode} printed {len(_POINT.findall(log))} points, not "
                                 f"{times} x {n}")
        out[name] = got
    return out


def _ngspice(cmd, cwd: Path, env: dict) -> str:
    proc = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"{cwd}: {' '.join(cmd)} exited {proc.returncode}")
    return proc.stdout + proc.stderr


def _kit_lib() -> str:
    return str(Path(_pdk_root()) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")


def cmd_run(args) -> int:
    work = Path(args.build).resolve()
    netlists = work / "extracted"
    cells = sorted(set(REFINED_CELLS) | set(KIT_GRID_CELLS))
    if not all((netlists / f"{c}.spice").is_file() for c in cells):
        try:
            got = extract(cells, work)
        except ExtractError as err:
            print(f"bench: {err}", file=sys.stderr)
            return 1
        bad = {c: v for c, v in got.items() if not isinstance(v, Path)}
        if bad:
            print(f"bench: extraction failed: {bad}", file=sys.stderr)
            return 1
    out = {"label": args.label, "tree": str(args.tree), "core": args.core, "jobs": []}
    for job in args.jobs:
        try:
            out["jobs"].append(run_job(Path(args.tree), job, args.core, work / args.label, netlists,
                                       args.python))
        except BenchError as err:
            print(f"bench: {err}", file=sys.stderr)
            return 1
        print(f"bench: {args.label} {job}: {out['jobs'][-1]}")
        if job == "refined":
            runs = sorted((work / args.label / job / "runs").glob(f"*/{REFINED_CELLS[0]}_0_rise_*/try0"))
            if not runs:
                print(f"bench: no {REFINED_CELLS[0]} rise session to probe", file=sys.stderr)
                return 1
            try:
                out["reuse"] = reuse_probe(runs[0], args.core)
            except BenchError as err:
                print(f"bench: {err}", file=sys.stderr)
                return 1
            print(f"bench: {args.label} sessions in one process: {out['reuse']}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(out, indent=1) + "\n")
    return 0


def report(before: dict, after: dict, run: str) -> str:
    rows = []
    for b in before["jobs"]:
        a = next((j for j in after["jobs"] if j["job"] == b["job"]), None)
        if a is None:
            raise BenchError(f"job {b['job']} is in {before['label']} only")
        if a["table_points"] != b["table_points"]:
            raise BenchError(f"job {b['job']}: {b['table_points']} table points before, "
                             f"{a['table_points']} after")
        for r in (b, a):
            label = before["label"] if r is b else after["label"]
            rows.append(f"| {r['job']} | {label} | {r['wall_s']:.1f} | {r['cpu_s']:.1f} | "
                        f"{r['sessions']} | {r['simulated_points']} | {r['table_points']} | "
                        f"{1000 * r['cpu_s_per_table_point']:.1f} |")
        rows.append(f"| {b['job']} | after / before | {a['wall_s'] / b['wall_s']:.3f} | "
                    f"{a['cpu_s'] / b['cpu_s']:.3f} | | | | |")
    kit = next((j for j in after["jobs"] if j["job"] == "kit_grid"), None)
    lines = ["# Engine benchmark", "", "Written by `python -m bondbreak.bench report` (`make bench`).",
             "", f"Run: {run}. Each job: `bondbreak char` at {CORNER} with `--jobs 1`, pinned to one core "
             "by taskset, from an empty cache, timed by /usr/bin/time (CPU: user and system, "
             "children included).",
             "", "| job | tree | wall (s) | CPU (s) | ngspice sessions | points measured | "
             "table points | CPU ms per table point |", "|---|---|---|---|---|---|---|---|", *rows]
    reuse = after.get("reuse")
    if reuse:
        lines += ["", "The first inv_1 delay session of the refined job, three times on the same core:",
                  "", "| models | three processes (s) | one process, `source` x 3 (s) | "
                  "one process, `sourcepath` set back (s) |", "|---|---|---|---|"]
        for name, label in (("deck", "the deck's own (reduced)"), ("full", "the kit's whole section")):
            r = reuse[name]
            lines.append(f"| {label} | {r['apart_s']:.2f} | {r['one_process_s']:.2f} | "
                         f"{r['one_process_sourcepath_reset_s']:.2f} |")
    if kit:
        lines += ["", f"CharLib 1.0.0 took {CHARLIB_CPU_S} CPU-s for the kit-grid job's cells (the "
                  f"CharLib report's run-time table): {CHARLIB_CPU_S / kit['cpu_s']:.1f} times "
                  f"{after['label']}'s {kit['cpu_s']:.1f} s."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m bondbreak.bench")
    sub = p.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="time the jobs of one source tree")
    r.add_argument("--tree", required=True, help="the project tree whose src/ runs")
    r.add_argument("--label", required=True, help="the tree's name in the report (a commit)")
    r.add_argument("--core", type=int, default=0)
    r.add_argument("--build", default="build/bench")
    r.add_argument("--out", required=True, help="the JSON of the figures")
    r.add_argument("--python", default=sys.executable)
    r.add_argument("--jobs", nargs="+", choices=sorted(JOBS), default=sorted(JOBS, reverse=True))
    c = sub.add_parser("report", help="before and after, as a Markdown table")
    c.add_argument("before")
    c.add_argument("after")
    c.add_argument("--run", required=True)
    args = p.parse_args(argv)
    if args.cmd == "run":
        return cmd_run(args)
    try:
        print(report(json.loads(Path(args.before).read_text()),
                     json.loads(Path(args.after).read_text()), args.run), end="")
    except (BenchError, KeyError, json.JSONDecodeError) as err:
        print(f"bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
