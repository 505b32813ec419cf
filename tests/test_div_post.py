import numpy as np
import pytest

from measure import div_post
from measure.div_post import measure
from measure.waveform import MeasureError

VDD = 1.2
TCK = 1 / 2.44e9
STEP = 2e-12
EDGE = 20e-12
REF_PERIOD = 10e-9
REF_RISE = 5.2e-9        # rising ref_d edges at 5.2 ns + 10k ns, falling ones at 0.2 ns + 10k ns
RELEASE = 15.2e-9        # the release of a restart that falls at 6 ns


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


def bench(counts, word=7, word_after=None, word_change=None, delay=200e-12, phase=150e-12, first=None,
          carry=None, restart=((-1e-9, 6e-9),), later=(), current=-0.5e-3, swap_ref=False):
    """Waveforms of the div bench.

    ck rises `phase` after the release at 15.2 ns and every TCK from there. The first div_o edge
    comes `delay` after ck edge `first` (default word + 16) counted from the release, and later ones
    after `counts` more ck periods each. `later` holds (release, edges, word) of further restarts,
    whose first div_o edge comes `delay` after ck edge `edges` from that release; their restarts
    rise 19 ns and fall 9 ns before the release, and the chain is held from 10 ns before it.
    """
    first = word + 16 if first is None else first
    stop = RELEASE + (first + sum(counts) + 12) * TCK
    for release, edges, _ in later:
        stop = max(stop, release + (edges + 8) * TCK)
    time = np.arange(0, stop, STEP)
    ck_rises = RELEASE + phase + TCK * np.arange(-int(RELEASE / TCK) + 1, int(stop / TCK) + 1)
    ck_rises = ck_rises[ck_rises > 0.05e-9]
    ck = square(time, ck_rises, ck_rises + TCK / 2)

    def after_release(release, edges):
        return ck_rises[ck_rises > release][edges - 1] + delay

    start = after_release(RELEASE, first)
    div_rises = list(start + TCK * np.concatenate([[0], np.cumsum(counts)]))
    restarts = list(restart)
    words = [(0, word)]
    for release, edges, later_word in later:
        restarts.append((release - 19e-9, release - 9e-9))
        words.append((release - 17.5e-9, later_word))
        div_rises = [edge for edge in div_rises if edge < release - 10e-9]
        div_rises.append(after_release(release, edges))
    div_rises = np.array(div_rises)
    div_o = square(time, div_rises, div_rises + 0.6 * TCK)

    ref_rises = REF_RISE + REF_PERIOD * np.arange(-1, int(stop / REF_PERIOD) + 1)
    ref_d = square(time, ref_rises, ref_rises + REF_PERIOD / 2)
    if swap_ref:
        ref_d = VDD - ref_d

    if carry is None:
        carry = start + 0.3e-9 + 2.022e-9 * np.arange(24)
    carry_wave = level(time, [edge for edge in carry if edge < stop], False)
    restart_wave = square(time, [rise for rise, _ in restarts], [fall for _, fall in restarts])
    if word_after is not None:
        words.append((word_change, word_after))
    words.sort()
    bits = []
    for position in (3, 2, 1, 0):
        changes = [instant for (instant, value), (_, before) in zip(words[1:], words[:-1])
                   if (value >> position & 1) != (before >> position & 1)]
        bits.append(level(time, changes, bool(word >> position & 1)))
    return (time, ck, div_o, carry_wave, restart_wave, tuple(bits),
            np.full_like(time, current), np.full_like(time, VDD), ref_d)


def alternating(periods, low):
    return [low + k % 2 for k in range(periods)]


def restarts_at(count, word=7, edges=None):
    """`count` further restarts 30 ns apart after the first run, each released on a ref_d edge."""
    return tuple((125.2e-9 + 30e-9 * k, word + 16 if edges is None else edges, word) for k in range(count))


def test_good_counts_give_no_miscount():
    result = measure(*bench(alternating(8, 23), later=restarts_at(4)))
    assert result["miscounts"] == 0
    assert result["periods"] == 8
    assert result["carry_edges"] >= 20
    assert result["releases"] == 5


def test_delay_is_from_the_ck_rising_edge():
    result = measure(*bench(alternating(8, 23), delay=150e-12, later=restarts_at(4)))
    assert result["div_delay_ps"] == pytest.approx(150, abs=1)
    assert result["steady_delay_ps"] == pytest.approx(150, abs=1)
    result = measure(*bench(alternating(8, 23), delay=300e-12, later=restarts_at(4)))
    assert result["div_delay_ps"] == pytest.approx(300, abs=1)
    assert result["steady_delay_ps"] == pytest.approx(300, abs=1)


