#!/usr/bin/env python3
import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SEPARATOR_CELL = re.compile(r"\s*:?-{3,}:?\s*")


class Refused(Exception):
    pass


def cells(line):
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


# CONFIGURATION
def read_rows(config, root):
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"{config}: {error}")
    specs = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_specs(root / include)

    rows = {}
    for spec in specs:
        rows[spec.get("about", spec["name"])] = (spec["name"], spec["figure"].split(".")[0])
    return rows


def read_specs(path):
    try:
        return tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"{path}: {error}")


# TABLE
def read_table(path):
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != HEADER:
        raise Refused(f"{path}: no header of the form | {' | '.join(HEADER)} |")
    if not all(SEPARATOR_CELL.fullmatch(cell) for cell in cells(lines[1])):
        raise Refused(f"{path}: line 2 is not a separator")

    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line) if line.startswith("|") and line.rstrip().endswith("|") else []
        if len(row) != len(HEADER):
            raise Refused(f"{path}: line {number} is not a row of {len(HEADER)} cells")
        statuses[row[0]] = row[-1]
    return statuses


def read_pending(path):
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


# VERDICT
def holds(status):
    if status.startswith(("met", "measured")):
        return True
    # a stretch row gates nothing, but it must still be measured
    return status.startswith("missed") and status.endswith("(stretch)")


def is_pending(keys, design, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(design, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


def judge(table, config, pending, benches, root):
    rows = read_rows(config, root)
    statuses = read_table(table)
    keys = read_pending(pending)
    design = config.stem

    problems, open_items = [], []
    for text, status in statuses.items():
        if text not in rows:
            problems.append(f"{text}: not a row of {config}")
            continue
        name = rows[text][0]
        if holds(status):
            continue
        (open_items if is_pending(keys, design, name) else problems).append(f"{name}: {status}")

    for text, (name, bench) in rows.items():
        if bench in benches and text not in statuses:
            problems.append(f"{name}: missing from the table")
    return problems, open_items


def main():
    parser = argparse.ArgumentParser(description="Judge a signoff sim table against signoff/pending.")
    parser.add_argument("table", type=Path)
    parser.add_argument("--config", type=Path, default=Path("signoff/tia.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--benches", nargs="*", default=[])
    args = parser.parse_args()

    try:
        problems, open_items = judge(args.table, args.config, args.pending, args.benches, args.root)
    except Refused as error:
        print(f"open_rows: {error}", file=sys.stderr)
        return 1

    for item in open_items:
        print(f"open (signoff/pending): {item}")
    for item in problems:
        print(f"not met: {item}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
