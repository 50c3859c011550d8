from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..char import boolexpr
from ..kit import catalogue
from ..kit.netlist import subckt_ports
from ..spice.deck import render

INV1, INV8 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8"
NOR3, A2BB2OI, MUX2I = "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a2bb2oi_1", "sky130_fd_sc_hd__mux2i_2"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
SUPPLY = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
RAIL = {0: "VGND", 1: "VPWR"}
T_START_NS = 0.1        # the rising input edge starts here, after the operating point
STEP_PS = 1.0           # largest time step
TAIL_STEPS = 10         # the run goes on this many steps past the last level read
# each input edge gets ramp + WINDOW_ARRIVALS x arrival + WINDOW_SLEWS x output transition (OpenSTA's
# figures, the largest of the cases timed): the output crosses 50 % about ramp / 2 + arrival after the
# edge starts and is then left about arrival + 3 transitions to settle before the next edge or the end
WINDOW_ARRIVALS = 2.0
WINDOW_SLEWS = 3.0
SETTLED_PCT = 10.0      # the output within this share of VDD of its rail before each edge and at the end
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
_LINE = re.compile(r"^BBCHAIN (\d+) (.*?)\s*$", re.M)


class ChainRunError(ValueError):
    """An ngspice run of a chain gave no delay, or its output did not settle."""


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str                 # the input the path goes through
    out: str                 # the output
    side: tuple = ()         # ((pin, 0 | 1), ...): every other input, held at a constant

    def label(self) -> str:
        side = " ".join(f"{p}={v}" for p, v in self.side)
        return f"{self.cell} {self.pin}->{self.out}" + (f" ({side})" if side else "")


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple
    points: tuple = ()       # ((name, input slew ns, load pF), ...): points of its own, beside POINTS

    @property
    def cells(self) -> list[str]:
        return list(dict.fromkeys(s.cell for s in self.stages))

    @property
    def top(self) -> str:
        return f"bb_chain_{self.name}"


def inv(cell: str) -> Stage:
    return Stage(cell, "A", "Y")


def _twice(stage: Stage) -> tuple:
    """The stage, an inv_1, the stage again: the chain starts on the stage's cell (so the slew corners
    are its index_1) and ends on it (the load corners are its index_2), with an inverter's output
    slew in between."""
    return (stage, inv(INV1), stage)


CHAINS = (
    Chain("inv6", tuple(inv(c) for c in (INV1, INV8, INV1, INV1, INV8, INV1))),
    Chain("nor3_A", _twice(Stage(NOR3, "A", "Y", (("B", 0), ("C", 0))))),
    Chain("nor3_C", _twice(Stage(NOR3, "C", "Y", (("A", 0), ("B", 0))))),
    Chain("a2bb2oi_A1_N", _twice(Stage(A2BB2OI, "A1_N", "Y", (("A2_N", 0), ("B1", 0), ("B2", 1))))),
    Chain("a2bb2oi_B1", _twice(Stage(A2BB2OI, "B1", "Y", (("A1_N", 1), ("A2_N", 0), ("B2", 1))))),
    Chain("mux2i_A0", _twice(Stage(MUX2I, "A0", "Y", (("A1", 1), ("S", 0))))),
    Chain("mux2i_S", _twice(Stage(MUX2I, "S", "Y", (("A0", 0), ("A1", 1))))),
    # S in the positive-unate state into one inv_1 alone, whose delay follows the mux's output slew;
    # at the largest slew into 20 fF the negative-unate group, which the ties disable, has a rise
    # transition more than twice that of the group that switches
    Chain("mux2i_S_pos", (Stage(MUX2I, "S", "Y", (("A0", 1), ("A1", 0))), inv(INV1)),
          (("max_slew_20ff", 1.5, 0.02),)),
    # ends on ebufn_2's Z, enabled (TE_B tied low)
    Chain("ebufn_A", _twice(Stage(EBUFN, "A", "Z", (("TE_B", 0),)))),
)


