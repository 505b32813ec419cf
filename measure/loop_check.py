"""Figures of the transistor loop runs, from the controller's cycle log and the analog edges."""

import numpy as np

from measure.waveform import MeasureError


def log_lines(path):
    """Each line of a wrapper's log as (line number, line, fields)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return [(number, line, line.split()) for number, line in enumerate(text.splitlines(), 1)]


def read_cycle_log(path):
    """Parse the co-simulation log into reference-cycle records and divider edge times (ps)."""
    cycles, divider_edges = [], []
    for number, line, fields in log_lines(path):
        try:
            if fields and fields[0] == "ref" and len(fields) == 8:
                time, word, fine, track, code, carry, restart = fields[1:]
                cycles.append(dict(time=float(time), word=int(word), fine=int(fine), track=int(track),
                                   code=int(code), carry=int(carry), restart=int(restart)))
                continue
            if fields and fields[0] == "div" and len(fields) == 2:
                divider_edges.append(float(fields[1]))
                continue
        except ValueError:
            pass
        raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    if not cycles:
        raise MeasureError(f"{path}: no reference cycles logged")
    return cycles, np.array(divider_edges)


def read_gain_log(path):
    """Parse the wrappers' gain log: per reference edge the controller's state, the PI gains in use
    and the DCO gain figures that scale them, K, trim and locked."""
    names = ("time", "state", "kp", "ki", "fine_per_mhz", "fine_per_track", "k", "trim", "locked")
    lines = []
    for number, line, fields in log_lines(path):
        try:
            if len(fields) == len(names) + 1 and fields[0] == "ref":
                lines.append(dict(zip(names, [float(fields[1])] + [int(field) for field in fields[2:]])))
                continue
        except ValueError:
            pass
        raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    if not lines:
        raise MeasureError(f"{path}: no reference edges logged")
    return lines


def gain_fine_codes(register, fine_per_mhz):
    """A PI gain register {mantissa[1:0], shift[3:0]} in fine codes per word unit, with the
    controller's fine_per_mhz in its 6.4 form: (4 + m) / 4 * 2^(shift - 12) * fine_per_mhz / 16."""
    mantissa, shift = register >> 4, register & 15
    return (4 + mantissa) / 4 * 2.0 ** (shift - 12) * (fine_per_mhz / 16) / 16


def locked(words, window=64):
    """1 when abs(w) <= 1 over the last `window` words, else 0."""
    words = np.asarray(words)
    if words.size < window:
        raise MeasureError(f"only {words.size} words, {window} needed")
    return int(np.all(np.abs(words[-window:]) <= 1))


def settling_cycles(words):
    """Words before the last one with abs(w) > 1, so the length of the settling trajectory."""
    words = np.asarray(words)
    outside = np.nonzero(np.abs(words) > 1)[0]
    return int(outside[-1] + 1) if outside.size else 0


def divider_counts(clock_rises, divider_rises):
    """Clock rising edges in each interval between successive divider rising edges."""
    clock_rises = np.asarray(clock_rises)
    divider_rises = np.asarray(divider_rises)
    if divider_rises.size < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(divider_rises) <= 0):
        raise MeasureError("divider edges out of order")
    return np.diff(np.searchsorted(clock_rises, divider_rises))


def corrections_right(words, fine_counts, track_counts, fine_preset, ki, track_span=32.0):
    """Per cycle, whether the proportional correction opposes the word.

    The word of cycle m sets the fine count of cycle m + 1. The integral path is rebuilt from the
    words (a tracking step moves it by track_span fine codes), and the count less the integral must
    have the sign opposite to the word: a positive word means the DCO is slow, and a lower count
    raises its frequency. Zero words are not judged.
    """
    words = np.asarray(words)
    fine_counts = np.asarray(fine_counts)
    track_counts = np.asarray(track_counts)
    if not (words.size == fine_counts.size == track_counts.size) or words.size < 2:
        raise MeasureError("words, fine and tracking counts differ in length or are too short")
    integral = float(fine_preset)
    right = []
    for cycle in range(words.size - 1):
        integral -= ki * words[cycle]
        integral -= track_span * (track_counts[cycle + 1] - track_counts[cycle])
        if words[cycle] != 0:
            right.append(np.sign(fine_counts[cycle + 1] - integral) == -np.sign(words[cycle]))
    return np.array(right, dtype=bool)


def average_power_mw(time, current, voltage, start, stop):
    """Mean supply power over [start, stop] from the supply's current (into the circuit) and voltage."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError("power window lies outside the waveform")
    power = np.asarray(current)[inside] * np.asarray(voltage)[inside]
    return 1e3 * np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0])


def points_per_cycle(time, first_edge, period, cycles):
    """Accepted time points in each reference cycle, counted from the first edge."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time points missing or out of order")
    if time[-1] < first_edge + cycles * period:
        raise MeasureError(f"the run ends before reference cycle {cycles}")
    counts, _ = np.histogram(time, bins=first_edge + period * np.arange(cycles + 1))
    return counts


def comparison_errors(ref_d_rises, divider_rises, release, comparisons, period):
    """Divider edge j after the release less the ref_d edge it meets, for each j in comparisons."""
    return np.array([start_error(ref_d_rises, divider_rises, release, j, period) for j in comparisons])


def start_error(ref_d_rises, divider_rises, release, first_valid, period):
    """Divider edge first_valid after the release less the ref_d edge it meets (positive: late)."""
    ref_d_rises = np.asarray(ref_d_rises, dtype=float)
    divider_rises = np.asarray(divider_rises, dtype=float)
    edge = release + first_valid * period
    ref_d = ref_d_rises[(ref_d_rises > edge) & (ref_d_rises < edge + period / 2)]
    if ref_d.size != 1:
        raise MeasureError(f"{ref_d.size} ref_d edges in the half period after reference edge {first_valid}")
    after = divider_rises[divider_rises > release]
    if after.size < first_valid:
        raise MeasureError(f"only {after.size} divider edges after the release")
    return after[first_valid - 1] - ref_d[0]
