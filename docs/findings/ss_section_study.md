# inv_1's cell_fall at ss_100C_1v60 against the sections of the combined models

The kit's Liberty for ss_100C_1v60 (`sky130_fd_sc_hd__ss_100C_1v60.lib`) gives inv_1's `cell_fall` well above what our ngspice runs on the kit's combined models give at the same corner. To see whether any section of `sky130.lib.spice`, any temperature or any supply gives the kit's values, we simulated inv_1's `cell_fall` on 2026-12-21 with the machine's ngspice 45. We ran every basic section the file defines (tt, ss, ff, sf, fs, ll, hh, hl, lh) at 25, 100 and 125 C and at 1.60, 1.50 and 1.40 V. That makes 81 sessions of three table points each, on the kit's netlist `sky130_fd_sc_hd.spice`, with the kit's `spinit` as `.spiceinit` plus `set num_threads=1`. All 81 sessions ran to their end with three measurements each, and no log holds an error or a warning.

## Points and measurement

The three points are table points of the kit's inv_1 `cell_fall` at ss_100C_1v60.

| point | `index_1` slew (ns) | `index_2` load (pF) | kit `cell_fall` (ns) |
|---|---|---|---|
| smallest | 0.01 | 0.0005 | 0.0252132 |
| middle (`index_1[3]`, `index_2[3]`) | 0.223607 | 0.0143127 | 0.2148785 |
| largest | 5.0 | 0.409708 | 5.0190723 |

The header gives `slew_derate_from_library` 1.0 with 20 % and 80 % slew thresholds, so A rises on a rail-to-rail ramp of slew / 0.6 that starts at 20 ps. We measure `cell_fall` as the time from A rising through 50 % of the supply to Y falling through 50 %, with a time step of at most 1 ps.

We left out the mismatch sections (`tt_mm` to `lh_mm`) and `mc`. They are the same corners with random draws switched on, and the file's header lists only the nine above as basic corners.

## Results

The table gives ngspice / kit for each combination. Sections ll, hh, hl and lh gave tt's values to every printed digit at every temperature and supply. They load tt's FET parameters and change only the resistor and capacitor models, which inv_1's netlist does not use, so they share tt's rows.

