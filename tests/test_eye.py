import os
import subprocess
import sys

import numpy as np
import pytest

from ngspice_run import ROOT, FIGURE

sys.path.insert(0, str(ROOT / "benches"))
from prbs7 import prbs7  # noqa: E402

BIT = 500e-12
EDGE = 50e-12
STOP = 80e-9
AMPLITUDE = 0.05
OFFSET = 0.6
ZT_OHM = 1250.0  # 40 uA times this is AMPLITUDE


def spread_fraction(position):
    # a fixed pattern of offsets from 0 to 1, over the 127 pattern positions
    return ((position * 37) % 11) / 10


def levels(first, last, ones_spread, zeros_spread):
    bits = prbs7()
    values = []
    for n in range(first, last):
        position = n % 127
        fraction = spread_fraction(position)
        values.append(1 - ones_spread * fraction if bits[position] else zeros_spread * fraction)
    return np.array(values)


def mean_levels(ones_spread, zeros_spread):
    # mean one and mean zero over a pattern period, in units of AMPLITUDE
    bits = prbs7()
    ones = [1 - ones_spread * spread_fraction(n) for n in range(127) if bits[n]]
    zeros = [zeros_spread * spread_fraction(n) for n in range(127) if not bits[n]]
    return sum(ones) / len(ones), sum(zeros) / len(zeros)


def stepped_wave(ones_spread, zeros_spread, delay=0.0, polarity=1, overshoot=0.0, scale=1.0):
    """Bits with 50 ps edges and a known offset on each one and zero, sampled
    at the corners plus uneven steps in between, as a transient would be. An
    overshoot is a spike of that share of AMPLITUDE beyond the new level, over
    the 100 ps after each edge, gone well before the middle of the bit."""
    first, last = -12, int(STOP / BIT) + 4
    level = levels(first, last, ones_spread, zeros_spread)
    corners_t, corners_v = [], []
    for index in range(1, len(level)):
        boundary = (first + index) * BIT + delay
        corners_t += [boundary - EDGE / 2, boundary + EDGE / 2]
        corners_v += [level[index - 1], level[index]]
        change = level[index] - level[index - 1]
        if overshoot and abs(change) > 0.5:
            corners_t += [boundary + EDGE / 2 + 25e-12, boundary + EDGE / 2 + 100e-12]
            corners_v += [level[index] + np.sign(change) * overshoot, level[index]]
    rng = np.random.default_rng(7)
    extra = np.cumsum(rng.uniform(1e-12, 40e-12, size=4000))
    time = np.unique(np.concatenate([corners_t, extra]))
    time = time[(time >= 0) & (time <= STOP)]
    wave = np.interp(time, corners_t, corners_v)
    return time, OFFSET + polarity * scale * AMPLITUDE * wave


