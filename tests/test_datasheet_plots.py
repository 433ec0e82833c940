import re
import sys

import numpy as np
import pytest

from ngspice_run import ROOT

sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots as plots  # noqa: E402
from datasheet_plots import DatasheetError, read_curve  # noqa: E402
import eye  # noqa: E402
from prbs7 import prbs7  # noqa: E402

ZT_OHM = 1000.0
POLE_HZ = 1e9


def one_pole(frequency):
    return 20 * np.log10(ZT_OHM / np.sqrt(1 + (frequency / POLE_HZ) ** 2))


def sweep(low=1e5, high=2e10, per_decade=40):
    # as ngspice sweeps by decades, with the stop frequency as its last point
    points = low * 10 ** (np.arange(int(np.log10(high / low) * per_decade) + 1) / per_decade)
    return np.append(points[points < high * (1 - 1e-9)], high)


def write_curve(path, frequency, *vectors):
    # the layout of ngspice's wrdata: the scale again before every vector
    with open(path, "w") as handle:
        for index, point in enumerate(frequency):
            handle.write("".join(f" {point:.8e}  {vector[index]:.8e} " for vector in vectors) + "\n")
    return path


# KNOWN CURVES
def test_known_curve(tmp_path):
    frequency = sweep()
    path = write_curve(tmp_path / "ac_zt.txt", frequency, one_pole(frequency))
    read_frequency, (zt_dbohm,) = read_curve(path, span=plots.AC_SPAN)
    assert read_frequency == pytest.approx(frequency, rel=1e-7)
    assert zt_dbohm == pytest.approx(one_pole(frequency), abs=1e-6)
    at_pole = int(np.argmin(abs(read_frequency - POLE_HZ)))
    assert zt_dbohm[at_pole] == pytest.approx(60 - 3.0103, abs=1e-3)


def test_two_vectors_keep_their_order(tmp_path):
    frequency = sweep(1e3, 2e10, 20)
    magnitude = 4.76 / np.sqrt(1 + (frequency / 2e8) ** 2)
    phase = -np.degrees(np.arctan(frequency / 2e8))
    path = write_curve(tmp_path / "loop_dm.txt", frequency, magnitude, phase)
    _, (read_magnitude, read_phase) = read_curve(path, vectors=2, span=plots.LOOP_SPAN)
    assert read_magnitude == pytest.approx(magnitude, rel=1e-7)
    assert read_phase == pytest.approx(phase, rel=1e-7, abs=1e-12)
    assert read_magnitude[0] == pytest.approx(4.76) and read_phase[-1] < -89


# BAD FILES
def bad_curve(tmp_path, kind):
    path = tmp_path / "curve.txt"
    frequency = sweep()
    values = one_pole(frequency)
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
    elif kind == "one_point":
        write_curve(path, frequency[:1], values[:1])
    elif kind == "garbled":
        write_curve(path, frequency, values)
        with open(path, "a") as handle:
            handle.write(" 2.1e+10  done\n")
    elif kind == "three_columns":
        path.write_text("".join(f"{f} {v} {v}\n" for f, v in zip(frequency, values)))
    elif kind == "nan":
        values[len(values) // 2] = np.nan
        write_curve(path, frequency, values)
    elif kind == "short":
        keep = frequency <= 1e9
        write_curve(path, frequency[keep], values[keep])
    elif kind == "backwards":
        write_curve(path, frequency[::-1], values[::-1])
    return path


@pytest.mark.parametrize(
    "kind, message",
    [
        ("missing", "no such file"),
        ("empty", "0 points"),
        ("one_point", "1 points"),
        ("garbled", "not a number"),
        ("three_columns", "expected 2 columns, got 3"),
        ("nan", "NaN"),
        ("short", "expected 1e+05 to 2e+10 Hz"),
        ("backwards", "does not rise"),
    ],
)
def test_bad_curve_fails(tmp_path, kind, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        read_curve(bad_curve(tmp_path, kind), span=plots.AC_SPAN)


def test_scales_that_differ_fail(tmp_path):
    frequency = sweep()
    path = tmp_path / "loop.txt"
    with open(path, "w") as handle:
        for index, point in enumerate(frequency):
            handle.write(f" {point:.8e} 1.0 {point * 1.01:.8e} -10.0\n")
    with pytest.raises(DatasheetError, match="scale of vector 2 differs"):
        read_curve(path, vectors=2)


# EYE FOLDING
def nrz_wave(delay):
    # PRBS7 from 0 to 1 with 50 ps linear edges, the first bit starting at delay
    bits = np.array(prbs7(), dtype=float)
    time = np.arange(0.0, 74e-9, 1e-12)
    edges = delay + eye.BIT_TIME * np.arange(-2, 160)
    levels = bits[np.arange(-2, 160) % len(bits)]
    corner_time = np.ravel(np.column_stack([edges - 25e-12, edges + 25e-12]))
    corner_level = np.ravel(np.column_stack([np.roll(levels, 1), levels]))
    return time, np.interp(time, corner_time, corner_level)


@pytest.mark.parametrize("delay", [0.0, 650e-12])
def test_fold_centres_the_eye(delay):
    time, voltage = nrz_wave(delay)
    figures = eye.measure(time, voltage, 25000.0)
    offsets, traces = plots.fold_eye(time, voltage, figures["sample_ps"] * 1e-12)
    assert offsets[0] == pytest.approx(0) and offsets[-1] == pytest.approx(2 * eye.BIT_TIME)
    assert len(traces) >= eye.LENGTH - 2

    # open at the centre and one bit either side, crossings half a bit away
    centre = len(offsets) // 2
    quarter = eye.STEPS_PER_BIT // 2
    for column in (0, centre, len(offsets) - 1):
        assert set(np.round(traces[:, column], 6)) == {0.0, 1.0}
    for column in (centre - quarter, centre + quarter):
        assert np.any(np.abs(traces[:, column] - 0.5) < 1e-6)
    assert 60 <= np.sum(traces[:, centre] > 0.5) <= 64


# FAILED SIMULATIONS
def test_failed_simulation_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIGNOFF", "false")
    with pytest.raises(DatasheetError, match="signoff sim noise exited with status 1"):
        plots.simulate("noise", tmp_path, ["tt"], 1)


def test_failed_simulations_fail_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "SIGNOFF", "false")
    status = plots.main(["--out", str(tmp_path / "runs"), "--docs", str(tmp_path / "docs")])
    error = capsys.readouterr().err
    assert status == 1
    for name, _ in plots.FIGURES:
        assert f"{name} not written" in error
    assert not (tmp_path / "docs").exists()
