import sys

import pytest

from ngspice_run import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sample_stats  # noqa: E402


def write_runs(folder, values, figure="vos_mv"):
    for index, value in enumerate(values, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(f"vret_v = 0.27\n{figure} = {value}\n")
    return folder


def test_known_mean_and_sigma(tmp_path):
    # 2, 4, 4, 4, 5, 5, 7, 9: mean 5, sample sigma sqrt(32/7)
    write_runs(tmp_path, [2, 4, 4, 4, 5, 5, 7, 9])
    count, mean, sigma = sample_stats.statistics(sample_stats.collect(tmp_path, "vos_mv"))
    assert count == 8
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx((32 / 7) ** 0.5)


def test_sign_is_kept(tmp_path):
    # a signed spread about -3 must not read as a spread of magnitudes
    write_runs(tmp_path, [-1, -5, -1, -5])
    count, mean, sigma = sample_stats.statistics(sample_stats.collect(tmp_path, "vos_mv"))
    assert mean == pytest.approx(-3.0)
    assert sigma == pytest.approx((16 / 3) ** 0.5)


def test_order_does_not_matter(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = write_runs(tmp_path / "a", [1.0, 8.0, -3.0])
    second = write_runs(tmp_path / "b", [-3.0, 1.0, 8.0])
    assert sample_stats.statistics(sample_stats.collect(first, "vos_mv")) == pytest.approx(
        sample_stats.statistics(sample_stats.collect(second, "vos_mv")))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(sample_stats.StatsError):
        sample_stats.collect(tmp_path / "none", "vos_mv")


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, [1, 2, 3], figure="other")
    with pytest.raises(sample_stats.StatsError):
        sample_stats.collect(tmp_path, "vos_mv")


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, [1, 2, "nan-ish"])
    with pytest.raises(sample_stats.StatsError):
        sample_stats.collect(tmp_path, "vos_mv")


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [1, 2, 3])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(sample_stats.StatsError):
        sample_stats.collect(tmp_path, "vos_mv")


def test_gap_in_samples_fails(tmp_path):
    write_runs(tmp_path, [1, 2, 3])
    (tmp_path / "tt_sample_3").rename(tmp_path / "tt_sample_5")
    with pytest.raises(sample_stats.StatsError):
        sample_stats.collect(tmp_path, "vos_mv")


def test_command_fails_on_bad_input(tmp_path, capsys):
    assert sample_stats.main([str(tmp_path / "none"), "vos_mv"]) == 1
