from __future__ import annotations

import math


def finite(text: str) -> float:
    """float(text); ValueError when it is no number or not finite (nan, inf)."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value
