"""Tables of the cycle model: the text file, derived tables, and the generator from the block benches.

    python3 -m model.cycle_tables DCO_RUN DTC_RUN TDC_RUN DIV_RUN OUTPUT

takes the run folders that signoff sim left for the dco, dtc, tdc and div benches.
"""

import dataclasses
import glob
import math
import os
import sys

import numpy as np

from measure import dco_post, dtc_post, tdc_post
from model.cycle import (BANDS, DTC_CODES, FINE_UNITS, RESET_TRIM, TDC_STAGES, TRACK_UNITS, TRIMS, DcoTable,
                         DividerTable, DtcTable, Tables, TableError, TdcTable)
from measure.waveform import MeasureError, crossings, read_wrdata

COIL_H = 2.0e-9  # coil's differential inductance; only L C enters the model
RAMP_UNITS = (16.8, 1.4)  # ramp current in units of ib_dtc: base + step * trim
TARGET_FULL_SCALE = 500e-12

# name: number of values
LAYOUT = {
    "dco.inductance_h": 1,
    "dco.band_capacitance_f": BANDS,
    "dco.track_unit_f": 1,
    "dco.fine_capacitance_f": FINE_UNITS + 1,
    "dco.offset_hz": 1,
    **{f"dtc.delay_s.trim{trim}": DTC_CODES for trim in range(TRIMS)},
    "dtc.fall_delay_s": 1,
    "tdc.positive_s": TDC_STAGES,
    "tdc.negative_s": TDC_STAGES,
    "tdc.sign_offset_s": 1,
    "div.delay_s": 1,
    "div.first_delay_s": 1,
    "div.first_base": 1,
    "div.carry_latency": 1,
}


# TEXT FILE

def format_values(values):
    return " ".join(f"{value:.10g}" for value in np.atleast_1d(values))


def table_lines(tables):
    dco, dtc, tdc, divider = tables.dco, tables.dtc, tables.tdc, tables.divider
    values = {
        "dco.inductance_h": dco.inductance,
        "dco.band_capacitance_f": dco.band,
        "dco.track_unit_f": dco.track_unit,
        "dco.fine_capacitance_f": dco.fine,
        "dco.offset_hz": dco.offset_hz,
        **{f"dtc.delay_s.trim{trim}": dtc.delays[trim] for trim in range(TRIMS)},
        "dtc.fall_delay_s": dtc.fall_delay,
        "tdc.positive_s": tdc.positive,
        "tdc.negative_s": tdc.negative,
        "tdc.sign_offset_s": tdc.sign_offset,
        "div.delay_s": divider.delay,
        "div.first_delay_s": divider.first_delay,
        "div.first_base": divider.first_base,
        "div.carry_latency": divider.carry_latency,
    }
    return [f"{name} {format_values(values[name])}" for name in LAYOUT]


def write_tables(path, tables, header):
    with open(path, "w") as out:
        for line in header:
            out.write(f"# {line}\n" if line else "#\n")
        for line in table_lines(tables):
            out.write(line + "\n")


