from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .pending import PENDING

DESCRIPTION = """bondbreak: one entry point with verbs.

  bondbreak char     characterise cells at a corner and write Liberty
  bondbreak age      age cells by a mission profile: ledger, aged netlists, EOL Liberty
  bondbreak derate   aged/fresh derates for OpenSTA (.csv, .tcl)
  bondbreak paths    Yosys mapping and OpenSTA on each library; the timed-path accuracy gate
  bondbreak report   write a report: fresh or EOL from a signoff run, derates, dynamic stress
  bondbreak pending  print the list of unmet figures; fail if an accuracy gate stands on it

  bondbreak charlib  CharLib side by side: its configuration, then the comparison and report
  bondbreak lut      device look-up tables: build, query, check at unseen points, report
  bondbreak fit      profile parameters from stress data; the synthetic refit; the chapter's Table 1
  bondbreak study    the driver-sizing study of the chapter's pre-driver and main-driver chain
"""
DEFAULT_CORNER = "tt_025C_1v80"
CHAPTER_TABLE = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "chapter_table1.csv"
# the library's cells (the Makefile's CELLS; the README says why nor3_1 is left out)
LIBRARY_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a2bb2oi_1",
                 "sky130_fd_sc_hd__mux2i_2"]


def _kit_corner(args, verb: str):
    """The kit and the corner of --kit and --corner; None (the error printed) for a corner it lacks."""
    from .char.corner import CornerError, read_corner
    from .kit.paths import open_kit
    kit = open_kit(args.kit)
    try:
        return kit, read_corner(kit, args.corner)
    except CornerError as err:
        print(f"bondbreak {verb}: {err}", file=sys.stderr)
        return None


def _cell_names(args, verb: str):
    """--cells (default: the library's cells); None (the error printed) when one is not in the
    catalogue."""
    from .kit import catalogue
    names = args.cells.split(",") if args.cells else LIBRARY_CELLS
    unknown = [n for n in names if n not in catalogue.load()]
    if unknown:
        print(f"bondbreak {verb}: cells not in the catalogue: {', '.join(unknown)}", file=sys.stderr)
        return None
    return names


def cmd_char(args) -> int:
    from .char.library import characterise
    from .pending import left_out_unlisted
    from .jobs import default_jobs
    from .kit.extract import KIT, ExtractError, cell_netlists, netlist_words

    got = _kit_corner(args, "char")
    if got is None:
        return 1
    kit, corner = got
    names = _cell_names(args, "char")
    if names is None:
        return 2
    build = Path(args.build)
    library = args.library or f"bondbreak_sky130_fd_sc_hd__{corner.name}"
    out = Path(args.out or build / "lib" / "fresh" / f"{corner.name}.lib")
    try:
        template, _, no_netlist = cell_netlists(names, build, args.netlist, kit)
    except ExtractError as err:
        print(f"bondbreak char: {err}", file=sys.stderr)
        return 1
    _, failed, _ = characterise(kit, corner, names, build, args.jobs or default_jobs(), out, library,
                                args.header_corner or corner.name,
                                netlist=None if args.netlist == KIT else template,
                                comment_more=args.comment or "", left_out=no_netlist,
                                netlist_words=netlist_words(args.netlist, template),
                                summary_path=build / "char" / corner.name / "summary.json",
                                kit_grid=args.grid == "kit")
    return 1 if left_out_unlisted(failed, corner.name) else 0


def cmd_age(args) -> int:
    from .aging.flow import age
    from .aging.profile import ProfileError
    from .jobs import default_jobs
    try:
        return age(Path(args.profile), args.cells.split(",") if args.cells else LIBRARY_CELLS,
                   Path(args.build), args.jobs or default_jobs(), args.stage, source=args.netlist,
                   corners=_corners(args))
    except ProfileError as err:
        print(f"bondbreak age: {err}", file=sys.stderr)
        return 2


def _corners(args) -> list[str] | None:
    return args.corners.split(",") if args.corners else None


def _profile(args):
    """The profile of --profile, narrowed to --corners where given."""
    from .aging import profile as profile_mod

    prof = profile_mod.load(Path(args.profile))
    return profile_mod.only_corners(prof, _corners(args)) if args.corners else prof


def cmd_derate(args) -> int:
    from .aging import derate
    from .aging.profile import ProfileError

    try:
        prof = _profile(args)
    except ProfileError as err:
        print(f"bondbreak derate: {err}", file=sys.stderr)
        return 2
    derate.write_for_profile(prof, args.cells.split(",") if args.cells else LIBRARY_CELLS,
                             Path(args.build))
    return 0


