import copy
import math

import numpy as np
import pytest

from bondbreak.study.figures import StudyError
from bondbreak.study import report
from bondbreak.study.report import write_study_report

RUN = "bondbreak study drivers --profile ci, test run"
LOADS_PF = (0.01, 0.04)
SIZES = (1, 2, 4, 8)
# NMOS losses: drops 0.01, 0.004, 0.001 against rises 0.0004, 0.0008, 0.0018, so the knee is at 4
MAIN_N = {1: 0.02, 2: 0.01, 4: 0.006, 8: 0.005}
PRE_N = {1: 0.002, 2: 0.0024, 4: 0.0032, 8: 0.005}
SENTENCE = ("On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; "
            "the knee is at 4, within the chapter's 2 to 4.")
# corrected NMOS losses: drops 0.01, 0.001, 0.001 against rises 0.0006, 0.0012, 0.0027, so the knee is at 2
MAIN_C = {1: 0.03, 2: 0.02, 4: 0.019, 8: 0.018}
PRE_C = {1: 0.003, 2: 0.0036, 4: 0.0048, 8: 0.0075}
NU = {"pre": 0.125, "main": 0.25}
NO_DYNAMIC = {"nu": None, "dvth_n_corrected_v": None, "loss_n_corrected": None, "local_slope": None,
              "local_slope_corrected": None, "quasi_saturated": None, "quasi_saturated_corrected": None}


def _results(dynamic=False, main_c=MAIN_C, pre_c=PRE_C):
    rows = []
    for load_pf in LOADS_PF:
        for s in SIZES:
            for stage, loss_n in (("pre", PRE_N[s]), ("main", MAIN_N[s])):
                past = stage == "main" and s == 1 and load_pf == 0.04
                row = {"load_pf": load_pf, "P": 2, "size": s, "stage": stage,
                       "cell": f"sky130_fd_sc_hd__inv_{1 if stage == 'pre' else s}",
                       "vgs_ratio": 0.4, "duty_factor": 12.5, "age": 2.5e5, "past_knee": past,
                       "dvth_n_v": 0.03, "dvth_p_v": 0.041, "loss_n": loss_n, "loss_p": 0.01,
                       **NO_DYNAMIC}
                if dynamic:
                    row.update(nu=NU[stage], dvth_n_corrected_v=0.04,
                               loss_n_corrected=(pre_c if stage == "pre" else main_c)[s],
                               local_slope=0.2 if past else 0.45,
                               local_slope_corrected=0.35 if past else 0.46,
                               quasi_saturated=past, quasi_saturated_corrected=False)
                rows.append(row)
    return rows


# the table's loss is 5 % below the simulated one everywhere but on one PMOS, 10 % above
def _second(results, worst_first=False):
    rows = []
    for r in results:
        for d in ("n", "p"):
            sim = r[f"loss_{d}"]
            rows.append({"load_pf": r["load_pf"], "P": r["P"], "size": r["size"], "stage": r["stage"],
                         "device": d, "loss_sim": sim, "loss_table": sim * 0.95})
    worst = next(x for x in rows if (x["load_pf"], x["size"], x["stage"], x["device"]) ==
                 (0.04, 8, "main", "p"))
    worst["loss_table"] = worst["loss_sim"] * 1.1
    if worst_first:
        rows.remove(worst)
        rows.insert(0, worst)
    return rows


def _waveforms():
    t = np.linspace(0, 20e-9, 201)
    return {"size": 4, "pre": (t, np.maximum(0, 1 - abs(t - 5e-9) / 1e-9)),
            "main": (t, np.maximum(0, 2 - abs(t - 6e-9) / 1e-9))}


def _write(tmp_path, results=None, second=None, waveforms=None, shown_P=2):
    results = _results() if results is None else results
    out = tmp_path / "study_ci.md"
    write_study_report(out, RUN, "ci", results, _second(results) if second is None else second,
                       _waveforms() if waveforms is None else waveforms, shown_P)
    return out


