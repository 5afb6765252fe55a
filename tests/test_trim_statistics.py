import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sweeps"))
import trim_statistics  # noqa: E402
from record import RecordError  # noqa: E402


def test_statistics_known():
    mean, sigma, worst, within = trim_statistics.statistics([-0.5, 0.5, 1.5, -1.5])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert abs(worst) == pytest.approx(1.5)
    assert within == pytest.approx(0.5)


@pytest.mark.parametrize("values, expected", [([0.2, -0.9, 0.4], -0.9), ([0.9, -0.2, 0.4], 0.9)])
def test_statistics_worst_in_both_orders(values, expected):
    assert trim_statistics.statistics(values)[2] == expected


def test_statistics_rejects_nan():
    with pytest.raises(RecordError):
        trim_statistics.statistics([0.1, float("nan")])


def test_histogram_counts_every_sample():
    values = [-2.0, -0.3, -0.1, 0.0, 0.1, 0.3, 2.0]
    rows = trim_statistics.histogram(values)
    assert sum(int(count) for _, count in rows) == len(values)
    assert rows[0] == ["below -1.50", "1"]
    assert rows[-1] == ["+1.50 and above", "1"]
    assert dict(rows)["+0.00 to +0.25"] == "2"


def test_parse_trimmed():
    rows = trim_statistics.parse_trimmed("parameters 1\ntrimmed 1 -2.0 33\ntrimmed 0 4.3 28\n", 2)
    assert rows == [(4.3, 28), (-2.0, 33)]


@pytest.mark.parametrize("text", ["trimmed 0 4.3 28\n", "trimmed 0 4.3\ntrimmed 1 1.0 30\n", ""])
def test_parse_trimmed_missing_or_garbled_fails(text):
    with pytest.raises((RecordError, ValueError)):
        trim_statistics.parse_trimmed(text, 2)


def test_untrimmed_sigma(tmp_path):
    path = tmp_path / "offset.rst"
    path.write_text("The trip point has a standard deviation of 5.86 mV over 100 fixed-seed mismatch samples.\n")
    assert trim_statistics.untrimmed_sigma(path) == (5.86, 100)
    path.write_text("no figure here\n")
    with pytest.raises(RecordError):
        trim_statistics.untrimmed_sigma(path)
    with pytest.raises(RecordError):
        trim_statistics.untrimmed_sigma(tmp_path / "missing.rst")


def test_parameters_checked():
    trim_statistics.check_parameters("parameters 0.610000 1.081000\n", [0.61, 1.081])
    with pytest.raises(RecordError):
        trim_statistics.check_parameters("parameters 0.610000 1.081000\n", [0.61, 2.162])
    with pytest.raises(RecordError):
        trim_statistics.check_parameters("trimmed 0 1 32\n", [0.61, 1.081])


def test_model_figures_missing_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trip32_mv = 0.6\nstep_mv = 1.08\n")
    with pytest.raises(RecordError):
        trim_statistics.model_figures(path)
