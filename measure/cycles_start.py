from pathlib import Path

import numpy as np

from measure.cosim import BOOT_PS, BOOT_WRITE_PULSES, CYCLES_OUTPUTS, RESET_PS, START_PULSES, controller_params
from measure.prep import SETTLE_MAX_STEP_PS, SETTLE_OPTIONS
from measure.sim import (LOGIC_EDGE_PS, REF_EDGE_PS, T_REF_PS, bias_with_loads, bus, dco_bits, logic_source,
                         oscillator, supplies, trim_sources)
from measure.waveform import MeasureError, crossings, read_wrdata


# TEN CYCLES ON TRANSISTORS

# The wrapper's boot pulses take the controller through its reset and register writes, and
# its direct-mode start drops restart on the last of them, before reference edge 1 (edges
# counted from 1, at 2 ns). The divider starts from the state it has half a period after a
# restart fell, so it and the controller's accumulator both start on edge 1. Comparison j
# meets reference edge START_EDGE + j, and the deck ends with comparison REFERENCE_CYCLES,
# just after the tenth reference cycle.
START_EDGE = 1
REFERENCE_CYCLES = 10
POWER_CYCLES = (3, 10)
RESTART_FALL_PS = RESET_PS + (2 * (BOOT_WRITE_PULSES + START_PULSES) - 1) * BOOT_PS + 1.0
KICK_NOMINAL_PS = 500.0
# The kick's 1 pC puts the tank near its full swing at once, where 10 fC took 10 ns.
KICK_CURRENT_MA = 100.0
CYCLES_WIRES = "cw_ck_div ck_div vss 8f\ncw_ck_out ck_out vss 8f\ncw_div_o div_o vss 10f"

# Trap's truncation tolerance stays at ngspice's default of 7. ngspice lowers it to 1 whenever
# an XSPICE device is present, although the bridges and d_cosim add no analog state, and that
# costs about 40% more time points in the DCO. At a relative tolerance of 3e-3 the step
# collapsed to nothing within the first nanosecond, at the DCO's fine switches or the supply
# branches, once the initial conditions were released or the kick came. 2e-3 ran both start
# runs tried with it and took 15% fewer points than the default of 1e-3 there. KLU stopped
# the deck at 82 ns with "timestep too small", so the sparse solver stays. The 10 ps step limit
# resolves the DTC's slow ramps on its few-fF nodes, so the charge tolerance stays at its
# default: the DTC's delays at codes 0, 128 and 255 (trim 3, tt) lie within 0.21 ps of a run
# at 2 ps steps with chgtol 1e-16, where 50 ps steps put code 255 4.3 ps long. 10 ps is 42
# steps a DCO period, and the presets follow the start run at that step. Longer steps save
# little, because truncation error sets the step on the divider's and buffers' edges: the tt
# decks took 46500 iterations at 10 ps, 44100 at 12.5 ps and 43400 at 15 ps. 12.5 ps gave the
# same words and errors within 1 ps. At 15 ps the errors at tt sat 6 ps lower, and at ss they
# ran from -18 to -52 ps over seven comparisons, as trap's frequency error grows with the step
# and the deck's steps fall differently from the start run's. A voltage tolerance of 0.1 mV
# saved 2% of the iterations and moved code 255 by 0.35 ps.
#
# Device evaluation takes about 80% of the deck's time (1756 PSP transistors, about 10 us each an
# iteration, ff), and ngspice's OSDI models have no bypass. Over the first 10 ns KLU cut the
# factoring from 14 to 6 s, yet the run took as long (113 s against 111 s), and itl4 20 left every
# iteration and edge unchanged, because no time point is rejected for want of convergence.
TRAN_CONTROL = "set xtrtol=7"
TRAN_OPTIONS = ".option reltol=2e-3"
CYCLES_STEP_PS = 10.0


