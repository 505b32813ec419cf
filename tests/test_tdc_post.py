import numpy as np
import pytest

from measure import tdc_post
from measure.waveform import MeasureError

PERIOD = 10e-9
FIRST = 300e-9
EDGE = 40e-12
HIGH = 1.2


def ideal_count(dt, step):
    return np.minimum(np.floor(np.abs(np.asarray(dt)) / step), 15).astype(int)


def pulse_corners(rises):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, HIGH), (rise + PERIOD / 2, HIGH), (rise + PERIOD / 2 + EDGE, 0.0)]
    return corners


def write_sweep(folder, dt, count, sign, held=(7, 15), drift=0.0, current_change=0.0):
    """Bench files for a sweep: input edges, and a thermometer and sign that switch 1 ns after each comparison.

    The sweep is preceded by comparisons inside the restart hold, whose outputs read the codes in held.
    """
    held = list(held)
    dt = np.concatenate([np.full(len(held), -5e-12), np.asarray(dt, dtype=float)])
    count = np.concatenate([held, count])
    sign = np.concatenate([np.zeros(len(held), dtype=int), sign])
    t_ref = FIRST + PERIOD * np.arange(len(dt))
    t_div = t_ref + dt
    ref_corners = pulse_corners(t_ref)
    div_corners = pulse_corners(t_div)
    time = np.unique(np.concatenate([[c[0] for c in ref_corners], [c[0] for c in div_corners]]))
    ref_d = np.interp(time, *zip(*ref_corners))
    div_o = np.interp(time, *zip(*div_corners))
    np.savetxt(folder / "tdc_inputs.dat", np.column_stack([time, ref_d, time, div_o]))

    grid = np.arange(0, t_ref[-1] + PERIOD, 0.1e-9)
    decided = np.maximum(t_ref, t_div) + 1e-9
    index = np.searchsorted(decided, grid, side="right") - 1
    columns = []
    for stage in range(14, -1, -1):
        bit = np.where(index >= 0, np.asarray(count)[np.maximum(index, 0)] > stage, False)
        columns += [grid, HIGH * bit]
    bit = np.where(index >= 0, np.asarray(sign)[np.maximum(index, 0)] > 0, False)
    columns += [grid, HIGH * bit]
    np.savetxt(folder / "tdc_outputs.dat", np.column_stack(columns))
    ramp = (grid - t_ref[2]) / (t_ref[-1] - t_ref[2])
    pin = 0.6 + drift * ramp
    current = 20e-6 * (1 + current_change * ramp)
    np.savetxt(folder / "tdc_bias.dat", np.column_stack([grid, pin, grid, 0.7 + 0 * grid, grid, current]))


def sweep(step, start=-198.75e-12, stop=200e-12, spacing=2.5e-12):
    dt = np.arange(start, stop, spacing)
    return dt, ideal_count(dt, step), (dt > 0).astype(int)


def test_transitions_of_an_ideal_thermometer():
    dt = 0.25e-12 + 0.5e-12 * np.arange(400)
    points = tdc_post.transitions(dt, ideal_count(dt, 11.5e-12))
    assert points == pytest.approx(11.5e-12 * np.arange(1, 16), abs=1e-18)
    step, span = tdc_post.step_and_range(points)
    assert step == pytest.approx(11.5e-12, abs=1e-18)
    assert span == pytest.approx(172.5e-12, abs=1e-18)


def test_step_of_twice_the_size():
    dt = 0.25e-12 + 0.5e-12 * np.arange(800)
    step, span = tdc_post.step_and_range(tdc_post.transitions(dt, ideal_count(dt, 23e-12)))
    assert step == pytest.approx(23e-12, abs=1e-18)
    assert span == pytest.approx(345e-12, abs=1e-18)


def test_offset_leaves_step_and_range():
    dt = 0.25e-12 + 0.5e-12 * np.arange(400)
    count = ideal_count(dt - 4e-12, 11.5e-12)
    points = tdc_post.transitions(dt, count)
    step, span = tdc_post.step_and_range(points)
    assert step == pytest.approx(11.5e-12, abs=1e-18)
    assert span == pytest.approx(172.5e-12, abs=1e-18)
    assert points[0] - step == pytest.approx(4e-12, abs=1e-18)


def test_missing_code_is_counted():
    count = np.array([0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14, 15])
    assert tdc_post.missing_codes(count) == 1
    assert tdc_post.missing_codes(np.arange(16)) == 0
    assert tdc_post.missing_codes(np.array([0, 15])) == 14


def test_missing_code_transition_takes_the_next():
    dt = np.arange(1, 18) * 10e-12
    count = np.array([0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14, 15, 15, 15])
    points = tdc_post.transitions(dt, count)
    assert points[6] == points[7] == pytest.approx(75e-12)


def test_word_is_mid_riser():
    step = 11.5e-12
    for dt, expected in ((3e-12, 1), (-3e-12, -1), (13e-12, 3), (-13e-12, -3)):
        count = ideal_count(dt, step)
        sign = 1 if dt > 0 else 0
        assert tdc_post.words(sign, count) == expected


