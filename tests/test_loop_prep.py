import numpy as np
import pytest

from measure import prep
from measure.waveform import MeasureError

L_TANK = 2.0e-9


def tank_voltage(frequency, resonance, conductance):
    """Voltage of a parallel tank driven by a unit current."""
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * L_TANK)
    omega = 2 * np.pi * frequency
    voltage = 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * L_TANK))
    return voltage.real, voltage.imag


@pytest.mark.parametrize("conductance", [2e-3, -5e-3])
def test_resonance_of_a_known_tank(conductance):
    frequency = np.linspace(1.9e9, 2.9e9, 201)
    found = prep.resonances(frequency, *tank_voltage(frequency, 2.381e9, conductance))
    assert found.size == 1
    assert found[0] == pytest.approx(2.381e9, abs=0.2e6)


def test_resonance_outside_the_sweep_is_not_found():
    frequency = np.linspace(1.9e9, 2.9e9, 201)
    assert prep.resonances(frequency, *tank_voltage(frequency, 3.2e9, 2e-3)).size == 0


def band_table():
    return 2.62e9 - 13.2e6 * np.arange(32)


def test_nearest_band_follows_the_swing_ratio():
    table = band_table()
    # band 18 sits at 2.3824 GHz in the table, and a 1% swing brings band 20 to 2.3796 GHz
    assert prep.nearest_band(table, 1.0, 2.381e9) == 18
    assert prep.nearest_band(table, 1.01, 2.381e9) == 20
    assert prep.nearest_band(table, 1.01, 2.9e9) == 0
    assert prep.nearest_band(table, 1.01, 2.0e9) == 31


def test_nearest_band_needs_the_whole_table():
    with pytest.raises(MeasureError):
        prep.nearest_band(band_table()[:31], 1.0, 2.381e9)
    table = band_table()
    table[5] = np.nan
    with pytest.raises(MeasureError):
        prep.nearest_band(table, 1.0, 2.381e9)


def test_tracking_preset_moves_toward_the_target():
    assert prep.tracking_preset(2.3813e9, -1.2e6, 2.381e9) == 8
    # a target 3.6 MHz above the band needs three units fewer
    assert prep.tracking_preset(2.3813e9, -1.2e6, 2.3849e9) == 5
    assert prep.tracking_preset(2.3813e9, -1.2e6, 2.3777e9) == 11
    assert prep.tracking_preset(2.3813e9, -1.2e6, 2.45e9) == 0
    assert prep.tracking_preset(2.3813e9, -1.2e6, 2.30e9) == 16


def test_tracking_preset_rejects_a_rising_step():
    with pytest.raises(MeasureError):
        prep.tracking_preset(2.3813e9, 1.2e6, 2.381e9)
    with pytest.raises(MeasureError):
        prep.tracking_preset(2.3813e9, float("nan"), 2.381e9)


def test_nearest_trim_matches_the_dtc_bench_at_tt():
    # the dtc bench at tt read 469.9 ps at trim 4 and chose trim 3 (501.7 ps)
    assert prep.nearest_trim(469.9e-12) == 3


def test_nearest_trim_at_the_ends():
    assert prep.nearest_trim(386e-12) == 0
    assert prep.nearest_trim(572e-12) == 6
    assert prep.nearest_trim(700e-12) == 7
    assert prep.nearest_trim(500e-12) == 4
    # the same full scale read at another trim
    assert prep.nearest_trim(626.5e-12, trim=0) == 3


def test_nearest_trim_rejects_a_falling_delay():
    with pytest.raises(MeasureError):
        prep.nearest_trim(-20e-12)


def test_bands_by_distance_orders_both_sides():
    # with the 1% swing band 20 lies 1.9 MHz below 2.381 GHz, band 19 11.4 MHz above
    assert prep.bands_by_distance(band_table(), 1.01, 2.381e9)[:3] == [20, 19, 21]
    assert prep.bands_by_distance(band_table(), 1.0, 2.3784e9)[:3] == [18, 19, 17]
    with pytest.raises(MeasureError):
        prep.bands_by_distance(band_table()[:30], 1.0, 2.381e9)


# DCO FIT

def synchronous(sim, work):
    """in_background without the fork: the work runs at once and its wait returns or raises."""
    try:
        value, failure = work(sim), None
    except MeasureError as error:
        value, failure = None, error

    def wait():
        if failure is not None:
            raise failure
        return value

    return wait


def fake_fit(monkeypatch, ratio, failing=()):
    """A tank that oscillates at ratio times its table resonance, fine steps of -50 kHz and
    tracking steps of -1.2 MHz, and the transients it was asked for."""
    asked = []

    def band_steps(sim, coarse, tag):
        asked.append((tag, coarse))
        if coarse in failing:
            raise MeasureError(f"dco_{tag}: the tank does not oscillate")
        band = band_table()[coarse] * ratio
        return band, band + 32 * 50e3, band - 32 * 50e3, band - 1.2e6

    monkeypatch.setattr(prep, "band_steps", band_steps)
    monkeypatch.setattr(prep, "in_background", synchronous)
    return asked


