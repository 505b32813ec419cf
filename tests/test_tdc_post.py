import numpy as np
import pytest

from measure import tdc_post
from measure.waveform import MeasureError

PERIOD = 5e-9
FIRST = 300e-9
EDGE = 40e-12
HIGH = 1.2
STEP = 11.5e-12


def thermometer_word(dt, step=STEP, low=-STEP, high=STEP, flip=0.0, skip=(), second=None):
    """Word of a TDC whose count-0 bin runs from low to high, sign flipping at flip; the transitions
    in skip (k, side) coincide with the next one, so that code goes missing. second, if given, places
    the second transitions (negative, positive) and the others a step apart from them."""
    dt = np.asarray(dt, dtype=float)
    positive = high + step * np.arange(15)
    negative = low - step * np.arange(15)
    if second is not None:
        negative[1:] = second[0] - step * np.arange(14)
        positive[1:] = second[1] + step * np.arange(14)
    for k, side in skip:
        if side > 0:
            positive[k - 1] = positive[k]
        else:
            negative[k - 1] = negative[k]
    sign = dt >= flip
    count = np.where(sign, (dt[:, None] >= positive[None, :]).sum(axis=1),
                     (dt[:, None] <= negative[None, :]).sum(axis=1))
    return count, sign.astype(int), tdc_post.words(sign, count)


def test_bisection_brackets_every_transition():
    dt = np.arange(-290e-12, 291e-12, 5e-12) + 0.1e-12
    count, sign, _ = thermometer_word(dt, low=-9e-12, high=13e-12, flip=1.3e-12, skip=[(13, 1)])
    for _ in range(5):
        points = tdc_post.bisection_points(dt, count, sign, 0.5e-12)
        if len(points) == 0:
            break
        more_count, more_sign, _ = thermometer_word(points, low=-9e-12, high=13e-12, flip=1.3e-12, skip=[(13, 1)])
        dt, count, sign = np.concatenate([dt, points]), np.concatenate([count, more_count]), np.concatenate([sign, more_sign])
    assert len(tdc_post.bisection_points(dt, count, sign, 0.5e-12)) == 0
    intervals = tdc_post.fine_intervals(dt, count, sign)
    assert max(high - low for low, high in intervals) <= 0.5e-12
    edges = np.array([0.5 * (low + high) for low, high in intervals])
    expected = np.concatenate([-9e-12 - STEP * np.arange(15), [1.3e-12], 13e-12 + STEP * np.delete(np.arange(15), 12)])
    assert len(edges) == len(expected)
    assert np.sort(edges) == pytest.approx(np.sort(expected), abs=0.26e-12)


def test_bisection_resolves_key_changes_finest():
    # 10 ps sweep, a code missing at k = 13 on the positive side
    dt = np.arange(-290e-12, 291e-12, 10e-12) + 0.1e-12
    truth = dict(low=-9e-12, high=13e-12, flip=1.3e-12, skip=[(13, 1)])
    count, sign, _ = thermometer_word(dt, **truth)
    for _ in range(6):
        points = tdc_post.bisection_points(dt, count, sign, 0.5e-12, 6e-12)
        if len(points) == 0:
            break
        more_count, more_sign, _ = thermometer_word(points, **truth)
        dt, count, sign = np.concatenate([dt, points]), np.concatenate([count, more_count]), np.concatenate([sign, more_sign])
    assert len(tdc_post.bisection_points(dt, count, sign, 0.5e-12, 6e-12)) == 0
    changes = tdc_post.changes(dt, count, sign)
    key = {round(0.5 * (low + high) * 1e12, 1): high - low for low, high, is_key in changes if is_key}
    # the sign, both count-0 edges, both last transitions and the double jump at k = 13
    expected = [1.3, -9.0, 13.0, -9.0 - 14 * 11.5, 13.0 + 14 * 11.5, 13.0 + 13 * 11.5]
    assert len(key) == len(expected)
    for edge in expected:
        nearest = min(key, key=lambda found: abs(found - edge))
        assert nearest == pytest.approx(edge, abs=0.26)
        assert key[nearest] <= 0.5e-12
    assert all(high - low <= 6e-12 for low, high, _ in changes)
    assert len(changes) == 30


