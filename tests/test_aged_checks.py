import math

import numpy as np
import pytest

from bondbreak.aging import compare, drive, netlist, rates
from bondbreak.char.cell import Table


def test_gate_source_sign_per_polarity():
    # NMOS: V(G_k) - V(G) = -dVth_n (less overdrive); PMOS: +dVth_p (less overdrive)
    assert netlist.gate_source("nmos", 0.03) == -0.03
    assert netlist.gate_source("pmos", 0.04) == 0.04
    with pytest.raises(ValueError):
        netlist.gate_source("nmos", -0.01)


def test_drive_gate_on_unequal_values_in_both_orders():
    weaker = drive.Drive("X0", "nmos", fresh_a=3.0e-4, aged_a=2.9e-4)
    stronger = drive.Drive("X1", "pmos", fresh_a=1.30e-4, aged_a=1.31e-4)
    equal = drive.Drive("X2", "nmos", fresh_a=3.0e-4, aged_a=3.0e-4)
    drive.check([weaker, equal], "c")
    for order in ([weaker, stronger], [stronger, weaker]):
        with pytest.raises(drive.DriveGateError, match="X1 \\(pmos\\) drives"):
            drive.check(order, "c")


def table(values):
    return Table([0.01, 1.5], [0.0005, 0.1], values)


def twin_at(values, points=None):
    """The twin of table(values) at `points` (default: every point), keyed as compare reads it."""
    t = table(values)
    pts = {(s, l): t.values[i][j] for i, s in enumerate(t.index_1) for j, l in enumerate(t.index_2)}
    return {("c", ("A", "Y"), "cell_fall"): {p: v for p, v in pts.items() if points is None or p in points}}


def test_aged_against_fresh_in_both_orders_and_with_noise():
    fresh = {"c": {("A", "Y"): {"cell_fall": table([[0.0100, 0.2000], [-0.0600, 0.3000]])}}}
    twin = twin_at([[0.0101, 0.2001], [-0.0600, 0.3001]])
    # one point faster by 5 ps (beyond the 0.1 ps twin noise there), one slower; then the same swapped
    aged = {"c": {("A", "Y"): {"cell_fall": table([[0.0050, 0.2100], [-0.0600, 0.3000]])}}}
    found, counts = compare.compare(fresh, aged, twin, ["c"])
    assert [(f.slew_ns, f.load_pf) for f in found] == [(0.01, 0.0005)]
    assert found[0].by_ps == pytest.approx(5.0)
    assert counts[("c", "A->Y", "cell_fall")][2] == pytest.approx(1e-4)   # over the candidate alone
    aged = {"c": {("A", "Y"): {"cell_fall": table([[0.0150, 0.1950], [-0.0600, 0.3000]])}}}
    found, _ = compare.compare(fresh, aged, twin, ["c"])
    assert [(f.slew_ns, f.load_pf) for f in found] == [(0.01, 0.1)]
    # a negative delay that grows more negative is faster
    aged = {"c": {("A", "Y"): {"cell_fall": table([[0.0100, 0.2000], [-0.0700, 0.3000]])}}}
    found, _ = compare.compare(fresh, aged, twin, ["c"])
    assert [(f.slew_ns, f.load_pf) for f in found] == [(1.5, 0.0005)]
    # within the twin's noise is no finding
    aged = {"c": {("A", "Y"): {"cell_fall": table([[0.0100, 0.2000], [-0.0600, 0.29995]])}}}
    assert compare.compare(fresh, aged, twin, ["c"])[0] == []
    rows = compare.pending_rows(found or [compare.Faster("c", "A->Y", "cell_fall", 1.5, 0.0005,
                                                         -0.06, -0.07, 1e-7)], "p__tt")
    assert list(rows) == ["finding:faster:p__tt:c:A->Y:cell_fall"]
    assert "(1.5 ns, 0.0005 pF) 10 ps" in rows["finding:faster:p__tt:c:A->Y:cell_fall"]