def test_power_is_supplied_power_in_mw():
    result = measure(*bench(alternating(8, 23), current=-0.5e-3, later=restarts_at(4)))
    assert result["div_power_mw"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("wrong", [22, 25, 46, 47])
def test_one_wrong_count_is_one_miscount(wrong):
    counts = alternating(8, 23)
    counts[3] = wrong
    assert measure(*bench(counts, later=restarts_at(4)))["miscounts"] == 1


def test_word_sets_the_allowed_counts():
    assert measure(*bench(alternating(8, 24), word=8, later=restarts_at(4, 8)))["miscounts"] == 0
    assert measure(*bench(alternating(8, 24), word=7, later=restarts_at(4)))["miscounts"] == 4
    assert measure(*bench(alternating(8, 23), word=8, later=restarts_at(4, 8)))["miscounts"] == 4


def test_word_bit_order_is_msb_first():
    assert measure(*bench(alternating(8, 17), word=1, later=restarts_at(4, 1)))["miscounts"] == 0
    assert measure(*bench(alternating(8, 24), word=8, later=restarts_at(4, 8)))["miscounts"] == 0


def test_word_counts_from_the_previous_edge():
    counts = [23, 24, 23, 24, 23, 23, 24, 25]
    edges = RELEASE + 150e-12 + 22 * TCK + 200e-12 + TCK * np.concatenate([[0], np.cumsum(counts)])
    between_4_and_5 = edges[5] - 4e-9
    result = measure(*bench(counts, word=7, word_after=8, word_change=between_4_and_5, later=restarts_at(4, 8)))
    assert result["miscounts"] == 0
    between_3_and_4 = edges[4] - 4e-9
    result = measure(*bench(counts, word=7, word_after=8, word_change=between_3_and_4, later=restarts_at(4, 8)))
    assert result["miscounts"] == 1


def test_word_change_at_a_div_edge_raises():
    counts = alternating(8, 23)
    edge = RELEASE + 150e-12 + 22 * TCK + 200e-12 + TCK * sum(counts[:4])
    with pytest.raises(MeasureError, match="p changes"):
        measure(*bench(counts, word=7, word_after=8, word_change=edge + 0.3e-9, later=restarts_at(4, 8)))


def test_periods_across_a_restart_are_not_counted():
    # The period from the last edge of the first run to the first edge after the next release
    # spans about 33 ns and must not count as a miscount.
    result = measure(*bench(alternating(8, 23), later=restarts_at(4)))
    assert result["miscounts"] == 0
    assert result["periods"] == 8


def test_first_edge_after_the_next_load_raises():
    with pytest.raises(MeasureError, match="no div_o edge"):
        measure(*bench(alternating(8, 23), later=restarts_at(4, 7, 60)))


# FIRST PERIOD AFTER A RELEASE
# With ck rising `phase` after the release and the first div_o edge `delay` after ck edge n from
# the release, that edge comes (n - 1) TCK + phase + delay after the release.

def phase_after(release, phase):
    """Time from a release to the first ck edge after it, for ck rising `phase` after 15.2 ns."""
    value = (RELEASE + phase - release) % TCK
    return value if value > 0 else value + TCK


def test_first_period_from_its_own_count_and_delay():
    result = measure(*bench(alternating(8, 23), phase=100e-12, delay=200e-12, later=restarts_at(4)))
    assert result["first_edge_offset_ps"] == pytest.approx(100 + 200 - 1e12 * TCK, abs=1)
    assert result["first_count"] == 22
    result = measure(*bench(alternating(8, 23), phase=300e-12, delay=200e-12, later=restarts_at(4)))
    assert result["first_edge_offset_ps"] == pytest.approx(300 + 200 - 1e12 * TCK, abs=1)
    assert result["first_count"] == 23


def test_first_period_one_edge_late():
    result = measure(*bench(alternating(8, 23), phase=100e-12, delay=200e-12, first=24, later=restarts_at(4, 7, 24)))
    assert result["first_edge_offset_ps"] == pytest.approx(300, abs=1)
    assert result["first_count"] == 23


def test_first_period_counts_its_own_word():
    result = measure(*bench(alternating(8, 24), word=8, phase=300e-12, later=restarts_at(4, 8)))
    assert result["first_count"] == 24
    assert result["first_edge_offset_ps"] == pytest.approx(300 + 200 - 1e12 * TCK, abs=1)
    result = measure(*bench(alternating(8, 24), word=8, phase=300e-12, first=23, later=restarts_at(4, 8, 23)))
    assert result["first_count"] == 23
    assert result["first_edge_offset_ps"] == pytest.approx(300 + 200 - 2e12 * TCK, abs=1)


def test_old_first_period_of_32_is_caught():
    result = measure(*bench(alternating(8, 23), phase=300e-12, first=32, later=restarts_at(4, 7, 32)))
    assert result["first_count"] == 32
    assert result["first_misses"] == 5
    assert result["first_edge_offset_ps"] == pytest.approx(1e12 * (9 * TCK + 500e-12 - TCK), abs=1)


def test_offsets_and_misses_over_releases():
    phase, delay = 300e-12, 200e-12
    later = ((125.2e-9, 23, 7), (155.2e-9, 24, 8), (185.2e-9, 23, 9), (215.2e-9, 25, 7))
    result = measure(*bench(alternating(8, 23), phase=phase, delay=delay, later=later))
    offsets = [phase + delay - TCK] + [phase_after(release, phase) + delay + (edges - 1 - word - 16) * TCK
                                       for release, edges, word in later]
    assert result["releases"] == 5
    assert result["first_edge_offset_min_ps"] == pytest.approx(1e12 * min(offsets), abs=1)
    assert result["first_edge_offset_max_ps"] == pytest.approx(1e12 * max(offsets), abs=1)
    assert result["first_misses"] == sum(int(abs(offset) >= TCK) for offset in offsets)
    assert result["first_misses"] == 2


def near_zero(release, phase, delay, word=7):
    """A release whose first div_o edge lands within half a ck period of its ideal time."""
    base = phase_after(release, phase) + delay - TCK
    return release, word + 16 - int(np.round(base / TCK)), word


@pytest.mark.parametrize("offset, miss", [(-5e-12, 0), (5e-12, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_first_miss_is_one_ck_period_either_side(side, offset, miss):
    # The first release lands just inside or just outside one ck period, the later four near zero.
    target = side * (TCK + offset)
    phase = 200e-12
    first = 23 if side > 0 else 22
    delay = target - phase + (24 - first) * TCK
    later = tuple(near_zero(125.2e-9 + 30e-9 * k, phase, delay) for k in range(4))
    result = measure(*bench(alternating(8, 23), phase=phase, delay=delay, first=first, later=later))
    assert result["first_edge_offset_ps"] == pytest.approx(1e12 * target, abs=0.5)
    assert result["first_misses"] == miss


def test_release_is_the_rising_ref_d_edge():
    # With ref_d inverted the rising edge after the restart's fall comes before the word would
    # load, so the run is refused rather than measured from the wrong edge.
    with pytest.raises(MeasureError, match="word register loads"):
        measure(*bench(alternating(8, 23), later=restarts_at(4), swap_ref=True))


def test_too_few_releases_raise():
    with pytest.raises(MeasureError, match="releases"):
        measure(*bench(alternating(8, 23), later=restarts_at(2)))


def test_restart_near_a_ref_d_edge_raises():
    with pytest.raises(MeasureError, match="restart changes"):
        measure(*bench(alternating(8, 23), restart=((-1e-9, 5.3e-9),), later=restarts_at(4)))


def test_word_change_before_the_first_edge_raises():
    with pytest.raises(MeasureError, match="p changes"):
        measure(*bench(alternating(8, 23), word_after=8, word_change=20e-9, later=restarts_at(4)))


def test_too_few_periods_raise():
    with pytest.raises(MeasureError, match="division periods"):
        measure(*bench(alternating(5, 23), later=restarts_at(4)))


def test_too_few_carry_edges_raise():
    with pytest.raises(MeasureError, match="carry edges"):
        measure(*bench(alternating(8, 23), carry=[30e-9, 40e-9], later=restarts_at(4)))


def test_nearest_carry_edge_either_side():
    counts = alternating(8, 23)
    edges = RELEASE + 150e-12 + 22 * TCK + 200e-12 + TCK * np.concatenate([[0], np.cumsum(counts)])
    spread = [start + share * (end - start) for start, end in zip(edges[:-1], edges[1:]) for share in (0.25, 0.5, 0.75)]
    after = measure(*bench(counts, carry=sorted(spread + [edges[2] + 40e-12, edges[5] + 90e-12]), later=restarts_at(4)))
    before = measure(*bench(counts, carry=sorted(spread + [edges[2] - 90e-12, edges[5] - 40e-12]), later=restarts_at(4)))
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
    time, ck, div_o, carry, restart, bits, current, supply, ref_d = bench(alternating(8, 23), phase=300e-12,
                                                                        later=restarts_at(4))
    vectors = [ck, div_o, carry, restart, *bits, current, supply, ref_d]
    table = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(tmp_path / div_post.WAVE_FILE, table[::3])
    div_post.main()
    out = capsys.readouterr().out
    assert "miscounts = 0" in out
    assert "periods = 8" in out
    assert "first_count = 23" in out
    assert "releases = 5" in out
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["first_edge_offset_ps"]) == pytest.approx(300 + 200 - 1e12 * TCK, abs=1)
    assert float(printed["steady_delay_ps"]) == pytest.approx(200, abs=1)
