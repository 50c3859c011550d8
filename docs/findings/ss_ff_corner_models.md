# The kit's ss and ff tables against its models

At ss_100C_1v60 and ff_n40C_1v95 the kit's tables lie further from ngspice on the kit's models than
its tt tables do. The kit median of the library's four cells is 14.60 % at ss and 14.97 % at ff, against
a bound of 10 % (run `make left-out-corners` of 2026-12-20 at commit 6d2d433). signoff's arcs check
passes at both corners, so our tables agree with ngspice there.

## One point by decks written apart

We wrote decks apart from the characteriser for one inv_1 point at ss (0.0794 ns, 4.68 fF,
2026-12-20).

| source | cell_fall (ps) | cell_rise (ps) |
|---|---|---|
| the kit's table | 84.3 | 98.2 |
| ngspice on the combined models, which signoff requires | 69.9 | 111.3 |
| ngspice on the older `libs.tech/ngspice` models | 76.6 | 118.9 |

Neither model set gives the kit's tables, and the two edges miss in opposite senses.

## Where it stands

Both corners are left out and stand in `signoff/pending` as `brief:corner:ss_100C_1v60` and
`brief:corner:ff_n40C_1v95`, with the measured figures. `make left-out-corners` builds them fresh and
aged and runs `signoff run` on `signoff/corners_fresh.toml` and `signoff/corners_aged.toml`. Nothing
was changed to bring them in.
