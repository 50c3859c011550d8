from __future__ import annotations

import json
from pathlib import Path

import numpy as np

FIELDS = {"ID": "id", "GM": "gm", "GDS": "gds", "VT": "vth", "VDSAT": "vdsat"}


class ExportError(ValueError):
    pass


def write_mat(table: Path, temp_c: float, out: Path) -> Path:
    """One temperature of `table` as the gm/ID kit's .mat file that pygmid's Lookup reads: a struct
    named nch or pch, ID, GM, GDS, VT and VDSAT as arrays [L, VGS, VDS, VSB]."""
    import scipy.io
    z = np.load(table)
    h = json.loads(str(z["header"]))
    vsb = h.get("vsb_slices") or {}
    temps = vsb.get("temp_c", [])
    if temp_c not in temps:
        raise ExportError(f"{table}: no body-bias slice at {temp_c} C (exported: {temps})")
    j = h["axes"]["temp_c"].index(temp_c)
    k = temps.index(temp_c)
    # VGS, VDS and VSB as magnitudes, as the kit writes a PMOS's
    sign = -1.0 if h["polarity"] == "p" else 1.0
    # pygmid interpolates over VSB and needs two values of it: 0 and the table's reverse body bias
    rec = {"L": np.asarray(h["axes"]["l_um"], float),
           "VGS": sign * np.asarray(h["axes"]["vgs"], float),
           "VDS": sign * np.asarray(h["axes"]["vds"], float),
           "VSB": np.array([0.0, float(vsb["vsb"])]),
           "W": float(h["w_um"]), "NFING": 1.0, "TEMP": temp_c + 273.15}
    for field, q in FIELDS.items():
        a0 = np.asarray(z[q][j], float)            # [L, VGS, VDS] at VSB = 0
        a1 = np.asarray(z[f"{q}_vsb"][k], float)   # the same at VSB = vsb
        rec[field] = np.stack([a0, a1], axis=-1)
    flag = h["flags"].get(f"{temp_c:.9g}", "")
    rec["INFO"] = (f"{h['device']} at {temp_c:g} C ({flag or 'within the kit models -40 to 125 C'}), "
                   f"section {h['section']} of {h['model_lib']}, {h['ngspice']}; from {table} "
                   f"(bondbreak lut build); VGS, VDS, VSB magnitudes; ID, VT, VDSAT positive")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(out, {"pch" if sign < 0 else "nch": rec}, do_compression=True)
    return out
