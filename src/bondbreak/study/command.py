from __future__ import annotations

import sys
import time
from pathlib import Path

from ..aging import profile as profile_mod
from ..aging.flow import MISSION_SECTION
from ..char.corner import Corner
from ..jobs import run_all
from ..kit.extract import ExtractError, cell_netlists
from ..kit.header import read_header
from ..kit.netlist import subckt_text
from ..kit.paths import KitError, open_kit
from ..spice.run import NgspiceError
from . import chain, drive_loss
from .figures import StudyError
from .report import write_study_report

LOAD_FACTOR = 4          # the second load of the full run, a multiple of the first
WAVEFORM_SIZE = 2        # the main-driver size whose Rage waveforms the report plots
REPORTS = Path("reports")


def _fail(message: str, status: int) -> int:
    print(f"bondbreak study drivers: {message}", file=sys.stderr)
    return status


def drivers(profile_path, build, load_pf=None, out_md=None, run_words=None, jobs=None,
            both_loads: bool = False, sizes=chain.SIZES, luts=drive_loss.LUTS) -> int:
    """The driver study: 0 done, 1 a failed run, 2 bad input. The load is the profile's load_pf
    unless `load_pf` is given; `both_loads` adds LOAD_FACTOR times it."""
    t0 = time.time()
    build = Path(build)

    # inputs
    try:
        prof = profile_mod.load(Path(profile_path))
        base_pf = chain.check_load(prof.mission["load_pf"] if load_pf is None else load_pf)
        cells = {s: chain.cell_for_size(s) for s in sizes}
    except (profile_mod.ProfileError, StudyError) as err:
        return _fail(str(err), 2)
    if not cells:
        return _fail("no main-driver size asked for", 2)
    for flag in prof.flags:
        print(f"bondbreak study drivers: {flag}", file=sys.stderr)
    loads = (base_pf, LOAD_FACTOR * base_pf) if both_loads else (base_pf,)
    try:
        kit = open_kit()
    except KitError as err:
        return _fail(str(err), 1)
    names = list(dict.fromkeys([chain.PRE_DRIVER, *cells.values()]))
    for name in names:
        try:
            subckt_text(kit.cell_netlist, name)
        except ValueError:
            return _fail(f"{name} is not in the kit's netlist {kit.cell_netlist}", 2)

    # tables, header and extracted netlists
    try:
        tables = drive_loss.load_tables(luts)
        header = read_header(kit.liberty(prof.mission["timing_corners"][0]), [chain.PRE_DRIVER])
        _, netlists, failed = cell_netlists(names, build)
    except (StudyError, ExtractError, KitError, ValueError) as err:
        return _fail(str(err), 1)
    if failed:
        return _fail("; ".join(f"{c} has no extracted netlist: {e}" for c, e in failed.items()), 1)
    try:
        for name in names:
            drive_loss.check_table_models(name, netlists[name])
        results, second, waves = _run(prof, kit, header.attrs, netlists, cells, loads, tables, build,
                                      jobs)
    except (StudyError, NgspiceError, ValueError) as err:
        return _fail(str(err), 1)

    # report
    out_md = Path(out_md) if out_md else REPORTS / f"study_drivers_{prof.name}.md"
    try:
        write_study_report(out_md, run_words or "bondbreak study drivers", prof.name, results, second,
                           waves, shown_P(prof))
    except StudyError as err:
        return _fail(f"report: {err}", 1)
    summary(results, second, shown_P(prof))
    print(f"driver study on {prof.name}: {len(results)} stages at {len(loads)} load(s), report {out_md}, "
          f"{time.time() - t0:.1f} s")
    return 0


