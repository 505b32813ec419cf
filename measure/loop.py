import re
import time

import numpy as np

from measure import loop_check
from measure.cosim import (CONTROLLER_INPUTS, FIRST_VALID, compile_verilog, controller_gains, controller_params,
                           cosim_block, gain_figures, write_params)
from measure.prep import SETTLE_CONTROL, SETTLE_MAX_STEP_PS, SETTLE_OPTIONS, prepare
from measure.sim import LOGIC_EDGE_PS, LOOP_BENCH_MINUTES, T_REF_PS, bias_with_loads, bus, supplies
from measure.waveform import MeasureError, crossings, figure, read_wrdata


PHASE_STEP_PS = 50.0
SETTLE_CYCLES = 64
LOCK_WINDOW = 32

# The loop bench measures no TDC step of its own, so every corner reads its words against the
# tdc bench's step at tt with the 1.43 um step capacitor (signoff sim of the tdc bench).
TDC_STEP_PS = 11.07

# The controller's div_o reaches the TDC through a copy of the divider's output inverter (xrt1,
# invr wn=1.5u wp=5u, nested in the divider so copied device by device) and the divider's loads on
# div_o, so the TDC sees the divider's own edge. The bridge drives the inverter's input inverted,
# through 1k as the retiming flop's output stage. The word register's clock gate is a copy of
# xwk1 (nor2 wn=0.6u) with hold2 low, as it is after a release.
DIV_O_STAGE = """rdiv_o div_o_n rtb 1k
xrt1_p div_o rtb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrt1_n div_o rtb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
crtb rtb vss 0.4f
cdiv div_o vss 2f
cw_div_o div_o vss 10f
xwk1_p1 wk1 div_o vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xwk1_p2 wckb vss wk1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xwk1_n1 wckb div_o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwk1_n2 wckb vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
cwckb wckb vss 10f"""


# SETTLING RUN

def release_index(cycles):
    """Index of the first logged reference edge after restart fell, where the divider starts."""
    for index, cycle in enumerate(cycles):
        if index and cycles[index - 1]["restart"] and not cycle["restart"]:
            return index
    raise MeasureError("restart never fell")


def settle_deck(sim, plan, cycles=SETTLE_CYCLES, options=SETTLE_OPTIONS, max_step_ps=SETTLE_MAX_STEP_PS,
                control=SETTLE_CONTROL, tag="settle", timeout_minutes=28):
    """Words of comparisons FIRST_VALID onwards from the settling deck, with the deck's cost."""
    corner = sim.corner

    # The start phase puts divider edge FIRST_VALID, and with it every later edge before
    # the loop acts, PHASE_STEP_PS late. The edges before it carry the residue steps. The
    # model counts from the releasing edge's analog crossing, and its output lags by the
    # co-simulation's 1 ps and half the bridge's edge. The inverter copy on div_o adds its own
    # delay, which is left in start_late_ps.
    release_ps = 2000 + 4 * T_REF_PS
    period_ps = 1e12 / plan["target"]
    edge_ps = FIRST_VALID * T_REF_PS + 1e12 * plan["tau_k"] + PHASE_STEP_PS - 1.0 - LOGIC_EDGE_PS / 2
    start_phase = FIRST_VALID * (16 + plan["p"]) - edge_ps / period_ps

    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    dco = plan["dco"]
    write_params(folder, dict(
        controller_params(plan, 0),
        F_CENTER_GHZ=dco["centre_hz"] / 1e9, FINE_CENTER=32.0, TRACK_CENTER=float(dco["track"]),
        K_FINE_LOWER_MHZ=dco["fine_lower_hz"] / 1e6, K_FINE_UPPER_MHZ=dco["fine_upper_hz"] / 1e6,
        K_TRACK_MHZ=dco["track_hz"] / 1e6, DIV_DELAY_PS=0.0,
        START_PHASE=float(start_phase), REF_FIRST_PS=float(plan["reference_first_ps"]), REF_PERIOD_PS=T_REF_PS))
    compile_verilog(folder, "loop_settle")

    outputs = ["div_o", "restart"] + bus("trim", 3) + bus("code", 8)
    high = ["restart"] + [f"trim{bit}" for bit in range(3) if (plan["trim"] >> bit) & 1]
    # the last word is logged on the reference edge 50 ps after release_ps + (FIRST_VALID + cycles) periods
    stop_ps = release_ps + (FIRST_VALID + cycles) * T_REF_PS + 500
    body = f"""
{supplies(corner)}
{bias_with_loads("dco")}
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
xtdc vdd vss ref_d div_o ib_tdc {' '.join(bus('q', 15))} sign restart tdc
{chr(10).join(f"cq_{name} {name} vss 3f" for name in ["sign"] + bus("q", 15))}
{chr(10).join(f"r{name} {name}_d {name} 1k" for name in outputs if name != "div_o")}
{DIV_O_STAGE}
{cosim_block("loop_settle", CONTROLLER_INPUTS, outputs, corner, high, inverted=["div_o"])}
{sim.bias_ic()}
{options}
.save v(div_o) v(ref_d)
.tran {max_step_ps:g}p {stop_ps}p 0 {max_step_ps:g}p
.control
{control}
run
rusage all
wrdata settle.dat v(div_o) v(ref_d)
.endc
"""
    try:
        sim_folder = sim.run(tag, body, timeout_minutes=timeout_minutes)
    except MeasureError:
        partial = folder / "loop_log.txt"
        if partial.exists():
            logged = [line.split()[2] for line in partial.read_text().splitlines() if line.startswith("ref ")]
            print("# words logged before the failure " + " ".join(logged))
        raise
    log, _ = loop_check.read_cycle_log(sim_folder / "loop_log.txt")
    release = release_index(log)
    first = release + 1 + FIRST_VALID
    words = [cycle["word"] for cycle in log[first:first + cycles]]
    if len(words) < cycles:
        raise MeasureError(f"{tag}: only {len(words)} comparisons logged")
    time_s, (div_o, ref_d) = read_wrdata(sim_folder / "settle.dat", 2)
    gains = controller_gains(sim_folder, first, first + cycles - 1)
    return dict(words=words, gains=gains, **deck_cost(sim_folder, tag, plan, stop_ps, time_s),
                start_error_ps=deck_start_error(time_s, div_o, ref_d, plan, log[release]["time"]),
                errors_ps=deck_errors(time_s, div_o, ref_d, plan, log[release]["time"], cycles))


