import json
import math

import numpy as np
import pytest

from bondbreak.lut import check as C
from bondbreak.lut.table import EXTRAPOLATED, Lut, TableError, multilinear

TEMPS = [-55.0, -40.0, 25.0, 125.0, 150.0]
LS = [0.15, 0.3, 0.6]
VGS = [0.0, 0.5, 1.0, 1.5]
VDS = [0.0, 0.1, 0.2, 0.6, 1.2]


def test_bilinear_off_the_grid_and_in_the_last_interval_with_all_corners_different():
    x, y = [0.0, 1.0, 3.0], [10.0, 20.0, 50.0]
    g = np.array([[1.0, 2.0, 7.0], [4.0, 3.0, 11.0], [5.0, 13.0, 17.0]])   # every corner differs
    # off the grid in both axes, first intervals: the bilinear formula written out,
    # (1-u)(1-w) g00 + u(1-w) g10 + (1-u) w g01 + u w g11
    u, w = 0.25, 0.5
    hand = (1 - u) * (1 - w) * 1 + u * (1 - w) * 4 + (1 - u) * w * 2 + u * w * 3
    assert multilinear(g, [x, y], [0.25, 15.0]) == pytest.approx(hand)
    # the last interval on both axes
    u, w = (2.5 - 1) / 2, (40 - 20) / 30
    hand = (1 - u) * (1 - w) * 3 + u * (1 - w) * 13 + (1 - u) * w * 11 + u * w * 17
    assert multilinear(g, [x, y], [2.5, 40.0]) == pytest.approx(hand)
    # the last node itself belongs to the last interval
    assert multilinear(g, [x, y], [3.0, 50.0]) == pytest.approx(17.0)


def test_outside_the_grid_fails_naming_the_axis():
    with pytest.raises(TableError, match="VDS"):
        multilinear(np.zeros((2, 2)), [[0, 1], [0, 1]], [0.5, 1.5], ["VGS", "VDS"])


def _table(tmp_path, polarity="n", mutate=None):
    """A table file whose log(id / VDS) is 2 VGS - 300 / T(K) - 0.05 / L - VDS / 4: linear in each of
    the table's own axes (VGS, VDS, -1/L, -1/T), so the interpolation must give it to rounding
    anywhere, the first VDS interval included; gm = 2 id; vth and vdsat are linear in their axes."""
    T, Lg, G, D = np.meshgrid(TEMPS, LS, VGS, VDS, indexing="ij")
    tk = T + 273.15
    ident = np.exp(2.0 * G - 300.0 / tk - 0.05 / Lg - D / 4) * D
    gm = 2.0 * ident
    gds = np.exp(2.0 * G - 300.0 / tk) * (1 - D / 2) / Lg
    vth = 0.5 + 0.001 * T + 0.1 * Lg - 0.02 * D
    vdsat = 0.1 + 0.2 * G + 0.01 * D
    data = {"id": ident, "gm": gm, "gds": gds, "vth": vth, "vdsat": vdsat}
    if mutate:
        mutate(data)
    sign = -1.0 if polarity == "p" else 1.0
    header = {"device": "test", "polarity": polarity, "w_um": 1.0,
              "axes": {"temp_c": TEMPS, "l_um": LS, "vgs": [sign * v + 0.0 for v in VGS],
                       "vds": [sign * v + 0.0 for v in VDS]},
              "order": ["temp_c", "l_um", "vgs", "vds"], "rated_temp_c": [-40.0, 125.0],
              "units": {}, "flags": {}}
    path = tmp_path / f"t_{polarity}.npz"
    np.savez(path, header=np.array(json.dumps(header)), **data)
    return path


def _exact(vgs, vds, l, t):
    tk = t + 273.15
    return math.exp(2.0 * vgs - 300.0 / tk - 0.05 / l - vds / 4) * vds


