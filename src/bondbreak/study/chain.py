from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..aging import dynamic, rates, shift
from ..aging.bench import (PRE_PS, SETTLE_NS, STEP_PS, check_settled, input_sources, op_lines, parse_ops,
                           ramp_ns, read_data)
from ..aging.device_rates import device_rate
from ..aging.devices import Device, device_vector, devices, ports_of
from ..aging.walk import Edge
from ..spice.deck import render
from ..spice.run import run_deck
from . import figures
from .figures import StudyError

PRE_DRIVER = "sky130_fd_sc_hd__inv_1"
SIZES = (1, 2, 4, 8)
P_VALUES = (1, 2, 20)
STAGES = ("pre", "main")
INPUT = "IN"
NETS = {"pre": {"A": INPUT, "Y": "MID"}, "main": {"A": "MID", "Y": "OUT"}}    # ports to top nets
INSTANCES = {"pre": "xpre", "main": "xmain"}
EDGES = (Edge((0,), 0, (1,)), Edge((1,), 0, (0,)))      # the input rises, then falls
STATES = [(0,), (1,)]
OUTPUT_FALLS = {"pre": 0, "main": 1}                   # the window of each stage's falling output
FINGERS_AGREE = 1e-3     # relative, between a stage's parallel fingers
DC_STEP_V = 0.005
_PARAM = re.compile(r"\b([wl])=([0-9.eE+-]+)", re.I)


def cell_for_size(size) -> str:
    if isinstance(size, bool) or size not in SIZES:
        raise StudyError(f"main-driver size {size!r} is not one of {', '.join(map(str, SIZES))}")
    return f"sky130_fd_sc_hd__inv_{size}"


def period_s(profile) -> float:
    m = profile.mission
    return 2 / (m["activity"] * m["clock_mhz"] * 1e6)


def check_load(load_pf) -> float:
    if isinstance(load_pf, bool) or not isinstance(load_pf, (int, float)) or not load_pf > 0:
        raise StudyError(f"load {load_pf!r} pF is not a positive capacitance")
    return float(load_pf)


def w_l_um(dev: Device) -> tuple[float, float]:
    found = {k.lower(): float(v) for k, v in _PARAM.findall(dev.params)}
    if set(found) != {"w", "l"}:
        raise StudyError(f"{dev.name} ({dev.model}): no w= and l= in {dev.params!r}")
    return found["w"], found["l"]


# STAGES OF THE CHAIN

@dataclass(frozen=True)
class Stage:
    name: str                # pre or main
    cell: str
    netlist: Path
    ports: tuple
    devices: tuple

    @property
    def inst(self) -> str:
        return INSTANCES[self.name]

    def net(self, port: str) -> str:
        return NETS[self.name].get(port, port)

    def node_vector(self, node: str) -> str:
        if node in self.ports:
            return f"v({self.net(node).lower()})"
        return f"v({self.inst}.{node.lower()})"

    def vectors(self, dev: Device) -> dict:
        return {"vg": self.node_vector(dev.g), "vd": self.node_vector(dev.d),
                "vs": self.node_vector(dev.s), "vth": device_vector(dev, "vth", self.inst),
                "vdsat": device_vector(dev, "vdsat", self.inst)}

    def fingers(self, polarity: str) -> list[Device]:
        out = [d for d in self.devices if d.polarity == polarity]
        if not out:
            raise StudyError(f"{self.cell} ({self.name}): no {polarity.upper()} transistor")
        return out


def stage(name: str, cell: str, netlist: Path) -> Stage:
    try:
        devs = devices(netlist, cell)
        ports = ports_of(netlist, cell)
    except (OSError, ValueError) as err:
        raise StudyError(f"{cell}: no usable netlist: {err}") from err
    for port in ("A", "Y"):
        if port not in ports:
            raise StudyError(f"{cell} in {netlist}: no port {port}, so it is no inverter")
    return Stage(name, cell, Path(netlist), tuple(ports), tuple(devs))


@dataclass(frozen=True)
class Chain:
    size: int
    load_pf: float
    period_s: float
    window_s: float          # one edge's window: the ramp's delay, the ramp and the settle
    ramp_ns: float
    vdd: float
    stages: dict             # pre, main -> Stage
    vectors: tuple


# DECKS

