import sys

import numpy as np
import pytest

from ngspice_run import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import extract  # noqa: E402
import noise_pwl  # noqa: E402

FREQUENCY = np.logspace(6, 10, 81)  # ac dec 20 1meg 10g, as in the block benches
NOISE_FREQUENCY = np.logspace(7, 9, 201)  # noise dec 100 10meg 1g

INPUT = {"gm1": 20e-3, "ro1": 1.5e3, "gs": 1.2e-3, "r1": 900.0, "cin": 450e-15, "cx1": 300e-15, "c12": 25e-15,
         "tau1": 3e-12}
GAIN = {"gm2": 12e-3, "fm2": 8e9, "r2": 450.0, "cx2": 90e-15}
FOLLOWER = {"gm3": 30e-3, "tau3": 2e-12, "r3": 35.0, "cout": 110e-15, "cgs3": 40e-15, "cgd3": 12e-15}
FEEDBACK = {"rf": 800.0, "cf": 60e-15, "cfb": 15e-15, "cfin": 25e-15}


def jw(frequency):
    return 2j * np.pi * frequency


def assert_parameters(found, expected, rel):
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=rel, abs=0), name


# NETWORKS
def input_impedances(frequency, p):
    # z11, z21, z12, z22 of the admittance matrix in input_stage's docstring
    s = jw(frequency)
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = p["gm1"] + 1 / p["ro1"] + p["gs"] + s * (p["cin"] + p["c12"])
    y[:, 0, 1] = -1 / p["ro1"] - s * p["c12"]
    y[:, 1, 0] = -(p["gm1"] + 1 / p["ro1"]) - s * p["c12"] + s * p["gm1"] * p["tau1"]
    y[:, 1, 1] = 1 / p["ro1"] + 1 / p["r1"] + s * (p["cx1"] + p["c12"])
    z = np.linalg.inv(y)
    return z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]


def feedback_admittances(frequency, p):
    s = jw(frequency)
    series = 1 / p["rf"] + s * p["cf"]
    return series + s * p["cfb"], -series, -series, series + s * p["cfin"]


def follower_responses(frequency, p, y_feedback):
    # tia_follower_va into the harness load and the feedback network, whose input end is at AC ground
    s = jw(frequency)
    y_out = 1 / p["r3"] + s * (p["cout"] + p["cgs3"]) + 1 / extract.LOAD_R + s * extract.LOAD_C + y_feedback
    gain = (p["gm3"] * (1 - s * p["tau3"]) + s * p["cgs3"]) / y_out
    y_input = s * (p["cgd3"] + p["cgs3"] * (1 - gain))
    return gain, y_input, 1 / y_out


def gain_responses(frequency, p, y_follower):
    s = jw(frequency)
    y_x2 = 1 / p["r2"] + s * p["cx2"] + y_follower
    return -p["gm2"] / (1 + 1j * frequency / p["fm2"]) / y_x2, 1 / y_x2


# INPUT STAGE
def test_input_stage():
    found = extract.input_stage(FREQUENCY, *input_impedances(FREQUENCY, INPUT))
    assert_parameters(found, INPUT, 1e-3)


@pytest.mark.parametrize("frequency", [FREQUENCY * 1.05, FREQUENCY[~np.isclose(FREQUENCY, 1e8)]], ids=["no_1mhz", "no_100mhz"])
def test_input_stage_needs_its_points(frequency):
    with pytest.raises(extract.ExtractError):
        extract.input_stage(frequency, *input_impedances(frequency, INPUT))


# GAIN STAGE
def test_gain_stage():
    # The DC gain is read at 1 MHz, where the cascode pole's share, (1 MHz / fm2)^2, is 1.6e-8.
    _, y_follower, _ = follower_responses(FREQUENCY, FOLLOWER, feedback_admittances(FREQUENCY, FEEDBACK)[0])
    gain, z_x2 = gain_responses(FREQUENCY, GAIN, y_follower)
    assert_parameters(extract.gain_stage(FREQUENCY, gain, z_x2, y_follower), GAIN, 1e-3)


def test_gain_stage_leading_phase_fails():
    y_follower = jw(FREQUENCY) * 50e-15
    gain, z_x2 = gain_responses(FREQUENCY, dict(GAIN, fm2=-8e9), y_follower)
    with pytest.raises(extract.ExtractError):
        extract.gain_stage(FREQUENCY, gain, z_x2, y_follower)