def test_id_is_exact_at_nodes_and_close_in_the_first_vds_interval(tmp_path):
    lut = Lut(_table(tmp_path))
    assert lut.query(1.0, 0.2, 0.3, 25.0).values["id"] == pytest.approx(_exact(1.0, 0.2, 0.3, 25.0))
    # the first VDS interval: log(id / VDS) is linear in VDS, so its limit at 0, extrapolated from the
    # nodes at 0.1 and 0.2 V, is right and the value between is too
    got = lut.query(1.0, 0.03, 0.3, 25.0).values["id"]
    assert got == pytest.approx(_exact(1.0, 0.03, 0.3, 25.0), rel=1e-9)
    assert lut.query(1.0, 0.03, 0.3, 25.0).values["gm"] == pytest.approx(2 * got, rel=1e-9)
    assert lut.query(1.0, 0.0, 0.3, 25.0).values["id"] == 0.0


def test_off_grid_on_every_axis_and_in_every_last_interval(tmp_path):
    lut = Lut(_table(tmp_path))
    for p in [(0.7, 0.45, 0.2, 60.0), (1.4, 1.0, 0.5, 140.0), (0.2, 0.05, 0.17, -50.0)]:
        assert lut.query(*p).values["id"] == pytest.approx(_exact(*p), rel=1e-9)


def test_vth_at_nodes_and_between_them(tmp_path):
    lut = Lut(_table(tmp_path))
    assert lut.query(0.5, 0.2, 0.3, 25.0).values["vth"] == pytest.approx(0.5 + 0.025 + 0.03 - 0.004)
    # linear in VGS and VDS, which are the table's own axes: exact between nodes of those
    v = lut.query(0.7, 0.45, 0.3, 25.0).values["vth"]
    assert v == pytest.approx(0.5 + 0.025 + 0.03 - 0.02 * 0.45)


def test_a_pmos_table_takes_signed_voltages(tmp_path):
    n, p = Lut(_table(tmp_path, "n")), Lut(_table(tmp_path, "p"))
    assert p.query(-0.7, -0.45, 0.2, 60.0).values == n.query(0.7, 0.45, 0.2, 60.0).values
    with pytest.raises(TableError, match="VGS"):
        p.query(0.7, -0.45, 0.2, 60.0)


@pytest.mark.parametrize("t, flag", [(-41.0, EXTRAPOLATED), (-40.0, ""), (125.0, ""),
                                     (126.0, EXTRAPOLATED)])
def test_the_flag_outside_minus_40_to_125_c(tmp_path, t, flag):
    assert Lut(_table(tmp_path)).query(0.7, 0.45, 0.2, t).flag == flag


def test_a_nan_in_a_table_fails_naming_it(tmp_path):
    path = _table(tmp_path, mutate=lambda d: d["vdsat"].__setitem__((0, 0, 1, 1), np.nan))
    with pytest.raises(TableError, match="vdsat holds a NaN"):
        Lut(path)


def test_a_garbled_table_file_fails(tmp_path):
    bad = tmp_path / "bad.npz"
    bad.write_bytes(b"not a table")
    with pytest.raises(TableError, match="not a device table"):
        Lut(bad)


# CHECK BOUNDS, FLOORS AND WORST
def test_floors_just_past_each_limit():
    assert C.bound("id", 1.0e-12) == pytest.approx(0.05e-12)
    assert C.bound("id", -1.0e-12) == pytest.approx(0.05e-12)       # a magnitude
    assert C.bound("id", 0.999e-12) is None
    assert C.bound("gm", 1.0e-9) == pytest.approx(0.05e-9)
    assert C.bound("gm", 0.999e-9) is None
    assert C.bound("vth", 0.040) == pytest.approx(0.002)             # 5 % of 40 mV is 2 mV
    assert C.bound("vth", 0.0401) == pytest.approx(0.002005)         # just past: 5 % is larger
    assert C.bound("vdsat", 0.0399) == pytest.approx(0.002)          # just under: 2 mV


