"""Vernier TDC figures from the tdc bench's decks: dt = t(div_o) - t(ref_d) against the word read."""

import os
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

STAGES = 15
TOP = 2 * STAGES + 1       # largest word
HOLD = 2                   # comparisons inside the restart hold, not read
SAMPLE_DELAY = 3e-9        # after the later input edge
PAIR_WINDOW = 2e-9         # largest |dt| taken as one comparison
UNDECIDED = 0.2            # share of the swing either side of mid-rail
SETTLED_PCT = 0.5          # largest change of ib_tdc over a deck's read comparisons
WORST = 5
MANIFEST = "tdc_passes.txt"
SWEEPS = ("coarse", "fine")
LOOP = "loop"


# EDGES AND BITS

def refined(time, value, level, rough):
    """Crossing times from a cubic through the two samples either side of each linear estimate.

    The simulator's steps on an edge reach 15 ps, where a straight line between two samples is
    off by up to 0.15 ps, which matters beside a 0.5 ps grid. Where the four samples do not rise
    strictly (a corner of a piecewise-linear edge) the linear estimate stays.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    result = []
    for estimate in rough:
        index = int(np.searchsorted(time, estimate))
        if index < 2 or index + 2 > len(time):
            result.append(estimate)
            continue
        window = slice(index - 2, index + 2)
        scale = time[index] - time[index - 1]
        if not scale > 0 or not np.all(np.diff(value[window]) > 0):
            result.append(estimate)
            continue
        offset = (time[window] - time[index - 1]) / scale
        roots = np.roots(np.polyfit(offset, value[window] - level, 3))
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        result.append(time[index - 1] + inside[0] * scale if len(inside) == 1 else estimate)
    return np.array(result)


def edges(time, ref_d, div_o):
    """Rising edges of ref_d and div_o paired into comparisons, as (t_ref, t_div)."""
    for name, value in (("ref_d", ref_d), ("div_o", div_o)):
        if np.ptp(value) <= 0:
            raise MeasureError(f"{name} never switches")
    level_ref = 0.5 * (np.min(ref_d) + np.max(ref_d))
    level_div = 0.5 * (np.min(div_o) + np.max(div_o))
    ref_rises = refined(time, ref_d, level_ref, crossings(time, ref_d, level_ref, "rise"))
    div_rises = refined(time, div_o, level_div, crossings(time, div_o, level_div, "rise"))
    if len(ref_rises) == 0 or len(div_rises) == 0:
        raise MeasureError("no rising edge on ref_d or div_o")
    pairs = []
    for t_ref in ref_rises:
        nearest = div_rises[np.argmin(np.abs(div_rises - t_ref))]
        if abs(nearest - t_ref) > PAIR_WINDOW:
            raise MeasureError(f"ref_d edge at {t_ref * 1e9:.3f} ns has no div_o edge within {PAIR_WINDOW * 1e9:g} ns")
        pairs.append((t_ref, nearest))
    pairs = np.array(pairs)
    if len(np.unique(pairs[:, 1])) != len(pairs) or len(div_rises) != len(ref_rises):
        raise MeasureError(f"{len(ref_rises)} ref_d edges against {len(div_rises)} div_o edges")
    return pairs[:, 0], pairs[:, 1]


def rise_times(time, value, fractions=(0.2, 0.8)):
    """20 to 80% time of every rising edge, on the waveform's own low and high levels."""
    low, high = np.min(value), np.max(value)
    starts = crossings(time, value, low + fractions[0] * (high - low), "rise")
    ends = crossings(time, value, low + fractions[1] * (high - low), "rise")
    if len(starts) == 0 or len(starts) != len(ends) or np.any(ends < starts):
        raise MeasureError("rising edges without a clean pass from 20 to 80%")
    return ends - starts


