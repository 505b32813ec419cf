"""Count-0 bin of the TDC in every run of the tdc bench: each edge at least half a step from zero.

Lock needs 64 words in a row with abs(w) <= 1, so a bin edge closer to zero than half a step lets the
dither of a held loop break every run of 64. The check reads the figures that each run printed.
"""

import math
import re
import sys
from pathlib import Path

RUNS = ("tt", "ss", "ff", "tt_sample_1", "tt_sample_2", "tt_sample_3")
FIGURES = ("zero_bin_low_ps", "zero_bin_high_ps", "step_ps")
PENDING_KEY = "tdc_zero_bin"
LOGS = ("command.log", "run.log", "post.log")


class CheckError(Exception):
    pass


def printed(folder):
    """Figures printed as 'name = number' in a run's logs."""
    values = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CheckError(f"{folder}: no command.log, run.log or post.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CheckError(f"{log}: '{line.strip()}' is not a number") from None
    return values


def margin(low_ps, high_ps, step_ps):
    """Nearer edge of the count-0 bin in half steps; the bin must hold zero."""
    if not all(math.isfinite(value) for value in (low_ps, high_ps, step_ps)):
        raise CheckError(f"count-0 bin {low_ps}/{high_ps} ps or step {step_ps} ps is not finite")
    if not step_ps > 0:
        raise CheckError(f"step {step_ps} ps is not positive")
    return min(-low_ps, high_ps) / (step_ps / 2)


def judge(folder, runs=RUNS):
    """Margin of each run, in the order of runs; a run or figure that is missing is an error."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such folder of tdc runs")
    margins = {}
    for run in runs:
        values = printed(folder / run) if (folder / run).is_dir() else None
        if values is None:
            raise CheckError(f"{folder}: the run {run} is missing")
        if values.get("zero_bin_reads") == 0 and "zero_bin_low_ps" not in values:
            margins[run] = -math.inf  # no comparison read count 0
            continue
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise CheckError(f"{folder / run}: {', '.join(missing)} not printed")
        margins[run] = margin(values["zero_bin_low_ps"], values["zero_bin_high_ps"], values["step_ps"])
    return margins


def listed(pending):
    path = Path(pending)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    return any(line.split()[:1] == [PENDING_KEY] for line in path.read_text().splitlines())


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.zero_bin_check TDC_RUNS_FOLDER signoff/pending", file=sys.stderr)
        return 2
    try:
        margins = judge(arguments[0])
        pending = listed(arguments[1])
    except CheckError as error:
        print(f"zero_bin_check: {error}", file=sys.stderr)
        return 1
    short = [run for run, value in margins.items() if value < 1]
    for run, value in margins.items():
        print(f"zero_bin_check: {run} nearer edge {value:.2f} half steps from zero{'' if value >= 1 else ', short'}")
    if short and pending:
        print(f"zero_bin_check: unmet in {', '.join(short)}, listed as {PENDING_KEY} in {arguments[1]}")
        return 0
    if short:
        print(f"zero_bin_check: FAIL, the count-0 bin reaches less than half a step in {', '.join(short)}")
        return 1
    if pending:
        print(f"zero_bin_check: FAIL, met in every run but still listed as {PENDING_KEY}; remove the row")
        return 1
    print("zero_bin_check: met in every run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
