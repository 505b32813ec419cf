import numpy as np
import pytest

from measure import loop_check
from measure.waveform import MeasureError


def test_locked_judges_only_the_window():
    words = [31] * 136 + [1, -1] * 32
    assert loop_check.locked(words, 64) == 1
    assert loop_check.locked(words[:-1] + [3], 64) == 0
    assert loop_check.locked(words[:-1] + [-3], 64) == 0


def test_locked_needs_the_whole_window():
    with pytest.raises(MeasureError):
        loop_check.locked([1] * 10, 64)


def test_settling_cycles_counts_to_the_last_large_word():
    assert loop_check.settling_cycles([31, 17, 5, 1, 3, -1, 1]) == 5
    assert loop_check.settling_cycles([1, -1, 1]) == 0


def test_divider_counts_of_a_known_train():
    period = 1 / 2.4e9
    clock = np.arange(200) * period + 0.1 * period
    divider = clock[[5, 28, 52, 75, 99]] + 20e-12
    assert list(loop_check.divider_counts(clock, divider)) == [23, 24, 23, 24]


def test_divider_counts_reject_swapped_edges():
    with pytest.raises(MeasureError, match="order"):
        loop_check.divider_counts(np.arange(100.0), [50.5, 20.5])


def test_corrections_of_the_right_and_wrong_sign():
    words = [3, 3, -1, 1, 0]
    integral = 32.0
    fine = [32]
    for word in words[:-1]:
        integral -= word / 16
        fine.append(round(integral - 2.5 * word))
    right = loop_check.corrections_right(words, fine, [8] * 5, 32, 1 / 16)
    assert right.tolist() == [True, True, True, True]
    flipped = [32] + [round(32 + 2.5 * word) for word in words[:-1]]
    wrong = loop_check.corrections_right(words, flipped, [8] * 5, 32, 1 / 16)
    assert wrong.tolist() == [False, False, False, False]


def test_corrections_follow_a_tracking_step():
    # the integral crosses 48, so tracking steps up and fine drops by 32
    words = [-31, 0]
    after = round(48 + 31 / 16 - 32 + 2.5 * 31)
    assert loop_check.corrections_right(words, [48, after], [8, 9], 48, 1 / 16).tolist() == [True]
    # the same count without the tracking step would read as a wrong sign
    assert loop_check.corrections_right(words, [48, 40], [8, 8], 48, 1 / 16).tolist() == [False]


def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 5e-3, 15e-3)
    assert loop_check.average_power_mw(time, current, np.full_like(time, 1.2), 0, 100e-9) == pytest.approx(12.0, rel=1e-2)
    assert loop_check.average_power_mw(time, current, np.full_like(time, 1.2), 60e-9, 100e-9) == pytest.approx(18.0)


def test_average_power_window_outside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        loop_check.average_power_mw(time, time, time, 5e-9, 20e-9)


def test_cycle_log_round_trip(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("ref 2000.000 0 32 8 0 0 1\ndiv 2500.5\nref 12000.000 -3 33 8 209 1 0\n")
    cycles, edges = loop_check.read_cycle_log(path)
    assert [cycle["word"] for cycle in cycles] == [0, -3]
    assert cycles[1]["code"] == 209 and cycles[1]["carry"] == 1
    assert list(edges) == [2500.5]


def test_cycle_log_garbled(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("ref 2000.000 0 32 8 0 0 1\nref 12000 x 33 8 209 1 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        loop_check.read_cycle_log(path)


def test_cycle_log_missing(tmp_path):
    with pytest.raises(MeasureError):
        loop_check.read_cycle_log(tmp_path / "none.txt")


def test_points_per_cycle_of_a_known_grid():
    period = 10e-9
    # 5 points in the first cycle, 20 in the second, 2 in the third
    time = np.concatenate([[0.0], 2.1e-9 + np.arange(5) * 2e-9, 12.1e-9 + np.arange(20) * 0.49e-9,
                           22.1e-9 + np.arange(2) * 5e-9, [33e-9]])
    assert list(loop_check.points_per_cycle(time, 2e-9, period, 3)) == [5, 20, 2]


def test_points_per_cycle_needs_the_whole_run():
    with pytest.raises(MeasureError, match="ends"):
        loop_check.points_per_cycle(np.linspace(0, 25e-9, 50), 2e-9, 10e-9, 3)
    with pytest.raises(MeasureError, match="order"):
        loop_check.points_per_cycle(np.array([0.0, 5e-9, 4e-9]), 0.0, 1e-9, 1)


def test_start_error_late_and_early():
    period = 10e-9
    release = 42.05e-9
    ref_d = release + period * np.arange(6) + 1.4e-9
    late = release + np.arange(1, 6) * period + 1.45e-9
    # the third divider edge meets ref_d 50 ps late, and in the other direction 30 ps early
    assert loop_check.start_error(ref_d, late, release, 3, period) == pytest.approx(50e-12, abs=1e-15)
    early = late - 80e-12
    assert loop_check.start_error(ref_d, early, release, 3, period) == pytest.approx(-30e-12, abs=1e-15)


def test_start_error_needs_its_edges():
    period = 10e-9
    with pytest.raises(MeasureError, match="ref_d"):
        loop_check.start_error([1e-9], [1e-9, 2e-9, 3e-9], 0.0, 3, period)
    with pytest.raises(MeasureError, match="divider"):
        loop_check.start_error([31.4e-9], [11e-9], 0.0, 3, period)