def cmd_paths(args) -> int:
    from .aging.profile import ProfileError
    from .timing import paths

    try:
        prof = _profile(args)
    except ProfileError as err:
        print(f"bondbreak paths: {err}", file=sys.stderr)
        return 2
    return paths.run_for_profile(prof, Path(args.build),
                                 args.cells.split(",") if args.cells else LIBRARY_CELLS, args.jobs)


def cmd_pending(args) -> int:
    from .pending import PendingError, check
    try:
        rows = check(Path(args.file))
    except PendingError as err:
        print(f"bondbreak pending: {err}", file=sys.stderr)
        return 1
    print(f"{args.file}: {len(rows)} rows open (no release while any stands)")
    width = max((len(k) for k, _ in rows), default=0)
    for key, reason in rows:
        print(f"  {key:<{width}}  {reason}")
    return 0


def cmd_report(args) -> int:
    from .report.inputs import ReportInputError
    try:
        return _report(args)
    except ReportInputError as err:
        print(f"bondbreak report: {err}", file=sys.stderr)
        return 1


def _report(args) -> int:
    if args.findings and (args.derate or args.profile or args.dynamic):
        print("bondbreak report: --findings is for the fresh report only", file=sys.stderr)
        return 2
    if args.dynamic:
        from .report.dynamic import write_dynamic_report
        if args.derate:
            print("bondbreak report: --dynamic and --derate are two reports; ask for one", file=sys.stderr)
            return 2
        if not args.profile:
            print("bondbreak report --dynamic needs --profile", file=sys.stderr)
            return 2
        out = Path(args.out or f"reports/dynamic_{args.profile}.md")
        try:
            write_dynamic_report(Path(args.build), args.profile, args.corner, out, args.run)
        except FileNotFoundError as err:
            print(f"bondbreak report: {err}", file=sys.stderr)
            return 1
    elif args.derate:
        from .report.derate import write_derate_report
        if not args.profile:
            print("bondbreak report --derate needs --profile", file=sys.stderr)
            return 2
        out = Path(args.out or f"reports/derate_{args.profile}_{args.corner}.md")
        write_derate_report(Path(args.build), args.profile, args.corner, out, args.run,
                            tuple(args.against.split(",")) if args.against else ())
    elif args.profile:
        from .report.eol import write_eol_report
        out = Path(args.out or f"reports/eol_{args.profile}_{args.corner}.md")
        write_eol_report(Path(args.build), args.profile, args.corner, out, args.run,
                         Path(args.signoff_dir) if args.signoff_dir else None)
    else:
        from .report.fresh import write_fresh_report
        out = Path(args.out or f"reports/fresh_{args.corner}.md")
        write_fresh_report(Path(args.signoff_dir or f"{args.build}/signoff/fresh"), Path(args.summary or
                           f"{args.build}/char/{args.corner}/summary.json"), out, args.corner, args.run,
                           findings=Path(args.findings) if args.findings else None)
    print(f"wrote {out}")
    return 0


def cmd_charlib(args) -> int:
    from .kit import catalogue
    from .kit.extract import ExtractError, cell_netlists
    from .kit.header import read_header
    from .spice.run import spiceinit_with_one_thread

    got = _kit_corner(args, "charlib")
    if got is None:
        return 1
    kit, corner = got
    names = _cell_names(args, "charlib")
    if names is None:
        return 2
    build = Path(args.build)
    if args.action == "config":
        from .charlib import config
        cells_all = catalogue.load()
        try:
            _, netlists, failed = cell_netlists(names, build)
        except ExtractError as err:
            print(f"bondbreak charlib: {err}", file=sys.stderr)
            return 1
        if failed:
            print(f"bondbreak charlib: no netlist: {failed}", file=sys.stderr)
            return 1
        header = read_header(kit.liberty(corner.name), names)
        path = config.write(Path(args.out), f"charlib_sky130_fd_sc_hd__{corner.name}",
                           [cells_all[n] for n in names], header, corner, kit.model_lib, netlists)
        spiceinit = build / "charlib" / "spiceinit"
        spiceinit.parent.mkdir(parents=True, exist_ok=True)
        spiceinit.write_text(spiceinit_with_one_thread(kit.spinit.read_text()))
        print(f"wrote {path}, its wrappers and {spiceinit}")
        return 0
    from .charlib import compare
    return compare.main(args, kit, corner, names)


