#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402
import sample_stats  # noqa: E402

SIGNOFF = "signoff"
CONFIG = "signoff/tia.toml"
LIMITS = "signoff/tia.limits.toml"
SCRIPT = "doc/datasheet_plots.py"
TYPICAL = "tt"

# FILES THE BENCHES WRITE
ZT_FILE = "ac_zt.txt"
NOISE_FILE = "noise_density.txt"
LOOP_FILES = {"dm": "loop_dm.txt", "cm": "loop_cm.txt"}
WAVE_FILE = eye.WAVE_FILE
EYE_ZT_FILE = eye.ZT_FILE

# SWEEPS OF THE BENCHES
AC_SPAN = (100e3, 20e9)
NOISE_BAND = (10e6, 1e9)
LOOP_SPAN = (1e3, 20e9)
OFFSET_SAMPLES = 300

# FIGURES
SIZE_INCHES = (6.0, 4.0)
DPI = 100
FONT_SIZE = 10
MAX_PNG_BYTES = 150_000
CORNER_COLOURS = {
    "tt": "black",
    "ss_cold": "tab:blue",
    "ss_hot": "tab:purple",
    "ff_cold": "tab:green",
    "ff_hot": "tab:red",
}
MODE_COLOURS = {"dm": "tab:blue", "cm": "tab:orange"}
MODE_NAMES = {"dm": "differential", "cm": "common mode"}


class DatasheetError(Exception):
    pass


