import json
import math
import os
import time

import numpy as np

import cocotb
from cocotb.triggers import RisingEdge, Timer

from model.cycle import T_REF, AnalogSide, Outputs
from model.cycle_tables import (dco_offset, divider_first_delay, dtc_short, dtc_short_at_reset, fine_step_scaled,
                                ramp_current, read_tables)

# REGISTERS
(CTRL, CHANNEL, KP_ACQUIRE, KI_ACQUIRE, KP_LOCK, KI_LOCK, MU, K_SEED, K_GAIN, TRIM, BAND, CODES, FINE_PER_MHZ,
 FINE_PER_TRACK, STATUS) = range(15)
ENABLE, DIRECT, LMS_HOLD = 1, 2, 4
IDLE, BIAS, SEARCH, ACQUIRE, MEASURE, LOCK, PARKED = range(7)

LOCK_LIMIT = 3000  # 30 us of reference cycles
LOCK_SETTLE = 200  # two residue periods of fractions 1 and 99
IGNORED = 6  # captures after a restart
LMS_CYCLES = 4000  # from enable, past the lock budget's LMS time
TRIM_RESET = 4

# DTC full scale at the reset trim at ss and ff: the dtc bench's full_scale_ps at the trim it chose
# (511.1 ps at ss trim 7, 487.1 ps at ff trim 0; signoff run on f943168), carried to trim 4 by the
# ramp current's trim ratio
CORNER_FULL_SCALE = {"ss": 511.1e-12 * ramp_current(7) / ramp_current(TRIM_RESET),
                     "ff": 487.1e-12 * ramp_current(0) / ramp_current(TRIM_RESET)}

# LSB first, as logic_top concatenates them
FIELDS = (("word", 6), ("fine", 64), ("track", 16), ("coarse", 5), ("dtc_code", 8), ("trim", 3), ("p", 4),
          ("carry", 1), ("restart", 1), ("locked", 1), ("state", 3), ("k", 16), ("range_error", 1),
          ("calibration_error", 1))


class Snapshot:
    """Controller outputs just after a rising reference edge."""

    __slots__ = tuple(name for name, _ in FIELDS) + ("track_count", "fine_count")

    def __init__(self, value):
        for name, width in FIELDS:
            setattr(self, name, value & ((1 << width) - 1))
            value >>= width
        if self.word >= 32:
            self.word -= 64
        self.track_count = self.track.bit_count()
        self.fine_count = self.fine.bit_count()


def channel_frequency(channel):
    return (23.80 + channel / 100) / T_REF


def true_k(tables, channel, trim):
    """DCO period in DTC codes of the end-point LSB."""
    return 255 / channel_frequency(channel) / tables.dtc.full_scale(trim)


def best_k(tables, channel, trim):
    """K that minimises the RMS of the DTC's time error over the channel's residues.

    The codes are the encoder's, round(K (1 - r)) held to 255, and the error's mean is taken out,
    because the loop absorbs it. With the tables' INL this lies 0 to 0.9 code from the end-point
    K on the channels of the K cases, and it is the K that a gain calibration should reach.
    """
    fraction = (80 + channel) % 100
    residues = np.unique(np.arange(100) * fraction % 100) / 100
    period = 1 / channel_frequency(channel)
    delays = tables.dtc.delays[trim]
    candidates = np.arange(128, 255.001, 1 / 8)
    codes = np.minimum(np.floor(candidates[:, None] * (1 - residues) + 0.5).astype(int), 255)
    errors = delays[codes] - (1 - residues) * period
    spread = np.sqrt(np.mean((errors - errors.mean(axis=1, keepdims=True)) ** 2, axis=1))
    return float(candidates[np.argmin(spread)])


# HARNESS

