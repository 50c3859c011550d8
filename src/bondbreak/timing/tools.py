"""Running Yosys and OpenSTA on our Tcl: a non-zero exit, or any warning or error line, fails."""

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
_BAD = re.compile(r"\bwarning\b|\berror\b", re.I)
_PATH = re.compile(r"^BBPATH (rise|fall) (\S+)\s*$", re.M)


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


def yosys_map(lib: Path, cell: str, out: Path, log: Path) -> str:
    out.parent.mkdir(parents=True, exist_ok=True)
    return _run(["yosys", "-c", str(SYNTH_TCL / "map.tcl")],
                {"LIB": lib, "CELL": cell, "OUT": out, "MAP": out.with_suffix(".techmap.v")},
                f"yosys mapping with {lib}", log)


def sta_time(lib: Path, netlist: Path, top: str, frm: str, to: str, slew_ns: float, load_pf: float,
             sdf: Path, log: Path, derate: Path | None = None) -> dict:
    """{'rise': ns, 'fall': ns, 'rise_sdf': ns, 'fall_sdf': ns}: path arrival by input edge, before
    and after the SDF round trip."""
    env = {"LIB": lib, "NETLIST": netlist, "TOP": top, "FROM": frm, "TO": to, "SLEW_NS": slew_ns,
           "LOAD_PF": load_pf, "SDF": sdf, "DERATE": derate or ""}
    text = _run(["sta", "-no_init", "-no_splash", "-exit", str(STA_TCL / "time.tcl")], env,
                f"OpenSTA on {netlist} with {lib}", log)
    found = _PATH.findall(text)
    if len(found) != 4 or "BBSDF read back" not in text:
        raise ToolError(f"OpenSTA on {netlist}: expected four BBPATH lines around the SDF read-back, "
                        f"found {len(found)} (log {log})")
    (e1, v1), (e2, v2), (e3, v3), (e4, v4) = found
    return {e1: float(v1), e2: float(v2), e3 + "_sdf": float(v3), e4 + "_sdf": float(v4)}
