"""The timed-path gate: error, worst pick in both orders (per path and over paths), the bound just past
its limit, which chains belong to a run, the table corners a chain is timed at; missing or garbled
inputs fail."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from bondbreak.char.cell import Table
from bondbreak.timing import chain, paths
from bondbreak.timing.chain import INV1, MUX2I, NOR3


def test_error_and_worst_in_both_orders():
    assert paths.error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert paths.worst({"rise": 3.0, "fall": -4.0}) == ("fall", -4.0)
    assert paths.worst({"fall": -4.0, "rise": 3.0}) == ("fall", -4.0)
    assert paths.worst({"rise": 5.0, "fall": -4.0}) == ("rise", 5.0)
    with pytest.raises(ValueError):
        paths.error_pct(0.4, 0.0)
    with pytest.raises(ValueError):
        paths.worst({})


def entry(w, gated=True, ch="nor3_A", point="profile", case="fresh"):
    return {"chain": ch, "point": point, "slew_ns": 0.1, "load_pf": 0.01, "case": case,
            "worst_pct": w, "worst_edge": "rise", "gated": gated}


def test_worst_entry_in_both_orders():
    a, b = entry(-6.0, ch="mux2i_S"), entry(5.0, ch="nor3_A")
    assert paths.worst_entry([a, b]) is a
    assert paths.worst_entry([b, a]) is a
    assert paths.worst_entry([]) is None


def test_gate_just_past_its_limit():
    paths.check_gate([entry(9.99), entry(-9.99, case="eol")])
    with pytest.raises(paths.PathGateError, match=r"mux2i_S at max_slew_min_load \(0.1 ns, 0.01 pF\) "
                                                  r"eol: -10.01 %"):
        paths.check_gate([entry(9.99), entry(-10.01, ch="mux2i_S", point="max_slew_min_load",
                                             case="eol")])
    with pytest.raises(paths.PathGateError, match="nor3_A at profile .* fresh: \\+10.01 %"):
        paths.check_gate([entry(10.01), entry(1.0, case="eol")])
    # every miss is named, none dropped
    with pytest.raises(paths.PathGateError, match="^2 timed paths"):
        paths.check_gate([entry(10.01), entry(-10.01, case="eol")])
    # fresh plus derates is a figure, not a bound
    paths.check_gate([entry(1.0), entry(12.4, gated=False, case="fresh_derate")])


def test_garbled_entry_fails():
    bad = entry(1.0)
    del bad["worst_pct"]
    with pytest.raises(KeyError):
        paths.check_gate([bad])


def test_chains_of_the_run():
    run, not_run = paths.split_chains(chain.CHAINS, [INV1, "sky130_fd_sc_hd__inv_8", NOR3, MUX2I])
    assert [c.name for c in run] == ["inv6", "nor3_A", "nor3_C", "mux2i_A0", "mux2i_S", "mux2i_S_pos"]
    assert not_run == {"a2bb2oi_A1_N": ["sky130_fd_sc_hd__a2bb2oi_1"],
                       "a2bb2oi_B1": ["sky130_fd_sc_hd__a2bb2oi_1"],
                       "ebufn_A": ["sky130_fd_sc_hd__ebufn_2"]}
    run, not_run = paths.split_chains(chain.CHAINS, [INV1])
    assert run == [] and set(not_run) == {c.name for c in chain.CHAINS}


def test_points_from_the_first_stage_index_1_and_the_last_stage_index_2():
    ch = chain.Chain("x", (chain.Stage(NOR3, "A", "Y", (("B", 0), ("C", 0))), chain.inv(INV1)))
    tables = {NOR3: {("A", "Y"): {"cell_rise": Table([0.01, 0.5, 1.5], [0.001, 0.05], [[0] * 2] * 3)}},
              INV1: {("A", "Y"): {"cell_rise": Table([0.02, 1.0], [0.0005, 0.002, 0.18], [[0] * 3] * 2)}}}
    assert paths.chain_points(ch, tables, "f.lib", 0.1, 0.01) == {
        "profile": (0.1, 0.01), "min_slew_min_load": (0.01, 0.0005), "min_slew_max_load": (0.01, 0.18),
        "max_slew_min_load": (1.5, 0.0005), "max_slew_max_load": (1.5, 0.18)}
    # an axis written in falling order gives the same corners
    tables[NOR3][("A", "Y")]["cell_rise"] = Table([1.5, 0.5, 0.01], [0.001, 0.05], [[0] * 2] * 3)
    assert paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)["max_slew_min_load"] == (1.5, 0.0005)
    del tables[INV1][("A", "Y")]["cell_rise"]
    with pytest.raises(paths.PathRunError, match="f.lib: no cell_rise for sky130_fd_sc_hd__inv_1 A->Y"):
        paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)


def test_a_chain_of_its_own_points_adds_them_and_a_clashing_name_fails():
    stage = chain.Stage(NOR3, "A", "Y", (("B", 0), ("C", 0)))
    tables = {NOR3: {("A", "Y"): {"cell_rise": Table([0.01, 1.5], [0.001, 0.05], [[0] * 2] * 2)}}}
    ch = chain.Chain("x", (stage,), (("max_slew_20ff", 1.5, 0.02),))
    got = paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)
    assert list(got) == [*paths.POINTS, "max_slew_20ff"] and got["max_slew_20ff"] == (1.5, 0.02)
    ch = chain.Chain("x", (stage,), (("profile", 1.5, 0.02),))
    with pytest.raises(paths.PathRunError, match="own point profile has the name of a standard point"):
        paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)


def test_points_of_a_select_stage_come_from_the_group_of_its_sense():
    # S with A0 = 0, A1 = 1 inverts: the negative group's axes, not the positive one's
    ch = chain.Chain("x", (chain.Stage(MUX2I, "S", "Y", (("A0", 0), ("A1", 1))),))
    tables = {MUX2I: {("S", "Y[positive_unate]"): {"cell_rise": Table([0.01, 1.0], [0.001, 0.1], [[0] * 2] * 2)},
                      ("S", "Y[negative_unate]"): {"cell_rise": Table([0.02, 1.5], [0.002, 0.2], [[0] * 2] * 2)}}}
    assert paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)["max_slew_max_load"] == (1.5, 0.2)
    ch = chain.Chain("x", (chain.Stage(MUX2I, "S", "Y", (("A0", 1), ("A1", 0))),))
    assert paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)["max_slew_max_load"] == (1.0, 0.1)
    del tables[MUX2I][("S", "Y[positive_unate]")]
    with pytest.raises(paths.PathRunError, match=r"no cell_rise for sky130_fd_sc_hd__mux2i_2 S->Y\[positive_unate\]"):
        paths.chain_points(ch, tables, "f.lib", 0.1, 0.01)


def test_settle_figures_take_the_largest_in_both_orders():
    a = {"rise": {"ns": 0.5, "slew_ns": 0.1}, "fall": {"ns": 0.3, "slew_ns": 0.4}}
    b = {"rise": {"ns": 0.6, "slew_ns": 0.2}, "fall": {"ns": 0.2, "slew_ns": 0.3}}
    assert paths.settle_figures({"fresh": a, "eol": b}) == (0.6, 0.4)
    assert paths.settle_figures({"eol": b, "fresh": a}) == (0.6, 0.4)
    with pytest.raises(ValueError):
        paths.settle_figures({})


def test_settle_figures_leave_out_the_kit_reference():
    ours = {"rise": {"ns": 0.5, "slew_ns": 0.1}, "fall": {"ns": 0.3, "slew_ns": 0.4}}
    kit = {"rise": {"ns": 0.9, "slew_ns": 0.7}, "fall": {"ns": 0.2, "slew_ns": 0.1}}
    cases = {"fresh": {"gated": True}, "kit": {"gated": False, "reference": True}}
    assert paths.settle_figures({"fresh": ours, "kit": kit}, cases) == (0.5, 0.4)
    assert paths.settle_figures({"kit": kit, "fresh": ours}, cases) == (0.5, 0.4)
    with pytest.raises(ValueError):
        paths.settle_figures({"kit": kit}, cases)


CLASSES_LIB = Path(__file__).parent / "cases" / "classes_five_cells.lib"


def test_cell_of_the_run_missing_from_a_library_fails_with_its_name(tmp_path, capsys):
    fresh, eol = tmp_path / "lib" / "fresh", tmp_path / "lib" / "eol"
    fresh.mkdir(parents=True), eol.mkdir(parents=True)
    text = CLASSES_LIB.read_text()
    (eol / "ci__tt_025C_1v80.lib").write_text(text)
    (fresh / "tt_025C_1v80.lib").write_text(
        re.sub(r'  cell \("sky130_fd_sc_hd__mux2i_2"\) \{.*?\n  \}\n', "", text, flags=re.S))
    prof = SimpleNamespace(name="ci", mission={"input_slew_ns": 0.1, "load_pf": 0.01,
                                               "timing_corners": ["tt_025C_1v80"]})
    assert paths.run_for_profile(prof, tmp_path, [INV1, NOR3, MUX2I]) == 1
    err = capsys.readouterr().err
    assert f"fresh/tt_025C_1v80.lib has no cell {MUX2I} of --cells" in err
    assert "eol/" not in err
    # a cell the catalogue does not know is refused before anything runs
    assert paths.run_for_profile(prof, tmp_path, [INV1, "nokit_inv_1"]) == 2
    (fresh / "tt_025C_1v80.lib").write_text(text[:300])
    assert paths.run_for_profile(prof, tmp_path, [INV1]) == 1
    assert "garbled Liberty" in capsys.readouterr().err


def test_paths_command_takes_the_run_cells(tmp_path):
    from bondbreak.cli import main
    profile = Path(__file__).resolve().parents[1] / "profiles" / "ci.toml"
    assert main(["paths", "--profile", str(profile), "--build", str(tmp_path), "--cells",
                 f"{INV1},nokit_inv_1"]) == 2
    # the CI sample by default: no library in an empty build fails
    assert main(["paths", "--profile", str(profile), "--build", str(tmp_path)]) == 1