def divider_start_state(start_p, vdd, carry_start=0):
    """Levels of the divider's restart flops, carry flop and word register at the operating point.

    These are latches, which keep whichever state the operating point finds. The oscillator's
    operating point needs source stepping, which loses node sets, and its runs at one corner
    found both states. hold1 low and hold2 high is the state half a reference period after
    restart fell, so the chain starts on the next ref_d edge. The word register holds the start
    word, as hold2's rise loaded it, and the carry flop holds carry_start, which a restart
    clears; the ten-cycle deck sets it to move the divider's phase by one DCO period.
    """
    def flop(name, q, qb, master, slave=None):
        levels = {f"xdiv.{q}": vdd * master, f"xdiv.{qb}": vdd * (1 - master),
                  f"xdiv.{name}.m1": vdd * master, f"xdiv.{name}.m2": vdd * (1 - master)}
        if slave is not None:
            levels[f"xdiv.{name}.s"] = vdd * (1 - slave)
        return levels

    # Each flop's nodes as its clock level at the operating point leaves them. hold2's master
    # follows hold1 and its slave still holds the high it had.
    levels = flop("xh1", "hold1", "hold1b", 0, 0)
    levels.update(flop("xh2", "hold2", "hold2b", 0, 1))
    levels["xdiv.hold2"], levels["xdiv.hold2b"] = vdd, 0.0
    levels.update(flop("xcy", "cr", "cyb", carry_start))
    for bit in range(4):
        high = (start_p >> bit) & 1
        levels.update(flop(f"xw{bit}", f"pr{bit}", f"pb{bit}", high, high))
    return levels


def divider_start_lines(start_p, vdd, prefix, card, carry_start=0):
    levels = divider_start_state(start_p, vdd, carry_start)
    return f"{card} " + " ".join(f"v({prefix}{name})={value:g}" for name, value in levels.items())


def initial_solution(log_path):
    """Node voltages of a transient's initial solution, as ngspice prints it in batch mode."""
    log_path = Path(log_path)
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    if "Initial Transient Solution" not in text:
        raise MeasureError(f"{log_path.name}: no initial transient solution printed")
    values = {}
    lines = text.split("Initial Transient Solution", 1)[1].splitlines()
    heading = next((index for index, line in enumerate(lines) if line.split()[:1] == ["Node"]), len(lines))
    for line in lines[heading + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) <= {"-", " "}:
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            values[fields[0]] = value
    if not values:
        raise MeasureError(f"{log_path.name}: the initial solution holds no node voltage")
    return values


def check_divider_start(log_path, prefix, start_p, vdd, carry_start=0):
    """The divider's latches in the deck's initial solution, against the intended start state."""
    solution = initial_solution(log_path)
    wrong = []
    for name, value in divider_start_state(start_p, vdd, carry_start).items():
        if prefix + name not in solution:
            raise MeasureError(f"{Path(log_path).name}: {prefix}{name} missing from the initial solution")
        if abs(solution[prefix + name] - value) > vdd / 4:
            wrong.append(f"{name} {solution[prefix + name]:.3g}")
    if wrong:
        raise MeasureError(f"{Path(log_path).name}: divider starts from the wrong state: {', '.join(wrong)}")


def reference_edge_ps(index):
    """Nominal mid-swing time of reference edge index (from 1)."""
    return 2000 + (index - 1) * T_REF_PS + REF_EDGE_PS / 2


def kick(prefix, at_ps):
    """A 10 ps pulse of KICK_CURRENT_MA across the tank at at_ps. The tank sits at its balanced
    operating point until then."""
    current = f"{KICK_CURRENT_MA:g}m"
    return (f"ikick {prefix}lp {prefix}ln pwl(0 0 {at_ps:.1f}p 0 {at_ps + 1:.1f}p {current} "
            f"{at_ps + 11:.1f}p {current} {at_ps + 12:.1f}p 0)")


def loop_presets(plan):
    """Tracking and fine presets for the target, from the DCO fit's centre and steps.

    The whole tracking units go to the tracking bank and the rest to fine, which then stays well
    inside the filter's window of 16 to 48, so its first update moves no bank.
    """
    dco = plan["dco"]
    offset = plan["target"] - dco["centre_hz"]
    track = int(np.clip(dco["track"] + round(offset / dco["track_hz"]), 0, 16))
    fine = 32 + round((offset - (track - dco["track"]) * dco["track_hz"]) / dco["fine_hz"])
    return track, int(np.clip(fine, 16, 48))