# FOLLOWER
def test_follower():
    # The extraction is exact for this network, so every parameter must come back to rounding.
    y_feedback = feedback_admittances(FREQUENCY, FEEDBACK)[0]
    gain, y_input, z_out = follower_responses(FREQUENCY, FOLLOWER, y_feedback)
    assert np.angle(extract.at(FREQUENCY, gain, extract.POLE_FREQUENCY)) < 0
    assert_parameters(extract.follower(FREQUENCY, gain, y_input, z_out, y_feedback), FOLLOWER, 1e-3)


@pytest.mark.parametrize("gain", [0.8 + 0 * FREQUENCY, 0.8 * (1 + 1j * FREQUENCY / 20e9)], ids=["flat", "leading"])
def test_follower_without_lag_fails(gain):
    y_feedback = feedback_admittances(FREQUENCY, FEEDBACK)[0]
    _, _, z_out = follower_responses(FREQUENCY, FOLLOWER, y_feedback)
    y_input = jw(FREQUENCY) * (FOLLOWER["cgd3"] + FOLLOWER["cgs3"] * (1 - gain))
    with pytest.raises(extract.ExtractError):
        extract.follower(FREQUENCY, gain, y_input, z_out, y_feedback)


# FEEDBACK NETWORK
def test_feedback():
    assert_parameters(extract.feedback(FREQUENCY, *feedback_admittances(FREQUENCY, FEEDBACK)), FEEDBACK, 1e-3)


# NOISE
def differential_density(frequency, inputs):
    # each input is (white, rise) in A/rtHz; uncorrelated inputs refer at a quarter of their power each
    power = [white ** 2 + rise ** 2 * (frequency / extract.NOISE_REFERENCE) ** 2 for white, rise in inputs]
    return np.sqrt(sum(power) / 4)


def test_input_noise():
    density = differential_density(NOISE_FREQUENCY, [(3e-12, 5e-12), (3e-12, 5e-12)])
    found = extract.input_noise(NOISE_FREQUENCY, density)
    assert_parameters(found, {"in_white": 3e-12, "in_rise": 5e-12}, 1e-3)


def test_input_noise_of_unequal_inputs_is_their_mean_power():
    density = differential_density(NOISE_FREQUENCY, [(2e-12, 1e-12), (4e-12, 7e-12)])
    found = extract.input_noise(NOISE_FREQUENCY, density)
    assert_parameters(found, {"in_white": np.sqrt(10) * 1e-12, "in_rise": 5e-12}, 1e-3)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_input_noise_not_positive_fails(value):
    density = differential_density(NOISE_FREQUENCY, [(3e-12, 5e-12), (3e-12, 5e-12)])
    density[50] = value
    with pytest.raises(extract.ExtractError):
        extract.input_noise(NOISE_FREQUENCY, density)


def test_band_density():
    # mean of (f / 1 GHz)^2 over 10 MHz to 1 GHz is (1 - 1e-6) / 2.97 = 0.3367
    assert extract.band_density(3e-12, 5e-12) == pytest.approx(np.sqrt(9 + 25 * 0.3367) * 1e-12, rel=1e-9, abs=0)
    assert extract.band_density(5e-12, 3e-12) == pytest.approx(np.sqrt(25 + 9 * 0.3367) * 1e-12, rel=1e-9, abs=0)
    wide = extract.band_density(1e-12, np.sqrt(3) * 1e-12, low=0.0)
    assert wide == pytest.approx(np.sqrt(2) * 1e-12, rel=1e-9, abs=0)


