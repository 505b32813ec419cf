import re
import sys
import time

import numpy as np

from measure import loop_check
from measure.cosim import (CONTROLLER_INPUTS, CYCLES_OUTPUTS, FIRST_VALID, compile_verilog, controller_gains,
                           cosim_block, gain_figures, write_params)
from measure.cycles_start import (CYCLES_STEP_PS, KICK_NOMINAL_PS, POWER_CYCLES, REFERENCE_CYCLES, START_EDGE,
                                  TRAN_CONTROL, TRAN_OPTIONS, chain_start, check_divider_start, cycles_params,
                                  divider_start_lines, divider_start_state, first_divider_edge, initial_solution,
                                  kick, kick_shift, loop_presets, reference_edge_ps, release_edge_delay, retuned,
                                  start_levels)
from measure.prep import channel_plan, channel_target_hz, fit_dco, loop_plan, trimmed_dtc
from measure.sim import (LOOP_BENCH_MINUTES, T_REF_PS, bias_nodesets, bias_with_loads, bus, in_background,
                         logic_source, supplies, trim_sources, wrapped)
from measure.waveform import MeasureError, crossings, figure, read_wrdata


# TEN CYCLES ON TRANSISTORS

# Channel 19 (N = 23.99) starts its residues at 0.99, so the second judged comparison has the
# DTC's shortest code of the loop, round(K / 100), next to the longest, K, in the first.
CYCLES_CHANNEL = 19


def converter_setup(sim):
    """The DTC's trim and delays as the settling run's preparation sets them, and the DTC and
    TDC's operating point at that trim."""
    dtc = trimmed_dtc(sim)
    dtc["point"] = converter_point(sim, dtc["trim"], initial_solution(sim.corner.folder / dtc["tag"] / f"{dtc['tag']}.log"))
    return dtc


def cycles_deck(sim, plan, start_p, kick_ps, stop_ps, nodesets, tag, timeout_minutes=28, carry_start=0):
    corner = sim.corner
    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder, cycles_params(plan, start_p))
    compile_verilog(folder, "loop_cycles")
    pll_ports = (["vdd", "vss", "en", "ref", "out"] + bus("code", 8) + bus("trim", 3) + bus("coarse", 5)
                 + bus("track", 16) + bus("fine", 64) + bus("p", 4) + ["carry", "restart"] + bus("q", 15) + ["sign"])
    saved = "v(xpll.ck_div) v(xpll.div_o) v(ref) v(xpll.ref_d) v(xpll.xdiv.a0) i(vdd)"
    body = f"""
{supplies(corner)}
xpll
{wrapped(pll_ports + ["pll"])}
cout out vss 50f
{chr(10).join(f"r{name} {name}_d {name} 1k" for name in CYCLES_OUTPUTS)}
{chr(10).join(f"cq_{name} {name} vss 3f" for name in ["sign"] + bus("q", 15))}
{cosim_block("loop_cycles", CONTROLLER_INPUTS, CYCLES_OUTPUTS, corner,
             [name for name, level in start_levels(plan, start_p).items() if level])}
{sim.bias_ic("xpll.")}
{nodesets}
{divider_start_lines(start_p, corner.vdd, "xpll.", ".ic", carry_start)}
{kick("xpll.", kick_ps)}
{TRAN_OPTIONS}
.save {saved}
.tran {CYCLES_STEP_PS}p {stop_ps}p 0 {CYCLES_STEP_PS}p
.control
{TRAN_CONTROL}
run
rusage totiter tranpoints
wrdata cycles.dat {saved}
.endc
"""
    try:
        sim_folder = sim.run(tag, body, timeout_minutes=timeout_minutes)
    except MeasureError:
        partial = folder / "loop_log.txt"
        if partial.exists():
            reached = [line.split()[1] for line in partial.read_text().splitlines() if line.startswith("ref ")]
            print(f"# {tag}: {len(reached)} reference edges logged before the failure, the last at "
                  f"{float(reached[-1]) / 1e3 if reached else 0:.1f} ns of {stop_ps / 1e3:.1f} ns")
        raise
    check_divider_start(sim_folder / f"{tag}.log", "xpll.", start_p, corner.vdd, carry_start)
    cycles, _ = loop_check.read_cycle_log(sim_folder / "loop_log.txt")
    time_s, (ck_div, div_o, ref, ref_d, cell0, current) = read_wrdata(sim_folder / "cycles.dat", 6)
    level = corner.vdd / 2
    edges = dict(ref=crossings(time_s, ref, level, "rise"), div=crossings(time_s, div_o, level, "rise"),
                 ck=crossings(time_s, ck_div, level, "rise"), ref_d=crossings(time_s, ref_d, level, "rise"),
                 cell0=np.sort(np.concatenate([crossings(time_s, cell0, level, "rise"),
                                               crossings(time_s, cell0, level, "fall")])))
    gains = controller_gains(sim_folder, START_EDGE + FIRST_VALID - 1, START_EDGE + REFERENCE_CYCLES - 1)
    return cycles, edges, time_s, -current, gains