def start_levels(plan, start_p):
    """Level of each controller output from time zero: the DCO presets, the DTC's trim where the
    plan has chosen it, the start word on p and restart high. The deck holds these at the
    operating point."""
    track, fine = loop_presets(plan)
    levels = {name: 0 for name in CYCLES_OUTPUTS}
    levels.update(dco_bits(plan["dco"]["coarse"], track, fine))
    if "trim" in plan:
        levels.update({f"trim{bit}": (plan["trim"] >> bit) & 1 for bit in range(3)})
    levels.update({f"p{bit}": (start_p >> bit) & 1 for bit in range(4)})
    levels["restart"] = 1
    return levels


def cycles_params(plan, start_p):
    track, fine = loop_presets(plan)
    params = controller_params(dict(plan, fine=fine, dco=dict(plan["dco"], track=track)), START_PULSES)
    params.update(START_P=start_p)
    return params


# The start run has no DTC, so the divider's release clock is the reference delayed by
# START_REF_D_PS through the div bench's two kit inverters, loaded like ref_d in the loop. Only
# where the chain starts against that edge is taken from the run.
START_REF_D_PS = 600.0
START_REF_D_LOAD = "cw_ref_d ref_d vss 7f\nxref_d_load ref_d vss cap_cmim w=2u l=2u"


def start_reference_d(corner):
    half = T_REF_PS / 2 - 40
    return (f"vref_d_src ref_d_s vss pulse(0 {corner.vdd} {2000 + REF_EDGE_PS / 2 + START_REF_D_PS - 20}p 40p 40p "
            f"{half}p {T_REF_PS}p)\nrref_d_src ref_d_s ref_d0 50\n"
            f"xref_d1 ref_d1 ref_d0 vdd vss sg13g2_inv_1\nxref_d2 ref_d ref_d1 vdd vss sg13g2_inv_4\n"
            f"cw_ref_d1 ref_d1 vss 0.4f\n{START_REF_D_LOAD}")


def release_edge_delay(sim, code, trim):
    """Delay from reference edge 1 to ref_d at `code`, on the DTC's first edge after the operating
    point, with the code set at 1 ns.

    That edge releases the divider, and it comes later than the DTC's later edges at the same
    code (142 ps at tt at code K, about 560 ps at code 0), which the DTC runs of the preparation
    measure.
    """
    corner = sim.corner
    steps = [f"vcode{bit} code{bit}_d vss pwl(0 0 1000p 0 {1000 + LOGIC_EDGE_PS}p {corner.vdd * ((code >> bit) & 1)})\n"
             f"rcode{bit} code{bit}_d code{bit} 1k" for bit in range(8)]
    body = f"""
{supplies(corner)}
{bias_with_loads("dco", "tdc")}
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
{trim_sources(corner, trim)}
{chr(10).join(steps)}
xref_d_load ref_d vss cap_cmim w=1.8u l=1.8u
{sim.bias_ic()}
{SETTLE_OPTIONS}
.save v(ref) v(ref_d)
.tran {SETTLE_MAX_STEP_PS:g}p {2000 + T_REF_PS / 2}p 0 {SETTLE_MAX_STEP_PS:g}p
.control
run
wrdata release.dat v(ref) v(ref_d)
.endc
"""
    folder = sim.run("dtc_release", body, timeout_minutes=5)
    time_s, (ref, ref_d) = read_wrdata(folder / "release.dat", 2)
    level = corner.vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    out_rises = crossings(time_s, ref_d, level, "rise")
    if ref_rises.size == 0:
        raise MeasureError("dtc_release: no reference edge")
    after = out_rises[(out_rises > ref_rises[0]) & (out_rises < ref_rises[0] + 3e-9)]
    if after.size != 1:
        raise MeasureError("dtc_release: no single ref_d edge after reference edge 1")
    return after[0] - ref_rises[0]


