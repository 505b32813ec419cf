import numpy as np
import pytest

from measure import cycles_start
from measure.cycles import comparisons
from measure.waveform import MeasureError

PERIOD = 10e-9


def reference_edges(count):
    return 2.05e-9 + PERIOD * np.arange(count)


def log_lines(reference, restart_high_lines=0):
    return [dict(time=1e12 * edge + 1.0, word=0, fine=32, track=8, code=0, carry=0,
                 restart=int(index < restart_high_lines)) for index, edge in enumerate(reference)]


def test_comparisons_pair_divider_edge_with_its_reference_edge():
    reference = reference_edges(9)
    errors = [25e-12, -40e-12, 3e-12]
    ref_d = reference + 1.4e-9
    divider = np.array([ref_d[cycles_start.START_EDGE + j] + errors[j] for j in range(3)])
    early = np.array([reference[cycles_start.START_EDGE - 1] - 1e-9])    # before the divider starts
    edges = dict(ref=reference, ref_d=ref_d, div=np.concatenate([early, divider]))
    pairs = comparisons(log_lines(reference), edges, 3)
    assert [round(1e12 * (d - r), 6) for d, r, _ in pairs] == [25.0, -40.0, 3.0]
    assert [e for _, _, e in pairs] == list(reference[cycles_start.START_EDGE:cycles_start.START_EDGE + 3])


def test_comparisons_need_one_ref_d_edge():
    reference = reference_edges(9)
    ref_d = np.sort(np.concatenate([reference + 1.4e-9, [reference[cycles_start.START_EDGE + 2] + 2e-9]]))
    divider = reference[cycles_start.START_EDGE:cycles_start.START_EDGE + 3] + 1.4e-9
    with pytest.raises(MeasureError, match="single ref_d"):
        comparisons(log_lines(reference), dict(ref=reference, ref_d=ref_d, div=divider), 3)


def test_start_sequence_is_checked():
    reference = reference_edges(9)
    edges = dict(ref=reference, ref_d=reference + 1.4e-9, div=reference[cycles_start.START_EDGE:cycles_start.START_EDGE + 3] + 1.4e-9)
    with pytest.raises(MeasureError, match="restart reads high on log line 0"):
        comparisons(log_lines(reference, restart_high_lines=1), edges, 3)
    shifted = log_lines(reference)
    shifted[3]["time"] += 50.0
    with pytest.raises(MeasureError, match="do not follow"):
        comparisons(shifted, edges, 3)


def test_too_few_divider_edges():
    reference = reference_edges(9)
    edges = dict(ref=reference, ref_d=reference + 1.4e-9, div=reference[cycles_start.START_EDGE:cycles_start.START_EDGE + 2] + 1.4e-9)
    with pytest.raises(MeasureError, match="only 2 divider edges"):
        comparisons(log_lines(reference), edges, 3)


def test_presets_split_the_offset_between_tracking_and_fine():
    dco = dict(track=8, centre_hz=2.400e9, fine_hz=-120e3, track_hz=-1.8e6)
    # 4.5 MHz below the centre: 2 tracking units up (-3.6 MHz) and 0.9 MHz more on fine
    assert cycles_start.loop_presets(dict(dco=dco, target=2.3955e9)) == (10, 40)
    # above the centre the banks go the other way
    assert cycles_start.loop_presets(dict(dco=dco, target=2.4045e9)) == (6, 24)
    assert cycles_start.loop_presets(dict(dco=dco, target=2.400e9)) == (8, 32)
    # the tracking bank ends at 0 and 16, and fine stays inside the filter's window
    assert cycles_start.loop_presets(dict(dco=dco, target=2.500e9)) == (0, 16)
    assert cycles_start.loop_presets(dict(dco=dco, target=2.300e9)) == (16, 48)


def test_kick_shift_counts_from_the_divider_start():
    period = 400e-12
    clock = 5e-9 + period * np.arange(100) + 100e-12    # first edge after the start at 5.1 ns
    start = dict(clock=clock, release=5.0e-9, late=100e-12, early=300e-12, delay=200e-12, period=period)
    # edge 33 after the start, at 5.1 + 32 * 0.4 = 17.9 ns, plus the delay
    shift, error = cycles_start.kick_shift(start, 18.1e-9 + 50e-12, 33, 0)
    assert abs(shift - 50e-12) < 2e-12 and abs(error) < 2e-12
    # a shift of -180 ps puts the first edge before the start, so the divider counts one edge later
    shift, error = cycles_start.kick_shift(start, 18.1e-9 - 180e-12 + 400e-12, 33, 0)
    assert abs(shift + 180e-12) < 2e-12 and abs(error) < 2e-12
    # the first period's count and the later periods add up
    shift, error = cycles_start.kick_shift(start, 18.1e-9 + 50e-12 - 10 * period, 23, 0)
    assert abs(shift - 50e-12) < 2e-12 and abs(error) < 2e-12
    shift, error = cycles_start.kick_shift(start, 18.1e-9 + 50e-12 + 47 * period, 23, 57)
    assert abs(shift - 50e-12) < 2e-12 and abs(error) < 2e-12
    # a target out of reach leaves the error of the nearest shift
    shift, error = cycles_start.kick_shift(start, 18.1e-9 + 2e-9, 33, 46)
    assert error > 0


def test_kick_shift_keeps_an_edge_counted_that_the_start_run_counted():
    period = 400e-12
    clock = 5e-9 + period * np.arange(100) + 10e-12    # the start run counted an edge 10 ps after the start
    start = dict(clock=clock, release=5.0e-9, late=10e-12, early=390e-12, delay=200e-12, period=period)
    # a target 15 ps later moves that edge to 25 ps after the start, inside the margin but on
    # the side the start run showed counted
    edge = 5.01e-9 + 32 * period + 200e-12
    shift, error = cycles_start.kick_shift(start, edge + 15e-12, 33, 0)
    assert abs(shift - 15e-12) < 2e-12 and abs(error) < 2e-12
    # moving it 5 ps earlier brings it nearer the start than the start run saw, so the shift
    # stops where the start run had it
    shift, error = cycles_start.kick_shift(start, edge - 5e-12, 33, 0)
    assert abs(shift) < 1e-12 and abs(error - 5e-12) < 1e-12


def test_kick_shift_keeps_edges_clear_of_a_moved_start():
    # The deck's threshold lies 120 ps later than the start run's; edges within 15 ps of it are
    # not taken, so a target that needs one there ends at the margin.
    period = 400e-12
    clock = 5e-9 + period * np.arange(100) + 100e-12
    start = dict(clock=clock, release=5.0e-9 + 120e-12, late=100e-12, early=300e-12, delay=200e-12, period=period)
    edge = 5.1e-9 + 32 * period + 200e-12
    shift, error = cycles_start.kick_shift(start, edge + 25e-12, 33, 0)
    assert abs(shift - 35e-12) < 2e-12 and abs(error - 10e-12) < 2e-12
    shift, error = cycles_start.kick_shift(start, edge + 60e-12, 33, 0)
    assert abs(shift - 60e-12) < 2e-12 and abs(error) < 2e-12


def test_kick_shift_runs_on_past_the_start_run():
    # Only 20 DCO edges follow the start; edge 33 comes 13 periods after the last of them.
    period = 400e-12
    clock = 5e-9 + period * np.arange(20) + 100e-12
    start = dict(clock=clock, release=5.0e-9, late=100e-12, early=300e-12, delay=200e-12, period=period)
    shift, error = cycles_start.kick_shift(start, 18.1e-9 + 50e-12, 33, 0)
    assert abs(shift - 50e-12) < 2e-12 and abs(error) < 2e-12
