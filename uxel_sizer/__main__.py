# ----------------------------------------------------------------------------
# __main__.py    Library build command line
# ----------------------------------------------------------------------------
"""python -m uxel_sizer build | characterise | liberty | verilog | benches | views | reference | variants |
pareto | measure | sizing-check | sizing-cost | grid-range | path-check | list"""

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import (benches, catalogue, characterise, flop_series, gridrange, layout, lef, liberty, path, reference,
               sequential, sizing, spice, template, variants, verilog)
from .rules import check_table

EXTRACTED = Path("build/extracted")


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def contacts_report(built):
    lines = [f"# Single-contact nodes of {built.name}, written by uxel_sizer.layout",
             "# net        place             reason"]
    for net, place, reason in built.single_contacts:
        lines.append(f"{net:<12} {place:<17} {reason}")
    if not built.single_contacts:
        lines.append("# every node holds two or more licons")
    return "\n".join(lines) + "\n"


def build(names, out):
    faults = template.check() + check_table()
    if faults:
        raise SystemExit("template check failed:\n  " + "\n  ".join(faults))
    entries = [catalogue.get(name) for name in names] if names else catalogue.CELLS
    rows = []
    for entry in entries:
        built = layout.build(entry)
        try:
            layout.write_views(entry, built, out)
        except layout.LayoutError as error:
            raise SystemExit(str(error)) from None
        _write(out / "gds" / f"{entry.name}.contacts.txt", contacts_report(built))
        sites = round(built.width / template.TEMPLATE.site_width)
        rows.append((entry.name, sites, entry.budget_sites, built.area, len(built.single_contacts)))
    _write(out / "lef" / f"{template.TEMPLATE.site_name}_site.lef", lef.site())

    print(f"{'cell':<18} {'sites':>5} {'budget':>6} {'area um2':>9} {'1-licon nodes':>13}")
    for name, sites, budget, area, single in rows:
        print(f"{name:<18} {sites:>5} {budget:>6} {area:>9.4f} {single:>13}")


def _characterised_cells(names):
    entries = [catalogue.get(name) for name in names] if names else catalogue.CELLS
    return [entry for entry in entries if entry.is_characterised]


def _corners(text):
    names = text.split(",") if text else liberty.CORNERS
    return [spice.corner(name) for name in names]


def run_characterise(names, out, corners, force):
    started = time.monotonic()
    chosen = _corners(corners)
    _, jobs = characterise.characterise(_characterised_cells(names), chosen, EXTRACTED, out / "char", force=force)
    print("\n".join(characterise.cost_table(chosen, jobs, time.monotonic() - started)))


def write_liberty(out):
    cells = _characterised_cells([])
    areas = {entry.name: liberty.cell_area(out / "lef" / f"{entry.name}.lef") for entry in cells}
    for corner in _corners(""):
        results = {entry.name: characterise.stored(entry, corner, EXTRACTED, out / "char") for entry in cells}
        path = out / "lib" / f"{catalogue.LIBRARY}__{corner.name}.lib"
        _write(path, liberty.library(corner, results, areas))
        print(path)


def print_flop_table(out):
    for entry in catalogue.CELLS:
        if entry.is_flop:
            results = [characterise.stored(entry, corner, EXTRACTED, out / "char") for corner in _corners("")]
            print(entry.name)
            print("\n".join(sequential.figure_table(results)))


def check_hold_scan(out, corners):
    lines, good, jobs = [sequential.SCAN_HEADER], True, []
    for entry in catalogue.CELLS:
        if not entry.is_flop:
            continue
        netlist = EXTRACTED / f"{entry.name}.spice"
        if not netlist.is_file():
            raise ValueError(f"no extracted netlist {netlist}: run make library first")
        for corner in _corners(corners):
            folder = out / "hold_scan" / corner.name / entry.name
            driver = sequential.Driver(corner, folder)
            jobs.append((entry, corner, spice.Job(f"{corner.name}/{entry.name} hold scan", folder,
                                                  sequential.deck(entry.name, corner, netlist), ("scan.json",),
                                                  drive=driver.scan)))
    spice.run_all([job for *_, job in jobs])
    for entry, corner, job in jobs:
        top = liberty.read(out / "lib" / f"{catalogue.LIBRARY}__{corner.name}.lib")
        found, agreed = sequential.scan_report(corner.name, sequential.read_scan(job.folder),
                                               liberty.hold_values(top, entry.name))
        lines += found
        good = good and agreed
    print("\n".join(lines))
    return 0 if good else 1


def write_verilog(out):
    typical = liberty.read(out / "lib" / f"{catalogue.LIBRARY}__{verilog.SPECIFY_CORNER}.lib")
    for entry in catalogue.CELLS:
        path = out / "verilog" / f"{entry.name}.v"
        _write(path, verilog.model(entry, typical if entry.is_characterised else None))
        print(path)