def edges_after_start(cycles, ref_rises, divider_rises):
    """Log lines matched to the reference edges, checked for the start sequence, and the
    divider's edges after its start.

    Line k is written just after reference edge k + 1. restart falls on the boot pulses, so it
    must read low on every line.
    """
    if len(cycles) > ref_rises.size or not cycles:
        raise MeasureError(f"{len(cycles)} log lines against {ref_rises.size} reference edges")
    logged = 1e-12 * np.array([cycle["time"] for cycle in cycles])
    if np.any(np.abs(logged - ref_rises[:len(cycles)]) > 20e-12):
        raise MeasureError("log lines do not follow the reference edges")
    restarts = [cycle["restart"] for cycle in cycles]
    if any(restarts):
        raise MeasureError(f"restart reads high on log line {restarts.index(1)}, after the divider's start")
    return divider_rises[divider_rises > ref_rises[START_EDGE - 1]]


def comparisons(cycles, edges, count):
    """Divider edge j (1 to count) with reference edge START_EDGE + j and the ref_d edge after it."""
    divider = edges_after_start(cycles, edges["ref"], edges["div"])
    if divider.size < count or edges["ref"].size < START_EDGE + count:
        raise MeasureError(f"only {divider.size} divider edges after the start")
    pairs = []
    for j in range(1, count + 1):
        reference = edges["ref"][START_EDGE + j - 1]
        near = edges["ref_d"][(edges["ref_d"] > reference) & (edges["ref_d"] < reference + 3e-9)]
        if near.size != 1:
            raise MeasureError(f"no single ref_d edge after reference edge {START_EDGE + j}")
        pairs.append((divider[j - 1], near[0], reference))
    return pairs


def expected_counts(cycles, p, start_p, carry_start, periods):
    """DCO periods in divider periods 1 to `periods` after the divider's start, as the start
    sequence and the controller's carries set them.

    The chain is loaded from the word register, which holds the start word, so the first period
    counts START_P + 16, and the second too, because the cells read that word during the first.
    The third counts p + 16 and the carry flop's start state, loaded on the first edge. From the
    fourth on, period j adds the carry logged on line j - 3.
    """
    expected = [16 + start_p, 16 + start_p, 16 + p + carry_start]
    for j in range(4, periods + 1):
        expected.append(16 + p + cycles[START_EDGE - 1 + j - 3]["carry"])
    return expected[:periods]


def start_periods(clock_rises, release, divider_rises, periods):
    """DCO rising edges in divider periods 1 to `periods`, the first counted from `release`, a
    time between the last edge the chain did not count and the first it did."""
    if divider_rises.size < periods:
        raise MeasureError(f"only {divider_rises.size} divider edges after the start, {periods} needed")
    return [int(count) for count in loop_check.divider_counts(clock_rises, np.concatenate([[release], divider_rises[:periods]]))]