def deck(pre_netlist: Path, main_netlist: Path, size: int, model_lib: Path, section: str, profile,
         header_attrs, load_pf: float) -> tuple[str, Chain]:
    main_cell = cell_for_size(size)
    load_pf = check_load(load_pf)
    stages = {"pre": stage("pre", PRE_DRIVER, pre_netlist), "main": stage("main", main_cell, main_netlist)}
    m = profile.mission
    ramp = ramp_ns(profile, header_attrs)
    window_ns = PRE_PS * 1e-3 + ramp + SETTLE_NS
    period = period_s(profile)
    if period / 2 <= window_ns * 1e-9:
        raise StudyError(f"mission.activity x mission.clock_mhz gives a period of {period * 1e9:.4g} ns, "
                         f"whose half is no longer than an edge's window of {window_ns:.4g} ns")
    vecs = [f"v({stages['pre'].net('Y').lower()})", f"v({stages['main'].net('Y').lower()})"]
    for st in stages.values():
        for d in st.devices:
            for v in st.vectors(d).values():
                if v not in vecs:
                    vecs.append(v)
    includes = "\n".join(f'.include "{p}"' for p in dict.fromkeys((Path(pre_netlist), Path(main_netlist))))
    ports = {n: " ".join(st.net(p) for p in st.ports) for n, st in stages.items()}
    step = min(STEP_PS, m["input_slew_ns"] * 1e3 / 50)
    title = (f"{PRE_DRIVER} pre-driver, {main_cell} main driver, {load_pf:.9g} pF load, "
             f"pulse of period {period * 1e9:.9g} ns")
    text = render("drivers.sp", title=title, window_ns=f"{window_ns:.12g}", ramp_ns=f"{ramp:.12g}",
                  model_lib=model_lib, section=section, includes=includes, temp_c=m["temp_c"],
                  vdd=m["vdd"], input_source=input_sources((INPUT,), list(EDGES), window_ns, ramp, m["vdd"]),
                  pre_ports=ports["pre"], pre_cell=PRE_DRIVER, main_ports=ports["main"],
                  main_cell=main_cell, output=stages["main"].net("Y"), load_pf=f"{load_pf:.9g}",
                  vectors=" ".join(vecs), step_ps=f"{step:.6g}", stop_ns=f"{len(EDGES) * window_ns:.12g}",
                  ops=op_lines((INPUT,), STATES, vecs, m["vdd"]))
    chain = Chain(size, load_pf, period, window_ns * 1e-9, ramp, m["vdd"], stages, tuple(vecs))
    return text, chain


def dc_vectors(model: str) -> list[str]:
    return ["v(g)"] + [f"@m.xm1.m{model.lower()}[{q}]" for q in ("vth", "vdsat")]


def dc_deck(dev: Device, model_lib: Path, section: str, profile) -> str:
    w, l = w_l_um(dev)
    m = profile.mission
    return render("drivers_dc.sp", title=f"{dev.model} w={w:g} l={l:g}", vdd=m["vdd"],
                  step_v=f"{DC_STEP_V:g}", model_lib=model_lib, section=section, temp_c=m["temp_c"],
                  model=dev.model, params=f"w={w:g} l={l:g}", vectors=" ".join(dc_vectors(dev.model)))


# RUNS

@dataclass
class Bench:
    chain: Chain
    t: np.ndarray
    series: dict             # vector -> samples over both windows
    ops: dict                # input level (0,) or (1,) -> {vector: value}


@dataclass(frozen=True)
class DcSweep:
    vgs: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    vdd: float

    @property
    def vth_at_vdd(self) -> float:
        """The NMOS's own Vth at VGS = VDS = VDD, the sweep's last point."""
        if abs(self.vgs[-1] - self.vdd) > 1e-6:
            raise StudyError(f"the DC sweep stops at VGS = {self.vgs[-1]:.6g} V, not at VDD = {self.vdd:g} V")
        return float(abs(self.vth[-1]))

    def rage(self, hci: dict) -> np.ndarray:
        bias = {"vg": self.vgs, "vd": np.full_like(self.vgs, self.vdd), "vs": np.zeros_like(self.vgs),
                "vth": self.vth, "vdsat": self.vdsat}
        return device_rate(_NMOS, lambda q: bias[q], hci)


_NMOS = Device("XM1", "d", "g", "0", "0", "sky130_fd_pr__nfet_01v8", "")


def run(chain_text: str, chain: Chain, build: Path, spiceinit: str, job: str) -> Bench:
    res = run_deck(chain_text, job, build, spiceinit, outputs=("drivers.data",))
    t, series = read_data(res.files["drivers.data"], chain.vectors)
    ops = parse_ops(res.log, STATES, chain.vectors)
    for st in chain.stages.values():
        out = st.node_vector("Y")
        finals = [float(np.interp((k + 1) * chain.window_s, t, series[out])) for k in range(len(EDGES))]
        check_settled(f"{st.cell} ({st.name})", list(EDGES), finals, set(), chain.vdd, SETTLE_NS)
    return Bench(chain, t, series, ops)