def write_benches(out):
    for name, text in (("dc.sp", benches.dc_deck()), ("flip.sp", benches.flip_deck()),
                       ("skew.sp", benches.skew_deck()), ("capture.sp", benches.capture_deck()),
                       ("late.sp", benches.late_deck())):
        path = out / "benches" / name
        _write(path, text)
        print(path)


def run_reference_dc(out):
    corner = spice.corner("tt_025C_5v00")
    figures = benches.reference_dc(None, out / "magic", out / "reference_dc", corner)
    print(f"reference dc sweep on the Magic netlists at {corner.name}")
    for name, value in figures.items():
        print(f"{name:<24} {value:8.3f}")


VIEWS = [("cells", "*.cdl", "cells"), ("lef", "*.lef", "lef"), ("verilog", "*.v", "verilog"),
         ("lib", "*.lib", "lib"), ("benches", "*.sp", "benches")]


def views(out, root):
    for folder, pattern, target in VIEWS:
        sources = sorted((out / folder).glob(pattern))
        if not sources:
            raise SystemExit(f"no {pattern} in {out / folder}: run make library first")
        for source in sources:
            shutil.copyfile(source, root / target / source.name)
            print(f"{target}/{source.name}")


def check_reference(names, out):
    failed = 0
    for cell in reference.device_cells(names):
        try:
            ports = reference.check(cell, out)
        except reference.ReferenceError as error:
            failed += 1
            print(f"{cell:<18} FAIL")
            print(f"error: {error}", file=sys.stderr)
        else:
            print(f"{cell:<18} ok    {' '.join(ports)}")
    return 2 if failed else 0


def build_variants(out):
    rows = variants.build(out)
    print(f"{'variant':<26} {'sites':>5} {'tree and load fingers (um)':<28} nmos / pmos")
    for name, sites, widths, nmos, pmos in rows:
        print(f"{name:<26} {sites:>5} {' '.join(f'{w:g}' for w in widths):<28} {nmos}")
        print(f"{'':<61} {pmos}")
    print(out / variants.CONFIG)


def run_pareto(cell, out, tables):
    command = f"make pareto CELL={catalogue.get(cell).short}"
    started = time.monotonic()
    if catalogue.get(cell).is_flop:
        rows, table, core_seconds = flop_series.run_series(out, tables, command)
        lines, noun = flop_series.figure_lines(rows), "point"
    else:
        rows, table, core_seconds = sizing.run_sweep(cell, out, tables, command)
        lines, noun = sizing.pareto_lines(rows), "candidate"
    wall = time.monotonic() - started
    drawn = [row for row in rows if not row["message"]]
    print("\n".join(lines))
    print(f"{len(rows)} {noun}s, {len(drawn)} drawn, {sum(row['feasible'] for row in drawn)} feasible, "
          f"{sum(row['over_goal'] for row in drawn)} over the area goal")
    print(f"{core_seconds / 60:.1f} core-minutes, {core_seconds / max(1, len(drawn)):.1f} core-seconds a drawn "
          f"{noun}, {wall:.0f} s on {spice.workers()} workers")
    print(table)
    print(table.with_suffix(".png"))


def measure_point(cell, wp, wn_true, wn_complement, out):
    candidate = sizing.point(cell, wp, wn_true, wn_complement)
    sizing.engine.sweep([candidate], out / candidate.name, 1, sizing.say, screen=sizing.screen)
    row = sizing.flag([candidate], candidate.cell)[0]
    if row["message"]:
        print(f"{candidate.name}: refused, {row['message']}")
        return 1
    print("\n".join(sizing.figure_lines([row], "feasible", "no")))
    return 0


def run_cost(cells, out, tables):
    cells = cells or list(sizing.CELLS)
    command = "make sizing-cost" + (f" CELLS=\"{' '.join(cells)}\"" if cells != list(sizing.CELLS) else "")
    rows, path = sizing.cost_table(cells, out, tables, command)
    print("\n".join(sizing.cost_lines(rows)))
    print(path)


def check_sizing(out, tables):
    lines, misses = sizing.ci_check(out, tables)
    print("\n".join(lines))
    return 1 if misses else 0


def check_grid_range(report, liberty_path):
    lines, outside = gridrange.run(report, liberty_path)
    print("\n".join(lines))
    return 1 if outside else 0


