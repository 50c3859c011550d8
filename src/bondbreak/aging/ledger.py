from __future__ import annotations

import csv
from dataclasses import asdict, dataclass
from pathlib import Path

from . import dynamic, shift

COLUMNS = ("cell", "device", "model", "polarity", "mechanism", "per_walk", "per_walk_unit",
           "mission", "mission_unit", "dvth_v", "edge_share", "hold_share", "events",
           "tau_h_s", "tau_e_s", "tau_c_s", "nu", "dvth_static_v")


@dataclass(frozen=True)
class Entry:
    cell: str
    device: str
    model: str
    polarity: str
    mechanism: str
    per_walk: float          # age_w (HCD, V^P s) or tstress_w (NBTI, s, Arrhenius-scaled)
    per_walk_unit: str
    mission: float           # AGE (HCD) or t_eff (NBTI)
    mission_unit: str
    dvth_v: float            # |Vth| shift, V, >= 0
    edge_share: float
    hold_share: float
    events: int              # edges of the walk that add to this device's age or stress
    # HCD: the walk's hot-hole, hot-electron and counted time per bench period, the neutralised share
    # and the shift without the dynamic-stress correction; None where they do not apply
    tau_h_s: float | None = None
    tau_e_s: float | None = None
    tau_c_s: float | None = None
    nu: float | None = None
    dvth_static_v: float | None = None


def entries(stress_result, profile) -> list[Entry]:
    sched = stress_result.schedule
    scale = profile.mission_s / sched.tw_s     # one walk is one bench period Tw
    arr = shift.arrhenius(profile.mission["temp_c"], profile.nbti["Ea_eV"], profile.nbti["T_ref_c"])
    out = []
    for d in stress_result.devices:
        edge = sum(w * x for w, x in zip(sched.weights, d.edge))
        hold = sum(d.hold_rate[s] * h for s, h in sched.holds_s.items())
        events = sum(1 for x in d.edge if x > 0)
        extra = {}
        if d.mechanism == "HCD":
            per_walk = edge + hold
            age = per_walk * scale
            dvth = shift.hcd_shift(age, profile.hci_shift)
            units = (f"V^{profile.hci['P']:g} s",) * 2     # AGE has the unit of age_w
            tau = dynamic.walk_times(d.times, sched.weights)
            extra = {"tau_c_s": tau.counted_s, "dvth_static_v": dvth}
            if profile.dynamic is not None:
                nu = dynamic.neutralised_share(tau)
                dvth = dynamic.corrected_shift(age, profile.hci_shift, nu)
                extra.update(tau_h_s=tau.hole_s, tau_e_s=tau.electron_s, nu=nu)
        else:
            edge, hold = edge * arr, hold * arr
            per_walk = edge + hold
            age = per_walk * scale
            dvth = shift.nbti_shift(age, profile.nbti)
            units = ("s", "s")
        total = edge + hold
        out.append(Entry(stress_result.cell, d.name, d.model, d.polarity, d.mechanism, per_walk,
                         units[0], age, units[1], dvth, edge / total if total else 0.0,
                         hold / total if total else 0.0, events, **extra))
    return out


def beyond_data(rows: list[Entry], profile) -> list[str]:
    """Flags of the devices whose mission AGE or stress time lies beyond the largest of the stress data
    the profile's parameters were fitted to (AGE_max, t_max_s); none where the profile gives no such
    figure."""
    limits = {"HCD": ("hci.shift", profile.hci_shift.get("AGE_max")),
              "NBTI": ("nbti", profile.nbti.get("t_max_s"))}
    out = []
    for r in rows:
        section, limit = limits[r.mechanism]
        key = "AGE_max" if r.mechanism == "HCD" else "t_max_s"
        if limit is not None and r.mission > limit:
            out.append(f"{r.cell} {r.device}: mission {'AGE' if r.mechanism == 'HCD' else 't_eff'} "
                       f"{r.mission:.4g} {r.mission_unit} beyond the fit data's largest "
                       f"({section}.{key} = {limit:.4g}): extrapolated")
    return out


def write(path: Path, rows: list[Entry]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.9g}" if isinstance(v, float) else "" if v is None else v)
                        for k, v in asdict(r).items()})


def read(path: Path) -> list[dict]:
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) != set(COLUMNS):
        raise ValueError(f"{path}: not a ledger (columns {COLUMNS})")
    return rows
