from __future__ import annotations

from pathlib import Path

from . import chapter

CHAPTER = "Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies"
FIGSIZE_IN = (10.0, 4.5)
DPI = 100
COLUMN_WORDS = {"isub_over_id": "ISUB/ID", "age_fd": "AGE_FD (H = 1, m = 3)"}
PARAMETER_WORDS = {"c": "C", "n": "n", "h": "h", "vth_v": "Vth", "p": "p = n nG", "q": "q = n nD"}


def _md_table(head: list, rows: list) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return out


def _vdg(values: tuple) -> str:
    return ", ".join(f"{v:.1f} V" for v in values) + (" (tie)" if len(values) > 1 else "")


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def _bias(p) -> str:
    return f"{p.vds_v:.1f}/{p.vgs_v:.1f}"


# FIGURES

def figures(df, found, taus, fits) -> dict:
    return {
        "table": df[list(chapter.COLUMNS)].to_dict(orient="records"),
        "finding": {
            "holds": found.holds,
            "single_point_vds_v": list(found.single_point_vds),
            "per_vds": [{"vds_v": f.vds_v, "points": f.points, "holds": f.holds,
                         "dvth0_largest_at_zero": f.dvth0_largest_at_zero,
                         "isub_largest_elsewhere": f.isub_largest_elsewhere,
                         "age_fd_largest_elsewhere": f.age_fd_largest_elsewhere,
                         "vdg_of_largest_dvth0": list(f.vdg_of_largest_dvth0),
                         "vdg_of_largest_isub": list(f.vdg_of_largest_isub),
                         "vdg_of_largest_age_fd": list(f.vdg_of_largest_age_fd)} for f in found.per_vds]},
        "kendall": [{"x": t.x, "y": t.y, "tau": t.tau, "p_value": t.p_value, "concordant": t.concordant,
                     "discordant": t.discordant, "tied_x": t.tied_x, "tied_y": t.tied_y,
                     "tied_both": t.tied_both, "pairs": t.pairs} for t in taus],
        "fits": [{"name": f.name, "dof": f.dof, "chisqr": f.chisqr, "redchi": f.redchi,
                  "parameters": [{"name": p.name, "value": p.value, "stderr": p.stderr, "unit": p.unit,
                                  "at_bound": p.at_bound, "bound": p.bound} for p in f.parameters],
                  "correlations": [list(c) for c in f.correlations],
                  "points": [{"vds_v": p.vds_v, "vgs_v": p.vgs_v, "measured_mv": p.measured_mv,
                              "fitted_mv": p.fitted_mv, "residual_mv": p.residual_mv,
                              "residual_pct": p.residual_pct, "loo_mv": p.loo_mv,
                              "loo_residual_mv": p.loo_residual_mv, "loo_residual_pct": p.loo_residual_pct}
                             for p in f.points]} for f in fits],
    }


# PLOT

def write_plot(fits, png: Path, run_words: str) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=FIGSIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    measured_axis, residual_axis = fig.subplots(1, 2)
    every = [v for f in fits for p in f.points for v in (p.measured_mv, p.fitted_mv, p.loo_mv)]
    span = (0.9 * min(every), 1.1 * max(every))
    measured_axis.plot(span, span, color="black", linewidth=0.8, label="fitted = measured")
    for k, f in enumerate(fits):
        colour = f"C{k}"
        measured = [p.measured_mv for p in f.points]
        measured_axis.plot(measured, [p.fitted_mv for p in f.points], "o", color=colour,
                           label=f"{f.name}, fitted")
        measured_axis.plot(measured, [p.loo_mv for p in f.points], "o", mfc="none", color=colour,
                           label=f"{f.name}, leave-one-out")
        offset = (k - 0.5) * 0.35
        residual_axis.bar([i + offset for i in range(len(f.points))], [p.residual_pct for p in f.points],
                          width=0.35, color=colour, label=f.name)
        residual_axis.plot([i + offset for i in range(len(f.points))], [p.loo_residual_pct for p in f.points],
                           "o", mfc="none", color=colour, label=f"{f.name}, leave-one-out")
    measured_axis.set_xlim(span)
    measured_axis.set_ylim(span)
    measured_axis.set_xlabel("measured dVTH0 (mV)")
    measured_axis.set_ylabel("fitted dVTH0 (mV)")
    measured_axis.legend(fontsize=7, loc="upper left")
    measured_axis.grid(True, alpha=0.3)
    residual_axis.axhline(0.0, color="black", linewidth=0.8)
    residual_axis.set_xticks(range(len(fits[0].points)), [_bias(p) for p in fits[0].points], fontsize=8)
    residual_axis.set_xlabel("VDS/VGS (V)")
    residual_axis.set_ylabel("(fitted - measured) / measured (%)")
    residual_axis.legend(fontsize=7, loc="best")
    residual_axis.grid(True, alpha=0.3)
    fig.suptitle(f"Table 1, one-slope fits of dVTH0: {run_words}", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None})


