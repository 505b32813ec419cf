import numpy as np
import pytest

from model import div_post
from model.div_post import measure
from model.waveform import MeasureError

VDD = 1.2
TCK = 1 / 2.44e9
STEP = 2e-12
EDGE = 20e-12


def square(time, rises, falls):
    """A 0 / VDD waveform with linear 20 ps edges at the given 50% times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        value += up - down
    return VDD * value


def level(time, changes, start):
    """A logic level that starts at `start` and flips at each time in `changes`."""
    rises, falls = [], []
    state = start
    if start:
        rises.append(time[0] - 1e-9)
    for change in changes:
        (falls if state else rises).append(change)
        state = not state
    if state:
        falls.append(time[-1] + 1e-9)
    return square(time, rises, falls)


def bench(counts, word=7, word_after=None, word_change=None, delay=200e-12, carry=None,
          restart=((-1e-9, 6e-9),), current=-0.5e-3, first_edge=70):
    """Waveforms of the div bench with div_o after the given ck counts."""
    stop = (first_edge + sum(counts) + 12) * TCK
    time = np.arange(0, stop, STEP)
    ck_rises = 0.1e-9 + TCK * np.arange(int(stop / TCK) + 1)
    ck = square(time, ck_rises, ck_rises + TCK / 2)
    index = first_edge + np.concatenate([[0], np.cumsum(counts)])
    div_rises = ck_rises[index] + delay
    div_o = square(time, div_rises, div_rises + 0.6 * TCK)
    if carry is None:
        carry = div_rises[0] + 0.3e-9 + 2.022e-9 * np.arange(24)
    carry_wave = level(time, [edge for edge in carry if edge < stop], False)
    restart_wave = square(time, [start for start, _ in restart], [end for _, end in restart])
    bits = []
    for position in (3, 2, 1, 0):
        before = bool(word >> position & 1)
        changes = []
        if word_after is not None and bool(word_after >> position & 1) != before:
            changes = [word_change]
        bits.append(level(time, changes, before))
    return (time, ck, div_o, carry_wave, restart_wave, tuple(bits),
            np.full_like(time, current), np.full_like(time, VDD))


def alternating(periods, low):
    return [low + k % 2 for k in range(periods)]


def test_good_counts_give_no_miscount():
    result = measure(*bench(alternating(8, 23)))
    assert result["miscounts"] == 0
    assert result["periods"] == 8
    assert result["carry_edges"] >= 20


def test_delay_is_from_the_ck_rising_edge():
    result = measure(*bench(alternating(8, 23), delay=150e-12))
    assert result["div_delay_ps"] == pytest.approx(150, abs=1)
    result = measure(*bench(alternating(8, 23), delay=300e-12))
    assert result["div_delay_ps"] == pytest.approx(300, abs=1)


def test_power_is_supplied_power_in_mw():
    result = measure(*bench(alternating(8, 23), current=-0.5e-3))
    assert result["div_power_mw"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("wrong", [22, 25, 46, 47])
def test_one_wrong_count_is_one_miscount(wrong):
    counts = alternating(8, 23)
    counts[3] = wrong
    assert measure(*bench(counts))["miscounts"] == 1


def test_word_sets_the_allowed_counts():
    assert measure(*bench(alternating(8, 24), word=8))["miscounts"] == 0
    assert measure(*bench(alternating(8, 24), word=7))["miscounts"] == 4
    assert measure(*bench(alternating(8, 23), word=8))["miscounts"] == 4


def test_word_bit_order_is_msb_first():
    assert measure(*bench(alternating(8, 17), word=1))["miscounts"] == 0
    assert measure(*bench(alternating(8, 24), word=8))["miscounts"] == 0


def test_word_counts_from_the_previous_edge():
    counts = [23, 24, 23, 24, 23, 23, 24, 25]
    between_4_and_5 = 0.1e-9 + (70 + sum(counts[:5])) * TCK - 4e-9
    result = measure(*bench(counts, word=7, word_after=8, word_change=between_4_and_5))
    assert result["miscounts"] == 0
    between_3_and_4 = 0.1e-9 + (70 + sum(counts[:4])) * TCK - 4e-9
    result = measure(*bench(counts, word=7, word_after=8, word_change=between_3_and_4))
    assert result["miscounts"] == 1


def test_word_change_at_a_div_edge_raises():
    counts = alternating(8, 23)
    edge = 0.1e-9 + (70 + sum(counts[:4])) * TCK + 200e-12
    with pytest.raises(MeasureError, match="p changes"):
        measure(*bench(counts, word=7, word_after=8, word_change=edge + 0.3e-9))


def test_periods_across_a_restart_are_not_counted():
    counts = alternating(10, 23)
    counts[4] = 60
    held = 0.1e-9 + (70 + sum(counts[:4])) * TCK + 5e-9
    carry = 30e-9 + 2.022e-9 * np.arange(80)
    result = measure(*bench(counts, carry=carry, restart=((-1e-9, 6e-9), (held, held + 2e-9))))
    assert result["miscounts"] == 0
    assert result["periods"] < 10


def test_too_few_periods_raise():
    with pytest.raises(MeasureError, match="division periods"):
        measure(*bench(alternating(5, 23)))


def test_too_few_carry_edges_raise():
    with pytest.raises(MeasureError, match="carry edges"):
        measure(*bench(alternating(8, 23), carry=[30e-9, 40e-9]))


def test_nearest_carry_edge_either_side():
    counts = alternating(8, 23)
    edges = 0.1e-9 + (70 + np.concatenate([[0], np.cumsum(counts)])) * TCK + 200e-12
    spread = [start + share * (end - start) for start, end in zip(edges[:-1], edges[1:]) for share in (0.25, 0.5, 0.75)]
    after = measure(*bench(counts, carry=sorted(spread + [edges[2] + 40e-12, edges[5] + 90e-12])))
    before = measure(*bench(counts, carry=sorted(spread + [edges[2] - 90e-12, edges[5] - 40e-12])))
    assert after["carry_nearest_ps"] == pytest.approx(40, abs=2)
    assert before["carry_nearest_ps"] == pytest.approx(40, abs=2)


def test_missing_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        div_post.main()


def test_garbled_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / div_post.WAVE_FILE).write_text("0 1 0 1\n1 x 1 2\n")
    with pytest.raises(MeasureError, match="unreadable"):
        div_post.main()


def test_short_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / div_post.WAVE_FILE).write_text("0 1 0 1\n1 2 1 2\n")
    with pytest.raises(MeasureError, match="columns"):
        div_post.main()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, ck, div_o, carry, restart, bits, current, supply = bench(alternating(8, 23))
    vectors = [ck, div_o, carry, restart, *bits, current, supply]
    table = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(tmp_path / div_post.WAVE_FILE, table[::3])
    div_post.main()
    out = capsys.readouterr().out
    assert "miscounts = 0" in out
    assert "periods = 8" in out
