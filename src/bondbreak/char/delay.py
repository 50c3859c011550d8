from __future__ import annotations

import re
from dataclasses import dataclass

from ..spice.deck import render

MAX_RETRIES = 3
TD_PS = 20.0            # the ramp starts here
MIN_STEP_S = 0.5e-12    # largest step: max(0.5 ps, transition / 100)
STEP_SHARE = 100.0
SPAN_MARGIN = 2.5       # stop = td + ramp + margin x (|delay| + transition), estimated
FIRST_SPAN_S = 100e-12  # the estimate before any point of the session has been measured
REF_TRIES = 12          # a reference's estimate doubles from FIRST_SPAN_S at most this often (400 ns)

_POINT = re.compile(r"^BBPOINT (\d+) (\S+) (\S+) (\S+)\s*$", re.M)


class MissedPoint(RuntimeError):
    """A point whose output did not cross within its stop time after every retry."""


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float


@dataclass(frozen=True)
class Stimulus:
    """What the deck needs to know of the cell and the edge."""
    title: str
    model_lib: str
    section: str
    netlist: str
    subckt: str
    ports: list
    pin: str
    output: str
    input_edge: str       # rise | fall
    output_edge: str      # rise | fall
    side: tuple           # ((pin, 0|1), ...)
    vdd: float
    temp_c: float
    in_pct: float
    out_pct: float
    lo_pct: float
    hi_pct: float
    derate: float


def ramp_share_of(st: Stimulus) -> float:
    """The share of the full rail-to-rail ramp that a table slew spans: (hi - lo) / derate."""
    return (st.hi_pct - st.lo_pct) / 100 / st.derate


def side_sources(st: Stimulus) -> str:
    return "\n".join(f"VSIDE_{p} {p} 0 {st.vdd if v else 0}" for p, v in st.side) or "* no side inputs"


def _measures(st: Stimulus) -> list[str]:
    v = st.vdd
    inp = f"v({st.pin}) val={v * st.in_pct / 100:.6g} {st.input_edge}=1"
    out = f"v({st.output}) val={v * st.out_pct / 100:.6g} {st.output_edge}=1"
    near, far = (st.lo_pct, st.hi_pct) if st.output_edge == "rise" else (st.hi_pct, st.lo_pct)
    return [f"meas tran bb_d trig {inp} targ {out}",
            f"meas tran bb_t trig v({st.output}) val={v * near / 100:.6g} {st.output_edge}=1 "
            f"targ v({st.output}) val={v * far / 100:.6g} {st.output_edge}=1"]


def _passed_far(st: Stimulus) -> str:
    far = (st.hi_pct if st.output_edge == "rise" else st.lo_pct) * st.vdd / 100
    return f"bb_yend > {far:.6g}" if st.output_edge == "rise" else f"bb_yend < {far:.6g}"


def reference_points(slews, loads) -> list[Point]:
    """The four corners of a grid: (least, greatest slew) x (least, greatest load)."""
    return [Point(s, l) for s in (min(slews), max(slews)) for l in (min(loads), max(loads))]


