import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic
from measure.logic import BenchError

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {"carry": 1, "fine": 64, "word": 6}


def bench_log(unknown=None, count=None, window="window 20 ps to 195000 ps, samples 390"):
    unknown = unknown or {}
    lines = []
    for case in logic.CASES:
        for port, width in OUTPUTS.items():
            lines.append(f"case {case} port {port} width {width} unknown {unknown.get((case, port), 0)}")
    lines.append(window)
    if count is None:
        count = sum(unknown.values())
    lines.append(f"reset_unknowns = {count}")
    return "\n".join(lines) + "\n"


# COUNT LINE

def test_count_of_a_known_log():
    log = bench_log({("driven", "fine"): 3, ("unknown", "word"): 6})
    assert logic.reset_unknowns(log) == 9
    assert logic.judged(log, OUTPUTS) == 9


def test_clean_log_counts_zero():
    assert logic.judged(bench_log(), OUTPUTS) == 0


def test_missing_count_line_fails():
    log = bench_log().replace("reset_unknowns = 0\n", "")
    with pytest.raises(BenchError, match="no reset_unknowns"):
        logic.reset_unknowns(log)


@pytest.mark.parametrize("line", ["reset_unknowns = x", "reset_unknowns = ", "reset_unknowns = 3 bits",
                                  "reset_unknowns = -2", "reset_unknowns = 1.5", "reset_unknowns: 0"])
def test_garbled_count_line_fails(line):
    log = bench_log().replace("reset_unknowns = 0", line)
    with pytest.raises(BenchError, match="unreadable"):
        logic.reset_unknowns(log)


def test_two_count_lines_fail():
    with pytest.raises(BenchError, match="2 reset_unknowns"):
        logic.reset_unknowns(bench_log() + "reset_unknowns = 0\n")


# PORT LINES

def test_port_left_unwatched_fails():
    log = bench_log().replace("case unknown port fine width 64 unknown 0\n", "")
    with pytest.raises(BenchError, match="missing"):
        logic.judged(log, OUTPUTS)


def test_port_of_the_wrong_width_fails():
    log = bench_log().replace("port word width 6", "port word width 5")
    with pytest.raises(BenchError, match="case driven"):
        logic.judged(log, OUTPUTS)


def test_garbled_port_line_fails():
    log = bench_log().replace("case driven port carry width 1 unknown 0", "case driven port carry width 1 unknown x")
    with pytest.raises(BenchError, match="unreadable port"):
        logic.judged(log, OUTPUTS)


def test_count_that_disagrees_with_the_ports_fails():
    with pytest.raises(BenchError, match="add up to 4"):
        logic.judged(bench_log({("driven", "fine"): 4}, count=0), OUTPUTS)


def test_window_without_samples_fails():
    with pytest.raises(BenchError, match="no sample"):
        logic.judged(bench_log(window="window 20 ps to 20 ps, samples 0"), OUTPUTS)


# SIMULATION

def rtl_copy(tmp_path, patch=None):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rtl"


def unknown_bits(log):
    return {key: unknown for key, (_, unknown) in logic.port_counts(log).items() if unknown}


def test_controller_outputs_known_through_reset(tmp_path):
    count, log = logic.reset_test(rtl_copy(tmp_path), tmp_path / "work")
    assert count == 0
    assert logic.samples(log) > 100


def test_planted_flop_without_reset_is_counted(tmp_path):
    count, log = logic.reset_test(rtl_copy(tmp_path, "dtc_code_without_reset.patch"), tmp_path / "work")
    assert count == 16
    assert unknown_bits(log) == {("driven", "dtc_code"): 8, ("unknown", "dtc_code"): 8}


def test_planted_reset_value_from_an_input_is_counted(tmp_path):
    count, log = logic.reset_test(rtl_copy(tmp_path, "coarse_reset_from_write_data.patch"), tmp_path / "work")
    assert count == 5
    assert unknown_bits(log) == {("unknown", "coarse"): 5}


def test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    source = rtl / "accumulator.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog"):
        logic.reset_test(rtl, tmp_path / "work")


def test_output_port_without_a_bench_signal_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    source = rtl / "orislope_ctrl.sv"
    text = source.read_text()
    last = "output logic        locked\n"
    assert last in text
    text = text.replace(last, "output logic        locked,\n  output logic spare\n")
    source.write_text(text.replace("\nendmodule", "\n  assign spare = 1'b0;\n\nendmodule"))
    with pytest.raises(BenchError, match="spare"):
        logic.reset_test(rtl, tmp_path / "work")