# WRDATA FILES
def write_rows(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def complex_rows(frequency, first, second):
    return [[f, a.real, a.imag, f, b.real, b.imag] for f, a, b in zip(frequency, first, second)]


def test_load_complex(tmp_path):
    frequency = np.array([1e6, 2e6, 5e6])
    first, second = np.array([1 + 2j, -3 + 0.5j, 4e-3 - 1e-4j]), np.array([-1j, 2.5 + 0j, 7 + 7j])
    found_frequency, (found_first, found_second) = extract.load_complex(
        write_rows(tmp_path / "two.txt", complex_rows(frequency, first, second)), 2)
    assert np.array_equal(found_frequency, frequency)
    assert np.array_equal(found_first, first)
    assert np.array_equal(found_second, second)


COMPLEX_GOOD = [[1e6, 1, 2, 1e6, 3, 4], [2e6, 5, 6, 2e6, 7, 8], [3e6, 9, 10, 3e6, 11, 12]]


@pytest.mark.parametrize("rows", [
    [COMPLEX_GOOD[0], COMPLEX_GOOD[1][:2] + ["6x"] + COMPLEX_GOOD[1][3:], COMPLEX_GOOD[2]],
    [row[:5] for row in COMPLEX_GOOD],
    [row[:3] for row in COMPLEX_GOOD],
    [COMPLEX_GOOD[0], COMPLEX_GOOD[1][:4] + ["nan"] + COMPLEX_GOOD[1][5:], COMPLEX_GOOD[2]],
    [COMPLEX_GOOD[0], COMPLEX_GOOD[2], COMPLEX_GOOD[1]],
    [COMPLEX_GOOD[0], COMPLEX_GOOD[1], COMPLEX_GOOD[1]],
    [COMPLEX_GOOD[0], COMPLEX_GOOD[1][:3] + [2.5e6] + COMPLEX_GOOD[1][4:], COMPLEX_GOOD[2]],
    [COMPLEX_GOOD[0]],
    [COMPLEX_GOOD[0], COMPLEX_GOOD[1][:4], COMPLEX_GOOD[2]],
], ids=["garbled", "five_columns", "one_vector", "nan", "falling", "repeated", "other_frequency", "one_row",
        "short_row"])
def test_load_complex_bad_file_fails(tmp_path, rows):
    with pytest.raises(extract.ExtractError):
        extract.load_complex(write_rows(tmp_path / "bad.txt", rows), 2)


def test_load_complex_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.load_complex(tmp_path / "none.txt", 2)


def test_load_real(tmp_path):
    frequency, density = extract.load_real(write_rows(tmp_path / "noise.txt", [[1e7, 3e-12], [2e7, 4e-12]]))
    assert np.array_equal(frequency, [1e7, 2e7])
    assert np.array_equal(density, [3e-12, 4e-12])


REAL_GOOD = [[1e7, 3e-12], [2e7, 4e-12], [3e7, 5e-12]]


@pytest.mark.parametrize("rows", [
    [REAL_GOOD[0], [2e7, "4e-12x"], REAL_GOOD[2]],
    [row + [0.0] for row in REAL_GOOD],
    [row[:1] for row in REAL_GOOD],
    [REAL_GOOD[0], [2e7, "nan"], REAL_GOOD[2]],
    [REAL_GOOD[0], [2e7, "inf"], REAL_GOOD[2]],
    [REAL_GOOD[0]],
    [REAL_GOOD[0], REAL_GOOD[2], REAL_GOOD[1]],
    [REAL_GOOD[0], REAL_GOOD[1], REAL_GOOD[1]],
], ids=["garbled", "three_columns", "one_column", "nan", "inf", "one_row", "falling", "repeated"])
def test_load_real_bad_file_fails(tmp_path, rows):
    with pytest.raises(extract.ExtractError):
        extract.load_real(write_rows(tmp_path / "bad.txt", rows))


def test_load_real_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.load_real(tmp_path / "none.txt")


# NOISE SOURCES
def interpolated_density(values, step, segment=4096):
    """One-sided density of the linearly interpolated samples, from Hann-windowed periodograms
    averaged over the band below 0.04 / step, where sinc^4 of the interpolation is within 1.1% of 1."""
    fine = step / 4
    time = np.arange(0.0, (len(values) - 1) * step, fine)
    wave = np.interp(time, step * np.arange(len(values)), values)
    window = np.hanning(segment)
    count = len(wave) // segment
    segments = wave[:count * segment].reshape(count, segment) * window
    power = 2 * fine * np.abs(np.fft.rfft(segments, axis=1)) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, fine)
    band = (frequency > 2 / (segment * fine)) & (frequency < 0.04 / step)
    return float(np.sqrt(np.mean(power[:, band])))


@pytest.mark.parametrize("density, step", [(3e-12, 10e-12), (6e-12, 10e-12), (3e-12, 25e-12)])
def test_noise_samples_density(density, step):
    values = noise_pwl.samples(density, step, 1e-6, seed=7)
    assert interpolated_density(values, step) == pytest.approx(density, rel=0.1, abs=0)


def test_noise_samples_scale_with_density():
    single = interpolated_density(noise_pwl.samples(3e-12, 10e-12, 1e-6, seed=7), 10e-12)
    double = interpolated_density(noise_pwl.samples(6e-12, 10e-12, 1e-6, seed=8), 10e-12)
    assert double / single == pytest.approx(2, rel=0.1)


def test_noise_samples_seed():
    first = noise_pwl.samples(3e-12, 10e-12, 1e-9, seed=7)
    assert 1e-9 <= (len(first) - 1) * 10e-12 < 1e-9 + 10e-12 * 1.001
    assert np.array_equal(first, noise_pwl.samples(3e-12, 10e-12, 1e-9, seed=7))
    assert not np.any(first == noise_pwl.samples(3e-12, 10e-12, 1e-9, seed=8))


