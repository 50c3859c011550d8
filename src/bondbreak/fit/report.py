from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import nested
from .identify import CORRELATION_LIMIT, LOG_STDERR_LIMIT, FileFit, HcdOutcome, Settled
from .models import MECHANISMS
from .slopes import MEANING

FIGSIZE_IN = (8.0, 3.0)      # per panel
DPI = 100
BINS = 20
SHOWN_CORRELATION = 0.9      # correlations listed in the report


class FitReportError(ValueError):
    pass


def _g(x, digits: int = 6) -> str:
    return "-" if x is None else f"{x:.{digits}g}"


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(r) + " |" for r in rows]


# HISTOGRAM

def write_histogram(fits: list[FileFit], png: Path, run_words: str) -> None:
    """ln(fitted / measured) of every row, one panel a fit."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=(FIGSIZE_IN[0], FIGSIZE_IN[1] * len(fits)), dpi=DPI)
    FigureCanvasAgg(fig)
    axes = np.atleast_1d(fig.subplots(len(fits), 1))
    for ax, fit in zip(axes, fits):
        final = fit.settled.final
        r = final.residual
        ax.hist(r, bins=BINS, histtype="stepfilled", alpha=0.5, color="C0", edgecolor="C0")
        ax.axvline(0.0, color="black", linewidth=0.8)
        ax.set_title(f"{fit.mechanism}, {fit.label}: {final.name}, {len(r)} rows, "
                     f"reduced chi-square {final.redchi:.3g}", fontsize=9)
        ax.set_ylabel("rows")
        ax.grid(True, alpha=0.3)
    axes[-1].set_xlabel("ln(fitted / measured dVth)")
    fig.suptitle(f"run: {run_words}", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


# SECTIONS

def _params(settled: Settled) -> list[str]:
    final = settled.final
    rows = []
    for name, value in final.values.items():
        if name in final.fixed:
            rows.append([name, _g(value, 10), "-", "held"])
        elif name in settled.unidentifiable:
            rows.append([name, _g(value, 10), _g(final.stderr.get(name), 2),
                         f"unidentifiable: {settled.unidentifiable[name]}"])
        else:
            rows.append([name, _g(value, 10), _g(final.stderr.get(name), 2), "fitted"])
    for name, why in settled.left_out.items():
        if name not in final.values:
            rows.append([name, "-", "-", f"left out: {why}"])
    return _table(["parameter", "value", "stderr", "status"], rows)


def _fitted(settled: Settled) -> list[str]:
    """The parameters as fitted, on which the identifiability rule is judged."""
    md = []
    for fit in (settled.two, settled.one):
        if fit is None:
            continue
        rows = [[p, MEANING[p], _g(v, 8), _g(fit.fitted_stderr.get(p), 2)] for p, v in fit.fitted.items()]
        axis = "AGE" if fit.mechanism == "HCD" else "t_eff"
        md += [f"{fit.name}, as fitted (the centre of the rows' {axis} at {_g(math.exp(fit.centre), 4)}):",
               ""] + _table(["fitted", "meaning", "value", "stderr"], rows) + [""]
    return md


def _correlations(settled: Settled) -> list[str]:
    out = []
    for fit in (settled.two, settled.one):
        if fit is None:
            continue
        big = [f"{p} and {q} {r:+.4f}" for (p, q), r in sorted(fit.correl.items())
               if r is not None and abs(r) > SHOWN_CORRELATION]
        out.append(f"- {fit.name}: " + (", ".join(big) if big else f"none above {SHOWN_CORRELATION:g}"))
    return out


RULE_WORDS = {"count": "the count of rows", "knee": "the knee's place",
              "identifiability": "the identifiability rule", "nested test": "the nested-model test"}


def _decision(s: Settled) -> list[str]:
    """Which rule decided the second slope, in the rules' order."""
    if s.two is None:
        return [f"No two-slope fit was made, and its second slope is left out. The data hold {s.why}. "
                f"The count of rows decided. One slope is an upper bound on the shift, since Eq. 11 "
                f"with S < 0 never exceeds its smaller term.", ""]
    held = ("S held at the base profile's value, as the rows stop within a decade of the knee"
            if s.S_held else "S fitted, as the rows reach a decade past the knee")
    unit = f"V^{s.two.fixed['P']:g} s" if s.mechanism == "HCD" else "s"
    md = [f"The two-slope fit ({held}) put the knee at {_g(s.two.knee, 4)} {unit}. Its reduced chi-square is "
          f"{s.two.redchi:.4g}, the one-slope fit's {s.one.redchi:.4g}.", ""]
    if not s.tested:
        md += ["The knee lies inside the rows and every fitted parameter is identifiable. The "
               "nested-model test runs on the picked P only, and this P is not the pick.", ""]
    elif s.kept:
        md += [f"Decided by {RULE_WORDS[s.rule]}: {s.why}.", ""]
    else:
        md += [f"Decided by {RULE_WORDS[s.rule]}: {s.why}. The second slope is left out, and one slope "
               f"is an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its smaller "
               f"term.", ""]
    if s.S_sensitivity:
        moves = ", ".join(f"{100 * change:+.3g} % with S at {factor:g} times its value"
                          for factor, change in s.S_sensitivity.items())
        largest = "AGE" if s.mechanism == "HCD" else "t_eff"
        md += [f"Sensitivity to S: the fitted shift at the data's largest {largest} moves {moves}, the "
               f"other parameters refitted.", ""]
    return md