def sample_bits(time, outputs, instants, high):
    """Logic levels of each output at each instant, and the (name, instant, volts) of each level still
    near mid-rail. Such a bit is read as the rail it leans to, as a capture flop would resolve it, and
    is reported beside the figures."""
    if instants[-1] > time[-1]:
        raise MeasureError(f"the outputs end at {time[-1] * 1e9:.3f} ns, before the last sample at {instants[-1] * 1e9:.3f} ns")
    bits = np.zeros((len(instants), len(outputs)), dtype=int)
    undecided = []
    for column, (name, value) in enumerate(outputs):
        level = np.interp(instants, time, value) / high
        undecided += [(name, instants[index], level[index] * high)
                      for index in np.nonzero(np.abs(level - 0.5) < UNDECIDED)[0]]
        bits[:, column] = level > 0.5
    return bits, undecided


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


def words(sign, count):
    """Mid-riser word in half steps, w = sign * (2 * count + 1), sign +1 when ref_d came first."""
    return np.where(np.asarray(sign) > 0, 1, -1) * (2 * np.asarray(count) + 1)


def current_drift(time, current, t_first, t_last):
    """ib_tdc at the first read comparison, and its change to the last in percent of the last."""
    first = np.interp(t_first, time, current)
    last = np.interp(t_last, time, current)
    if not abs(last) > 0:
        raise MeasureError("ib_tdc carries no current at the last comparison")
    return first, 100 * (last - first) / last


# ONE DECK

@dataclass
class Deck:
    dt: np.ndarray
    count: np.ndarray
    sign: np.ndarray
    bubbles: int
    ib_tdc: float
    drift_pct: float
    ref_rise: np.ndarray
    div_rise: np.ndarray
    time_points: float
    undecided: tuple = ()

    @property
    def word(self):
        return words(self.sign, self.count)


def read_deck(folder, hold=HOLD):
    """Comparisons of one deck after its restart hold, from the files its run wrote."""
    time_in, (ref_d, div_o) = read_wrdata(os.path.join(folder, "tdc_inputs.dat"), 2)
    time_out, outputs = read_wrdata(os.path.join(folder, "tdc_outputs.dat"), STAGES + 1)
    time_bias, (_, _, current) = read_wrdata(os.path.join(folder, "tdc_bias.dat"), 3)
    t_ref, t_div = edges(time_in, ref_d, div_o)
    if len(t_ref) <= hold + 1:
        raise MeasureError(f"{folder}: {len(t_ref)} comparisons leave none after the {hold} in the restart hold")
    ib_tdc, drift_pct = current_drift(time_bias, current, t_ref[hold], t_ref[-1])
    span = (time_in >= t_ref[hold]) & (time_in < t_ref[-1])
    time_points = np.count_nonzero(span) / (len(t_ref) - 1 - hold)
    t_ref, t_div = t_ref[hold:], t_div[hold:]
    instants = np.maximum(t_ref, t_div) + SAMPLE_DELAY
    if np.any(instants[:-1] >= np.minimum(t_ref, t_div)[1:]):
        raise MeasureError(f"{folder}: a sample falls after the next comparison")
    names = [f"q{k}" for k in range(STAGES - 1, -1, -1)] + ["sign"]
    bits, undecided = sample_bits(time_out, list(zip(names, outputs)), instants, np.max(ref_d))
    count, bubbles = count_and_bubbles(bits[:, STAGES - 1::-1])
    return Deck(t_div - t_ref, count, bits[:, STAGES], bubbles, ib_tdc, drift_pct,
                rise_times(time_in, ref_d), rise_times(time_in, div_o), time_points, tuple(undecided))


