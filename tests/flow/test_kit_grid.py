import json

from bondbreak.char.corner import parse_corner
from bondbreak.char.library import characterise
from bondbreak.kit.extract import cell_netlists
from bondbreak.kit.header import read_header
from bondbreak.kit.paths import open_kit
from bondbreak.liberty.reader import read_tables

from build_dir import BUILD  # noqa: E402  (build/tests/, one folder per xdist worker)

INV1 = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def test_kit_grid_axes_and_values_are_the_refined_grids_at_the_kit_points(fresh_extracted):
    # `--grid kit` gives CharLib's points. The values must be equal as written, as each point's stop
    # time and step come from the spans at the grid's four corners, which both grids share.
    refined = read_tables(fresh_extracted([INV1]))[INV1]
    template, _, failed = cell_netlists([INV1], BUILD)
    assert not failed
    out = BUILD / "kit_grid" / f"{CORNER}.lib"
    summary = BUILD / "kit_grid" / "summary.json"
    _, left_out, _ = characterise(open_kit(), parse_corner(CORNER), [INV1], BUILD / "kit_grid", 2, out,
                                  "kit_grid_test", CORNER, netlist=template, summary_path=summary,
                                  kit_grid=True)
    assert not left_out
    kit_axes = next(iter(read_header(open_kit().liberty(CORNER), [INV1]).axes[INV1].values()))
    got = read_tables(out)[INV1]
    assert json.loads(summary.read_text())["grid"] == "kit"
    for key, tables in got.items():
        for name, t in tables.items():
            assert (t.index_1, t.index_2) == (list(kit_axes[0]), list(kit_axes[1])), name
            r = refined[key][name]
            for i, x in enumerate(t.index_1):
                for j, y in enumerate(t.index_2):
                    assert t.values[i][j] == r.values[r.index_1.index(x)][r.index_2.index(y)], (name, x, y)