def test_bisection_stops_at_resolution():
    dt = np.array([0.0, 5e-12, 10e-12])
    assert len(tdc_post.bisection_points(dt, np.array([0, 0, 1]), np.array([1, 1, 1]), 0.5e-12)) == 1
    assert len(tdc_post.bisection_points(dt, np.array([0, 0, 1]), np.array([1, 1, 1]), 5e-12)) == 0


def fine_grid(start=-200e-12, stop=200e-12):
    return 0.25e-12 + np.arange(start, stop, 0.5e-12)


def analysed(dt, word):
    table = tdc_post.bins(dt, word)
    points, brackets = tdc_post.side_transitions(tdc_post.levels(dt, word))
    return table, points, brackets


# TRANSITIONS AND BINS

def test_ideal_thermometer():
    dt = fine_grid()
    _, _, word = thermometer_word(dt)
    table, points, brackets = analysed(dt, word)
    assert points[1] == pytest.approx(STEP * np.arange(1, 16), abs=0.26e-12)
    assert points[-1] == pytest.approx(STEP * np.arange(1, 16), abs=0.26e-12)
    step, rms, resolution = tdc_post.fit_step(points, brackets)
    assert step == pytest.approx(STEP, abs=0.02e-12)
    assert resolution == pytest.approx(0.25e-12 * 112 / 560)
    assert tdc_post.missing(table) == []
    low, high = tdc_post.zero_bin(table)
    assert low == pytest.approx(-STEP, abs=0.26e-12)
    assert high == pytest.approx(STEP, abs=0.26e-12)
    assert tdc_post.side_range(points[1]) == pytest.approx(15 * STEP, abs=0.6e-12)


def test_offset_zero_bin_and_sign():
    dt = fine_grid()
    _, _, word = thermometer_word(dt, low=-9e-12, high=15e-12, flip=3e-12)
    table, points, brackets = analysed(dt, word)
    low, high = tdc_post.zero_bin(table)
    assert low == pytest.approx(-9e-12, abs=0.26e-12)
    assert high == pytest.approx(15e-12, abs=0.26e-12)
    assert table[-1][1] == pytest.approx(3e-12, abs=0.26e-12)
    assert tdc_post.crossing(dt, word, 0)[0] == pytest.approx(3e-12, abs=0.26e-12)
    assert tdc_post.fit_step(points, brackets)[0] == pytest.approx(STEP, abs=0.02e-12)
    assert tdc_post.missing(table) == []


def test_missing_code_is_a_bin_of_no_width():
    dt = fine_grid()
    _, _, word = thermometer_word(dt, skip=[(7, 1)])
    table, points, _ = analysed(dt, word)
    assert tdc_post.missing(table) == [15]
    low, high, reads = table[15]
    assert reads == 0 and high == low
    assert points[1][6] == points[1][7]


def test_no_count_zero_like_sample_two():
    # count 1 from -24.8 to +25.1 ps, sign flipping at +0.2 ps, count 0 nowhere
    dt = fine_grid(-250e-12, 250e-12)
    count, sign, word = thermometer_word(dt, low=0.2e-12, high=0.2e-12, flip=0.2e-12, second=(-24.8e-12, 25.1e-12))
    assert 0 not in count
    table, points, brackets = analysed(dt, word)
    assert tdc_post.zero_bin(table) is None
    assert tdc_post.missing(table) == [-1, 1]
    assert tdc_post.crossing(dt, word, 0)[0] == pytest.approx(0.2e-12, abs=0.26e-12)
    assert np.isfinite(tdc_post.fit_step(points, brackets)[0])


