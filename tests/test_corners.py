import importlib.util
import pathlib

import pytest

from benches import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/corners"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "docs/plots/plot_datasheet.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_figure_is_read_at_the_corner_asked():
    assert corners.read_figure(CASES / "energy_values.csv", "energy", "ff_hot", "pJ") == pytest.approx(0.961067)
    assert corners.read_figure(CASES / "access_values.csv", "access_time", "ss_cold", "ns") == pytest.approx(1.31)


@pytest.mark.parametrize("name, row, corner, unit", [
    ("missing_values.csv", "energy", "ff_hot", "pJ"),
    ("garbled_values.csv", "energy", "ff_hot", "pJ"),
    ("nan_values.csv", "standby", "ff_hot", "uA"),
    ("text_values.csv", "standby", "ff_hot", "uA"),
    ("energy_values.csv", "energy", "tt", "pJ"),       # taken at another corner
    ("energy_values.csv", "standby", "ff_hot", "uA"),  # no such row
    ("energy_values.csv", "energy", "ff_hot", "fJ"),   # another unit
])
def test_missing_or_garbled_figure_fails(name, row, corner, unit):
    with pytest.raises(corners.FigureError):
        corners.read_figure(CASES / name, row, corner, unit)


def test_every_corner_of_the_limits_is_run():
    assert [entry["name"] for entry in corners.corners()] == list(plots.CORNERS)


def test_record_table_keeps_a_failed_figure_as_none():
    figures = plots.corner_figures(CASES / "energy_record.md")
    assert figures["ff_hot"] == {"energy": pytest.approx(0.912), "standby": pytest.approx(0.5), "access": pytest.approx(0.52)}
    assert figures["sf_hot"]["standby"] is None


@pytest.mark.parametrize("name", ["garbled_record.md", "short_record.md", "no_such_record.md"])
def test_garbled_or_short_record_fails(name):
    with pytest.raises(plots.InputError):
        plots.corner_figures(CASES / name)


def test_crossing_access_times():
    assert plots.crossing_access(CASES / "crossings_record.md") == {"ss_cold_high": 0.76, "ss_hot_low": 1.30}


def test_failed_crossing_run_fails():
    with pytest.raises(plots.InputError):
        plots.crossing_access(CASES / "crossings_failed.md")


def test_ci_minimum_from_the_results_table():
    assert plots.ci_minimum("margin_0", CASES / "readme_results.md") == (510.9, "fs_cold")
    with pytest.raises(plots.InputError):
        plots.ci_minimum("margin_1", CASES / "readme_results.md")
    with pytest.raises(plots.InputError):
        plots.ci_minimum("energy", CASES / "readme_results.md")


def test_margin_samples_and_histogram():
    values = plots.margin_samples(CASES / "margin_values.csv", "margin_0", "fs_cold")
    assert values == {1: 516.45, 2: 514.21, 3: 532.83}
    bins = plots.histogram(list(values.values()))
    assert bins[0][:2] == (514.0, 516.0) and bins[-1][:2] == (532.0, 534.0)
    assert [count for _, _, count in bins if count] == [1, 1, 1]
    assert sum(count for _, _, count in bins) == 3


@pytest.mark.parametrize("name, corner", [
    ("margin_garbled.csv", "fs_cold"),
    ("margin_values.csv", "sf_hot"),
    ("no_such_values.csv", "fs_cold"),
])
def test_margin_samples_missing_or_garbled_fail(name, corner):
    with pytest.raises(plots.InputError):
        plots.margin_samples(CASES / name, "margin_0", corner)


def test_mismatch_corners_from_the_record():
    found, samples, date = plots.mismatch_corners(CASES / "mismatch_record.md")
    assert found == {"margin_0": "fs_cold", "margin_1": "sf_hot"} and samples == 100 and date == "2026-12-24"