def run_dc(dev: Device, model_lib: Path, section: str, profile, build: Path, spiceinit: str,
           job: str) -> DcSweep:
    res = run_deck(dc_deck(dev, model_lib, section, profile), job, build, spiceinit,
                   outputs=("drivers_dc.data",))
    vecs = dc_vectors(dev.model)
    _, series = read_data(res.files["drivers_dc.data"], vecs)
    return DcSweep(series[vecs[0]], series[vecs[1]], series[vecs[2]], profile.mission["vdd"])


# ONE PERIOD: TWO EDGE WINDOWS AND TWO HOLDS

def _clip(t, y, t0: float, t1: float) -> tuple:
    try:
        return rates.window(t, y, t0, t1)
    except ValueError as err:
        raise StudyError(str(err)) from None


def period_waveform(t, y, window_s: float, holds: tuple, period: float) -> tuple:
    """One period from the start of the rising edge's window: that window, the hold at the input's 1,
    the falling edge's window, the hold at its 0. `holds` gives the rate at (1,) and at (0,); each
    hold lasts half the period less a window."""
    hold = period / 2 - window_s
    if hold <= 0:
        raise StudyError(f"a hold of {hold:.4g} s: the period {period:.4g} s is too short for the windows")
    t, y = np.asarray(t, float), np.asarray(y, float)
    parts_t, parts_y, start = [], [], 0.0
    for k, rate in enumerate(holds):
        tt, yy = _clip(t, y, k * window_s, (k + 1) * window_s)
        parts_t += [tt - tt[0] + start, np.array([start + window_s, start + window_s + hold])]
        parts_y += [yy, np.array([rate, rate])]
        start += window_s + hold
    return np.concatenate(parts_t), np.concatenate(parts_y)


def integral(t, y) -> float:
    return float(np.trapezoid(y, t))


def mission_age(per_period: float, period: float, profile) -> float:
    """AGE (or the stress time) of the mission: one period's figure x mission / period, as the ledger
    scales one bench period."""
    return per_period * profile.mission_s / period


@dataclass
class StageFigures:
    stage: str
    cell: str
    P: float
    a_P: float
    vth_dc_v: float
    rage_dc: float
    per_period: float        # integral of Rage over T, V^P s
    age: float               # AGE, V^P s
    past_knee: bool
    dvth_n_v: float
    stress_per_period_s: float
    t_eff_s: float
    dvth_p_v: float
    vgs_ratio: float
    duty_factor: float
    waveform: tuple          # (t, Rage) over the output-falling edge's window, t from its start
    # NMOS dynamic stress over a period's two edge windows. Without [hci.dynamic] all but tau_c are None.
    tau_c_s: float
    tau_h_s: float | None = None
    tau_e_s: float | None = None
    nu: float | None = None
    dvth_n_corrected_v: float | None = None
    local_slope: float | None = None
    local_slope_corrected: float | None = None
    quasi_saturated: bool | None = None
    quasi_saturated_corrected: bool | None = None


def _fingers_agree(values: dict, what: str) -> None:
    names = list(values)
    first = values[names[0]]
    for n in names[1:]:
        v = values[n]
        if abs(v - first) > FINGERS_AGREE * max(abs(v), abs(first)):
            raise StudyError(f"{what}: parallel fingers {names[0]} and {n} disagree, {first:.6g} against "
                             f"{v:.6g} (more than {FINGERS_AGREE:g} relative)")


def _per_period(bench: Bench, st: Stage, dev: Device, hci: dict) -> tuple:
    vv = st.vectors(dev)
    y = device_rate(dev, lambda q: bench.series[vv[q]], hci)
    holds = tuple(float(device_rate(dev, lambda q, o=bench.ops[s]: o[vv[q].lower()], hci))
                  for s in ((1,), (0,)))
    tc, yc = period_waveform(bench.t, y, bench.chain.window_s, holds, bench.chain.period_s)
    return integral(tc, yc), y, (tc, yc)


# DYNAMIC STRESS

@dataclass(frozen=True)
class Share:
    times: dynamic.Times     # per period, from the two edge windows
    nu: float | None         # None without [hci.dynamic]


def _edge_times(bench: Bench, st: Stage, dev: Device, dyn) -> dynamic.Times:
    vv = st.vectors(dev)
    cls = dynamic.classes(*(bench.series[vv[q]] for q in ("vg", "vd", "vs", "vth", "vdsat")), dyn)
    w = bench.chain.window_s
    total = dynamic.NO_TIME
    for k in range(len(EDGES)):
        try:
            total = total + dynamic.times(bench.t, *cls, k * w, (k + 1) * w)
        except ValueError as err:
            raise StudyError(f"{st.cell} ({st.name}) {dev.name}: {err}") from None
    return total