# WRDATA FILES
def read_curve(path, vectors=1, span=None):
    """Scale and value columns of an ngspice wrdata file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    columns = 2 * vectors
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise DatasheetError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} points, needs two or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: NaN or infinite values")

    # wrdata repeats the scale before every vector
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 2 * index], scale):
            raise DatasheetError(f"{path}: the scale of vector {index + 1} differs from the first")
    if np.any(np.diff(scale) <= 0):
        raise DatasheetError(f"{path}: the frequency does not rise from line to line")
    if span is not None:
        low, high = span
        if abs(scale[0] / low - 1) > 1e-6 or abs(scale[-1] / high - 1) > 1e-6:
            raise DatasheetError(
                f"{path}: covers {scale[0]:.4g} to {scale[-1]:.4g} Hz, expected {low:.4g} to {high:.4g} Hz"
            )
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


# EYE FOLDING
def fold_eye(time, voltage, sample):
    """Two-bit traces of the measured window, each centred on a sampling instant."""
    step = eye.BIT_TIME / eye.STEPS_PER_BIT
    offsets = step * np.arange(-eye.STEPS_PER_BIT, eye.STEPS_PER_BIT + 1)
    stop = eye.START + eye.LENGTH * eye.BIT_TIME
    phase = sample % eye.BIT_TIME
    centres = eye.START + phase + eye.BIT_TIME * np.arange(-1, eye.LENGTH + 1)
    tolerance = eye.TIME_TOLERANCE
    keep = (centres + offsets[0] >= eye.START - tolerance) & (centres + offsets[-1] <= stop + tolerance)
    centres = centres[keep]
    if len(centres) < eye.LENGTH - 2:
        raise DatasheetError(f"only {len(centres)} traces fit the {eye.LENGTH}-bit window")
    traces = np.interp(centres[:, None] + offsets[None, :], time, voltage)
    return offsets + eye.BIT_TIME, traces


# SIMULATIONS
def simulate(bench, out, corners, jobs, samples=None):
    folder = Path(out) / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("datasheet: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = Path(out) / f"{bench}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise DatasheetError(f"signoff sim {bench} exited with status {result.returncode} (see {log})\n{tail}")
    return folder / "spec" / bench


def corner_names():
    with open(ROOT / LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise DatasheetError(f"{LIMITS}: no corners")
    return names


def noise_limit():
    with open(ROOT / LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "noise"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise DatasheetError(f"{LIMITS}: expected one noise row with a max")
    return rows[0]["max"]


def provenance():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    outputs = {f"doc/{name}" for name, _ in FIGURES} | {"doc/tia_layout.png"}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    if any(path not in outputs for path in changed):
        commit += " with local changes"
    return f"generated by {SCRIPT} from signoff sim, commit {commit}"


# PLOTS
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    return figure, axes


def plot_zt(out, corners, jobs):
    runs = simulate("ac", out, corners, jobs)
    figure, axes = new_figure()
    for corner in corners:
        frequency, (zt_dbohm,) = read_curve(runs / corner / ZT_FILE, span=AC_SPAN)
        axes.semilogx(frequency, zt_dbohm, color=CORNER_COLOURS.get(corner), label=corner)
    axes.set_xlim(*AC_SPAN)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Zt| (dBΩ)")
    axes.set_title("Differential transimpedance, extracted layout")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    return figure


def plot_noise(out, corners, jobs):
    runs = simulate("noise", out, corners, jobs)
    limit = noise_limit()
    figure, axes = new_figure()
    axes.axvspan(*NOISE_BAND, color="0.95", label="specification band")
    for corner in corners:
        frequency, (density,) = read_curve(runs / corner / NOISE_FILE, span=NOISE_BAND)
        axes.semilogx(frequency, density, color=CORNER_COLOURS.get(corner), label=corner)
    axes.hlines(limit, *NOISE_BAND, colors="tab:red", linestyles="dashed", label=f"limit of the band figure, {limit:g}")
    axes.set_xlim(NOISE_BAND[0] / 2, NOISE_BAND[1] * 2)
    axes.set_ylim(0, 1.25 * limit)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (pA/√Hz)")
    axes.set_title("Input-referred current noise, extracted layout")
    axes.text(0.98, 0.97, "output noise over |Zt| at 1 MHz", transform=axes.transAxes, ha="right", va="top")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", ncol=2, fontsize=FONT_SIZE - 1)
    return figure


def plot_loop(out, corners, jobs):
    run = simulate("loop", out, [TYPICAL], jobs) / TYPICAL
    figure, (magnitude_axes, phase_axes) = new_figure(rows=2)
    for mode, name in LOOP_FILES.items():
        frequency, (magnitude, phase) = read_curve(run / name, vectors=2, span=LOOP_SPAN)
        if np.any(magnitude <= 0):
            raise DatasheetError(f"{run / name}: loop gain magnitude of zero or less")
        colour = MODE_COLOURS[mode]
        magnitude_axes.semilogx(frequency, 20 * np.log10(magnitude), color=colour, label=MODE_NAMES[mode])
        phase_axes.semilogx(frequency, phase, color=colour)
    magnitude_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-135, color="0.4", linewidth=0.8, linestyle="dashed")
    phase_axes.text(LOOP_SPAN[0] * 1.5, -130, "45° margin", fontsize=FONT_SIZE - 2, color="0.3")
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase of T (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_xlim(*LOOP_SPAN)
    magnitude_axes.set_title(f"Loop gain at {TYPICAL}, extracted layout")
    magnitude_axes.legend(loc="lower left")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    return figure


def plot_eye(out, corners, jobs):
    run = simulate("eye", out, [TYPICAL], jobs) / TYPICAL
    time, voltage = eye.load_wave(run / WAVE_FILE)
    figures = eye.measure(time, voltage, eye.load_zt(run / EYE_ZT_FILE))
    offsets, traces = fold_eye(time, voltage, figures["sample_ps"] * 1e-12)
    figure, axes = new_figure()
    axes.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.6, alpha=0.35)
    axes.axvline(eye.BIT_TIME * 1e12, color="tab:red", linewidth=0.8, linestyle="dashed")
    axes.text(
        0.02,
        0.97,
        f"dashed: the eye bench's sampling instant, opening {figures['opening_pct']:.1f}%",
        transform=axes.transAxes,
        va="top",
        fontsize=FONT_SIZE - 1,
    )

    # room above the traces for the label
    top, bottom = traces.max() * 1e3, traces.min() * 1e3
    axes.set_ylim(bottom - 0.05 * (top - bottom), top + 0.2 * (top - bottom))
    axes.set_xlim(0, 2 * eye.BIT_TIME * 1e12)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("v(outa) - v(outb) (mV)")
    axes.set_title(f"Eye at {TYPICAL}, PRBS7 at 2 Gb/s, 40 µA peak to peak, extracted layout", fontsize=FONT_SIZE)
    axes.grid(True, alpha=0.3)
    return figure


def plot_offset(out, corners, jobs):
    runs = simulate("offset", out, [TYPICAL], jobs, samples=OFFSET_SAMPLES)
    values = sample_stats.collect(runs, "vos_mv")
    if len(values) != OFFSET_SAMPLES:
        raise DatasheetError(f"{runs}: {len(values)} samples, expected {OFFSET_SAMPLES}")
    count, mean, sigma = sample_stats.statistics(values)
    figure, axes = new_figure()
    axes.hist(values, bins=30, color="tab:blue", alpha=0.8, label=f"{count} samples")
    axes.axvline(mean, color="black", linewidth=1, label=f"mean {mean:.2f} mV")
    for edge in (mean - sigma, mean + sigma):
        axes.axvline(edge, color="tab:red", linewidth=1, linestyle="dashed")
    axes.plot([], [], color="tab:red", linestyle="dashed", label=f"mean ± sigma, sigma {sigma:.2f} mV")
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Output offset under mismatch at {TYPICAL}, schematic with wire loads", fontsize=FONT_SIZE)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=FONT_SIZE - 1)
    return figure


FIGURES = [
    ("zt_corners.png", plot_zt),
    ("noise_density.png", plot_noise),
    ("loop_gain.png", plot_loop),
    ("eye_tt.png", plot_eye),
    ("offset_histogram.png", plot_offset),
]


def save(figure, path, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="0.35")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        path.unlink()
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    print(f"datasheet: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size} bytes)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from fresh signoff sim runs")
    parser.add_argument("--out", default="build/datasheet", help="folder for the simulations, emptied bench by bench")
    parser.add_argument("--docs", default="doc", help="folder for the PNG files")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--only", nargs="+", choices=[name for name, _ in FIGURES], help="make only these plots")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    docs = (ROOT / args.docs).resolve()
    plt.rcParams.update({"font.size": FONT_SIZE})

    failures = []
    try:
        note = provenance()
        corners = corner_names()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, make in FIGURES:
        if args.only and name not in args.only:
            continue
        try:
            save(make(out, corners, args.jobs), docs / name, note)
        except (DatasheetError, eye.EyeError, sample_stats.StatsError) as error:
            failures.append(name)
            print(f"datasheet: {name} not written: {error}", file=sys.stderr)
    if failures:
        print(f"datasheet: failed: {' '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