def first_order_wave(delay=0.0, tau=150e-12):
    first, last = -12, int(STOP / BIT) + 4
    bits = np.array([prbs7()[n % 127] for n in range(first, last)], dtype=float)
    time = np.arange(0.0, STOP, 2e-12)
    start = (first * BIT) + delay
    index = np.clip(((time - start) // BIT).astype(int), 0, len(bits) - 1)
    state, value = 0.0, np.empty(len(bits))
    for n, bit in enumerate(bits):
        value[n] = state
        state = bit + (state - bit) * np.exp(-BIT / tau)
    into = time - start - index * BIT
    wave = bits[index] + (value[index] - bits[index]) * np.exp(-into / tau)
    return time, OFFSET + AMPLITUDE * wave


def write_wave(path, time, voltage):
    np.savetxt(path, np.column_stack([time, voltage]), fmt=" %.12e  %.12e ")
    return path


def write_zt(path, zt=ZT_OHM, frequency=1e6):
    path.write_text(f" {frequency:.10e}  {zt:.10e}\n")
    return path


def run_eye(path=None, zt_path=None, folder=None):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "benches/eye.py"] + [str(name) for name in (path, zt_path) if name]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def measured(tmp_path, time, voltage, zt=ZT_OHM):
    result, figures = run_eye(write_wave(tmp_path / "wave.txt", time, voltage), write_zt(tmp_path / "zt.txt", zt))
    assert result.returncode == 0, result.stderr
    return figures


def test_offset_pattern_reaches_both_rails():
    # the expected answers below assume the extremes of the pattern occur
    bits = prbs7()
    fractions = {bit: {spread_fraction(n) for n in range(127) if bits[n] == bit} for bit in (0, 1)}
    assert {0.0, 1.0} <= fractions[0] and {0.0, 1.0} <= fractions[1]


def test_known_opening(tmp_path):
    one, zero = mean_levels(0.1, 0.1)
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1))
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["height_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE * (one - zero), rel=0.001)
    assert figures["zt_opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["swing_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=0.01)
    assert figures["polarity"] == 1
    assert figures["sample_ps"] == pytest.approx(250, abs=2)


def test_mean_levels_of_the_pattern():
    # the amplitude answers below rest on these
    one, zero = mean_levels(0.1, 0.1)
    assert 0.9 < one < 1.0 and 0.0 < zero < 0.1
    assert one - zero == pytest.approx(0.9, abs=0.02)


def test_overshoot(tmp_path):
    # The spikes widen the peak-to-peak to twice the amplitude, while the eye
    # and the levels in the middle of the bit stay as they were.
    one, zero = mean_levels(0.1, 0.1)
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1, overshoot=0.5))
    assert figures["swing_mv"] == pytest.approx(100.0, rel=0.01)
    assert figures["opening_pct"] == pytest.approx(40.0, rel=0.01)
    assert figures["height_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE * (one - zero), rel=0.001)
    assert figures["zt_opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["sample_ps"] == pytest.approx(250, abs=2)


def test_halved_wave(tmp_path):
    # the opening over the peak-to-peak can't see the loss of gain
    one, zero = mean_levels(0.1, 0.1)
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1, scale=0.5))
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["height_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["amplitude_mv"] == pytest.approx(0.5e3 * AMPLITUDE * (one - zero), rel=0.001)
    assert figures["zt_opening_pct"] == pytest.approx(40.0, rel=0.01)
    assert figures["swing_mv"] == pytest.approx(25.0, rel=0.01)


def test_clipped_wave(tmp_path):
    # Every one is cut to 0.7 of the amplitude, so the peak-to-peak shrinks with
    # the eye and the opening over it reads higher than unclipped.
    one, zero = mean_levels(0.1, 0.1)
    time, voltage = stepped_wave(0.1, 0.1)
    voltage = np.minimum(voltage, OFFSET + 0.7 * AMPLITUDE)
    figures = measured(tmp_path, time, voltage)
    assert figures["swing_mv"] == pytest.approx(35.0, rel=0.01)
    assert figures["height_mv"] == pytest.approx(30.0, rel=0.01)
    assert figures["opening_pct"] == pytest.approx(100 * 0.6 / 0.7, rel=0.01)
    assert figures["amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE * (0.7 - zero), rel=0.001)
    assert figures["zt_opening_pct"] == pytest.approx(60.0, rel=0.01)
    assert figures["sample_ps"] == pytest.approx(250, abs=2)


@pytest.mark.parametrize("zt, want", [(ZT_OHM / 2, 160.0), (ZT_OHM * 2, 40.0)])
def test_opening_against_the_transimpedance(tmp_path, zt, want):
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1), zt=zt)
    assert figures["zt_opening_pct"] == pytest.approx(want, rel=0.01)
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)


def test_unequal_levels_give_the_amplitude(tmp_path):
    # ones and zeros spread differently, in both orders
    for ones_spread, zeros_spread in [(0.3, 0.05), (0.05, 0.3)]:
        one, zero = mean_levels(ones_spread, zeros_spread)
        figures = measured(tmp_path, *stepped_wave(ones_spread, zeros_spread))
        assert figures["amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE * (one - zero), rel=0.001)
        assert figures["height_mv"] == pytest.approx(1e3 * AMPLITUDE * 0.65, rel=0.01)


@pytest.mark.parametrize("ones_spread, zeros_spread", [(0.3, 0.05), (0.05, 0.3)])
def test_unequal_spreads(tmp_path, ones_spread, zeros_spread):
    figures = measured(tmp_path, *stepped_wave(ones_spread, zeros_spread))
    assert figures["opening_pct"] == pytest.approx(65.0, rel=0.01)


def test_closed_eye_is_negative(tmp_path):
    figures = measured(tmp_path, *stepped_wave(0.6, 0.6))
    assert figures["opening_pct"] == pytest.approx(-20.0, rel=0.01)
    assert figures["height_mv"] == pytest.approx(-10.0, rel=0.01)
    assert figures["zt_opening_pct"] == pytest.approx(-20.0, rel=0.01)


@pytest.mark.parametrize("delay", [650e-12, 1450e-12])
def test_delay_is_found(tmp_path, delay):
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1, delay=delay))
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["sample_ps"] == pytest.approx(250 + delay * 1e12, abs=2)


