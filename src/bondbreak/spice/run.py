from __future__ import annotations

import functools
import hashlib
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from .models import ModelError, with_reduced_models

NGSPICE = "ngspice"
# ngspice built with OpenMP runs `num_threads` threads (2 unless set) whatever OMP_NUM_THREADS says;
# two spinning threads per run on a machine with fewer cores than runs stall every run.
ONE_THREAD = "* bondbreak: one thread per ngspice run\nset num_threads=1\n"
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)
_ERROR = re.compile(r"\berror\b|\bfailed!|\bnan\b|\binf\b", re.I)
TIMEOUT_S = 3600  # a hung process is a failure, never a pass


class NgspiceError(RuntimeError):
    """An ngspice run failed; the message names the deck and ends with the log's tail."""


@dataclass(frozen=True)
class Result:
    key: str
    log: str
    cached: bool
    files: dict = None      # name -> path in the cache, for the `outputs` the deck writes


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    exe = shutil.which(NGSPICE)
    if not exe:
        raise NgspiceError("ngspice is not on PATH")
    out = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60)
    lines = [ln for ln in out.stdout.splitlines() if "ngspice" in ln.lower()]
    if out.returncode != 0 or not lines:
        raise NgspiceError(f"ngspice --version failed: {out.stdout[-500:]}{out.stderr[-500:]}")
    return lines[0].strip()


@functools.lru_cache(maxsize=None)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    """Digest of a file and, in order, of every file it includes (memoised on path, mtime, size)."""
    p = Path(path)
    data = p.read_bytes()
    h = hashlib.sha256(data)
    for inc in _included(data.decode("latin-1"), p.parent):
        h.update(_digest_of(inc).encode())
    return h.hexdigest()


def _digest_of(path: Path) -> str:
    if not path.is_file():
        raise NgspiceError(f"included file missing: {path}")
    st = path.stat()
    return _file_digest(str(path.resolve()), st.st_mtime_ns, st.st_size)


def _included(text: str, base: Path) -> list[Path]:
    out = []
    for m in _INCLUDE.finditer(text):
        name = m.group(2).strip("\"'")
        if m.group(1).lower() == "lib" and not re.search(r"[/.]", name):
            continue  # `.lib tt` opens a section; it names no file
        p = Path(name)
        out.append(p if p.is_absolute() else base / p)
    return out


def cache_key(deck: str, spiceinit: str, base: Path) -> str:
    # the deck, every file it includes (recursively, by its bytes), the ngspice version, .spiceinit
    h = hashlib.sha256(deck.encode())
    for inc in _included(deck, base):
        h.update(_digest_of(inc).encode())
    h.update(ngspice_version().encode())
    h.update(spiceinit.encode())
    return h.hexdigest()


def check_log(log: str, returncode: int, deck_path: Path) -> None:
    problems = []
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    bad = [ln for ln in log.splitlines() if _ERROR.search(ln)]
    if bad:
        problems.append(f"error line: {bad[0].strip()}")
    if problems:
        tail = "\n".join(log.splitlines()[-25:])
        raise NgspiceError(f"{deck_path}: {'; '.join(problems)}\n--- log tail ---\n{tail}")


def spiceinit_with_one_thread(spiceinit: str) -> str:
    """The .spiceinit to write: the caller's lines, then ONE_THREAD."""
    return spiceinit.rstrip("\n") + ("\n" if spiceinit.strip() else "") + ONE_THREAD


def run_deck(deck: str, job: str, build: Path, spiceinit: str, outputs: tuple = ()) -> Result:
    """Run `deck` in build/runs/<job>/, or return the cached log of an identical earlier run.

    `outputs` names files the deck writes in its run folder; each must exist after the run, and is
    kept in the cache beside the log. Each `.lib FILE SECTION` line reads the section less the
    subcircuits no instance of the deck reaches (spice/models.py), written once in build/models/."""
    build = Path(build)
    spiceinit = spiceinit_with_one_thread(spiceinit)
    run_dir = build / "runs" / job
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / "deck.sp"
    try:
        deck = with_reduced_models(deck, run_dir, (build / "models").resolve())
    except ModelError as err:
        raise NgspiceError(f"{deck_path}: {err}") from err
    deck_path.write_text(deck)
    (run_dir / ".spiceinit").write_text(spiceinit)
    key = cache_key(deck, spiceinit, run_dir)
    cached = build / "cache" / key / "ngspice.out"
    if cached.is_file() and all((cached.parent / o).is_file() for o in outputs):
        return Result(key, cached.read_text(), True, {o: cached.parent / o for o in outputs})
    for o in outputs:   # a file left by an earlier run of this job must not pass for this run's
        (run_dir / o).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as err:
        raise NgspiceError(f"{deck_path}: timed out after {TIMEOUT_S} s") from err
    log = proc.stdout + proc.stderr
    (run_dir / "ngspice.out").write_text(log)
    check_log(log, proc.returncode, deck_path)     # a failed run is never cached
    missing = [o for o in outputs if not (run_dir / o).is_file()]
    if missing:
        raise NgspiceError(f"{deck_path}: wrote no {', '.join(missing)}")
    store(cached, log, {o: run_dir / o for o in outputs})
    return Result(key, log, False, {o: cached.parent / o for o in outputs})


def store(cached: Path, log: str, outputs: dict) -> None:
    """Put a run's output files (name -> path) and then its log in the cache entry `cached`, each
    written to a file of this writer's own and renamed into place: two writers of one key (two test
    workers, two jobs) leave one whole entry, never a torn file."""
    cached.parent.mkdir(parents=True, exist_ok=True)
    mine = f"{os.getpid()}.{threading.get_ident()}.tmp"
    for name, path in outputs.items():
        tmp = cached.parent / f"{name}.{mine}"
        shutil.copyfile(path, tmp)
        tmp.replace(cached.parent / name)
    tmp = cached.parent / f"{cached.name}.{mine}"
    tmp.write_text(log)
    tmp.replace(cached)