| section | temperature (C) | supply (V) | smallest | middle | largest |
|---|---|---|---|---|---|
| tt, ll, hh, hl, lh | 25 | 1.60 | 0.465 | 0.709 | 0.730 |
| tt, ll, hh, hl, lh | 25 | 1.50 | 0.505 | 0.775 | 0.794 |
| tt, ll, hh, hl, lh | 25 | 1.40 | 0.557 | 0.851 | 0.868 |
| tt, ll, hh, hl, lh | 100 | 1.60 | 0.495 | 0.720 | 0.744 |
| tt, ll, hh, hl, lh | 100 | 1.50 | 0.536 | 0.784 | 0.805 |
| tt, ll, hh, hl, lh | 100 | 1.40 | 0.589 | 0.857 | 0.876 |
| tt, ll, hh, hl, lh | 125 | 1.60 | 0.505 | 0.724 | 0.749 |
| tt, ll, hh, hl, lh | 125 | 1.50 | 0.546 | 0.787 | 0.809 |
| tt, ll, hh, hl, lh | 125 | 1.40 | 0.599 | 0.859 | 0.879 |
| ss | 25 | 1.60 | 0.531 | 0.795 | 0.815 |
| ss | 25 | 1.50 | 0.580 | 0.865 | 0.883 |
| ss | 25 | 1.40 | 0.645 | 0.947 | 0.971 |
| ss | 100 | 1.60 | 0.567 | 0.809 | 0.832 |
| ss | 100 | 1.50 | 0.618 | 0.876 | 0.898 |
| ss | 100 | 1.40 | 0.684 | 0.956 | 0.983 |
| ss | 125 | 1.60 | 0.579 | 0.814 | 0.836 |
| ss | 125 | 1.50 | 0.630 | 0.879 | 0.903 |
| ss | 125 | 1.40 | 0.696 | 0.959 | 0.986 |
| ff | 25 | 1.60 | 0.401 | 0.607 | 0.631 |
| ff | 25 | 1.50 | 0.432 | 0.671 | 0.693 |
| ff | 25 | 1.40 | 0.472 | 0.744 | 0.763 |
| ff | 100 | 1.60 | 0.425 | 0.619 | 0.645 |
| ff | 100 | 1.50 | 0.458 | 0.680 | 0.703 |
| ff | 100 | 1.40 | 0.499 | 0.750 | 0.770 |
| ff | 125 | 1.60 | 0.434 | 0.623 | 0.650 |
| ff | 125 | 1.50 | 0.466 | 0.684 | 0.707 |
| ff | 125 | 1.40 | 0.507 | 0.753 | 0.773 |
| sf | 25 | 1.60 | 0.416 | 0.614 | 0.640 |
| sf | 25 | 1.50 | 0.446 | 0.675 | 0.698 |
| sf | 25 | 1.40 | 0.484 | 0.743 | 0.764 |
| sf | 100 | 1.60 | 0.442 | 0.624 | 0.652 |
| sf | 100 | 1.50 | 0.473 | 0.682 | 0.707 |
| sf | 100 | 1.40 | 0.512 | 0.748 | 0.770 |
| sf | 125 | 1.60 | 0.450 | 0.627 | 0.656 |
| sf | 125 | 1.50 | 0.482 | 0.684 | 0.710 |
| sf | 125 | 1.40 | 0.521 | 0.749 | 0.772 |
| fs | 25 | 1.60 | 0.524 | 0.805 | 0.822 |
| fs | 25 | 1.50 | 0.577 | 0.878 | 0.895 |
| fs | 25 | 1.40 | 0.650 | 0.967 | 0.990 |
| fs | 100 | 1.60 | 0.559 | 0.819 | 0.838 |
| fs | 100 | 1.50 | 0.613 | 0.889 | 0.909 |
| fs | 100 | 1.40 | 0.686 | 0.976 | 1.002 |
| fs | 125 | 1.60 | 0.571 | 0.823 | 0.844 |
| fs | 125 | 1.50 | 0.625 | 0.892 | 0.914 |
| fs | 125 | 1.40 | 0.698 | 0.978 | 1.005 |

Over all 81 combinations the ratios span the following ranges.

| point | kit (ns) | ngspice (ns) | ngspice / kit |
|---|---|---|---|
| smallest | 0.0252 | 0.0101 to 0.0176 | 0.401 to 0.698 |
| middle | 0.2149 | 0.1305 to 0.2103 | 0.607 to 0.978 |
| largest | 5.0191 | 3.169 to 5.044 | 0.631 to 1.005 |

At the kit's own corner (ss, 100 C, 1.60 V) the ratios are 0.567, 0.809 and 0.832.

The closest combination is fs at 125 C and 1.40 V, with ratios 0.698, 0.978 and 1.005. It has both the least mean and the least largest |ln(ngspice / kit)| over the three points (0.129 and 0.360). Next come fs at 100 C and 1.40 V (0.686, 0.976, 1.002) and ss at 125 C and 1.40 V (0.696, 0.959, 0.986).

At the middle and largest points fs falls 1 to 2 % slower than ss at every temperature and supply, and at the smallest point the two lie within 1.5 % of each other. The file's header calls fs "Fast N/Slow P", but `parameters_fet_fs.spice` shifts `nfet_01v8` by vth0 +27 mV and u0 -5 %, against +15 mV and -2 % in `parameters_fet_ss.spice`. At those two points fs is therefore the slowest section of the file for a falling output.

## Conclusion

No section, temperature or supply of the combined models gives the kit's ss `cell_fall` for inv_1. The middle and largest points reach the kit only at 1.40 V, 0.2 V below the kit's supply, and the smallest point stays at least 30 % below the kit in every combination.

## Repeating the run

The script writes one deck per (section, temperature, supply) under `/tmp/ss_section_study/runs`, runs two sessions at a time on cores 0 and 1, and prints the ratios per combination.

