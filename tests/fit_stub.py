import numpy as np


def stub_op_quantities(frame, build, kit=None, header=None, netlist=None):
    """Fixed Vth and VDSAT a row, near nfet_01v8's and pfet_01v8's at L 0.15 um."""
    out = frame.copy()
    nmos = out["device"].str.startswith("nfet").to_numpy()
    out["vth_v"] = np.where(nmos, 0.77, 0.86 - 0.002 * (out["temp_c"] - 25.0))
    out["vdsat_v"] = np.where(nmos, 0.26 * out["vgs_v"] - 0.085, 0.55)
    return out