def test_stray_reading_moves_no_edge():
    dt = fine_grid()
    _, _, word = thermometer_word(dt)
    clean = tdc_post.crossing(dt, word, 4)
    word[np.argmin(np.abs(dt - 40e-12))] = 3
    stray = tdc_post.crossing(dt, word, 4)
    assert stray[0] == clean[0] and stray[2] == 1


def test_level_beyond_the_sweep():
    dt = fine_grid(-100e-12, 100e-12)
    _, _, word = thermometer_word(dt)
    assert tdc_post.crossing(dt, word, 30)[0] == np.inf
    assert tdc_post.crossing(dt, word, -30)[0] == -np.inf
    table, points, _ = analysed(dt, word)
    assert 31 in tdc_post.missing(table)
    assert tdc_post.side_range(points[1]) is None


def test_step_is_the_least_squares_slope():
    k = np.arange(1, 16)
    points = {1: 4e-12 + 10.4e-12 * k, -1: 1e-12 + 10.4e-12 * k}
    brackets = {1: np.full(15, 0.5e-12), -1: np.full(15, 0.5e-12)}
    step, rms, resolution = tdc_post.fit_step(points, brackets)
    assert step == pytest.approx(10.4e-12, rel=1e-12)
    assert rms == pytest.approx(0.0, abs=1e-20)
    assert resolution == pytest.approx(0.05e-12)
    bent = {1: points[1] + np.where(k % 2 == 0, 0.3e-12, -0.3e-12), -1: points[-1]}
    assert tdc_post.fit_step(bent, brackets)[1] > 0


def test_step_needs_two_transitions():
    with pytest.raises(MeasureError, match="fewer than two"):
        tdc_post.fit_step({1: np.array([1e-11]), -1: np.array([np.inf])}, {1: np.array([1e-12]), -1: np.array([np.inf])})


# MISREADING

def test_misread_in_word_units():
    dt = np.array([0.0, 5e-12, 12e-12, -12e-12, 300e-12, 5e-12])
    word = np.array([1, 1, 3, -1, 31, -3])
    assert tdc_post.misread(dt, word, 10e-12) == pytest.approx([0.0, 0.0, 0.0, 0.4, 0.0, 3.0])


def test_worst_picks_in_both_orders():
    assert list(tdc_post.worst([1.0, 3.0, 2.0], 2)) == [1, 2]
    assert list(tdc_post.worst([2.0, 3.0, 1.0], 2)) == [1, 0]
    assert list(tdc_post.worst([0.5, 0.0, 4.0, 2.5])) == [2, 3, 0, 1]
    assert list(tdc_post.worst([2.0, 2.0], 1)) == [0]


def test_fine_points_inside_changes():
    dt = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    count = np.array([1, 0, 0, 0, 1])
    sign = np.array([0, 0, 0, 1, 1])
    intervals = tdc_post.fine_intervals(dt, count, sign)
    assert intervals == [(-10e-12, -5e-12), (0.0, 5e-12), (5e-12, 10e-12)]
    points = tdc_post.fine_points([(0.0, 5.0)], 0.5)
    assert points == pytest.approx(0.5 * np.arange(1, 10))


# BENCH FILES

def pulse_corners(rises):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, HIGH), (rise + 2e-9, HIGH), (rise + 2e-9 + EDGE, 0.0)]
    return corners


