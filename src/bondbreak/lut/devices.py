from __future__ import annotations

import math
from dataclasses import dataclass

W_UM = 1.0
# Steps of 12.5 C but for -55 to -40 and 10 to 25 C, as 25 C steps left pfet_01v8's id within 0.99 of
# its bound with only the temperature off the grid.
TEMPS_C = (-55.0, -40.0, -27.5, -15.0, -2.5, 10.0, 25.0, 37.5, 50.0, 62.5, 75.0, 87.5, 100.0, 112.5,
           125.0, 137.5, 150.0)
RATED_TEMP_C = (-40.0, 125.0)   # outside this, a value is an extrapolation of the kit's models
# pygmid's Lookup interpolates over VSB and needs two values of it or more, so at the temperatures
# exported for it the sweeps are run again at one reverse body bias (magnitude, V)
EXPORT_TEMPS_C = (-40.0, 25.0, 125.0)
EXPORT_VSB = 0.5


@dataclass(frozen=True)
class Device:
    name: str                 # the kit's name without sky130_fd_pr__
    polarity: str             # "n" or "p"
    vgs_max: float            # rated gate voltage (magnitude)
    vds_max: float            # rated drain voltage (magnitude)
    vgs_step: float
    vds_step: float
    lengths_um: tuple
    vds_fine: tuple = ()      # (top, step): a first VDS segment from 0 with its own, finer step

    @property
    def sign(self) -> float:
        return -1.0 if self.polarity == "p" else 1.0

    @property
    def instance(self) -> str:
        """The device's own operating-point name inside the deck's XM1."""
        return f"@m.xm1.msky130_fd_pr__{self.name}"

    def axis(self, top: float, step: float) -> list:
        n = round(top / step)
        if abs(n * step - top) > 1e-9:
            raise ValueError(f"{self.name}: {top} V is no whole number of {step} V steps")
        return [self.sign * round(i * step, 9) + 0.0 for i in range(n + 1)]

    @property
    def vgs(self) -> list:
        return self.axis(self.vgs_max, self.vgs_step)

    @property
    def vds_segments(self) -> list:
        """[(first, last, step)] magnitudes of the VDS sweeps, which together give the axis."""
        if not self.vds_fine:
            return [(0.0, self.vds_max, self.vds_step)]
        top, step = self.vds_fine
        first = (math.floor(top / self.vds_step + 1e-9) + 1) * self.vds_step   # the next coarse node
        return [(0.0, top, step), (round(first, 9), self.vds_max, self.vds_step)]

    @property
    def vds(self) -> list:
        out = []
        for first, last, step in self.vds_segments:
            n = round((last - first) / step)
            if abs(first + n * step - last) > 1e-9:
                raise ValueError(f"{self.name}: {first} to {last} V is no whole number of {step} V steps")
            out += [self.sign * round(first + i * step, 9) + 0.0 for i in range(n + 1)]
        return out


# With at most 1.2 (a node at each edge and one between), pfet_01v8_hvt's id missed by 0.89 of its
# bound at unseen points off the grid in L alone, its subthreshold current changing 30 % from 0.17 to
# 0.18 um at 125 C (runs of 2026-12-20).
L_RATIO = 1.06    # the largest ratio of two neighbouring L nodes within a bin


def lengths(l_min: float, edges: tuple, ratio: float = L_RATIO) -> tuple:
    """L nodes from l_min to 4 x l_min: the kit's bin edges of W = 1 um in between, and each bin's
    span cut into equal ratios of at most `ratio`."""
    top = 4 * l_min
    cuts = [l_min] + [e for e in edges if l_min < e < top] + [top]
    out = []
    for a, b in zip(cuts, cuts[1:]):
        n = math.ceil(math.log(b / a) / math.log(ratio) - 1e-9)
        out += [round(a * (b / a) ** (k / n), 6) for k in range(n)]
    return tuple(out + [top])


# A node sits at each edge of the kit's model bins at W = 1 um within the span, as a table interval
# that straddled an edge would interpolate across two model cards.
_BINS_LV = (0.18, 0.25, 0.5, 1.0, 2.0)          # nfet_01v8, _lvt, pfet_01v8, _hvt
_BINS_PLVT = (0.5, 1.0, 1.5, 2.0)               # pfet_01v8_lvt
_BINS_HV = (0.6, 0.8, 1.0, 2.0)                 # nfet_g5v0d10v5, pfet_g5v0d10v5
_LV = lengths(0.15, _BINS_LV)
_LHV = lengths(0.5, _BINS_HV)
DEVICES = {d.name: d for d in (
    Device("nfet_01v8", "n", 1.8, 1.8, 0.025, 0.025, _LV),
    Device("nfet_01v8_lvt", "n", 1.8, 1.8, 0.025, 0.025, _LV),
    Device("pfet_01v8", "p", 1.8, 1.8, 0.025, 0.025, _LV),
    Device("pfet_01v8_hvt", "p", 1.8, 1.8, 0.025, 0.025, _LV),
    Device("pfet_01v8_lvt", "p", 1.8, 1.8, 0.025, 0.025, lengths(0.35, _BINS_PLVT)),
    # with 0.1 V from 0, id missed by -25 % at VDS 26 mV (subthreshold, where id / VDS bends within a
    # few thermal voltages of 0): 12.5 mV steps to 0.25 V, as the 1.8 V devices have 25 mV
    Device("nfet_g5v0d10v5", "n", 5.0, 10.5, 0.05, 0.1, _LHV, (0.25, 0.0125)),
    Device("pfet_g5v0d10v5", "p", 5.0, 10.5, 0.05, 0.1, _LHV, (0.25, 0.0125)),
)}
QUANTITIES = ("id", "vth", "vdsat", "gm", "gds")


def device(name: str) -> Device:
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise KeyError(f"no device {name}; the tables are for {', '.join(DEVICES)}")
    return DEVICES[short]
