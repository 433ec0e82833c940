import math
import sys

import numpy as np
import pytest

from ngspice_run import ROOT, run_deck

sys.path.insert(0, str(ROOT / "doc"))
from datasheet_plots import read_curve  # noqa: E402

# TEST AMPLIFIER
# Values of tests/cases/tian_amp.inc; the first stage couples the halves.
R_IN = R_FB = R_OUT = R_1 = 1e3
C_IN = C_OUT = 100e-15
C_CROSS = 300e-15
G_2 = 10e-3
MODES = {
    "dm": {"gm1": 1.428e-3, "c1": 2 * C_CROSS},
    "cm": {"gm1": 0.6e-3, "c1": 0.0},
}
F_LOW, F_HIGH = 1e3, 20e9


def loop_gain(mode, frequency):
    # return ratio of the second stage, with the feedback resistor loading both ends
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z_in = R_IN / (1 + s * R_IN * C_IN)
    y_out = 1 / R_OUT + s * C_OUT
    z_1 = R_1 / (1 + s * R_1 * MODES[mode]["c1"])
    return MODES[mode]["gm1"] * z_1 * G_2 * z_in / ((R_FB + z_in) * y_out + 1)


def bisect(function, low, high, count=200):
    # geometric bisection on frequency for a sign change of function
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def expected(mode):
    frequency = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 20001)
    gain = loop_gain(mode, frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.abs(gain)

    k = int(np.argmax(magnitude <= 1))
    crossover = bisect(lambda f: abs(loop_gain(mode, f)) - 1, frequency[k - 1], frequency[k])
    phase_margin = 180 + phase[k - 1] + np.degrees(
        np.angle(loop_gain(mode, crossover) / gain[k - 1])
    )

    below = np.nonzero(phase <= -180)[0]
    if below.size:
        k = int(below[0])
        phase_at = lambda f: phase[k - 1] + np.degrees(np.angle(loop_gain(mode, f) / gain[k - 1]))
        f_180 = bisect(lambda f: phase_at(f) + 180, frequency[k - 1], frequency[k])
        gain_margin = -20 * math.log10(abs(loop_gain(mode, f_180)))
    else:
        gain_margin = -20 * math.log10(magnitude[-1])
    return {
        "t0": magnitude[0],
        "pm_deg": phase_margin,
        "gm_db": gain_margin,
        "fc_ghz": crossover / 1e9,
    }


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tian_ideal")
    run = run_deck("tests/cases/tian_ideal.sp", folder)
    assert run.returncode == 0, run.output
    return folder, run.figures


@pytest.fixture(scope="module")
def ideal(ideal_run):
    return ideal_run[1]


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_ideal_loop_matches_analysis(ideal, mode):
    want = expected(mode)
    assert ideal[f"t0_{mode}"] == pytest.approx(want["t0"], rel=0.01)
    assert ideal[f"pm_{mode}_deg"] == pytest.approx(want["pm_deg"], abs=1.0)
    assert ideal[f"gm_{mode}_db"] == pytest.approx(want["gm_db"], abs=0.5)
    assert ideal[f"fc_{mode}_ghz"] == pytest.approx(want["fc_ghz"], rel=0.02)


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_loop_curves(ideal_run, mode):
    # the curves that the datasheet plots, one file a mode
    folder, _ = ideal_run
    frequency, (magnitude, phase) = read_curve(folder / f"loop_{mode}.txt", vectors=2, span=(F_LOW, F_HIGH))
    gain = loop_gain(mode, frequency)
    assert magnitude == pytest.approx(np.abs(gain), rel=1e-3)
    assert phase == pytest.approx(np.degrees(np.unwrap(np.angle(gain))), abs=0.5)


def test_expected_values_are_the_design_ones():
    # the analysis itself, against numbers worked out when the case was made
    dm, cm = expected("dm"), expected("cm")
    assert dm["t0"] == pytest.approx(4.76, rel=1e-4)
    assert cm["t0"] == pytest.approx(2.0, rel=1e-4)
    assert dm["pm_deg"] == pytest.approx(60.4, abs=0.1)
    assert cm["pm_deg"] == pytest.approx(97.6, abs=0.1)
    assert dm["gm_db"] == pytest.approx(15.86, abs=0.05)
    assert cm["gm_db"] == pytest.approx(28.67, abs=0.05)


def test_modes_are_not_swapped(ideal):
    assert abs(ideal["t0_dm"] - ideal["t0_cm"]) > 1.0
    assert abs(ideal["pm_dm_deg"] - ideal["pm_cm_deg"]) > 10.0
    assert abs(ideal["gm_dm_db"] - ideal["gm_cm_db"]) > 5.0


def test_loop_below_0db_fails(tmp_path):
    run = run_deck("tests/cases/tian_low.sp", tmp_path)
    assert run.returncode != 0
    assert "dm loop gain never reaches 0 dB" in run.output
    assert not (tmp_path / "loop_dm.txt").exists()
    assert "pm_dm_deg" not in run.figures


def test_positive_feedback_fails(tmp_path):
    run = run_deck("tests/cases/tian_positive.sp", tmp_path)
    assert run.returncode != 0
    assert "cm loop is positive feedback" in run.output
    assert "pm_cm_deg" not in run.figures


# LOOPS WITH SEVERAL CROSSINGS
# Values of tests/cases/tian_chain.inc, as each case instantiates it. Both
# halves are the same unilateral chain, so T is H in either mode.
OFF = 1e15
CHAINS = {
    "gain_later": dict(t0=6, pa=10e6, za=100e6, f0=1e9, q=2),
    "gain_first": dict(t0=80, pa=2.5e6, pb=2.5e6, za=35e6, zb=35e6, zr=500e6, f0=700e6, q=1.5, p9=5e9),
    "phase_twice": dict(t0=3, pa=1e6, pb=1e6, pc=1e6, za=20e6, zb=20e6, p9=1e9),
}


def chain_gain(frequency, t0, pa=OFF, pb=OFF, pc=OFF, za=OFF, zb=OFF, zr=OFF, f0=OFF, q=0.5, p9=OFF):
    s = 1j * np.asarray(frequency, dtype=float)
    zeros = (1 + s / za) * (1 + s / zb) * (1 + s / zr)
    poles = (1 + s / pa) * (1 + s / pb) * (1 + s / pc) * (1 + s / (f0 * q) + (s / f0) ** 2) * (1 + s / p9) ** 2
    return t0 * zeros / poles


def every_crossing(gain):
    # phase margins and frequencies at every 0 dB crossing, gain margins at every -180 deg crossing
    frequency = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 200001)
    values = gain(frequency)
    phase = np.degrees(np.unwrap(np.angle(values)))

    def phase_at(f, k):
        return phase[k - 1] + np.degrees(np.angle(gain(f) / values[k - 1]))

    margins, gains = [], []
    above = np.abs(values) > 1
    for k in np.nonzero(above[1:] != above[:-1])[0] + 1:
        f = bisect(lambda x: abs(gain(x)) - 1, frequency[k - 1], frequency[k])
        margins.append((180 + phase_at(f, k), f))
    below = phase <= -180
    for k in np.nonzero(below[1:] != below[:-1])[0] + 1:
        f = bisect(lambda x, k=k: phase_at(x, k) + 180, frequency[k - 1], frequency[k])
        gains.append(-20 * math.log10(abs(gain(f))))
    return margins, gains


