import os

import numpy as np

from measure.waveform import MeasureError, crossings, figure, load_rows, read_wrdata, run_dir, run_script

CODES = 256
TARGET_FULL_SCALE = 500e-12
SUPPLY_CODES = [0, 64, 128, 192, 255]
# Code at each ref edge. make dtc-deck writes the code sources of benches/dtc.sp from this list, so rerun it after an edit.
# Edges 2 and 3 serve the trim search; the 40 edges at code 128 let the bias's vref settle before the sweep.
WARMUP = 40
SEQUENCE = [128, 0, 255, 0] + [128] * WARMUP + list(range(CODES)) + SUPPLY_CODES + [128] * 10 + SUPPLY_CODES
SWEEP_START = 4 + WARMUP
SUPPLY_BEFORE = SWEEP_START + CODES
SUPPLY_AFTER = len(SEQUENCE) - len(SUPPLY_CODES)
WINDOW = 3e-9
EDGE_STEP = 8e-12
PRESET_LEAD = 50e-12
SWEEP_COLUMNS = 7  # ref, ref_d, vdd, supply current, ramp, fired_n, vdd_dtc


def endpoint_inl(tau):
    tau = np.asarray(tau, dtype=float)
    if tau.shape != (CODES,):
        raise MeasureError(f"INL needs {CODES} delays, got {tau.shape}")
    if not np.all(np.isfinite(tau)):
        raise MeasureError("a delay is not finite")
    full_scale = tau[-1] - tau[0]
    if full_scale <= 0:
        raise MeasureError(f"delay falls with code (full scale {full_scale:.3e} s)")
    codes = np.arange(CODES)
    return tau - tau[0] - codes / (CODES - 1) * full_scale


MAJOR_CODES = (16, 32, 64, 128)


def major_dnl(tau):
    """DNL at the major transitions, the step into each code less the mean step (s)."""
    tau = np.asarray(tau, dtype=float)
    endpoint_inl(tau)
    lsb = (tau[-1] - tau[0]) / (CODES - 1)
    return {code: float(tau[code] - tau[code - 1] - lsb) for code in MAJOR_CODES}


def worst_inl(tau):
    inl = endpoint_inl(tau)
    return float(np.max(np.abs(inl)))


def choose_trim(search):
    """Trim whose full scale lies closest to the target; search rows are (trim, tau_low, tau_high)."""
    search = np.asarray(search, dtype=float)
    if search.ndim != 2 or search.shape[1] != 3 or search.shape[0] != 8:
        raise MeasureError(f"trim search needs 8 rows of 3 values, got {search.shape}")
    if not np.array_equal(search[:, 0], np.arange(8)):
        raise MeasureError("trim search rows are not trims 0 to 7 in order")
    if np.any(search[:, 1:] <= 0) or not np.all(np.isfinite(search)):
        raise MeasureError("trim search holds a failed delay measurement")
    full_scale = search[:, 2] - search[:, 1]
    if np.any(full_scale <= 0):
        raise MeasureError("trim search: code 255 is not later than code 0")
    return int(np.argmin(np.abs(full_scale - TARGET_FULL_SCALE))), full_scale


def read_trim_search(path):
    return load_rows(path)


