# ebufn_2 and the three-state arcs

ebufn_2 carries the library's three-state arcs: `three_state_enable` and `three_state_disable` from
TE_B to Z, and the capacitance of Z. signoff simulates the enable items, starting Z at the other rail
as the characteriser does, but not the disable ones. ebufn_2 is left out of the library, with the
reason in `signoff/pending` (`brief:cell:ebufn_2`).

## The disable definition

signoff's note on a scratch library of ebufn_2 (2026-12-20) reads "entry types that are not simulated:
three_state_disable". The definition is therefore ours, written at the top of
`spice/decks/disable.sp`. The disable time runs from TE_B at 50 % to Z having moved 10 % of VDD from
its driven level toward the other rail, through R_PULL = 100 kohm in parallel with the index_2
capacitance. A driven level more than 10 % of VDD off A's rail fails the point.

We check it twice in `tests/flow/test_tristate_hand.py`. A switch stage must give R C ln(1 / 0.9)
within 2 %, and a 0 -> Z stage read as 1 -> Z fails. One point of the extracted ebufn_2 is compared
with a deck written apart, within 2 %. In the run of 2026-12-20:

| A | characteriser (ns) | deck written apart (ns) |
|---|---|---|
| 0 | 0.24522 | 0.24523 |
| 1 | 0.15681 | 0.1568 |

## R_PULL

R_PULL sets the disable delay.

| R_PULL | what happens |
|---|---|
| 1 Mohm | the delay is mostly R x C, about 1.7 ns at 5 fF and 13 ns at the axes' largest load |
| 100 kohm (chosen) | Z holds 1.7229 V and 0.0252 V before the edge |
| 10 kohm | ebufn_2 cannot hold Z near A's level before the edge, 1.027 V with A = 1 and 0.250 V with A = 0 |

`char/tristate.py` gives the choice. The kit's own disable tables barely move with load, which a
resistive definition cannot give. We did not compare them, as signoff's reference check takes no
disable table.

## Disable transitions

OpenSTA warns on a `three_state_disable` group without `rise_transition` and `fall_transition`
(signoff's liberty check on the first ebufn_2 library, 2026-12-20). The group's transition tables hold
the measured time Z takes from 10 % to 30 % of VDD moved through R_PULL (`char/cell.py`,
`char/tristate.py`). No 20-80 % transition of a released output is claimed.

## The stress bench in the off states

The stress bench takes one `.op` per input state for its holds, but Z floats while TE_B = 1, so the
output devices' bias in those holds is not defined. A keeper (RKEEP, VKEEP) is open in the walk, where
the load capacitor holds Z. In the holds of the off states it holds Z at 0 and then at VDD, and the
hold rate is their mean weighted by the probability that Z was 1 when last driven (p, for Z = A)
(`aging/stress.py`, `spice/decks/stress.sp`).

In the walk an edge of A kicks the floating Z by up to 71 mV (4 % of VDD), past the 2 % settle bound of
a driven output. An off output is held to 10 % of VDD instead (`tests/test_stress_off.py`).

## Ageing

Ageing makes ebufn_2's disable faster. In the run of 2026-12-20 the aged `cell_fall` (1 -> Z) was
faster than fresh at 166 points, by up to 54.2 ps. An aged PMOS, its threshold higher, turns off
earlier as its gate rises. This is a `finding:faster:` row in `signoff/pending` and not an accuracy
miss (design review A2).

OpenSTA 3.1 scales three-state arcs by `set_timing_derate -cell_delay` on a lib cell. On a path from a
port into ebufn_2's TE_B with A tied high (2026-12-20), a late derate of 2 doubled the arrival of each
edge.

| edge | arrival (ns) | with a late derate of 2 (ns) |
|---|---|---|
| enable | 0.2928 | 0.5856 |
| disable | 0.1672 | 0.3343 |

## Against the kit

The kit-header reader failed on ebufn_2 at first, as the kit's disable transitions are `scalar` tables
without axes. A `scalar` table is now passed over, and any other table without axes still fails
(`kit/header.py`).

ebufn_2's own tables lie further from the kit's than the library's median, while signoff's arcs check
passes every ebufn_2 table. Medians over 169 entries, from signoff's reference CSV of the ebufn_2-only
library (2026-12-20):

| table | median difference from the kit |
|---|---|
| A -> Z cell_fall | 14.1 % |
| A -> Z transitions | 15.5 % and 16.7 % |
| enable cell_fall | 14.8 % |

This is not explained. Like inv_1's rise arcs, it may be a difference between the kit's tables and its
models on the extracted netlist, or one of definition. We did not look into it further.

## Z's capacitance in OpenSTA

OpenSTA adds a three-state output's own Liberty `capacitance` to the load of the net it drives.
report_net of ebufn_2 -> inv_1 lists u1/Z (tristate) with 4.6 to 5.3 fF of 7.0 to 7.7 fF. signoff's
arcs check simulates index_2 as the capacitor outside the cell. The kit's ebufn_2 axes follow
OpenSTA's reading, its index_2 starting at 0.5 fF plus its Z capacitance.

| library | timed path through ebufn_2 |
|---|---|
| ours (run of 2026-12-20) | misses by up to +29.07 % |
| a scratch copy with Z's capacitance 0 | every point within 1.2 % |
| a scratch copy with index_2 moved by Z's capacitance (2026-12-20) | fails signoff's arcs check, 3 of 18 items pass |

No one set of tables satisfies both tools, and a missed delay cannot stand pending in signoff's kind
models. ebufn_2 is therefore left out, and `brief:cell:ebufn_2` gives a reason starting `tool:`.