def _bias(k):
    return C.Bias(0.1 * k, 0.1, 0.15, 25.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_picked_with_unequal_errors_in_both_orders(order):
    directs = [{"id": 1e-6, "gm": 1e-5, "vth": 0.5, "vdsat": 0.1},
               {"id": 1e-6, "gm": 1e-5, "vth": 0.5, "vdsat": 0.1}]
    tables = [{"id": 1.02e-6, "gm": 1.01e-5, "vth": 0.501, "vdsat": 0.1001},
              {"id": 1.04e-6, "gm": 0.98e-5, "vth": 0.499, "vdsat": 0.103}]
    pts = [_bias(k) for k in range(2)]
    w, _ = C.judge([pts[i] for i in order], [tables[i] for i in order], [directs[i] for i in order])
    assert w["id"].bias == pts[1] and w["id"].share == pytest.approx(0.8)
    assert w["gm"].bias == pts[1] and w["gm"].share == pytest.approx(0.4)
    assert w["vdsat"].bias == pts[1] and w["vdsat"].share == pytest.approx(0.6)   # 3 mV of 5 mV


def test_points_under_the_floors_are_not_judged():
    d = [{"id": 0.5e-12, "gm": 0.5e-9, "vth": 0.5, "vdsat": 0.1}]
    t = [{"id": 5e-12, "gm": 5e-9, "vth": 0.5, "vdsat": 0.1}]
    w, errs = C.judge([_bias(0)], t, d)
    assert w["id"].judged == 0 and w["id"].share == 0.0 and errs["id"] == []


def test_a_nan_value_fails():
    d = [{"id": 1e-6, "gm": 1e-5, "vth": 0.5, "vdsat": 0.1}]
    t = [{"id": float("nan"), "gm": 1e-5, "vth": 0.5, "vdsat": 0.1}]
    with pytest.raises(C.CheckError, match="id"):
        C.judge([_bias(0)], t, d)


@pytest.mark.parametrize("log, why", [
    ("p0_id = 1e-6\np0_vth = 0.5\np0_vdsat = 0.1\np0_gm = 1e-5\n", "gds"),   # one missing
    ("p0_id = nan\np0_vth = 0.5\np0_vdsat = 0.1\np0_gm = 1e-5\np0_gds = 1e-6\n", "nan"),
    ("p0_id = x1\np0_vth = 0.5\np0_vdsat = 0.1\np0_gm = 1e-5\np0_gds = 1e-6\n", "no finite number"),
])
def test_a_garbled_direct_output_fails(log, why):
    with pytest.raises(C.CheckError, match=why):
        C.parse_op(log, 1)


def test_unseen_points_are_off_the_grid_and_reach_every_first_and_last_interval():
    axes = {"temp_c": TEMPS, "l_um": LS, "vgs": VGS, "vds": VDS}
    pts = C.unseen_points(axes, 40)
    assert pts == C.unseen_points(axes, 40)                            # a fixed seed
    for name, attr in [("temp_c", "temp_c"), ("l_um", "l_um"), ("vgs", "vgs"), ("vds", "vds")]:
        ax = axes[name]
        vals = [getattr(p, attr) for p in pts]
        assert not any(math.isclose(v, a, rel_tol=1e-9, abs_tol=1e-12) for v in vals for a in ax)
        assert any(ax[0] < v < ax[1] for v in vals) and any(ax[-2] < v < ax[-1] for v in vals)


def test_a_query_outside_the_grid_fails_in_its_own_units(tmp_path):
    lut = Lut(_table(tmp_path))
    with pytest.raises(TableError, match=r"temperature \(C\) = 151 is outside the table's -55 to 150"):
        lut.query(0.7, 0.45, 0.2, 151.0)
    with pytest.raises(TableError, match=r"L \(um\) = 0.1 is outside the table's 0.15 to 0.6"):
        lut.query(0.7, 0.45, 0.1, 25.0)
