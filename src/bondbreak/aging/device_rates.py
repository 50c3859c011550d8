from __future__ import annotations

from . import rates


def device_rate(d, value, hci):
    """Rage (HCD, NMOS) or the 0/1 NBTI stress indicator (PMOS); value(quantity) gives vg, vd, vs,
    vth or vdsat as arrays over time or as one operating point."""
    if d.polarity == "nmos":
        return rates.hcd_rate(*(value(q) for q in ("vg", "vd", "vs", "vth", "vdsat")),
                              hci["a"], hci["P"], hci["B"])
    return rates.nbti_stressed(*(value(q) for q in ("vg", "vd", "vs", "vth")))