def test_the_twin_is_needed_at_the_candidates_alone():
    fresh = {"c": {("A", "Y"): {"cell_fall": table([[0.0100, 0.2000], [0.0500, 0.3000]])}}}
    aged = {"c": {("A", "Y"): {"cell_fall": table([[0.0050, 0.2100], [0.0600, 0.3100]])}}}
    assert compare.candidates(fresh, aged, ["c"]) == {("c", ("A", "Y"), "cell_fall"): [(0.01, 0.0005)]}
    # the candidate's twin value alone is enough; a point that is no candidate needs none
    found, counts = compare.compare(fresh, aged, twin_at([[0.0100, 0.0], [0.0, 0.0]], {(0.01, 0.0005)}),
                                    ["c"])
    assert [(f.slew_ns, f.load_pf) for f in found] == [(0.01, 0.0005)]
    # a twin without the candidate fails, naming it
    with pytest.raises(ValueError, match="no twin value at candidate"):
        compare.compare(fresh, aged, twin_at([[0.01, 0.2], [0.05, 0.3]], {(1.5, 0.1)}), ["c"])
    # no candidate: no twin needed, no noise
    slower = {"c": {("A", "Y"): {"cell_fall": table([[0.0110, 0.2100], [0.0600, 0.3100]])}}}
    found, counts = compare.compare(fresh, slower, {}, ["c"])
    assert found == [] and counts[("c", "A->Y", "cell_fall")] == (4, 0, None)


def test_compare_with_a_cell_missing_fails():
    fresh = {"c": {("A", "Y"): {"cell_fall": table([[0.01, 0.2], [0.05, 0.3]])}}}
    with pytest.raises(ValueError, match="not in the aged library"):
        compare.compare(fresh, {}, {}, ["c"])


def test_dc_on_nmos_at_vds_zero_ages_nothing():
    # input high, output low: VGS = 1.8 V, VDS of a few nanovolts, far below VDSAT
    assert rates.hcd_rate(1.8, 5e-9, 0.0, 0.72, 0.05, a=1.0, P=2, B=2.0) == 0.0


def test_hcd_under_dc_stress_is_rate_times_time():
    vg, vd, vs, vth, vdsat = 1.2, 1.8, 0.0, 0.70, 0.35
    a, P, B = 3.0, 2.0, 1.5
    rage = a * (vg - vth) ** P * math.exp(B * (vd - vs - vdsat))   # Eq. 9 written out
    t = np.linspace(0, 1e-6, 101)
    y = rates.hcd_rate(np.full_like(t, vg), np.full_like(t, vd), np.full_like(t, vs),
                       np.full_like(t, vth), np.full_like(t, vdsat), a, P, B)
    assert rates.integrate(t, y, 0, 1e-6) == pytest.approx(rage * 1e-6, rel=0.02)
    # drain and source named the other way round: the drain is still the higher terminal
    assert rates.hcd_rate(vg, vs, vd, vth, vdsat, a, P, B) == pytest.approx(rage)


def test_nbti_stress_needs_minus_vgs_beyond_vth():
    # PMOS source at 1.8 V: gate at 0 stresses; gate at 1.2 V (-VGS = 0.6 < 0.7) does not
    assert rates.nbti_stressed(0.0, 0.0, 1.8, 0.7) == 1.0
    assert rates.nbti_stressed(1.2, 0.0, 1.8, 0.7) == 0.0
    assert rates.nbti_stressed(0.0, 1.8, 0.0, 0.7) == 1.0


def test_integrate_outside_the_samples_fails():
    with pytest.raises(ValueError, match="outside"):
        rates.integrate([0, 1e-9], [1, 1], 0, 2e-9)


def _found_row():
    pts = [compare.Faster("inv", "A->Y", "cell_fall", 1.5, 0.0005, -0.0628, -0.0661, 1e-6),
           compare.Faster("inv", "A->Y", "cell_fall", 1.5, 0.001, -0.0500, -0.0510, 1e-6)]
    return compare.pending_rows(pts, "ci__tt_025C_1v80")


def test_finding_rows_compared_by_their_text():
    found = _found_row()
    (key, text), = found.items()
    assert "at 2 points, at most 3.3 ps" in text
    assert compare.stale_rows(found, dict(found)) == []
    # a stale count and a stale worst size each fail, as do a missing and an extra row
    assert compare.stale_rows(found, {key: text.replace("at 2 points", "at 1 points")})
    assert compare.stale_rows(found, {key: text.replace("at most 3.3 ps", "at most 3.1 ps")})
    assert compare.stale_rows(found, {})
    assert compare.stale_rows({}, dict(found))
