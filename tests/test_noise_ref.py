import math
import sys

import numpy as np
import pytest

from ngspice_run import ROOT, run_deck

sys.path.insert(0, str(ROOT / "doc"))
from datasheet_plots import read_curve  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
R_IN = 1e3
F_START, F_STOP = 10e6, 1e9
F_POLE = 300e6

# 4kT/R of the input resistor, the whole input noise of both cases
DENSITY_PA = math.sqrt(4 * BOLTZMANN * KELVIN / R_IN) * 1e12


def test_flat_transimpedance(tmp_path):
    run = run_deck("tests/cases/noise_flat.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert run.figures["in_parthz"] == pytest.approx(DENSITY_PA, rel=0.02)
    assert run.figures["in_total_parthz"] == pytest.approx(DENSITY_PA, rel=0.02)
    assert run.figures["in_10meg_parthz"] == pytest.approx(DENSITY_PA, rel=0.02)
    assert run.figures["in_1g_parthz"] == pytest.approx(DENSITY_PA, rel=0.02)


def test_pole_inside_the_band(tmp_path):
    # Output noise falls with the pole while |Zt| is taken at 1 MHz, so the
    # specification's figure reads lower than the input noise itself.
    band = F_STOP - F_START
    shaped = F_POLE * (math.atan(F_STOP / F_POLE) - math.atan(F_START / F_POLE)) / band
    zt_at_1meg = 1 / math.sqrt(1 + (1e6 / F_POLE) ** 2)
    want = DENSITY_PA * math.sqrt(shaped) / zt_at_1meg

    run = run_deck("tests/cases/noise_pole.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert want == pytest.approx(2.502, rel=1e-3)
    assert run.figures["in_parthz"] == pytest.approx(want, rel=0.02)
    assert run.figures["in_total_parthz"] == pytest.approx(DENSITY_PA, rel=0.02)
    assert run.figures["in_parthz"] < 0.8 * run.figures["in_total_parthz"]


def test_densities_at_the_band_edges(tmp_path):
    # output density at each edge over |Zt| at 1 MHz
    zt_at_1meg = 1 / math.sqrt(1 + (1e6 / F_POLE) ** 2)
    want_10meg = DENSITY_PA / math.sqrt(1 + (F_START / F_POLE) ** 2) / zt_at_1meg
    want_1g = DENSITY_PA / math.sqrt(1 + (F_STOP / F_POLE) ** 2) / zt_at_1meg

    run = run_deck("tests/cases/noise_pole.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert want_1g == pytest.approx(1.1699, rel=1e-3)
    assert run.figures["in_10meg_parthz"] == pytest.approx(want_10meg, rel=0.01)
    assert run.figures["in_1g_parthz"] == pytest.approx(want_1g, rel=0.01)


def test_density_curve(tmp_path):
    # the curve that the datasheet plots, point by point over the band
    zt_at_1meg = 1 / math.sqrt(1 + (1e6 / F_POLE) ** 2)
    run = run_deck("tests/cases/noise_pole.sp", tmp_path)
    assert run.returncode == 0, run.output
    frequency, (density,) = read_curve(tmp_path / "noise_density.txt", span=(F_START, F_STOP))
    want = DENSITY_PA / np.sqrt(1 + (frequency / F_POLE) ** 2) / zt_at_1meg
    assert len(frequency) == 201
    assert density == pytest.approx(want, rel=0.01)
    assert density[0] == pytest.approx(run.figures["in_10meg_parthz"], rel=1e-4)
    assert density[-1] == pytest.approx(run.figures["in_1g_parthz"], rel=1e-4)


def test_missing_noise_run_fails(tmp_path):
    run = run_deck("tests/cases/noise_missing.sp", tmp_path)
    assert run.returncode != 0
    assert "needs one noise run" in run.output
    assert not (tmp_path / "noise_density.txt").exists()
    assert "in_parthz" not in run.figures
    assert "in_1g_parthz" not in run.figures


def test_wrong_band_fails(tmp_path):
    run = run_deck("tests/cases/noise_band.sp", tmp_path)
    assert run.returncode != 0
    assert "not 10 MHz" in run.output
    assert "in_parthz" not in run.figures