@pytest.mark.parametrize("density, step, duration", [
    (-1e-12, 10e-12, 1e-9), (np.nan, 10e-12, 1e-9), (np.inf, 10e-12, 1e-9),
    (3e-12, 0.0, 1e-9), (3e-12, -10e-12, 1e-9), (3e-12, 1e-9, 1e-9), (3e-12, 2e-9, 1e-9),
], ids=["negative", "nan", "inf", "zero_step", "negative_step", "step_is_duration", "step_over_duration"])
def test_noise_samples_bad_arguments_fail(density, step, duration):
    with pytest.raises(noise_pwl.NoiseError):
        noise_pwl.samples(density, step, duration, seed=7)


def test_write_sources(tmp_path):
    path = tmp_path / "noise_sources.inc"
    noise_pwl.write_sources(path, 3e-12, 10e-12, 1e-9, seed=7)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by model/noise_pwl.py")
    starts = [index for index, line in enumerate(lines) if not line.startswith("+")][1:]
    assert [lines[index] for index in starts] == ["inoise_ina 0 ina pwl(", "inoise_inb 0 inb pwl("]
    draws = []
    for offset, start in enumerate(starts):
        expected = noise_pwl.samples(3e-12, 10e-12, 1e-9, seed=7 + offset)
        points = [line.split() for line in lines[start + 1:start + len(expected) + 2]]
        assert points[-1] == ["+", ")"]
        time = np.array([float(point[1][:-1]) * 1e-12 for point in points[:-1]])
        values = np.array([float(point[2]) for point in points[:-1]])
        assert time == pytest.approx(10e-12 * np.arange(len(expected)), abs=1e-18)
        assert values == pytest.approx(expected, rel=1e-6, abs=0)
        draws.append(values)
    assert not np.any(draws[0] == draws[1])


# BLOCK ERRORS
BAND_FREQUENCY = np.logspace(5, 11, 121)  # one decade beyond the check band on each side
REFERENCE = 1e3 / (1 + 1j * BAND_FREQUENCY / 2e9)


def off_by(decibel=0.0, degree=0.0):
    return REFERENCE * 10 ** (decibel / 20) * np.exp(1j * np.radians(degree))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_block_errors_worst_of_each_block(order):
    transistors = {"input_from_in": [REFERENCE, 2 * REFERENCE], "gain_from_x1": [REFERENCE, -REFERENCE]}
    model = {"input_from_in": [off_by(1.0, -4.0), 2 * off_by(-3.0, 1.0)],
             "gain_from_x1": [off_by(0.5, -2.0), -off_by(0.2, 7.0)]}
    transistors = {name: values[::order] for name, values in list(transistors.items())[::order]}
    model = {name: values[::order] for name, values in model.items()}
    worst = bench.block_errors(BAND_FREQUENCY, transistors, model)
    assert set(worst) == {"input", "gain"}
    assert worst["input"] == pytest.approx((3.0, 4.0))
    assert worst["gain"] == pytest.approx((0.5, 7.0))


def test_block_errors_lead_and_gain():
    transistors = {"follower_from_x2": [REFERENCE], "feedback_from_fb": [REFERENCE]}
    model = {"follower_from_x2": [off_by(degree=5.0)], "feedback_from_fb": [off_by(decibel=1.0)]}
    worst = bench.block_errors(BAND_FREQUENCY, transistors, model)
    assert worst["follower"] == pytest.approx((0.0, 5.0), abs=1e-9)
    assert worst["feedback"] == pytest.approx((1.0, 0.0), abs=1e-9)


def test_block_errors_cover_the_band_only():
    inside = (BAND_FREQUENCY > 0.999e6) & (BAND_FREQUENCY < 1.001e10)
    low, high = np.isclose(BAND_FREQUENCY, 1e6, rtol=1e-9), np.isclose(BAND_FREQUENCY, 1e10, rtol=1e-9)
    assert np.count_nonzero(low) == np.count_nonzero(high) == 1
    outside = np.where(inside, REFERENCE, off_by(20.0, 60.0))
    edges = np.where(low, off_by(2.0, 1.0), np.where(high, off_by(1.0, -3.0), REFERENCE))
    worst = bench.block_errors(BAND_FREQUENCY, {"gain_from_x2": [REFERENCE, REFERENCE]},
                               {"gain_from_x2": [outside, edges]})
    assert worst["gain"] == pytest.approx((2.0, 3.0))
