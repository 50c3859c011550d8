from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..report.inputs import _md_table, _short
from .figures import CHAPTER_KNEE, StudyError, finding

DYNAMIC_KEYS = ("nu", "dvth_n_corrected_v", "loss_n_corrected", "local_slope", "local_slope_corrected",
                "quasi_saturated", "quasi_saturated_corrected")
DYNAMIC_NUMBERS = DYNAMIC_KEYS[:5]
DYNAMIC_FLAGS = DYNAMIC_KEYS[5:]
RESULT_KEYS = ("load_pf", "P", "size", "stage", "cell", "vgs_ratio", "duty_factor", "age",
               "past_knee", "dvth_n_v", "dvth_p_v", "loss_n", "loss_p", *DYNAMIC_KEYS)
RESULT_NUMBERS = ("load_pf", "P", "vgs_ratio", "duty_factor", "age", "dvth_n_v", "dvth_p_v",
                  "loss_n", "loss_p")
SECOND_KEYS = ("load_pf", "P", "size", "stage", "device", "loss_sim", "loss_table")
STAGES = ("pre", "main")
STAGE_WORDS = {"pre": "pre-driver", "main": "main driver"}
DEVICES = {"n": "NMOS", "p": "PMOS"}
LOSS_MATCH = 1e-6           # loss_sim against the result's loss, relative
NU_MAX = 0.5                # min(tau_h, tau_e) / tau_c, the two classes sharing the counted time
NU_MATCH = 1e-9             # nu between the P of one stage, relative
FIGSIZE_IN = (11.0, 7.0)
DPI = 100
HIST_BINS = 20
HIST_MIN_SPAN_PCT = 1e-6   # errors all zero still get bins of finite width


# INPUT CHECKS

def _finite(row: dict, key: str, where: str) -> float:
    x = row[key]
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)) or \
            not math.isfinite(x):
        raise StudyError(f"{where}: {key} {x!r} is not a finite number")
    return float(x)


def _size(row: dict, where: str) -> int:
    s = row["size"]
    if isinstance(s, bool) or not isinstance(s, (int, np.integer)) or s < 1:
        raise StudyError(f"{where}: size {s!r} is not a whole number of at least 1")
    return int(s)


def _rows(rows, keys: tuple, what: str) -> list[tuple[str, dict]]:
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"{what}: no rows")
    out = []
    for i, r in enumerate(rows):
        where = f"{what}[{i}]"
        if not isinstance(r, dict):
            raise StudyError(f"{where}: not a dict")
        missing = [k for k in keys if k not in r]
        if missing:
            raise StudyError(f"{where}: no {', '.join(missing)}")
        if r["stage"] not in STAGES:
            raise StudyError(f"{where}: stage {r['stage']!r} is not pre or main")
        out.append((where, r))
    return out


def _results(rows) -> dict:
    """{(load_pf, P, size, stage): row}, every figure checked."""
    out = {}
    for where, r in _rows(rows, RESULT_KEYS, "results"):
        x = {k: _finite(r, k, where) for k in RESULT_NUMBERS}
        x["size"] = _size(r, where)
        x["stage"] = r["stage"]
        if not isinstance(r["cell"], str) or not r["cell"].strip():
            raise StudyError(f"{where}: cell {r['cell']!r} is not a cell name")
        x["cell"] = r["cell"]
        if not isinstance(r["past_knee"], (bool, np.bool_)):
            raise StudyError(f"{where}: past_knee {r['past_knee']!r} is not true or false")
        x["past_knee"] = bool(r["past_knee"])
        for k in ("load_pf", "duty_factor"):
            if not x[k] > 0:
                raise StudyError(f"{where}: {k} {x[k]!r} is not positive")
        if x["age"] < 0:
            raise StudyError(f"{where}: age {x['age']!r} is negative")
        x.update(_dynamic(r, where))
        key = (x["load_pf"], x["P"], x["size"], x["stage"])
        if key in out:
            raise StudyError(f"{where}: {_name(key)} is given twice")
        out[key] = x
    _one_profile(out)
    return out