def write_deck(folder, dt, count, sign, current_change=0.0):
    """A deck's files: two comparisons in the restart hold, then dt, with outputs settling 1 ns after each."""
    folder.mkdir()
    dt = np.concatenate([[0.0, 0.0], dt])
    count = np.concatenate([[7, 15], count])
    sign = np.concatenate([[0, 0], sign])
    t_ref = FIRST + PERIOD * np.arange(len(dt))
    t_div = t_ref + dt
    ref_corners, div_corners = pulse_corners(t_ref), pulse_corners(t_div)
    time = np.unique(np.concatenate([[c[0] for c in ref_corners], [c[0] for c in div_corners]]))
    ref_d = np.interp(time, *zip(*ref_corners))
    div_o = np.interp(time, *zip(*div_corners))
    np.savetxt(folder / "tdc_inputs.dat", np.column_stack([time, ref_d, time, div_o]))
    grid = np.arange(0, t_ref[-1] + PERIOD, 0.1e-9)
    index = np.searchsorted(np.maximum(t_ref, t_div) + 1e-9, grid, side="right") - 1
    columns = []
    for stage in range(14, -1, -1):
        columns += [grid, HIGH * np.where(index >= 0, count[np.maximum(index, 0)] > stage, False)]
    columns += [grid, HIGH * np.where(index >= 0, sign[np.maximum(index, 0)] > 0, False)]
    np.savetxt(folder / "tdc_outputs.dat", np.column_stack(columns))
    ramp = (grid - t_ref[2]) / (t_ref[-1] - t_ref[2])
    current = 20e-6 * (1 + current_change * ramp)
    np.savetxt(folder / "tdc_bias.dat", np.column_stack([grid, 0.6 + 0 * grid, grid, 0.7 + 0 * grid, grid, current]))


def write_bench(folder, low=-STEP, high=STEP, flip=0.0, second=None, loop_dt=None, current_change=0.0):
    coarse = np.arange(-290e-12, 291e-12, 5e-12) + 0.1e-12
    intervals = tdc_post.fine_intervals(coarse, *thermometer_word(coarse, low=low, high=high, flip=flip, second=second)[:2])
    fine = tdc_post.fine_points(intervals, 0.5e-12)
    loop = np.array([30e-12, -2e-12, 2e-12, -60e-12, 1e-12]) if loop_dt is None else loop_dt
    for name, dt in (("tdc_coarse", coarse), ("tdc_fine", fine), ("tdc_loop", loop)):
        count, sign, _ = thermometer_word(dt, low=low, high=high, flip=flip, second=second)
        write_deck(folder / name, dt, count, sign, current_change)
    (folder / tdc_post.MANIFEST).write_text("coarse tdc_coarse\nfine tdc_fine\nloop tdc_loop\n")


def test_bench_files_give_every_figure(tmp_path):
    write_bench(tmp_path)
    figures = tdc_post.analyse(str(tmp_path)).figures
    assert figures["step_ps"] == pytest.approx(11.5, abs=0.05)
    assert figures["range_ps"] == pytest.approx(172.5, abs=1.0)
    assert figures["missing_codes"] == 0
    assert figures["zero_bin_low_ps"] == pytest.approx(-11.5, abs=0.3)
    assert figures["zero_bin_high_ps"] == pytest.approx(11.5, abs=0.3)
    assert figures["zero_bin_margin"] == pytest.approx(2.0, abs=0.06)
    assert figures["sign_offset_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["misread_max"] == pytest.approx(0.0, abs=0.1)
    assert figures["misread_max_loop_order"] == 0.0
    assert figures["transition_bracket_ps"] <= 0.5 + 1e-9
    legacy = tdc_post.measure(str(tmp_path))
    assert legacy[0]["word_zero_ps"] == figures["sign_offset_ps"]
    assert legacy[4][1] == pytest.approx(STEP * np.arange(1, 16), abs=0.3e-12)


def test_bench_files_without_count_zero(tmp_path):
    write_bench(tmp_path, low=0.2e-12, high=0.2e-12, flip=0.2e-12, second=(-24.8e-12, 25.1e-12),
                loop_dt=np.array([1e-12, -1e-12, 40e-12]))
    result = tdc_post.analyse(str(tmp_path))
    assert "zero_bin_low_ps" not in result.figures and "zero_bin_margin" not in result.figures
    assert result.figures["zero_bin_reads"] == 0
    assert any("no comparison reads count 0" in line for line in result.lines)
    assert result.figures["missing_codes"] == 2
    assert result.figures["misread_max_loop_order"] > 1.5
    for name in ("step_ps", "range_ps", "sign_offset_ps", "misread_max"):
        assert name in result.figures


def test_sign_offset_reads_as_misreading(tmp_path):
    write_bench(tmp_path, low=-9e-12, high=15e-12, flip=3e-12)
    result = tdc_post.analyse(str(tmp_path))
    assert result.figures["sign_offset_ps"] == pytest.approx(3.0, abs=0.3)
    assert result.figures["misread_max_loop_order"] == pytest.approx(2 * 2e-12 / STEP, abs=0.05)
    assert any(line.startswith("worst in loop order: comparison 2") for line in result.lines)


def test_unsettled_bias_fails(tmp_path, capsys):
    write_bench(tmp_path, current_change=0.01)
    with pytest.raises(MeasureError, match="had not settled"):
        tdc_post.report(str(tmp_path))


def test_missing_manifest(tmp_path):
    with pytest.raises(MeasureError, match="tdc_passes.txt: missing"):
        tdc_post.analyse(str(tmp_path))


def test_missing_output_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "tdc_fine" / "tdc_outputs.dat").unlink()
    with pytest.raises(MeasureError, match="tdc_outputs.dat: missing"):
        tdc_post.analyse(str(tmp_path))


