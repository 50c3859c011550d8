import re
from pathlib import Path

import pytest

from bondbreak.timing import chain, mapped_cells, tools

ROOT = Path(__file__).resolve().parents[2]
FIVE = ROOT / "tests" / "fixtures" / "bondbreak_tt_025C_1v80_five_cells.lib"
P = "sky130_fd_sc_hd__"
ALL_CLASSES = ["INV", "NOR3", "A2BB2OI", "MUX2I"]


def cell_span(text: str, cell: str) -> tuple:
    """(start, end) of the cell group `cell` in Liberty text."""
    start = text.index(f'  cell ("{cell}") {{')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return start, k


def without(lib: Path, cells: list, out: Path) -> Path:
    """A copy of the Liberty `lib` with the cell groups of `cells` removed."""
    text = lib.read_text()
    for cell in cells:
        start, end = cell_span(text, cell)
        text = text[:start] + text[end:].lstrip("\n")
    out.write_text(text)
    return out


@pytest.mark.parametrize("cut,classes", [([], ALL_CLASSES),
                                         ([P + "nor3_1"], ["INV", "A2BB2OI", "MUX2I"])],
                         ids=["five_cells", "library_cells"])
def test_abc_maps_with_each_class_and_opensta_times_it(tmp_path, cut, classes):
    # ABC maps to the gate types of the library's classes and a techmap puts its cells in them, as
    # `abc -liberty` does not map with these libraries
    lib = without(FIVE, cut, tmp_path / "lib.lib")
    assert sorted(mapped_cells.library_classes(lib)) == sorted(classes)
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")
    counts = mapped_cells.check_mapped(out, lib)
    assert sorted(counts) == sorted(classes)
    t = tools.sta_time(lib, out, "nor_aoi_mux", "s", "y_mux", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")
    assert {i for i, _ in t} == {"rise", "fall"}
    for v in t.values():
        assert v["ns"] > 0 and v["sdf_ns"] == pytest.approx(v["ns"], abs=1e-5)


EBUFN_LIB = ROOT / "tests" / "fixtures" / "bondbreak_tt_025C_1v80_ebufn_2.lib"


def with_cell_of(lib: Path, other: Path, cell: str, out: Path) -> Path:
    """A copy of `lib` with the cell group `cell` of `other` added."""
    text, src = lib.read_text(), other.read_text()
    start, stop = cell_span(src, cell)
    end = text.rstrip().rindex("}")
    out.write_text(text[:end] + src[start:stop] + "\n}\n")
    return out


def test_mapping_holds_with_the_three_state_cell_in_the_library(tmp_path):
    # ebufn_2 is a class of its own that ABC does not map to; the four classes still map, OpenSTA reads
    # the library with no warning and times the design with its SDF read back
    lib = with_cell_of(FIVE, EBUFN_LIB, P + "ebufn_2", tmp_path / "six.lib")
    assert sorted(mapped_cells.library_classes(lib)) == sorted(ALL_CLASSES + ["function (A)"])
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")
    assert sorted(mapped_cells.check_mapped(out, lib)) == sorted(ALL_CLASSES)
    t = tools.sta_time(lib, out, "nor_aoi_mux", "s", "y_mux", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")
    assert all(v["ns"] > 0 and v["sdf_ns"] == pytest.approx(v["ns"], abs=1e-5) for v in t.values())


def test_check_fails_with_mux2i_removed(tmp_path):
    lib = without(FIVE, [P + "mux2i_2"], tmp_path / "no_mux.lib")
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")      # the design's mux maps to other cells
    assert mapped_cells.check_mapped(out, lib)
    with pytest.raises(mapped_cells.MappingError, match="holds no MUX2I cell"):
        mapped_cells.check_mapped(out, lib, expect=ALL_CLASSES)


def test_one_class_library_fails_clearly(tmp_path):
    lib = without(FIVE, [P + "nor3_1", P + "a2bb2oi_1", P + "mux2i_2"], tmp_path / "inv.lib")
    with pytest.raises(mapped_cells.MappingError, match="only inverters"):
        tools.yosys_map(lib, tmp_path / "m.v", tmp_path / "yosys.log")


COMMITTED = sorted((ROOT / "liberty").glob("*.lib"))


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_each_committed_library_maps_with_every_class_it_holds(tmp_path, lib):
    assert len(COMMITTED) >= 2
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")
    assert sorted(mapped_cells.check_mapped(out, lib)) == sorted(mapped_cells.library_classes(lib))


SDF_MISS = ("listed miss (signoff/pending, miss:sdf-select-round-trip): write_sdf puts mux2i_2's "
            "positive_unate and negative_unate S->Y groups in two IOPATH S Y entries with no condition, "
            "and read_sdf gives both arcs one entry's delays")


@pytest.mark.xfail(strict=True, reason=SDF_MISS)
def test_sdf_round_trip_keeps_every_path_of_the_committed_fresh_sample(tmp_path):
    lib = ROOT / "liberty" / f"bondbreak_{P}tt_025C_1v80.lib"
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")
    t = tools.sta_time(lib, out, "nor_aoi_mux", "s", "y_mux", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")
    assert {k: v["sdf_ns"] for k, v in t.items()} == pytest.approx({k: v["ns"] for k, v in t.items()},
                                                                   abs=1e-5)


MUX_S = next(c for c in chain.CHAINS if c.name == "mux2i_S")


@pytest.fixture
def mux_chain(tmp_path):
    p = tmp_path / "chain.v"
    p.write_text(chain.verilog(MUX_S))
    return p


def test_opensta_propagates_the_tie_offs_of_the_select_chain(tmp_path, mux_chain):
    # A0 = 0, A1 = 1: Y = !S in both muxes, an inverter between: input rise gives output fall only
    t = tools.sta_time(FIVE, mux_chain, MUX_S.top, "in", "out", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")
    assert set(t) == {("rise", "fall"), ("fall", "rise")}
    assert chain.output_edges(MUX_S) == {"rise": "fall", "fall": "rise"}


def test_missing_liberty_fails(tmp_path, mux_chain):
    with pytest.raises(tools.ToolError, match="cannot read"):
        tools.sta_time(tmp_path / "none.lib", mux_chain, MUX_S.top, "in", "out", 0.1, 0.01,
                       tmp_path / "x.sdf", tmp_path / "sta.log")
    with pytest.raises((tools.ToolError, mapped_cells.MappingError), match="cannot read"):
        tools.yosys_map(tmp_path / "none.lib", tmp_path / "m.v", tmp_path / "y.log")


def test_garbled_liberty_fails(tmp_path, mux_chain):
    bad = tmp_path / "garbled.lib"
    text = FIVE.read_text()
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(tools.ToolError):
        tools.sta_time(bad, mux_chain, MUX_S.top, "in", "out", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log")


def test_missing_or_garbled_derate_tcl_fails(tmp_path, mux_chain):
    with pytest.raises(tools.ToolError, match="cannot read"):
        tools.sta_time(FIVE, mux_chain, MUX_S.top, "in", "out", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log", derate=tmp_path / "none.tcl")
    bad = tmp_path / "garbled.tcl"
    bad.write_text("set_timing_derate -late -cell_delay -rise [get_lib_cells\n")
    with pytest.raises(tools.ToolError):
        tools.sta_time(FIVE, mux_chain, MUX_S.top, "in", "out", 0.1, 0.01, tmp_path / "x.sdf",
                       tmp_path / "sta.log", derate=bad)


def test_garbled_opensta_report_fails():
    good = ("BBPATH rise fall 0.3 0.05\nBBPATH fall rise 0.4 0.06\nBBSDF read back\n"
            "BBPATH rise fall 0.3 0.05\nBBPATH fall rise 0.4 0.06\n")
    assert tools.parse_paths(good, "x")[("fall", "rise")] == {"ns": 0.4, "slew_ns": 0.06,
                                                              "sdf_ns": 0.4}
    with pytest.raises(tools.ToolError, match="no path from the fall"):
        tools.parse_paths(re.sub(r"BBPATH fall rise 0.4 0.06\n$", "", good), "x")
    with pytest.raises(tools.ToolError, match="garbled"):
        tools.parse_paths(good.replace("0.4 0.06\nBBSDF", "0.4O 0.06\nBBSDF"), "x")
    with pytest.raises(tools.ToolError, match="no single .BBSDF read back. line"):
        tools.parse_paths(good.replace("BBSDF read back\n", ""), "x")


def evaluate_mapped(text: str, inputs: dict) -> dict:
    """Net values of a mapped netlist from its cells' catalogue functions (tie-offs 1'h0 / 1'h1)."""
    from bondbreak.char import boolexpr
    from bondbreak.kit import catalogue
    cells = catalogue.load()
    insts = [(kind, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body)))
             for kind, body in re.findall(r"^\s*(\S+) \S+ \(\n(.*?)\);", text, re.M | re.S)]
    assigns = re.findall(r"^\s*assign (\S+) = (\S+);", text, re.M)
    nets = {**inputs, "1'h0": False, "1'h1": True}
    for _ in range(len(insts) + len(assigns) + 1):
        for kind, pins in insts:
            ins = {p: nets.get(n) for p, n in pins.items() if p != "Y"}
            if None not in ins.values():
                nets[pins["Y"]] = boolexpr.evaluate(boolexpr.parse(cells[kind].outputs[0].function), ins)
        for dst, src in assigns:
            if src in nets:
                nets[dst] = nets[src]
    return nets


@pytest.mark.parametrize("cut", [[], [P + "nor3_1", P + "mux2i_2"], [P + "a2bb2oi_1", P + "mux2i_2"]],
                         ids=["five_cells", "inv_aoi", "inv_nor"])
def test_mapped_netlist_computes_the_design_for_every_input(tmp_path, cut):
    # the techmap's tie-offs (nor3 C = 0; a2bb2oi A1_N = 1, A2_N = 0) checked on all 32 input vectors
    import itertools
    lib = without(FIVE, cut, tmp_path / "lib.lib")
    out = tmp_path / "mapped.v"
    tools.yosys_map(lib, out, tmp_path / "yosys.log")
    text = out.read_text()
    for a, b, c, d, s in itertools.product((False, True), repeat=5):
        nets = evaluate_mapped(text, {"a": a, "b": b, "c": c, "d": d, "s": s})
        assert nets["y_nor"] == (not (a or b or c))
        assert nets["y_aoi"] == ((a or b) and not (c and d))
        assert nets["y_mux"] == (not (b if s else a))
        assert nets["y_inv"] == (not d)
