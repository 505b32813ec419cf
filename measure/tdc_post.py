"""Vernier TDC figures from the tdc bench's sweep of dt = t(div_o) - t(ref_d)."""

import os

import numpy as np

from measure.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

STAGES = 15
HOLD = 2  # comparisons inside the restart hold, not read
SAMPLE_DELAY = 3e-9  # after the later input edge
IDLE_WINDOW = 200e-9  # before the first comparison, bias activity only
PAIR_WINDOW = 2e-9  # largest |dt| taken as one comparison
UNDECIDED = 0.2  # share of the swing either side of mid-rail
SETTLED_PCT = 0.5  # largest change of ib_tdc over the read sweep


def edges(time, ref_d, div_o):
    """Rising edges of ref_d and div_o paired into comparisons, as (t_ref, t_div)."""
    pairs = []
    for name, value in (("ref_d", ref_d), ("div_o", div_o)):
        if np.ptp(value) <= 0:
            raise MeasureError(f"{name} never switches")
    level_ref = 0.5 * (np.min(ref_d) + np.max(ref_d))
    level_div = 0.5 * (np.min(div_o) + np.max(div_o))
    ref_rises = crossings(time, ref_d, level_ref, "rise")
    div_rises = crossings(time, div_o, level_div, "rise")
    if len(ref_rises) == 0 or len(div_rises) == 0:
        raise MeasureError("no rising edge on ref_d or div_o")
    for t_ref in ref_rises:
        nearest = div_rises[np.argmin(np.abs(div_rises - t_ref))]
        if abs(nearest - t_ref) > PAIR_WINDOW:
            raise MeasureError(f"ref_d edge at {t_ref * 1e9:.3f} ns has no div_o edge within {PAIR_WINDOW * 1e9:g} ns")
        pairs.append((t_ref, nearest))
    pairs = np.array(pairs)
    if len(np.unique(pairs[:, 1])) != len(pairs):
        raise MeasureError("one div_o edge pairs with two ref_d edges")
    return pairs[:, 0], pairs[:, 1]


def sample_bits(time, outputs, instants, high):
    """Logic levels of each output at each instant; a level near mid-rail is an error."""
    if instants[-1] > time[-1]:
        raise MeasureError(f"the outputs end at {time[-1] * 1e9:.3f} ns, before the last sample at {instants[-1] * 1e9:.3f} ns")
    bits = np.zeros((len(instants), len(outputs)), dtype=int)
    for column, (name, value) in enumerate(outputs):
        level = np.interp(instants, time, value) / high
        undecided = np.abs(level - 0.5) < UNDECIDED
        if np.any(undecided):
            first = np.nonzero(undecided)[0][0]
            raise MeasureError(f"{name} at {level[first] * high:.3f} V at {instants[first] * 1e9:.3f} ns is neither 0 nor 1")
        bits[:, column] = level > 0.5
    return bits


def count_and_bubbles(thermometer):
    """Count = the number of stages that report the leading edge still ahead.

    thermometer[:, 0] is q0, the first stage. A bubble is a 1 above a 0; it is counted as the 1 it is, so
    the count does not depend on where a bubble sits, and the bubbles are reported beside it.
    """
    thermometer = np.asarray(thermometer, dtype=int)
    count = thermometer.sum(axis=1)
    ideal = np.arange(thermometer.shape[1])[None, :] < count[:, None]
    bubbles = np.count_nonzero(np.any(thermometer != ideal, axis=1))
    return count, bubbles


def transitions(dt, count, stages=STAGES, side=1):
    """|dt_k| where the count first reaches k, k = 1..stages, on one side of dt = 0.

    side 1 takes the points at dt >= 0 and side -1 those at dt <= 0, each read outwards from zero.
    """
    if side not in (1, -1):
        raise ValueError(f"side must be 1 or -1, not {side!r}")
    dt = side * np.asarray(dt, dtype=float)
    count = np.asarray(count)
    keep = dt >= 0
    dt, count = dt[keep], count[keep]
    order = np.argsort(dt)
    dt, count = dt[order], count[order]
    name = "dt >= 0" if side > 0 else "dt <= 0"
    if len(dt) < 2:
        raise MeasureError(f"fewer than two sweep points at {name}")
    points = []
    for k in range(1, stages + 1):
        reached = np.nonzero(count >= k)[0]
        if len(reached) == 0:
            raise MeasureError(f"at {name} the count never reaches {k}: the sweep ends at |dt| = {dt[-1] * 1e12:.1f} ps")
        first = reached[0]
        if first == 0:
            raise MeasureError(f"at {name} the count is already {count[0]} at the point nearest zero, |dt| = {dt[0] * 1e12:.2f} ps")
        points.append(0.5 * (dt[first - 1] + dt[first]))
    return np.array(points)