def test_word_sign_swap_is_caught():
    assert tdc_post.words(0, 1) == -3
    assert tdc_post.words(1, 1) == 3
    dt = np.array([-13e-12, -3e-12, 3e-12, 13e-12])
    swapped = tdc_post.words(np.array([1, 1, 0, 0]), np.array([1, 0, 0, 1]))
    with pytest.raises(MeasureError, match="negative to positive"):
        tdc_post.word_zero(dt, swapped)


def test_word_zero():
    dt = np.array([-13.75e-12, -3.75e-12, -1.25e-12, 1.25e-12, 3.75e-12])
    word = tdc_post.words(dt > 0, ideal_count(dt, 11.5e-12))
    assert tdc_post.word_zero(dt, word) == pytest.approx(0.0, abs=1e-18)
    late = tdc_post.words(dt > 2e-12, ideal_count(dt, 11.5e-12))
    assert tdc_post.word_zero(dt, late) == pytest.approx(2.5e-12)


def test_sign_errors_count_both_sides():
    dt = np.array([-13e-12, -3e-12, 3e-12, 13e-12])
    assert tdc_post.sign_errors(dt, np.array([-3, -1, 1, 3])) == 0
    assert tdc_post.sign_errors(dt, np.array([-3, 1, 1, 3])) == 1
    assert tdc_post.sign_errors(dt, np.array([-3, -1, -1, 3])) == 1


def test_word_that_changes_sign_twice_raises():
    dt = np.array([-5e-12, -2e-12, 2e-12, 5e-12])
    with pytest.raises(MeasureError, match="changes sign"):
        tdc_post.word_zero(dt, np.array([-1, 1, -1, 1]))


def test_bubble_is_counted_by_its_ones():
    thermometer = np.array([[1, 1, 0, 1, 0, 0], [1, 1, 1, 0, 0, 0], [0, 1, 0, 0, 0, 0]])
    count, bubbles = tdc_post.count_and_bubbles(thermometer)
    assert list(count) == [3, 3, 1]
    assert bubbles == 2


def test_count_never_reaching_full_scale_raises():
    dt = np.arange(1, 68) * 2.5e-12
    with pytest.raises(MeasureError, match="never reaches 15"):
        tdc_post.transitions(dt, ideal_count(dt, 11.5e-12))


