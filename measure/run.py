"""Transistor loop benches: `loop` (settling run) and `cycles` (ten cycles on transistors alone)."""

import argparse
import sys

from measure.cycles import CYCLES_CHANNEL, ten_cycles
from measure.loop import settling_run
from measure.sim import Corner, Simulator
from measure.waveform import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "cycles"])
    parser.add_argument("--channel", type=int, help=f"1 for loop, {CYCLES_CHANNEL} for cycles")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner.from_environment()
    sim = Simulator(corner)
    failure = None
    try:
        if args.bench == "loop":
            settling_run(sim, 1 if args.channel is None else args.channel)
        else:
            ten_cycles(sim, CYCLES_CHANNEL if args.channel is None else args.channel)
    except MeasureError as error:
        failure = error
    for name, minutes in sim.minutes.items():
        print(f"# {name}: {minutes:.2f} min, {sim.cpu_seconds[name]:.0f} s of CPU, {sim.points.get(name, 'n/a')} time points")
    if failure is not None:
        print(f"{args.bench}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
