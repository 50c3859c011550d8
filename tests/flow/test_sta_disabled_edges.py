from pathlib import Path

import pytest

from bondbreak.char.grid import bilinear
from bondbreak.liberty.reader import parse, read_tables
from bondbreak.timing import chain as chain_mod, tools

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "liberty/bondbreak_sky130_fd_sc_hd__tt_025C_1v80.lib"
MUX, INV = chain_mod.MUX2I, chain_mod.INV1
SLEW_NS, LOAD_PF = 1.5, 0.02


def pin_capacitance(lib, cell, pin, which):
    for c in parse(lib).get_groups("cell"):
        if str(c.args[0]).strip('"') == cell:
            for p in c.get_groups("pin"):
                if str(p.args[0]).strip('"') == pin:
                    return float(p[which])
    raise KeyError(f"{cell} {pin}")


def at(table, slew, load):
    return bilinear(table.index_1, table.index_2, table.values, slew, load)


@pytest.mark.flow
def test_the_mux_select_path_takes_the_slew_of_the_group_that_switches(tmp_path):
    # mux2i_2 S rising with A0 = 1, A1 = 0, then inv_1 into 20 fF: OpenSTA's arrival against the
    # tables by hand, the mux's positive_unate cell_rise and rise_transition at inv_1's A, then
    # inv_1's cell_fall at that slew; the negative_unate group's slew, which cannot switch here,
    # gives an arrival more than 5 % later
    (ch,) = [c for c in chain_mod.CHAINS if c.name == "mux2i_S_pos"]
    netlist = tmp_path / "chain.v"
    netlist.write_text(chain_mod.verilog(ch))
    got = tools.sta_time(LIB, netlist, ch.top, "in", "out", SLEW_NS, LOAD_PF, tmp_path / "c.sdf",
                         tmp_path / "sta.log")
    sta_ns = got[("rise", "fall")]["ns"]
    tables = read_tables(LIB)
    pos, neg = (tables[MUX][("S", f"Y[{s}]")] for s in ("positive_unate", "negative_unate"))
    inv = tables[INV][("A", "Y")]
    cap = pin_capacitance(LIB, INV, "A", "rise_capacitance")
    mux_ns = at(pos["cell_rise"], SLEW_NS, cap)
    right = mux_ns + at(inv["cell_fall"], at(pos["rise_transition"], SLEW_NS, cap), LOAD_PF)
    wrong = mux_ns + at(inv["cell_fall"], at(neg["rise_transition"], SLEW_NS, cap), LOAD_PF)
    print(f"OpenSTA {sta_ns:.5f} ns, by hand {right:.5f} ns, with the other group's slew {wrong:.5f} ns")
    assert sta_ns == pytest.approx(right, rel=0.005)
    assert wrong > 1.05 * right