class Harness:
    """Clocks the controller against the cycle model, one reference cycle a call of cycle()."""

    def __init__(self, dut):
        self.dut = dut
        self.side = None
        self.now = None
        self.bus = (0, 0, 0)
        self.driven = None  # the bus as last written to the pins
        self.history = {}
        self.period = Timer(10, unit="ns")

    def hold_reset(self):
        """rst_n low, with the bus and the TDC input quiet."""
        self.bus = (0, 0, 0)
        self.dut.rst_n.value = 0
        self.drive_bus()
        self.dut.tdc.value = 0

    def drive_bus(self):
        """The bus onto the pins; a pin keeps its value, so only a change is written."""
        if self.bus != self.driven:
            write, address, data = self.bus
            self.dut.reg_write_enable.value = write
            self.dut.reg_address.value = address
            self.dut.reg_write_data.value = data
            self.driven = self.bus

    async def start(self):
        self.hold_reset()
        await RisingEdge(self.dut.ref_clk)
        # q and sign are driven 2 ns after each rising edge, so the falling edge at 5 ns takes them.
        await Timer(2, unit="ns")

    async def cycle(self):
        now = Snapshot(self.dut.observed.value.to_unsigned())
        self.now = now
        history = self.history
        history["state"].append(now.state)
        history["locked"].append(now.locked)
        history["restart"].append(now.restart)
        history["word"].append(now.word)
        history["k"].append(now.k)
        history["trim"].append(now.trim)
        history["track"].append(now.track_count)
        history["fine"].append(now.fine_count)
        history["coarse"].append(now.coarse)
        if now.fine != (1 << now.fine_count) - 1 or now.track != (1 << now.track_count) - 1:
            history["thermometer_errors"] += 1

        count, sign = self.side.step(Outputs(now.coarse, now.track_count, now.fine_count, now.dtc_code, now.trim,
                                             now.p, now.carry, now.restart))
        self.dut.tdc.value = (sign << 15) | ((1 << count) - 1)
        self.drive_bus()
        await self.period

    @property
    def cycles(self):
        return len(self.history["state"])

    async def reset(self, tables, **side):
        """Controller in reset for 3 cycles, then out of it, against a new analog side.

        The reset is asserted one reference period before the new side's first cycle, with the bus
        and the TDC input quiet, so that its first cycle reads the controller's reset outputs and not
        those the previous case left: no case then depends on the one before it.
        """
        self.hold_reset()
        await self.period
        self.side = AnalogSide(tables, **side)
        self.history = {name: [] for name in ("state", "locked", "restart", "word", "k", "trim", "track", "fine",
                                              "coarse")}
        self.history["thermometer_errors"] = 0
        for _ in range(3):
            await self.cycle()
        self.dut.rst_n.value = 1
        for _ in range(3):
            await self.cycle()

    async def write(self, address, data):
        self.bus = (1, address, data)
        await self.cycle()
        self.bus = (0, address, 0)

    async def read(self, address):
        """The registered read: the address is taken on one edge, the data read after it."""
        self.bus = (0, address, 0)
        await self.cycle()
        return self.dut.reg_read_data.value.to_unsigned()

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, done, limit):
        """Cycles until done(snapshot) holds, or None after limit cycles."""
        for count in range(1, limit + 1):
            await self.cycle()
            if done(self.now):
                return count
        return None

    def errors(self, start, end=None):
        return np.array(self.side.error[start:end])


# CASES

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.figures = {}

    def check(self, ok, text):
        self.checks += 1
        if not ok:
            self.failures.append(text)
        return bool(ok)

    def figure(self, name, value):
        self.figures[name] = value


TABLES = {}


def nominal():
    path = os.environ["LOGIC_TABLES"]
    if path not in TABLES:
        TABLES[path] = read_tables(path)
    return TABLES[path]


def corner_gain(corner):
    """The tt tables with every trim's ramp scaled to the corner's full scale at the reset trim."""
    tables = nominal()
    return dtc_short(tables, 1 - CORNER_FULL_SCALE[corner] / tables.dtc.full_scale(TRIM_RESET))


async def enable_normal(h, channel, writes=()):
    await h.write(CHANNEL, channel)
    for address, value in writes:
        await h.write(address, value)
    await h.write(CTRL, ENABLE)
    return h.cycles