def cmd_lut(args) -> int:
    from .lut import flow
    from .lut.build import LutError
    from .lut.check import CheckError
    from .lut.table import TableError
    try:
        if args.action == "query":
            if None in (args.vgs, args.vds, args.l, args.temp) or len(args.devices) != 1:
                print("bondbreak lut query: one DEVICE and --vgs, --vds, --l, --temp", file=sys.stderr)
                return 2
            args.device = args.devices[0]
            return flow.cmd_query(args)
        if args.action == "report":
            from .lut.report import write_report
            if not args.run:
                print("bondbreak lut report: needs --run", file=sys.stderr)
                return 2
            write_report(Path(args.out), Path(args.report), args.run)
            print(f"wrote {args.report}")
            return 0
        from .char.corner import read_corner
        from .kit.paths import open_kit
        kit = open_kit(args.kit)
        section = read_corner(kit, args.corner).section
        if args.action == "build":
            return flow.cmd_build(args, kit, section)
        return flow.cmd_check(args, kit, section)
    except (KeyError, LutError, CheckError, TableError, OSError, ValueError) as err:
        msg = err.args[0] if isinstance(err, KeyError) and err.args else err
        print(f"bondbreak lut {args.action}: {msg}", file=sys.stderr)
        return 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="bondbreak", description=DESCRIPTION,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="verb", required=True)
    c = sub.add_parser("char", help="characterise cells and write Liberty")
    c.add_argument("--corner", default=DEFAULT_CORNER)
    c.add_argument("--header-corner", help="kit Liberty whose header and axes to use (default: --corner)")
    c.add_argument("--cells", help="comma-separated kit cell names (default: the library's cells)")
    c.add_argument("--kit", help="kit name under $PDK_ROOT (default $PDK, else sky130A)")
    c.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")
    c.add_argument("--build", default="build")
    c.add_argument("--netlist", default="extracted",
                   help="'extracted' (default: the kit layouts by `signoff extract`, C only), 'kit' (the "
                        "kit's plain netlist), or a path template with {cell}")
    c.add_argument("--library", help="library name (default bondbreak_sky130_fd_sc_hd__CORNER)")
    c.add_argument("--out", help="Liberty path (default build/lib/fresh/CORNER.lib)")
    c.add_argument("--comment", help="more header comment")
    c.add_argument("--grid", choices=("refined", "kit"), default="refined",
                   help="refined: the kit's axes split and probed (the library's grid); kit: the "
                        "kit's own 7 x 7 points alone, no probe (the points of the CharLib run)")
    c.set_defaults(fn=cmd_char)
    r = sub.add_parser("report", help="write the fresh, EOL, derate or dynamic-stress report of a run")
    r.add_argument("--profile", help="the EOL, derate or dynamic-stress report of this profile "
                   "(default: the fresh report)")
    r.add_argument("--derate", action="store_true", help="the derate and timed-path report")
    r.add_argument("--dynamic", action="store_true", help="the dynamic-stress correction report of "
                   "--profile (from BUILD/aged/PROFILE__CORNER/dynamic.json)")
    r.add_argument("--against", help="--derate: comma-separated timing corners of the profile whose "
                   "derates the report sets beside this corner's")
    r.add_argument("--build", default="build")
    r.add_argument("--signoff-dir", help="signoff's output folder (default BUILD/signoff/fresh, or "
                   "BUILD/signoff/aged with --profile)")
    r.add_argument("--summary", help="default BUILD/char/CORNER/summary.json")
    r.add_argument("--corner", default=DEFAULT_CORNER)
    r.add_argument("--out", help="default reports/fresh_CORNER.md, reports/eol_PROFILE_CORNER.md, "
                   "reports/derate_PROFILE_CORNER.md or reports/dynamic_PROFILE.md")
    r.add_argument("--run", required=True, help="words naming the run (command and date)")
    r.add_argument("--findings", metavar="FILE",
                   help="fresh report only: a Markdown file printed verbatim under '## Findings' at "
                        "the end (its headings one level down)")
    r.set_defaults(fn=cmd_report)
    a = sub.add_parser("age", help="age cells by a mission profile and write the EOL Liberty")
    a.add_argument("--profile", required=True, help="profiles/NAME.toml")
    a.add_argument("--cells", help="comma-separated kit cell names (default: the library's cells)")
    a.add_argument("--jobs", type=int, default=None)
    a.add_argument("--netlist", default="extracted",
                   help="the netlists stressed and aged: 'extracted' (default), 'kit' or a template "
                        "with {cell}; the fresh library must come from the same")
    a.add_argument("--build", default="build")
    a.add_argument("--stage", choices=("ledger", "netlists", "all"), default="all",
                   help="ledger: stop after the ledger and aged netlists; netlists: after the "
                        "device-drive gate too; all: the EOL library and the comparison as well")
    a.add_argument("--corners", help="comma-separated timing corners of the profile to run "
                   "(default: all of its mission.timing_corners)")
    a.set_defaults(fn=cmd_age)
    d = sub.add_parser("derate", help="aged/fresh derates for OpenSTA (.csv and .tcl)")
    d.add_argument("--profile", required=True)
    d.add_argument("--cells", help="comma-separated kit cell names (default: the library's cells)")
    d.add_argument("--build", default="build")
    d.add_argument("--corners", help="comma-separated timing corners of the profile to run "
                   "(default: all of its mission.timing_corners)")
    d.set_defaults(fn=cmd_derate)
    t = sub.add_parser("paths", help="Yosys mapping, OpenSTA with SDF, and the timed-path gate")
    t.add_argument("--profile", required=True)
    t.add_argument("--cells", help="comma-separated kit cell names, the cells the run characterised: "
                   "the chains of these cells are timed (default: the library's cells)")
    t.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")
    t.add_argument("--build", default="build")
    t.add_argument("--corners", help="comma-separated timing corners of the profile to run "
                   "(default: all of its mission.timing_corners)")
    t.set_defaults(fn=cmd_paths)
    p = sub.add_parser("pending", help="print signoff/pending; fail if an accuracy gate stands on it")
    p.add_argument("--file", default=str(PENDING))
    p.set_defaults(fn=cmd_pending)
    h = sub.add_parser("charlib", help="CharLib side by side: its configuration, then the comparison")
    h.add_argument("action", choices=("config", "compare"),
                   help="config: write charlib/<library>.yml and its wrappers; compare: CharLib's "
                        "Liberty against ours and the kit's, and the report")
    h.add_argument("--corner", default=DEFAULT_CORNER)
    h.add_argument("--cells", help="comma-separated kit cell names (default: the library's cells)")
    h.add_argument("--kit", help="kit name under $PDK_ROOT (default $PDK, else sky130A)")
    h.add_argument("--build", default="build")
    h.add_argument("--out", default="charlib", help="config: the configuration folder")
    h.add_argument("--ours", help="compare: our Liberty at the kit's points (bondbreak char --grid kit)")
    h.add_argument("--theirs", help="compare: CharLib's Liberty")
    h.add_argument("--times", help="compare: the run times file the Makefile's charlib target writes")
    h.add_argument("--decks", help="compare: CharLib's run folders (each deck is read for D3 and D4)")
    h.add_argument("--report", help="compare: the report to write")
    h.add_argument("--run", help="compare: words naming the run (command and date)")
    h.add_argument("--explained", help="compare: the explanations of the three largest differences "
                   "(charlib/explained.md; its first line names the run's cells, its sections must "
                   "name the three, or the comparison fails)")
    h.set_defaults(fn=cmd_charlib)
    u = sub.add_parser("lut", help="device look-up tables: build, query, check at unseen points, report")
    u.add_argument("action", choices=("build", "query", "check", "report"))
    u.add_argument("devices", nargs="*", help="device names (default: all seven), e.g. nfet_01v8")
    u.add_argument("--out", default="build/luts", help="the tables' folder")
    u.add_argument("--build", default="build", help="runs and cache")
    u.add_argument("--kit", help="kit name under $PDK_ROOT (default $PDK, else sky130A)")
    u.add_argument("--corner", default=DEFAULT_CORNER, help="its model section is the tables' "
                   "(the temperature is the tables' own axis)")
    u.add_argument("--jobs", type=int, default=None)
    u.add_argument("--points", type=int, default=200, help="check: unseen points per device")
    u.add_argument("--vgs", type=float)
    u.add_argument("--vds", type=float)
    u.add_argument("--l", type=float, help="um")
    u.add_argument("--temp", type=float, help="C")
    u.add_argument("--figures", action="store_true", help="check: print DEVICE_QUANTITY_share = "
                   "value lines, the worst share of the bound, for signoff's spec rows")
    u.add_argument("--header", help="check: a model header to include in the direct runs in place of "
                   "the kit's section (signoff's $SIGNOFF_HEADER)")
    u.add_argument("--netlist", help="check: signoff's $SIGNOFF_NETLIST, whose cell lut_DEVICE the "
                   "direct runs instantiate (with --header)")
    u.add_argument("--report", default="reports/luts.md")
    u.add_argument("--run", help="report: words naming the run (command and date)")
    u.set_defaults(fn=cmd_lut)
    f = sub.add_parser("fit", help="fit profile parameters to stress data; the synthetic refit; the "
                       "chapter's Table 1")
    f.add_argument("action", choices=("hcd", "nbti", "synthetic", "chapter"))
    f.add_argument("input", nargs="?", help="hcd, nbti: the stress data CSV; synthetic: the case file")
    f.add_argument("--seed", type=int, help="synthetic: the noise's seed")
    f.add_argument("--a", type=float, help="hcd: Eq. 9's a, held (else the --profile's [hci] a)")
    f.add_argument("--ea-ev", type=float, help="nbti: Ea_eV, held (else the --profile's)")
    f.add_argument("--t-ref-c", type=float, help="nbti: T_ref_c (else the --profile's, else the data's "
                   "one temperature)")
    f.add_argument("--free-n", action="store_true", help="nbti: fit n too (held at 0.17 otherwise)")
    f.add_argument("--s-held", type=float, help="hcd, nbti: Eq. 11's S, held where the rows stop within "
                   "a decade of the knee (else the --profile's)")
    f.add_argument("--profile", help="a base profile: its inputs, and with --out the profile to rewrite")
    f.add_argument("--out", help="write the fragment, or with --profile a whole profile, to this file")
    f.add_argument("--report", help="write a report (markdown, a PNG beside it)")
    f.add_argument("--run", help="words naming the run (command and date) for the report")
    f.add_argument("--figures", action="store_true", help="synthetic: print name = number lines alone, "
                   "for signoff's spec rows")
    f.add_argument("--header", help="a model header in place of the kit's section (signoff's "
                   "$SIGNOFF_HEADER)")
    f.add_argument("--netlist", help="signoff's $SIGNOFF_NETLIST, whose cell fit_DEVICE the .op runs "
                   "instantiate (with --header)")
    f.add_argument("--table", default=str(CHAPTER_TABLE), help="chapter: the Table 1 CSV")
    f.add_argument("--build", default="build", help="runs and cache")
    f.set_defaults(fn=cmd_fit)
    s = sub.add_parser("study", help="the driver-sizing study: pre-driver and main driver inv_1 to inv_8")
    s.add_argument("action", choices=("drivers",))
    s.add_argument("--profile", required=True, help="profiles/NAME.toml")
    s.add_argument("--load-pf", type=float, help="the load (default: the profile's load_pf)")
    s.add_argument("--both-loads", action="store_true", help="also four times the load, as the "
                   "report's full run does")
    s.add_argument("--report", help="write the report here (default: reports/study_drivers_NAME.md)")
    s.add_argument("--run", help="words naming the run (command and date) for the report")
    s.add_argument("--build", default="build", help="runs, cache, extracted netlists and device tables")
    s.add_argument("--jobs", type=int, default=None)
    s.set_defaults(fn=cmd_study)
    args = ap.parse_args(argv)
    return args.fn(args)