def chain_start(clock_rises, cell0_changes, after):
    """The first DCO edge that the divider's chain counts after `after`.

    Cell 0's first flop is loaded while the chain is held and changes on every DCO edge the
    chain counts, the first one included, so that edge is the last DCO edge before the flop's
    first change. Its clock-to-output delay is far below a DCO period.
    """
    changes = cell0_changes[cell0_changes > after]
    if changes.size == 0:
        raise MeasureError(f"the divider's chain never starts after {after * 1e9:.3f} ns")
    before = clock_rises[(clock_rises > after) & (clock_rises < changes[0])]
    if before.size == 0:
        raise MeasureError(f"cell 0 of the divider changes at {changes[0] * 1e9:.3f} ns with no DCO edge before it")
    return before[-1]


def first_divider_edge(sim, plan, kick_ps, nodesets):
    """DCO and divider edges with the oscillator and divider alone, the controller's codes given as
    sources with the deck's timing.

    The DCO codes are static from the operating point and the kick starts the DCO long before
    any other event reaches the tank, so in the ten-cycle deck the DCO's edges move with the kick.
    The chain starts on the first DCO edge after a threshold behind the releasing ref_d edge:
    cell 0's loaded flop lets go three gates after that edge and counts a DCO edge that reaches
    it later than that. The threshold is taken at that flop's release, less the clock input's
    delay, and the start run's own edges bound it on both sides.
    """
    corner = sim.corner
    vdd = corner.vdd
    restart_ps = RESTART_FALL_PS
    levels = start_levels(plan, plan["p"])
    sources = [logic_source(f"_{name}", name, levels[name], corner)
               for name in bus("coarse", 5) + bus("track", 16) + bus("fine", 64) + bus("p", 4) + ["carry"]]
    sources.append(f"v_restart restart_d vss pwl(0 {vdd} {restart_ps}p {vdd} {restart_ps + LOGIC_EDGE_PS}p 0)\n"
                   f"r_restart restart_d restart 1k")
    stop_ps = reference_edge_ps(START_EDGE) + START_REF_D_PS + (plan["p"] + 19) * 1e12 / plan["target"] + 1500
    load = "sta0" if plan["p"] & 1 else "rsa0"
    saved = f"v(ck_div) v(div_o) v(ref) v(ref_d) v(xdiv.a0) v(xdiv.cki) v(xdiv.{load})"
    body = f"""
{supplies(corner)}
{bias_with_loads("dtc", "tdc")}
{oscillator()}
xdiv vdd vss ck_div {' '.join(bus('p', 4))} carry restart ref_d div_o divider
xdiv_load div_o vss cap_cmim w=1.8u l=1.8u
cw_ref ref vss 20f
{start_reference_d(corner)}
{CYCLES_WIRES}
{chr(10).join(sources)}
{sim.bias_ic()}
{nodesets}
{divider_start_lines(plan["p"], vdd, "", ".ic")}
{kick("", kick_ps)}
{TRAN_OPTIONS}
.save {saved}
.tran {CYCLES_STEP_PS}p {stop_ps}p 0 {CYCLES_STEP_PS}p
.control
{TRAN_CONTROL}
run
rusage totiter tranpoints
wrdata start.dat {saved}
.endc
"""
    folder = sim.run("start", body, timeout_minutes=10)
    check_divider_start(folder / "start.log", "", plan["p"], vdd)
    time_s, (ck_div, div_o, ref, ref_d, cell0, chain_clock, load_signal) = read_wrdata(folder / "start.dat", 7)
    level = vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    clock = crossings(time_s, ck_div, level, "rise")
    divider = crossings(time_s, div_o, level, "rise")
    if ref_rises.size < START_EDGE + 1:
        raise MeasureError(f"start: only {ref_rises.size} reference edges")
    ref_d_rises = crossings(time_s, ref_d, level, "rise")
    ref_d_rises = ref_d_rises[ref_d_rises > ref_rises[START_EDGE - 1]]
    if ref_d_rises.size == 0:
        raise MeasureError("start: no ref_d edge after the start edge")
    releasing = ref_d_rises[0]

    # the chain's first counted DCO edge, and where the threshold lies against the DCO edges
    changes = np.sort(np.concatenate([crossings(time_s, cell0, level, "rise"), crossings(time_s, cell0, level, "fall")]))
    first = chain_start(clock, changes, releasing)
    lets_go = crossings(time_s, load_signal, level, "fall")
    lets_go = lets_go[lets_go > releasing]
    chain_rises = crossings(time_s, chain_clock, level, "rise")
    lags = [rise - clock[clock < rise][-1] for rise in chain_rises[(chain_rises > releasing) & (chain_rises < first + 2e-9)]]
    if lets_go.size == 0 or not lags:
        raise MeasureError(f"start: {load} never falls, or the chain's clock never rises, after the releasing edge")
    # An estimate on the wrong side of an edge is moved to just past it, as the run decided.
    previous = clock[clock < first][-1]
    threshold = min(max(lets_go[0] - float(np.mean(lags)), previous + 1e-12), first - 1e-12)
    late, early = first - threshold, threshold - previous

    divider = divider[divider > releasing]
    if divider.size < 1:
        raise MeasureError("start: no divider edge after the start")
    settled = clock[(clock > divider[0] - 4e-9) & (clock < divider[0])]
    if settled.size < 5:
        raise MeasureError("start: too few DCO edges before the first divider edge")
    period = np.polyfit(np.arange(settled.size), settled, 1)[0]
    counted = clock[(clock >= first) & (clock < divider[0])]
    if counted.size != plan["p"] + 16:
        raise MeasureError(f"start: the first divider period counted {counted.size} DCO edges, {plan['p'] + 16} expected")
    return dict(edge=divider[0], delay=divider[0] - counted[-1], counted=counted.size, clock=clock,
                release=threshold, late=late, early=early, ref_d=releasing, period=period, reference=ref_rises,
                kick=1e-12 * kick_ps, solution=initial_solution(folder / "start.log"))