def read_tables(path):
    """Tables from a file written by write_tables; anything missing or unreadable raises TableError."""
    if not os.path.exists(path):
        raise TableError(f"{path}: table file missing (make cycle-tables writes it)")
    values = {}
    with open(path) as source:
        for number, line in enumerate(source, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, *fields = line.split()
            if name not in LAYOUT:
                raise TableError(f"{path}:{number}: unknown entry {name!r}")
            if name in values:
                raise TableError(f"{path}:{number}: {name} given twice")
            if len(fields) != LAYOUT[name]:
                raise TableError(f"{path}:{number}: {name} needs {LAYOUT[name]} values, has {len(fields)}")
            try:
                numbers = np.array([float(field) for field in fields])
            except ValueError:
                raise TableError(f"{path}:{number}: {name} holds a value that is not a number") from None
            if not np.all(np.isfinite(numbers)):
                raise TableError(f"{path}:{number}: {name} holds a value that is not finite")
            values[name] = numbers
    missing = [name for name in LAYOUT if name not in values]
    if missing:
        raise TableError(f"{path}: lacks {', '.join(missing)}")

    def scalar(name):
        return float(values[name][0])

    def integer(name):
        if values[name][0] != round(values[name][0]):
            raise TableError(f"{path}: {name} must be a whole number")
        return int(values[name][0])

    try:
        return Tables(
            dco=DcoTable(scalar("dco.inductance_h"), values["dco.band_capacitance_f"], scalar("dco.track_unit_f"),
                         values["dco.fine_capacitance_f"], scalar("dco.offset_hz")),
            dtc=DtcTable(np.stack([values[f"dtc.delay_s.trim{trim}"] for trim in range(TRIMS)]),
                         scalar("dtc.fall_delay_s")),
            tdc=TdcTable(values["tdc.positive_s"], values["tdc.negative_s"], scalar("tdc.sign_offset_s")),
            divider=DividerTable(scalar("div.delay_s"), scalar("div.first_delay_s"), integer("div.first_base"),
                                 integer("div.carry_latency")),
        )
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


# DERIVED TABLES

def fine_step_scaled(tables, step_hz, coarse=16, track=8):
    """Fine varactor increments scaled so the mean fine step at the given band is step_hz."""
    dco = tables.dco
    scale = step_hz / dco.fine_step(coarse, track)
    # the step is nearly proportional to the scale, so a few passes converge
    for _ in range(6):
        trial = dataclasses.replace(dco, fine=dco.fine * scale)
        error = trial.fine_step(coarse, track) / step_hz
        if abs(error - 1) < 1e-12:
            break
        scale /= error
    return dataclasses.replace(tables, dco=dataclasses.replace(dco, fine=dco.fine * scale))


def dco_offset(tables, offset_hz):
    """Every DCO frequency moved by offset_hz."""
    return dataclasses.replace(tables, dco=dataclasses.replace(tables.dco, offset_hz=tables.dco.offset_hz + offset_hz))


def dtc_short(tables, short):
    """DTC full scale short by the fraction `short` at every trim, code 0 unchanged."""
    delays = tables.dtc.delays
    scaled = delays[:, :1] + (1 - short) * (delays - delays[:, :1])
    return dataclasses.replace(tables, dtc=dataclasses.replace(tables.dtc, delays=scaled))


def dtc_short_at_reset(tables, period, short=0.10):
    """Every trim scaled alike so the full scale at the reset trim is `short` below one DCO period."""
    full_scale = tables.dtc.full_scale(RESET_TRIM)
    return dtc_short(tables, 1 - (1 - short) * period / full_scale)


def divider_first_delay(tables, first_delay):
    return dataclasses.replace(tables, divider=dataclasses.replace(tables.divider, first_delay=first_delay))


def divider_first_ends(tables, spread):
    """Early and late tables, the first edge's delay at either end of a spread centred on the steady delay."""
    steady = tables.divider.delay
    return divider_first_delay(tables, steady - spread / 2), divider_first_delay(tables, steady + spread / 2)


# DCO FROM ITS BENCH

def capacitance(frequency, inductance=COIL_H):
    return 1.0 / (inductance * (2 * math.pi * np.asarray(frequency, dtype=float)) ** 2)


def dco_from_readings(readings, inductance=COIL_H):
    """Tank table from the dco bench's points.

    The mid-band points at coarse 16 give the tracking unit and the fine increments of both halves
    (linear within each half); each band's fixed part is the mean of what its two ends give.
    """
    mid = {name: capacitance(readings[name]["frequency"], inductance)
           for name in ("mid", "fine_0", "fine_64", "track_0", "track_16")}
    track_unit = (mid["track_16"] - mid["track_0"]) / TRACK_UNITS
    half = FINE_UNITS // 2
    lower = (mid["mid"] - mid["fine_0"]) / half
    upper = (mid["fine_64"] - mid["mid"]) / half
    codes = np.arange(FINE_UNITS + 1)
    fine = np.where(codes <= half, codes * lower, half * lower + (codes - half) * upper)
    high = capacitance([readings[("high", k)]["frequency"] for k in range(BANDS)], inductance)
    low = capacitance([readings[("low", k)]["frequency"] for k in range(BANDS)], inductance)
    span = TRACK_UNITS * track_unit + fine[-1]
    band = 0.5 * (high + low - span)
    return DcoTable(inductance, band, float(track_unit), fine)


def dco_residuals(dco, readings):
    """Largest difference (Hz) of the model from the bench at the band ends and at the mid-band points."""
    ends = [dco.frequency(k, 0, 0) - readings[("high", k)]["frequency"] for k in range(BANDS)]
    ends += [dco.frequency(k, TRACK_UNITS, FINE_UNITS) - readings[("low", k)]["frequency"] for k in range(BANDS)]
    points = {"mid": (8, 32), "fine_0": (8, 0), "fine_64": (8, 64), "track_0": (0, 32), "track_16": (16, 32)}
    middle = [dco.frequency(16, *codes) - readings[name]["frequency"] for name, codes in points.items()]
    return float(np.max(np.abs(ends))), float(np.max(np.abs(middle)))


def dco_readings(folder):
    runs = []
    for name in dco_post.RUNS:
        time, columns = read_wrdata(os.path.join(folder, name), dco_post.COLUMNS)
        points, _ = dco_post.measure_run(time, columns)
        runs.append(points)
    return dco_post.table(runs)


# DTC FROM ITS BENCH

def ramp_current(trim):
    return RAMP_UNITS[0] + RAMP_UNITS[1] * np.asarray(trim)


def dtc_from_sweep(tau, chosen, search, fall_delay):
    """Delays at every trim from the sweep at the chosen trim.

    The ramp part of the delay follows the inverse of the ramp current; code 0 at each trim moves
    as the trim search measured it.
    """
    tau = np.asarray(tau, dtype=float)
    search = np.asarray(search, dtype=float)
    ramp = tau - tau[0]
    delays = np.empty((TRIMS, DTC_CODES))
    for trim in range(TRIMS):
        start = tau[0] + search[trim, 1] - search[chosen, 1]
        delays[trim] = start + ramp * ramp_current(chosen) / ramp_current(trim)
    return DtcTable(delays, fall_delay)


def dtc_fall_delay(folder):
    """Median delay from a falling ref to the falling ref_d over the sweep, with its spread."""
    time, columns = read_wrdata(os.path.join(folder, "sweep.dat"), dtc_post.SWEEP_COLUMNS)
    ref, ref_d, vdd = columns[0], columns[1], columns[2]
    falls = crossings(time, ref - vdd / 2, 0.0, "fall")
    outs = crossings(time, ref_d - vdd / 2, 0.0, "fall")
    delays = []
    for edge in falls:
        after = outs[(outs > edge) & (outs < edge + dtc_post.WINDOW)]
        if len(after) == 1:
            delays.append(after[0] - edge)
    if len(delays) < DTC_CODES:
        raise MeasureError(f"only {len(delays)} falling ref_d edges follow a falling ref")
    delays = np.array(delays[dtc_post.SWEEP_START:])
    return float(np.median(delays)), float(np.ptp(delays))


def dtc_tau(folder):
    rows = np.loadtxt(os.path.join(folder, "dtc_tau.csv"), delimiter=",", skiprows=1, ndmin=2)
    if rows.shape != (DTC_CODES, 3) or not np.array_equal(rows[:, 0], np.arange(DTC_CODES)):
        raise MeasureError(f"{folder}/dtc_tau.csv: expected codes 0 to 255, got {rows.shape}")
    return rows[:, 1] * 1e-12


# FIGURES PRINTED BY A BENCH

def printed_figures(folder):
    """name = value lines of a run's deck output and its post script's output."""
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        for line in open(path, errors="replace"):
            parts = line.split("=")
            if len(parts) != 2:
                continue
            name, value = parts[0].strip(), parts[1].strip()
            if not name.replace("_", "").isalnum():
                continue
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return found


def run_temperature(folder):
    """Temperature the run's simulator reported, in C."""
    for line in open(os.path.join(folder, "run.log"), errors="replace"):
        if "TEMP =" in line:
            return float(line.split("TEMP =")[1].split()[0])
    raise MeasureError(f"{folder}/run.log names no temperature")


def run_folder(path):
    """The one run folder under a signoff sim output (or the folder itself)."""
    if any(os.path.exists(os.path.join(path, name)) for name in ("run.sp", "command.log")):
        return path
    found = sorted({os.path.dirname(run) for name in ("run.sp", "command.log")
                    for run in glob.glob(os.path.join(path, "spec", "*", "*", name))})
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one run folder, found {len(found)}")
    return found[0]


# GENERATOR

def generate(dco_folder, dtc_folder, tdc_folder, div_folder):
    header = ["generated by python3 -m model.cycle_tables from the dco, dtc, tdc and div benches at tt; do not edit"]

    # DCO
    readings = dco_readings(dco_folder)
    temperature = run_temperature(dco_folder)
    dco = dco_from_readings(readings)
    ends, middle = dco_residuals(dco, readings)
    centres = [dco.frequency(k, 8, 32) for k in range(BANDS)]
    half = FINE_UNITS // 2
    header += [
        f"dco: bench at {temperature:g} C; L {COIL_H * 1e9:g} nH, tank capacitance fitted to the band ends and the "
        "mid-band points",
        f"dco: bands {min(centres) / 1e9:.4f} to {max(centres) / 1e9:.4f} GHz at track 8 fine 32, "
        f"ends {dco.frequency(BANDS - 1, TRACK_UNITS, FINE_UNITS) / 1e9:.4f} to {dco.frequency(0, 0, 0) / 1e9:.4f} GHz",
        f"dco: at coarse 16 fine step {(dco.frequency(16, 8, 0) - dco.frequency(16, 8, half)) / half / 1e3:.1f} kHz "
        f"(fine 0 to 32) and {(dco.frequency(16, 8, half) - dco.frequency(16, 8, FINE_UNITS)) / half / 1e3:.1f} kHz "
        f"(32 to 64), tracking step {dco.track_step() / 1e6:.3f} MHz",
        f"dco: model off the bench by at most {ends / 1e6:.2f} MHz at the band ends and {middle / 1e3:.1f} kHz "
        f"at the mid-band points",
    ]

    # DTC
    chosen = dtc_post.read_chosen(os.path.join(dtc_folder, "trim_chosen.txt"))
    search = dtc_post.read_trim_search(os.path.join(dtc_folder, "trim_search.txt"))
    tau = dtc_tau(dtc_folder)
    fall_delay, fall_spread = dtc_fall_delay(dtc_folder)
    dtc = dtc_from_sweep(tau, chosen, search, fall_delay)
    searched = search[:, 2] - search[:, 1]
    header += [
        f"dtc: 256 codes swept at trim {chosen}: tau0 {tau[0] * 1e12:.1f} ps, full scale {(tau[-1] - tau[0]) * 1e12:.1f} ps",
        "dtc: other trims derived, ramp part scaled by the ramp current (16.8 + 1.4 trim units), code 0 moved "
        "as the trim search measured it",
        "dtc: full scale by trim, derived / trim search (ps): "
        + ", ".join(f"{dtc.full_scale(t) * 1e12:.0f}/{searched[t] * 1e12:.0f}" for t in range(TRIMS)),
        f"dtc: falling ref to falling ref_d {fall_delay * 1e12:.1f} ps (spread {fall_spread * 1e12:.1f} ps over the sweep)",
    ]

    # TDC
    figures, dt, _, _, points = tdc_post.measure(tdc_folder)
    grid = float(np.median(np.diff(np.sort(dt))))
    positive = points[1]
    negative = -points[-1]
    if "word_zero_ps" in figures:
        sign_offset = figures["word_zero_ps"] * 1e-12
        sign_note = "where the word changes sign in the sweep"
    else:
        sign_offset = 0.0
        sign_note = "taken as 0, because the word changes sign more than once in the sweep"
    tdc = TdcTable(positive, negative, sign_offset)
    header += [
        f"tdc: transitions are midpoints of the bench's {grid * 1e12:.1f} ps grid, so each is known to "
        f"{grid / 2 * 1e12:.1f} ps; mean step {tdc.step() * 1e12:.2f} ps",
        f"tdc: first transitions {positive[0] * 1e12:+.1f} and {negative[0] * 1e12:+.1f} ps, "
        f"sign offset {sign_offset * 1e12:+.1f} ps ({sign_note})",
    ]

    # DIVIDER
    printed = printed_figures(div_folder)
    if "steady_delay_ps" in printed:
        steady = printed["steady_delay_ps"] * 1e-12
    elif "div_delay_ps" in printed:
        steady = printed["div_delay_ps"] * 1e-12
    else:
        raise MeasureError(f"{div_folder}: the div bench printed no steady delay")
    if "first_edge_offset_ps" in printed:
        first = steady + printed["first_edge_offset_ps"] * 1e-12
        first_note = "steady delay plus the bench's first-edge offset"
    else:
        first = steady
        first_note = "taken as the steady delay, because the div bench prints no first-edge offset"
    first_base = 16
    # the div bench restarts with p = 7
    if "first_count" in printed:
        first_base = int(round(printed["first_count"])) - 7
    divider = DividerTable(steady, first, first_base, 2)
    header += [
        f"div: ck to div_o {steady * 1e12:.1f} ps in steady state; first edge after a release {first * 1e12:.1f} ps "
        f"({first_note}); first period p + {first_base}; carry counted two div_o edges after its sample",
    ]
    return Tables(dco, dtc, tdc, divider), header


def main(arguments):
    if len(arguments) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    folders = [run_folder(path) for path in arguments[:4]]
    try:
        tables, header = generate(*folders)
    except (MeasureError, TableError, OSError) as error:
        print(f"cycle_tables: {error}", file=sys.stderr)
        return 1
    write_tables(arguments[4], tables, header)
    read_tables(arguments[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
