# nor3_1's timed chain at the largest slew

A cell's timed chain must agree with ngspice on the same netlists within 10 %. The chain
nor3_1 A -> inv_1 -> nor3_1 A misses that gate by about 1 % at the tables' largest slew (1.5 ns) and
smallest load (0.5 fF), rise input, with +11.33 % fresh in the run `make left-out` of 2026-12-20. nor3_1 is left out of the library and stands in `signoff/pending` as `brief:cell:nor3_1`.

## Per stage

An ad hoc probe of the same chain (2026-12-20) read ngspice's crossings at every net and OpenSTA's
per-pin report.

| stage | OpenSTA (ps) | ngspice chain (ps) |
|---|---|---|
| nor3_1 A | 132.3 | 123.6 |
| inv_1 after it | 119.2 | 101.5 |
| last nor3_1 | 43.4 | 39.9 |

The inv_1's input slew agrees within 0.3 %. The last nor3_1's input slew is 69.7 ps in OpenSTA and
59.9 ps in ngspice.

## Why the inverter is slow

The same inv_1, driven by a straight ramp of nor3_1's output slew into the same load, gives 119.8 ps.
The table is right for a ramp. nor3_1's output under a slow input is slow to start and then fast, so it
is not a ramp, and NLDM tables do not carry its shape.

The `when` groups that brought mux2i_2 into the library do not help here, as nor3_1 has one side
state per input. The miss is not fixed.

## The kit's tables on the same chain

`bondbreak paths` also times each chain with the kit's own Liberty of the corner, against the same
ngspice run. At 1.5 ns and 0.5 fF the kit's tables give +4.26 % (rise input) and -10.19 % (fall
input), against our +11.33 % and +3.92 %. Through C they give -2.53 % and -13.97 %, against our
+10.75 % and +1.48 %. The kit's NLDM tables miss this chain as well, on the other edge. These figures
are from the run `make left-out` of 2026-12-20, characterised and aged at commit d6c40e4, with
`bondbreak paths` run again at commit f6bb568.
