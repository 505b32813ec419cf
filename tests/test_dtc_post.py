import numpy as np
import pytest

from measure import dtc_post
from measure.dtc_post import (CODES, MeasureError, major_dnl, check_resolution, choose_trim, edge_delays, endpoint_inl,
                            read_chosen, read_trim_search, supply_shift, worst_inl)

LSB = 1.96e-12
TAU0 = 700e-12


def line(gain=1.0):
    return TAU0 + gain * LSB * np.arange(CODES)


def bow(peak):
    codes = np.arange(CODES)
    return 4 * peak * codes * (CODES - 1 - codes) / (CODES - 1) ** 2


def test_parabola_gives_its_peak():
    assert worst_inl(line() + bow(1.5e-12)) == pytest.approx(1.5e-12, rel=1e-3)


def test_pure_gain_error_gives_zero_inl():
    assert worst_inl(line(gain=1.07)) == pytest.approx(0.0, abs=1e-18)
    assert worst_inl(line(gain=0.9) + 30e-12) == pytest.approx(0.0, abs=1e-18)


def test_endpoints_are_first_and_last_code():
    tau = line() + bow(1.0e-12)
    inl = endpoint_inl(tau)
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-18)
    assert inl[CODES // 2] == pytest.approx(1.0e-12, rel=1e-2)


def test_reversed_code_order_is_caught():
    with pytest.raises(MeasureError, match="falls with code"):
        endpoint_inl(line()[::-1])


def test_worst_picks_positive_and_negative_peaks_in_both_orders():
    codes = np.arange(CODES)
    positive = 0.8e-12 * np.exp(-((codes - 60) / 8.0) ** 2)
    negative = -1.3e-12 * np.exp(-((codes - 190) / 8.0) ** 2)
    assert worst_inl(line() + positive + negative) == pytest.approx(1.3e-12, rel=1e-3)
    swapped = 1.3e-12 * np.exp(-((codes - 60) / 8.0) ** 2) - 0.8e-12 * np.exp(-((codes - 190) / 8.0) ** 2)
    assert worst_inl(line() + swapped) == pytest.approx(1.3e-12, rel=1e-3)
    assert worst_inl(line() - swapped) == pytest.approx(1.3e-12, rel=1e-3)


def test_short_or_garbled_delays_raise():
    with pytest.raises(MeasureError, match="256"):
        worst_inl(line()[:255])
    tau = line()
    tau[17] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        worst_inl(tau)


def search_rows(full_scales):
    return [[trim, 700e-12, 700e-12 + value] for trim, value in enumerate(full_scales)]


def test_trim_closest_to_500_ps():
    full_scales = [640e-12, 600e-12, 565e-12, 532e-12, 503e-12, 478e-12, 455e-12, 434e-12]
    assert choose_trim(search_rows(full_scales))[0] == 4
    full_scales = [640e-12, 600e-12, 565e-12, 532e-12, 510e-12, 497e-12, 455e-12, 434e-12]
    assert choose_trim(search_rows(full_scales))[0] == 5


def test_trim_search_rejects_failed_or_short_rows():
    rows = search_rows([600e-12] * 8)
    rows[3][1] = -1
    with pytest.raises(MeasureError, match="failed"):
        choose_trim(rows)
    with pytest.raises(MeasureError, match="8 rows"):
        choose_trim(search_rows([600e-12] * 7))


def test_supply_shift_takes_the_worst_either_sign():
    before = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert supply_shift(before, before + np.array([0.5, -1.5, 1.0]) * 1e-12) == pytest.approx(1.5e-12)
    assert supply_shift(before, before + np.array([1.5, -0.5, 1.0]) * 1e-12) == pytest.approx(1.5e-12)
    with pytest.raises(MeasureError):
        supply_shift(before, before[:2])


def clock(delays, vdd=1.2, step=1e-12):
    time = np.arange(0, len(delays) * 10e-9, step)
    ref = np.zeros_like(time)
    ref_d = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = 2e-9 + index * 10e-9
        ref += vdd * np.clip((time - start) / 50e-12, 0, 1) * (time < start + 5e-9)
        ref_d += vdd * np.clip((time - start - delay) / 50e-12, 0, 1) * (time < start + 5e-9)
    return time, ref, ref_d, np.full_like(time, vdd)


def test_edge_delays_of_a_known_clock():
    delays = [700e-12, 950e-12, 1200e-12]
    time, ref, ref_d, vdd = clock(delays)
    starts, measured = edge_delays(time, ref, ref_d, vdd, 3)
    assert measured == pytest.approx(delays, abs=0.05e-12)
    assert starts[1] - starts[0] == pytest.approx(10e-9, abs=1e-13)


def test_edge_delays_missing_edge_raises():
    time, ref, ref_d, vdd = clock([700e-12, 950e-12])
    ref_d[(time > 12e-9) & (time < 17e-9)] = 0
    with pytest.raises(MeasureError, match="ref_d rises"):
        edge_delays(time, ref, ref_d, vdd, 2)
    with pytest.raises(MeasureError, match="expected 3"):
        edge_delays(*clock([700e-12, 950e-12]), 3)


def test_warmup_edge_may_lack_ref_d():
    time, ref, ref_d, vdd = clock([700e-12, 950e-12])
    ref_d[time < 7e-9] = 0
    starts, measured = edge_delays(time, ref, ref_d, vdd, 2, warmup=1)
    assert np.isnan(measured[0]) and measured[1] == pytest.approx(950e-12, abs=0.05e-12)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_trim_search(tmp_path / "none.txt")
    bad = tmp_path / "trim_search.txt"
    bad.write_text("0 7e-10 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_trim_search(bad)
    chosen = tmp_path / "trim_chosen.txt"
    chosen.write_text("four\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_chosen(chosen)


def test_main_without_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        dtc_post.main()


def test_coarse_time_step_at_an_edge_raises():
    time = np.array([0.0, 2e-12, 4e-12, 54e-12, 56e-12])
    check_resolution(time, np.array([1e-12, 55e-12]))
    with pytest.raises(MeasureError, match="coarser"):
        check_resolution(time, np.array([1e-12, 30e-12]))


def test_major_dnl_of_a_step_at_code_128():
    tau = 2e-12 * np.arange(CODES)
    tau[128:] += 3e-12
    dnl = major_dnl(tau)
    lsb = (tau[-1] - tau[0]) / (CODES - 1)
    assert dnl[128] == pytest.approx(2e-12 + 3e-12 - lsb, abs=1e-16)
    assert dnl[64] == pytest.approx(2e-12 - lsb, abs=1e-16)
    assert dnl[128] > 2.9e-12 and abs(dnl[16]) < 0.02e-12


def test_major_dnl_sign_follows_a_short_step():
    tau = 2e-12 * np.arange(CODES)
    tau[16:] -= 1e-12
    assert major_dnl(tau)[16] < -0.9e-12


def test_major_dnl_rejects_short_delays():
    with pytest.raises(MeasureError):
        major_dnl(np.zeros(10))
