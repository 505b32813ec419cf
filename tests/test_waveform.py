import numpy as np
import pytest

from measure.waveform import MeasureError, crossings, read_wrdata


def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_of_a_sine_give_its_period():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 2.44e9 * time)
    rises = crossings(time, value, 0.6, "rise")
    assert np.mean(np.diff(rises)) == pytest.approx(1 / 2.44e9, rel=1e-4)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, (first, second) = read_wrdata(path, 2)
    assert list(time) == [0, 1, 2]
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.dat", 1)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1\n1 nonsense\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_wrdata(path, 1)


def test_read_wrdata_wrong_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 1)
