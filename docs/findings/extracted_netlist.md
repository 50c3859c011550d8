# Extracted netlists and the runs of the first landing

The extracted netlist is the default for fresh and aged characterisation. `bondbreak char` and
`bondbreak age` run `signoff extract signoff/fresh.toml CELL...` into `build/extracted/`
(`kit/extract.py`). A cell that does not extract is left out with signoff's message, and a netlist of
an earlier run is removed first. The kit's plain netlist is used only by `--netlist kit`.

The stress bench, the aged netlists and their zero-shift twins, the device-drive gate and both
timed-path chains use the same netlists. The aged netlists and twins are copies of the extracted
subcircuit with the wiring capacitors unchanged. `bondbreak age` refuses a fresh library made from
other netlists, and `signoff/fresh.toml` sets `parasitics = "c"`.

## Kit median by netlist

Runs of 2026-12-19, against the specification's bound of 10 % for extracted netlists:

| netlist | kit median | run |
|---|---|---|
| extracted | 6.125 % | `reports/fresh_tt_025C_1v80.md` |
| plain | 11.486 % | a probe, `bondbreak char --netlist kit --build build/plain`, then `signoff run` on a copy of `signoff/fresh.toml` without `parasitics`, outside the project |

## inv_1's rise gap

inv_1's rise arcs stay further from the kit's tables than inv_8's. The fresh report's findings
(`docs/findings/fresh_tt_025C_1v80.md`) give it. The kit's tables give a PMOS finger more drive the
smaller the cell, and ngspice with the kit models does not. The kit models' LOD parameters, inactive
without SA and SB, explain about 40 % of it.

## Committed samples and finding rows

- With 2 % changed in one committed derate ratio and one committed dVth,
  `signoff run --only rebuilt signoff/aged.toml` failed both items ("differs from build/...") on
  2026-12-19. The files were restored. The design review's own mutation, a halved integral, was not
  run again through the whole flow.
- The first `make age` on the extracted netlists (2026-12-19) printed all five old `finding:` rows as
  differing and exited 1.