def reference_weights(refs: list[Point], p: Point) -> list[float]:
    """Bilinear weights of the four references (reference_points order) at `p`, clamped to the grid."""
    s0, s1 = refs[0].slew_ns, refs[3].slew_ns
    l0, l1 = refs[0].load_pf, refs[3].load_pf
    if not (s1 > s0 and l1 > l0) or refs[1] != Point(s0, l1) or refs[2] != Point(s1, l0):
        raise ValueError(f"references are not the corners of a grid: {refs}")
    u = min(max((p.slew_ns - s0) / (s1 - s0), 0.0), 1.0)
    v = min(max((p.load_pf - l0) / (l1 - l0), 0.0), 1.0)
    return [(1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v]


def set_point(st: Stimulus, p: Point) -> list[str]:
    """Nutmeg lines that give CL the point's load and VIN the point's ramp. Neither changes the
    circuit's structure, so `alter` serves without a `reset`, which would read the deck anew."""
    # the values as the deck's text writes them (9 digits), so that a point has the same load and
    # ramp in every session, whether its values came from the .param line or from alter
    v_start, v_end = (0.0, st.vdd) if st.input_edge == "rise" else (st.vdd, 0.0)
    td_s = TD_PS * 1e-12
    ramp_s = float(f"{p.slew_ns:.9g}") * 1e-9 / float(f"{ramp_share_of(st):.9g}")
    return [f"alter CL = {float(f'{p.load_pf:.9g}') * 1e-12!r}",
            f"alter @VIN[pwl] = [ 0 {v_start!r} {td_s!r} {v_start!r} {td_s + ramp_s!r} {v_end!r} ]"]


def _reference_block(st: Stimulus, refs: list[Point]) -> list[str]:
    """Nutmeg lines that set bb_r0..bb_r3 (shell variables, which outlive `destroy all`) to the span
    at each reference, each from FIRST_SPAN_S doubled until the output passes; a reference that never
    passes prints BBREF k miss."""
    lines = []
    for k, p in enumerate(refs):
        ramp_s = p.slew_ns * 1e-9 / ramp_share_of(st)
        lines += [f"* reference {k}: slew {p.slew_ns:.6g} ns, load {p.load_pf:.6g} pF",
                  f"set bb_r{k} = 0", f"set bb_try = {FIRST_SPAN_S:.6g}"]
        for _ in range(REF_TRIES):
            lines += [f"if $bb_r{k} = 0", *("  " + a for a in set_point(st, p)),
                      f"  let bb_stop = {TD_PS}e-12 + {ramp_s:.6g} + {SPAN_MARGIN} * $bb_try",
                      f"  let bb_step = max({MIN_STEP_S:.3g}, $bb_try / {STEP_SHARE})",
                      "  tran $&bb_step $&bb_stop 0 $&bb_step",
                      "  let bb_at = 0.999 * bb_stop",
                      f"  meas tran bb_yend find v({st.output}) at=$&bb_at",
                      f"  if {_passed_far(st)}"]
            lines += ["    " + m for m in _measures(st)]
            lines += ["    let bb_rv = abs(bb_d) + bb_t",
                      f"    set bb_r{k} = \"$&bb_rv\"",
                      "  end",
                      "  let bb_t2 = 2 * $bb_try",
                      "  set bb_try = \"$&bb_t2\"",
                      "  destroy all",
                      "end"]
        lines += [f"if $bb_r{k} = 0", f"  echo BBREF {k} miss", "else", f"  echo BBREF {k} $bb_r{k}", "end"]
    return lines


def control_block(st: Stimulus, points: list[Point], fixed: dict | None = None,
                  refs: list[Point] | None = None, spans: list[float] | None = None) -> str:
    """Nutmeg lines for `points` in the given order. `fixed` maps a point's position to
    (stop_s, step_s) for retried points; with `refs` (reference_points of the grid) the other points
    take their estimate from the references' spans, measured first in the session or, with `spans`,
    given (the fresh run's, for an aged or twin run: so each point has the fresh run's stop time and
    step); without `refs`, from the point before."""
    # with `refs`, a point's stop time and step follow from that point alone, so a (cell, arc, side
    # state, slew, load) gives the same value in any session
    ramp_share = ramp_share_of(st)
    lines = [f"set bb_span = {FIRST_SPAN_S:.6g}", f"set bb_row_span = {FIRST_SPAN_S:.6g}"]
    if refs is not None and not (fixed and len(fixed) == len(points)):
        if spans is None:
            lines += _reference_block(st, refs)
        else:
            if len(spans) != len(refs) or not all(x > 0 for x in spans):
                raise ValueError(f"reference spans {spans} do not fit references {refs}")
            lines += [f"set bb_r{k} = {x:.9g}" for k, x in enumerate(spans)]
    prev = None
    for k, p in enumerate(points):
        ramp_s = p.slew_ns * 1e-9 / ramp_share
        lines += [f"* point {k}: slew {p.slew_ns:.6g} ns, load {p.load_pf:.6g} pF",
                  *set_point(st, p)]
        if fixed and k in fixed:
            stop, step = fixed[k]
            lines += [f"let bb_stop = {stop:.6g}", f"let bb_step = {step:.6g}",
                      f"let bb_est = {stop / SPAN_MARGIN:.6g}"]
        elif refs is not None:
            w = reference_weights(refs, p)
            lines += ["let bb_est = " + " + ".join(f"{wk:.9g} * $bb_r{i}" for i, wk in enumerate(w)),
                      f"let bb_stop = {TD_PS}e-12 + {ramp_s:.6g} + {SPAN_MARGIN} * bb_est",
                      f"let bb_step = max({MIN_STEP_S:.3g}, bb_est / {STEP_SHARE})"]
        else:
            if prev is None or p.slew_ns != prev.slew_ns:
                lines.append("let bb_est = 2 * $bb_row_span")
                ratio = 1.0
            else:
                lines.append("let bb_est = $bb_span")
                ratio = max(1.0, p.load_pf / prev.load_pf)
            lines += [f"let bb_stop = {TD_PS}e-12 + {ramp_s:.6g} + {SPAN_MARGIN} * bb_est * {ratio:.6g}",
                      f"let bb_step = max({MIN_STEP_S:.3g}, bb_est * {ratio:.6g} / {STEP_SHARE})"]
        lines += ["tran $&bb_step $&bb_stop 0 $&bb_step",
                  "let bb_at = 0.999 * bb_stop",
                  f"meas tran bb_yend find v({st.output}) at=$&bb_at",
                  f"if {_passed_far(st)}"]
        lines += ["  " + m for m in _measures(st)]
        lines += [f"  echo BBPOINT {k} $&bb_d $&bb_t $&bb_stop",
                  "  let bb_next = abs(bb_d) + bb_t",
                  "else",
                  f"  echo BBPOINT {k} miss miss $&bb_stop",
                  "  let bb_next = 2 * bb_est",
                  "end",
                  "set bb_span = \"$&bb_next\""]
        if prev is None or p.slew_ns != prev.slew_ns:
            lines.append("set bb_row_span = \"$&bb_next\"")
        lines.append("destroy all")
        prev = p
    return "\n".join(lines)


def deck(st: Stimulus, points: list[Point], fixed: dict | None = None,
         refs: list[Point] | None = None, spans: list[float] | None = None) -> str:
    # the input: a straight rail-to-rail ramp, the "ramp" normalized_driver_waveform
    v_start, v_end = (0, st.vdd) if st.input_edge == "rise" else (st.vdd, 0)
    return render("delay.sp", title=st.title, out_pct=st.out_pct, in_pct=st.in_pct,
                  lo_pct=st.lo_pct, hi_pct=st.hi_pct, derate=st.derate,
                  model_lib=st.model_lib, section=st.section, netlist=st.netlist,
                  temp_c=st.temp_c, vdd=st.vdd, slew0_ns=points[0].slew_ns,
                  load0_pf=points[0].load_pf, td_ps=TD_PS, pin=st.pin, v_start=v_start,
                  v_end=v_end, ramp_share=f"{ramp_share_of(st):.9g}",
                  side_sources=side_sources(st), ports=" ".join(st.ports), subckt=st.subckt,
                  output=st.output, points=control_block(st, points, fixed, refs, spans))


_REF_MISS = re.compile(r"^BBREF (\d+) miss\s*$", re.M)
_REF = re.compile(r"^BBREF (\d+) (\S+)\s*$", re.M)


def parse_spans(log: str) -> list[float] | None:
    """The four reference spans (s) a session measured, or None where it measured none."""
    got = {int(k): v for k, v in _REF.findall(log) if v != "miss"}
    if not got:
        return None
    if sorted(got) != [0, 1, 2, 3]:
        raise ValueError(f"log has reference spans for {sorted(got)}, not 0-3")
    return [float(got[k]) for k in range(4)]


def parse(log: str, n: int, derate: float = 1.0) -> dict:
    """Position -> (delay_ns, transition_ns) or None for a miss; also position -> stop_s.

    A table transition is the measured threshold-to-threshold time over slew_derate_from_library.
    A reference that never passed fails the session."""
    missed = _REF_MISS.findall(log)
    if missed:
        raise MissedPoint(f"reference point(s) {', '.join(missed)} did not cross within "
                          f"{FIRST_SPAN_S * 2 ** (REF_TRIES - 1):.3g} s of span")
    found, stops = {}, {}
    for m in _POINT.finditer(log):
        k = int(m.group(1))
        stops[k] = float(m.group(4))
        if m.group(2) == "miss":
            found[k] = None
        else:
            d, t = float(m.group(2)), float(m.group(3))
            found[k] = (d * 1e9, t * 1e9 / derate)
    missing = [k for k in range(n) if k not in found]
    if missing:
        raise ValueError(f"log has no result line for points {missing}")
    return found, stops


def measure(run, st: Stimulus, points: list[Point], max_retries: int = MAX_RETRIES,
            refs: list[Point] | None = None, spans: list[float] | None = None,
            spans_out: dict | None = None) -> dict:
    """Point -> (delay_ns, transition_ns). `run(deck_text, attempt)` returns the ngspice log.

    Missed points are retried together in one session, each with twice its last stop time, at most
    `max_retries` times; a point still missed then raises MissedPoint. With `refs`, each point's
    first stop time and step follow from the references' spans (see control_block), measured in
    the session (then put in spans_out["spans"]) or given as `spans`.
    """
    def first(log, n):
        if spans_out is not None and "spans" not in spans_out:
            spans_out["spans"] = spans if spans is not None else parse_spans(log)
        return parse(log, n, st.derate)
    return measure_with(run, st, points,
                        lambda st_, pts, fixed=None: deck(st_, pts, fixed, refs, spans),
                        first, max_retries)


def measure_with(run, st: Stimulus, points: list[Point], make_deck, parse_log,
                 max_retries: int = MAX_RETRIES) -> dict:
    """The loop of `measure` with another deck and parser (char/tristate.py): `make_deck(st, points,
    fixed)` gives the deck text, `parse_log(log, n)` gives ({position: value or None for a miss},
    {position: stop_s})."""
    found, stops = parse_log(run(make_deck(st, points), 0), len(points))
    values = {points[k]: v for k, v in found.items() if v is not None}
    todo = [(points[k], stops[k]) for k, v in found.items() if v is None]
    for attempt in range(1, max_retries + 1):
        if not todo:
            break
        retry_points = [p for p, _ in todo]
        fixed = {}
        for k, (p, stop) in enumerate(todo):
            stop2 = 2 * stop
            fixed[k] = (stop2, max(MIN_STEP_S, stop2 / 400))
        found, stops = parse_log(run(make_deck(st, retry_points, fixed), attempt), len(retry_points))
        for k, v in found.items():
            if v is not None:
                values[retry_points[k]] = v
        todo = [(retry_points[k], stops[k]) for k, v in found.items() if v is None]
    if todo:
        raise MissedPoint(f"{st.title}: {len(todo)} point(s) did not cross after {max_retries} "
                          f"retries, first at slew {todo[0][0].slew_ns} ns, load {todo[0][0].load_pf} pF")
    return values