def retuned(plan, start):
    """The plan with its DCO centre moved by the start run's frequency error, and the start run's
    DCO edges as they fall at the presets this gives.

    The DCO fit runs at its own time step, and trap's frequency error grows with the step, so
    the presets follow the start run, which runs at the deck's step. Every DCO edge after the
    kick scales with the period.
    """
    dco = plan["dco"]
    track, fine = loop_presets(plan)
    predicted = dco["centre_hz"] + (track - dco["track"]) * dco["track_hz"] + (fine - 32) * dco["fine_hz"]
    measured = 1 / start["period"]
    moved = dict(plan, dco=dict(dco, centre_hz=dco["centre_hz"] + measured - predicted))
    new_track, new_fine = loop_presets(moved)
    frequency = measured + (new_track - track) * dco["track_hz"] + (new_fine - fine) * dco["fine_hz"]
    scale = measured / frequency
    clock = start["kick"] + (start["clock"] - start["kick"]) * scale
    edge = start["kick"] + (start["edge"] - start["kick"]) * scale
    return moved, dict(start, clock=clock, edge=edge, period=start["period"] * scale, measured_hz=measured)


def kick_shift(start, target, first_count, whole_periods, margin=15e-12):
    """Shift of the kick, within half a DCO period, that brings the divider edge nearest the target,
    as (shift, error). That edge comes whole_periods DCO periods after the end of a first period
    of first_count DCO edges counted from start["release"], the chain's threshold.

    Every DCO edge moves with the shift, while the chain still starts at its threshold, so a clock
    edge that crosses it moves the divider's edges by one DCO period. Shifts that leave a clock
    edge within margin of the threshold are not taken, except as near as the start run itself had
    an edge on that side: that edge was counted, or not, as the start run shows.
    """
    period = start["period"]
    late = min(margin, start["late"])
    early = min(margin, start["early"])
    best = None
    for shift in np.linspace(-period / 2, period / 2, 421):
        moved = start["clock"] + shift - start["release"]
        if np.any((moved > -early) & (moved < late)):
            continue
        counted = moved[moved > 0] + start["release"]
        if counted.size == 0:
            continue
        # past the start run's end the DCO edges go on at its period
        last = min(first_count, counted.size) - 1
        edge = counted[last] + (first_count - 1 - last + whole_periods) * period + start["delay"]
        error = edge - target
        if best is None or abs(error) < abs(best[1]):
            best = (shift, error)
    if best is None:
        raise MeasureError("no kick time keeps the DCO edges clear of the divider's start")
    return best
