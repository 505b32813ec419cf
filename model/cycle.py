"""Cycle-by-cycle time model of the analog side: DCO, divider, DTC and the TDC with its PFD.

One AnalogSide per run, one step() per reference cycle. Times are in seconds, DCO phase in cycles.
"""

import math
from dataclasses import dataclass

import numpy as np

T_REF = 10e-9
BANDS = 32
TRACK_UNITS = 16
FINE_UNITS = 64
DTC_CODES = 256
TRIMS = 8
RESET_TRIM = 4
TDC_STAGES = 15


class TableError(ValueError):
    """A table is missing, garbled or out of shape."""


# DCO

@dataclass(frozen=True, eq=False)
class DcoTable:
    """Tank of the DCO: f = 1 / (2 pi sqrt(L C)) + offset_hz.

    C = band[coarse] + track * track_unit + fine[fine], so every bank adds the same capacitance in
    every band and its frequency step scales as f^3.
    """

    inductance: float  # H
    band: np.ndarray  # (32,) F, tank at track 0 and fine 0
    track_unit: float  # F
    fine: np.ndarray  # (65,) F, varactor increment at each fine count, fine[0] = 0
    offset_hz: float = 0.0

    def __post_init__(self):
        band = np.asarray(self.band, dtype=float)
        fine = np.asarray(self.fine, dtype=float)
        if band.shape != (BANDS,) or fine.shape != (FINE_UNITS + 1,):
            raise TableError(f"DCO table needs {BANDS} bands and {FINE_UNITS + 1} fine entries, "
                             f"got {band.shape} and {fine.shape}")
        if not (self.inductance > 0 and self.track_unit > 0 and np.all(band > 0)):
            raise TableError("DCO inductance, bands and tracking unit must be positive")
        if fine[0] != 0 or np.any(np.diff(fine) <= 0):
            raise TableError("DCO fine increments must start at 0 and rise with the code")
        object.__setattr__(self, "band", band)
        object.__setattr__(self, "fine", fine)

    def capacitance(self, coarse, track, fine):
        if not (0 <= coarse < BANDS and 0 <= track <= TRACK_UNITS and 0 <= fine <= FINE_UNITS):
            raise ValueError(f"DCO code out of range: coarse {coarse}, track {track}, fine {fine}")
        return self.band[coarse] + track * self.track_unit + self.fine[fine]

    def frequency(self, coarse, track, fine):
        return 1.0 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(coarse, track, fine))) + self.offset_hz

    def fine_step(self, coarse=16, track=8):
        """Mean fine step over the whole bank (Hz), as the dco bench reads it."""
        return (self.frequency(coarse, track, 0) - self.frequency(coarse, track, FINE_UNITS)) / FINE_UNITS

    def track_step(self, coarse=16, fine=32):
        return (self.frequency(coarse, 0, fine) - self.frequency(coarse, TRACK_UNITS, fine)) / TRACK_UNITS


# DTC

@dataclass(frozen=True, eq=False)
class DtcTable:
    """Delay from the rising ref edge to the rising ref_d edge, at each trim and code."""

    delays: np.ndarray  # (8, 256) s, code 0 included
    fall_delay: float  # s, falling ref to falling ref_d

    def __post_init__(self):
        delays = np.asarray(self.delays, dtype=float)
        if delays.shape != (TRIMS, DTC_CODES):
            raise TableError(f"DTC table needs {TRIMS} x {DTC_CODES} delays, got {delays.shape}")
        if not (np.all(np.isfinite(delays)) and np.all(delays > 0) and self.fall_delay > 0):
            raise TableError("DTC delays must be positive")
        if np.any(delays[:, -1] <= delays[:, 0]):
            raise TableError("DTC delay at code 255 must exceed code 0 at every trim")
        object.__setattr__(self, "delays", delays)

    def delay(self, code, trim):
        if not (0 <= code < DTC_CODES and 0 <= trim < TRIMS):
            raise ValueError(f"DTC code {code} or trim {trim} out of range")
        return float(self.delays[trim, code])

    def full_scale(self, trim):
        return self.delays[trim, -1] - self.delays[trim, 0]


# TDC