def read_chosen(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    text = open(path).read().split()
    if len(text) != 1:
        raise MeasureError(f"{path}: expected one trim, found {text!r}")
    try:
        value = float(text[0])
    except ValueError:
        raise MeasureError(f"{path}: not a number ({text[0]!r})") from None
    return int(round(value))


def edge_delays(time, ref, ref_d, vdd, expected, warmup=0):
    """Delay from each ref rise to the next ref_d rise, both at half the supply; the first `warmup` edges may lack one."""
    starts = crossings(time, ref - vdd / 2, 0.0, "rise")
    ends = crossings(time, ref_d - vdd / 2, 0.0, "rise")
    if len(starts) != expected:
        raise MeasureError(f"found {len(starts)} ref rises, expected {expected}")
    delays = np.empty(expected)
    for index, start in enumerate(starts):
        after = ends[(ends > start) & (ends < start + WINDOW)]
        if len(after) == 1:
            delays[index] = after[0] - start
        elif index < warmup and len(after) == 0:
            delays[index] = np.nan
        else:
            raise MeasureError(f"ref edge {index} at {start:.4e} s has {len(after)} ref_d rises within {WINDOW:.0e} s")
    return starts, delays


def check_resolution(time, events, limit=EDGE_STEP):
    """Each event must fall between samples no more than `limit` apart."""
    index = np.searchsorted(time, events)
    if np.any(index <= 0) or np.any(index >= len(time)):
        raise MeasureError("an edge lies outside the waveform")
    steps = time[index] - time[index - 1]
    worst = int(np.argmax(steps))
    if steps[worst] > limit:
        raise MeasureError(f"edge at {events[worst]:.4e} s falls in a {steps[worst]:.2e} s time step, coarser than {limit:.0e} s")


def supply_shift(before, after):
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size == 0:
        raise MeasureError("supply delays must pair up")
    return float(np.max(np.abs(after - before)))


def main():
    folder = run_dir()
    search = read_trim_search(os.path.join(folder, "trim_search.txt"))
    trim, search_full_scale = choose_trim(search)
    chosen = read_chosen(os.path.join(folder, "trim_chosen.txt"))
    if chosen != trim:
        raise MeasureError(f"the deck swept trim {chosen}, the search points to trim {trim}")

    time, (ref, ref_d, vdd, current, ramp, fired_n, vdd_dtc) = read_wrdata(
        os.path.join(folder, "sweep.dat"), SWEEP_COLUMNS)
    starts, delays = edge_delays(time, ref, ref_d, vdd, len(SEQUENCE), warmup=SWEEP_START)
    edges = starts + delays
    check_resolution(time, edges[SWEEP_START:])

    tau = delays[SWEEP_START:SWEEP_START + CODES]
    inl = endpoint_inl(tau)
    full_scale = tau[-1] - tau[0]
    shift = supply_shift(delays[SUPPLY_BEFORE:SUPPLY_BEFORE + len(SUPPLY_CODES)], delays[SUPPLY_AFTER:])

    repeats = [delays[[k for k, code in enumerate(SEQUENCE) if code == value and SWEEP_START <= k < SUPPLY_AFTER]]
               for value in (0, 255)]
    repeat_spread = max(float(np.ptp(group)) for group in repeats)

    preset = np.interp(starts - PRESET_LEAD, time, ramp)
    trip_times = crossings(time, fired_n - vdd_dtc / 2, 0.0, "fall")
    trips = []
    for start in starts[SWEEP_START:SWEEP_START + CODES]:
        inside = trip_times[(trip_times > start) & (trip_times < start + WINDOW)]
        if len(inside) != 1:
            raise MeasureError(f"comparator output crosses {len(inside)} times after ref edge at {start:.4e} s")
        trips.append(np.interp(inside[0], time, ramp))

    rail = np.interp(starts[SWEEP_START:SUPPLY_BEFORE], time, vdd_dtc)

    window = (time >= starts[SWEEP_START]) & (time < starts[SUPPLY_BEFORE])
    power = np.trapezoid((current * vdd)[window], time[window]) / (time[window][-1] - time[window][0])

    with open(os.path.join(folder, "dtc_tau.csv"), "w") as out:
        out.write("code,tau_ps,inl_ps\n")
        for code in range(CODES):
            out.write(f"{code},{tau[code] * 1e12:.4f},{inl[code] * 1e12:.4f}\n")

    figure("trim", trim)
    figure("full_scale_ps", full_scale * 1e12)
    figure("inl_ps", float(np.max(np.abs(inl))) * 1e12)
    figure("supply_shift_ps", shift * 1e12)
    for code, value in major_dnl(tau).items():
        figure(f"dnl{code}_ps", value * 1e12)
    figure("tau0_ps", tau[0] * 1e12)
    figure("lsb_ps", full_scale / (CODES - 1) * 1e12)
    figure("repeat_spread_ps", repeat_spread * 1e12)
    figure("preset0_v", preset[SWEEP_START])
    figure("preset255_v", preset[SWEEP_START + CODES - 1])
    figure("trip_v", float(np.median(trips)))
    figure("dtc_power_mw", power * 1e3)
    figure("vdd_dtc_v", float(np.median(rail)))
    figure("vdd_dtc_span_mv", float(np.ptp(rail)) * 1e3)
    for index, value in enumerate(search_full_scale):
        figure(f"full_scale_trim{index}_ps", value * 1e12)


if __name__ == "__main__":
    run_script(main, "dtc_post")