def _dynamic(r: dict, where: str) -> dict:
    """The row's corrected figures, every one None without [hci.dynamic] and every one given with it."""
    if r["nu"] is None:
        given = [k for k in DYNAMIC_KEYS if r[k] is not None]
        if given:
            raise StudyError(f"{where}: {given[0]} {r[given[0]]!r} is given but nu is None")
        return {k: None for k in DYNAMIC_KEYS}
    x = {k: _finite(r, k, where) for k in DYNAMIC_NUMBERS}
    if not 0 <= x["nu"] <= NU_MAX * (1 + NU_MATCH):
        raise StudyError(f"{where}: nu {x['nu']!r} lies outside [0, {NU_MAX:g}]")
    for k in DYNAMIC_FLAGS:
        if not isinstance(r[k], (bool, np.bool_)):
            raise StudyError(f"{where}: {k} {r[k]!r} is not true or false")
        x[k] = bool(r[k])
    return x


def _one_profile(results: dict) -> None:
    """Every row gives nu or none does, and a stage's nu is the same at every P."""
    keys = list(results)
    given = [k for k in keys if results[k]["nu"] is not None]
    if given and len(given) < len(keys):
        bare = next(k for k in keys if results[k]["nu"] is None)
        raise StudyError(f"results: {_name(given[0])} gives nu and {_name(bare)} does not")
    first = {}
    for k in given:
        load_pf, P, size, stage = k
        ref = first.setdefault((load_pf, size, stage), k)
        a, b = results[ref]["nu"], results[k]["nu"]
        if not math.isclose(a, b, rel_tol=NU_MATCH, abs_tol=1e-15):
            raise StudyError(f"results: nu {b!r} at {_name(k)} differs from {a!r} at P = {ref[1]:g}, "
                             f"though nu does not depend on P")


def _second(rows, results: dict) -> list[dict]:
    """The second method's rows with their error in %, one per device of every result."""
    out, seen = [], set()
    for where, r in _rows(rows, SECOND_KEYS, "second_method"):
        if r["device"] not in DEVICES:
            raise StudyError(f"{where}: device {r['device']!r} is not n or p")
        x = {k: _finite(r, k, where) for k in ("load_pf", "P", "loss_sim", "loss_table")}
        key = (x["load_pf"], x["P"], _size(r, where), r["stage"])
        if key not in results:
            raise StudyError(f"{where}: {_name(key)} has no result")
        if (key, r["device"]) in seen:
            raise StudyError(f"{where}: {_name(key)} {DEVICES[r['device']]} is given twice")
        seen.add((key, r["device"]))
        if x["loss_sim"] == 0:
            raise StudyError(f"{where}: loss_sim is zero, so the error has no scale")
        mine = results[key][f"loss_{r['device']}"]
        if not math.isclose(x["loss_sim"], mine, rel_tol=LOSS_MATCH):
            raise StudyError(f"{where}: loss_sim {x['loss_sim']} differs from the result's "
                             f"loss_{r['device']} {mine}")
        out.append({"key": key, "device": r["device"], **x,
                    "error_pct": (x["loss_sim"] - x["loss_table"]) / x["loss_sim"] * 100})
    missing = [(k, d) for k in results for d in DEVICES if (k, d) not in seen]
    if missing:
        k, d = missing[0]
        raise StudyError(f"second_method: no row for {_name(k)} {DEVICES[d]} "
                         f"({len(missing)} missing)")
    return out