async def lock_check(case, h, start, label, limit=LOCK_LIMIT, settle=LOCK_SETTLE):
    """Lock within limit cycles of start, then the model's time error within one TDC step over settle cycles."""
    taken = await h.run_until(lambda now: now.locked, limit - (h.cycles - start))
    if not case.check(taken is not None, f"{label}: no lock within {limit} cycles"):
        return None
    cycles = h.cycles - start
    await h.run(settle)
    errors = h.errors(-settle)
    step = h.side.tables.tdc.step()
    status = await h.read(STATUS)
    largest = float(np.nanmax(np.abs(errors))) if np.any(np.isfinite(errors)) else math.inf
    case.check(status & 0x8 and (status & 0x7) == LOCK, f"{label}: status {status:#x} does not read locked")
    case.check(largest <= step, f"{label}: time error up to {largest * 1e12:.1f} ps in lock, "
                                f"over the TDC step of {step * 1e12:.1f} ps")
    case.check(PARKED not in h.history["state"][start:], f"{label}: parked on the way to lock")
    case.figure(f"{label}_lock_us", cycles * T_REF * 1e6)
    case.figure(f"{label}_error_ps", largest * 1e12)
    return cycles


def searches(h, start):
    """Entries into band search since cycle start."""
    states = h.history["state"][max(start - 1, 0):]
    return sum(1 for before, after in zip(states, states[1:]) if after == SEARCH and before != SEARCH)


async def case_lock(case, channel):
    h = case.harness
    await h.reset(nominal())
    start = await enable_normal(h, channel)
    await lock_check(case, h, start, f"channel {channel}")
    case.check(searches(h, start) == 1, f"channel {channel}: {searches(h, start)} band searches before lock")
    case.check(h.history["thermometer_errors"] == 0, f"channel {channel}: a bank code that is not a thermometer")


async def case_range(case, above):
    h = case.harness
    tables = nominal()
    channel = 60
    target = channel_frequency(channel)
    if above:
        offset = target - 1e6 - tables.dco.frequency(0, 0, 0)
    else:
        offset = target + 1e6 - tables.dco.frequency(31, 16, 64)
    await h.reset(dco_offset(tables, offset))
    start = await enable_normal(h, channel)
    parked = await h.run_until(lambda now: now.state == PARKED, 2000)
    if not case.check(parked is not None, "never parked within 2000 cycles"):
        return
    parked_at = h.cycles
    await h.run(300)
    status = await h.read(STATUS)
    case.check(status & 0x10, f"no range error raised (status {status:#x})")
    case.check(not any(h.history["locked"][start:]), "lock claimed")
    case.check(h.now.state == PARKED and all(h.history["restart"][parked_at:]),
               "the sequencer left its park, or restart fell")
    band = await h.read(BAND)
    case.check(band == (0 if above else 31), f"parked in band {band}")
    case.figure("parked_after_cycles", parked)


async def case_calibration_error(case):
    h = case.harness
    tables = nominal()
    channel = 0
    period = 1 / channel_frequency(channel)
    longest = max(tables.dtc.full_scale(trim) for trim in range(8))
    short = dtc_short(tables, 1 - 0.9 * period / longest)
    case.figure("full_scale_longest_ps", 0.9 * period * 1e12)
    await h.reset(short)
    start = await enable_normal(h, channel)
    raised = await h.run_until(lambda now: now.calibration_error, 10000)
    if not case.check(raised is not None, "no calibration error within 10000 cycles"):
        return
    await h.run(100)
    status = await h.read(STATUS)
    case.check(status & 0x20, f"status {status:#x} has no calibration error")
    case.check((status & 0x7) == PARKED and not h.now.locked and h.now.restart,
               f"not parked with restart held after the calibration error (status {status:#x})")
    trim = await h.read(TRIM)
    case.check(trim == 0, f"calibration error at trim {trim}, not after the last trim step")
    case.figure("raised_after_cycles", raised)


async def case_short_dtc(case):
    h = case.harness
    tables = nominal()
    channel = 0
    period = 1 / channel_frequency(channel)
    short = dtc_short_at_reset(tables, period, 0.10)
    case.figure("k_at_reset_trim", true_k(short, channel, TRIM_RESET))
    await h.reset(short)
    start = await enable_normal(h, channel)
    await lock_check(case, h, start, "short DTC")
    await h.run(max(0, LMS_CYCLES - (h.cycles - start)))
    trim = await h.read(TRIM)
    k = await h.read(K_GAIN) / 256
    status = await h.read(STATUS)
    case.check(trim < TRIM_RESET, f"trim {trim} not stepped")
    case.check(not status & 0x20, "calibration error raised")
    if trim < 8:
        case.check(abs(k - best_k(short, channel, trim)) <= 2,
                   f"K {k:.2f} against {best_k(short, channel, trim):.2f} at trim {trim}")
    case.figure("trim", trim)
    case.figure("k", k)


