import numpy as np
import pytest

from model import dco_post
from model.dco_post import MID_POINTS, band_figures, frequency, measure_points
from model.waveform import MeasureError

VDD = 1.2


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


# SYNTHETIC SWEEP

def schedule():
    points = []
    for k in range(32):
        points.append(((k, 0, 0, 0, 0), ("high", k)))
        points.append(((k, 1, 1, 1, 1), ("low", k)))
    for name, (track_low, track_high, fine_low, fine_high) in MID_POINTS.items():
        points.append(((16, track_low, track_high, fine_low, fine_high), name))
    return points


def known_frequency(key):
    high, low = band_table()
    if key[0] == "high":
        return high[key[1]]
    if key[0] == "low":
        return low[key[1]]
    return {"mid": 2.45e9, "fine_0": 2.4516e9, "fine_64": 2.4484e9,
            "track_0": 2.462e9, "track_16": 2.436e9}[key]


def sweep(points, hold=1.4e-9, sample=2e-12, clock_swing=VDD):
    """Waveforms of the deck's wrdata file for a list of ((code, tl, th, fl, fh), key)."""
    time = np.arange(0, hold * len(points), sample)
    index = np.minimum((time // hold).astype(int), len(points) - 1)
    tank = np.zeros_like(time)
    controls = np.zeros((9, len(time)))
    phase = 0.0
    for n, ((code, track_low, track_high, fine_low, fine_high), key) in enumerate(points):
        inside = index == n
        f = known_frequency(key)
        t = time[inside]
        tank[inside] = 0.5 * np.sin(phase + 2 * np.pi * f * (t - t[0]))
        phase += 2 * np.pi * f * (t[-1] - t[0] + sample)
        bits = [(code >> b) & 1 for b in (4, 3, 2, 1, 0)] + [track_high, track_low, fine_high, fine_low]
        controls[:, inside] = np.array(bits)[:, None] * VDD
    clock = np.where(tank > 0, clock_swing, 0.0)
    supply = np.full_like(time, 2.5e-3)
    return time, [tank, clock, clock, supply, np.full_like(time, VDD), *controls]


def write(path, time, columns):
    data = np.empty((len(time), 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt="%.9e")


def test_sweep_gives_every_point():
    time, columns = sweep(schedule())
    points, vdd = measure_points(time, columns)
    assert vdd == pytest.approx(VDD)
    for key in [("high", 0), ("low", 31), ("high", 16), "mid", "fine_64", "track_0"]:
        assert points[key]["frequency"] == pytest.approx(known_frequency(key), rel=2e-4)


def test_sweep_missing_a_point_raises():
    time, columns = sweep(schedule()[:-1])
    with pytest.raises(MeasureError, match="lacks 1 points"):
        measure_points(time, columns)


def test_sweep_with_a_weak_clock_raises():
    time, columns = sweep(schedule()[:4], clock_swing=0.5)
    with pytest.raises(MeasureError, match="ck_div swings"):
        measure_points(time, columns)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    time, columns = sweep(schedule(), sample=4e-12)
    write(tmp_path / "dco_sweep.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dco_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmax_ghz"]) == pytest.approx(2.66, rel=1e-4)
    assert float(printed["fmin_ghz"]) == pytest.approx((2.66e9 - 31 * 13e6 - 30e6) / 1e9, rel=1e-4)
    assert float(printed["overlap_pct"]) == pytest.approx(100 * 17 / 30, abs=1.0)
    assert float(printed["fine_step_khz"]) == pytest.approx(50, rel=0.05)
    assert float(printed["track_step_mhz"]) == pytest.approx(1.625, rel=0.02)
    assert float(printed["dco_power_mw"]) == pytest.approx(3.0, rel=1e-3)
    assert (tmp_path / "dco_bands.csv").read_text().startswith("coarse,f_high_ghz,f_low_ghz\n0,2.66")


def test_main_without_the_sweep_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        dco_post.main()


def test_main_with_a_garbled_sweep_raises(tmp_path, monkeypatch):
    (tmp_path / "dco_sweep.dat").write_text("0 1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dco_post.main()