# REPORT

def _parameter_rows(f) -> list:
    rows = []
    for p in f.parameters:
        value = f"{p.bound:.4g}" if p.at_bound else f"{p.value:.4g}"
        note = f"at its {p.at_bound} bound, where its standard error means little" if p.at_bound else ""
        stderr = "not estimated" if p.stderr is None else f"{p.stderr:.4g}"
        rows.append([PARAMETER_WORDS[p.name], value, stderr, p.unit or "none", note])
    return rows


def _point_rows(f) -> list:
    return [[_bias(p), f"{p.measured_mv:.0f}", f"{p.fitted_mv:.1f}", f"{p.residual_mv:+.1f}",
             f"{p.residual_pct:+.1f}", f"{p.loo_mv:.1f}", f"{p.loo_residual_mv:+.1f}", f"{p.loo_residual_pct:+.1f}"]
            for p in f.points]


def _finding_words(found) -> str:
    judged = " and ".join(f"{f.vds_v:.1f} V" for f in found.per_vds)
    single = " and ".join(f"{v:.1f} V" for v in found.single_point_vds)
    tail = f" VDS = {single} has one point and is not judged." if single else ""
    if found.holds:
        return (f"The table shows the chapter's statement at every drain voltage with two or more points "
                f"({judged}).{tail}")
    failed = " and ".join(f"{f.vds_v:.1f} V" for f in found.per_vds if not f.holds)
    return f"The table does not show the chapter's statement at VDS = {failed}.{tail}"