async def case_corner_lock(case, corner, channel, eighths):
    """Lock from reset with the reset seed and trim against a corner's DTC gain.

    The DCO starts eighths/8 of its period from phase zero: on a chip that phase is arbitrary, since
    the DCO runs free against the reference until the divider is released.
    """
    h = case.harness
    tables = corner_gain(corner)
    case.figure("k_true_reset_trim", true_k(tables, channel, TRIM_RESET))
    await h.reset(tables, start_phase=eighths / 8)
    start = await enable_normal(h, channel)
    cycles = await lock_check(case, h, start, f"{corner} channel {channel} from phase {eighths}/8")
    if cycles is None:
        # a miss: how late lock comes, up to twice the limit, as a figure only; K is judged after it
        late = await h.run_until(lambda now: now.locked, LOCK_LIMIT)
        case.figure("late_lock_us", None if late is None else (h.cycles - start) * T_REF * 1e6)
        if late is None:
            return
    case.figure("band_searches", searches(h, start))
    await h.run(max(0, LMS_CYCLES - (h.cycles - start)))
    k = await h.read(K_GAIN) / 256
    trim = await h.read(TRIM)
    status = await h.read(STATUS)
    truth = best_k(tables, channel, trim)
    case.check(not status & 0x20, f"calibration error raised (status {status:#x})")
    case.check(status & 0x8, f"lock lost by {LMS_CYCLES} cycles (status {status:#x})")
    case.check(abs(k - truth) <= 1, f"K {k:.2f} against {truth:.2f} at trim {trim}")
    case.figure("trim", trim)
    case.figure("k", k)
    case.figure("k_best", truth)
    case.figure("k_end_point", true_k(tables, channel, trim))


async def case_channel_sweep(case, corner):
    """Lock from reset on every channel, against a corner's DTC gain."""
    h = case.harness
    tables = nominal() if corner == "tt" else corner_gain(corner)
    slowest, misses = (None, 0.0), []
    for channel in range(121):
        label = f"{corner} channel {channel}"
        await h.reset(tables)
        start = await enable_normal(h, channel)
        before = len(case.failures)
        cycles = await lock_check(case, h, start, label)
        if len(case.failures) > before:
            misses.append(channel)
        elif cycles * T_REF * 1e6 > slowest[1]:
            slowest = (channel, cycles * T_REF * 1e6)
        case.figures.pop(f"{label}_lock_us", None)
        case.figures.pop(f"{label}_error_ps", None)
    case.figure("slowest_channel", slowest[0])
    case.figure("slowest_lock_us", slowest[1])
    case.figure("misses", misses)


async def case_jump(case):
    h = case.harness
    await h.reset(nominal())
    channel = 50
    start = await enable_normal(h, channel)
    if await lock_check(case, h, start, "before the jump") is None:
        return
    band = h.now.coarse
    jump = h.cycles
    h.side.jump = (h.side.cycle, 30e6)
    lost = await h.run_until(lambda now: not now.locked, 500)
    if not case.check(lost is not None, "lock held after a 30 MHz jump"):
        return
    await lock_check(case, h, jump, "after the jump")
    case.check(searches(h, jump) == 1, f"{searches(h, jump)} band searches after the jump, not one")
    case.check(h.now.coarse != band, f"still in band {band} after a 30 MHz jump")
    case.figure("lost_after_cycles", lost)


async def case_channel_write(case):
    h = case.harness
    await h.reset(nominal())
    start = await enable_normal(h, 0)
    acquiring = await h.run_until(lambda now: now.state == ACQUIRE, 2000)
    if not case.check(acquiring is not None, "never reached acquire on channel 0"):
        return
    await h.run(20)
    written = h.cycles
    await h.write(CHANNEL, 120)
    await lock_check(case, h, written, "channel 120 after the write")
    case.check(searches(h, written) == 1, f"{searches(h, written)} band searches after the write, not one")
    frequencies = np.array(h.side.frequency[-64:])
    case.check(abs(frequencies.mean() - channel_frequency(120)) < 0.2e6,
               f"mean DCO frequency {frequencies.mean() / 1e6:.2f} MHz after the write to channel 120")


