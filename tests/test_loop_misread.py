import numpy as np
import pytest

from measure.loop import TDC_STEP_PS, misreadings, sign_offset
from measure.waveform import MeasureError


# MISREADING

def test_words_within_their_bins_misread_nothing():
    # w = sign * (2 count + 1) in half steps: +1 covers 0 to one step, +3 one to two steps
    step = 10.0
    words = [1, -1, 3, -3, 1, -1]
    errors = [0.0, -0.1, 10.0, -19.9, 10.0, -10.0]
    assert misreadings(words, errors, step).tolist() == [0.0] * 6


def test_misreading_counts_word_units_past_the_bin():
    step = 10.0
    # -1 for +2.5 ps lies 1.5 units off 2 e / step = 0.5, so 0.5 past the bin; +3 for +4.4 ps
    # lies 2.12 units off 0.88; +1 for -10 ps lies 3 units off -2
    found = misreadings([-1, 3, 1], [2.5, 4.4, -10.0], step)
    assert found == pytest.approx([0.5, 1.12, 2.0])


def test_misreading_defaults_to_the_tdc_bench_step():
    assert TDC_STEP_PS == 11.07
    assert misreadings([-1], [2 * TDC_STEP_PS])[0] == pytest.approx(4.0)


def test_misreading_needs_a_word_for_every_error():
    with pytest.raises(MeasureError, match="3 words against 2"):
        misreadings([1, -1, 1], [0.0, 1.0], 10.0)
    with pytest.raises(MeasureError, match="not a number"):
        misreadings([1, -1], [0.0, np.nan], 10.0)


# SIGN OFFSET

def test_sign_offset_reads_the_overlap_of_the_signs():
    words = [-1, -1, 1, 1, -1, 1]
    errors = [-3.0, 2.94, 0.5, 4.0, 1.2, 6.0]
    assert sign_offset(words, errors) == (2.94, 0.5)


def test_sign_offset_without_positive_words():
    negative, positive = sign_offset([-1, -1], [-1.79, 3.87])
    assert negative == 3.87
    assert np.isnan(positive)