def _run(prof, kit, attrs, netlists, cells, loads, tables, build, jobs) -> tuple:
    spiceinit = kit.spinit.read_text()
    job = f"study/{prof.name}"

    # chains and the DC sweeps
    texts = {}
    for load_pf in loads:
        for size, cell in cells.items():
            texts[(load_pf, size)] = chain.deck(netlists[chain.PRE_DRIVER], netlists[cell], size,
                                                kit.model_lib, MISSION_SECTION, prof, attrs, load_pf)
    standing = {}
    for _, ch in texts.values():
        for st in ch.stages.values():
            d = st.fingers("nmos")[0]
            standing.setdefault((d.model, chain.w_l_um(d)), d)
    tasks = {("chain", key): (lambda key=key: chain.run(*texts[key], build, spiceinit,
                                                        f"{job}/{key[1]}_{key[0]:g}pF"))
             for key in texts}
    tasks.update({("dc", k): (lambda d=d, n=n: chain.run_dc(d, kit.model_lib, MISSION_SECTION, prof, build,
                                                            spiceinit, f"{job}/dc_{n}"))
                  for n, (k, d) in enumerate(standing.items())})
    done = run_all(tasks, jobs, desc=f"study {prof.name}")
    benches = {key: done[("chain", key)] for key in texts}

    # ages and shifts per stage and P
    stage_figures, cases, corrected = {}, [], []
    for (load_pf, size), bench in benches.items():
        for name in chain.STAGES:
            st = bench.chain.stages[name]
            d = st.fingers("nmos")[0]
            dc = done[("dc", (d.model, chain.w_l_um(d)))]
            share = chain.neutralised_share(bench, name, prof)
            for P in chain.P_VALUES:
                f = chain.stage_figures(bench, dc, name, P, prof, share)
                stage_figures[(load_pf, P, size, name)] = f
                cases.append(drive_loss.Case(load_pf, P, size, name, st.cell, st.netlist,
                                             f.dvth_n_v, f.dvth_p_v))
                if f.nu is not None and f.dvth_n_corrected_v != f.dvth_n_v:
                    corrected.append(drive_loss.Case(load_pf, P, size, name, st.cell, st.netlist,
                                                     f.dvth_n_corrected_v, f.dvth_p_v, corrected=True))

    # drive loss, simulated and from the tables
    m = prof.mission
    corner = Corner(f"mission_{prof.name}", MISSION_SECTION, m["temp_c"], m["vdd"])
    losses = drive_loss.simulated(cases + corrected, build / "study" / prof.name / "aged", prof.name,
                                  kit.model_lib, corner, build, spiceinit, f"{job}/drive")
    with_correction = {(c.load_pf, c.P, c.size, c.stage): sim["n"]
                       for c, sim in zip(corrected, losses[len(cases):])}
    results, second = [], []
    for case, sim in zip(cases, losses):
        key = (case.load_pf, case.P, case.size, case.stage)
        f = stage_figures[key]
        # a corrected shift equal to the static one (nu = 0) keeps the static loss
        loss_n_corrected = None if f.nu is None else with_correction.get(key, sim["n"])
        results.append({"load_pf": case.load_pf, "P": case.P, "size": case.size, "stage": case.stage,
                        "cell": case.cell, "vgs_ratio": f.vgs_ratio, "duty_factor": f.duty_factor,
                        "age": f.age, "past_knee": f.past_knee, "dvth_n_v": f.dvth_n_v,
                        "dvth_p_v": f.dvth_p_v, "loss_n": sim["n"], "loss_p": sim["p"],
                        "nu": f.nu, "dvth_n_corrected_v": f.dvth_n_corrected_v,
                        "loss_n_corrected": loss_n_corrected, "local_slope": f.local_slope,
                        "local_slope_corrected": f.local_slope_corrected,
                        "quasi_saturated": f.quasi_saturated,
                        "quasi_saturated_corrected": f.quasi_saturated_corrected})
        table = drive_loss.tabulated(case, tables, m["vdd"], m["temp_c"])
        for d in ("n", "p"):
            second.append({"load_pf": case.load_pf, "P": case.P, "size": case.size, "stage": case.stage,
                           "device": d, "loss_sim": sim[d], "loss_table": table[d]})

    # the report's waveforms: the first load at the shown P
    size = WAVEFORM_SIZE if WAVEFORM_SIZE in cells else min(cells)
    waves = {"size": size}
    for name in chain.STAGES:
        waves[name] = stage_figures[(loads[0], shown_P(prof), size, name)].waveform
    return results, second, waves


def shown_P(prof) -> float:
    """The P of the summary and the waveforms: the profile's where the study runs it, else 2."""
    return prof.hci["P"] if prof.hci["P"] in chain.P_VALUES else 2


def summary(results: list[dict], second: list[dict], P: float) -> None:
    """One line per load, size and stage at the profile's P. The nu column is blank without
    [hci.dynamic]."""
    error = {(r["load_pf"], r["size"], r["stage"], r["device"]): r for r in second if r["P"] == P}
    print(f"{'load pF':>8} {'size':>4} {'stage':>5} {'VGS ratio':>9} {'duty':>10} {'AGE':>10} {'nu':>7} "
          f"{'NMOS loss %':>11} {'PMOS loss %':>11} {'table err n %':>13} {'table err p %':>13}")
    for r in results:
        if r["P"] != P:
            continue
        errs = []
        for d in ("n", "p"):
            s = error[(r["load_pf"], r["size"], r["stage"], d)]
            errs.append((s["loss_sim"] - s["loss_table"]) / s["loss_sim"] * 100)
        nu = "" if r["nu"] is None else f"{r['nu']:.4f}"
        print(f"{r['load_pf']:>8.4g} {r['size']:>4} {r['stage']:>5} {r['vgs_ratio']:>9.3f} "
              f"{r['duty_factor']:>10.4g} {r['age']:>10.4g} {nu:>7} {r['loss_n'] * 100:>11.4f} "
              f"{r['loss_p'] * 100:>11.4f} {errs[0]:>13.3g} {errs[1]:>13.3g}")
