from __future__ import annotations

import math
import sys
import time
from pathlib import Path

from ..jobs import default_jobs, run_all
from ..jsonstore import merge_devices
from . import check as chk
from .build import build
from .devices import DEVICES, EXPORT_TEMPS_C, device
from .export import write_mat
from .table import Lut

CHECK_POINTS = 200
HIST_EDGES_PCT = (0.0, 0.1, 0.3, 1.0, 2.0, 3.0, 4.0, 5.0, math.inf)


def _names(args) -> list:
    names = args.devices or list(DEVICES)
    for n in names:
        device(n)   # a device not among the seven fails with its name
    return [device(n).name for n in names]


def cmd_build(args, kit, section: str) -> int:
    out = Path(args.out)
    names = _names(args)
    t0 = time.time()

    def task(name):
        def run():
            dev = device(name)
            t = time.time()
            h = build(dev, kit, section, Path(args.build), out / f"{name}.npz",
                      command=f"bondbreak lut build {name}")
            mats = [str(write_mat(out / f"{name}.npz", temp, out / "gmid" / f"{name}_{temp:g}C.mat"))
                    for temp in EXPORT_TEMPS_C]
            wall = time.time() - t
            return {"points": h["points"], "sweep_s": h["build_s"], "wall_s": round(wall, 1),
                    "points_per_s": round(h["points"] / h["build_s"]) if h["simulated"] else None,
                    "simulated": h["simulated"], "gmid": mats}
        return run

    jobs = args.jobs or default_jobs()
    got = run_all({n: task(n) for n in names}, jobs, desc="device tables")
    summary = {"devices": {n: got[n] for n in names}, "jobs": args.jobs, "wall_s": round(time.time() - t0, 1),
               "command": "bondbreak lut build " + " ".join(names)}

    merge_devices(out / "build.json", summary)   # a build of some devices keeps the others' figures

    for n in names:
        g = got[n]
        print(f"{n}: {g['points']} points, sweeps {g['sweep_s']} s "
              f"({g['points_per_s']} points/s{'' if g['simulated'] else ', from the cache'}), "
              f"with exports {g['wall_s']} s")
    print(f"wrote {len(names)} tables in {out} "
          f"({summary['wall_s']} s at {jobs} job{'' if jobs == 1 else 's'})")
    return 0


def cmd_query(args) -> int:
    name = device(args.device).name
    lut = Lut(Path(args.out) / f"{name}.npz")
    a = lut.query(args.vgs, args.vds, args.l, args.temp)
    units = lut.header["units"]
    for q, v in a.values.items():
        print(f"{q} = {v:.6g} {units[q]}")
    if a.flag:
        print(f"flag: {a.flag} (temperature {args.temp:g} C is outside the kit's "
              f"{lut.rated[0]:g} to {lut.rated[1]:g} C)")
    return 0


def _histogram(errors) -> list:
    counts = [0] * (len(HIST_EDGES_PCT) - 1)
    for e in errors:
        v = 100 * abs(e)
        for i in range(len(counts)):
            if HIST_EDGES_PCT[i] <= v < HIST_EDGES_PCT[i + 1]:
                counts[i] += 1
                break
        else:
            raise chk.CheckError(f"an error of {v} % falls in no bin")
    return counts


def cmd_check(args, kit, section: str) -> int:
    out = Path(args.out)
    names = _names(args)

    def task(name):
        def run():
            t = time.time()
            r = chk.check(device(name), Lut(out / f"{name}.npz"), kit, section, Path(args.build),
                          args.points, header=args.header, netlist=args.netlist)
            return r, round(time.time() - t, 1)
        return run

    got = run_all({n: task(n) for n in names}, args.jobs, desc="unseen points")
    result = {"points": args.points, "seed": chk.SEED, "devices": {}}
    missed = []
    for n in names:
        r, wall = got[n]
        entry = {"passed": r.passed, "wall_s": wall, "quantities": {}}
        for q, w in r.worst.items():
            entry["quantities"][q] = {
                "share_of_bound": w.share, "judged": w.judged,
                "bias": None if w.bias is None else w.bias.__dict__,
                "table": w.table, "direct": w.direct,
                "worst_rel_pct": 100 * max((abs(e) for e in r.errors[q]), default=0.0),
                "histogram_pct": {"edges": [e if math.isfinite(e) else "inf" for e in HIST_EDGES_PCT],
                                  "counts": _histogram(r.errors[q])}}
            b = w.bias
            where = "" if b is None else (f" at VGS {b.vgs:.4g} V, VDS {b.vds:.4g} V, L {b.l_um:.4g} um, "
                                          f"{b.temp_c:.4g} C: table {w.table:.4g}, direct {w.direct:.4g}")
            print(f"{n} {q}: worst {w.share:.3f} of the bound over {w.judged} judged points{where}")
            if args.figures:   # for `signoff run` (signoff/devices.toml): one figure a line
                print(f"{n}_{q}_share = {w.share:.6f}")
            if w.share > 1.0:
                missed.append(f"{n} {q} ({w.share:.3f} of the bound{where})")
        result["devices"][n] = entry

    merge_devices(out / "check.json", result)

    if missed:
        print("bondbreak lut check: tables miss at unseen points: " + "; ".join(missed), file=sys.stderr)
        # with --figures, signoff's spec rows judge the printed figures (signoff/devices.toml)
        return 0 if args.figures else 1
    print(f"bondbreak lut check: every table within its bounds ({', '.join(names)}; "
          f"{args.points} unseen points each)")
    return 0