def test_garbled_input_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "tdc_loop" / "tdc_inputs.dat").write_text("1e-9 0.1 1e-9\nnot numbers\n")
    with pytest.raises(MeasureError, match="tdc_inputs.dat: unreadable"):
        tdc_post.analyse(str(tmp_path))


def test_garbled_manifest(tmp_path):
    write_bench(tmp_path)
    (tmp_path / tdc_post.MANIFEST).write_text("coarse tdc_coarse\nsweep\n")
    with pytest.raises(MeasureError, match="line 2"):
        tdc_post.analyse(str(tmp_path))


def test_manifest_without_loop_pass(tmp_path):
    write_bench(tmp_path)
    (tmp_path / tdc_post.MANIFEST).write_text("coarse tdc_coarse\nfine tdc_fine\n")
    with pytest.raises(MeasureError, match="no deck of the loop pass"):
        tdc_post.analyse(str(tmp_path))


def test_bubble_is_counted_by_its_ones():
    thermometer = np.array([[1, 1, 0, 1, 0, 0], [1, 1, 1, 0, 0, 0], [0, 1, 0, 0, 0, 0]])
    count, bubbles = tdc_post.count_and_bubbles(thermometer)
    assert list(count) == [3, 3, 1]
    assert bubbles == 2


def test_word_is_mid_riser():
    assert list(tdc_post.words([1, 0, 1, 0], [0, 0, 1, 1])) == [1, -1, 3, -3]


def test_refined_crossing_beats_a_straight_line():
    time = np.array([0.0, 15.0, 30.0, 45.0, 60.0, 75.0]) * 1e-12
    value = 0.6 + 0.6 * np.tanh((time - 31e-12) / 25e-12)
    rough = tdc_post.crossings(time, value, 0.6, "rise")
    exact = 31e-12
    assert abs(tdc_post.refined(time, value, 0.6, rough)[0] - exact) < 0.5 * abs(rough[0] - exact)


def test_loop_word_outside_its_sweep_bin():
    table = {1: (0.0, 10e-12, 5), 3: (10e-12, 20e-12, 5), -1: (-10e-12, 0.0, 5)}
    distance = tdc_post.against_bins(np.array([5e-12, 12e-12, 8e-12, 1e-12]), np.array([1, 1, 3, 5]), table)
    assert distance[:3] == pytest.approx([0.0, 2e-12, 2e-12])
    assert distance[3] == np.inf


def test_undecided_bit_read_as_its_nearer_rail_and_reported():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    outputs = [("q0", np.array([0.0, 1.2, 0.65, 0.0])), ("sign", np.array([1.2, 1.2, 1.2, 1.2]))]
    bits, undecided = tdc_post.sample_bits(time, outputs, np.array([1e-9, 2e-9]), 1.2)
    assert bits.tolist() == [[1, 1], [1, 1]]
    assert undecided == [("q0", 2e-9, pytest.approx(0.65))]
