import numpy as np
import pytest

from measure import cycles_start, prep, sim
from measure.cycles import acted_corrections, expected_counts, power_window, start_periods
from measure.waveform import MeasureError

PERIOD = 10e-9


def log_lines(count, carries=None, words=None, fines=None, tracks=None):
    carries = carries or [0] * count
    words = words or [0] * count
    fines = fines or [32] * count
    tracks = tracks or [8] * count
    return [dict(time=2050.0 + 1e4 * index + 1.0, word=words[index], fine=fines[index], track=tracks[index],
                 code=0, carry=carries[index], restart=0) for index in range(count)]


# EXPECTED COUNTS

def test_expected_counts_of_the_start_and_the_carries():
    cycles = log_lines(11, carries=[0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0])
    # p = 7: the first two periods count START_P + 16, then p + 16 with the carry flop's start
    # state, then p + 16 + the carry logged on line j - 3
    expected = expected_counts(cycles, 7, 4, 0, 10)
    assert expected == [20, 20, 23, 24, 23, 24, 24, 23, 23, 24]
    expected = expected_counts(cycles, 7, 4, 1, 10)
    assert expected == [20, 20, 24, 24, 23, 24, 24, 23, 23, 24]


def test_expected_counts_keep_start_word_and_base_apart():
    cycles = log_lines(11)
    assert expected_counts(cycles, 7, 2, 0, 3) == [18, 18, 23]
    assert expected_counts(cycles, 2, 7, 0, 3) == [23, 23, 18]


# MEASURED COUNTS

def test_start_periods_count_from_the_release():
    period = 400e-12
    clock = 1e-9 + period * np.arange(400)
    release = 2.3e-9                       # clock edges from 2.6 ns on are counted
    counts = [32, 20, 23, 24]
    divider = []
    edge = 2.6e-9 - period
    for count in counts:
        edge += count * period
        divider.append(edge + 150e-12)     # the divider's output lags its last clock edge
    assert start_periods(clock, release, np.array(divider), 4) == counts


def test_start_periods_need_every_divider_edge():
    clock = 1e-9 + 400e-12 * np.arange(100)
    with pytest.raises(MeasureError, match="only 2 divider edges"):
        start_periods(clock, 2e-9, np.array([15e-9, 24e-9]), 3)


# CORRECTIONS ACTED ON

def test_acted_corrections_take_each_word_with_the_fine_count_it_set():
    # comparison m's word and the fine count it set are on line START_EDGE + m (edge m + 2)
    words = [0, 0, 0, 0, 3, -1, 1, -1, -1, -1, 1, 1]
    fines = [32, 32, 32, 32, 24, 35, 31, 35, 36, 36, 30, 30]
    cycles = log_lines(12, words=words, fines=fines)
    acted, set_fines, right = acted_corrections(cycles, 32, 1 / 64, 9)
    assert acted == [3, -1, 1, -1, -1, -1, 1]
    assert set_fines == [24, 35, 31, 35, 36, 36, 30]
    assert right.tolist() == [True] * 7


def test_acted_corrections_flag_a_wrong_sign():
    words = [0, 0, 0, 0, 3, -1, 1, -1, -1, -1, 1]
    fines = [32, 32, 32, 32, 24, 29, 31, 35, 36, 36, 30]    # -1 lowered the count: wrong
    cycles = log_lines(11, words=words, fines=fines)
    _, _, right = acted_corrections(cycles, 32, 1 / 64, 9)
    assert right.tolist() == [True, False, True, True, True, True, True]


def test_acted_corrections_need_the_last_line():
    with pytest.raises(MeasureError, match="10 log lines"):
        acted_corrections(log_lines(10), 32, 1 / 64, 9)


# POWER WINDOW

def test_power_window_spans_cycles_three_to_ten():
    reference = 2.05e-9 + PERIOD * np.arange(11)
    start, stop = power_window(reference, 3, 10)
    # cycle 1 starts on edge START_EDGE, so cycle 3 starts two periods later and cycle 10 ends
    # ten periods after edge START_EDGE
    assert start == pytest.approx(reference[cycles_start.START_EDGE - 1] + 2 * PERIOD)
    assert stop == pytest.approx(reference[cycles_start.START_EDGE - 1] + 10 * PERIOD)


def test_power_window_needs_the_closing_edge():
    with pytest.raises(MeasureError, match="only 10 reference edges"):
        power_window(2.05e-9 + PERIOD * np.arange(10), 3, 10)


# BAND KEPT FROM THE FIRST TRANSIENT

def test_band_reaches_within_the_tracking_bank():
    # 1.28 MHz a tracking unit, lowering the frequency: 6.7 MHz high needs 5.2 units more
    assert prep.band_reaches(2.40661e9, -1.28e6, 2.3999e9)
    # 8.5 MHz high at 1.15 MHz a unit needs 7.4 more, count 15
    assert prep.band_reaches(2.4084e9, -1.147e6, 2.3999e9)
    # 10 MHz high needs 7.8 more, count 16, the bank's end
    assert not prep.band_reaches(2.4099e9, -1.28e6, 2.3999e9)
    # low bands need fewer units, down to count 1
    assert prep.band_reaches(2.3999e9 - 9e6, -1.28e6, 2.3999e9)
    assert not prep.band_reaches(2.3999e9 - 9.7e6, -1.28e6, 2.3999e9)


# INITIAL SOLUTION

LOG = """Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.26
xdco.fine_sd0                      3.3516e-07
xdiv.hold2                                1.2
vdd#branch                        -0.00159687


No. of Data Rows : 26
Total iterations = 437
"""


def test_initial_solution_reads_node_voltages_only(tmp_path):
    path = tmp_path / "start.log"
    path.write_text(LOG)
    assert cycles_start.initial_solution(path) == {"vdd": 1.26, "xdco.fine_sd0": 3.3516e-07, "xdiv.hold2": 1.2}


def test_initial_solution_missing(tmp_path):
    path = tmp_path / "start.log"
    path.write_text(LOG.replace("Initial Transient Solution", "Transient aborted"))
    with pytest.raises(MeasureError, match="no initial transient solution"):
        cycles_start.initial_solution(path)
    with pytest.raises(MeasureError, match="no initial transient solution"):
        cycles_start.initial_solution(tmp_path / "absent.log")


# BACKGROUND RUNS

class RunRecords:
    def __init__(self):
        self.minutes, self.cpu_seconds, self.points = {"bias_state": 0.5}, {"bias_state": 30.0}, {}


def test_background_result_and_its_runs_come_back():
    def work(sim):
        sim.minutes["dtc_codes"], sim.cpu_seconds["dtc_codes"] = 0.25, 15.0
        return dict(trim=3)

    records = RunRecords()
    wait = sim.in_background(records, work)
    records.minutes["dco_bands"], records.cpu_seconds["dco_bands"] = 0.35, 20.0
    assert wait() == dict(trim=3)
    assert records.minutes == {"bias_state": 0.5, "dco_bands": 0.35, "dtc_codes": 0.25}
    assert records.cpu_seconds["dtc_codes"] == 15.0 and records.cpu_seconds["bias_state"] == 30.0


def test_background_failure_is_raised():
    def work(sim):
        raise MeasureError("dtc_codes: ngspice failed")

    with pytest.raises(MeasureError, match="dtc_codes: ngspice failed"):
        sim.in_background(RunRecords(), work)()