def neutralised_share(bench: Bench, stage_name: str, profile) -> Share:
    """The stage NMOS's class times and nu. The holds are static and add to no class. nu does not
    depend on P, so one share serves every P of the stage."""
    st = bench.chain.stages[stage_name]
    dyn = profile.dynamic
    got = {d.name: _edge_times(bench, st, d, dyn) for d in st.fingers("nmos")}
    first = next(iter(got.values()))
    if dyn is None:
        return Share(first, None)
    nu = {}
    for name, x in got.items():
        try:
            nu[name] = dynamic.neutralised_share(x)
        except ValueError as err:
            raise StudyError(f"{st.cell} ({stage_name}) {name}: {err}") from None
    _fingers_agree(nu, f"{st.cell} ({stage_name}) NMOS nu")
    return Share(first, next(iter(nu.values())))


def _corrected(age: float, shift_params: dict, share: Share, where: str) -> dict:
    if share.nu is None:
        return {}
    try:
        return {"tau_h_s": share.times.hole_s, "tau_e_s": share.times.electron_s, "nu": share.nu,
                "dvth_n_corrected_v": dynamic.corrected_shift(age, shift_params, share.nu),
                "local_slope": dynamic.local_slope(age, shift_params, 0.0),
                "local_slope_corrected": dynamic.local_slope(age, shift_params, share.nu),
                "quasi_saturated": dynamic.quasi_saturated(age, shift_params, 0.0),
                "quasi_saturated_corrected": dynamic.quasi_saturated(age, shift_params, share.nu)}
    except ValueError as err:
        raise StudyError(f"{where}: {err}") from None


# FIGURES OF A STAGE

def stage_figures(bench: Bench, dc: DcSweep, stage_name: str, P: float, profile,
                  share: Share | None = None) -> StageFigures:
    """The stage's figures at P. `share` is the stage's neutralised_share, taken here where not
    given."""
    chain = bench.chain
    st = chain.stages[stage_name]
    hci = profile.hci
    vdd = chain.vdd
    vth_dc = dc.vth_at_vdd
    a_P = figures.a_for_P(hci["a"], hci["P"], P, vdd, vth_dc)
    hci_P = {"a": a_P, "P": P, "B": hci["B"]}
    rage_dc, _ = figures.rage_dc(dc.vgs, dc.rage(hci_P))

    # NMOS, HCD
    nmos = st.fingers("nmos")
    got = {d.name: _per_period(bench, st, d, hci_P) for d in nmos}
    _fingers_agree({n: g[0] for n, g in got.items()},
                   f"{st.cell} ({stage_name}) NMOS Rage over T at P = {P:g}")
    per_period, y, (tc, yc) = got[nmos[0].name]
    age = mission_age(per_period, chain.period_s, profile)
    vv = st.vectors(nmos[0])
    vgs = bench.series[vv["vg"]] - np.minimum(bench.series[vv["vd"]], bench.series[vv["vs"]])
    k = OUTPUT_FALLS[stage_name]
    window = (k * chain.window_s, (k + 1) * chain.window_s)
    ratio = figures.vgs_ratio(bench.t, vgs, y, window, vdd)
    duty = figures.duty_factor(tc, yc, chain.period_s, rage_dc)
    wt, wy = _clip(bench.t, y, *window)

    # PMOS, NBTI
    pmos = st.fingers("pmos")
    stressed = {d.name: _per_period(bench, st, d, hci)[0] for d in pmos}
    _fingers_agree(stressed, f"{st.cell} ({stage_name}) PMOS stress time over T")
    stress_s = stressed[pmos[0].name]
    arr = shift.arrhenius(profile.mission["temp_c"], profile.nbti["Ea_eV"], profile.nbti["T_ref_c"])
    t_eff = mission_age(stress_s * arr, chain.period_s, profile)

    # NMOS, dynamic-stress correction
    if share is None:
        share = neutralised_share(bench, stage_name, profile)
    extra = _corrected(age, profile.hci_shift, share, f"{st.cell} ({stage_name}) NMOS at P = {P:g}")

    return StageFigures(stage_name, st.cell, P, a_P, vth_dc, rage_dc, per_period, age,
                        figures.past_knee(age, profile.hci_shift), shift.hcd_shift(age, profile.hci_shift),
                        stress_s, t_eff, shift.nbti_shift(t_eff, profile.nbti), ratio, duty,
                        (wt - wt[0], wy), share.times.counted_s, **extra)
