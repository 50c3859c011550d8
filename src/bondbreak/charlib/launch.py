from __future__ import annotations

import argparse
import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import meas
from ..spice import rawfile

_count = itertools.count()


class Analysis:
    """CharLib's view of one analysis: `.meas` names by item, waveforms by item or attribute."""

    def __init__(self, waves: dict, measured: dict):
        self._waves = waves
        self._measured = {k.lower(): v for k, v in measured.items()}

    def __getitem__(self, name):
        key = str(name).lower()
        if key in self._measured:
            return self._measured[key]
        if key in self._waves:
            return self._waves[key]
        raise IndexError(name)

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        try:
            return self[name]
        except IndexError:
            raise AttributeError(name) from None


def _waves(plot) -> dict:
    from PySpice.Probe.WaveForm import WaveForm
    from PySpice.Unit import u_A, u_Hz, u_s, u_V
    unit = {"voltage": u_V, "current": u_A, "frequency": u_Hz, "time": u_s}
    out = {}
    for name, kind in plot.variables:
        data = plot.data[name]
        if kind in unit:
            out[name] = WaveForm.from_unit_values(name, unit[kind](data))
        else:
            out[name] = WaveForm.from_array(name, data)
    return out


def run_deck(deck: str, names: list, runs: Path, spiceinit: str, ngspice: str = "ngspice") -> Analysis:
    """Run one deck in a folder of its own; its `.meas` values and waveforms. A failed run raises with
    the deck's path. The folder keeps the deck and ngspice's output, and the raw file is removed once
    read."""
    folder = runs / f"{os.getpid()}_{next(_count):05d}"
    folder.mkdir(parents=True, exist_ok=False)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)
    # ngspice makes no `.meas` in batch mode with a raw file: a deck with measures runs without one
    # (CharLib reads only the measures of its delay decks), a deck without runs with one
    command = [ngspice, "-b", "deck.sp"] if names else [ngspice, "-b", "-r", "out.raw", "deck.sp"]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(out)
    lines = out.splitlines()
    errors = [l for l in lines if l.lstrip().lower().startswith("error")]
    if proc.returncode != 0 or errors:
        tail = "\n".join(lines[-15:])
        raise RuntimeError(f"ngspice failed on {folder / 'deck.sp'} (exit {proc.returncode}):\n{tail}")
    if names:
        return Analysis({}, meas.parse(lines, names))
    raw = folder / "out.raw"
    if not raw.exists():
        raise RuntimeError(f"ngspice wrote no raw file for {folder / 'deck.sp'}")
    plot = rawfile.read(raw)
    raw.unlink()
    return Analysis(_waves(plot), {})


# PySpice 1.5 (the registry's, not CharLib's own fork) returns no `.meas` result from either of its
# ngspice simulators. Its subprocess simulator cannot parse ngspice 45's server output ("Expected label
# Circuit instead of Note"), and its shared-library simulator on libngspice 45 took longer for each deck
# than the one before (about 5, 13 and 24 s for inv_1's first three decks, run of 2026-12-20), which
# would not finish CharLib's 1,960 decks. So only the subprocess simulator's run is replaced. The deck
# CharLib built is run unchanged by `ngspice -b`, and CharLib gets back the `.meas` values ngspice
# printed, or the raw file's waveforms for a deck without `.meas` lines.
def install(runs: Path, spiceinit: str, ngspice: str = "ngspice") -> str:
    """Replace PySpice's subprocess simulator's run; return `ngspice -v`'s version line."""
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSubprocessCircuitSimulator
    from PySpice.Spice.Simulation import CircuitSimulator

    def _run(self, analysis_method, *args, **kwargs):
        CircuitSimulator._run(self, analysis_method, *args, **kwargs)
        deck = str(self)
        names = [m.parameters[1] for m in self._measures]
        self.reset_analysis()
        return run_deck(deck, names, runs, spiceinit, ngspice)

    NgSpiceSubprocessCircuitSimulator._run = _run
    version = subprocess.run([ngspice, "-v"], capture_output=True, text=True).stdout
    line = next((l.strip("* ").strip() for l in version.splitlines() if "ngspice-" in l), None)
    if line is None:
        raise RuntimeError(f"'{ngspice} -v' printed no version")
    return line


def resolve(config: Path, work: Path) -> Path:
    """A copy of the configuration in `work`/config/ with every path made absolute: netlists from
    the configuration's folder, ${PDK_ROOT} in the models from the environment, results in
    `work`/results. Returns the copy's folder (CharLib takes a folder)."""
    import yaml
    data = yaml.safe_load(Path(config).read_text())
    base = Path(config).resolve().parent
    settings = data["settings"]
    settings["results_dir"] = str(work / "results")
    models = settings.get("cell_defaults", {}).get("models", [])
    for i, m in enumerate(models):
        expanded = os.path.expandvars(m)
        if "$" in expanded:
            raise RuntimeError(f"{config}: model '{m}' names an unset variable")
        models[i] = expanded
    for name, cell in data["cells"].items():
        netlist = (base / cell["netlist"]).resolve()
        if not netlist.is_file():
            raise RuntimeError(f"{config}: {name}: netlist {netlist} missing")
        cell["netlist"] = str(netlist)
    folder = work / "config"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / Path(config).name).write_text(yaml.safe_dump(data, sort_keys=False))
    return folder


def main(argv=None) -> int:
    """CharLib's `charlib run` with the adapter installed, under CharLib's own Python (.venv-charlib,
    which `make charlib` builds)."""
    ap = argparse.ArgumentParser(prog="python -m bondbreak.charlib.launch")
    ap.add_argument("--work", required=True, help="CharLib's work folder: config/, runs/ (one "
                    "folder per deck) and results/; emptied first")
    ap.add_argument("--spiceinit", required=True, help="the .spiceinit each run folder gets")
    ap.add_argument("--ngspice", default="ngspice")
    ap.add_argument("config", help="CharLib's configuration file (charlib/<library>.yml)")
    ap.add_argument("rest", nargs=argparse.REMAINDER, help="more `charlib run` options")
    args = ap.parse_args(argv)
    work = Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    (work / "runs").mkdir(parents=True)
    folder = resolve(Path(args.config), work)
    version = install(work / "runs", Path(args.spiceinit).read_text(), args.ngspice)
    print(f"charlib launch: each deck run by '{args.ngspice} -b' ({version}), its .meas results "
          f"handed back (bondbreak.charlib.launch)", flush=True)
    from charlib.characterizer.run import main as charlib_main
    sys.argv = ["charlib", "run", str(folder), *args.rest]
    charlib_main()
    return 0


if __name__ == "__main__":
    sys.exit(main())