def deck_cost(folder, tag, plan, stop_ps, time_s):
    """Accepted time points in each reference cycle and the rejected points of the whole deck."""
    text = (folder / f"{tag}.log").read_text(errors="replace")
    rejected = re.search(r"Rejected timepoints\s*=\s*(\d+)", text)
    if not rejected:
        raise MeasureError(f"{tag}: no count of rejected time points in the log")
    first_ps = plan["reference_first_ps"]
    cycles = int((stop_ps - first_ps) // T_REF_PS)
    accepted = loop_check.points_per_cycle(time_s, 1e-12 * first_ps, 1e-12 * T_REF_PS, cycles)
    return dict(accepted=accepted, rejected=int(rejected.group(1)), reference_cycles=stop_ps / T_REF_PS)


def deck_start_error(time_s, div_o, ref_d, plan, release_logged_ps):
    """How late divider edge FIRST_VALID meets its ref_d edge, from the analog waveforms."""
    level = 0.5 * float(np.max(ref_d))
    first_ps = plan["reference_first_ps"]
    release_ps = first_ps + T_REF_PS * round((release_logged_ps - first_ps) / T_REF_PS)
    return 1e12 * loop_check.start_error(crossings(time_s, ref_d, level, "rise"),
                                         crossings(time_s, div_o, level, "rise"),
                                         1e-12 * release_ps, FIRST_VALID, 1e-12 * T_REF_PS)


def deck_errors(time_s, div_o, ref_d, plan, release_logged_ps, cycles):
    """div_o less ref_d at mid-rail for comparisons FIRST_VALID onwards, from the analog waveforms."""
    level = 0.5 * float(np.max(ref_d))
    first_ps = plan["reference_first_ps"]
    release_ps = first_ps + T_REF_PS * round((release_logged_ps - first_ps) / T_REF_PS)
    return 1e12 * loop_check.comparison_errors(crossings(time_s, ref_d, level, "rise"),
                                               crossings(time_s, div_o, level, "rise"), 1e-12 * release_ps,
                                               range(FIRST_VALID, FIRST_VALID + cycles), 1e-12 * T_REF_PS)


def misreadings(words, errors_ps, step_ps=TDC_STEP_PS):
    """Word units by which each word lies off 2 e / step, past the one unit that its half-step
    bins allow, with e the analog error (ps)."""
    words = np.asarray(words, dtype=float)
    errors_ps = np.asarray(errors_ps, dtype=float)
    if words.size == 0 or words.size != errors_ps.size:
        raise MeasureError(f"{words.size} words against {errors_ps.size} analog errors")
    if not np.all(np.isfinite(errors_ps)) or not step_ps > 0:
        raise MeasureError("an analog error or the TDC step is not a number")
    return np.maximum(0.0, np.abs(words - 2 * errors_ps / step_ps) - 1)


def sign_offset(words, errors_ps):
    """Largest error read with a negative word and smallest read with a positive word (ps), NaN
    where no word has that sign."""
    words = np.asarray(words)
    errors_ps = np.asarray(errors_ps, dtype=float)
    negative, positive = errors_ps[words < 0], errors_ps[words > 0]
    return (float(negative.max()) if negative.size else np.nan, float(positive.min()) if positive.size else np.nan)


def settling_run(sim, channel):
    started = time.monotonic()
    plan = prepare(sim, channel, choose_trim=True)
    prep_minutes = (time.monotonic() - started) / 60
    dco = plan["dco"]
    figure("prep_minutes", prep_minutes)
    figure("target_ghz", plan["target"] / 1e9)
    figure("dco_centre_ghz", dco["band_hz"] / 1e9)
    figure("centre_error_pct", 100 * (dco["band_hz"] - plan["target"]) / plan["target"])
    figure("fine_step_khz", dco["fine_hz"] / 1e3)
    figure("fine_step_lower_half_khz", dco["fine_lower_hz"] / 1e3)
    figure("fine_step_upper_half_khz", dco["fine_upper_hz"] / 1e3)
    figure("track_step_mhz", dco["track_hz"] / 1e6)
    figure("coarse_preset", dco["coarse"])
    figure("track_preset", dco["track"])
    figure("fine_preset", plan["fine"])
    figure("dtc_trim", plan["trim"])
    figure("dtc_full_scale_ps", 1e12 * 255 * plan["lsb"])
    figure("dtc_drift_ps", 1e12 * plan["dtc_drift"])
    figure("k_gain", plan["k_gain"])

    # The deck stops a minute inside the bench's limit, so a run that cannot finish still
    # reports the words it reached.
    deck = settle_deck(sim, plan, timeout_minutes=LOOP_BENCH_MINUTES - 1 - prep_minutes)
    words = deck["words"]
    figure("locked", loop_check.locked(words, LOCK_WINDOW))
    figure("settle_cycles", loop_check.settling_cycles(words))
    figure("cycles_run", len(words))
    figure("start_late_ps", deck["start_error_ps"])
    figure("time_points", sim.points["settle"])
    figure("points_per_cycle", sim.points["settle"] / deck["reference_cycles"])
    figure("rejected_per_cycle", deck["rejected"] / deck["reference_cycles"])
    figure("cpu_s_per_cycle", sim.cpu_seconds["settle"] / deck["reference_cycles"])
    figure("deck_minutes", sim.minutes["settle"])
    gain_figures(deck["gains"], dco["fine_hz"])
    last = slice(len(words) - LOCK_WINDOW, len(words))
    misread = misreadings(words[last], deck["errors_ps"][last])
    negative_max, positive_min = sign_offset(words[last], deck["errors_ps"][last])
    figure("misread_max", float(misread.max()))
    print("# words " + " ".join(map(str, words)))
    print(f"# last {LOCK_WINDOW} comparisons: word, div_o less ref_d at mid-rail (ps) and misreading "
          f"(word units, step {TDC_STEP_PS} ps)")
    for index, misread_units in zip(range(last.start, last.stop), misread):
        print(f"#   {FIRST_VALID + index:3d} {words[index]:+3d} {deck['errors_ps'][index]:+7.2f} {misread_units:5.2f}")
    print("# sign offset: largest error with a negative word " + (f"{negative_max:+.2f} ps" if np.isfinite(negative_max) else "none")
          + ", smallest with a positive word " + (f"{positive_min:+.2f} ps" if np.isfinite(positive_min) else "none"))
    print("# accepted points a reference cycle " + " ".join(map(str, deck["accepted"])))
