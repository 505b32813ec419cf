import numpy as np
import pytest

from measure import dco_post
from measure.dco_post import MID_POINTS, RUNS, band_figures, frequency, measure_run, start_errors, table
from measure.waveform import MeasureError

VDD = 1.2
HIGH = (0, 0, 0, 0)
LOW = (1, 1, 1, 1)


def band_table(top=2.66e9, step=13e6, span=30e6):
    high = top - step * np.arange(32)
    return high, high - span


def test_band_figures_known_answer():
    high, low = band_table()
    bands = band_figures(high, low)
    assert bands["fmax"] == pytest.approx(2.66e9)
    assert bands["fmin"] == pytest.approx(2.66e9 - 31 * 13e6 - 30e6)
    # (30 - 13) / 30 of every band
    assert bands["overlap"] == pytest.approx(100 * 17 / 30)
    assert bands["step_min"] == pytest.approx(13e6)


def test_band_figures_pick_the_worst_pair_in_either_order():
    high, low = band_table()
    narrow = high.copy()
    narrow[21] -= 10e6  # band 20 to 21 overlaps by (20 - 13) / 30 only
    bands = band_figures(narrow, low)
    assert bands["overlap"] == pytest.approx(100 * 7 / 30)
    assert bands["overlap_band"] == 20

    wide = high.copy()
    wide[21] += 10e6
    wide[6] -= 12e6  # band 5 to 6 now the worst
    bands = band_figures(wide, low)
    assert bands["overlap"] == pytest.approx(100 * 5 / 30)
    assert bands["overlap_band"] == 5


def test_band_figures_give_a_gap_as_negative_overlap():
    high, low = band_table(step=40e6)
    assert band_figures(high, low)["overlap"] == pytest.approx(-100 * 10 / 30)


def test_band_figures_reject_a_band_raised_by_its_banks():
    high, low = band_table()
    low[7] = high[7] + 1e6
    with pytest.raises(MeasureError, match="band 7"):
        band_figures(high, low)


def test_band_figures_reject_unequal_tables():
    high, low = band_table()
    with pytest.raises(MeasureError):
        band_figures(high, low[:-1])


def test_frequency_of_a_sine():
    time = np.arange(0, 2e-9, 5e-12)
    tank = 0.5 * np.sin(2 * np.pi * 2.4137e9 * time + 0.3)
    assert frequency(time, tank, 1.2e-9, 2e-9) == pytest.approx(2.4137e9, rel=2e-4)


def test_frequency_of_a_flat_tank_raises():
    time = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(MeasureError, match="does not oscillate"):
        frequency(time, np.zeros_like(time), 1.2e-9, 2e-9)


# SYNTHETIC RUNS

def known_frequency(key):
    high, low = band_table()
    if key[0] == "high":
        return high[key[1]]
    if key[0] == "low":
        return low[key[1]]
    return {"mid": 2.45e9, "fine_0": 2.4516e9, "fine_64": 2.4484e9,
            "track_0": 2.462e9, "track_16": 2.436e9}[key]


def levels(key):
    """(code, track_high, track_low, fine_high, fine_low) of a point."""
    if isinstance(key, tuple):
        return (key[1], *(HIGH if key[0] == "high" else LOW))
    track_low, track_high, fine_low, fine_high = MID_POINTS[key]
    return (16, track_high, track_low, fine_high, fine_low)