def test_report_rows_finding_and_plots(tmp_path):
    out = _write(tmp_path)
    md = out.read_text()
    assert md.splitlines()[0] == f"# Driver study on profile ci: {RUN}"
    # size 4 main: NMOS loss 0.6 %, 0.006 / 0.02 = 0.3 of inv_1's; size 1 pre: 0.2 %, 0.1
    row = "| {} | {} | inv_{} | 0.400 | 12.5 | 2.5e+05 | 30.00 | 41.00 | {} | {} | 1.000 | no |"
    assert row.format(4, "main", 4, "0.600", "0.3000") in md
    assert row.format(1, "pre", 1, "0.200", "0.1000") in md
    assert md.count(SENTENCE) == 2
    assert "### Load 0.01 pF, P = 2" in md and "### Load 0.04 pF, P = 2" in md
    assert "- inv_1 main NMOS at load 0.04 pF, P = 2, size 1: AGE 2.5e+05 V^2 s" in md
    # (0.005 - 0.0055) / 0.005 = -10 %
    assert ("The largest error is -10 %, on the PMOS of load 0.04 pF, P = 2, size 8, main, where the "
            "simulated loss is 1 % and the table's 1.1 %.") in md
    for name in ("figures", "rage", "errors"):
        png = tmp_path / f"study_ci_{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"]({png.name})" in md


# the largest error found wherever it stands in the list
def test_largest_error_first_or_last(tmp_path):
    results = _results()
    md = _write(tmp_path, results, _second(results, worst_first=True)).read_text()
    assert "The largest error is -10 %, on the PMOS of load 0.04 pF, P = 2, size 8, main" in md


def _broken(change):
    results = _results()
    change(results)
    return results


@pytest.mark.parametrize("change, words", [
    (lambda rs: rs[3].pop("duty_factor"), r"results\[3\]: no duty_factor"),
    (lambda rs: rs[5].update(vgs_ratio=math.nan), r"results\[5\]: vgs_ratio nan is not a finite"),
    (lambda rs: rs[0].update(loss_p=math.inf), r"results\[0\]: loss_p inf is not a finite"),
    (lambda rs: rs[2].update(past_knee="no"), r"results\[2\]: past_knee 'no' is not true or false"),
    (lambda rs: rs[2].update(stage="mid"), r"results\[2\]: stage 'mid' is not pre or main"),
    (lambda rs: rs.pop(7), "results: no load 0.01 pF, P = 2, size 8, main"),
    (lambda rs: rs.append(dict(rs[0])), "load 0.01 pF, P = 2, size 1, pre is given twice"),
    (lambda rs: [r.update(loss_n=0.0) for r in rs if r["stage"] == "main" and r["size"] == 1],
     "at load 0.01 pF, P = 2: the inv_1 main driver's loss is zero"),
])
def test_a_broken_result_fails_before_anything_is_written(tmp_path, change, words):
    results = _broken(change)
    second = _second([r for r in _results()])
    with pytest.raises(StudyError, match=words):
        _write(tmp_path, results, second)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, words", [
    (lambda ss: ss.pop(4), "no row for load 0.01 pF, P = 2, size 2, pre NMOS"),
    (lambda ss: ss[1].update(loss_table=math.nan), r"second_method\[1\]: loss_table nan"),
    (lambda ss: ss[1].update(loss_sim=0.02), "differs from the result's loss_p 0.01"),
    (lambda ss: ss[1].pop("device"), r"second_method\[1\]: no device"),
    (lambda ss: ss.clear(), "second_method: no rows"),
])
def test_a_broken_second_method_fails_before_anything_is_written(tmp_path, change, words):
    second = _second(_results())
    change(second)
    with pytest.raises(StudyError, match=words):
        _write(tmp_path, second=second)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, words", [
    (lambda w: w.pop("main"), "waveforms: no main stage"),
    (lambda w: w.update(size=16), "size 16 is not among the results' sizes"),
    (lambda w: w.update(pre=(w["pre"][0], np.full(201, np.nan))), r"waveforms\['pre'\]: a value is not"),
    (lambda w: w.update(pre=(w["pre"][0][:5], w["pre"][1])), r"waveforms\['pre'\]: t_s and rage"),
])
def test_broken_waveforms_fail_before_anything_is_written(tmp_path, change, words):
    w = copy.deepcopy(_waveforms())
    change(w)
    with pytest.raises(StudyError, match=words):
        _write(tmp_path, waveforms=w)
    assert list(tmp_path.iterdir()) == []