def search_path(dco, channel):
    """Trials of the binary search as the table has them: (coarse, fast, margin in Hz)."""
    target = channel_frequency(channel)
    coarse, trials = 16, []
    for bit in range(4, -1, -1):
        frequency = dco.frequency(coarse, 4, 32)
        fast = frequency > target
        trials.append((coarse, fast, abs(frequency - target)))
        kept = coarse if fast else coarse & ~(1 << bit)
        coarse = kept | (1 << (bit - 1)) if bit else kept
    return coarse, trials


async def case_slow_search_step(case):
    """A trial that ends with div_o behind ref_d, followed by a fast one."""
    h = case.harness
    tables = nominal()
    chosen = None
    for channel in range(121):
        band, trials = search_path(tables.dco, channel)
        slow_then_fast = any(not a[1] and b[1] for a, b in zip(trials, trials[1:]))
        if slow_then_fast and min(margin for _, _, margin in trials) > 4e6 and 0 < band < 31:
            chosen = channel
            break
    if not case.check(chosen is not None, "no channel whose search has a slow step before a fast one"):
        return
    case.figure("channel", chosen)
    await h.reset(tables)
    start = await enable_normal(h, chosen)
    done = await h.run_until(lambda now: now.state not in (IDLE, BIAS, SEARCH), 2000)
    if not case.check(done is not None, "band search did not end within 2000 cycles"):
        return
    found = await h.read(BAND)
    case.check(found == band, f"search ended in band {found}, the table gives {band}")

    # Each trial's start within one DCO period: the error drifts linearly at the trial's frequency
    # from the release, so a line through the words the controller uses is taken back to the
    # first div_o edge, one cycle after the release.
    period = 1 / channel_frequency(chosen)
    restarts = h.history["restart"]
    releases = [k for k in range(start, h.cycles - 40) if restarts[k - 1] and not restarts[k]]
    worst = 0.0
    for release in releases:
        used = np.arange(IGNORED, 30)
        errors = h.errors(release + IGNORED, release + 30)
        # a fast trial slips cycles once its error passes a reference period
        kept = np.isfinite(errors) & (np.abs(errors) < T_REF / 2)
        if not case.check(np.count_nonzero(kept[:8]) >= 4, f"fewer than 4 comparisons after the release at {release}"):
            continue
        slope, offset = np.polyfit(used[:8][kept[:8]], errors[:8][kept[:8]], 1)
        worst = max(worst, abs(offset + slope))
    case.check(len(releases) >= 5, f"{len(releases)} releases in the search, not one a trial")
    case.check(worst < period, f"a trial started {worst * 1e12:.0f} ps from ref_d, over a DCO period")
    case.figure("start_offset_ps", worst * 1e12)
    await lock_check(case, h, start, f"channel {chosen}")


async def case_integer(case, channel):
    h = case.harness
    await h.reset(nominal())
    start = await enable_normal(h, channel)
    await lock_check(case, h, start, f"channel {channel}")
    if h.cycles - start < 2000:
        await h.run(2000 - (h.cycles - start))
    # the seed, scaled to the channel, is taken two cycles after the enable
    ks = set(h.history["k"][start + 2:])
    case.check(len(ks) == 1, f"K took {len(ks)} values over {h.cycles - start} cycles: "
                             f"{sorted(k / 256 for k in ks)[:4]}")
    case.check(not h.now.calibration_error and h.now.locked, "calibration error or loss of lock")
    case.figure("cycles", h.cycles - start)


async def case_k_seed(case, channel, factor):
    h = case.harness
    tables = nominal()
    # the seed register holds K at 2.44 GHz, which the controller scales to the channel
    truth = true_k(tables, channel, TRIM_RESET)
    seed = round(truth * channel_frequency(channel) / 2.44e9 * factor * 256)
    await h.reset(tables)
    start = await enable_normal(h, channel, [(K_SEED, seed)])
    if await lock_check(case, h, start, f"channel {channel}") is None:
        return
    # the fast window's 256 in-range cycles and the slow steps after it
    await h.run(max(0, LMS_CYCLES - (h.cycles - start)))
    k = await h.read(K_GAIN) / 256
    trim = await h.read(TRIM)
    truth = best_k(tables, channel, trim)
    case.check(abs(k - truth) <= 1, f"K {k:.2f} against {truth:.2f} (trim {trim}) from a seed of {seed / 256:.1f}")
    case.figure("k", k)
    case.figure("k_best", truth)
    case.figure("k_end_point", true_k(tables, channel, trim))
    case.figure("cycles", h.cycles - start)


