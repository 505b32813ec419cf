import os

import numpy as np

from model.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

SWEEP = "dco_sweep.dat"
TABLE = "dco_bands.csv"
COLUMNS = 14
CONTROLS = ["coarse4", "coarse3", "coarse2", "coarse1", "coarse0",
            "track_high", "track_low", "fine_high", "fine_low"]
BANDS = 32
WINDOW = 0.9e-9  # measured tail of every held code
SHORTEST = 1.2e-9  # a shorter hold has not settled

# (track_low, track_high, fine_low, fine_high) of the named points, all at coarse 16
MID_POINTS = {
    "mid": (1, 0, 1, 0),
    "fine_0": (1, 0, 0, 0),
    "fine_64": (1, 0, 1, 1),
    "track_0": (0, 0, 1, 0),
    "track_16": (1, 1, 1, 0),
}


def held_codes(time, controls, vdd):
    """Split the sweep into spans of constant control levels.

    Returns (start, end, levels) with levels a tuple of 0/1 in CONTROLS order.
    """
    levels = np.stack(controls, axis=1) > vdd / 2
    change = np.nonzero(np.any(levels[1:] != levels[:-1], axis=1))[0] + 1
    bounds = [0, *change, len(time)]
    spans = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        spans.append((time[first], time[last - 1], tuple(int(x) for x in levels[first])))
    return spans


def frequency(time, tank, start, end):
    """Mean frequency from the zero crossings of the differential tank within [start, end]."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples between {start:.3e} and {end:.3e} s")
    t, v = time[inside], tank[inside]
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if len(edges) < 3:
        raise MeasureError(f"tank does not oscillate between {start:.3e} and {end:.3e} s")
    half_period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1.0 / (2.0 * half_period)


def check_clock(time, clock, name, vdd, start, end, cycles):
    """The clock must swing rail to rail and toggle once a tank cycle."""
    inside = (time >= start) & (time <= end)
    swing = np.ptp(clock[inside])
    if swing < 0.8 * vdd:
        raise MeasureError(f"{name} swings {swing:.3f} V, under 80% of {vdd:.3f} V, near {end:.3e} s")
    count = len(crossings(time[inside], clock[inside], vdd / 2, "rise"))
    if abs(count - cycles) > 1:
        raise MeasureError(f"{name} has {count} rising edges against {cycles} tank cycles near {end:.3e} s")


def measure_points(time, columns):
    """Frequency of every held code, keyed by ('high', k), ('low', k) or a MID_POINTS name."""
    tank, clock_div, clock_out, supply, vdd_trace = columns[:5]
    vdd = float(np.median(vdd_trace))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"supply reads {vdd:.3f} V")
    points = {}
    for start, end, levels in held_codes(time, columns[5:], vdd):
        if end - start < SHORTEST:
            continue
        code = int("".join(str(bit) for bit in levels[:5]), 2)
        track_high, track_low, fine_high, fine_low = levels[5:]
        key = None
        if levels[5:] == (0, 0, 0, 0):
            key = ("high", code)
        elif levels[5:] == (1, 1, 1, 1):
            key = ("low", code)
        if code == 16:
            for name, state in MID_POINTS.items():
                if state == (track_low, track_high, fine_low, fine_high):
                    key = name
        if key is None:
            raise MeasureError(f"held code {levels} at {start:.3e} s is not a point of the sweep")
        if key in points:
            raise MeasureError(f"point {key} is held twice")
        window = (end - WINDOW, end)
        f = frequency(time, tank, *window)
        cycles = int(round(f * WINDOW))
        check_clock(time, clock_div, "ck_div", vdd, *window, cycles)
        check_clock(time, clock_out, "ck_out", vdd, *window, cycles)
        points[key] = {"frequency": f, "window": window}
    missing = [("high", k) for k in range(BANDS) if ("high", k) not in points]
    missing += [("low", k) for k in range(BANDS) if ("low", k) not in points]
    missing += [name for name in MID_POINTS if name not in points]
    if missing:
        raise MeasureError(f"sweep lacks {len(missing)} points, first {missing[0]}")
    return points, vdd


def band_figures(high, low):
    """Range and least overlap of adjacent bands; band k + 1 is the next lower in frequency.

    overlap(k) = 100 * (high[k+1] - low[k]) / (high[k] - low[k]), so 100% is a band that
    repeats its neighbour and a negative value is a gap.
    """
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.shape != low.shape or high.ndim != 1 or len(high) < 2:
        raise MeasureError("band ends must be two equal vectors of at least two bands")
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise MeasureError("band ends hold a value that is not finite")
    span = high - low
    if np.any(span <= 0):
        k = int(np.argmin(span))
        raise MeasureError(f"band {k} spans {span[k]:.4g} Hz; tracking and fine must lower it")
    overlap = 100.0 * (high[1:] - low[:-1]) / span[:-1]
    worst = int(np.argmin(overlap))
    step = high[:-1] - high[1:]
    return {
        "fmin": float(np.min(low)),
        "fmax": float(np.max(high)),
        "overlap": float(overlap[worst]),
        "overlap_band": worst,
        "step_min": float(np.min(step)),
        "step_max": float(np.max(step)),
    }


def mean_power(time, supply, vdd, window):
    inside = (time >= window[0]) & (time <= window[1])
    t, i = time[inside], supply[inside]
    return vdd * np.trapezoid(i, t) / (t[-1] - t[0])


def main():
    folder = run_dir()
    time, columns = read_wrdata(os.path.join(folder, SWEEP), COLUMNS)
    points, vdd = measure_points(time, columns)

    high = [points[("high", k)]["frequency"] for k in range(BANDS)]
    low = [points[("low", k)]["frequency"] for k in range(BANDS)]
    with open(os.path.join(folder, TABLE), "w") as table:
        table.write("coarse,f_high_ghz,f_low_ghz\n")
        for k in range(BANDS):
            table.write(f"{k},{high[k] / 1e9:.6f},{low[k] / 1e9:.6f}\n")

    bands = band_figures(high, low)
    figure("fmin_ghz", bands["fmin"] / 1e9)
    figure("fmax_ghz", bands["fmax"] / 1e9)
    figure("overlap_pct", bands["overlap"])
    figure("overlap_worst_band", bands["overlap_band"])
    figure("coarse_step_min_mhz", bands["step_min"] / 1e6)
    figure("coarse_step_max_mhz", bands["step_max"] / 1e6)
    figure("f_tt_mid_ghz", points["mid"]["frequency"] / 1e9)
    fine = (points["fine_0"]["frequency"] - points["fine_64"]["frequency"]) / 64
    figure("fine_step_khz", fine / 1e3)
    track = (points["track_0"]["frequency"] - points["track_16"]["frequency"]) / 16
    figure("track_step_mhz", track / 1e6)
    figure("dco_power_mw", 1e3 * mean_power(time, columns[3], vdd, points["mid"]["window"]))


if __name__ == "__main__":
    run_script(main, "dco_post")