def _waveforms(waveforms, sizes: set) -> tuple[int, dict]:
    if not isinstance(waveforms, dict) or "size" not in waveforms:
        raise StudyError("waveforms: no size")
    size = _size(waveforms, "waveforms")
    if size not in sizes:
        raise StudyError(f"waveforms: size {size} is not among the results' sizes {sorted(sizes)}")
    out = {}
    for stage in STAGES:
        if stage not in waveforms:
            raise StudyError(f"waveforms: no {stage} stage")
        try:
            t, rage = (np.asarray(x, float) for x in waveforms[stage])
        except (TypeError, ValueError):
            raise StudyError(f"waveforms[{stage!r}] is not a pair (t_s, rage) of numbers") from None
        if t.ndim != 1 or t.shape != rage.shape or t.size < 2:
            raise StudyError(f"waveforms[{stage!r}]: t_s and rage are not two series of one length "
                             f"with two samples or more")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(rage))):
            raise StudyError(f"waveforms[{stage!r}]: a value is not finite")
        out[stage] = (t, rage)
    return size, out


def _words(values) -> str:
    """1, 2, 20 -> '1, 2 and 20'"""
    text = [f"{x:g}" for x in values]
    return text[0] if len(text) == 1 else f"{', '.join(text[:-1])} and {text[-1]}"


def _name(key: tuple) -> str:
    load_pf, P, size, stage = key
    return f"load {load_pf:g} pF, P = {P:g}, size {size}, {stage}"


# FINDING PER LOAD AND P

def _finding(results: dict, load_pf: float, P: float, sizes: list, key: str) -> dict:
    main = {s: results[(load_pf, P, s, "main")][key] for s in sizes}
    pre = {s: results[(load_pf, P, s, "pre")][key] for s in sizes}
    which = "" if key == "loss_n" else f", {key}"
    try:
        return finding(sizes, main, pre)
    except StudyError as e:
        raise StudyError(f"results at load {load_pf:g} pF, P = {P:g}{which}: {e}") from None


def _groups(results: dict) -> dict:
    """{(load_pf, P): {"sizes": [...], "finding": {...}, "corrected": {...} or None}}, loads and P
    ascending. "corrected" is the finding on the corrected losses."""
    out = {}
    for load_pf, P in sorted({k[:2] for k in results}):
        sizes = sorted({k[2] for k in results if k[:2] == (load_pf, P)})
        for s in sizes:
            for stage in STAGES:
                if (load_pf, P, s, stage) not in results:
                    raise StudyError(f"results: no {_name((load_pf, P, s, stage))}")
        dynamic = results[(load_pf, P, sizes[0], "main")]["nu"] is not None
        out[(load_pf, P)] = {
            "sizes": sizes, "finding": _finding(results, load_pf, P, sizes, "loss_n"),
            "corrected": _finding(results, load_pf, P, sizes, "loss_n_corrected") if dynamic else None}
    return out


# PLOTS

def largest_error(second: list[dict]) -> dict:
    """The row of the largest |error|, the first of ties."""
    return max(second, key=lambda x: abs(x["error_pct"]))


def _figure(rows: int, cols: int, height_in: float):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=(FIGSIZE_IN[0], height_in), dpi=DPI)
    FigureCanvasAgg(fig)
    return fig, np.atleast_2d(fig.subplots(rows, cols, squeeze=False))


def _save(fig, png: Path, title: str) -> None:
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