def acted_corrections(cycles, fine_preset, ki, last, track_span=32.0):
    """Words of comparisons FIRST_VALID to `last`, the fine counts they set, and whether each
    correction has the right sign, with the controller's ki and its span of a tracking unit in
    fine codes.

    The word of comparison m is captured on the falling reference edge after it and acts on
    the next rising edge, START_EDGE + m + 1, whose log line shows both the word and the fine
    count it set.
    """
    if len(cycles) < START_EDGE + last + 1:
        raise MeasureError(f"{len(cycles)} log lines, comparison {last} acts on line {START_EDGE + last}")
    lines = [cycles[START_EDGE + m - 1] for m in range(FIRST_VALID, last + 2)]
    words = [line["word"] for line in lines[1:]]
    right = loop_check.corrections_right(words + [0], [line["fine"] for line in lines],
                                         [line["track"] for line in lines], fine_preset, ki, track_span)
    return words, [line["fine"] for line in lines[1:]], right


def power_window(reference_rises, first_cycle, last_cycle):
    """Start and end of reference cycles first_cycle to last_cycle, cycle 1 starting on START_EDGE."""
    if reference_rises.size < START_EDGE + last_cycle:
        raise MeasureError(f"only {reference_rises.size} reference edges, cycle {last_cycle} ends on "
                           f"edge {START_EDGE + last_cycle}")
    return reference_rises[START_EDGE + first_cycle - 2], reference_rises[START_EDGE + last_cycle - 1]


# From ngspice's own start the whole loop's operating point takes 1.5 minutes at tt, and the
# oscillator's with the divider 1.4 minutes at ff. Guided by the node voltages of smaller runs,
# with the bias held at its settled state, each took 35 s or less with the same solution.
PLL_NETS = ["lp", "ln", "ck_div", "ck_out", "div_o", "ref_d", "ib_dtc", "ib_dco", "ib_tdc", "vref"]
PLL_BLOCKS = ("xbias.", "xcoil.", "xdco.", "xbuf.", "xdiv.", "xdtc.", "xtdc.")


def operating_point(sim, body, tag):
    folder = sim.run(tag, body + "\n.control\nop\nprint all\n.endc\n", timeout_minutes=5)
    values = {}
    for line in (folder / f"{tag}.log").read_text(errors="replace").splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not values:
        raise MeasureError(f"{tag}: no node voltages printed")
    return values


def optional_operating_point(sim, body, tag):
    """An operating point that only guides another: where it fails, the other starts unguided."""
    try:
        return operating_point(sim, body, tag)
    except MeasureError as error:
        print(f"# {tag}: {error}; no node sets from it", file=sys.stderr)
        return {}


def converter_point(sim, trim, dtc_solution):
    """Operating point of the DTC and TDC with the deck's levels.

    An operating point ignores .ic, so the bias's settled state and the DTC run's initial
    solution guide it as node sets. Without them it needed gmin and source stepping and took
    twice as long (tt).
    """
    corner = sim.corner
    dtc_nets = {name: value for name, value in dtc_solution.items()
                if name.startswith("xdtc.") or name in ("ref_d", "ib_dtc", "vref")}
    return optional_operating_point(sim, f"""
{supplies(corner)}
{bias_with_loads()}
{sim.bias_ic()}
{bias_nodesets(sim.settled_bias())}
{nodeset_lines(dtc_nets, "")}
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
xtdc vdd vss ref_d div_o ib_tdc {' '.join(bus('q', 15))} sign restart tdc
{chr(10).join(logic_source(name, name, 0, corner) for name in bus('code', 8) + ['div_o'])}
{trim_sources(corner, trim)}
{logic_source('restart', 'restart', 1, corner)}
""", "op_converter")


def loop_nodesets(points, prefix):
    """.nodeset lines from operating points or initial solutions, for the nets of the analog top,
    except the divider's latches that the decks set with .ic. A later point overrides an earlier."""
    kept = {}
    for point in points:
        kept.update({name: value for name, value in point.items() if name.startswith(PLL_BLOCKS) or name in PLL_NETS})
    for name in divider_start_state(0, 0.0):
        kept.pop(name, None)
    return nodeset_lines(kept, prefix)


def nodeset_lines(values, prefix):
    items = [f"v({prefix}{name})={value:.6g}" for name, value in values.items()]
    return "\n".join(".nodeset " + " ".join(items[start:start + 40]) for start in range(0, len(items), 40)) or "* no node sets"