def run_waves(points, hold=1.4e-9, sample=2e-12, clock_swing=VDD, shift=None):
    """Waveforms of one run's wrdata file for a list of keys held in turn.

    shift maps a position in the run to a relative frequency error of that hold.
    """
    shift = shift or {}
    time = np.arange(0, hold * len(points), sample)
    index = np.minimum((time // hold).astype(int), len(points) - 1)
    tank = np.zeros_like(time)
    controls = np.zeros((9, len(time)))
    phase = 0.0
    for n, key in enumerate(points):
        inside = index == n
        f = known_frequency(key) * (1 + shift.get(n, 0.0))
        t = time[inside]
        tank[inside] = 0.5 * np.sin(phase + 2 * np.pi * f * (t - t[0]))
        phase += 2 * np.pi * f * (t[-1] - t[0] + sample)
        code, *setting = levels(key)
        bits = [(code >> b) & 1 for b in (4, 3, 2, 1, 0)] + setting
        controls[:, inside] = np.array(bits)[:, None] * VDD
    clock = np.where(tank > 0, clock_swing, 0.0)
    supply = np.full_like(time, 2.5e-3)
    return time, [tank, clock, clock, supply, np.full_like(time, VDD), *controls]


def plan():
    """Eight runs that hold every point, with bands 0, 16, 24 and 31 set at the operating point."""
    runs = [[("high", 16), *[("high", k) for k in range(17, 24)], ("high", 0), ("high", 24)],
            [("low", 0), *[("low", k) for k in range(1, 16)], ("low", 0)],
            [("high", 24), *[("high", k) for k in range(25, 32)], ("high", 16)],
            [("low", 16), *[("low", k) for k in range(17, 32)]],
            [("high", 31), *[("high", k) for k in range(1, 16)], ("high", 31)],
            ["mid", "fine_0", "fine_64", "track_0", "track_16"],
            [("high", 8)],
            [("low", 8)]]
    assert len(runs) == len(RUNS)
    return runs


def measure(runs, shifts=None):
    shifts = shifts or {}
    return [measure_run(*run_waves(points, shift=shifts.get(n)))[0] for n, points in enumerate(runs)]


def write(path, time, columns):
    data = np.empty((len(time), 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt="%.9e")


def test_run_reads_every_point_and_marks_the_first():
    points, vdd = measure_run(*run_waves([("low", 31), ("high", 3), "fine_64", ("low", 31)]))
    assert vdd == pytest.approx(VDD)
    assert [p["key"] for p in points] == [("low", 31), ("high", 3), "fine_64", ("low", 31)]
    assert [p["first"] for p in points] == [True, False, False, False]
    for p in points:
        assert p["frequency"] == pytest.approx(known_frequency(p["key"]), rel=2e-4)


def test_table_takes_the_first_reading_and_needs_every_point():
    runs = measure(plan(), {2: {8: 0.01}})  # high 16 read 1% high as applied in the third run
    readings = table(runs)
    assert readings[("high", 16)]["frequency"] == pytest.approx(known_frequency(("high", 16)), rel=2e-4)
    runs[3] = runs[3][:-1]  # low 31 never held
    with pytest.raises(MeasureError, match=r"lacks 1 points, first \('low', 31\)"):
        table(runs)


def test_start_error_known_answer():
    runs = measure(plan(), {0: {0: 0.004}})  # high 16 read 0.4% high at the operating point
    error, band = start_errors(runs)
    assert error == pytest.approx(0.4, rel=0.05)
    assert band == 16


def test_start_error_picks_the_worst_band_in_either_order():
    runs = measure(plan(), {0: {0: 0.002}, 4: {0: -0.003}})
    error, band = start_errors(runs)
    assert error == pytest.approx(0.3, rel=0.05)
    assert band == 31

    runs = measure(plan(), {0: {0: 0.003}, 4: {0: -0.002}})
    error, band = start_errors(runs)
    assert error == pytest.approx(0.3, rel=0.05)
    assert band == 16


def test_start_error_reads_a_switch_stuck_off_at_the_operating_point():
    # The first-cut DCO read band 21 near 2.66 GHz when set at the operating point.
    stuck = 2.66e9 / known_frequency(("high", 16)) - 1
    error, band = start_errors(measure(plan(), {0: {0: stuck}}))
    assert error == pytest.approx(100 * stuck, rel=0.01)
    assert band == 16


def test_start_error_without_a_required_pair_raises():
    runs = plan()
    runs[2] = runs[2][:-1]  # high 16 is never applied after the start
    with pytest.raises(MeasureError, match="band 16 is not read"):
        start_errors(measure(runs))


def test_run_with_a_weak_clock_raises():
    with pytest.raises(MeasureError, match="ck_div swings"):
        measure_run(*run_waves([("high", 0), ("high", 1)], clock_swing=0.5))


def test_run_holding_a_code_outside_the_sweep_raises():
    time, columns = run_waves([("high", 0), ("high", 1)])
    columns[5 + 6][len(time) // 2:] = VDD  # track_low alone rises in the second hold
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        measure_run(time, columns)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name, points in zip(RUNS, plan()):
        write(tmp_path / name, *run_waves(points, sample=4e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmax_ghz"]) == pytest.approx(2.66, rel=1e-4)
    assert float(printed["fmin_ghz"]) == pytest.approx((2.66e9 - 31 * 13e6 - 30e6) / 1e9, rel=1e-4)
    assert float(printed["overlap_pct"]) == pytest.approx(100 * 17 / 30, abs=1.0)
    assert float(printed["fine_step_khz"]) == pytest.approx(50, rel=0.05)
    assert float(printed["track_step_mhz"]) == pytest.approx(1.625, rel=0.02)
    assert float(printed["band_start_error_pct"]) < 0.02
    assert float(printed["dco_power_mw"]) == pytest.approx(3.0, rel=1e-3)
    assert (tmp_path / "dco_bands.csv").read_text().startswith("coarse,f_high_ghz,f_low_ghz\n0,2.66")


def test_main_fails_a_band_that_moves_with_the_start(tmp_path, monkeypatch, capsys):
    shifts = {2: {0: 0.006}}  # high 24 read 0.6% high at the operating point
    for n, (name, points) in enumerate(zip(RUNS, plan())):
        write(tmp_path / name, *run_waves(points, sample=4e-12, shift=shifts.get(n)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="band 24 reads 0.6% apart"):
        dco_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["band_start_error_pct"]) == pytest.approx(0.6, rel=0.05)


def test_main_without_a_run_raises(tmp_path, monkeypatch):
    for name, points in zip(RUNS[:-1], plan()[:-1]):
        write(tmp_path / name, *run_waves(points, sample=4e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="dco_run8.dat: missing"):
        dco_post.main()


def test_main_with_a_garbled_run_raises(tmp_path, monkeypatch):
    (tmp_path / RUNS[0]).write_text("0 1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dco_post.main()