def plot_figures(results: dict, groups: dict, png: Path, title: str) -> None:
    """VGS ratio, duty factor and NMOS loss against size; a row per load, a line per P and stage."""
    loads = sorted({k[0] for k in groups})
    Ps = sorted({k[1] for k in groups})
    fig, axes = _figure(len(loads), 3, 2.6 * len(loads) + 0.8)
    panels = (("vgs_ratio", "VGS ratio", 1.0), ("duty_factor", "duty factor", 1.0),
              ("loss_n", "NMOS loss (%)", 100.0))
    for row, load_pf in enumerate(loads):
        every = sorted({s for (load, _), g in groups.items() if load == load_pf for s in g["sizes"]})
        for col, (key, label, scale) in enumerate(panels):
            ax = axes[row, col]
            for i, P in enumerate(Ps):
                if (load_pf, P) not in groups:
                    continue
                sizes = groups[(load_pf, P)]["sizes"]
                for stage, style in (("main", "-"), ("pre", "--")):
                    y = [results[(load_pf, P, s, stage)][key] * scale for s in sizes]
                    ax.plot(sizes, y, style, marker="o", color=f"C{i % 10}",
                            label=f"P = {P:g}, {stage}")
            ax.set_xscale("log", base=2)
            ax.set_xticks(every, [str(s) for s in every])
            if key == "duty_factor":
                ax.set_yscale("log")
            ax.set_title(f"{label}, load {load_pf:g} pF", fontsize=9)
            ax.set_xlabel("main-driver size")
            ax.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7)
    _save(fig, png, title)


def plot_rage(size: int, waves: dict, png: Path, title: str) -> None:
    fig, axes = _figure(len(STAGES), 1, 5.0)
    for ax, stage in zip(axes[:, 0], STAGES):
        t, rage = waves[stage]
        ax.plot(t * 1e9, rage, color="C0")
        ax.set_title(f"{stage} stage NMOS, main-driver size {size}", fontsize=9)
        ax.set_ylabel("Rage (V^P)")
        ax.grid(True, alpha=0.3)
    axes[-1, 0].set_xlabel("t (ns)")
    _save(fig, png, title)


def plot_errors(second: list[dict], png: Path, title: str) -> None:
    every = [x["error_pct"] for x in second]
    low, high = min(min(every), 0.0), max(max(every), 0.0)
    edges = np.linspace(low, max(high, low + HIST_MIN_SPAN_PCT), HIST_BINS + 1)

    fig, axes = _figure(1, 1, 4.5)
    ax = axes[0, 0]
    for d, name in DEVICES.items():
        e = [x["error_pct"] for x in second if x["device"] == d]
        if e:
            ax.hist(e, bins=edges, alpha=0.6, label=f"{name} ({len(e)})")
    ax.axvline(0.0, color="black", linewidth=0.8)
    worst = largest_error(second)
    ax.set_title(f"largest error {worst['error_pct']:.3g} %, {DEVICES[worst['device']]} of "
                 f"{_name(worst['key'])}", fontsize=9)
    ax.set_xlabel("(simulated - table) / simulated (%)")
    ax.set_ylabel("devices")
    ax.legend(fontsize=8)
    ax.grid(True, alpha=0.3)
    _save(fig, png, title)


# REPORT

def _table(results: dict, load_pf: float, P: float, group: dict) -> list[str]:
    rows = []
    f = group["finding"]
    for s in group["sizes"]:
        for stage in STAGES:
            r = results[(load_pf, P, s, stage)]
            relative = (f["main_relative"] if stage == "main" else f["pre_relative"])[s]
            rows.append([str(s), stage, _short(r["cell"]), f"{r['vgs_ratio']:.3f}",
                         f"{r['duty_factor']:.4g}", f"{r['age']:.4g}", f"{r['dvth_n_v'] * 1e3:.2f}",
                         f"{r['dvth_p_v'] * 1e3:.2f}", f"{r['loss_n'] * 100:.3f}",
                         f"{relative:.4f}", f"{r['loss_p'] * 100:.3f}",
                         "yes" if r["past_knee"] else "no"])
    return _md_table(["size", "stage", "cell", "VGS ratio", "duty factor",
                      f"NMOS AGE (V^{P:g} s)", "dVth NMOS (mV)", "dVth PMOS (mV)", "NMOS loss (%)",
                      "NMOS loss / inv_1 main's", "PMOS loss (%)", "NMOS past the knee"], rows)


# DYNAMIC-STRESS CORRECTION

def _knee_words(f: dict) -> str:
    return "no knee" if f["knee"] is None else f"the knee at {f['knee']}"


