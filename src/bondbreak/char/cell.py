from __future__ import annotations

import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from ..jobs import run_all, run_flow
from ..kit.lef import cell_area_um2
from ..kit.netlist import subckt_ports
from ..spice.run import run_deck
from . import boolexpr, delay, grid, pincap, tristate
from .arcs import cell_arcs, needs_when, side_states_of, slowest_of, state_label, when_text
from .corner import Corner

MAX_REFINE = 3
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list          # rows by index_1 (slew), columns by index_2 (load), ns


@dataclass
class ArcResult:
    arc: object
    tables: dict = field(default_factory=dict)       # Liberty table name -> Table
    probe_worst: dict = field(default_factory=dict)  # name -> (err, table, direct, slew, load, err/bound)
    misses: dict = field(default_factory=dict)       # name -> [(row, column, table, direct)]
    slowest_states: dict = field(default_factory=dict)  # name -> {state label: grid points it is slowest at}
    refinements: int = 0
    conditional: dict = field(default_factory=dict)  # `when` -> {table name: Table} (arc.needs_when)
    conditional_probe_worst: dict = field(default_factory=dict)  # `when` -> name -> as probe_worst


@dataclass
class CellResult:
    name: str
    area: float = 0.0
    capacitance: dict = field(default_factory=dict)  # pin -> {'rise': pF, 'fall': pF}
    max_transition: float = 0.0
    max_capacitance: dict = field(default_factory=dict)  # output -> pF
    output_capacitance: dict = field(default_factory=dict)  # three-state output -> {'rise', 'fall' (pF),
    #                                                          'state': the side state it came from}
    arcs: list = field(default_factory=list)
    error: str | None = None