def cmd_fit(args) -> int:
    from .fit import command

    run = args.run or f"bondbreak fit {args.action}"
    if args.action == "chapter":
        from .fit.chapter import ChapterError, ChapterFitError
        from .fit.chapter_report import run_chapter
        try:
            got = run_chapter(args.table, args.report or "build/fit/fit_chapter.md", run)
        except (ChapterError, ChapterFitError, OSError) as err:
            print(f"bondbreak fit chapter: {err}", file=sys.stderr)
            return 1
        print(f"bondbreak fit chapter: {got['md']}")
        return 0
    if not args.input:
        print(f"bondbreak fit {args.action}: no input file", file=sys.stderr)
        return 2
    common = dict(report=args.report, run_words=run, base_profile=args.profile, out=args.out)
    if args.action == "hcd":
        return command.fit_hcd(args.input, args.build, a=args.a, s_held=args.s_held,
                               header=args.header, netlist=args.netlist, **common)
    if args.action == "nbti":
        return command.fit_nbti(args.input, args.build, ea_ev=args.ea_ev, t_ref_c=args.t_ref_c,
                                s_held=args.s_held, n_free=args.free_n, header=args.header,
                                netlist=args.netlist, **common)
    if args.seed is None:
        print("bondbreak fit synthetic: no --seed", file=sys.stderr)
        return 2
    return command.synthetic(args.input, args.seed, args.build, figures=args.figures,
                             header=args.header, netlist=args.netlist, **common)


def cmd_study(args) -> int:
    from .study import command
    return command.drivers(args.profile, args.build, load_pf=args.load_pf, both_loads=args.both_loads,
                           out_md=args.report, run_words=args.run or "bondbreak study drivers",
                           jobs=args.jobs)


if __name__ == "__main__":
    sys.exit(main())