def knee_verdict(static: dict, corrected: dict) -> str:
    """Whether the chapter's 2-to-4 knee survives the correction, from the two findings."""
    low, high = CHAPTER_KNEE
    k0, k1 = static["knee"], corrected["knee"]
    if static["knee_in_range"] and corrected["knee_in_range"]:
        move = f"staying at {k1}" if k0 == k1 else f"moving from {k0} to {k1}"
        return f"The chapter's {low}-to-{high} knee survives the correction, {move}."
    if static["knee_in_range"]:
        change = "removes it" if k1 is None else f"moves it from {k0} to {k1}"
        return f"The chapter's {low}-to-{high} knee does not survive the correction, which {change}."
    if corrected["knee_in_range"]:
        return (f"There is no {low}-to-{high} knee without the correction ({_knee_words(static)}), and "
                f"the correction brings one at {k1}.")
    return (f"There is no {low}-to-{high} knee either without the correction ({_knee_words(static)}) or "
            f"with it ({_knee_words(corrected)}).")


def saturation_verdict(past: list) -> str:
    """Whether Eq. 11's quasi-saturation survives the correction on the NMOS past their knee, given as
    (key, row) pairs."""
    if not past:
        return "No NMOS is past its knee here, so there is no quasi-saturation for the correction to keep."
    before = [(k, r) for k, r in past if r["quasi_saturated"]]
    if not before:
        return f"None of the {len(past)} NMOS past their knee is quasi-saturated even without the correction."
    kept = [k for k, r in before if r["quasi_saturated_corrected"]]
    lost = [f"the {STAGE_WORDS[k[3]]} at size {k[2]}" for k, r in before if not r["quasi_saturated_corrected"]]
    n = len(before)
    if len(kept) == n:
        which = "the one quasi-saturated NMOS" if n == 1 else f"all {n} quasi-saturated NMOS"
        return f"Quasi-saturation survives the correction on {which} past the knee."
    if not kept:
        which = "the one quasi-saturated NMOS" if n == 1 else f"any of the {n} quasi-saturated NMOS"
        return f"Quasi-saturation does not survive the correction on {which} past the knee."
    return (f"Quasi-saturation survives the correction on {len(kept)} of the {n} quasi-saturated NMOS "
            f"past the knee and is lost on {_words_list(lost)}.")


def _words_list(items: list) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _yes(x: bool) -> str:
    return "yes" if x else "no"


def _dynamic_section(results: dict, groups: dict, P: float) -> list[str]:
    md = ["## Dynamic-stress correction", ""]
    if all(r["nu"] is None for r in results.values()):
        return md + ["The profile has no [hci.dynamic], so no dynamic-stress correction is applied.", ""]
    low, high = CHAPTER_KNEE
    md += ["Without the correction each NMOS shift is the quasi-static Eq. 11. Over the two edge windows "
           "of a period we split the time Eq. 9 counts, tau_c, into hot-hole time tau_h and hot-electron "
           "time tau_e by the profile's [hci.dynamic]. The holds are static and add to neither class. "
           "The neutralised share nu = min(tau_h, tau_e) / tau_c loses the saturation of Eq. 11, so the "
           "corrected shift is dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1. nu does not depend on P.",
           "",
           "The corrected loss is simulated as the uncorrected one, the aged NMOS carrying the corrected "
           "shift. The local slope is d ln dVth_n / d ln AGE at the stage's ten-year AGE. An NMOS is "
           "quasi-saturated (section 2.5) where its local slope lies nearer n2 than n1.",
           ""]
    for (load_pf, gP), g in groups.items():
        if gP != P:
            continue
        rows = []
        for stage in STAGES:
            for s in g["sizes"]:
                r = results[(load_pf, P, s, stage)]
                rows.append([stage, str(s), f"{r['nu']:.4f}", f"{r['loss_n'] * 100:.3f}",
                             f"{r['loss_n_corrected'] * 100:.3f}", f"{r['local_slope']:.3f}",
                             f"{r['local_slope_corrected']:.3f}", _yes(r["quasi_saturated"]),
                             _yes(r["quasi_saturated_corrected"])])
        md += [f"### Load {load_pf:g} pF, P = {P:g}", ""]
        md += _md_table(["stage", "size", "nu", "NMOS loss (%)", "NMOS loss corrected (%)", "local slope",
                         "local slope corrected", "quasi-saturated", "quasi-saturated corrected"], rows)
        f0, f1 = g["finding"], g["corrected"]
        krows = [[name, _yes(f["main_falls"]), _yes(f["pre_rises"]),
                  "none" if f["knee"] is None else str(f["knee"]), _yes(f["knee_in_range"])]
                 for name, f in (("without the correction", f0), ("with the correction", f1))]
        md += [""] + _md_table(["NMOS losses", "main NMOS loss falls", "pre-driver NMOS loss rises", "knee",
                                f"knee within {low} to {high}"], krows)
        past = [(k, r) for k, r in results.items() if k[:2] == (load_pf, P) and r["past_knee"]]
        md += ["", f"- Without the correction, {_lower(f0['sentence'])}",
               f"- With the correction, {_lower(f1['sentence'])}", "",
               f"{knee_verdict(f0, f1)} {saturation_verdict(past)}", ""]
    return md