def test_fit_keeps_the_first_band_where_it_stays_nearest(monkeypatch):
    asked = fake_fit(monkeypatch, 1.01)
    dco = prep.fit_dco(None, 2.381e9, table=band_table())
    assert sorted(asked) == [("steps0", 20), ("steps1", 19)]
    assert dco["coarse"] == 20 and dco["transient"] == "dco_steps0"
    assert dco["band_hz"] == pytest.approx(band_table()[20] * 1.01)
    assert dco["fine_hz"] == pytest.approx(-50e3)
    assert dco["track_hz"] == pytest.approx(-1.2e6)


def test_fit_takes_the_spare_band(monkeypatch):
    # at a ratio of 1.005 band 19 reads 0.4 MHz below the target and band 20 13.7 MHz below
    asked = fake_fit(monkeypatch, 1.005)
    dco = prep.fit_dco(None, 2.381e9, table=band_table())
    assert sorted(asked) == [("steps0", 20), ("steps1", 19)]
    assert dco["coarse"] == 19 and dco["transient"] == "dco_steps1"
    assert dco["band_hz"] == pytest.approx(band_table()[19] * 1.005)


def test_fit_runs_a_third_band_after_both(monkeypatch):
    # at a ratio of 0.999 band 18 is nearest, neither of the two run first
    asked = fake_fit(monkeypatch, 0.999)
    dco = prep.fit_dco(None, 2.381e9, table=band_table())
    assert asked[-1] == ("steps2", 18) and len(asked) == 3
    assert dco["coarse"] == 18 and dco["transient"] == "dco_steps2"


def test_fit_keeps_a_reachable_first_band(monkeypatch):
    # at 1.007 band 20 reads 5.5 MHz below the target, within its tracking bank's reach
    fake_fit(monkeypatch, 1.007)
    assert prep.fit_dco(None, 2.381e9, table=band_table())["coarse"] == 19
    assert prep.fit_dco(None, 2.381e9, keep_reachable=True, table=band_table())["coarse"] == 20


def test_fit_fails_only_on_a_spare_it_takes(monkeypatch):
    fake_fit(monkeypatch, 1.01, failing=(19,))
    assert prep.fit_dco(None, 2.381e9, table=band_table())["coarse"] == 20
    fake_fit(monkeypatch, 1.005, failing=(19,))
    with pytest.raises(MeasureError, match="dco_steps1: the tank does not oscillate"):
        prep.fit_dco(None, 2.381e9, table=band_table())
    fake_fit(monkeypatch, 1.01, failing=(20,))
    with pytest.raises(MeasureError, match="dco_steps0"):
        prep.fit_dco(None, 2.381e9, table=band_table())


def test_band_table_joins_its_halves_in_order(monkeypatch):
    asked = []

    def resonances(sim, codes, track=8, fine=32, tag="dco_bands"):
        asked.append((tag, codes[0], codes[-1]))
        return band_table()[codes]

    monkeypatch.setattr(prep, "dco_resonances", resonances)
    monkeypatch.setattr(prep, "in_background", synchronous)
    assert np.array_equal(prep.band_table(None), band_table())
    assert sorted(asked) == [("dco_bands0", 0, 15), ("dco_bands1", 16, 31)]


# DTC GAIN

def dtc_run(tau0, lsb, warmup_drift):
    """Delays of one DTC run whose code-0 delay climbs by warmup_drift over the warm-up edges."""
    codes = np.array(prep.DTC_WARMUP_CODES + prep.DTC_LINE_CODES)
    settling = np.zeros(codes.size)
    settling[:len(prep.DTC_WARMUP_CODES)] = np.linspace(-warmup_drift, 0, len(prep.DTC_WARMUP_CODES))
    return tau0 + lsb * codes + settling


def test_dtc_line_skips_the_warmup_edges():
    # a code-0 delay 14 ps short on the first edge, as at ss, leaves the line untouched
    line = prep.dtc_line(dtc_run(1212e-12, 512.3e-12 / 255, 14e-12))
    assert line["lsb"] * 255 == pytest.approx(512.3e-12, rel=1e-9)
    assert line["tau0"] == pytest.approx(1212e-12, rel=1e-9)
    assert line["code0"][0] == pytest.approx(1198e-12, rel=1e-9)
    assert line["line_drift"] == pytest.approx(0, abs=1e-18)
    assert line["residue_rms"] == pytest.approx(0, abs=1e-18)


def test_dtc_line_needs_every_edge():
    with pytest.raises(MeasureError):
        prep.dtc_line(dtc_run(1212e-12, 2e-12, 0)[:-1])
