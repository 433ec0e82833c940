import math

from ngspice_run import ROOT, run_deck

CASES = ROOT / "tests" / "cases"


def run_case(name, tmp_path):
    return run_deck(CASES / name, tmp_path)


def test_lower_corner_and_bandwidth_of_a_band_pass(tmp_path):
    run = run_case("lowcorner_band.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert math.isclose(run.figures["f_low_hz"], 10e3, rel_tol=0.02)
    assert math.isclose(run.figures["bw_hz"], 100e6, rel_tol=0.02)
    assert abs(run.figures["zt_1m"]) < 0.01
    assert abs(run.figures["peak_low_db"]) < 0.01


def test_peaking_below_1mhz(tmp_path):
    # a Q of 2 peaks by 20*log10(Q/sqrt(1 - 1/(4*Q*Q))) = 6.30 dB; 20 points a
    # decade find the top within 0.2 dB
    run = run_case("lowcorner_peak.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert math.isclose(run.figures["peak_low_db"], 6.30, abs_tol=0.2)


def test_missing_output_gives_no_corner(tmp_path):
    run = run_case("lowcorner_missing.sp", tmp_path)
    assert "f_low_hz" not in run.figures


def test_sense_loop_margin_known_answer(tmp_path):
    # T = w0/s / (1 + s/p) with w0 = 1e6 rad/s and p at 1 MHz: crossover at
    # 0.9876e6 rad/s, margin 90 - atan(0.9876e6/2pi/1e6) = 81.07 deg
    run = run_case("sense_loop.sp", tmp_path)
    assert run.returncode == 0, run.output
    assert math.isclose(run.figures["pm_sense"], 81.07, abs_tol=0.5)


def test_sense_loop_positive_feedback_reads_no_margin(tmp_path):
    run = run_case("sense_loop_positive.sp", tmp_path)
    figure = run.figures.get("pm_sense")
    assert figure is None or figure < 45
