from pathlib import Path

import numpy as np
import pytest

from sandbar.waveform import MeasureError, crossings, period_means, read

CASES = Path(__file__).parent / "cases"


def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 0 0.1 0 0.2\n 1e-9 0.3 1e-9 0.4\n")
    time, waves = read(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(waves["a"]) == [0.1, 0.3]
    assert list(waves["b"]) == [0.2, 0.4]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "backwards.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read(CASES / name, ["a", "b"])


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(time, values, 0.5, True)) == [0.5, 2.5]
    assert list(crossings(time, values, 0.5, False)) == [1.5, 3.5]


def test_period_means_remove_the_ripple_and_keep_a_ramp():
    time = np.linspace(0, 1e-6, 8001)
    values = 0.3 + 2e5 * time + 0.05 * np.sin(2 * np.pi * 8e6 * time)
    means = period_means(time, values, 0.0, 8, 125e-9)
    centres = 125e-9 * (np.arange(8) + 0.5)
    assert means == pytest.approx(0.3 + 2e5 * centres, abs=1e-6)


def test_period_means_outside_the_run_fail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        period_means(time, time, 0.0, 9, 125e-9)
    with pytest.raises(MeasureError):
        period_means(time, time, -1e-9, 2, 125e-9)
