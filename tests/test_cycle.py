import dataclasses
import math
import os

import numpy as np
import pytest

from model.cycle import (AnalogSide, DcoTable, DividerTable, DtcTable, Outputs, Pfd, Tables, TableError, TdcTable,
                         T_REF)
from model.cycle_tables import (divider_first_ends, dco_offset, dtc_short, dtc_short_at_reset, fine_step_scaled,
                                read_tables, table_lines, write_tables)

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "cycle_tables_tt.txt")
L = 2e-9
LSB = 2e-12
TAU0 = 750e-12


def capacitance(frequency):
    return 1 / (L * (2 * math.pi * frequency) ** 2)


def tables(frequency=2.44e9, positive=None, negative=None, sign_offset=0.0, delay=150e-12, latency=2):
    """Tables with the DCO at `frequency` at coarse 16, track 8, fine 32 and an ideal DTC."""
    band = capacitance(np.linspace(2.70e9, 2.25e9, 32))
    fine = np.arange(65) * 1.4e-16
    dco = DcoTable(L, band, 1.0e-15, fine)
    dco = dataclasses.replace(dco, offset_hz=frequency - dco.frequency(16, 8, 32))
    dtc = DtcTable(np.tile(TAU0 + LSB * np.arange(256), (8, 1)), 0.6e-9)
    if positive is None:
        positive = 11.5e-12 * (np.arange(15) + 0.5)
    if negative is None:
        negative = -11.5e-12 * (np.arange(15) + 0.5)
    tdc = TdcTable(positive, negative, sign_offset)
    return Tables(dco, dtc, tdc, DividerTable(delay, delay, 16, latency))


def held(cycles, p=8, restart_cycles=3, code=0):
    """Fixed DCO codes after a restart; `code` is fired from the second ref edge after the release."""
    return [Outputs(16, 8, 32, code if k > restart_cycles + 1 else 0, 4, p, 0, int(k < restart_cycles))
            for k in range(cycles)]


def run(side, outputs):
    return [side.step(output) for output in outputs]


# DCO

def test_dco_tank_frequency_and_step_scaling():
    dco = tables().dco
    f = dco.frequency(3, 5, 40) - dco.offset_hz
    c = dco.band[3] + 5 * dco.track_unit + dco.fine[40]
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(L * c)), rel=1e-12)
    # the same capacitance step moves a faster band more, as f^3
    ratio = dco.fine_step(0) / dco.fine_step(31)
    expected = ((dco.frequency(0, 8, 32) - dco.offset_hz) / (dco.frequency(31, 8, 32) - dco.offset_hz)) ** 3
    assert ratio == pytest.approx(expected, rel=0.01)
    assert dco.frequency(16, 9, 32) < dco.frequency(16, 8, 32) < dco.frequency(16, 8, 31)


def test_fixed_code_counts_and_drift():
    frequency = 2.45e9
    side = AnalogSide(tables(frequency), start_phase=0.3)
    run(side, held(103))
    period = 24 / frequency  # p = 8, no carry
    assert set(side.counts) == {24}
    assert np.allclose(np.diff(side.div_edges), period, rtol=0, atol=1e-15)

    # restart falls at edge 3, release on ref_d edge 4, first edge p + 16 ck edges later, then one each period
    release = side.ref_d_edges[4]
    first = (math.floor(0.3 + frequency * release) + 24 - 0.3) / frequency + 150e-12
    assert side.div_edges[0] == pytest.approx(first, abs=1e-15)
    last_capture = 102 * T_REF + T_REF / 2
    assert len(side.div_edges) == math.floor((last_capture - first) / period) + 1

    # every comparison drifts by one division period less the reference period
    errors = np.array(side.error)
    errors = errors[~np.isnan(errors)]
    assert np.allclose(np.diff(errors[:20]), period - T_REF, rtol=0, atol=1e-15)