async def direct_lock(case, h, tables, codes, side):
    """Lock in the direct mode from codes read back after a normal lock."""
    await h.reset(tables, **side)
    await h.write(CHANNEL, codes["channel"])
    for address in (K_SEED, TRIM, BAND, CODES, FINE_PER_MHZ, FINE_PER_TRACK):
        await h.write(address, codes[address])
    await h.write(CTRL, ENABLE | DIRECT)
    start = h.cycles
    taken = await h.run_until(lambda now: now.locked, 1500)
    return case.check(taken is not None, f"no lock in the direct mode within 1500 cycles of {h.cycles - start}")


async def read_codes(h, channel):
    codes = {"channel": channel}
    codes[K_SEED] = await h.read(K_GAIN)
    for address in (TRIM, BAND, CODES, FINE_PER_MHZ, FINE_PER_TRACK):
        codes[address] = await h.read(address)
    return codes


def response(h, start, cycles, amplitude, frequency):
    """Reference-to-DCO phase transfer at the modulation frequency over whole periods."""
    k = np.arange(start, start + cycles)
    reference = amplitude * np.sin(2 * np.pi * frequency * k * T_REF)
    errors = h.errors(start, start + cycles)
    if np.any(~np.isfinite(errors)):
        raise ValueError("a cycle without a comparison in the measurement window")
    rotation = np.exp(-2j * np.pi * frequency * k * T_REF)
    return 1 + np.sum(errors * rotation) / np.sum(reference * rotation)


BANDWIDTH_PERIODS = (320, 200, 128, 100, 80, 64, 50, 32)  # reference cycles a modulation period
BANDWIDTH_AMPLITUDE = 2e-12


async def case_bandwidth(case):
    h = case.harness
    tables = nominal()
    channel = 50
    await h.reset(tables)
    start = await enable_normal(h, channel)
    if await lock_check(case, h, start, "normal lock") is None:
        return
    codes = await read_codes(h, channel)

    gains = {}
    for period in BANDWIDTH_PERIODS:
        frequency = 1 / (period * T_REF)
        if not await direct_lock(case, h, tables, codes, {"modulation": (BANDWIDTH_AMPLITUDE, frequency)}):
            return
        await h.run(300)
        cycles = period * max(1, math.ceil(960 / period))
        begin = h.cycles
        await h.run(cycles)
        case.check(all(h.history["locked"][begin:]), f"lock lost while modulated at {frequency / 1e6:.3f} MHz")
        gains[frequency] = abs(response(h, begin, cycles, BANDWIDTH_AMPLITUDE, frequency))
    frequencies = sorted(gains)
    magnitudes = [gains[f] for f in frequencies]
    case.figure("transfer", {f"{f / 1e6:.3f}": round(m, 3) for f, m in zip(frequencies, magnitudes)})

    # -3 dB crossing, interpolated on a log frequency axis
    limit = 1 / math.sqrt(2)
    bandwidth = None
    for (f1, m1), (f2, m2) in zip(zip(frequencies, magnitudes), zip(frequencies[1:], magnitudes[1:])):
        if m1 >= limit > m2:
            share = (m1 - limit) / (m1 - m2)
            bandwidth = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            break
    if not case.check(bandwidth is not None, f"no -3 dB crossing between {frequencies[0] / 1e6:.2f} and "
                                             f"{frequencies[-1] / 1e6:.2f} MHz: {magnitudes}"):
        return
    case.figure("bandwidth_mhz", bandwidth / 1e6)
    case.check(0.8e6 <= bandwidth <= 1.3e6, f"bandwidth {bandwidth / 1e6:.2f} MHz outside 0.8 to 1.3 MHz")
    case.check(max(magnitudes) < 1.6, f"peaking to {max(magnitudes):.2f}")


HANDOVER_STEPS = [0.25e6 * n for n in list(range(1, 11)) + list(range(9, -11, -1)) + list(range(-9, 1))]


