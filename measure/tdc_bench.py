"""tdc bench: the Vernier TDC driven by copies of the DTC's and the divider's output stages."""

import time

import numpy as np

from measure import tdc_decks, tdc_post
from measure.sim import Corner, Simulator, bias_with_loads, supplies
from measure.waveform import MeasureError, run_script

SWEEP_PERIOD_PS = 5000.0
LOOP_PERIOD_PS = 10000.0
COARSE_PS = np.arange(-290.0, 290.5, 10.0)
RESOLUTION_PS = 0.5   # the sign, the count-0 bin's edges, the range's ends and jumps of two counts or more
STEP_PS = 6.0         # every other change of count: brackets of 6 ps bound the least-squares step within 0.6 ps
ROUNDS = 6  # 10 ps halved five times is 0.31 ps; the sixth round takes up the aim's miss
CALIBRATION_POINTS = 4
LOOP_SEED = 20261222
BENCH_MINUTES = 60  # the tdc bench's limit in signoff/pll.toml


def loop_sequence(seed=LOOP_SEED):
    """60 errors in the loop's order (ps): a walk of jumps from 10 to 60 ps within +-160 ps, drawn
    towards zero, small errors of alternating sign, and small errors right after large ones."""
    rng = np.random.default_rng(seed)
    walk, value = [], 0.0
    for _ in range(36):
        jump = rng.uniform(10.0, 60.0) * (-1.0 if rng.uniform() < 0.5 + value / 320.0 else 1.0)
        if abs(value + jump) > 160.0:
            jump = -jump
        value += jump
        walk.append(value)
    alternating = [0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 4.0, -4.0, 6.0, -6.0]
    after_jumps = [120.0, -1.5, -110.0, 1.5, 80.0, -3.0, -90.0, 3.0, 40.0, -0.8, -45.0, 0.8]
    return np.round(np.array(walk + alternating + after_jumps), 1)


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.sim = Simulator(corner)
        self.bias_lines = supplies(corner) + "\n" + bias_with_loads("dco", "dtc")
        self.offset_ps = 0.0
        self.separations = {}
        self.calibration = None
        self.started = time.monotonic()

    def run(self, name, targets_ps, period_ps):
        """One deck whose read comparisons aim at targets_ps, after the restart hold at dt = 0."""
        targets_ps = np.concatenate([np.zeros(tdc_decks.HOLD), targets_ps])
        separations = targets_ps - self.offset(targets_ps)
        ref_times = tdc_decks.comparison_times(len(targets_ps), period_ps)
        body = tdc_decks.deck(self.corner.vdd, self.bias_lines, self.sim.bias_ic(),
                              ref_times, ref_times + separations, period_ps)
        # A deck stops a minute inside the bench's limit, so that the run names the deck that did
        # not finish.
        elapsed = (time.monotonic() - self.started) / 60
        folder = self.sim.run(name, body, timeout_minutes=BENCH_MINUTES - 1 - elapsed)
        self.separations[name] = separations[tdc_decks.HOLD:]
        return tdc_post.read_deck(str(folder))

    def offset(self, targets_ps):
        """Measured dt less the sources' separation, from the coarse sweep once it has run."""
        if self.calibration is None:
            return np.full(len(targets_ps), self.offset_ps)
        measured, offsets = self.calibration
        return np.interp(targets_ps, measured, offsets)

    def calibrate(self):
        deck = self.run("tdc_delays", np.zeros(CALIBRATION_POINTS), SWEEP_PERIOD_PS)
        self.offset_ps = float(np.mean(deck.dt)) * 1e12
        print(f"dt at the TDC inputs with the sources together: {self.offset_ps:+.2f} ps "
              f"(spread {np.ptp(deck.dt) * 1e12:.2f} ps)")

    def learn(self, names, decks):
        measured = np.concatenate([deck.dt for deck in decks]) * 1e12
        offsets = measured - np.concatenate([self.separations[name] for name in names])
        order = np.argsort(measured)
        self.calibration = (measured[order], offsets[order])


def main():
    corner = Corner.from_environment()
    bench = Bench(corner)
    bench.sim.settled_bias()
    bench.calibrate()

    # LOOP ORDER
    # Aimed with the offset of the sources alone, as before the coarse sweep is learnt.
    loop_targets = loop_sequence()
    loop = bench.run("tdc_loop", loop_targets, LOOP_PERIOD_PS)
    print(f"loop order: dt within {np.max(np.abs(loop.dt * 1e12 - loop_targets)):.2f} ps of its aim")

    # COARSE SWEEP
    coarse = bench.run("tdc_coarse", COARSE_PS, SWEEP_PERIOD_PS)
    bench.learn(["tdc_coarse"], [coarse])

    # BISECTION
    # Each round measures, in one deck, the midpoint of every interval that still brackets a change
    # of count or sign and is wider than RESOLUTION_PS for a key change or STEP_PS for another.
    dt, count, sign = coarse.dt, coarse.count, coarse.sign
    fine_names, misses = [], []
    for round_number in range(1, ROUNDS + 1):
        targets = tdc_post.bisection_points(dt, count, sign, RESOLUTION_PS * 1e-12, STEP_PS * 1e-12) * 1e12
        if len(targets) == 0:
            break
        # A deck reads at least two comparisons, so a lone target is measured twice.
        if len(targets) == 1:
            targets = np.repeat(targets, 2)
        name = f"tdc_fine_{round_number}"
        deck = bench.run(name, targets, SWEEP_PERIOD_PS)
        misses.append(np.max(np.abs(deck.dt * 1e12 - targets)))
        dt, count, sign = (np.concatenate([dt, deck.dt]), np.concatenate([count, deck.count]),
                           np.concatenate([sign, deck.sign]))
        fine_names.append(name)
        print(f"bisection round {round_number}: {len(targets)} points")
    if not fine_names:
        raise MeasureError("the coarse sweep has no change of count or sign to refine")
    wide = tdc_post.bisection_points(dt, count, sign, RESOLUTION_PS * 1e-12, STEP_PS * 1e-12)
    print(f"bisection: {len(wide)} intervals still wider than {RESOLUTION_PS:g} ps (key changes) or {STEP_PS:g} ps "
          f"after {len(fine_names)} decks, dt within {max(misses):.2f} ps of its aim")

    manifest = ["coarse tdc_coarse"] + [f"fine {name}" for name in fine_names] + ["loop tdc_loop"]
    (corner.folder / tdc_post.MANIFEST).write_text("\n".join(manifest) + "\n")
    for name, minutes in bench.sim.minutes.items():
        points = bench.sim.points.get(name)
        print(f"{name}: {minutes:.2f} min" + (f", {points} time points" if points else ""))
    print(f"bench: {sum(bench.sim.minutes.values()):.2f} deck-minutes")
    tdc_post.report(str(corner.folder))


if __name__ == "__main__":
    run_script(main, "tdc_bench")