@dataclass(frozen=True, eq=False)
class TdcTable:
    """Vernier TDC behind its PFD, dt = t(div_o) - t(ref_d).

    The count reaches k at positive[k - 1] for dt >= 0 and at negative[k - 1] (a negative time) for
    dt < 0, as the tdc bench reads its sweep. sign is 1 (ref_d first) for dt above sign_offset, so a
    mismatched first stage can read count 1 with either sign.
    """

    positive: np.ndarray  # (15,) s, rising
    negative: np.ndarray  # (15,) s, falling
    sign_offset: float  # s

    def __post_init__(self):
        positive = np.asarray(self.positive, dtype=float)
        negative = np.asarray(self.negative, dtype=float)
        if positive.shape != (TDC_STAGES,) or negative.shape != (TDC_STAGES,):
            raise TableError(f"TDC table needs {TDC_STAGES} transitions a side")
        if positive[0] <= 0 or negative[0] >= 0 or np.any(np.diff(positive) <= 0) or np.any(np.diff(negative) >= 0):
            raise TableError("TDC transitions must move away from zero on each side")
        if not negative[-1] < self.sign_offset < positive[-1]:
            raise TableError("TDC sign offset must lie inside the TDC's range")
        object.__setattr__(self, "positive", positive)
        object.__setattr__(self, "negative", negative)

    def read(self, dt):
        count = np.count_nonzero(dt >= self.positive) if dt >= 0 else np.count_nonzero(dt <= self.negative)
        return int(count), int(dt > self.sign_offset)

    def step(self):
        return 0.5 * ((self.positive[-1] - self.positive[0]) - (self.negative[-1] - self.negative[0])) / (TDC_STAGES - 1)


# DIVIDER

@dataclass(frozen=True)
class DividerTable:
    """TSPC divider with its carry and word registers.

    A carry sampled on one div_o edge is counted in the period that starts carry_latency edges later.
    After a release the first period counts p + first_base and ends first_delay after its ck edge.
    """

    delay: float  # s, ck to div_o in steady state
    first_delay: float  # s, ck to div_o of the first edge after a release
    first_base: int = 16
    carry_latency: int = 2

    def __post_init__(self):
        if not (self.delay > 0 and self.first_delay > 0):
            raise TableError("divider delays must be positive")
        if self.carry_latency < 1 or not 16 <= self.first_base <= 17:
            raise TableError(f"divider carry latency {self.carry_latency} or first base {self.first_base} out of range")


@dataclass(frozen=True, eq=False)
class Tables:
    dco: DcoTable
    dtc: DtcTable
    tdc: TdcTable
    divider: DividerTable


@dataclass(frozen=True)
class Outputs:
    """Controller outputs as seen just after a rising ref edge."""

    coarse: int
    track_count: int
    fine_count: int
    dtc_code: int
    trim: int
    p: int
    carry: int
    restart: int


# PFD

class Pfd:
    """Tri-state PFD: the first edge of each input is kept, a repeat of the same input is ignored."""

    def __init__(self):
        self.first = None  # ("ref" or "div", time)
        self.held = True

    def hold(self):
        self.held = True
        self.first = None

    def release(self):
        self.held = False

    def edge(self, name, time):
        """Returns (t_ref, t_div) when a comparison completes, else None."""
        if self.held:
            return None
        if self.first is None:
            self.first = (name, time)
            return None
        if self.first[0] == name:
            return None
        first_name, first_time = self.first
        self.first = None
        return (first_time, time) if first_name == "ref" else (time, first_time)


# DIVIDER STATE

class Divider:
    """Counting chain, carry pipeline and word register; ck edges are whole cycles of DCO phase."""

    def __init__(self, table):
        self.table = table
        self.running = False
        self.next_edge = None  # phase index of the ck edge that ends the period
        self.next_first = False
        self.word = 0
        self.carries = []

    def hold(self):
        self.running = False
        self.next_edge = None

    def release(self, phase, p):
        self.running = True
        self.next_edge = math.floor(phase) + p + self.table.first_base
        self.next_first = True
        self.word = p
        self.carries = [0] * (self.table.carry_latency - 1)

    def edge_delay(self):
        return self.table.first_delay if self.next_first else self.table.delay

    def count(self, p, carry):
        """Registers on a div_o edge; returns the count of the period it starts."""
        count = 16 + self.word
        self.carries.append(carry)
        self.word = p + self.carries.pop(0)
        self.next_edge += count
        self.next_first = False
        return count


# ANALOG SIDE