def test_sweep_from_bench_files(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    figures, measured_dt, measured_count, _, _ = tdc_post.measure(str(tmp_path))
    assert measured_dt == pytest.approx(dt, abs=1e-15)
    assert list(measured_count) == list(count)
    assert figures["step_ps"] == pytest.approx(11.5, abs=0.2)
    assert figures["range_ps"] == pytest.approx(172.5, abs=3)
    assert figures["missing_codes"] == 0
    assert figures["bubbles"] == 0
    assert figures["word_zero_ps"] == pytest.approx(0.0, abs=1.3)
    assert figures["sign_errors"] == 0


def test_sweep_with_swapped_inputs_moves_the_word(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, 1 - sign)
    figures = tdc_post.measure(str(tmp_path))[0]
    assert figures["sign_errors"] == len(dt)
    assert "word_zero_ps" not in figures


def test_sweep_with_a_missing_code(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    count = np.where(count == 9, 10, count)
    write_sweep(tmp_path, dt, count, sign)
    figures = tdc_post.measure(str(tmp_path))[0]
    assert figures["missing_codes"] == 1


def test_missing_outputs_raise(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    (tmp_path / "tdc_outputs.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        tdc_post.measure(str(tmp_path))


def test_garbled_inputs_raise(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    (tmp_path / "tdc_inputs.dat").write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        tdc_post.measure(str(tmp_path))


def test_undecided_output_raises(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    data = np.loadtxt(tmp_path / "tdc_outputs.dat")
    data[:, 1] = 0.6
    np.savetxt(tmp_path / "tdc_outputs.dat", data)
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        tdc_post.measure(str(tmp_path))


def test_short_outputs_raise(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    data = np.loadtxt(tmp_path / "tdc_outputs.dat")
    np.savetxt(tmp_path / "tdc_outputs.dat", data[: len(data) // 2])
    with pytest.raises(MeasureError, match="before the last sample"):
        tdc_post.measure(str(tmp_path))


def test_unpaired_edge_raises(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    dt[5] = 3e-9
    write_sweep(tmp_path, dt, count, sign)
    with pytest.raises(MeasureError):
        tdc_post.measure(str(tmp_path))


def test_hold_comparisons_are_not_read(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign, held=(15, 15))
    figures, measured_dt, measured_count, _, _ = tdc_post.measure(str(tmp_path))
    assert len(measured_dt) == len(dt)
    assert list(measured_count) == list(count)
    assert figures["missing_codes"] == 0


def test_time_points_per_comparison():
    t_ref = 300e-9 + 5e-9 * np.arange(12)
    idle = np.arange(0, t_ref[0] - 2.5e-9, 0.5e-9)
    busy = np.concatenate([t_ref[2:, None] - 2.5e-9 + np.linspace(0, 5e-9, 40, endpoint=False)[None, :]]).ravel()
    per_comparison, per_idle = tdc_post.time_points(np.concatenate([idle, busy]), t_ref)
    assert per_comparison == pytest.approx(40)
    assert per_idle == pytest.approx(10, rel=0.01)
    with pytest.raises(MeasureError, match="idle"):
        tdc_post.time_points(busy, t_ref)


def test_bias_drift_from_first_read_comparison(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign, drift=-4e-3)
    figures = tdc_post.measure(str(tmp_path))[0]
    assert figures["ib_pin_drift_mv"] == pytest.approx(-4.0, abs=0.01)


def side_count(dt, positive_step, negative_step, negative_shift=0.0):
    dt = np.asarray(dt)
    positive = ideal_count(dt, positive_step)
    negative = ideal_count(np.abs(dt) + negative_shift, negative_step)
    return np.where(dt >= 0, positive, negative)


def test_transitions_of_the_negative_side():
    dt = np.arange(-200e-12, 200e-12, 0.5e-12) + 0.25e-12
    count = side_count(dt, 11.5e-12, 11.5e-12, negative_shift=3.5e-12)
    positive = tdc_post.transitions(dt, count, side=1)
    negative = tdc_post.transitions(dt, count, side=-1)
    assert positive[0] == pytest.approx(11.5e-12, abs=1e-18)
    assert negative[0] == pytest.approx(8e-12, abs=1e-18)
    assert negative[14] == pytest.approx(169e-12, abs=1e-18)
    with pytest.raises(ValueError):
        tdc_post.transitions(dt, count, side=0)


def test_range_is_the_shorter_side_in_both_orders(tmp_path):
    dt = np.arange(-198.75e-12, 200e-12, 2.5e-12)
    sign = (dt > 0).astype(int)
    for positive_step, negative_step in ((11.5e-12, 12.5e-12), (12.5e-12, 11.5e-12)):
        write_sweep(tmp_path, dt, side_count(dt, positive_step, negative_step), sign)
        figures = tdc_post.measure(str(tmp_path))[0]
        assert figures["range_ps"] == pytest.approx(172.5, abs=3)
        assert figures["step_ps"] == pytest.approx(12.0, abs=0.2)
        assert figures["step_positive_ps"] == pytest.approx(positive_step * 1e12, abs=0.2)
        assert figures["step_negative_ps"] == pytest.approx(negative_step * 1e12, abs=0.2)


def test_missing_code_on_either_side_counts(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    for side in (1, -1):
        gap = np.where((count == 9) & (side * dt > 0), 10, count)
        write_sweep(tmp_path, dt, gap, sign)
        figures = tdc_post.measure(str(tmp_path))[0]
        assert figures["missing_codes"] == 1
        assert figures["missing_codes_positive" if side > 0 else "missing_codes_negative"] == 1
        assert figures["missing_codes_negative" if side > 0 else "missing_codes_positive"] == 0


def test_zero_bin_around_the_sign_decision(tmp_path):
    dt, count, _ = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, (dt > 3.75e-12).astype(int))
    figures = tdc_post.measure(str(tmp_path))[0]
    assert figures["word_zero_ps"] == pytest.approx(5.0, abs=1.3)
    assert figures["first_positive_ps"] == pytest.approx(11.25, abs=1.3)
    assert figures["first_negative_ps"] == pytest.approx(-11.25, abs=1.3)
    assert figures["zero_bin_above_ps"] == pytest.approx(6.25, abs=2.6)
    assert figures["zero_bin_below_ps"] == pytest.approx(16.25, abs=2.6)
    assert figures["sign_errors"] == 2


def test_bias_current_drift(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign, current_change=0.004)
    figures = tdc_post.measure(str(tmp_path))[0]
    assert figures["ib_tdc_ua"] == pytest.approx(20.0, abs=0.01)
    assert figures["ib_drift_pct"] == pytest.approx(100 * 0.004 / 1.004, abs=0.001)
    write_sweep(tmp_path, dt, count, sign, current_change=-0.01)
    assert tdc_post.measure(str(tmp_path))[0]["ib_drift_pct"] == pytest.approx(-100 * 0.01 / 0.99, abs=0.001)


def test_unsettled_bias_fails_on_either_sign():
    tdc_post.check_settled(0.4)
    tdc_post.check_settled(-0.4)
    for drift in (0.6, -0.6, float("nan")):
        with pytest.raises(MeasureError, match="had not settled"):
            tdc_post.check_settled(drift)


def test_bias_file_without_current_raises(tmp_path):
    dt, count, sign = sweep(11.5e-12)
    write_sweep(tmp_path, dt, count, sign)
    data = np.loadtxt(tmp_path / "tdc_bias.dat")
    np.savetxt(tmp_path / "tdc_bias.dat", data[:, :4])
    with pytest.raises(MeasureError, match="expected 6 columns"):
        tdc_post.measure(str(tmp_path))
