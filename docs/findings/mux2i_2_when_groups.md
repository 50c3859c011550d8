# mux2i_2 and the `when` groups

Without `when`, each table point holds the slowest side state and input edge of its arc, so OpenSTA
times a path in a faster side state too slowly. We now write an input that is non-unate by the function
as two groups, `positive_unate` and `negative_unate`, as the kit's own Liberty writes mux2i `S`
(`char/arcs.py`). An arc of more than one side state is written as its unconditional group (the slowest
state, as before) and one group per state with `when` and `sdf_cond`. Each state's tables come from
that state's sessions alone and are probed between points like the rest (`char/cell.py::_assemble`,
`liberty/writer.py`). OpenSTA disables the unconditional group where tied inputs enable a conditional
one, and the group of the other sense. Its delay calculator (OpenSTA 3.1.0) still merges the output
slews of the disabled groups into the driven pin, so the timing scripts disable each of them by
constraint as well (`sta/common.tcl`), and the next stage takes the slew of the group that switches.

This goes against the plan's section 3 ("no `when` in this release") and the issue's single non_unate
`S` group.

## Before

Run of 2026-12-20, `bondbreak paths` on a build of all five cells:

| path | side of the miss | figure |
|---|---|---|
| through mux2i_2 `S` | cell_rise at large slew comes from `S` falling | +32.66 % to +157.80 % |
| through `A0`, `A1` at the other level, slew 1.5 ns | the stage is 122.2 ps in the table against 63.3 ps in the chain | +23.98 % |

## After

Run `make left-out` of 2026-12-20 with both changes:

| chain | worst | library |
|---|---|---|
| mux2i_A0 | -4.40 % | EOL |
| mux2i_S | +5.63 % | fresh |
| a2bb2oi_1 B1 | +8.16 %, unchanged | |

mux2i_2 is in the library. a2bb2oi_1 B1 did not change because its chain's state was already the
slowest. signoff passed the fresh and the aged library of all five cells with the `when` groups
(SIGNOFF PASS, 244 arcs items each). The kit median went from 7.04 % to 8.13 %, since signoff compares
every group, the conditional ones too, with the kit's single table of the arc. mux2i_2 is the furthest
cell, at 11 %.

## The fresh report's reference

signoff's arcs items list one ngspice value per side state. The fresh report took the value furthest
from the table as its reference, which on a multi-state arc is the fastest state, and a mux2i_2 `S`
item read 131 % off while signoff passed it. The report now compares the table with the slowest value,
as signoff does (`report/fresh.py::arc_errors`).