```python
import itertools
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK = Path("/opt/pdk/sky130A")
MODEL_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
NETLIST = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPINIT = PDK / "libs.tech/combined/spinit"
KIT_LIB = PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
SCRATCH = Path("/tmp/ss_section_study/runs")

SECTIONS = ["tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh"]
TEMPS_C = [25, 100, 125]
SUPPLIES_V = [1.60, 1.50, 1.40]
TD_PS = 20
RAMP_SHARE = 0.6  # 20-80 % with slew_derate_from_library 1.0


# KIT TABLE
def numbers(text):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", text)]


def kit_cell_fall():
    text = KIT_LIB.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    table = cell[cell.index("cell_fall"):]
    table = table[:table.index("}")]
    slews_ns = numbers(re.search(r"index_1\(\"([^\"]*)\"", table).group(1))
    loads_pf = numbers(re.search(r"index_2\(\"([^\"]*)\"", table).group(1))
    rows = re.findall(r"\"([^\"]*)\"", table[table.index("values"):])
    values_ns = [numbers(r) for r in rows]
    last = len(slews_ns) - 1
    return [(slews_ns[i], loads_pf[j], values_ns[i][j]) for i, j in [(0, 0), (3, 3), (last, last)]]


# DECK
def deck(section, temp_c, vdd, points):
    lines = [f"* ss section study: inv_1 cell_fall, {section} {temp_c} C {vdd:.2f} V",
             "* Measures cell_fall = t(Y falls through 50 % of VDD) - t(A rises through 50 % of VDD)",
             f'.lib "{MODEL_LIB}" {section}',
             f'.include "{NETLIST}"',
             f".temp {temp_c}",
             f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VGND VGND 0 0", "VNB VNB 0 0",
             f"VIN A 0 PWL(0 0 {TD_PS}p 0 {TD_PS + 10}p {vdd})",
             "XDUT A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1",
             "CL Y 0 1f",
             ".control", "set noaskquit"]
    for k, (slew_ns, load_pf, kit_ns) in enumerate(points):
        ramp_s = slew_ns * 1e-9 / RAMP_SHARE
        stop_s = TD_PS * 1e-12 + ramp_s + 2e-9 + 3 * kit_ns * 1e-9
        lines += [f"* point {k}: slew {slew_ns} ns, load {load_pf} pF",
                  f"alter CL = {load_pf * 1e-12!r}",
                  f"alter @VIN[pwl] = [ 0 0 {TD_PS * 1e-12!r} 0 {TD_PS * 1e-12 + ramp_s!r} {vdd} ]",
                  f"tran 1p {stop_s:.6g} 0 1p",
                  f"meas tran cell_fall trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} fall=1",
                  f"echo POINT {k} $&cell_fall",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# RUN
def run(combination, points):
    section, temp_c, vdd = combination
    folder = SCRATCH / f"{section}_{temp_c}C_{vdd:.2f}V"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck(section, temp_c, vdd, points))
    done = subprocess.run(["taskset", "-c", "0,1", "ngspice", "-b", "deck.sp"], cwd=folder,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"},
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    found = dict(re.findall(r"^POINT (\d+) (\S+)", log, re.M))
    delays_ns = []
    for k in range(len(points)):
        try:
            delays_ns.append(float(found[str(k)]) * 1e9)
        except (KeyError, ValueError):
            delays_ns.append(None)
    errors = [l for l in log.splitlines() if re.search(r"error|fail", l, re.I)]
    return combination, delays_ns, done.returncode, errors


# SWEEP
points = kit_cell_fall()
combinations = list(itertools.product(SECTIONS, TEMPS_C, SUPPLIES_V))
with ThreadPoolExecutor(2) as pool:
    results = list(pool.map(lambda c: run(c, points), combinations))

print("kit", " ".join(f"{s}ns/{l}pF={v}" for s, l, v in points))
for (section, temp_c, vdd), delays_ns, code, errors in results:
    ratios = [f"{d / p[2]:.3f}" if d else "FAILED" for d, p in zip(delays_ns, points)]
    print(section, temp_c, f"{vdd:.2f}", *ratios, *[f"{d:.6g}" if d else "-" for d in delays_ns],
          f"rc={code}", *errors[:3], sep="\t")
```
