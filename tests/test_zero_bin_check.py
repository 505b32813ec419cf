from pathlib import Path

import pytest

from measure.zero_bin_check import RUNS, CheckError, judge, main, margin


def write_runs(folder, edges, step=11.0, log="run.log"):
    for run in RUNS:
        (folder / run).mkdir(parents=True)
        low, high = edges.get(run, (-8.0, 8.0))
        (folder / run / log).write_text(f"ngspice noise\nzero_bin_low_ps = {low}\nzero_bin_high_ps = {high}\nstep_ps = {step}\n")


def pending_file(folder, listed):
    path = folder / "pending"
    path.write_text("pll:spec:jitter  not built\n" + ("tdc_zero_bin  sample 2 short\n" if listed else ""))
    return str(path)


def test_margin_in_half_steps():
    assert margin(-11.0, 5.5, 11.0) == pytest.approx(1.0)
    assert margin(-2.75, 20.0, 11.0) == pytest.approx(0.5)


def test_bin_not_holding_zero_is_negative():
    assert margin(2.0, 25.0, 11.0) < 0


def test_every_run_judged_in_order(tmp_path):
    write_runs(tmp_path, {"tt_sample_2": (-3.0, 9.0)}, log="post.log")
    margins = judge(tmp_path)
    assert list(margins) == list(RUNS)
    assert margins["tt_sample_2"] == pytest.approx(3.0 / 5.5)
    assert margins["tt"] == pytest.approx(8.0 / 5.5)


@pytest.mark.parametrize("short", ["tt", "tt_sample_3"])
def test_short_run_fails_unless_listed(tmp_path, short):
    write_runs(tmp_path / "runs", {short: (-4.0, 12.0)})
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, False)]) == 1
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, True)]) == 0


def test_met_everywhere(tmp_path):
    write_runs(tmp_path / "runs", {})
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, False)]) == 0


def test_met_but_still_listed_fails(tmp_path):
    write_runs(tmp_path / "runs", {})
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, True)]) == 1


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, {})
    (tmp_path / "ff" / "run.log").unlink()
    (tmp_path / "ff").rmdir()
    with pytest.raises(CheckError, match="ff is missing"):
        judge(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {})
    (tmp_path / "ss" / "run.log").write_text("zero_bin_low_ps = -8\nstep_ps = 11\n")
    with pytest.raises(CheckError, match="zero_bin_high_ps not printed"):
        judge(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, {})
    (tmp_path / "ss" / "run.log").write_text("zero_bin_low_ps = -8\nzero_bin_high_ps = nan?\nstep_ps = 11\n")
    with pytest.raises(CheckError, match="not a number"):
        judge(tmp_path)


def test_missing_folder_and_pending_fail(tmp_path):
    assert main([str(tmp_path / "none"), pending_file(tmp_path, False)]) == 1
    write_runs(tmp_path / "runs", {})
    assert main([str(tmp_path / "runs"), str(tmp_path / "no_pending")]) == 1


def test_not_finite_fails():
    with pytest.raises(CheckError, match="not finite"):
        margin(float("nan"), 8.0, 11.0)


def test_run_without_count_zero_is_short(tmp_path):
    write_runs(tmp_path / "runs", {})
    (tmp_path / "runs" / "tt_sample_2" / "run.log").write_text("zero_bin_reads = 0\nstep_ps = 11\n")
    assert judge(tmp_path / "runs")["tt_sample_2"] == float("-inf")
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, False)]) == 1
    assert main([str(tmp_path / "runs"), pending_file(tmp_path, True)]) == 0