def test_frequency_jump_and_modulation():
    side = AnalogSide(tables(2.4e9), jump=(50, 1e6), modulation=(1e-12, 1e6))
    run(side, held(60))
    assert side.frequency[49] == pytest.approx(2.4e9, abs=1e-3)
    assert side.frequency[50] == pytest.approx(2.401e9, abs=1e-3)
    assert side.ref_edges[25] == pytest.approx(25 * T_REF + 1e-12 * math.sin(2 * math.pi * 1e6 * 25 * T_REF), abs=1e-18)


# TDC

def constant_error(table_args, target, p=8):
    """Run with div_o exactly one reference period a division, offset to `target` by the divider's delay.

    A DTC code of 200 (400 ps) after the release keeps that delay positive for negative targets.
    """
    frequency = (p + 16) / T_REF
    probe = AnalogSide(tables(frequency, **table_args), start_phase=0.25)
    run(probe, held(8, p, code=200))
    base = probe.error[-1]
    side = AnalogSide(tables(frequency, delay=150e-12 + target - base, **table_args), start_phase=0.25)
    results = run(side, held(12, p, code=200))
    assert np.allclose(np.array(side.error)[6:], target, rtol=0, atol=1e-15)
    return results[6:]


UNEQUAL = dict(positive=(7 + 11 * np.arange(15)) * 1e-12, negative=-(4 + 12 * np.arange(15)) * 1e-12,
               sign_offset=3e-12)


@pytest.mark.parametrize("target, count, sign", [
    (17e-12, 1, 1),     # div_o late: positive side, 7 <= 17 < 18
    (-17e-12, 2, 0),    # div_o early: negative side, -17 <= -4 and -16
    (2e-12, 0, 0),      # below the sign offset
    (5e-12, 0, 1),
    (300e-12, 15, 1),
    (-300e-12, 15, 0),
])
def test_constant_error_reads_count_and_sign(target, count, sign):
    assert set(constant_error(UNEQUAL, target)) == {(count, sign)}


def test_sides_in_the_other_order():
    mirrored = dict(positive=(4 + 12 * np.arange(15)) * 1e-12, negative=-(7 + 11 * np.arange(15)) * 1e-12,
                    sign_offset=-3e-12)
    assert set(constant_error(mirrored, 17e-12)) == {(2, 1)}
    assert set(constant_error(mirrored, -17e-12)) == {(1, 0)}


def test_count_follows_the_side_of_dt_and_sign_its_own_offset():
    # a first stage that reads count 1 before the sign turns, as in a mismatch sample
    tdc = TdcTable((2.65 + 12 * np.arange(15)) * 1e-12, -(9 + 12 * np.arange(15)) * 1e-12, 5e-12)
    assert tdc.read(3e-12) == (1, 0)
    assert tdc.read(6e-12) == (1, 1)
    assert tdc.read(-3e-12) == (0, 0)
    assert tdc.read(-10e-12) == (1, 0)


# PFD

def test_pfd_keeps_the_first_edge_of_each_input():
    pfd = Pfd()
    pfd.release()
    assert pfd.edge("ref", 1.0) is None
    assert pfd.edge("ref", 2.0) is None
    assert pfd.edge("div", 2.5) == (1.0, 2.5)
    assert pfd.edge("div", 3.0) is None
    assert pfd.edge("div", 3.2) is None
    assert pfd.edge("ref", 4.0) == (4.0, 3.0)
    pfd.hold()
    assert pfd.edge("ref", 5.0) is None and pfd.edge("div", 5.1) is None


@pytest.mark.parametrize("offset, sign", [(-0.25e9, 1), (0.25e9, 0)])
def test_sign_holds_through_cycle_slips(offset, sign):
    side = AnalogSide(tables(2.46e9 + offset), start_phase=0.3)
    results = run(side, held(300))
    assert abs(len(side.div_edges) - len(side.comparisons)) + np.count_nonzero(np.isnan(side.error[5:])) >= 20
    assert {result[1] for result in results[5:]} == {sign}
    assert np.nanmax(np.abs(side.error)) > T_REF / 2
    assert set(side.counts) == {24}


