from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import slopes
from .models import FitError
from .slopes import Axis, Solved

# The knee is no parameter of the one-slope model, so F has no textbook distribution here: it is
# calibrated by refitting data drawn from the one-slope fit with its own residual spread.
BOOTSTRAP_DRAWS = 99
EXCEED_AT_MOST = 0              # draws at or above the data's F that still keep the second slope
BOOTSTRAP_SEED = 1
LEVEL = (EXCEED_AT_MOST + 1) / (BOOTSTRAP_DRAWS + 1)


@dataclass
class Nested:
    F: float                # the data's F statistic, one slope against two
    draws: int              # draws made; fewer than BOOTSTRAP_DRAWS where the test stopped early
    exceed: int             # draws whose F reached the data's, failed draws included
    failed: int             # draws whose two-slope fit converged from no start
    extra: int              # parameters the second slope adds

    @property
    def kept(self) -> bool:
        return self.draws == BOOTSTRAP_DRAWS and self.exceed <= EXCEED_AT_MOST

    @property
    def p(self) -> float:
        """(1 + exceed) / (1 + draws made), a lower bound where the test stopped early."""
        return (1 + self.exceed) / (1 + self.draws)

    def sentence(self) -> str:
        stop = "" if self.draws == BOOTSTRAP_DRAWS else f", stopped after {self.draws} draws"
        failed = f", {self.failed} of them with no converged two-slope fit" if self.failed else ""
        verdict = "kept" if self.kept else "left out"
        return (f"F = {self.F:.4g} on {self.extra} added parameters; {self.exceed} of {self.draws} "
                f"bootstrap draws reached it{failed}{stop} (p = {self.p:.3g}, level {LEVEL:g}): "
                f"the second slope is {verdict}")


def f_statistic(chisqr_one: float, chisqr_two: float, extra: int, rows: int, p_two: int) -> float:
    """((chi2_1 - chi2_2) / extra) / (chi2_2 / (rows - p_two)); a two-slope fit worse than one slope
    gains nothing."""
    gain = max(chisqr_one - chisqr_two, 0.0)
    if chisqr_two <= 0.0:
        return math.inf if gain > 0.0 else 0.0
    return (gain / extra) / (chisqr_two / (rows - p_two))


def test(name: str, axis: Axis, one: Solved, two: Solved, S: float, S_free: bool,
         n_held: float | None, n2_held: float | None, seed: int = BOOTSTRAP_SEED) -> Nested:
    """The nested-model test of the second slope: the data's F against the F of BOOTSTRAP_DRAWS data
    sets drawn from the one-slope fit with multiplicative noise of its residual spread, each refitted
    with one and two slopes as the data were. A draw that does not fit counts against the slope. The
    test stops once the slope can no longer be kept."""
    extra = two.nvarys - one.nvarys
    F = f_statistic(one.chisqr, two.chisqr, extra, axis.rows, two.nvarys)
    sigma = math.sqrt(one.chisqr / (axis.rows - one.nvarys))
    rng = np.random.default_rng(seed)
    exceed = failed = draws = 0
    while draws < BOOTSTRAP_DRAWS and exceed <= EXCEED_AT_MOST:
        draws += 1
        drawn = axis.with_log_y(one.log_fitted + sigma * rng.standard_normal(axis.rows))
        try:
            drawn_one = slopes.fit_one(drawn, n_held)
            drawn_two = slopes.fit_two(f"{name}, bootstrap draw {draws}", drawn, drawn_one, S, S_free,
                                       n_held, n2_held)
        except FitError:
            failed += 1
            exceed += 1
            continue
        if f_statistic(drawn_one.chisqr, drawn_two.chisqr, extra, axis.rows, two.nvarys) >= F:
            exceed += 1
    return Nested(F, draws, exceed, failed, extra)