def step_and_range(points):
    """Mean step (dt_15 - dt_1) / 14, and the range as the span of the transitions plus one step.

    The range is therefore 15 mean steps, taken from the first transition so that an offset of the
    first step does not enter it; the offset is reported on its own.
    """
    points = np.asarray(points, dtype=float)
    step = (points[-1] - points[0]) / (len(points) - 1)
    if step <= 0:
        raise MeasureError(f"the transitions do not rise: dt_1 {points[0] * 1e12:.2f} ps, dt_last {points[-1] * 1e12:.2f} ps")
    return step, points[-1] - points[0] + step


def missing_codes(count, stages=STAGES):
    return sum(1 for code in range(stages + 1) if code not in set(np.asarray(count).tolist()))


def side_codes(dt, count, side):
    """Counts of the points on one side of dt = 0, the point at zero on both."""
    dt = np.asarray(dt, dtype=float)
    return np.asarray(count)[side * dt >= 0]


def words(sign, count):
    """Mid-riser word in half steps, w = sign * (2 * count + 1), sign +1 when ref_d came first."""
    return np.where(np.asarray(sign) > 0, 1, -1) * (2 * np.asarray(count) + 1)


def word_zero(dt, word):
    """dt where the word changes sign, which must happen exactly once across the sweep."""
    order = np.argsort(dt)
    dt = np.asarray(dt, dtype=float)[order]
    positive = np.asarray(word)[order] > 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if len(changes) != 1 or positive[0] or not positive[-1]:
        where = ", ".join(f"{0.5 * (dt[i] + dt[i + 1]) * 1e12:.2f}" for i in changes)
        raise MeasureError(f"the word must go from negative to positive once across the sweep; it changes sign at [{where}] ps")
    index = changes[0]
    return 0.5 * (dt[index] + dt[index + 1])


def sign_errors(dt, word):
    """Sweep points whose word has the opposite sign to dt."""
    return int(np.count_nonzero(np.sign(np.asarray(word)) != np.sign(np.asarray(dt))))


def time_points(time, t_ref, hold=HOLD):
    """Simulator time points per comparison over the read sweep, and per 5 ns before it (bias only)."""
    time = np.asarray(time, dtype=float)
    if len(t_ref) <= hold + 1:
        raise MeasureError(f"{len(t_ref)} comparisons leave none after the {hold} in the restart hold")
    period = (t_ref[-1] - t_ref[hold]) / (len(t_ref) - 1 - hold)
    start, stop = t_ref[hold] - period / 2, t_ref[-1] + period / 2
    per_comparison = np.count_nonzero((time >= start) & (time < stop)) / (len(t_ref) - hold)
    idle_start = t_ref[0] - period / 2 - IDLE_WINDOW
    if idle_start < time[0]:
        raise MeasureError(f"less than {IDLE_WINDOW * 1e9:g} ns of idle run before the first comparison")
    idle = np.count_nonzero((time >= idle_start) & (time < t_ref[0] - period / 2)) * 5e-9 / IDLE_WINDOW
    return per_comparison, idle


def bias_drift(time, pin, t_ref, hold=HOLD):
    """Change of the ib_tdc pin voltage from the first read comparison to the last."""
    return np.interp(t_ref[-1], time, pin) - np.interp(t_ref[hold], time, pin)


def current_drift(time, current, t_ref, hold=HOLD):
    """ib_tdc at the first read comparison, and its change to the last in percent of the last."""
    first = np.interp(t_ref[hold], time, current)
    last = np.interp(t_ref[-1], time, current)
    if not abs(last) > 0:
        raise MeasureError("ib_tdc carries no current at the last comparison")
    return first, 100 * (last - first) / last


