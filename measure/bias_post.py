import os

import numpy as np

from measure.waveform import MeasureError, figure, read_wrdata, run_dir, run_script

ENABLE = 21.005e-6
SETTLED = (23.5e-6, 24.0e-6)
STEP = 24.0e-6
STEPPED = (25.5e-6, 26.0e-6)
REF_PERIOD = 10e-9
CURRENT_BAND = 0.005
VOLTAGE_BAND = 0.5e-3
OUTPUTS = ("ib_dco", "ib_dtc", "ib_tdc", "vref")


def period_average(time, value):
    """Mean over one reference period, centred, so the switched capacitor's ripple drops out."""
    step = np.median(np.diff(time))
    width = max(1, int(round(REF_PERIOD / step)))
    kernel = np.ones(width) / width
    return np.convolve(value, kernel, mode="same")


def window_mean(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples from {window[0]:.3g} to {window[1]:.3g} s")
    return float(np.mean(value[inside]))


def settling_time(time, value, final, band):
    """Time from en's rise until value stays within band of final."""
    after = time >= ENABLE
    t, v = time[after], value[after]
    end = t <= SETTLED[1]
    t, v = t[end], v[end]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasureError("an output is still outside its band at the end of the settled window")
    return float(t[outside[-1] + 1] - ENABLE)


def main():
    time, signals = read_wrdata(os.path.join(run_dir(), "bias_settle.dat"), 5)
    if time[-1] < STEPPED[1] * 0.999:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s")
    currents = [np.abs(signal) for signal in signals[:3]]
    vref, vdd = signals[3], signals[4]
    powered = time >= 10.5e-6
    if np.min(vdd[powered]) < 0.9 * np.max(vdd[powered]):
        raise MeasureError("the supply reads low after its ramp: the run stopped early")

    for name, value in zip(OUTPUTS, currents + [vref]):
        smooth = period_average(time, value)
        final = window_mean(time, smooth, SETTLED)
        band = VOLTAGE_BAND if name == "vref" else CURRENT_BAND * final
        figure(f"settle_{name}_us", settling_time(time, smooth, final, band) * 1e6)

    supply_step = window_mean(time, vdd, STEPPED) - window_mean(time, vdd, SETTLED)
    if supply_step < 0.01:
        raise MeasureError(f"the supply stepped only {supply_step * 1e3:.3g} mV")
    vref_shift = window_mean(time, vref, STEPPED) - window_mean(time, vref, SETTLED)
    figure("vref_supply_mv_per_mv", vref_shift / supply_step)
    tdc = period_average(time, currents[2])
    figure("ib_tdc_step_pct", (window_mean(time, tdc, STEPPED) / window_mean(time, tdc, SETTLED) - 1) * 100)


if __name__ == "__main__":
    run_script(main, "bias_post")