def test_restart_clears_a_stale_edge():
    frequency = 2.30e9  # slow, so ref_d is waiting in the PFD when restart rises
    side = AnalogSide(tables(frequency), start_phase=0.1)
    outputs = held(40) + [Outputs(16, 8, 32, 0, 4, 8, 0, 1)] * 3 + [Outputs(16, 8, 32, 0, 4, 8, 0, 0)] * 6
    run(side, outputs[:40])
    assert side.pfd.first is not None and side.pfd.first[0] == "ref"
    results = run(side, outputs[40:44])
    edges_before = len(side.div_edges)
    results += run(side, outputs[44:])
    # restart rises at 40 and falls at 43; divider released on ref_d 44, its first edge meets ref_d 45
    first = [comparison for comparison in side.comparisons if comparison[0] > 40][0]
    assert first == (45, side.ref_d_edges[45], side.div_edges[edges_before])
    assert abs(first[2] - first[1]) < 1 / frequency + 0.2e-9
    assert results[:5] == [(0, 0)] * 5


# DIVIDER AND CONTROLLER LATENCY

class ControllerFormula:
    """Carry and DTC code of the RTL's accumulator path, as driven to the pins."""

    def __init__(self, channel, k_gain):
        offset = 80 + channel
        self.p = 7 + offset // 100
        self.fraction = offset % 100
        self.k_gain = k_gain
        self.acc = self.carry_step = self.held = self.held_twice = 0
        self.code_registered = self.code(0)
        self.carry_pin = 0
        self.code_pin = 0
        self.restart = 1

    def code(self, acc):
        return min(255, (self.k_gain * (100 - acc) + 12800) // 25600)

    def rising(self, restart):
        """Pins as seen just after this rising edge, then the registers it loads and the falling edge's."""
        seen = (self.carry_pin, self.code_pin)
        code_registered = self.code(self.held_twice)
        if self.restart:
            self.acc = self.carry_step = self.held = self.held_twice = 0
        else:
            total = self.acc + self.fraction
            self.held_twice, self.held = self.held, self.acc
            self.acc, self.carry_step = (total - 100, 1) if total >= 100 else (total, 0)
        self.code_registered = code_registered
        self.restart = restart
        self.carry_pin, self.code_pin = self.carry_step, self.code_registered
        return seen


def hold_errors(latency=2, channel=1, cycles=210, base=None):
    """Time errors of a run at channel `channel` with the DCO exactly on N and K = T_dco / LSB at trim 4."""
    controller = ControllerFormula(channel, 0)
    frequency = (23 + (80 + channel) / 100) / T_REF
    if base is None:
        side_tables = tables(frequency, latency=latency)
    else:
        side_tables = dco_offset(base, frequency - base.dco.frequency(16, 8, 32))
    lsb = side_tables.dtc.full_scale(4) / 255
    controller.k_gain = round(1 / frequency / lsb * 256)
    side = AnalogSide(side_tables, start_phase=0.6)
    for k in range(cycles):
        restart = int(k < 4)
        carry, code = controller.rising(restart)
        side.step(Outputs(16, 8, 32, code, 4, controller.p, carry, restart))
    return np.array(side.error)


def test_divider_latency_pairs_with_the_controller():
    errors = hold_errors(2)
    held_part = errors[10:]
    assert len(held_part) == 200 and not np.any(np.isnan(held_part))
    assert np.ptp(held_part) <= LSB

    # periods 2 and 3 after the release count p + 16 with no carry, while the codes hold the zeroed residue
    period = T_REF / 23.81
    assert errors[7] - errors[6] == pytest.approx(23 * period - T_REF, abs=1e-15)
    assert errors[8] - errors[7] == pytest.approx(23 * period - T_REF, abs=1e-15)
    assert np.mean(held_part) == pytest.approx(errors[8], abs=LSB)
    assert -1.81 * period + 150e-12 < errors[6] <= -0.81 * period + 150e-12


@pytest.mark.parametrize("latency", [1, 3])
def test_a_latency_out_of_step_breaks_the_hold(latency):
    assert np.ptp(hold_errors(latency)[10:]) > 50 * LSB


# DERIVED TABLES

def test_derived_tables():
    base = tables()
    for step in (30e3, 134e3):
        assert fine_step_scaled(base, step).dco.fine_step() == pytest.approx(step, rel=1e-9)
    assert dco_offset(base, -5e6).dco.frequency(10, 3, 7) == pytest.approx(base.dco.frequency(10, 3, 7) - 5e6)
    short = dtc_short(base, 0.2)
    for trim in range(8):
        assert short.dtc.full_scale(trim) == pytest.approx(0.8 * base.dtc.full_scale(trim))
        assert short.dtc.delay(0, trim) == base.dtc.delay(0, trim)
    reset = dtc_short_at_reset(base, 1 / 2.38e9)
    assert reset.dtc.full_scale(4) == pytest.approx(0.9 / 2.38e9)
    early, late = divider_first_ends(base, 200e-12)
    assert (early.divider.first_delay, late.divider.first_delay) == pytest.approx((50e-12, 250e-12))
    assert early.divider.delay == base.divider.delay


# TABLE FILE

def test_table_file_round_trip(tmp_path):
    path = tmp_path / "tables.txt"
    write_tables(path, tables(), ["made here"])
    again = read_tables(path)
    assert table_lines(again) == table_lines(tables())


def test_missing_table_file(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_tables(tmp_path / "none.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("tdc.positive_s")], "lacks tdc.positive_s"),
    (lambda lines: [line.replace("dtc.fall_delay_s", "dtc.fall_delay_s 1e-10") for line in lines], "needs 1 values"),
    (lambda lines: [line.replace("div.delay_s", "div.delay_s x") if line.startswith("div.delay_s") else line
                    for line in lines], "needs 1 values"),
    (lambda lines: [line.replace("1.5e-10", "abc") if line.startswith("div.delay_s") else line for line in lines],
     "not a number"),
    (lambda lines: lines + ["dco.offset_hz 0"], "given twice"),
    (lambda lines: lines + ["dco.offset 0"], "unknown entry"),
    (lambda lines: [line.replace("tdc.negative_s -", "tdc.negative_s ") for line in lines], "TDC"),
])
def test_garbled_table_file(tmp_path, change, message):
    path = tmp_path / "tables.txt"
    write_tables(path, tables(), ["made here"])
    lines = change(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=message):
        read_tables(path)


def test_nominal_tables():
    first = open(NOMINAL).readline()
    assert first.startswith("# generated by python3 -m model.cycle_tables")
    nominal = read_tables(NOMINAL)
    dco, dtc, tdc = nominal.dco, nominal.dtc, nominal.tdc
    assert 60e3 < dco.fine_step() < 110e3
    assert 0.9e6 < dco.track_step() < 1.5e6
    assert dco.frequency(31, 16, 64) < 2.38e9 and dco.frequency(0, 0, 0) > 2.50e9
    assert 10e-12 < tdc.step() < 13e-12
    assert any(440e-12 < dtc.full_scale(trim) < 650e-12 for trim in range(8))
    assert np.all(np.diff([dtc.full_scale(trim) for trim in range(8)]) < 0)
    assert 50e-12 < nominal.divider.delay < 400e-12


def test_nominal_tables_hold_channel_1():
    # the measured DTC's INL alone sets the spread
    nominal = read_tables(NOMINAL)
    delays = nominal.dtc.delays[4]
    inl = delays - delays[0] - np.arange(256) * nominal.dtc.full_scale(4) / 255
    errors = hold_errors(base=nominal)[10:]
    assert not np.any(np.isnan(errors))
    assert np.ptp(errors) <= np.ptp(inl) + 2 * nominal.dtc.full_scale(4) / 255