def check_path(block, liberty_path, sdc, out, pending, apart):
    key = path.pending_key(path.read_top(block / "summary.rpt"))
    reason = path.pending_reason(pending, key)
    lines, agrees = path.run(block, liberty_path, EXTRACTED, sdc, out, apart)
    verdict, status = path.judge(agrees, reason, key)
    print("\n".join(lines + [verdict]))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxel_sizer")
    sub = parser.add_subparsers(dest="command", required=True)
    build_parser = sub.add_parser("build", help="build cells into build/")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--out", default="build")
    char_parser = sub.add_parser("characterise", help="characterise extracted cells with ngspice")
    char_parser.add_argument("cells", nargs="*")
    char_parser.add_argument("--out", default="build")
    char_parser.add_argument("--corners", default="", help="comma-separated corner names")
    char_parser.add_argument("--force", action="store_true", help="rerun results that are current")
    for name, text in (("liberty", "write Liberty from the characterisation results"),
                       ("verilog", "write Verilog models with specify delays"),
                       ("benches", "write the bench decks"),
                       ("reference-dc", "run the dc bench on the Magic netlists at tt"),
                       ("flop-table", "print the flip-flop's timing figures at each Liberty corner"),
                       ("views", "refresh committed views from build/")):
        sub.add_parser(name, help=text).add_argument("--out", default="build")
    reference_parser = sub.add_parser("reference", help="check Magic netlist ports against the CDL")
    reference_parser.add_argument("cells", nargs="*")
    reference_parser.add_argument("--out", default="build")
    reference_parser.add_argument("--list", action="store_true", help="print the cells with devices only")
    pareto_parser = sub.add_parser("pareto", help="sweep one cell's tree-to-load ratios and write its table")
    pareto_parser.add_argument("cell")
    pareto_parser.add_argument("--out", default="build/sizing")
    pareto_parser.add_argument("--tables", default="sizing")
    point_parser = sub.add_parser("measure", help="measure one cell at stated widths as the sizing loop does")
    point_parser.add_argument("cell")
    point_parser.add_argument("--wp", type=float, required=True, help="load width in um")
    point_parser.add_argument("--true", type=float, required=True, help="true tree unit width in um")
    point_parser.add_argument("--complement", type=float, required=True, help="complement tree unit width in um")
    point_parser.add_argument("--out", default="build/sizing-point")
    sizing_parser = sub.add_parser("sizing-check", help="CI sweep and re-simulation of the chosen points")
    sizing_parser.add_argument("--out", default="build/sizing-check")
    sizing_parser.add_argument("--tables", default="sizing")
    cost_parser = sub.add_parser("sizing-cost", help="time the parts of one chosen candidate of each swept cell")
    cost_parser.add_argument("cells", nargs="*")
    cost_parser.add_argument("--out", default="build/sizing-cost")
    cost_parser.add_argument("--tables", default="sizing")
    variant_parser = sub.add_parser("variants", help="build the fingered variants and their signoff configuration")
    variant_parser.add_argument("--out", default="build/variants")
    grid_parser = sub.add_parser("grid-range", help="check the routed block's slews and loads against Liberty")
    grid_parser.add_argument("--report", default="build/block/pins.rpt")
    grid_parser.add_argument("--liberty", default="build/lib/uxel5v__tt_025C_5v00.lib")
    scan_parser = sub.add_parser("hold-scan", help="scan the flip-flop's hold brackets against its Liberty")
    scan_parser.add_argument("--out", default="build")
    scan_parser.add_argument("--corners", default="", help="comma-separated corner names")
    path_parser = sub.add_parser("path-check", help="simulate the routed block's worst paths against OpenSTA")
    path_parser.add_argument("--block", default="build/block")
    path_parser.add_argument("--liberty", default="build/lib/uxel5v__tt_025C_5v00.lib")
    path_parser.add_argument("--sdc", default="block/commutation.sdc")
    path_parser.add_argument("--out", default="build/block/path")
    path_parser.add_argument("--pending", default="signoff/pending")
    path_parser.add_argument("--apart", action="store_true", help="also run each stage of the longest path alone")
    sub.add_parser("list", help="list the catalogue")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            build(args.cells, Path(args.out))
        elif args.command == "characterise":
            run_characterise(args.cells, Path(args.out), args.corners, args.force)
        elif args.command == "liberty":
            write_liberty(Path(args.out))
        elif args.command == "verilog":
            write_verilog(Path(args.out))
        elif args.command == "benches":
            write_benches(Path(args.out))
        elif args.command == "reference-dc":
            run_reference_dc(Path(args.out))
        elif args.command == "flop-table":
            print_flop_table(Path(args.out))
        elif args.command == "views":
            views(Path(args.out), Path("."))
        elif args.command == "reference" and args.list:
            print("\n".join(reference.device_cells(args.cells)))
        elif args.command == "reference":
            return check_reference(args.cells, Path(args.out))
        elif args.command == "pareto":
            run_pareto(args.cell, Path(args.out), Path(args.tables))
        elif args.command == "measure":
            return measure_point(args.cell, args.wp, args.true, args.complement, Path(args.out))
        elif args.command == "sizing-check":
            return check_sizing(Path(args.out), Path(args.tables))
        elif args.command == "sizing-cost":
            run_cost(args.cells, Path(args.out), Path(args.tables))
        elif args.command == "variants":
            build_variants(Path(args.out))
        elif args.command == "grid-range":
            return check_grid_range(Path(args.report), Path(args.liberty))
        elif args.command == "hold-scan":
            return check_hold_scan(Path(args.out), args.corners)
        elif args.command == "path-check":
            return check_path(Path(args.block), Path(args.liberty), Path(args.sdc), Path(args.out),
                              Path(args.pending), args.apart)
        else:
            for entry in catalogue.CELLS:
                print(entry.name)
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
