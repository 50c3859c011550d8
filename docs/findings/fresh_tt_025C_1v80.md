## inv_1's rise arcs against the kit's tables

On the extracted netlists inv_1's `cell_rise` and `rise_transition` lie 26 % and 28 % (median) above
the kit's tables, while its fall arcs and all of inv_8's tables lie within 7.5 % (the per-cell table
above). Probe runs of 2026-12-19 (191 ngspice runs on the kit's tt models at 25 C and 1.8 V, by the
characteriser's own definitions of delay and transition, at 3 slews x 3 loads of the kit's grid and at
two loads per cell for the load slopes) give this answer:

- **The gap is in the kit's pull-up strength per PMOS finger, which grows as the cell gets smaller;
  with the kit's models every finger drives the same.** The load slope of `cell_rise` times the number
  of PMOS fingers, at 0.1225 ns slew, in kOhm x finger: the kit's tables give 5.83 (inv_1), 6.47
  (inv_2), 7.38 (inv_4), 8.08 (inv_8); ngspice on the extracted netlists gives 7.43, 7.44, 7.44, 7.44.
  inv_8's table happens to lie on ngspice's value; inv_1's implies a pull-up 27 % stronger. On the
  fall side the kit's per-finger slope moves by 7 % (3.94 to 4.23) and ngspice's by 2 % (3.85 to 3.92).
- **The netlists are not the cause.** The kit's plain netlist, its CDL and the extracted netlist all
  give inv_1 one `pfet_01v8_hvt` of w = 1 um, l = 0.15 um, and inv_8 eight of the same; every finger
  falls in the same model bin. The extracted diffusion areas and perimeters leave |Idsat| at 133.7 uA
  (`tests/cases/inv1_rise/pfet_idsat.sp`, devices p0 and p1). The plain and extracted load slopes agree
  within 1 % (2.4 % at 0.65 ns); extraction adds intrinsic delay only (inv_1 `cell_rise` at 1.3 fF:
  -3 % against the kit on the plain netlist, +20 % on the extracted one).
- **A layout-dependent stress effect explains part of it, and is suggestive only.** The kit's
  `pfet_01v8_hvt` model cards carry length-of-diffusion (LOD) parameters (ku0, kvth0, saref = 1.1 um)
  that act only when a device is given its SA/SB, which neither netlist gives. With inv_1's layout
  SA = SB = 0.26 um its PMOS |Idsat| rises 16 % (`pfet_idsat.sp`, p2); with each finger's layout SA/SB
  (`tests/cases/inv1_rise/finger_idsat_lod.sp`) the per-finger rise slopes become 6.44, 6.81, 7.14,
  7.40: the kit's order, with about 40 % of its spread. inv_1's rise medians then fall to +7.5 % and
  +12.1 %, inv_8 stays within 5 % and inv_1's fall within 3 %. The other 60 % of the kit's trend, and
  its 7 % on the NMOS side, are unexplained; whether the kit's tables were made with SA/SB or another
  stress model cannot be checked on this machine.
- **Rejected by shape:** a wider PMOS (w = 1.3 to 1.4 um) meets the median but leaves +26 % to +29 %
  at 0.65 ns and 1.3 fF and would raise inv_1's pin capacitance by about 20 %; a standard-Vt
  `pfet_01v8` is 20 % fast at slow input and small load.

What follows: nothing is fitted to the kit. inv_1's tables stay ngspice's on the extracted netlist,
which is the netlist `signoff run` simulates (it carries no SA/SB either), and the kit median of the
sample, inv_1 included, is within the specification's 10 %. Giving the characterised netlists their
layout SA/SB would make them differ from the netlist signoff judges; it is recorded here, not built.
The two decks named above are kept; the scripts of the arc sweeps and load slopes were probe scripts
and are not kept in the project.