def stage_sense(stage: Stage, cells: dict | None = None) -> str:
    """'positive' or 'negative': the output against the path pin with the side inputs held; a stage
    whose pins are not the cell's, or whose side inputs do not sensitise the path, raises."""
    cells = catalogue.load() if cells is None else cells
    if stage.cell not in cells:
        raise ValueError(f"{stage.cell}: not in the cell catalogue")
    cell = cells[stage.cell]
    outs = {o.name: o for o in cell.outputs}
    if stage.out not in outs:
        raise ValueError(f"{stage.label()}: {stage.out} is not an output of {cell.name}")
    side = dict(stage.side)
    want = sorted(p for p in cell.inputs if p != stage.pin)
    if stage.pin not in cell.inputs or sorted(side) != want or len(side) != len(stage.side):
        raise ValueError(f"{stage.label()}: the path pin and side inputs must be {cell.name}'s inputs "
                         f"{list(cell.inputs)}, each once")
    if any(v not in (0, 1) for v in side.values()):
        raise ValueError(f"{stage.label()}: side inputs are held at 0 or 1")
    tree = boolexpr.parse(outs[stage.out].function)
    state = {p: bool(v) for p, v in side.items()}
    if outs[stage.out].three_state:
        off = boolexpr.parse(outs[stage.out].three_state)
        if any(boolexpr.evaluate(off, {**state, stage.pin: v}) for v in (False, True)):
            raise ValueError(f"{stage.label()}: the side inputs do not keep the three-state output "
                             f"{stage.out} on")
    low = boolexpr.evaluate(tree, {**state, stage.pin: False})
    high = boolexpr.evaluate(tree, {**state, stage.pin: True})
    if low == high:
        raise ValueError(f"{stage.label()}: the side inputs do not sensitise the path "
                         f"(the output stays {int(low)})")
    return "positive" if high else "negative"


def output_edges(chain: Chain, cells: dict | None = None) -> dict:
    """{input edge: output edge} of the whole chain."""
    inverting = sum(stage_sense(s, cells) == "negative" for s in chain.stages) % 2 == 1
    return {e: OTHER[e] if inverting else e for e in EDGES}


def nets(n: int) -> list[str]:
    return ["in"] + [f"n{k}" for k in range(1, n)] + ["out"]


