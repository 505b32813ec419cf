import numpy as np
import pytest

from measure import cycles_start
from measure.waveform import MeasureError


def start_run(frequency_hz, kick_s=0.5e-9, edges=200):
    period = 1 / frequency_hz
    clock = kick_s + 0.2e-9 + period * np.arange(edges)
    return dict(clock=clock, edge=clock[150] + 0.1e-9, period=period, kick=kick_s, counted=33,
                release=10e-9, delay=0.1e-9)


PLAN = dict(target=2.400e9, dco=dict(track=8, centre_hz=2.400e9, fine_hz=-100e3, track_hz=-2e6))


def test_retune_moves_fine_against_a_low_start_frequency():
    # 1 MHz low at the fitted presets (8, 32): ten fine codes down raise it by 1 MHz
    plan, start = cycles_start.retuned(PLAN, start_run(2.399e9))
    assert cycles_start.loop_presets(plan) == (8, 22)
    assert abs(1 / start["period"] - 2.400e9) < 1e3
    assert abs(start["measured_hz"] - 2.399e9) < 1e3


def test_retune_moves_fine_the_other_way_for_a_high_start_frequency():
    plan, start = cycles_start.retuned(PLAN, start_run(2.4006e9))
    assert cycles_start.loop_presets(plan) == (8, 38)
    assert abs(1 / start["period"] - 2.400e9) < 1e3


def test_retuned_edges_scale_from_the_kick():
    original = start_run(2.399e9)
    _, start = cycles_start.retuned(PLAN, original)
    period = 1 / 2.400e9
    assert abs(start["clock"][100] - (0.5e-9 + (0.2e-9 + 100 / 2.399e9) * period * 2.399e9)) < 1e-15
    assert start["clock"][100] < original["clock"][100]
    assert abs((start["edge"] - 0.5e-9) / (original["edge"] - 0.5e-9) - 2.399 / 2.400) < 1e-12
    assert start["counted"] == 33 and start["release"] == original["release"]


def initial_solution(tmp_path, levels, prefix="xpll."):
    lines = ["Initial Transient Solution", "--------------------------", "Node    Voltage"]
    lines += [f"{prefix}{name}    {value:g}" for name, value in levels.items()]
    path = tmp_path / "cycles.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_divider_start_state_holds_the_start_word():
    levels = cycles_start.divider_start_state(5, 1.2)
    assert (levels["xdiv.pr0"], levels["xdiv.pr1"], levels["xdiv.pr2"], levels["xdiv.pr3"]) == (1.2, 0.0, 1.2, 0.0)
    assert levels["xdiv.pb1"] == 1.2 and levels["xdiv.hold1"] == 0.0 and levels["xdiv.hold2"] == 1.2
    assert levels["xdiv.cr"] == 0.0 and levels["xdiv.cyb"] == 1.2


def test_divider_start_state_sets_the_carry_start():
    levels = cycles_start.divider_start_state(5, 1.2, carry_start=1)
    assert levels["xdiv.cr"] == 1.2 and levels["xdiv.cyb"] == 0.0 and levels["xdiv.pr0"] == 1.2


def test_divider_start_is_checked(tmp_path):
    levels = cycles_start.divider_start_state(3, 1.2)
    cycles_start.check_divider_start(initial_solution(tmp_path, levels), "xpll.", 3, 1.2)
    with pytest.raises(MeasureError, match="wrong state: xdiv.hold2"):
        cycles_start.check_divider_start(initial_solution(tmp_path, dict(levels, **{"xdiv.hold2": 2e-7})), "xpll.", 3, 1.2)
    with pytest.raises(MeasureError, match="wrong state: xdiv.pr2"):
        cycles_start.check_divider_start(initial_solution(tmp_path, levels), "xpll.", 7, 1.2)
    del levels["xdiv.cr"]
    with pytest.raises(MeasureError, match="xpll.xdiv.cr missing"):
        cycles_start.check_divider_start(initial_solution(tmp_path, levels), "xpll.", 3, 1.2)