def _safe(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", text)


class Characteriser:
    def __init__(self, kit, header, corner: Corner, build: Path, jobs: int | None = None,
                 netlist: str | None = None, spiceinit: str | None = None,
                 start_axes: dict | None = None, reference_spans: dict | None = None,
                 kit_grid: bool = False):
        self.kit, self.header, self.corner = kit, header, corner
        # kit_grid: the kit's own index_1 and index_2 alone, with no split, probe or refinement (the
        # points CharLib is given for the side-by-side run, charlib/); the library is never built so
        self.kit_grid = kit_grid
        self.build = Path(build)
        self.jobs = jobs
        self.netlist = netlist          # a path template with {cell}, or None for the kit netlist
        self.start_axes = start_axes    # cell -> {(related, pin): (index_1, index_2)}: start grids
        # cell -> {span_key: [4 spans]}: the fresh run's reference spans, which an aged or twin run
        # takes so that each point has the fresh run's stop time and step (char/delay.py); None: measure
        self.reference_spans = reference_spans
        self.spans_measured = {}        # cell -> {span_key: [4 spans]} of the sessions run here
        self.spiceinit = spiceinit if spiceinit is not None else kit.spinit.read_text()
        self.sessions = 0               # ngspice sessions asked for (cache hits included)
        self.simulated = 0              # of which ngspice really ran
        self._count = threading.Lock()

    # -- decks and runs ---------------------------------------------------------------------
    def _netlist(self, cell: str) -> str:
        if self.netlist is None:
            return str(self.kit.cell_netlist)
        return str(Path(self.netlist.format(cell=cell, corner=self.corner.name)).resolve())

    def stimulus(self, cell, arc, session) -> delay.Stimulus:
        h = self.header
        side = "".join(f"_{p}{v}" for p, v in session.side)
        netlist = self._netlist(cell.name)
        return delay.Stimulus(
            title=f"{cell.name} {arc.related_pin}->{arc.pin} {session.input_edge}{side}",
            model_lib=str(self.kit.model_lib), section=self.corner.section, netlist=netlist,
            subckt=cell.name, ports=subckt_ports(Path(netlist), cell.name), pin=arc.related_pin,
            output=arc.pin, input_edge=session.input_edge, output_edge=session.output_edge,
            side=session.side, vdd=self.corner.vdd, temp_c=self.corner.temp_c,
            in_pct=h.attrs[f"input_threshold_pct_{session.input_edge}"],
            out_pct=h.attrs[f"output_threshold_pct_{session.output_edge}"],
            lo_pct=h.attrs[f"slew_lower_threshold_pct_{session.output_edge}"],
            hi_pct=h.attrs[f"slew_upper_threshold_pct_{session.output_edge}"],
            derate=float(h.attrs["slew_derate_from_library"]))

    def _runner(self, job: str):
        def run(deck_text: str, attempt: int) -> str:
            name = f"{self.corner.name}/{job}/try{attempt}"
            result = run_deck(deck_text, name, self.build, self.spiceinit)
            with self._count:
                self.sessions += 1
                self.simulated += 0 if result.cached else 1
            return result.log
        return run

    # -- one round of sessions ------------------------------------------------------------
    def _measure_round(self, work: dict) -> dict:
        """work: (cell, arc_i, session) -> (stimulus, points, timing_type, reference points). Returns
        the same keys -> {Point: (delay_ns, second)}: `second` is the transition, or a disable arc's
        moved time (char/tristate.py)."""
        tasks = {key: self._session_task(key, *w) for key, w in work.items()}
        return run_all(tasks, self.jobs, desc=f"delay {self.corner.name}", return_errors=True)

    def _session_task(self, key, st, points, kind, refs):
        cell, ai, sess = key
        job = _safe(f"{cell}/{ai}_{sess.input_edge}_{''.join(f'{p}{v}' for p, v in sess.side)}"
                    f"/{points[0].slew_ns:.4g}_{len(points)}")
        return lambda: self._measure_one(kind, job, st, points, refs, cell)

    def _measure_one(self, kind, job, st, points, refs, cell):
        """One session; a combinational one takes the given reference spans, or records the ones it
        measured."""
        if kind != "combinational":
            return _measure_arc(kind, self._runner(job), st, points)
        key = span_key(st)
        spans = None
        if self.reference_spans is not None:
            spans = self.reference_spans.get(cell, {}).get(key)
            if spans is None:
                raise ValueError(f"no fresh reference spans for {cell} {key}")
        out = {}
        values = delay.measure(self._runner(job), st, points, refs=refs, spans=spans, spans_out=out)
        if out.get("spans") is not None:
            with self._count:
                self.spans_measured.setdefault(cell, {})[key] = out["spans"]
        return values

    # -- cells ----------------------------------------------------------------------------
    def characterise(self, cells: list) -> list[CellResult]:
        results = {c.name: CellResult(c.name) for c in cells}
        plans = {}
        for c in cells:
            try:
                plans[c.name] = self._plan(c)
            except Exception as err:  # a cell whose plan fails is reported, not skipped
                results[c.name].error = f"plan: {err}"
        cap_work = {}
        for c in cells:
            if c.name not in plans:
                continue
            try:
                for pin in c.inputs:
                    cap_work[(c.name, pin)] = self._cap_task(c, pin, plans[c.name])
            except Exception as err:  # e.g. a netlist that is missing: the cell is left out
                results[c.name].error = f"capacitance: {err}"
                for pin in c.inputs:
                    cap_work.pop((c.name, pin), None)
            try:
                for out in c.outputs:
                    if out.three_state:
                        cap_work[(c.name, out.name)] = self._zcap_task(c, out, plans[c.name])
            except Exception as err:
                results[c.name].error = results[c.name].error or f"off-state capacitance: {err}"
        rounds = _TableRounds(self, cells, plans, results)
        first = {("cap", *k): fn for k, fn in cap_work.items()}
        first.update(rounds.first())
        caps = {}

        def then(name, value):
            if name[0] == "cap":
                caps[name[1:]] = value
                return {}
            return rounds.done(name[1:], value)
        run_flow(first, then, self.jobs, desc=f"cells {self.corner.name}")
        for cname, pin in cap_work:
            value = caps[(cname, pin)]
            if isinstance(value, Exception):
                results[cname].error = results[cname].error or f"capacitance {pin}: {value}"
            elif pin in cellmap_inputs(cells, cname):
                results[cname].capacitance[pin] = value
            else:
                results[cname].output_capacitance[pin] = value
        rounds.finish()
        for c in cells:
            r = results[c.name]
            if r.error is None:
                r.area = cell_area_um2(self.kit.lef, c.name)
        return [results[c.name] for c in cells]

    def _plan(self, cell) -> dict:
        arcs = cell_arcs(cell)
        if not arcs:
            raise ValueError("no timing arc")
        axes = self.header.axes.get(cell.name)
        if not axes:
            raise ValueError("no axes in the kit header for this cell")
        plan = {"arcs": arcs, "grids": []}
        for arc in arcs:
            if self.start_axes is not None:
                start = self.start_axes.get(cell.name, {}).get(arc.key)
                if start is None:
                    raise ValueError(f"no start grid for {arc.name}")
                plan["grids"].append((list(start[0]), list(start[1])))
                continue
            key = (arc.pin, arc.related_pin, "cell_rise")
            key = key + (arc.timing_type,) if key + (arc.timing_type,) in axes else key
            if key not in axes:
                raise ValueError(f"kit has no cell_rise axes for {arc.related_pin}->{arc.pin}")
            i1, i2 = axes[key]
            if self.kit_grid:
                plan["grids"].append((list(i1), list(i2)))
            else:
                plan["grids"].append((grid.split_geometric(i1), grid.split_geometric(i2)))
        return plan

    def _cap_task(self, cell, pin, plan):
        """Charge over swing in each side state that sensitises the pin's arc; the largest of each
        edge (pincap.largest)."""
        arcs = [a for a in plan["arcs"] if a.related_pin == pin]
        if not arcs:
            raise ValueError(f"{cell.name}: input {pin} has no arc")
        arc = arcs[0]
        slews, loads = plan["grids"][plan["arcs"].index(arc)]
        decks = {}
        for sess in (s for a in arcs for s in a.sessions):
            if sess.side in decks:
                continue
            st = self.stimulus(cell, arc, type(sess)("rise", sess.output_edge, sess.side))
            side = "".join(f"_{p}{v}" for p, v in sess.side)
            decks[sess.side] = (_safe(f"{cell.name}/cap_{pin}{side}"), pincap.deck(st, slews[0], loads[0]))

        def run():
            return pincap.largest({side: pincap.parse(self._runner(job)(text, 0), self.corner.vdd)
                                   for side, (job, text) in decks.items()})
        return run

    def _zcap_task(self, cell, out, plan):
        """Z's capacitance with the driver off (char/tristate.py): charge over swing from a source
        driving the output, with the enable pin turning the output off and the data input at 0 and at
        1; the rise and fall of the state whose mean is the larger (tristate.zcap_figure), and that
        state named."""
        tree = boolexpr.parse(out.three_state)
        enables = sorted(boolexpr.variables(tree))
        data = [p for p in cell.inputs if p not in enables]
        if len(enables) != 1 or len(data) != 1:
            raise NotImplementedError(f"{cell.name}: off-state capacitance is built for one enable "
                                      f"pin and one data input, not {enables} and {data}")
        off_level = next(v for v in (0, 1) if boolexpr.evaluate(tree, {enables[0]: bool(v)}))
        if off_level != 1:
            raise NotImplementedError(f"{cell.name}: off-state capacitance is built for an output "
                                      f"that is off while its enable pin is 1")
        netlist = self._netlist(cell.name)
        slews = plan["grids"][0][0]
        decks = {}
        for a in (0, 1):
            st = tristate.zcap_stimulus(a, cell=cell.name, model_lib=str(self.kit.model_lib),
                                        section=self.corner.section, netlist=netlist,
                                        ports=subckt_ports(Path(netlist), cell.name), vdd=self.corner.vdd,
                                        temp_c=self.corner.temp_c, attrs=self.header.attrs,
                                        enable_pin=enables[0], data_pin=data[0], output=out.name)
            decks[a] = (_safe(f"{cell.name}/zcap_{out.name}_{data[0]}{a}"), tristate.zcap_deck(st, slews[0]))

        def run():
            by_a = {a: tristate.parse_zcap(self._runner(job)(text, 0), self.corner.vdd)
                    for a, (job, text) in decks.items()}
            figure, a = tristate.zcap_figure(by_a)
            return {"rise": figure["rise"], "fall": figure["fall"], "state": f"{data[0]}={a}"}
        return run

    def _points(self, slews, loads):
        pts = [delay.Point(s, l) for s in slews for l in loads]
        if not self.kit_grid:
            pts += [delay.Point(s, l) for s in grid.centres(slews) for l in grid.centres(loads)]
        return sorted(set(pts), key=lambda p: (p.slew_ns, p.load_pf))

    def point_values(self, cells: list, wanted: dict) -> dict:
        """Some tables' values at some points, with no grid and no probe: `wanted` maps (cell, key,
        table) -> points (slew_ns, load_pf), `key` as liberty.reader keys a group. The sessions of the
        table's output edge (of its side state, for a `when` group) run the points, with the
        references of the arc's start grid, so each value is the one a run of the whole grid gives
        there (char/delay.py). Returns (cell, key, table) -> {(slew_ns, load_pf): value_ns}."""
        cellmap = {c.name: c for c in cells}
        plans = {c.name: self._plan(c) for c in cells if any(k[0] == c.name for k in wanted)}
        need, picks = {}, []
        for (cname, key, table), pts in wanted.items():
            if cname not in plans:
                raise ValueError(f"{cname}: not among the cells to run")
            picked = None
            for ai, arc in enumerate(plans[cname]["arcs"]):
                state = _state_of_key(arc, key)
                if state is not False:
                    picked = (ai, arc, state)
                    break
            if picked is None:
                raise ValueError(f"{cname}: no arc gives the group {key}")
            ai, arc, state = picked
            edge = "rise" if "rise" in table else "fall"
            sessions = [x for x in arc.sessions
                        if x.output_edge == edge and (state is None or x.side == state)]
            if not sessions:
                raise ValueError(f"{cname} {key}: no session gives {table}")
            points = [delay.Point(*p) for p in pts]
            for sess in sessions:
                need.setdefault((cname, ai, sess), set()).update(points)
            picks.append(((cname, key, table), ai, sessions, 0 if table.startswith("cell_") else 1,
                          points))
        work = {}
        for (cname, ai, sess), pts in need.items():
            arc = plans[cname]["arcs"][ai]
            work[(cname, ai, sess)] = (self.stimulus(cellmap[cname], arc, sess),
                                       sorted(pts, key=lambda q: (q.slew_ns, q.load_pf)),
                                       arc.timing_type, delay.reference_points(*plans[cname]["grids"][ai]))
        got = run_all_guarded(self, work)
        failed = {k: v for k, v in got.items() if isinstance(v, Exception)}
        if failed:
            k, err = next(iter(failed.items()))
            raise RuntimeError(f"{k[0]} {k[2]}: {err}")
        out = {}
        for wk, ai, sessions, qi, points in picks:
            out[wk] = {(q.slew_ns, q.load_pf): slowest_of({x: got[(wk[0], ai, x)][q][qi]
                                                            for x in sessions})[1]
                       for q in points}
        return out

    @staticmethod
    def _assemble(arc, grid_axes, by_session: dict, probe: bool = True) -> ArcResult:
        """The tables of one arc: at each grid point the slowest session, and the between-point probe
        at each grid cell's centre (the slowest session there too). An arc with more than one side
        state for one output edge also gets each state's own tables (ArcResult.conditional), probed
        the same way; a miss of any of them splits its slew interval."""
        slews, loads = grid_axes
        res = ArcResult(arc)
        states = side_states_of(arc)
        groups = [(None, list(arc.sessions))]
        if needs_when(arc):
            groups += [(st, [s for s in arc.sessions if s.side == st]) for st in states]
        for state, group in groups:
            tables, misses, worsts, counts_of = Characteriser._group_tables(
                arc, slews, loads, group, by_session, probe)
            if state is None:
                res.tables, res.slowest_states, res.probe_worst = tables, counts_of, worsts
                res.misses.update(misses)
            else:
                when = when_text(state)
                res.conditional[when] = tables
                res.conditional_probe_worst[when] = worsts
                res.misses.update({f"{name} when {when}": m for name, m in misses.items()})
        return res

    @staticmethod
    def _group_tables(arc, slews, loads, sessions, by_session, probe: bool = True):
        """Tables, probe misses, probe worst and slowest-session counts of a set of sessions."""
        tables, misses, worsts, counts_of = {}, {}, {}, {}
        xs, ys = grid.centres(slews), grid.centres(loads)
        # a disable arc's transition tables hold the time Z takes between the two moved levels of its
        # definition (char/tristate.py: 10 % to 30 % of VDD moved through R_PULL)
        quantities = ("delay", "transition")
        for out_edge in ("rise", "fall"):
            edge_sessions = [s for s in sessions if s.output_edge == out_edge]
            if not edge_sessions:
                continue
            for qi, quantity in enumerate(quantities):
                name = TABLES[(out_edge, quantity)]

                def at(p, qi=qi, edge_sessions=edge_sessions):
                    return slowest_of({s: by_session[s].get(p, (None, None))[qi] for s in edge_sessions})
                picked = [[at(delay.Point(s, l)) for l in loads] for s in slews]
                vals = [[v for _s, v in row] for row in picked]
                tables[name] = Table(list(slews), list(loads), vals)
                counts = {}
                for row in picked:
                    for sess, _v in row:
                        label = state_label(sess, arc.related_pin)
                        counts[label] = counts.get(label, 0) + 1
                counts_of[name] = dict(sorted(counts.items(), key=lambda kv: (-kv[1], kv[0])))
                if not probe:
                    continue
                direct = {(r, c): at(delay.Point(x, y))[1]
                          for r, x in enumerate(xs) for c, y in enumerate(ys)}
                misses[name] = grid.probe_misses(slews, loads, vals, direct)
                worst = None
                for (r, c), want in direct.items():
                    got = grid.bilinear(slews, loads, vals, xs[r], ys[c])
                    ratio = abs(got - want) / grid.bound_ns(want)
                    if worst is None or ratio > worst[5]:
                        worst = (abs(got - want), got, want, xs[r], ys[c], ratio)
                worsts[name] = worst
        return tables, misses, worsts, counts_of

    @staticmethod
    def _intervals_to_split(res: ArcResult) -> list[int]:
        """Slew intervals (by row) in which some grid cell's centre misses the bound."""
        return sorted({r for misses in res.misses.values() for r, _c, _t, _d in misses})

    @staticmethod
    def _load_intervals_to_split(res: ArcResult, slews, added) -> list[int]:
        """Load intervals (by column) of the grid cells that miss in a slew interval bounded by a slew
        that an earlier round added (`added`): splitting the slew there did not help."""
        return sorted({c for misses in res.misses.values() for r, c, _t, _d in misses
                       if slews[r] in added or slews[r + 1] in added})


class _TableRounds:
    """The rounds of each arc's tables: the grid's sessions, then the points of each split the
    between-point probe asks for. An arc's next round starts as soon as its own sessions end, so
    what an arc gets depends on its own values alone. A cell keeps the first of its failures by
    round, then session before probe, then arc and session."""

    def __init__(self, ch: Characteriser, cells, plans, results):
        self.ch, self.plans, self.results = ch, plans, results
        self.cellmap = {c.name: c for c in cells}
        self.values = {}        # (cell, arc_i, session) -> {Point: (d, t)}
        self.waiting = {}       # (cell, arc_i) -> sessions of its round still running
        self.round = {}         # (cell, arc_i) -> its round
        self.failures = {}      # cell -> [((round, 0 session | 1 probe, arc_i, session_i), text)]
        self.arcs = {}          # cell -> {arc_i: ArcResult}

    def first(self) -> dict:
        work = {}
        for cname, plan in self.plans.items():
            if self.results[cname].error:
                continue
            for ai in range(len(plan["arcs"])):
                slews, loads = plan["grids"][ai]
                work.update(self._round_work(cname, ai, 0, self.ch._points(slews, loads)))
        return work

    def _round_work(self, cname, ai, round_, points) -> dict:
        arc = self.plans[cname]["arcs"][ai]
        refs = delay.reference_points(*self.plans[cname]["grids"][ai])
        self.round[(cname, ai)] = round_
        self.waiting[(cname, ai)] = set(arc.sessions)
        return {("table", cname, ai, sess): self.ch._session_task(
                    (cname, ai, sess), self.ch.stimulus(self.cellmap[cname], arc, sess), points,
                    arc.timing_type, refs)
                for sess in arc.sessions}

    def done(self, key, value) -> dict:
        cname, ai, sess = key
        round_ = self.round[(cname, ai)]
        arc = self.plans[cname]["arcs"][ai]
        if isinstance(value, Exception):
            self.failures.setdefault(cname, []).append(
                ((round_, 0, ai, arc.sessions.index(sess)), f"{sess}: {value}"))
        else:
            self.values.setdefault(key, {}).update(value)
        self.waiting[(cname, ai)].discard(sess)
        if self.waiting[(cname, ai)]:
            return {}
        if any(k[0] <= round_ for k, _ in self.failures.get(cname, [])):
            return {}
        return self._next_round(cname, ai, round_)

    def _next_round(self, cname, ai, round_) -> dict:
        ch, plan = self.ch, self.plans[cname]
        arc = plan["arcs"][ai]
        res = ch._assemble(arc, plan["grids"][ai], {s: self.values[(cname, ai, s)] for s in arc.sessions},
                           probe=not ch.kit_grid)
        earlier = self.arcs.setdefault(cname, {}).get(ai)
        if earlier is not None:
            res.refinements = earlier.refinements
        self.arcs[cname][ai] = res
        split = ch._intervals_to_split(res)
        if not split:
            return {}
        if round_ == MAX_REFINE:
            every = dict(res.probe_worst)
            every.update({f"{name} when {when}": w for when, ws in res.conditional_probe_worst.items()
                          for name, w in ws.items()})
            worst = max(every.items(), key=lambda kv: kv[1][5])
            self.failures.setdefault(cname, []).append(((round_, 1, ai, 0), (
                f"between-point probe still beyond {grid.PROBE_SHARE:g} of the bound after "
                f"{MAX_REFINE} refinements: "
                f"{arc.name} {worst[0]} {worst[1][1]*1e3:.2f} ps in the "
                f"table against {worst[1][2]*1e3:.2f} ps simulated at slew "
                f"{worst[1][3]:.4g} ns, load {worst[1][4]:.4g} pF")))
            return {}
        res.refinements += 1
        slews, loads = plan["grids"][ai]
        added = plan.setdefault("added_slews", {}).setdefault(ai, set())
        # the bend lies along the load there (inv_8 under a slow input at ss_100C_1v60
        # and ff_n40C_1v95)
        cols = ch._load_intervals_to_split(res, slews, added)
        mids = {(slews[i] * slews[i + 1]) ** 0.5 for i in split}
        added |= mids
        new_slews = sorted(set(slews) | mids)
        new_loads = sorted(set(loads) | {(loads[i] * loads[i + 1]) ** 0.5 for i in cols})
        plan["grids"][ai] = (new_slews, new_loads)
        pts = set(ch._points(new_slews, new_loads)) - set(self.values[(cname, ai, arc.sessions[0])])
        return self._round_work(cname, ai, round_ + 1, sorted(pts, key=lambda p: (p.slew_ns, p.load_pf)))

    def finish(self):
        for cname, plan in self.plans.items():
            r = self.results[cname]
            if not r.error and self.failures.get(cname):
                r.error = first_failure(self.failures[cname])
            if r.error:
                r.arcs = []
                continue
            r.arcs = [self.arcs[cname][ai] for ai in range(len(plan["arcs"]))]
            r.max_transition = max(plan["grids"][ai][0][-1] for ai in range(len(plan["arcs"])))
            for ai, arc in enumerate(plan["arcs"]):
                r.max_capacitance[arc.pin] = max(r.max_capacitance.get(arc.pin, 0),
                                                 plan["grids"][ai][1][-1])


def first_failure(failures: list) -> str:
    """The text of the failure of least (round, session before probe, arc, session), whatever order
    the sessions ended in."""
    return min(failures, key=lambda f: f[0])[1]


def _state_of_key(arc, key):
    """None when `key` is the arc's unconditional group, the side state when it is one of the arc's
    `when` groups, False when it is neither."""
    if key == arc.key:
        return None
    if key[0] != arc.key[0] or not key[1].startswith(arc.key[1] + "[") or not needs_when(arc):
        return False
    when = key[1][len(arc.key[1]) + 1:-1]
    return next((st for st in side_states_of(arc) if when_text(st) == when), False)


def cellmap_inputs(cells, name: str) -> tuple:
    return next(c.inputs for c in cells if c.name == name)


def span_key(st) -> str:
    """A session's key among its cell's reference spans: 'A->Y rise B0C1'."""
    return f"{st.pin}->{st.output} {st.input_edge} {''.join(f'{p}{v}' for p, v in st.side)}".strip()


def _measure_arc(kind: str, run, st, points) -> dict:
    """{Point: (delay_ns, second)} of one session of a three-state arc by its timing_type (their
    decks still chain each point's stop time and step from the point before); a combinational arc's
    sessions run through Characteriser._measure_one, with the grid's reference corners."""
    if kind == tristate.ENABLE:
        return {p: (v.delay_ns, v.transition_ns) for p, v in tristate.measure_enable(run, st, points).items()}
    if kind == tristate.DISABLE:
        return {p: (v.delay_ns, v.moved_ns) for p, v in tristate.measure_disable(run, st, points).items()}
    raise ValueError(f"{st.title}: no measurement for timing_type {kind!r}")


def run_all_guarded(ch: Characteriser, work: dict) -> dict:
    return ch._measure_round(work) if work else {}