# loss_sim must be the result's own loss to 1e-6 relative
@pytest.mark.parametrize("factor, agrees", [(1 + 1e-7, True), (1 + 1e-5, False)])
def test_second_method_loss_just_either_side_of_the_match(tmp_path, factor, agrees):
    second = _second(_results())
    second[1]["loss_sim"] *= factor
    if agrees:
        assert _write(tmp_path, second=second).is_file()
    else:
        with pytest.raises(StudyError, match=r"second_method\[1\]: loss_sim .* differs"):
            _write(tmp_path, second=second)


# DYNAMIC-STRESS CORRECTION

# the text alone: the plots are drawn in test_report_rows_finding_and_plots
@pytest.fixture
def no_plots(monkeypatch):
    for name in ("plot_figures", "plot_rage", "plot_errors"):
        monkeypatch.setattr(report, name, lambda *args: None)

def test_without_hci_dynamic_the_report_says_so(tmp_path, no_plots):
    md = _write(tmp_path).read_text()
    assert ("## Dynamic-stress correction\n\nThe profile has no [hci.dynamic], so no dynamic-stress "
            "correction is applied.") in md
    assert "local slope" not in md


def test_with_hci_dynamic_the_report_tables_nu_losses_slopes_and_verdicts(tmp_path, no_plots):
    md = _write(tmp_path, _results(dynamic=True)).read_text()
    # size 4 main: nu 0.25, loss 0.6 % without and 1.9 % with; size 1 main at 0.04 pF is past its knee
    assert "| main | 4 | 0.2500 | 0.600 | 1.900 | 0.450 | 0.460 | no | no |" in md
    assert "| pre | 2 | 0.1250 | 0.240 | 0.360 | 0.450 | 0.460 | no | no |" in md
    assert "| main | 1 | 0.2500 | 2.000 | 3.000 | 0.200 | 0.350 | yes | no |" in md
    assert md.count("| without the correction | yes | yes | 4 | yes |") == 2
    assert md.count("| with the correction | yes | yes | 2 | yes |") == 2
    assert md.count("The chapter's 2-to-4 knee survives the correction, moving from 4 to 2.") == 2
    assert md.count("With the correction, on this profile the main driver's NMOS loss falls with size and "
                    "the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.") == 2
    assert "No NMOS is past its knee here, so there is no quasi-saturation for the correction to keep." in md
    assert ("Quasi-saturation does not survive the correction on the one quasi-saturated NMOS past the "
            "knee.") in md
    assert "no [hci.dynamic]" not in md


# the corrected finding is taken on the corrected losses, whichever of the two has the earlier knee
@pytest.mark.parametrize("swap, before, after", [(False, 4, 2), (True, 2, 4)])
def test_the_corrected_knee_comes_from_the_corrected_losses(tmp_path, no_plots, swap, before, after):
    rows = _results(dynamic=True)
    if swap:
        for r in rows:
            r["loss_n"], r["loss_n_corrected"] = r["loss_n_corrected"], r["loss_n"]
    md = _write(tmp_path, rows).read_text()
    assert md.count(f"| without the correction | yes | yes | {before} | yes |") == 2
    assert md.count(f"| with the correction | yes | yes | {after} | yes |") == 2
    assert f"knee survives the correction, moving from {before} to {after}." in md