def _settled(s: Settled) -> list[str]:
    md = _params(s) + [""] + _decision(s)
    if s.two is not None:
        judged = ", ".join(f"{k} ({why})" for k, why in s.two_judged.items())
        md += [f"Unidentifiable in the two-slope fit (a fitted stderr above the value, or above "
               f"{LOG_STDERR_LIMIT:g} for a fitted logarithm, no stderr, starts of equal chi-square "
               f"apart, or a correlation above {CORRELATION_LIMIT:g}): {judged or 'none'}.", ""]
    md += _fitted(s)
    md += ["Correlations above 0.9 between fitted parameters:", ""] + _correlations(s) + [""]
    return md


def _hcd(fit: FileFit) -> list[str]:
    outcome: HcdOutcome = fit.outcome
    a = outcome.picked.final.values["a"]
    md = [f"We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = {a:g} held) to the "
          f"{len(fit.frame)} rows at each P. Slope 1 is fitted as its shift at the geometric centre of "
          "the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit "
          "of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is "
          "the same at every size of shift.", ""]
    rows = []
    for P, s in outcome.by_P.items():
        slopes = f"{s.final.slopes}" + ("" if s.tested else " (not tested)")
        rule = s.rule if s.tested else "-"
        rows.append([f"{P:g}", MECHANISMS.get(P, "-"), slopes, rule, f"{outcome.redchi[P]:.4g}",
                     "yes" if P == outcome.pick else ""])
    md += _table(["P", "mechanism", "slopes", "decided by", "reduced chi-square", "pick"], rows) + [""]
    ranked = sorted(outcome.redchi.values())
    if len(ranked) > 1:
        md += [f"The pick, P = {outcome.pick:g} ({MECHANISMS.get(outcome.pick, '-')}), has the least "
               f"reduced chi-square, {ranked[1] / ranked[0]:.3g} times below the next, taken before the "
               f"nested-model test, which runs on the pick alone ({nested.BOOTSTRAP_DRAWS} bootstrap "
               f"draws, level {nested.LEVEL:g}).", ""]
    md += _settled(outcome.picked)
    return md


def _nbti(fit: FileFit) -> list[str]:
    s: Settled = fit.outcome
    v = s.final.values
    n_text = "n fitted" if "n" in s.final.stderr else f"n = {v['n']:g} held"
    md = [f"We fitted [(A t_eff^n)^S + N0^S]^(1/S), t_eff the stress time scaled to {v['T_ref_c']:g} C "
          f"by Arrhenius with Ea = {v['Ea_eV']:g} eV, {n_text}, to the {len(fit.frame)} rows. A is "
          "fitted as the shift at the geometric centre of the rows' t_eff and N0 as the knee where "
          "A t_eff^n meets it. The residual is ln(fitted / measured).", "",
          f"Reduced chi-square of the {s.final.name} fit: {s.final.redchi:.4g}.", ""]
    return md + _settled(s)


def _residual_rows(fit: FileFit) -> list[str]:
    f, final = fit.frame, fit.settled.final
    hcd = "vds_v" in f.columns and fit.mechanism == "HCD"
    header = ["line", "VGS V"] + (["VDS V"] if hcd else []) + ["T C", "t s", "Vth V"] + \
        (["VDSAT V"] if hcd else []) + ["dVth V", "fitted V", "ln residual"]
    rows = []
    for k in range(len(f)):
        r = f.iloc[k]
        line = str(int(r["line"])) if "line" in f.columns else str(k + 1)
        row = [line, _g(r["vgs_v"], 4)] + ([_g(r["vds_v"], 4)] if hcd else []) + \
            [_g(r["temp_c"], 4), _g(r["t_s"], 4), _g(r.get("vth_v"), 4)] + \
            ([_g(r["vdsat_v"], 4)] if hcd else []) + \
            [_g(r["dvth_v"], 4), _g(final.fitted_v[k], 4), f"{final.residual[k]:+.3g}"]
        rows.append(row)
    return _table(header, rows)