def verilog(chain: Chain, cells: dict | None = None) -> str:
    """The chain as a Verilog module for OpenSTA, side inputs tied to 1'b0 and 1'b1."""
    for s in chain.stages:
        stage_sense(s, cells)
    w = nets(len(chain.stages))
    lines = [f"// Generated by bondbreak (timing/chain.py): the timed-path chain {chain.name}.",
             f"module {chain.top} (in, out);", "  input in;", "  output out;"]
    lines += [f"  wire {x};" for x in w[1:-1]]
    for k, s in enumerate(chain.stages):
        conn = [f".{s.pin}({w[k]})"] + [f".{p}(1'b{v})" for p, v in s.side] + [f".{s.out}({w[k + 1]})"]
        lines.append(f"  {s.cell} u{k + 1} ({', '.join(conn)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def window_ns(ramp_ns: float, arrival_ns: float, out_slew_ns: float) -> float:
    """Time given to each input edge, from the start of its ramp to the next edge or the end."""
    if not (ramp_ns > 0 and arrival_ns > 0 and out_slew_ns > 0):
        raise ValueError(f"a window needs a ramp, arrival and output slew above 0, not {ramp_ns}, "
                         f"{arrival_ns}, {out_slew_ns} ns")
    return ramp_ns + WINDOW_ARRIVALS * arrival_ns + WINDOW_SLEWS * out_slew_ns


def ramp_share(header_attrs) -> float:
    """Share of the full swing between the slew thresholds, over slew_derate_from_library: a ramp whose
    table slew is `slew` lasts slew / ramp_share rail to rail."""
    lo = float(header_attrs["slew_lower_threshold_pct_rise"])
    hi = float(header_attrs["slew_upper_threshold_pct_rise"])
    derate = float(header_attrs["slew_derate_from_library"])
    return (hi - lo) / 100 / derate


@dataclass(frozen=True)
class Point:
    name: str
    slew_ns: float
    load_pf: float
    arrival_ns: float        # OpenSTA's, the largest of the cases compared: sets the edge times
    out_slew_ns: float       # OpenSTA's output transition, the largest of the cases compared


def _control(points, share: float, out_edges: dict, vdd: float) -> str:
    half = f"{vdd / 2:.6g}"
    lines = []
    for k, p in enumerate(points):
        window = window_ns(p.slew_ns / share, p.arrival_ns, p.out_slew_ns)
        t_fall, t_end = T_START_NS + window, T_START_NS + 2 * window
        lines += [f"* point {k}: {p.name}, slew {p.slew_ns:.6g} ns, load {p.load_pf:.6g} pF, "
                  f"{window:.6g} ns per edge",
                  f"alterparam slew={p.slew_ns:.9g}n", f"alterparam cload={p.load_pf:.9g}p",
                  f"alterparam tfall={t_fall:.9g}n", "reset",
                  f"tran {STEP_PS}p {t_end + TAIL_STEPS * STEP_PS / 1e3:.9g}n 0 {STEP_PS}p",
                  f"meas tran d_rise trig v(in) val={half} rise=1 targ v(out) val={half} "
                  f"td={T_START_NS}n {out_edges['rise']}=1",
                  f"meas tran d_fall trig v(in) val={half} fall=1 targ v(out) val={half} "
                  f"td={t_fall:.9g}n {out_edges['fall']}=1",
                  f"meas tran v_before_rise find v(out) at={T_START_NS}n",
                  f"meas tran v_before_fall find v(out) at={t_fall:.9g}n",
                  f"meas tran v_end find v(out) at={t_end:.9g}n",
                  f"echo BBCHAIN {k} $&d_rise $&d_fall $&v_before_rise $&v_before_fall $&v_end",
                  "destroy all"]
    return "\n".join(lines)


def deck(chain: Chain, netlist_of, model_lib, corner, header_attrs, points, title: str,
         cells: dict | None = None) -> str:
    """One ngspice session over `points` (Point), side inputs tied to VPWR or VGND. `netlist_of(cell)`
    gives the file holding that cell's subcircuit (extracted, kit or aged)."""
    if not points:
        raise ValueError(f"{chain.name}: no point to simulate")
    edges = output_edges(chain, cells)
    w = nets(len(chain.stages))
    includes = []
    for cell in chain.cells:
        inc = f'.include "{netlist_of(cell)}"'
        if inc not in includes:
            includes.append(inc)
    inst = []
    for k, s in enumerate(chain.stages):
        ports = subckt_ports(Path(netlist_of(s.cell)), s.cell)
        conn = {**SUPPLY, s.pin: w[k], s.out: w[k + 1], **{p: RAIL[v] for p, v in s.side}}
        missing = [p for p in ports if p not in conn]
        unused = [p for p in conn if p not in ports]
        if missing or unused:
            raise ValueError(f"{s.label()}: subcircuit ports {ports}; no net for {missing}, no port for "
                             f"{unused}")
        inst.append(f"X{k + 1} {' '.join(conn[p] for p in ports)} {s.cell}")
    share = ramp_share(header_attrs)
    first = points[0]
    first_window = window_ns(first.slew_ns / share, first.arrival_ns, first.out_slew_ns)
    return render("chain.sp", title=title,
                  derate=float(header_attrs["slew_derate_from_library"]),
                  hi_pct=float(header_attrs["slew_upper_threshold_pct_rise"]),
                  lo_pct=float(header_attrs["slew_lower_threshold_pct_rise"]),
                  model_lib=model_lib, section=corner.section, includes="\n".join(includes),
                  temp_c=corner.temp_c, vdd=corner.vdd, slew0_ns=f"{first.slew_ns:.9g}",
                  load0_pf=f"{first.load_pf:.9g}", t_rise_ns=T_START_NS,
                  tfall0_ns=f"{T_START_NS + first_window:.9g}",
                  ramp_share=f"{share:.9g}", instances="\n".join(inst),
                  points=_control(points, share, edges, corner.vdd))


def parse(log: str, n: int, out_edges: dict, vdd: float) -> list:
    """[{'rise': ns, 'fall': ns}] by point position, delays by input edge; the output must have
    settled at its rail before each input edge and at the end of each point."""
    found = {}
    for m in _LINE.finditer(log):
        k = int(m.group(1))
        if k in found:
            raise ChainRunError(f"chain log has point {k} twice")
        try:
            found[k] = [float(x) for x in m.group(2).split()]
        except ValueError as err:
            raise ChainRunError(f"chain log: garbled line {m.group(0)!r}") from err
    out = []
    # input low before the rise and at the end, high before the fall
    low_out = 0.0 if out_edges["rise"] == "rise" else vdd
    want = {"before the rise": low_out, "before the fall": vdd - low_out, "at the end": low_out}
    for k in range(n):
        if k not in found or len(found[k]) != 5:
            raise ChainRunError(f"chain log has no complete line for point {k}")
        d_rise, d_fall, *levels = found[k]
        for edge, d in (("rise", d_rise), ("fall", d_fall)):
            if not d > 0:
                raise ChainRunError(f"point {k}: a {edge} delay of {d * 1e9} ns")
        for (when, v), got in zip(want.items(), levels):
            if abs(got - v) > SETTLED_PCT / 100 * vdd:
                raise ChainRunError(f"point {k}: output at {got:.4g} V {when}, not within "
                                    f"{SETTLED_PCT:g} % of VDD of {v:g} V: it has not settled")
        out.append({"rise": d_rise * 1e9, "fall": d_fall * 1e9})
    extra = sorted(set(found) - set(range(n)))
    if extra:
        raise ChainRunError(f"chain log has points {extra} beyond the {n} simulated")
    return out
