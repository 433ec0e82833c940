#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import design  # noqa: E402
from sizing.dc import Circuit, load_tables, solve_bias, solve_loop  # noqa: E402
from sizing.device import SolveError  # noqa: E402
from sizing.figures import analyse, load_noise_ratios  # noqa: E402
from sizing.gmid import DEFAULT_FOLDER, TableError  # noqa: E402
from sizing.netlist import CELLS, NetlistError, parse_cells  # noqa: E402
from sizing.report import Report, device_lines, stack_lines, summary_lines  # noqa: E402
from sizing.steps import design_steps  # noqa: E402

SWEEP_COMMAND = "python3 sizing/sweep.py --out {folder} --jobs 2"


def parse_args(argv):
    parser = argparse.ArgumentParser(description="gm/ID sizing of the TIA and its DC loop "
                                                 "at every corner, from the cells' sizes.")
    parser.add_argument("--tables", default=DEFAULT_FOLDER, help="gm/ID table folder")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cells' netlists")
    parser.add_argument("--corners", default=",".join(design.CORNERS),
                        help="comma-separated corners (default all, crossings included)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in design.CORNERS]
    if unknown or not corners:
        print(f"error: unknown corners {', '.join(unknown)}; known: {', '.join(design.CORNERS)}",
              file=sys.stderr)
        return 2

    try:
        cells = parse_cells(args.cells)
    except NetlistError as error:
        print(f"error: cells unusable: {error}", file=sys.stderr)
        return 2

    needed = sorted({design.CORNERS[name].table for name in corners} | {design.NOMINAL_CORNER})
    try:
        tables = load_tables(args.tables, needed)
        noise_ratio = load_noise_ratios(args.tables, needed)
    except TableError as error:
        print(f"error: gm/ID tables unusable in {args.tables}: {error}\n"
              f"build them with: {SWEEP_COMMAND.format(folder=args.tables)}", file=sys.stderr)
        return 2

    report = Report()
    report.heading("DEVICES READ FROM THE CELLS")
    for line in device_lines(cells):
        print(line)

    results = []
    try:
        design_steps(cells, tables, report)
        for name in corners:
            circuit = Circuit(name, cells, tables)
            bias = solve_bias(circuit)
            loop = solve_loop(circuit, bias)
            results.append(analyse(circuit, bias, loop, noise_ratio, report))
    except (TableError, SolveError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 3

    report.heading("STACK OF M1 OVER MB1")
    for line in stack_lines(results):
        print(line)

    report.heading("CORNER SUMMARY")
    for line in summary_lines(results, report):
        print(line)

    report.heading("PLAN TARGETS MISSED")
    for corner, text in report.misses:
        print(f"  {corner}: {text}")
    if not report.misses:
        print("  none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