def measure(folder):
    time_in, (ref_d, div_o) = read_wrdata(os.path.join(folder, "tdc_inputs.dat"), 2)
    time_out, outputs = read_wrdata(os.path.join(folder, "tdc_outputs.dat"), STAGES + 1)
    time_bias, (pin, _, current) = read_wrdata(os.path.join(folder, "tdc_bias.dat"), 3)
    t_ref, t_div = edges(time_in, ref_d, div_o)
    per_comparison, idle = time_points(time_in, t_ref)
    drift = bias_drift(time_bias, pin, t_ref)
    bias_current, bias_drift_pct = current_drift(time_bias, current, t_ref)
    t_ref, t_div = t_ref[HOLD:], t_div[HOLD:]
    dt = t_div - t_ref
    instants = np.maximum(t_ref, t_div) + SAMPLE_DELAY
    if len(instants) > 1 and np.any(instants[:-1] >= t_ref[1:]):
        raise MeasureError("a sample falls after the next comparison")
    high = np.max(ref_d)
    names = [f"q{k}" for k in range(STAGES - 1, -1, -1)] + ["sign"]
    bits = sample_bits(time_out, list(zip(names, outputs)), instants, high)
    thermometer = bits[:, STAGES - 1::-1]
    count, bubbles = count_and_bubbles(thermometer)
    sign = bits[:, STAGES]

    # both signs
    points = {side: transitions(dt, count, side=side) for side in (1, -1)}
    steps = {side: step_and_range(points[side]) for side in (1, -1)}
    missing = {side: missing_codes(side_codes(dt, count, side)) for side in (1, -1)}

    word = words(sign, count)
    try:
        zero = word_zero(dt, word)
    except MeasureError as error:
        zero = None
        print(f"# word_zero_ps not measured: {error}")
    figures = {
        "range_ps": min(steps[1][1], steps[-1][1]) * 1e12,
        "step_ps": 0.5 * (steps[1][0] + steps[-1][0]) * 1e12,
        "missing_codes": max(missing.values()),
        "step_positive_ps": steps[1][0] * 1e12,
        "step_negative_ps": steps[-1][0] * 1e12,
        "range_positive_ps": steps[1][1] * 1e12,
        "range_negative_ps": steps[-1][1] * 1e12,
        "first_positive_ps": points[1][0] * 1e12,
        "first_negative_ps": -points[-1][0] * 1e12,
        "offset_ps": (points[1][0] - steps[1][0]) * 1e12,
        "offset_negative_ps": (points[-1][0] - steps[-1][0]) * 1e12,
        "missing_codes_positive": missing[1],
        "missing_codes_negative": missing[-1],
        "bubbles": bubbles,
        "sign_errors": sign_errors(dt, word),
        "points": len(dt),
        "time_points_per_comparison": per_comparison,
        "idle_time_points_per_5ns": idle,
        "ib_pin_drift_mv": drift * 1e3,
        "ib_tdc_ua": bias_current * 1e6,
        "ib_drift_pct": bias_drift_pct,
    }
    if zero is not None:
        figures["word_zero_ps"] = zero * 1e12
        figures["zero_bin_above_ps"] = (points[1][0] - zero) * 1e12
        figures["zero_bin_below_ps"] = (zero + points[-1][0]) * 1e12
    return figures, dt, count, sign, points


def main():
    figures, dt, count, sign, points = measure(run_dir())
    for k, point in enumerate(points[1], start=1):
        print(f"dt_{k} {point * 1e12:.2f} ps")
    for k, point in enumerate(points[-1], start=1):
        print(f"dt_-{k} {-point * 1e12:.2f} ps")
    for name, value in figures.items():
        figure(name, value)
    check_settled(figures["ib_drift_pct"])


def check_settled(drift_pct, limit=SETTLED_PCT):
    if not abs(drift_pct) <= limit:
        raise MeasureError(f"ib_tdc moves {drift_pct:+.2f}% over the sweep, more than {limit:g}%, so the bias had not settled when the sweep began")


if __name__ == "__main__":
    run_script(main, "tdc_post")
