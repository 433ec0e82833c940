#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class StatsError(Exception):
    pass


def read_figure(log, figure):
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise StatsError(f"{log}: {figure} is not a number: {match.group(1)}") from None
    if len(values) != 1:
        raise StatsError(f"{log}: expected one '{figure} = value' line, found {len(values)}")
    if not math.isfinite(values[0]):
        raise StatsError(f"{log}: {figure} is not finite")
    return values[0]


def collect(folder, figure):
    folder = Path(folder)
    if not folder.is_dir():
        raise StatsError(f"{folder}: no such folder")
    samples = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise StatsError(f"{run}: no run.log")
        samples[int(match.group("index"))] = read_figure(log, figure)
    if len(samples) < 2:
        raise StatsError(f"{folder}: needs two or more sample runs, found {len(samples)}")
    expected = set(range(1, len(samples) + 1))
    if set(samples) != expected:
        raise StatsError(f"{folder}: sample numbers are not 1 to {len(samples)}")
    return [samples[index] for index in sorted(samples)]


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return count, mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean and sigma of a figure over a bench's mismatch samples")
    parser.add_argument("folder", help="the bench's folder in a signoff sim output, e.g. build/offset300/spec/offset")
    parser.add_argument("figure")
    args = parser.parse_args(argv)
    try:
        count, mean, sigma = statistics(collect(args.folder, args.figure))
    except StatsError as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    print(f"samples = {count}")
    print(f"{args.figure}_mean = {mean:.4g}")
    print(f"{args.figure}_sigma = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
