import re

import pytest

from bondbreak.char import delay
from bondbreak.char.delay import MAX_RETRIES, MissedPoint, Point, Stimulus

ST = Stimulus(title="t", model_lib="m.lib", section="tt", netlist="n.sp", subckt="inv",
              ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], pin="A", output="Y",
              input_edge="rise", output_edge="fall", side=(), vdd=1.8, temp_c=25, in_pct=50,
              out_pct=50, lo_pct=20, hi_pct=80, derate=1.0)
POINTS = [Point(0.01, 0.001), Point(0.01, 0.01), Point(1.5, 0.001)]


class FakeNgspice:
    """Misses point `late` until try `crosses_on` (0 = the first session); the rest cross at once."""

    def __init__(self, late: Point, crosses_on: int):
        self.late, self.crosses_on, self.tries, self.stops = late, crosses_on, [], []

    def __call__(self, deck_text: str, attempt: int) -> str:
        self.tries.append(attempt)
        pts = [Point(float(s), float(c)) for s, c in
               re.findall(r"^\* point \d+: slew (\S+) ns, load (\S+) pF$", deck_text, re.M)]
        fixed = [float(x) for x in re.findall(r"let bb_stop = (\S+)\n", deck_text)
                 if re.fullmatch(r"[0-9.e+-]+", x)]
        self.stops.append(fixed)
        lines = []
        for k, p in enumerate(pts):
            if p == self.late and attempt < self.crosses_on:
                lines.append(f"BBPOINT {k} miss miss {1e-9 * 2 ** attempt:.6g}")
            else:
                lines.append(f"BBPOINT {k} {p.slew_ns * 1e-10:.6g} {p.load_pf * 1e-8:.6g} 1e-9")
        return "\n".join(lines) + "\n"


def test_a_point_crossing_on_the_third_retry_passes():
    fake = FakeNgspice(POINTS[1], crosses_on=3)
    got = delay.measure(fake, ST, POINTS)
    assert fake.tries == [0, 1, 2, 3]
    assert set(got) == set(POINTS)
    assert got[POINTS[1]] == pytest.approx((0.01 * 0.1, 0.01 * 10))


def test_a_point_missing_on_every_retry_fails_the_job():
    fake = FakeNgspice(POINTS[1], crosses_on=MAX_RETRIES + 1)
    with pytest.raises(MissedPoint, match="did not cross after 3 retries"):
        delay.measure(fake, ST, POINTS)
    assert fake.tries == [0, 1, 2, 3]


def test_retries_run_only_the_missed_point_with_twice_its_stop():
    fake = FakeNgspice(POINTS[2], crosses_on=2)
    delay.measure(fake, ST, POINTS)
    # session 0 runs all three points; each retry runs only the missed one, stop doubled
    assert fake.stops[1] == pytest.approx([2e-9])
    assert fake.stops[2] == pytest.approx([4e-9])


def test_a_log_without_a_point_line_fails():
    with pytest.raises(ValueError, match="no result line"):
        delay.parse("BBPOINT 0 1e-11 2e-11 1e-9\n", 2)


def test_transition_is_divided_by_the_slew_derate():
    found, _ = delay.parse("BBPOINT 0 1e-11 2e-11 1e-9\n", 1, derate=0.5)
    assert found[0] == pytest.approx((0.01, 0.04))


def test_deck_measures_the_right_edges_and_thresholds():
    text = delay.deck(ST, POINTS)
    assert "trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1" in text
    # a falling output's transition runs from 80 % down to 20 %
    assert "trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1" in text
    assert "PWL(0 0 {td} 0 {td + slew / 0.6} 1.8)" in text
