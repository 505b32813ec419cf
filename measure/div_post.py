import os

import numpy as np

from measure.waveform import MeasureError, crossings, figure, read_wrdata, run_dir, run_script

WAVE_FILE = "div_wave.txt"
VECTORS = ("ck", "div_o", "carry", "restart", "p3", "p2", "p1", "p0", "supply_current", "vdd", "ref_d")
MIN_PERIODS = 7
MIN_CARRY_EDGES = 20
MIN_RELEASES = 5
WORD_GUARD = 1e-9
RESTART_GUARD = 0.5e-9


def word_at(time, bits, vdd, instant):
    """The p word read from the pin voltages at `instant`."""
    word = 0
    for bit in bits:
        level = np.interp(instant, time, bit)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError(f"p pin at {level:.3f} V at {instant * 1e9:.3f} ns is not a logic level")
        word = 2 * word + int(level > vdd / 2)
    return word


def next_edge(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise MeasureError(f"no {what} after {instant * 1e9:.3f} ns")
    return later[0]


def restarts(time, restart, ref_rises, ref_falls, vdd):
    """(rise, load, release) of each restart: when restart rose, the ref_d edge on which the word
    register loads p, and the ref_d edge that releases the chain.

    restart is sampled on a falling ref_d edge and then passed on on the next rising one, so the
    word loads on the rising edge after the first falling edge that finds restart high, and the
    chain starts on the rising edge after the first falling edge that finds it low.
    """
    rises = list(crossings(time, restart, vdd / 2, "rise"))
    falls = list(crossings(time, restart, vdd / 2, "fall"))
    if restart[0] >= vdd / 2:
        rises.insert(0, time[0])
    if restart[-1] >= vdd / 2:
        raise MeasureError("restart is still high at the end of the run")
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError("restart edges do not pair up")
    sampling = np.concatenate([ref_rises, ref_falls])
    result = []
    for rise, fall in zip(rises, falls):
        for edge in (rise, fall):
            if edge > time[0] and np.min(np.abs(sampling - edge)) < RESTART_GUARD:
                raise MeasureError(f"restart changes within {RESTART_GUARD * 1e9:.0f} ns of a ref_d edge at {edge * 1e9:.3f} ns")
        load = next_edge(ref_rises, next_edge(ref_falls, rise, "falling ref_d edge"), "rising ref_d edge")
        if load >= fall:
            raise MeasureError(f"restart from {rise * 1e9:.3f} ns falls before the word register loads")
        release = next_edge(ref_rises, next_edge(ref_falls, fall, "falling ref_d edge"), "rising ref_d edge")
        result.append((rise, load, release))
    return result


def first_period(time, bits, vdd, ck_period, load, release, first_edge):
    """Count and offset of the first period after a release, from its word.

    The count is the number of whole ck periods from the releasing ref_d edge to the first div_o
    edge, and the offset is how far that edge comes after the release plus p + 16 ck periods. The
    chain starts on whichever ck edge follows its release by its own delay, so the number of ck
    edges inside the period moves with the ck phase, while its length does not. The count is
    p + 16 exactly when the offset lies in [0, T_ck).
    """
    word = word_at(time, bits, vdd, load)
    for instant in (load - WORD_GUARD, load + WORD_GUARD, release, first_edge + WORD_GUARD):
        if word_at(time, bits, vdd, instant) != word:
            raise MeasureError(f"p changes between the word load at {load * 1e9:.3f} ns and the first div_o edge")
    length = first_edge - release
    return word, int(np.floor(length / ck_period)), length - (word + 16) * ck_period


def measure(time, ck, div_o, carry, restart, bits, current, supply, ref_d):
    """Division periods, miscounts, first periods after each release, delays and power."""
    vdd = float(np.median(supply))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"supply reads {vdd:.3f} V")
    ck_rises = crossings(time, ck, vdd / 2, "rise")
    div_rises = crossings(time, div_o, vdd / 2, "rise")
    ref_rises = crossings(time, ref_d, vdd / 2, "rise")
    ref_falls = crossings(time, ref_d, vdd / 2, "fall")
    carry_edges = np.sort(np.concatenate([crossings(time, carry, vdd / 2, "rise"),
                                          crossings(time, carry, vdd / 2, "fall")]))
    if len(ck_rises) < 100:
        raise MeasureError(f"only {len(ck_rises)} ck edges")
    ck_period = float(np.mean(np.diff(ck_rises)))
    held = restarts(time, restart, ref_rises, ref_falls, vdd)

    def last_ck_before(edge):
        before = ck_rises[ck_rises < edge]
        if len(before) == 0:
            raise MeasureError(f"no ck edge before div_o at {edge * 1e9:.3f} ns")
        return before[-1]

    # FIRST PERIODS
    firsts = []
    for rise, load, release in held:
        first_edge = next_edge(div_rises, release, "div_o edge")
        later_loads = [other for _, other, _ in held if other > release]
        if later_loads and first_edge > later_loads[0]:
            raise MeasureError(f"no div_o edge between the release at {release * 1e9:.3f} ns and the next restart")
        firsts.append(first_period(time, bits, vdd, ck_period, load, release, first_edge))

    # LATER PERIODS
    # The word register loads on div_o, and the cells read it during the following period, so a
    # period counts the word loaded one edge earlier. The second period after a release counts the
    # word loaded during the restart, which the pins still hold at the release.
    periods = 0
    miscounts = 0
    carry_seen = 0
    nearest = np.inf
    delays = []
    steady = []
    span = []
    for start, end in zip(div_rises[:-1], div_rises[1:]):
        if any(start < release and end > rise for rise, _, release in held):
            continue
        releases = [release for _, _, release in held if release < start]
        if not releases:
            continue
        if start == next_edge(div_rises, releases[-1], "div_o edge"):
            previous = releases[-1]
        else:
            previous = div_rises[div_rises < start][-1]
        word = word_at(time, bits, vdd, previous)
        guards = (previous - WORD_GUARD, previous + WORD_GUARD)
        if any(word != word_at(time, bits, vdd, instant) for instant in guards):
            raise MeasureError(f"p changes within {WORD_GUARD * 1e9:.0f} ns of the edge at {previous * 1e9:.3f} ns")
        count = int(np.sum((ck_rises > start) & (ck_rises <= end)))
        periods += 1
        if count not in (word + 16, word + 17):
            miscounts += 1
        inside = carry_edges[(carry_edges > start) & (carry_edges <= end)]
        carry_seen += len(inside)
        if len(inside):
            nearest = min(nearest, np.min(np.minimum(inside - start, end - inside)))
        for edge in (start, end):
            delays.append(edge - last_ck_before(edge))
        steady.append(end - last_ck_before(start) - count * ck_period)
        span.append((start, end))

    if periods < MIN_PERIODS:
        raise MeasureError(f"only {periods} division periods checked, {MIN_PERIODS} expected")
    if carry_seen < MIN_CARRY_EDGES:
        raise MeasureError(f"only {carry_seen} carry edges inside checked periods, {MIN_CARRY_EDGES} expected")
    if len(firsts) < MIN_RELEASES:
        raise MeasureError(f"only {len(firsts)} releases, {MIN_RELEASES} expected")

    first, last = span[0][0], span[-1][1]
    window = (time >= first) & (time <= last)
    power = -np.trapezoid(current[window] * supply[window], time[window]) / (last - first)
    offsets = np.array([offset for _, _, offset in firsts])
    return {
        "miscounts": miscounts,
        "periods": periods,
        "carry_edges": carry_seen,
        "carry_nearest_ps": nearest * 1e12,
        "div_delay_ps": float(np.mean(delays)) * 1e12,
        "div_power_mw": power * 1e3,
        "first_count": firsts[0][1],
        "first_edge_offset_ps": firsts[0][2] * 1e12,
        "steady_delay_ps": float(np.mean(steady)) * 1e12,
        "releases": len(firsts),
        # The first comparison errs by offset - fraction * T_ck, which the controller's start phase
        # takes out, so the first edge may lie up to one ck period either side.
        "first_misses": int(np.sum(np.abs(offsets) >= ck_period)),
        "first_edge_offset_min_ps": float(np.min(offsets)) * 1e12,
        "first_edge_offset_max_ps": float(np.max(offsets)) * 1e12,
    }


def main():
    path = os.path.join(run_dir(), WAVE_FILE)
    time, columns = read_wrdata(path, len(VECTORS))
    ck, div_o, carry, restart, p3, p2, p1, p0, current, supply, ref_d = columns
    result = measure(time, ck, div_o, carry, restart, (p3, p2, p1, p0), current, supply, ref_d)
    for name, value in result.items():
        figure(name, value)


if __name__ == "__main__":
    run_script(main, "div_post")