def _lower(sentence: str) -> str:
    return sentence[0].lower() + sentence[1:]


def write_study_report(out_md, run_words, profile_name, results, second_method, waveforms,
                       shown_P) -> None:
    """Write the Markdown report `out_md` and `<stem>_figures.png`, `<stem>_rage.png` and
    `<stem>_errors.png` beside it; every figure must be present and finite, or this raises, naming
    it, before anything is written. `shown_P` is the P of the dynamic-stress tables."""
    out_md = Path(out_md)
    for what, x in (("run_words", run_words), ("profile_name", profile_name)):
        if not isinstance(x, str) or not x.strip():
            raise StudyError(f"{what} {x!r} is not a non-empty string")
    res = _results(results)
    groups = _groups(res)
    second = _second(second_method, res)
    wave_size, waves = _waveforms(waveforms, {k[2] for k in res})
    worst = largest_error(second)
    loads = sorted({k[0] for k in groups})
    Ps = sorted({k[1] for k in groups})
    if isinstance(shown_P, bool) or shown_P not in Ps:
        raise StudyError(f"shown_P {shown_P!r} is not among the results' P {_words(Ps)}")
    past = [(k, r) for k, r in res.items() if r["past_knee"]]

    # every figure is in hand: draw, then write
    title = f"driver study, profile {profile_name}: {run_words}"
    pngs = {name: out_md.with_name(f"{out_md.stem}_{name}.png")
            for name in ("figures", "rage", "errors")}
    plot_figures(res, groups, pngs["figures"], title)
    plot_rage(wave_size, waves, pngs["rage"], title)
    plot_errors(second, pngs["errors"], title)

    low, high = CHAPTER_KNEE
    md = [f"# Driver study on profile {profile_name}: {run_words}", ""]
    md += ["## The chain", "",
           "Each main-driver size has its own chain. A pulse with both edges at the profile's input "
           "slew and period T = 2 / (activity x clock) drives a pre-driver (inv_1), which drives the "
           "main driver, which drives a fixed load. The main driver is inv_1, inv_2, inv_4 or inv_8, "
           "so its size is 1, 2, 4 or 8 as in the chapter's splits (section 2.5.2).",
           "",
           f"This run covers the loads {_words(loads)} pF, each with P = {_words(Ps)}. Each P takes "
           f"a_P = a (VDD - Vth)^(P0 - P), P0 being the profile's, so that every P has the profile's "
           f"DC rate at VGS = VDS = VDD.",
           "",
           "The figures below are those of each stage's NMOS, apart from the PMOS loss.",
           "",
           "- The VGS ratio is VGS at the instant of peak Rage over the stage's output-falling edge, "
           "divided by VDD (section 2.5.1).",
           "- The duty factor is Eq. 12 with Rage in place of ISUB^m, Rage_DC x T over the integral "
           "of Rage over T. Rage_DC is the largest Rage over VGS at VDS = VDD.",
           "- The ten-year drive loss is 1 - Idsat_aged / Idsat_fresh at VGS = VDS = VDD, the aged "
           "device carrying its stage's ten-year shift.",
           "- An NMOS is past the knee where its ten-year AGE lies beyond the crossing of Eq. 11's two "
           "slopes, (P2/P1)^(1/(n1 - n2)), so that the second slope rules its shift.",
           "",
           "The finding is stated on the NMOS loss, since every inverter's PMOS carries the same NBTI "
           "stress. The trade-off appears where the main driver's loss falls at every doubling of its "
           "size and the pre-driver's rises. The knee is the first size beyond which a doubling lowers "
           "the main driver's loss by less than it raises the pre-driver's. Both losses are taken "
           "relative to the inv_1 main driver's, as the chapter's Figure 14 compares them.", ""]

    md += ["## Findings", ""]
    frows = []
    for (load_pf, P), g in groups.items():
        f = g["finding"]
        frows.append([f"{load_pf:g}", f"{P:g}", "yes" if f["main_falls"] else "no",
                      "yes" if f["pre_rises"] else "no",
                      "none" if f["knee"] is None else str(f["knee"]),
                      "yes" if f["knee_in_range"] else "no"])
    md += _md_table(["load (pF)", "P", "main NMOS loss falls", "pre-driver NMOS loss rises", "knee",
                     f"knee within {low} to {high}"], frows)

    md += ["", "## Results per load and P", ""]
    for (load_pf, P), g in groups.items():
        md += [f"### Load {load_pf:g} pF, P = {P:g}", ""]
        md += _table(res, load_pf, P, g)
        md += ["", g["finding"]["sentence"], ""]

    md += ["## Devices past their knee", ""]
    if past:
        md += [f"- {_short(r['cell'])} {k[3]} NMOS at load {k[0]:g} pF, P = {k[1]:g}, size {k[2]}: "
               f"AGE {r['age']:.4g} V^{k[1]:g} s" for k, r in past]
    else:
        md += ["No NMOS reaches its knee in ten years."]

    md += [""] + _dynamic_section(res, groups, shown_P)

    md += ["## Plots", "",
           "VGS ratio, duty factor and NMOS loss against the main driver's size, a row per load. "
           "Solid lines are the main driver, dashed lines the pre-driver.", "",
           f"![figures against size]({pngs['figures'].name})", "",
           f"The Rage waveform of each stage's NMOS with the main driver at size {wave_size}.", "",
           f"![Rage waveforms]({pngs['rage'].name})", ""]

    md += ["## Second method", "",
           "The second method queries the device table at VGS - dVth for each device's aged drive "
           "current. Its error is (simulated - table) / simulated, in %.", ""]
    srows = []
    for d, name in DEVICES.items():
        e = [x["error_pct"] for x in second if x["device"] == d]
        srows.append([name, str(len(e)), f"{np.mean(e):.3g}", f"{max(abs(v) for v in e):.3g}"])
    md += _md_table(["device", "rows", "mean error (%)", "largest \\|error\\| (%)"], srows)
    k = worst["key"]
    md += ["", f"The largest error is {worst['error_pct']:.3g} %, on the {DEVICES[worst['device']]} of "
           f"{_name(k)}, where the simulated loss is {worst['loss_sim'] * 100:.4g} % and the table's "
           f"{worst['loss_table'] * 100:.4g} %.", "",
           f"![second method errors]({pngs['errors'].name})", ""]

    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(md))