class AnalogSide:
    """The analog side, advanced one reference cycle a call.

    modulation is (amplitude in s, frequency in Hz) of a sinusoid on the ref edge times; jump is
    (cycle, Hz), a DCO frequency step from that cycle on.
    """

    def __init__(self, tables, start_phase=0.0, modulation=(0.0, 0.0), jump=None, period=T_REF):
        self.tables = tables
        self.period = period
        self.modulation = modulation
        self.jump = jump
        self.divider = Divider(tables.divider)
        self.pfd = Pfd()
        self.cycle = 0
        self.segments = [(0.0, start_phase, 0.0)]  # (start, phase at start, frequency)
        self.events = []  # (time, order, kind, value), not yet reached
        self.previous = None
        self.restart = 1  # the controller leaves reset in restart
        self.release_at = None  # ref edge that releases the divider
        self.falls_to_enable = None
        self.output = (0, 0)
        self.latest = None  # (t_ref, t_div) of the last comparison before the capture

        # RECORDS
        self.ref_edges = []
        self.ref_d_edges = []
        self.frequency = []
        self.div_edges = []
        self.counts = []
        self.comparisons = []  # (cycle, t_ref, t_div)
        self.error = []  # dt of the comparison captured each cycle, nan if none completed

    # TIME AND PHASE

    def edge_time(self, cycle):
        amplitude, frequency = self.modulation
        return cycle * self.period + amplitude * math.sin(2 * math.pi * frequency * cycle * self.period)

    def phase_at(self, time):
        for start, phase, frequency in reversed(self.segments):
            if time >= start:
                return phase + frequency * (time - start)
        raise ValueError(f"phase asked at {time:.4e} s, before the kept record")

    def time_of_phase(self, target):
        for start, phase, frequency in reversed(self.segments):
            if target >= phase:
                return start + (target - phase) / frequency
        raise ValueError(f"phase {target} lies before the kept record")

    # EVENTS

    def schedule(self, time, kind, value=None):
        order = {"restart": 0, "ref_fall": 1, "ref": 2, "div": 3}[kind]
        self.events.append((time, order, kind, value))

    def next_divider_edge(self, end):
        """Time of the next div_o edge if its ck edge comes before `end`, else None."""
        if not self.divider.running or self.phase_at(end) < self.divider.next_edge:
            return None
        return self.time_of_phase(self.divider.next_edge) + self.divider.edge_delay()

    def step(self, outputs):
        """Cycle k from the controller's outputs after rising ref edge k; (count, sign) as captured on falling edge k.

        dtc_code and carry are the values driven on falling edge k - 1; the DCO codes hold until edge k + 1.
        """
        k = self.cycle
        start = self.edge_time(k)
        end = self.edge_time(k + 1)
        capture = start + self.period / 2
        dco, dtc = self.tables.dco, self.tables.dtc

        # DCO over this cycle
        frequency = dco.frequency(outputs.coarse, outputs.track_count, outputs.fine_count)
        if self.jump is not None and k >= self.jump[0]:
            frequency += self.jump[1]
        self.segments.append((start, self.phase_at(start), frequency))
        del self.segments[:-6]
        self.frequency.append(frequency)

        # REFERENCE EDGES
        ref_d = start + dtc.delay(outputs.dtc_code, outputs.trim)
        self.ref_edges.append(start)
        self.ref_d_edges.append(ref_d)
        if outputs.restart != self.restart:
            self.schedule(start, "restart", outputs.restart)
        self.schedule(ref_d, "ref", k)
        self.schedule(start + self.period / 2 + dtc.fall_delay, "ref_fall", k)

        # EVENTS UP TO THE CAPTURE
        self.latest = None
        while True:
            due = [event for event in self.events if event[0] < capture]
            divider_edge = self.next_divider_edge(end)
            if divider_edge is not None and divider_edge < capture:
                due.append((divider_edge, 3, "div", None))
            if not due:
                break
            event = min(due, key=lambda item: item[:2])
            if event[2] != "div":
                self.events.remove(event)
            self.handle(event, outputs, k)

        # CAPTURE ON THE FALLING EDGE
        if self.latest is None:
            self.error.append(np.nan)
        else:
            t_ref, t_div = self.latest
            self.error.append(t_div - t_ref)
            self.output = self.tables.tdc.read(t_div - t_ref)
        self.previous = outputs
        self.cycle += 1
        return self.output

    def handle(self, event, outputs, k):
        time, _, kind, value = event
        if kind == "restart":
            self.restart = value
            # the chain is held from this edge, a little before the real divider's hold flops take it
            if value:
                self.divider.hold()
                self.pfd.hold()
                self.release_at = None
                self.falls_to_enable = None
                self.latest = None
                self.output = (0, 0)
            else:
                self.release_at = k + 1
                self.falls_to_enable = 2
            return
        if kind == "ref_fall":
            if self.falls_to_enable is not None:
                self.falls_to_enable -= 1
                if self.falls_to_enable == 0:
                    self.falls_to_enable = None
                    self.pfd.release()
            return
        if kind == "ref":
            if value == self.release_at:
                self.release_at = None
                self.divider.release(self.phase_at(time), outputs.p)
            self.compare(self.pfd.edge("ref", time), k)
            return
        # div_o: the pins as seen at this edge
        p = outputs.p if time >= self.edge_time(k) or self.previous is None else self.previous.p
        self.div_edges.append(time)
        self.counts.append(self.divider.count(p, outputs.carry))
        self.compare(self.pfd.edge("div", time), k)

    def compare(self, pair, k):
        if pair is not None:
            self.comparisons.append((k, *pair))
            self.latest = pair
