# CI's budget after design review D1

The design review found that CI's budget did not hold what was planned. We run the tests on workers,
run the zero-shift twin at the candidate points alone and chose CI's sample by cost. README, section
"CI", gives the budget measured after these changes.

## Tests on workers

`make test` runs the tests on one pytest-xdist worker per core, each worker in its own
`build/tests/gwN/` (`tests/flow/build_dir.py`). On cores 4 and 5, with other runs on the machine
(2026-12-20):

| tests run | wall time (s) |
|---|---|
| one at a time | 628 |
| on two workers | 456 |

## The zero-shift twin at the candidates alone

A point's value no longer depends on its session (`docs/findings/twin_noise_sessions.md`), so the
zero-shift twin runs only at the candidate points, where aged is below fresh (`aging/compare.py::candidates`,
`char/cell.py::Characteriser.point_values`). In `make age SAMPLE=ci` of 2026-12-20 (inv_1, inv_8 and
a2bb2oi_1, 4 jobs):

| step | points | time (s) |
|---|---|---|
| zero-shift twin | 731 | 49 |
| EOL library | | 216 |

## Sample and corners

CI's sample is inv_1, a2bb2oi_1 and mux2i_2, an arc of each kind. Corners are judged by the full run
(`make left-out-corners`), and both are left out.
