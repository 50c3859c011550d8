import json
from pathlib import Path

from bondbreak.aging import flow

ROOT = Path(__file__).resolve().parents[2]
from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)
INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def faster_after(profile: str, fresh_extracted):
    fresh_extracted([INV1])
    status = flow.age(ROOT / f"tests/cases/profiles/{profile}.toml", [INV1], BUILD, 2,
                      pending_check=False)
    assert status == 0
    folder = BUILD / "aged" / f"{profile}__{CORNER}"
    found = json.loads((folder / "compare.json").read_text())["faster"]
    rows = (folder / "faster.txt").read_text().splitlines()
    return found, rows


def test_nbti_alone_makes_cell_fall_faster_at_large_slew_and_is_listed(fresh_extracted):
    # With only the PMOS aged, the weaker pull-up fights the pull-down less, so cell_fall gets faster at
    # large slew and small load. Such points are expected and must be listed.
    found, rows = faster_after("nbti_only", fresh_extracted)
    fall = [f for f in found if f["table"] == "cell_fall"]
    assert fall, "expected faster cell_fall points under NBTI alone"
    worst = max(fall, key=lambda f: f["fresh_ns"] - f["aged_ns"])
    assert worst["slew_ns"] >= 0.5 and worst["load_pf"] <= 0.01
    assert any(r.startswith(f"finding:faster:nbti_only__{CORNER}:{INV1}:A->Y:cell_fall ") for r in rows)


def test_hcd_alone_makes_cell_rise_faster_at_large_slew_and_is_listed(fresh_extracted):
    # with only the NMOS aged, the same holds for cell_rise
    found, rows = faster_after("hcd_only", fresh_extracted)
    rise = [f for f in found if f["table"] == "cell_rise"]
    assert rise, "expected faster cell_rise points under HCD alone"
    worst = max(rise, key=lambda f: f["fresh_ns"] - f["aged_ns"])
    assert worst["slew_ns"] >= 0.5 and worst["load_pf"] <= 0.01
    assert any(r.startswith(f"finding:faster:hcd_only__{CORNER}:{INV1}:A->Y:cell_rise ") for r in rows)


def test_the_twin_runs_at_the_candidates_alone_with_a_whole_grid_runs_values(fresh_extracted, tmp_path):
    from dataclasses import replace

    from bondbreak.char.corner import read_corner
    from bondbreak.char.library import characterise
    from bondbreak.kit.paths import open_kit
    from bondbreak.liberty.reader import read_tables

    faster_after("nbti_only", fresh_extracted)
    name = f"nbti_only__{CORNER}"
    data = json.loads((BUILD / "aged" / name / "compare.json").read_text())
    fresh = read_tables(BUILD / "lib" / "fresh" / f"{CORNER}.lib")[INV1][("A", "Y")]
    eol = read_tables(BUILD / "lib" / "eol" / f"{name}.lib")[INV1][("A", "Y")]
    for table, counts in ((t, data["counts"][f"{INV1} A->Y {t}"]) for t in
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        f, a = fresh[table], eol[table]
        cand = sorted((s, l) for i, s in enumerate(f.index_1) for j, l in enumerate(f.index_2)
                      if a.values[a.index_1.index(s)][a.index_2.index(l)] < f.values[i][j])
        twin = sorted((s, l) for s, l, _v in data["twin"].get(f"{INV1} A->Y {table}", []))
        # a candidate gets its twin value, a point that is no candidate gets none
        assert twin == cand, table
        assert (counts["noise_ps"] is None) == (not cand), table
    # a candidate's twin value is the one a run of the whole grid on the twin netlist gives there
    s_, l_, value = data["twin"][f"{INV1} A->Y cell_fall"][0]
    kit = open_kit()
    start = {INV1: {k: (t["cell_rise"].index_1, t["cell_rise"].index_2)
                    for k, t in read_tables(BUILD / "lib" / "fresh" / f"{CORNER}.lib")[INV1].items()}}
    whole = tmp_path / "twin_whole.lib"
    characterise(kit, replace(read_corner(kit, CORNER), name=name), [INV1], BUILD, 2, whole,
                 "twin_whole", CORNER, netlist=str(BUILD / "twin" / name / "{cell}.sp"), start_axes=start)
    t = read_tables(whole)[INV1][("A", "Y")]["cell_fall"]
    assert f"{t.values[t.index_1.index(s_)][t.index_2.index(l_)]:.7g}" == f"{value:.7g}"
