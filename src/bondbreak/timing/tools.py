from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
STA_TCL = ROOT / "sta"
SYNTH_TCL = ROOT / "synth"
TIMEOUT_S = 600
EDGES = ("rise", "fall")
# any warning or error line fails a run
_BAD = re.compile(r"\bwarnings?\b|\berrors?\b", re.I)
_PATH = re.compile(r"^BBPATH (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
_SDF_MARK = "BBSDF read back"
# Yosys's ABC hangs where TERM is unset or dumb and TMPDIR is long: a short TMPDIR for every Yosys run
YOSYS_TMPDIR = "/tmp"


class ToolError(RuntimeError):
    """A tool exited non-zero, warned, erred or timed out; the message ends with its log's tail."""


def _run(cmd: list[str], env: dict, what: str, log_path: Path) -> str:
    exe = shutil.which(cmd[0])
    if not exe:
        raise ToolError(f"{cmd[0]} is not on PATH")
    full_env = dict(os.environ, **{k: str(v) for k, v in env.items()})
    try:
        proc = subprocess.run(cmd, env=full_env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as err:
        raise ToolError(f"{what}: timed out after {TIMEOUT_S} s") from err
    log = proc.stdout + proc.stderr
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.write_text(log)
    bad = [ln for ln in log.splitlines() if _BAD.search(ln)]
    if proc.returncode != 0 or bad:
        tail = "\n".join(log.splitlines()[-15:])
        first = bad[0].strip() if bad else f"exit code {proc.returncode}"
        raise ToolError(f"{what}: {first} (log {log_path})\n--- log tail ---\n{tail}")
    return log


def yosys_map(lib: Path, out: Path, log: Path) -> str:
    """synth/nor_aoi_mux.v mapped by ABC to the gate types of `lib`'s cell classes and techmapped to
    its cells (synth/map.tcl), written to `out`."""
    from .mapped_cells import abc_gates
    out.parent.mkdir(parents=True, exist_ok=True)
    gates, techmap = abc_gates(lib)
    mapfile = out.with_suffix(".techmap.v")
    mapfile.write_text(techmap)
    return _run(["yosys", "-c", str(SYNTH_TCL / "map.tcl")],
                {"LIB": lib, "OUT": out, "GATES": gates, "MAP": mapfile, "TMPDIR": YOSYS_TMPDIR},
                f"yosys mapping with {lib}", log)


def parse_paths(text: str, where: str) -> dict:
    """{(input edge, output edge): {"ns", "slew_ns", "sdf_ns"}} from the BBPATH lines before and after
    the SDF read-back; each input edge must reach the output by at least one edge, and the two sets
    must name the same edges."""
    if text.count(_SDF_MARK) != 1:
        raise ToolError(f"{where}: no single '{_SDF_MARK}' line")
    before, after = text.split(_SDF_MARK)
    sets = []
    for part in (before, after):
        got = {}
        for m in _PATH.finditer(part):
            key = (m.group(1), m.group(2))
            if key[0] not in EDGES or key[1] not in EDGES or key in got:
                raise ToolError(f"{where}: garbled or repeated BBPATH line {m.group(0)!r}")
            try:
                got[key] = (float(m.group(3)), float(m.group(4)))
            except ValueError as err:
                raise ToolError(f"{where}: garbled BBPATH line {m.group(0)!r}") from err
        for edge in EDGES:
            if not any(k[0] == edge for k in got):
                raise ToolError(f"{where}: no path from the {edge} of the input")
        sets.append(got)
    if set(sets[0]) != set(sets[1]):
        raise ToolError(f"{where}: edges {sorted(sets[0])} before the SDF read-back, {sorted(sets[1])} "
                        f"after")
    return {k: {"ns": v[0], "slew_ns": v[1], "sdf_ns": sets[1][k][0]} for k, v in sets[0].items()}


def sta_time(lib: Path, netlist: Path, top: str, frm: str, to: str, slew_ns: float, load_pf: float,
             sdf: Path, log: Path, derate: Path | None = None) -> dict:
    """OpenSTA's paths from port `frm` to port `to` (sta/time.tcl): {(input edge, output edge): {"ns":
    arrival, "slew_ns": output transition, "sdf_ns": arrival after the SDF round trip}}, for each
    edge pair OpenSTA finds a path for."""
    env = {"LIB": lib, "NETLIST": netlist, "TOP": top, "FROM": frm, "TO": to, "SLEW_NS": slew_ns,
           "LOAD_PF": load_pf, "SDF": sdf, "DERATE": derate or ""}
    text = _run(["sta", "-no_init", "-no_splash", "-exit", str(STA_TCL / "time.tcl")], env,
                f"OpenSTA on {netlist} with {lib}", log)
    disabled_edges(text, f"OpenSTA on {netlist} (log {log})")
    return parse_paths(text, f"OpenSTA on {netlist} (log {log})")


_DISABLED = re.compile(r"^BBDISABLED (\d+)\s*$", re.M)


def disabled_edges(text: str, where: str) -> int:
    """The count of timing edges that sta/common.tcl disabled by constraint because the tie-offs
    disable them; the line must be there once."""
    found = _DISABLED.findall(text)
    if len(found) != 1:
        raise ToolError(f"{where}: {len(found)} BBDISABLED lines, not one: the constant-disabled edges "
                        f"were not handled")
    return int(found[0])
