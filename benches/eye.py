#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from prbs7 import LENGTH, prbs7  # noqa: E402

WAVE_FILE = "eye_wave.txt"  # written by the eye bench with wrdata
ZT_FILE = "eye_zt.txt"  # |Zt| at 1 MHz, from the bench's own ac run
PEAK_CURRENT = 40e-6
ZT_FREQUENCY = 1e6
BIT_TIME = 500e-12
START = 10e-9
STEPS_PER_BIT = 500
MAX_LATENCY_BITS = 4  # sampling instants searched from 0 to 5 bits after the input bit starts
FLAT_V = 1e-6
TIME_TOLERANCE = 1e-12  # a transient may end a rounding step short of its stop time


class EyeError(Exception):
    pass


def load_wave(path):
    try:
        data = wrdata.read(path, 2)
    except wrdata.WrdataError as error:
        raise EyeError(str(error)) from None
    time, voltage = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise EyeError(f"{path}: time goes backwards")

    # ngspice can repeat a time point at a breakpoint; keep the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], voltage[keep]


def load_zt(path):
    if not os.path.isfile(path):
        raise EyeError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise EyeError(f"{path}: expected one line of frequency and |Zt|")
    try:
        frequency, zt = float(rows[0][0]), float(rows[0][1])
    except ValueError:
        raise EyeError(f"{path}: not a number: {' '.join(rows[0])[:60]}") from None
    if not (np.isfinite(frequency) and np.isfinite(zt)):
        raise EyeError(f"{path}: NaN or infinite values")
    if abs(frequency / ZT_FREQUENCY - 1) > 1e-6:
        raise EyeError(f"{path}: |Zt| at {frequency:.6g} Hz, not 1 MHz")
    if zt <= 0:
        raise EyeError(f"{path}: |Zt| of {zt:.6g} ohm")
    return zt


def measure(time, voltage, zt):
    period = LENGTH * BIT_TIME
    stop = START + period
    if time[0] > START + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise EyeError(
            f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"needs {START * 1e9:.1f} to {stop * 1e9:.1f} ns"
        )

    # FINE GRID OVER THE WINDOW
    step = BIT_TIME / STEPS_PER_BIT
    grid = START + step * np.arange(LENGTH * STEPS_PER_BIT + 1)
    fine = np.interp(grid, time, voltage)
    inside = (time > START) & (time < stop)
    window = np.concatenate([fine, voltage[inside]])
    top, bottom = window.max(), window.min()
    swing = top - bottom
    if swing <= FLAT_V:
        raise EyeError(f"flat waveform, {swing * 1e6:.3g} uV peak to peak")

    # EYE AT EVERY SAMPLING INSTANT
    # Row r, column p holds the sample at START + r bits + p steps. Sampling
    # s = m bits + p steps after an input bit starts reads that bit m bits late.
    samples = fine[:-1].reshape(LENGTH, STEPS_PER_BIT)
    bits = np.array(prbs7())
    first_bit = round(START / BIT_TIME)
    # Either polarity is accepted, whichever gives the larger opening, because
    # the amplifier may invert. A tie keeps +1.
    best = None
    for polarity in (1, -1):
        signed = polarity * samples
        heights = []
        for latency in range(MAX_LATENCY_BITS + 1):
            expected = np.roll(bits, latency - first_bit) == 1
            heights.append(signed[expected].min(axis=0) - signed[~expected].max(axis=0))
        height = np.concatenate(heights)
        index = plateau_centre(height)
        if best is None or height[index] > best[0]:
            latency, phase = divmod(index, STEPS_PER_BIT)
            expected = np.roll(bits, latency - first_bit) == 1
            amplitude = signed[expected, phase].mean() - signed[~expected, phase].mean()
            best = (height[index], amplitude, polarity, index * step)
    height, amplitude, polarity, sample = best
    return {
        "opening_pct": 100.0 * height / swing,
        "height_mv": 1e3 * height,
        "amplitude_mv": 1e3 * amplitude,
        "zt_opening_pct": 100.0 * height / (PEAK_CURRENT * zt),
        "swing_mv": 1e3 * swing,
        "polarity": polarity,
        "sample_ps": 1e12 * sample,
    }


def plateau_centre(height):
    # Take the middle of a flat maximum, so that an ideal eye gives its centre.
    peak = int(np.argmax(height))
    level = height[peak] - 1e-12 * max(1.0, abs(height[peak]))
    end = peak
    while end + 1 < len(height) and height[end + 1] >= level:
        end += 1
    return (peak + end) // 2


def main(argv):
    if len(argv) == 3:
        wave_path, zt_path = argv[1], argv[2]
    elif len(argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        wave_path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE_FILE)
        zt_path = os.path.join(os.environ["SIGNOFF_DIR"], ZT_FILE)
    else:
        print("eye.py: give a waveform file and a |Zt| file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(*load_wave(wave_path), load_zt(zt_path))
    except EyeError as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "polarity":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
