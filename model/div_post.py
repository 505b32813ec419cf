import os

import numpy as np

from model.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

WAVE_FILE = "div_wave.txt"
VECTORS = ("ck", "div_o", "carry", "restart", "p3", "p2", "p1", "p0", "supply_current", "vdd")
REF_PERIOD = 10e-9
MIN_PERIODS = 7
MIN_CARRY_EDGES = 20
WORD_GUARD = 1e-9


def word_at(time, bits, vdd, instant):
    """The p word read from the pin voltages at `instant`."""
    word = 0
    for bit in bits:
        level = np.interp(instant, time, bit)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError(f"p pin at {level:.3f} V at {instant * 1e9:.3f} ns is not a logic level")
        word = 2 * word + int(level > vdd / 2)
    return word


def held_intervals(time, restart, vdd):
    """Intervals where the chain may be held: restart high, and two reference periods after its fall."""
    high = restart >= vdd / 2
    rises = list(crossings(time, restart, vdd / 2, "rise"))
    falls = list(crossings(time, restart, vdd / 2, "fall"))
    if high[0]:
        rises.insert(0, time[0])
    if high[-1]:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise MeasureError("restart edges do not pair up")
    return [(start, end + 2 * REF_PERIOD) for start, end in zip(rises, falls)]


def measure(time, ck, div_o, carry, restart, bits, current, supply):
    """Division periods, miscounts, delay and power from the bench waveforms."""
    vdd = float(np.median(supply))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"supply reads {vdd:.3f} V")
    ck_rises = crossings(time, ck, vdd / 2, "rise")
    div_rises = crossings(time, div_o, vdd / 2, "rise")
    carry_edges = np.sort(np.concatenate([crossings(time, carry, vdd / 2, "rise"),
                                          crossings(time, carry, vdd / 2, "fall")]))
    if len(ck_rises) < 100:
        raise MeasureError(f"only {len(ck_rises)} ck edges")
    held = held_intervals(time, restart, vdd)

    periods = 0
    miscounts = 0
    carry_seen = 0
    nearest = np.inf
    delays = []
    span = []
    previous = None
    for start, end in zip(div_rises[:-1], div_rises[1:]):
        hold = [hold_end for hold_start, hold_end in held if start < hold_end and end > hold_start]
        if hold:
            previous = None
            continue
        # The word register loads on div_o, and the cells read it during the
        # following period, so a period counts the word loaded one edge earlier.
        if previous is None:
            settled = max([hold_end for _, hold_end in held if hold_end <= start], default=time[0])
            word = word_at(time, bits, vdd, start)
            if word != word_at(time, bits, vdd, settled):
                raise MeasureError(f"p changes between the restart and the first div_o at {start * 1e9:.3f} ns")
        else:
            word = word_at(time, bits, vdd, previous)
            guards = (previous - WORD_GUARD, previous + WORD_GUARD)
            if any(word != word_at(time, bits, vdd, instant) for instant in guards):
                raise MeasureError(f"p changes within {WORD_GUARD * 1e9:.0f} ns of the div_o edge at {previous * 1e9:.3f} ns")
        previous = start
        count = int(np.sum((ck_rises > start) & (ck_rises <= end)))
        periods += 1
        if count not in (word + 16, word + 17):
            miscounts += 1
        inside = carry_edges[(carry_edges > start) & (carry_edges <= end)]
        carry_seen += len(inside)
        if len(inside):
            nearest = min(nearest, np.min(np.minimum(inside - start, end - inside)))
        for edge in (start, end):
            before = ck_rises[ck_rises < edge]
            if len(before) == 0:
                raise MeasureError(f"no ck edge before div_o at {edge * 1e9:.3f} ns")
            delays.append(edge - before[-1])
        span.append((start, end))

    if periods < MIN_PERIODS:
        raise MeasureError(f"only {periods} division periods checked, {MIN_PERIODS} expected")
    if carry_seen < MIN_CARRY_EDGES:
        raise MeasureError(f"only {carry_seen} carry edges inside checked periods, {MIN_CARRY_EDGES} expected")

    first, last = span[0][0], span[-1][1]
    window = (time >= first) & (time <= last)
    power = -np.trapezoid(current[window] * supply[window], time[window]) / (last - first)
    return {
        "miscounts": miscounts,
        "periods": periods,
        "carry_edges": carry_seen,
        "carry_nearest_ps": nearest * 1e12,
        "div_delay_ps": float(np.mean(delays)) * 1e12,
        "div_power_mw": power * 1e3,
    }


def main():
    path = os.path.join(run_dir(), WAVE_FILE)
    time, columns = read_wrdata(path, len(VECTORS))
    ck, div_o, carry, restart, p3, p2, p1, p0, current, supply = columns
    result = measure(time, ck, div_o, carry, restart, (p3, p2, p1, p0), current, supply)
    for name, value in result.items():
        figure(name, value)


if __name__ == "__main__":
    run_script(main, "div_post")
