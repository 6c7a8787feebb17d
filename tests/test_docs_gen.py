"""Known answers (worked by hand: sample sigma with n - 1) of the datasheet's table (meas/datasheet.py) and the plots' refusal of a run
folder without its records (meas/plots.py)."""
import shutil

import pytest

from meas import datasheet, plots

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "spec" / "values.csv")
    return tmp_path


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_corner_row_min_typ_max(run):
    cells = [c.strip() for c in row(datasheet.table("signoff/correlator.toml", run),
                                    "response").split("|")]
    assert cells[2:6] == [">= 10", "12.72", "15.15", "15.65"]
    assert cells[7] == "tt, ss_cold, ff_hot"


def test_3sigma_row_typical_is_the_mean(run):
    cells = [c.strip() for c in row(datasheet.table("signoff/correlator.toml", run),
                                    "feedthrough").split("|")]
    assert cells[3:6] == ["-10.02", "1.401", "12.83"]


def test_sample_row_mean_and_sigma(run):
    line = row(datasheet.table("signoff/correlator.toml", run), "response_samples")
    assert "| 14.18 | 14.82 | 15.34 |" in line and "3 samples (sigma 0.5886)" in line


def test_row_without_value_is_printed_as_such(run):
    assert "no value" in row(datasheet.table("signoff/correlator.toml", run), "s11")


def test_row_conditions_follow_the_view(run):
    text = datasheet.table("signoff/correlator.toml", run)
    assert row(text, "back_to_back").endswith(
        "| extracted (core drawn; amp and bias schematic); VREF ideal; with VREF from 100 ohm a "
        "short capture right after a long one misses the 1% bar at ff_hot |")
    assert "; corr_term and corr_mult without corr_top's route estimates |" in row(text, "pin_shunt")
    assert row(text, "response").endswith("| extracted (core drawn; amp and bias schematic) |")


def test_missing_values_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.table("signoff/correlator.toml", tmp_path)


def test_plots_refuse_a_run_without_records(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main(["plots", "plots", str(tmp_path), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
    assert plots.main(["plots", "touchstone", str(tmp_path), str(tmp_path / "ts")]) == 1
