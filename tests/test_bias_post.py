import numpy as np
import pytest

from measure import bias_post
from measure.waveform import MeasureError

STEP = 1e-9


def waveforms(settle=0.5e-6, vref_shift=1e-3, stop=26e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    on = np.clip((time - bias_post.ENABLE) / settle, 0, 1)
    vdd = np.where(time < 10e-6, 1.2 * time / 10e-6, 1.2) + np.where(time > bias_post.STEP, 0.02, 0)
    vref = 0.95 * on + np.where(time > bias_post.STEP, vref_shift, 0)
    ripple = 1 + 0.02 * np.sin(2 * np.pi * time / bias_post.REF_PERIOD)
    return time, [-100e-6 * on, 50e-6 * on, 20e-6 * on * ripple, vref, vdd]


def write(folder, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(folder / "bias_settle.dat", np.column_stack(columns))


def run(tmp_path, monkeypatch, capsys, **options):
    write(tmp_path, *waveforms(**options))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_settling_follows_the_ramp_and_ignores_ripple(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, settle=0.6e-6)
    for name in ("ib_dco", "ib_dtc", "ib_tdc"):
        assert float(figures[f"settle_{name}_us"]) == pytest.approx(0.6 * 0.995, abs=0.01)
    assert float(figures["settle_vref_us"]) == pytest.approx(0.6 * (1 - 0.5e-3 / 0.95), abs=0.01)


def test_supply_shift(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, vref_shift=0.6e-3)
    assert float(figures["vref_supply_mv_per_mv"]) == pytest.approx(0.03, rel=1e-3)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, stop=24.5e-6)


def test_stopped_run_fails(tmp_path, monkeypatch):
    time, signals = waveforms()
    signals[4] = np.where(time > 16e-6, 0, signals[4])
    write(tmp_path, time, signals)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias_post.main()