async def case_handover(case, step_hz):
    h = case.harness
    tables = fine_step_scaled(nominal(), step_hz)
    channel = 50
    await h.reset(tables)
    start = await enable_normal(h, channel)
    if await lock_check(case, h, start, f"fine step {step_hz / 1e3:.0f} kHz") is None:
        return

    # measured DCO gain against the table at the operating point: the mean fine step over the
    # 32 codes around the locked fine code, where the measurement's steps move the code
    band, track, fine = h.now.coarse, h.now.track_count, h.now.fine_count
    low, high = max(fine - 16, 0), min(fine + 16, 64)
    local_step = (tables.dco.frequency(band, track, low) - tables.dco.frequency(band, track, high)) / (high - low)
    step_track = max(track - 1, 0)
    track_hz = tables.dco.frequency(band, step_track, fine) - tables.dco.frequency(band, step_track + 1, fine)
    per_mhz_true = 1e6 / local_step
    per_track_true = track_hz / local_step
    per_mhz = await h.read(FINE_PER_MHZ) / 16
    per_track = await h.read(FINE_PER_TRACK) / 16
    case.figure("fine_per_mhz", [per_mhz, per_mhz_true])
    case.figure("fine_per_track", [per_track, per_track_true])
    case.check(abs(per_mhz / per_mhz_true - 1) <= 0.10,
               f"fine_per_mhz {per_mhz:.2f} read back, the table gives {per_mhz_true:.2f}")
    case.check(abs(per_track / per_track_true - 1) <= 0.10,
               f"fine_per_track {per_track:.2f} read back, the table gives {per_track_true:.2f}")

    # DCO moved in 0.25 MHz steps up to 2.5 MHz each way, as a target moving across handovers
    begin = h.cycles
    for offset in HANDOVER_STEPS:
        h.side.jump = (h.side.cycle, offset)
        await h.run(200)
    tracks = h.history["track"][begin:]
    handovers = sum(1 for a, b in zip(tracks, tracks[1:]) if a != b)
    errors = h.errors(begin)
    largest = float(np.nanmax(np.abs(errors)))
    case.check(all(h.history["locked"][begin:]), "lock lost across the handovers")
    case.check(handovers >= 4, f"only {handovers} handovers over the sweep")
    case.check(max(abs(w) for w in h.history["word"][begin:]) < 31, "a full-scale word across the handovers")
    case.figure("handovers", handovers)
    case.figure("largest_error_ps", largest * 1e12)


async def case_search_sweep(case, offsets, ends):
    h = case.harness
    tables = nominal()
    channel = 60
    period = 1 / channel_frequency(channel)
    steady = tables.divider.delay
    firsts = {"early": max(1e-12, steady - period), "late": steady + period}
    misses = []
    for end in ends:
        for offset in offsets:
            label = f"{end} first edge, DCO {offset / 1e6:+.2f} MHz"
            run_tables = divider_first_delay(dco_offset(tables, offset), firsts[end])
            await h.reset(run_tables)
            start = await enable_normal(h, channel)
            taken = await h.run_until(lambda now: now.locked or now.state == PARKED, LOCK_LIMIT)
            ok = case.check(taken is not None and h.now.locked, f"{label}: no lock within {LOCK_LIMIT} cycles")
            ok &= case.check(searches(h, start) == 1, f"{label}: {searches(h, start)} band searches")
            if not ok:
                misses.append(offset / 1e6)
    case.figure("first_delays_ps", {name: value * 1e12 for name, value in firsts.items()})
    case.figure("targets", len(offsets) * len(ends))
    case.figure("misses_mhz", misses)