def read_manifest(folder):
    """(pass, deck folder) pairs that the bench wrote, in run order."""
    path = os.path.join(folder, MANIFEST)
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing, so the bench's decks are unknown")
    passes = []
    for number, line in enumerate(open(path).read().splitlines(), start=1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in SWEEPS + (LOOP,):
            raise MeasureError(f"{path} line {number}: expected 'PASS DECK', PASS one of {SWEEPS + (LOOP,)}, read {line!r}")
        passes.append((parts[0], os.path.join(folder, parts[1])))
    missing = [name for name in SWEEPS + (LOOP,) if name not in [kind for kind, _ in passes]]
    if missing:
        raise MeasureError(f"{path}: no deck of the {', '.join(missing)} pass")
    return passes


# TRANSITIONS AND BINS

def crossing(dt, word, level):
    """dt where the word passes level, as (position, bracket, misplaced).

    The split between sorted points is the one that leaves the fewest words on the wrong side, so a
    stray reading moves no edge; misplaced counts those left. The bracket is the gap between the
    points around the split. position is -inf when every word lies above level and +inf when none does.
    """
    dt = np.asarray(dt, dtype=float)
    order = np.argsort(dt, kind="stable")
    dt = dt[order]
    above = np.asarray(word)[order] > level
    if len(dt) == 0:
        raise MeasureError("no comparisons")
    wrong = np.concatenate([[0], np.cumsum(above)]) + np.concatenate([np.cumsum(~above[::-1])[::-1], [0]])
    inner = wrong[1:-1]
    if len(inner) == 0 or min(wrong[0], wrong[-1]) < inner.min():
        return (-np.inf if wrong[0] <= wrong[-1] else np.inf), np.inf, int(min(wrong[0], wrong[-1]))
    splits = np.nonzero(inner == inner.min())[0] + 1
    first, last = splits[0], splits[-1]
    position = 0.5 * (0.5 * (dt[first - 1] + dt[first]) + 0.5 * (dt[last - 1] + dt[last]))
    return position, dt[last] - dt[first - 1], int(inner.min())


def levels(dt, word, stages=STAGES):
    """crossing() at every even level from -2 stages to 2 stages."""
    return {level: crossing(dt, word, level) for level in range(-2 * stages, 2 * stages + 1, 2)}


def bins(dt, word, stages=STAGES):
    """Each code's bin as {code: (low, high, reads)}, its edges the crossings of the levels either side."""
    edge = levels(dt, word, stages)
    word = np.asarray(word)
    top = 2 * stages + 1
    result = {}
    for code in range(-top, top + 1, 2):
        low = edge[code - 1][0] if code > -top else -np.inf
        high = edge[code + 1][0] if code < top else np.inf
        result[code] = (low, high, int(np.count_nonzero(word == code)))
    return result


def missing(bin_table):
    """Codes never read or whose bin has no width."""
    return [code for code, (low, high, reads) in bin_table.items() if reads == 0 or not high > low]


def zero_bin(bin_table):
    """Edges of the count-0 bin (codes -1 and +1 together), or None when no comparison reads count 0."""
    low, high = bin_table[-1][0], bin_table[1][1]
    if bin_table[-1][2] + bin_table[1][2] == 0 or not high > low or not np.isfinite(low) or not np.isfinite(high):
        return None
    return low, high


def side_transitions(level_table, stages=STAGES):
    """|dt| of the transitions k = 1..stages on each side: {1: ..., -1: ...} with their brackets."""
    points, brackets = {}, {}
    for side in (1, -1):
        found = [level_table[side * 2 * k] for k in range(1, stages + 1)]
        points[side] = np.array([side * position for position, _, _ in found])
        brackets[side] = np.array([bracket for _, bracket, _ in found])
    return points, brackets


def fit_step(points, brackets):
    """Least-squares slope of the transitions against k, one intercept for each side.

    Returns the step, the rms residual, and the largest slope error that the brackets allow, each
    transition being anywhere inside its bracket.
    """
    numerator = denominator = bound = 0.0
    residuals, used = [], []
    for side in (1, -1):
        k = np.arange(1, len(points[side]) + 1, dtype=float)
        keep = np.isfinite(points[side]) & np.isfinite(brackets[side])
        if np.count_nonzero(keep) < 2:
            continue
        k, value, bracket = k[keep], points[side][keep], brackets[side][keep]
        centred = k - k.mean()
        numerator += np.sum(centred * (value - value.mean()))
        denominator += np.sum(centred ** 2)
        bound += np.sum(np.abs(centred) * bracket / 2)
        used.append((k, value))
    if not denominator > 0:
        raise MeasureError("fewer than two transitions on either side, so no step")
    step = numerator / denominator
    for k, value in used:
        residuals += list(value - value.mean() - step * (k - k.mean()))
    return step, float(np.sqrt(np.mean(np.square(residuals)))), bound / denominator


def side_range(points):
    """Span of the transitions plus one mean step, (dt_15 - dt_1) * 15 / 14, or None if one lies outside the sweep."""
    if not np.all(np.isfinite(points)):
        return None
    return (points[-1] - points[0]) * len(points) / (len(points) - 1)


def misread(dt, word, step, stages=STAGES):
    """Words beyond the ideal mid-riser's half step, in word units: max(0, |w - 2 dt / step| - 1).

    2 dt / step is clipped at the largest word, so a saturated word beyond the range is no misreading.
    """
    top = 2 * stages + 1
    ideal = np.clip(2 * np.asarray(dt, dtype=float) / step, -top, top)
    return np.maximum(0.0, np.abs(np.asarray(word) - ideal) - 1)


def worst(values, count=WORST):
    """Indices of the largest values, largest first, the earlier first among equals."""
    return np.argsort(-np.asarray(values, dtype=float), kind="stable")[:count]


def against_bins(dt, word, bin_table):
    """For each comparison, how far dt lies outside the sweep's bin of the word read (0 inside it)."""
    distance = []
    for value, code in zip(np.asarray(dt, dtype=float), np.asarray(word)):
        low, high, _ = bin_table.get(int(code), (np.nan, np.nan, 0))
        if not high > low:
            distance.append(np.inf)
        else:
            distance.append(max(0.0, low - value, value - high))
    return np.array(distance)


def changes(dt, count, sign, stages=STAGES):
    """Neighbouring sweep points between which the count or the sign changes, as (low, high, key).

    key marks a change that the figures read to the finest resolution: the sign, a count of 0 on
    either side (the count-0 bin's edges), a count of the last stage (the range's ends), and a count
    that moves by more than one (where a code may be missing).
    """
    order = np.argsort(dt, kind="stable")
    dt, count, sign = np.asarray(dt, dtype=float)[order], np.asarray(count)[order], np.asarray(sign)[order]
    result = []
    for i in np.nonzero((count[1:] != count[:-1]) | (sign[1:] != sign[:-1]))[0]:
        ends = count[i:i + 2]
        key = sign[i] != sign[i + 1] or ends.min() == 0 or ends.max() == stages or abs(ends[1] - ends[0]) > 1
        result.append((dt[i], dt[i + 1], bool(key)))
    return result


def fine_intervals(dt, count, sign):
    """Neighbouring sweep points between which the count or the sign changes, as (low, high) pairs."""
    return [(low, high) for low, high, _ in changes(dt, count, sign)]


def bisection_points(dt, count, sign, resolution, step_resolution=None):
    """Midpoints of the intervals around each change of count or sign still wider than resolution.

    With step_resolution, a change that is not a key one (see changes) stops once its interval is
    within step_resolution, as much as the step's least-squares fit needs.
    """
    return np.array([0.5 * (low + high) for low, high, key in changes(dt, count, sign)
                     if high - low > (resolution if key or step_resolution is None else step_resolution)])


def fine_points(intervals, spacing):
    """Points spacing apart inside each interval, none closer than half a spacing to its ends."""
    points = []
    for low, high in intervals:
        points += list(low + spacing * np.arange(1, int(np.floor((high - low) / spacing - 0.5)) + 1))
    return np.array(points)


# WHOLE BENCH

@dataclass
class Result:
    figures: dict
    dt: np.ndarray
    count: np.ndarray
    sign: np.ndarray
    points: dict
    bins: dict
    lines: list


def analyse(folder):
    decks = [(kind, path, read_deck(path)) for kind, path in read_manifest(folder)]
    sweep = [deck for kind, _, deck in decks if kind in SWEEPS]
    dt = np.concatenate([deck.dt for deck in sweep])
    count = np.concatenate([deck.count for deck in sweep])
    sign = np.concatenate([deck.sign for deck in sweep])
    word = words(sign, count)
    lines = []

    level_table = levels(dt, word)
    bin_table = bins(dt, word)
    points, brackets = side_transitions(level_table)
    lost = missing(bin_table)
    figures = {
        "missing_codes": len(lost),
        "missing_codes_positive": sum(1 for code in lost if code > 0),
        "missing_codes_negative": sum(1 for code in lost if code < 0),
    }
    for code, (low, high, reads) in bin_table.items():
        state = "missing" if code in lost else f"{(high - low) * 1e12:.2f} ps wide"
        lines.append(f"bin {code:+d}: {low * 1e12:+.2f} to {high * 1e12:+.2f} ps, {state}, read {reads} times")

    step = None
    try:
        step, rms, resolution = fit_step(points, brackets)
        used = np.concatenate([brackets[side][np.isfinite(brackets[side])] for side in (1, -1)])
        figures.update({"step_ps": step * 1e12, "step_resolution_ps": resolution * 1e12,
                        "step_fit_rms_ps": rms * 1e12, "transition_bracket_ps": np.max(used) * 1e12})
        for side, name in ((1, "positive"), (-1, "negative")):
            single = {side: points[side], -side: np.array([])}
            figures[f"step_{name}_ps"] = fit_step(single, {side: brackets[side], -side: np.array([])})[0] * 1e12
    except MeasureError as error:
        lines.append(f"step_ps not measured: {error}")
    ranges = {side: side_range(points[side]) for side in (1, -1)}
    for side, name in ((1, "positive"), (-1, "negative")):
        if ranges[side] is None:
            lines.append(f"range_{name}_ps not measured: a transition lies outside the sweep")
        else:
            figures[f"range_{name}_ps"] = ranges[side] * 1e12
    if None not in ranges.values():
        figures["range_ps"] = min(ranges.values()) * 1e12

    sign_offset, sign_bracket, sign_misplaced = level_table[0]
    if np.isfinite(sign_offset):
        figures.update({"sign_offset_ps": sign_offset * 1e12, "sign_offset_bracket_ps": sign_bracket * 1e12,
                        "sign_misplaced": sign_misplaced})
    else:
        lines.append("sign_offset_ps not measured: the sign never changes in the sweep")
    figures["sign_errors"] = int(np.count_nonzero(np.sign(word) != np.sign(dt)))

    zero = zero_bin(bin_table)
    if zero is None:
        lines.append("zero_bin_low_ps, zero_bin_high_ps, zero_bin_margin not measured: no comparison reads count 0")
    else:
        figures.update({"zero_bin_low_ps": zero[0] * 1e12, "zero_bin_high_ps": zero[1] * 1e12})
        if step is not None:
            figures["zero_bin_margin"] = min(-zero[0], zero[1]) / (step / 2)
    figures["zero_bin_reads"] = bin_table[-1][2] + bin_table[1][2]

    if step is None:
        lines.append("misread_max not measured: no step")
    else:
        everything = []
        for kind, path, deck in decks:
            values = misread(deck.dt, deck.word, step)
            everything += [(value, kind, os.path.basename(path), index, dt_value, code)
                           for index, (value, dt_value, code) in enumerate(zip(values, deck.dt, deck.word))]
        values = np.array([entry[0] for entry in everything])
        loop = np.array([entry[0] for entry in everything if entry[1] == LOOP])
        figures["misread_max"] = float(np.max(values))
        figures["misread_max_loop_order"] = float(np.max(loop))
        figures["misread_count"] = int(np.count_nonzero(values > 0))
        for index in worst(values):
            value, kind, name, number, dt_value, code = everything[index]
            lines.append(f"worst: {name} comparison {number} ({kind}), dt {dt_value * 1e12:+.2f} ps, "
                         f"word {code:+d}, misread {value:.2f}")
        loop_deck = [deck for kind, _, deck in decks if kind == LOOP][0]
        for index in worst(misread(loop_deck.dt, loop_deck.word, step)):
            lines.append(f"worst in loop order: comparison {index}, dt {loop_deck.dt[index] * 1e12:+.2f} ps, "
                         f"word {loop_deck.word[index]:+d}, after dt "
                         + (f"{loop_deck.dt[index - 1] * 1e12:+.2f} ps" if index > 0 else "none"))

    loop_deck = [deck for kind, _, deck in decks if kind == LOOP][0]
    outside = against_bins(loop_deck.dt, loop_deck.word, bin_table)
    figures["loop_outside_bins"] = int(np.count_nonzero(outside > 0))
    if np.all(np.isfinite(outside)):
        figures["loop_outside_bins_max_ps"] = float(np.max(outside)) * 1e12
    else:
        lines.append("loop_outside_bins_max_ps not measured: a loop word has no bin in the sweep")
    for index in np.nonzero(outside > 0)[0]:
        lines.append(f"loop order: comparison {index}, dt {loop_deck.dt[index] * 1e12:+.2f} ps reads "
                     f"{loop_deck.word[index]:+d}, {outside[index] * 1e12:.2f} ps outside its sweep bin")

    for _, path, deck in decks:
        for name, instant, volts in deck.undecided:
            lines.append(f"undecided: {os.path.basename(path)} {name} at {volts:.3f} V at {instant * 1e9:.3f} ns, "
                         f"{SAMPLE_DELAY * 1e9:g} ns after the later edge")
    drifts = np.array([deck.drift_pct for _, _, deck in decks])
    figures.update({
        "undecided_outputs": sum(len(deck.undecided) for _, _, deck in decks),
        "bubbles": sum(deck.bubbles for _, _, deck in decks),
        "points": len(dt),
        "loop_points": sum(len(deck.dt) for kind, _, deck in decks if kind == LOOP),
        "ib_tdc_ua": decks[0][2].ib_tdc * 1e6,
        "ib_drift_pct": drifts[np.argmax(np.abs(drifts))],
        "ref_d_rise_ps": np.mean(np.concatenate([deck.ref_rise for _, _, deck in decks])) * 1e12,
        "div_o_rise_ps": np.mean(np.concatenate([deck.div_rise for _, _, deck in decks])) * 1e12,
        "ref_d_rise_max_ps": np.max(np.concatenate([deck.ref_rise for _, _, deck in decks])) * 1e12,
        "div_o_rise_max_ps": np.max(np.concatenate([deck.div_rise for _, _, deck in decks])) * 1e12,
    })
    for kind, path, deck in decks:
        lines.append(f"{os.path.basename(path)} ({kind}): {len(deck.dt)} comparisons, ib_tdc drift "
                     f"{deck.drift_pct:+.3f}%, {deck.time_points:.0f} time points per comparison")
    return Result(figures, dt, count, sign, points, bin_table, lines)


def measure(folder):
    """Figures, sweep dt, count and sign, and the transitions {1: dt_k, -1: |dt_-k|} of the sweep passes."""
    result = analyse(folder)
    figures = dict(result.figures)
    if "sign_offset_ps" in figures:
        figures["word_zero_ps"] = figures["sign_offset_ps"]
    return figures, result.dt, result.count, result.sign, result.points


def check_settled(drift_pct, limit=SETTLED_PCT):
    if not abs(drift_pct) <= limit:
        raise MeasureError(f"ib_tdc moves {drift_pct:+.2f}% over a deck's comparisons, more than {limit:g}%, "
                           f"so the bias had not settled")


def report(folder):
    result = analyse(folder)
    for side, name in ((1, ""), (-1, "-")):
        for k, point in enumerate(result.points[side], start=1):
            print(f"dt_{name}{k} {side * point * 1e12:+.2f} ps")
    for line in result.lines:
        print(line)
    for name, value in result.figures.items():
        figure(name, value)
    check_settled(result.figures["ib_drift_pct"])


def main():
    report(run_dir())


if __name__ == "__main__":
    run_script(main, "tdc_post")