def ten_cycles(sim, channel):
    corner = sim.corner
    started = time.monotonic()

    # The DTC runs and the converter's operating point go beside the start run, which alone
    # needs the oscillator's presets. Before it the band table's halves run side by side, and
    # then the DCO fit's two transients.
    _, p, _ = channel_plan(channel)
    target_hz = channel_target_hz(channel)
    sim.settled_bias()
    dco = fit_dco(sim, target_hz, keep_reachable=True)
    waiting_converter = in_background(sim, converter_setup)

    # The DCO fit's last transient guides the start run's operating point, and the start run's
    # guides the deck's, where a point of their own took 0.7 to 0.8 minutes.
    steps_log = corner.folder / dco["transient"] / f"{dco['transient']}.log"
    start = first_divider_edge(sim, dict(p=p, target=target_hz, dco=dco), KICK_NOMINAL_PS,
                               loop_nodesets([initial_solution(steps_log)], ""))
    converter = waiting_converter()
    plan = loop_plan(channel, dco, converter)
    fitted_presets = loop_presets(plan)
    plan, start = retuned(plan, start)

    # Start word, carry start and kick time. The chain is released by ref_d edge 1, where the
    # controller fires code 0 (it clears the DTC code while restart is high), so its threshold
    # lies as far behind that edge, measured on its own, as the start run's lay behind its own
    # ref_d edge. The first two periods count
    # START_P + 16 and the third p + 16 + carry_start, so the start word moves the divider's
    # phase by two DCO periods a step, the carry flop's start state by one, and the kick within
    # one.
    target = start["reference"][0] + 1e-12 * T_REF_PS * (START_EDGE + FIRST_VALID - 1) + plan["tau_k"]
    release_d = start["reference"][START_EDGE - 1] + release_edge_delay(sim, 0, plan["trim"])
    deck_start = dict(start, release=start["release"] - start["ref_d"] + release_d)
    choices = []
    for start_p in range(16):
        for carry_start in (0, 1):
            later = start_p + 16 + 16 + plan["p"] + carry_start + (FIRST_VALID - 3) * (16 + plan["p"])
            # 30 ps clear of the chain's threshold: the releasing ref_d edge is predicted to about
            # 15 ps, and at tt a 15 ps guard let the first counted edge fall just past it.
            shift, error = kick_shift(deck_start, target, start_p + 16, later, margin=30e-12)
            choices.append((abs(error), start_p, carry_start, shift, error))
    _, start_p, carry_start, shift, predicted_error = min(choices)
    kick_ps = KICK_NOMINAL_PS + 1e12 * shift

    # The deck ends once the last divider edge has met its ref_d edge, which the DTC delays by
    # at most tau_k.
    stop_ps = reference_edge_ps(START_EDGE + REFERENCE_CYCLES) + 1e12 * plan["tau_k"] + 200
    points = [converter["point"], start["solution"]]
    # The deck stops a minute inside the bench's limit, so a run that cannot finish still
    # reports how far it reached.
    elapsed = (time.monotonic() - started) / 60
    figure("prep_minutes", elapsed)
    cycles, edges, time_s, current, gains = cycles_deck(sim, plan, start_p, kick_ps, stop_ps,
                                                 loop_nodesets(points, "xpll."), "cycles",
                                                 timeout_minutes=LOOP_BENCH_MINUTES - 1 - elapsed,
                                                 carry_start=carry_start)
    pairs = comparisons(cycles, edges, REFERENCE_CYCLES)

    # every divider period from the start, the first from the chain's first counted DCO edge
    releasing = edges["ref_d"][edges["ref_d"] > edges["ref"][START_EDGE - 1]]
    if releasing.size == 0:
        raise MeasureError("cycles: no ref_d edge after the start edge")
    first_counted = chain_start(edges["ck"], edges["cell0"], releasing[0])
    divider = np.array([edge for edge, _, _ in pairs])
    counts = start_periods(edges["ck"], first_counted - start["period"] / 2, divider, REFERENCE_CYCLES)
    expected = expected_counts(cycles, plan["p"], start_p, carry_start, REFERENCE_CYCLES)

    # every correction the controller acts on before the deck ends
    last_acted = REFERENCE_CYCLES - 1
    words, fines, right = acted_corrections(cycles, loop_presets(plan)[1], gains["ki"], last_acted,
                                            gains["fine_per_track"])
    errors = [1e12 * (edge - reference_d) for edge, reference_d, _ in pairs]
    codes = [cycles[START_EDGE + j - 2]["code"] for j in range(1, REFERENCE_CYCLES + 1)]

    window = power_window(edges["ref"], *POWER_CYCLES)
    judged = last_acted - FIRST_VALID + 1
    figure("correct", int(counts == expected and right.size == judged and bool(np.all(right))))
    figure("power_mw", loop_check.average_power_mw(time_s, current, np.full_like(time_s, corner.vdd), *window))
    figure("miscounts", sum(int(a != b) for a, b in zip(counts, expected)))
    figure("periods_judged", len(counts))
    figure("corrections_judged", right.size)
    figure("corrections_wrong", int(np.count_nonzero(~right)))
    figure("start_offset_mhz", (start["measured_hz"] - plan["target"]) / 1e6)
    figure("dco_offset_mhz", (1 / start["period"] - plan["target"]) / 1e6)
    figure("kick_ps", kick_ps)
    figure("start_p", start_p)
    figure("carry_start", carry_start)
    figure("chain_start_ps", 1e12 * (first_counted - releasing[0]))
    figure("first_error_ps", errors[FIRST_VALID - 1])
    figure("shortest_code", min(codes[FIRST_VALID - 1:]))
    figure("fine_step_khz", plan["dco"]["fine_hz"] / 1e3)
    figure("dtc_trim", plan["trim"])
    figure("dtc_full_scale_ps", 1e12 * 255 * plan["lsb"])
    figure("dtc_drift_ps", 1e12 * plan["dtc_drift"])
    figure("k_gain", plan["k_gain"])
    gain_figures(gains, plan["dco"]["fine_hz"])
    print(f"# divider periods 1 to {REFERENCE_CYCLES}: counts " + " ".join(map(str, counts))
          + " expected " + " ".join(map(str, expected)))
    print(f"# comparisons {FIRST_VALID} to {last_acted}, acted on by reference edge {START_EDGE + REFERENCE_CYCLES}: "
          "words " + " ".join(map(str, words)) + ", fine counts set " + " ".join(map(str, fines))
          + ", right " + " ".join(str(int(value)) for value in right))
    print(f"# comparisons 1 to {REFERENCE_CYCLES} ({FIRST_VALID - 1} ignored by the controller): codes "
          + " ".join(map(str, codes)) + ", errors_ps " + " ".join(f"{error:.1f}" for error in errors))
    print(f"# power over reference cycles {POWER_CYCLES[0]} to {POWER_CYCLES[1]}, "
          f"{1e9 * window[0]:.2f} to {1e9 * window[1]:.2f} ns")
    print(f"# presets: track and fine {fitted_presets[0]} {fitted_presets[1]} from the fit, "
          f"{loop_presets(plan)[0]} {loop_presets(plan)[1]} after the start run")
    print(f"# start run: first divider edge after {start['counted']} DCO edges, "
          f"period {1e12 * start['period']:.2f} ps, predicted first error {1e12 * predicted_error:.1f} ps")
    print(f"# release: ref_d edge {START_EDGE} predicted {1e12 * (release_d - start['reference'][START_EDGE - 1]):.1f} ps "
          f"after its reference edge, measured {1e12 * (releasing[0] - edges['ref'][START_EDGE - 1]):.1f} ps")
    print(f"# start run: threshold {1e12 * (start['release'] - start['ref_d']):.1f} ps after its ref_d edge, "
          f"DCO edges {1e12 * start['early']:.1f} ps before and {1e12 * start['late']:.1f} ps after it; "
          f"deck: first counted DCO edge {1e12 * (first_counted - releasing[0]):.1f} ps after ref_d edge "
          f"{START_EDGE}, first divider edge {1e12 * (divider[0] - releasing[0]):.1f} ps after it")
    figure("time_points", sim.points.get("cycles", np.nan))