# the corrected main drop 2 -> 4 of 0.0011 or 0.0013 against the pre-driver's rise of 0.0012
@pytest.mark.parametrize("main_4, knee, verdict", [
    (0.0189, 2, "survives the correction, moving from 4 to 2"),
    (0.0187, 4, "survives the correction, staying at 4"),
])
def test_the_corrected_knee_either_side_of_its_pick(tmp_path, no_plots, main_4, knee, verdict):
    main_c = {**MAIN_C, 4: main_4, 8: main_4 - 0.001}
    md = _write(tmp_path, _results(dynamic=True, main_c=main_c)).read_text()
    assert md.count(f"| with the correction | yes | yes | {knee} | yes |") == 2
    assert f"The chapter's 2-to-4 knee {verdict}." in md


def test_a_knee_the_correction_removes(tmp_path, no_plots):
    main_c = {1: 0.04, 2: 0.02, 4: 0.01, 8: 0.005}
    md = _write(tmp_path, _results(dynamic=True, main_c=main_c)).read_text()
    assert "The chapter's 2-to-4 knee does not survive the correction, which removes it." in md


@pytest.mark.parametrize("change, words", [
    (lambda rs: rs[3].update(nu="0.25"), r"results\[3\]: nu '0.25' is not a finite number"),
    (lambda rs: rs[3].update(nu=math.nan), r"results\[3\]: nu nan is not a finite number"),
    (lambda rs: rs[3].update({**NO_DYNAMIC, "loss_n_corrected": 0.02}),
     r"results\[3\]: loss_n_corrected 0.02 is given but nu is None"),
    (lambda rs: rs[3].update(nu=None), r"results\[3\]: dvth_n_corrected_v 0.04 is given but nu is None"),
    (lambda rs: rs[3].pop("nu"), r"results\[3\]: no nu"),
    (lambda rs: rs[3].update(nu=0.6), r"results\[3\]: nu 0.6 lies outside \[0, 0.5\]"),
    (lambda rs: rs[3].update(quasi_saturated_corrected=None),
     r"results\[3\]: quasi_saturated_corrected None is not true or false"),
    (lambda rs: rs[3].update(loss_n_corrected=None), r"results\[3\]: loss_n_corrected None is not a finite"),
    (lambda rs: [rs[3].update(NO_DYNAMIC)], "results: load 0.01 pF, P = 2, size 1, pre gives nu and load "
     "0.01 pF, P = 2, size 2, main does not"),
])
def test_a_garbled_dynamic_result_fails_before_anything_is_written(tmp_path, change, words):
    results = _results(dynamic=True)
    change(results)
    with pytest.raises(StudyError, match=words):
        _write(tmp_path, results, _second(_results(dynamic=True)))
    assert list(tmp_path.iterdir()) == []


def test_a_stage_whose_nu_differs_between_p_fails(tmp_path, no_plots):
    rows = _results(dynamic=True)
    rows += [{**r, "P": 20} for r in rows]
    rows[-1]["nu"] = 0.26
    with pytest.raises(StudyError, match="nu 0.26 at load 0.04 pF, P = 20, size 8, main differs from 0.25 "
                                         "at P = 2"):
        _write(tmp_path, rows)


def test_a_shown_p_without_results_fails(tmp_path, no_plots):
    with pytest.raises(StudyError, match="shown_P 20 is not among the results' P 2"):
        _write(tmp_path, shown_P=20)


# three NMOS past the knee, quasi-saturated without the correction, one of them still with it
def test_quasi_saturation_kept_on_some_names_the_rest():
    past = [((0.01, 2, s, stage), {"quasi_saturated": True, "quasi_saturated_corrected": kept})
            for s, stage, kept in ((1, "pre", False), (2, "main", True), (8, "main", False))]
    assert report.saturation_verdict(past) == (
        "Quasi-saturation survives the correction on 1 of the 3 quasi-saturated NMOS past the knee and "
        "is lost on the pre-driver at size 1 and the main driver at size 8.")