def write_report(df, found, taus, fits, table_path, out_md: Path, png: Path, run_words: str) -> None:
    out = [f"# Table 1 of the chapter, finding and one-slope fits: {run_words}", ""]
    out += [f"We read Table 1 of \"{CHAPTER}\" (section 2.4.2) from `{table_path}`, check the chapter's "
            "statement under it per drain voltage, give Kendall's tau of the pooled rankings, and fit "
            "dVTH0 with one slope against the field-driven age of Eq. 8 and the energy-driven age of "
            "Eq. 10. Every figure here is from this run.", ""]

    out += ["## Table as read", ""]
    out += _md_table(["VDS (V)", "VGS (V)", "VDG (V)", "ISUB/ID", "AGE_FD (H = 1, m = 3)", "dVTH0 (mV)"],
                     [[f"{r.vds_v:g}", f"{r.vgs_v:g}", f"{r.vdg_v:g}", f"{r.isub_over_id:.4g}",
                       f"{r.age_fd:.3g}", f"{r.dvth0_mv:g}"] for r in df.itertuples()])
    out += ["", "VDG is VDS - VGS, checked against the column to 1 uV.", ""]

    out += ["## Finding per drain voltage", ""]
    out += ["The chapter states that the largest dVTH0 is at VDS = VGS (VDG = 0) for each VDS, while "
            "ISUB/ID and the ages do not follow. We check it at each VDS with two or more points. It holds "
            "there when the VDG = 0 point's dVTH0 exceeds every other point's and some other point's "
            "ISUB/ID exceeds the VDG = 0 point's. A tie for the largest counts against it. AGE_FD is "
            "given beside it as a figure.", ""]
    out += _md_table(["VDS (V)", "points", "VDG of largest dVTH0", "VDG of largest ISUB/ID",
                      "VDG of largest AGE_FD", "largest dVTH0 at VDG = 0", "largest ISUB/ID elsewhere",
                      "largest AGE_FD elsewhere", "holds"],
                     [[f"{f.vds_v:.1f}", f.points, _vdg(f.vdg_of_largest_dvth0), _vdg(f.vdg_of_largest_isub),
                       _vdg(f.vdg_of_largest_age_fd), _yes(f.dvth0_largest_at_zero),
                       _yes(f.isub_largest_elsewhere), _yes(f.age_fd_largest_elsewhere), _yes(f.holds)]
                      for f in found.per_vds])
    out += ["", _finding_words(found), ""]

    out += ["## Kendall's tau, pooled", ""]
    out += ["Kendall's tau-b (scipy.stats.kendalltau) over all seven points, with the pairs counted by our "
            "own code. It is a figure only, since the statement is per drain voltage and the pooled "
            "ranking mixes three drain voltages.", ""]
    out += _md_table(["against dVTH0", "tau-b", "concordant pairs", "discordant pairs",
                      "tied pairs (x, y, both)", "pairs", "p-value"],
                     [[COLUMN_WORDS[t.x], f"{t.tau:+.4f}", t.concordant, t.discordant,
                       f"{t.tied_x}, {t.tied_y}, {t.tied_both}", t.pairs, f"{t.p_value:.3f}"] for t in taus])
    out += [""]

    out += ["## One-slope fits", ""]
    out += ["One stress time cannot fix Eq. 11's time law, so each fit has one slope. Both fit in log "
            "space: the residual is ln(fitted) - ln(measured) with unit weights, by lmfit's least_squares. "
            "The reduced chi-square is the sum of squared log residuals over the degrees of freedom. "
            "Each point is also predicted by a refit without it (leave-one-out). Residuals in the tables "
            "are fitted - measured, in mV and in % of measured. They are figures, not pass marks.", ""]
    out += ["- Eq. 8: dVTH0 = C AGE_FD(h)^n with AGE_FD(h) = AGE_FD(H = 1) exp(h VDG). H divides the age "
            "in Eq. 8, so this is H = exp(-h VDG). C, n and h on 7 points leave 4 degrees of freedom.",
            "- Eq. 10 at one stress time: dVTH0 = C (VGS - Vth)^p (1 / ln(ID/ISUB))^q with p = n nG and "
            f"q = n nD, K taken into C. Vth is kept between {chapter.VTH_LEAST_V:g} V and the smallest VGS "
            f"less {chapter.VTH_BELOW_VGS_V * 1e3:g} mV. C, Vth, p and q on 7 points leave 3 degrees of "
            "freedom.", ""]
    out += _md_table(["fit", "degrees of freedom", "sum of squared log residuals", "reduced chi-square",
                      "largest abs. residual (%)", "largest abs. leave-one-out residual (%)"],
                     [[f.name, f.dof, f"{f.chisqr:.4g}", f"{f.redchi:.4g}",
                       f"{max(abs(p.residual_pct) for p in f.points):.1f}",
                       f"{max(abs(p.loo_residual_pct) for p in f.points):.1f}"] for f in fits])
    out += [""]
    for f in fits:
        out += [f"### {f.name}", ""]
        out += _md_table(["parameter", "value", "standard error", "unit", "note"], _parameter_rows(f))
        out += [""]
        if f.correlations:
            pairs = ", ".join(f"{PARAMETER_WORDS[a]} with {PARAMETER_WORDS[b]} {c:+.3f}"
                              for a, b, c in f.correlations)
            out += [f"Correlations above {chapter.CORRELATION_SHOWN:g} in size: {pairs}.", ""]
        for p in f.parameters:
            if p.at_bound:
                out += [f"{PARAMETER_WORDS[p.name]} ends on its {p.at_bound} bound of {p.bound:g} {p.unit}, "
                        "where the fit presses against the bound, so its value is the bound's and not the "
                        "table's. The degrees of freedom above still count it as fitted.", ""]
        out += _md_table(["VDS/VGS (V)", "measured (mV)", "fitted (mV)", "residual (mV)", "residual (%)",
                          "leave-one-out (mV)", "leave-one-out residual (mV)", "leave-one-out residual (%)"],
                         _point_rows(f))
        out += [""]
    out += [f"`{png.name}` plots fitted and leave-one-out dVTH0 against measured, and the residuals per "
            "point, for both fits.", ""]
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(out), encoding="utf-8")


def run_chapter(table_path, out_md, run_words: str) -> dict:
    out_md = Path(out_md)
    png = out_md.with_suffix(".png")
    df = chapter.read_table(table_path)
    found = chapter.finding(df)
    taus = chapter.kendall(df)
    fits = chapter.fits(df)
    write_plot(fits, png, run_words)
    write_report(df, found, taus, fits, table_path, out_md, png, run_words)
    return figures(df, found, taus, fits) | {"md": str(out_md), "png": str(png)}