async def case_registers(case):
    h = case.harness
    await h.reset(nominal())
    patterns = {CTRL: 6, CHANNEL: 77, KP_ACQUIRE: 0x2A, KI_ACQUIRE: 0x15, KP_LOCK: 0x33, KI_LOCK: 0x0C, MU: 5,
                K_SEED: 0xB5C3}
    for address, value in patterns.items():
        await h.write(address, value)
    for address, value in patterns.items():
        read = await h.read(address)
        case.check(read == value, f"register {address:#x} reads {read:#x} after a write of {value:#x}")
    await h.write(CHANNEL, 127)
    read = await h.read(CHANNEL)
    case.check(read == 120, f"channel reads {read} after a write of 127")
    await h.write(K_GAIN, 0x1234)
    await h.write(STATUS, 0x3F)
    await h.write(0xF, 0xFFFF)
    read = await h.read(0xF)
    case.check(read == 0, f"address 0xf reads {read:#x}")

    # seeds read back once the direct mode has taken them
    seeds = {TRIM: 6, BAND: 19, CODES: (5 << 7) | 40, FINE_PER_MHZ: 321, FINE_PER_TRACK: 654, K_SEED: 0xC480}
    await h.write(CHANNEL, 33)
    for address, value in seeds.items():
        await h.write(address, value)
    await h.write(CTRL, ENABLE | DIRECT | LMS_HOLD)
    await h.run(6)
    for address, value in seeds.items():
        read = await h.read(K_GAIN if address == K_SEED else address)
        case.check(read == value, f"register {address:#x} in use reads {read:#x}, written {value:#x}")
    status = await h.read(STATUS)
    case.check(status == ACQUIRE, f"status {status:#x} in the direct mode's acquire")
    await h.write(CODES, (31 << 7) | 127)
    await h.write(CTRL, 0)
    await h.write(CTRL, ENABLE | DIRECT | LMS_HOLD)
    await h.run(6)
    read = await h.read(CODES)
    case.check(read == (16 << 7) | 64, f"codes above range read {read:#x} in use, not clamped to 16 and 64")


def plan():
    cases = [(f"lock_channel_{channel}", case_lock, (channel,)) for channel in (0, 1, 20, 50, 99, 119, 120)]
    cases += [
        ("range_above_top", case_range, (True,)),
        ("range_below_bottom", case_range, (False,)),
        ("calibration_error", case_calibration_error, ()),
        ("short_dtc_trim_step", case_short_dtc, ()),
        ("frequency_jump", case_jump, ()),
        ("channel_write_in_acquire", case_channel_write, ()),
        ("slow_search_step", case_slow_search_step, ()),
        ("integer_channel_20", case_integer, (20,)),
        ("integer_channel_120", case_integer, (120,)),
    ]
    cases += [(f"k_seed_channel_{channel}_{name}", case_k_seed, (channel, factor))
              for channel in (1, 19, 21, 50, 99) for name, factor in (("high", 1.1), ("low", 0.9))]
    cases += [(f"lock_{corner}_gain_channel_{channel}_phase_{eighths}of8", case_corner_lock,
               (corner, channel, eighths))
              for corner in ("ss", "ff") for channel in (19, 21) for eighths in range(8)]
    cases += [
        ("bandwidth", case_bandwidth, ()),
        ("handover_fine_30k", case_handover, (30e3,)),
        ("handover_fine_134k", case_handover, (134e3,)),
        ("search_sweep", case_search_sweep, ([0.25e6 * n for n in range(-52, 53)], ("early", "late"))),
        ("registers", case_registers, ()),
    ]
    # every channel at each corner's DTC gain, about a minute each: make logic-sweep
    if os.environ.get("LOGIC_SWEEP"):
        cases += [(f"sweep_{corner}", case_channel_sweep, (corner,)) for corner in ("tt", "ss", "ff")]
    chosen = os.environ.get("LOGIC_CASES")
    if chosen:
        cases = [case for case in cases if case[0] in chosen.split(",")]
    return cases


def save(path, planned, results):
    with open(path, "w") as out:
        json.dump({"planned": planned, "results": results}, out, indent=1)


@cocotb.test()
async def logic_bench(dut):
    results_path = os.environ["LOGIC_RESULTS"]
    cases = plan()
    planned = [name for name, _, _ in cases]
    results = []
    save(results_path, planned, results)

    h = Harness(dut)
    await h.start()
    for name, body, arguments in cases:
        case = Case(name)
        case.harness = h
        began = time.perf_counter()
        try:
            await body(case, *arguments)
        except Exception as error:
            case.failures.append(f"could not run: {type(error).__name__}: {error}")
        if case.checks == 0 and not case.failures:
            case.failures.append("no check ran")
        # the history of each case, for reading its cycles by hand
        if os.environ.get("LOGIC_TRACE"):
            with open(os.environ["LOGIC_TRACE"] + f"/{name}.json", "w") as out:
                json.dump({"history": h.history, "error": [float(e) for e in h.side.error]}, out)
        results.append({"name": name, "checks": case.checks, "failures": case.failures, "figures": case.figures,
                        "cycles": h.cycles, "seconds": round(time.perf_counter() - began, 1)})
        save(results_path, planned, results)