def chain_crossings(case):
    return every_crossing(lambda f: chain_gain(f, **CHAINS[case]))


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    runs = {}
    for case in CHAINS:
        run = run_deck(f"tests/cases/tian_{case}.sp", tmp_path_factory.mktemp(case))
        assert run.returncode == 0, run.output
        runs[case] = run.figures
    return runs


def test_crossings_are_the_design_ones():
    # the analysis itself, against numbers worked out when the cases were made
    later, _ = chain_crossings("gain_later")
    assert [round(pm, 1) for pm, _ in later] == [132.2, 136.7, 62.6]
    first, first_gains = chain_crossings("gain_first")
    assert [round(pm, 1) for pm, _ in first] == [90.1, 145.4, 114.5]
    assert [round(gm, 1) for gm in first_gains] == [27.5]
    margins, gains = chain_crossings("phase_twice")
    assert [round(pm, 1) for pm, _ in margins] == [47.4]
    assert [round(gm, 1) for gm in gains] == [11.7, 60.1, 107.9]


@pytest.mark.parametrize("case", ["gain_later", "gain_first"])
@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_worst_phase_margin_over_every_crossing(chains, case, mode):
    margins, _ = chain_crossings(case)
    worst, frequency = min(margins)
    figures = chains[case]
    assert figures[f"crossings_{mode}"] == len(margins) == 3
    # The sweep has 20 points a decade, and its linear phase reads the
    # resonant crossing about 1 deg off.
    assert figures[f"pm_{mode}_deg"] == pytest.approx(worst, abs=1.5)
    assert figures[f"fc_{mode}_ghz"] == pytest.approx(frequency / 1e9, rel=0.02)


def test_worst_crossing_is_not_always_first_or_last():
    later, _ = chain_crossings("gain_later")
    first, _ = chain_crossings("gain_first")
    assert min(later) == later[-1] and later[0][0] - later[-1][0] > 30
    assert min(first) == first[0] and first[-1][0] - first[0][0] > 20


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_worst_gain_margin_over_every_crossing(chains, mode):
    _, gains = chain_crossings("phase_twice")
    figures = chains["phase_twice"]
    assert figures[f"phase_crossings_{mode}"] == len(gains) == 3
    assert figures[f"gm_{mode}_db"] == pytest.approx(min(gains), abs=0.5)
    assert figures[f"gm_{mode}_db"] < gains[1] - 20


def test_single_crossings_of_the_ideal_loop(ideal):
    assert ideal["crossings_dm"] == ideal["crossings_cm"] == 1
    assert ideal["phase_crossings_dm"] == 1
    assert ideal["phase_crossings_cm"] == 0
