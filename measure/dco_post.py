import os

import numpy as np

from measure.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

RUNS = [f"dco_run{n}.dat" for n in range(1, 9)]
TABLE = "dco_bands.csv"
COLUMNS = 14
CONTROLS = ["coarse4", "coarse3", "coarse2", "coarse1", "coarse0",
            "track_high", "track_low", "fine_high", "fine_low"]
BANDS = 32
WINDOW = 0.6e-9  # measured tail of every held code, over a cycle at 1.7 GHz
SHORTEST = 0.7e-9  # a shorter span is an edge between two held codes

# Bands that must be read both as set at the operating point and as applied after the start
START_BANDS = (0, 16, 24, 31)
START_TOLERANCE_PCT = 0.5

# (track_low, track_high, fine_low, fine_high) of the named points, all at coarse 16
MID_POINTS = {
    "mid": (1, 0, 1, 0),
    "fine_0": (1, 0, 0, 0),
    "fine_64": (1, 0, 1, 1),
    "track_0": (0, 0, 1, 0),
    "track_16": (1, 1, 1, 0),
}


def held_codes(time, controls, vdd):
    """Split a run into spans of constant control levels.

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
    if len(edges) < 2:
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


def point_key(levels):
    """('high', k), ('low', k) or a MID_POINTS name for one held code."""
    code = int("".join(str(bit) for bit in levels[:5]), 2)
    track_high, track_low, fine_high, fine_low = levels[5:]
    if levels[5:] == (0, 0, 0, 0):
        return ("high", code)
    if levels[5:] == (1, 1, 1, 1):
        return ("low", code)
    if code == 16:
        for name, state in MID_POINTS.items():
            if state == (track_low, track_high, fine_low, fine_high):
                return name
    return None


def measure_run(time, columns):
    """Frequency of every held code of one run, in the order held.

    Each point is a dict of key, frequency, window and first, where first marks the code that
    was set at the operating point.
    """
    tank, clock_div, clock_out, supply, vdd_trace = columns[:5]
    vdd = float(np.median(vdd_trace))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"supply reads {vdd:.3f} V")
    points = []
    for start, end, levels in held_codes(time, columns[5:], vdd):
        if end - start < SHORTEST:
            if start == time[0]:
                raise MeasureError(f"the code set at the operating point is held only {end - start:.3e} s")
            continue
        key = point_key(levels)
        if key is None:
            raise MeasureError(f"held code {levels} at {start:.3e} s is not a point of the sweep")
        window = (end - WINDOW, end)
        f = frequency(time, tank, *window)
        cycles = int(round(f * WINDOW))
        check_clock(time, clock_div, "ck_div", vdd, *window, cycles)
        check_clock(time, clock_out, "ck_out", vdd, *window, cycles)
        points.append({"key": key, "frequency": f, "window": window, "first": start == time[0]})
    if not points:
        raise MeasureError("run holds no code")
    return points, vdd


def table(runs):
    """Frequency of every point from its first reading over the runs in order."""
    readings = {}
    for points in runs:
        for point in points:
            readings.setdefault(point["key"], point)
    missing = [("high", k) for k in range(BANDS) if ("high", k) not in readings]
    missing += [("low", k) for k in range(BANDS) if ("low", k) not in readings]
    missing += [name for name in MID_POINTS if name not in readings]
    if missing:
        raise MeasureError(f"sweep lacks {len(missing)} points, first {missing[0]}")
    return readings


def start_errors(runs, required=START_BANDS):
    """Largest difference between a band end set at the operating point and the same end applied later.

    Returns (error_pct, band) of the worst pair, in percent of the applied reading. Every band in
    required must have such a pair.
    """
    at_start = {}
    applied = {}
    for points in runs:
        for point in points:
            if isinstance(point["key"], tuple):
                target = at_start if point["first"] else applied
                target.setdefault(point["key"], []).append(point["frequency"])
    worst = None
    for key in sorted(set(at_start) & set(applied)):
        for f_start in at_start[key]:
            for f_applied in applied[key]:
                error = 100.0 * abs(f_start - f_applied) / f_applied
                if worst is None or error > worst[0]:
                    worst = (error, key[1])
    paired = {key[1] for key in set(at_start) & set(applied)}
    lacking = [band for band in required if band not in paired]
    if lacking:
        raise MeasureError(f"band {lacking[0]} is not read both as set at the operating point and as applied after the start")
    return worst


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
    runs = []
    for name in RUNS:
        time, columns = read_wrdata(os.path.join(folder, name), COLUMNS)
        points, vdd = measure_run(time, columns)
        for point in points:
            point.update(time=time, supply=columns[3], vdd=vdd)
        runs.append(points)
    readings = table(runs)

    high = [readings[("high", k)]["frequency"] for k in range(BANDS)]
    low = [readings[("low", k)]["frequency"] for k in range(BANDS)]
    with open(os.path.join(folder, TABLE), "w") as out:
        out.write("coarse,f_high_ghz,f_low_ghz\n")
        for k in range(BANDS):
            out.write(f"{k},{high[k] / 1e9:.6f},{low[k] / 1e9:.6f}\n")

    bands = band_figures(high, low)
    figure("fmin_ghz", bands["fmin"] / 1e9)
    figure("fmax_ghz", bands["fmax"] / 1e9)
    figure("overlap_pct", bands["overlap"])
    figure("overlap_worst_band", bands["overlap_band"])
    figure("coarse_step_min_mhz", bands["step_min"] / 1e6)
    figure("coarse_step_max_mhz", bands["step_max"] / 1e6)
    figure("f_tt_mid_ghz", readings["mid"]["frequency"] / 1e9)
    fine = (readings["fine_0"]["frequency"] - readings["fine_64"]["frequency"]) / 64
    figure("fine_step_khz", fine / 1e3)
    track = (readings["track_0"]["frequency"] - readings["track_16"]["frequency"]) / 16
    figure("track_step_mhz", track / 1e6)
    error, band = start_errors(runs)
    figure("band_start_error_pct", error)
    figure("band_start_worst_band", band)
    mid = readings["mid"]
    figure("dco_power_mw", 1e3 * mean_power(mid["time"], mid["supply"], mid["vdd"], mid["window"]))
    if error > START_TOLERANCE_PCT:
        raise MeasureError(f"band {band} reads {error:.3g}% apart set at the operating point and applied after "
                           f"the start, over {START_TOLERANCE_PCT}%")


if __name__ == "__main__":
    run_script(main, "dco_post")