def test_first_order_response(tmp_path):
    # Settled values at the ends of the bits, where a first-order eye is widest.
    tau = 150e-12
    decay = np.exp(-BIT / tau)
    bits = np.array(prbs7())
    weights = (1 - decay) * decay ** np.arange(127) / (1 - decay**127)
    ends = np.array([weights @ np.roll(bits[::-1], n + 1) for n in range(127)])
    height = ends[bits == 1].min() - ends[bits == 0].max()
    swing = ends.max() - ends.min()

    figures = measured(tmp_path, *first_order_wave(tau=tau))
    assert figures["opening_pct"] == pytest.approx(100 * height / swing, rel=0.01)
    assert figures["sample_ps"] == pytest.approx(500, abs=2)


def test_delay_of_a_first_order_response(tmp_path):
    plain = measured(tmp_path, *first_order_wave())
    late = measured(tmp_path, *first_order_wave(delay=700e-12))
    assert late["opening_pct"] == pytest.approx(plain["opening_pct"], abs=0.1)
    assert late["sample_ps"] - plain["sample_ps"] == pytest.approx(700, abs=2)


def test_inverted_output(tmp_path):
    one, zero = mean_levels(0.1, 0.1)
    figures = measured(tmp_path, *stepped_wave(0.1, 0.1, polarity=-1))
    assert figures["polarity"] == -1
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE * (one - zero), rel=0.001)


def test_reads_the_run_folder(tmp_path):
    write_wave(tmp_path / "eye_wave.txt", *stepped_wave(0.1, 0.1))
    write_zt(tmp_path / "eye_zt.txt")
    result, figures = run_eye(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["opening_pct"] == pytest.approx(80.0, rel=0.01)
    assert figures["zt_opening_pct"] == pytest.approx(80.0, rel=0.01)


def test_run_folder_without_zt_fails(tmp_path):
    write_wave(tmp_path / "eye_wave.txt", *stepped_wave(0.1, 0.1))
    result, figures = run_eye(folder=tmp_path)
    assert result.returncode != 0
    assert "eye_zt.txt: no such file" in result.stderr
    assert not figures


def bad_file(tmp_path, kind):
    path = tmp_path / "wave.txt"
    if kind == "missing":
        return path
    time, voltage = stepped_wave(0.1, 0.1)
    if kind == "empty":
        path.write_text("")
    elif kind == "garbled":
        write_wave(path, time, voltage)
        with open(path, "a") as handle:
            handle.write(" 8.1e-08  done\n")
    elif kind == "three_columns":
        path.write_text("".join(f"{t} {v} {v}\n" for t, v in zip(time, voltage)))
    elif kind == "short":
        keep = time < 50e-9
        write_wave(path, time[keep], voltage[keep])
    elif kind == "nan":
        voltage[len(voltage) // 2] = np.nan
        write_wave(path, time, voltage)
    elif kind == "flat":
        write_wave(path, time, np.full_like(time, OFFSET))
    elif kind == "backwards":
        write_wave(path, time[::-1], voltage[::-1])
    return path


@pytest.mark.parametrize(
    "kind, message",
    [
        ("missing", "no such file"),
        ("empty", "0 points"),
        ("garbled", "not a number"),
        ("three_columns", "expected 2 columns, got 3"),
        ("short", "needs 10.0 to 73.5 ns"),
        ("nan", "NaN"),
        ("flat", "flat"),
        ("backwards", "backwards"),
    ],
)
def test_bad_waveform_fails(tmp_path, kind, message):
    result, figures = run_eye(bad_file(tmp_path, kind), write_zt(tmp_path / "zt.txt"))
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def test_no_waveform_named_fails():
    result, figures = run_eye()
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "expected one line"),
        (" 1e6  1250\n 2e6  1250\n", "expected one line"),
        (" 1e6\n", "expected one line"),
        (" 1e6  ohms\n", "not a number"),
        (" 1e6  nan\n", "NaN"),
        (" 2e6  1250\n", "not 1 MHz"),
        (" 1e6  0\n", "|Zt| of 0 ohm"),
    ],
)
def test_bad_zt_fails(tmp_path, text, message):
    zt_path = tmp_path / "zt.txt"
    if text is not None:
        zt_path.write_text(text)
    wave = write_wave(tmp_path / "wave.txt", *stepped_wave(0.1, 0.1))
    result, figures = run_eye(wave, zt_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures
