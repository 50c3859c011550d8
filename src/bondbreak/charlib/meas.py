from __future__ import annotations

import re

from ..values import finite

# ngspice prints, after a transient analysis with `.meas` lines,
#     Measurements for Transient Analysis
#     prop_in_out         =  4.670732e-11 targ=  1.967073e-10 trig=  1.500000e-10
# and `name = failed`, or no line at all, for a measure whose condition never came.
_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def parse(lines, names) -> dict:
    """{name: value} for each of `names` (case-insensitive, as ngspice lowers them) from ngspice's
    printed lines; a name with no line, `failed`, or a value that is no finite number raises."""
    wanted = {n.lower(): n for n in names}
    found = {}
    for line in lines:
        m = _LINE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        name = wanted[m.group(1).lower()]
        try:
            found[name] = finite(m.group(2))
        except ValueError:
            raise MeasureError(f"measure {name}: ngspice printed '{line.strip()}'") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"measure {', '.join(missing)}: no result in ngspice's output")
    return found