def _synthetic(result) -> list[str]:
    md = ["## Recovered against true", "",
          f"The data were made from the case's parameters on each row's own Vth and VDSAT, once "
          f"noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's "
          f"default_rng({result.seed}), and refitted by the path real data take. Noise-free data must "
          f"recover every fitted parameter to 1e-6 relative; noisy data must put each true value "
          f"within 3 standard errors (z).", ""]
    rows = []
    for part in result.parts:
        for c in part.compared:
            rows.append([part.mechanism, c.name, _g(c.true, 8), _g(c.clean, 10), _g(c.rel_err, 2),
                         _g(c.noisy, 6), _g(c.stderr, 2), _g(c.z, 3)])
    md += _table(["mechanism", "parameter", "true", "noise-free fit", "relative error", "noisy fit",
                  "stderr", "z"], rows) + [""]
    rows = []
    for part in result.parts:
        expected = "reached" if part.stress.stress["second_slope_reached"] else "not reached"
        for run in (part.clean, part.noisy):
            s = run.settled
            rows.append([part.mechanism, run.label, expected, str(s.final.slopes), RULE_WORDS[s.rule],
                         "-" if s.S_held is None else ("held" if s.S_held else "fitted")])
    md += ["The second slope, as the case file expects it and as the fits settled it:", ""]
    md += _table(["mechanism", "run", "case file", "slopes fitted", "decided by", "S"], rows) + [""]
    for part, same in zip(result.parts, result.same):
        md += [f"The same curve as {same.other} in other units: the fitted shifts differ by at most "
               f"{same.shift_rel:.2g} relative at any row of either run; the slopes "
               f"{'agree' if same.slopes_equal else 'differ'} and the picks "
               f"{'agree' if same.picks_equal else 'differ'} ({part.mechanism}).", ""]
    if result.failures:
        md += ["Checks that failed:", ""] + [f"- {f}" for f in result.failures] + [""]
    else:
        md += ["Every check passes: the recoveries above, the mechanism pick, and the number of slopes "
               "the case's data reach" + (", and the shifts of the same curve in other units."
                                          if result.same else "."), ""]
    return md


# REPORT

def write_report(md_path, run_words: str, fits: list[FileFit], synthetic=None) -> Path:
    """reports/fit_<name>.md and the residual histogram beside it. For a synthetic case, the rows
    and the histogram are the noisy fits'; the noise-free fits are summarised."""
    md_path = Path(md_path)
    if not isinstance(run_words, str) or not run_words.strip():
        raise FitReportError(f"{md_path}: no words naming the run (command and date)")
    if not fits:
        raise FitReportError(f"{md_path}: no fit to report")
    name = md_path.stem.removeprefix("fit_")
    png = md_path.with_name(f"{md_path.stem}_residuals.png")
    shown = [f for f in fits if synthetic is None or f.label != "noise-free"]

    md = [f"# Fit {name}: {run_words}", ""]
    md += ["## Data", ""]
    md += _table(["mechanism", "run", "file", "rows", "flags"],
                 [[f.mechanism, f.label, f"`{f.csv}`", str(len(f.frame)), str(len(f.flags))]
                  for f in fits]) + [""]
    flags = sorted({flag for f in fits for flag in f.flags})
    md += ([f"- {flag}" for flag in flags] if flags else ["No row is flagged."]) + [""]
    if synthetic is not None:
        md += _synthetic(synthetic)
    for fit in fits:
        md += [f"## {fit.mechanism}, {fit.label}", ""]
        md += _hcd(fit) if isinstance(fit.outcome, HcdOutcome) else _nbti(fit)
        if fit not in shown:
            worst = float(np.max(np.abs(fit.settled.final.residual)))
            md += [f"The largest |ln residual| of the {len(fit.frame)} rows is {worst:.2g}.", ""]
    md += ["## Residuals", "", f"Figure: `{png.name}`, from the run {run_words}.", "",
           f"![ln residuals]({png.name})", ""]
    for fit in shown:
        md += [f"### {fit.mechanism}, {fit.label}", ""] + _residual_rows(fit) + [""]

    write_histogram(shown, png, run_words)
    md_path.parent.mkdir(parents=True, exist_ok=True)
    md_path.write_text("\n".join(md).rstrip("\n") + "\n")
    return md_path
