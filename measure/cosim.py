import subprocess

from measure import loop_check
from measure.sim import LOGIC_EDGE_PS, ROOT, bus
from measure.waveform import MeasureError, figure


# Both wrappers release the controller's reset at RESET_PS and clock it with boot pulses of
# 2 BOOT_PS before reference edge 1 (mid-swing at 2.05 ns): two through its reset synchroniser
# and six register writes, the enabling write last. The direct mode's start then takes four
# more edges, the last with restart falling. The settling run gives those four to reference
# edges 1 to 4, and the ten-cycle run to four more boot pulses.
RESET_PS = 100.0
BOOT_PS = 75.0
BOOT_WRITE_PULSES = 2 + 6
START_PULSES = 4


CONTROLLER_INPUTS = ["ref", "sign"] + bus("q", 15)
CYCLES_OUTPUTS = (bus("code", 8) + bus("fine", 64) + bus("track", 16) + bus("coarse", 5) + bus("trim", 3)
                  + bus("p", 4) + ["carry", "restart"])


def write_params(folder, values):
    lines = []
    for name, value in values.items():
        if isinstance(value, float):
            lines.append(f"localparam real {name} = {value:.9g};")
        else:
            lines.append(f"localparam int {name} = {value};")
    (folder / "loop_params.vh").write_text("\n".join(lines) + "\n")


def compile_verilog(folder, top):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "measure" / "verilog" / f"{top}.sv"))
    sources.append(str(ROOT / "measure" / "verilog" / "controller_boot.sv"))
    if top == "loop_settle":
        sources.append(str(ROOT / "measure" / "verilog" / "dco_divider_model.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(folder / f"{top}.vvp")]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[:500]}")


def cosim_block(top, inputs, outputs, corner, high=(), inverted=()):
    """The controller's d_cosim instance with its bridges into and out of the analog side, every
    output in `high` held high at the operating point, and every output in `inverted` given
    inverted on {name}_n for a deck that buffers it through an inverter.

    The bridges hold every output low at the operating point, before the controller has run.
    restart must be high there, as the controller's reset holds it, or the TDC's latches are
    left undecided and the operating point fails, and the DCO's banks and the DTC's trim must
    sit at the levels the wrapper shows from time zero. A source in series with each output
    that starts high adds vdd at the operating point and falls as its bridge rises at time zero.
    """
    digital_in = [f"d_{name}" for name in inputs]
    low = [name for name in outputs if name not in high and name not in inverted]
    raised = [name for name in outputs if name in high]
    lines = [f"aadc [{' '.join(inputs)}] [{' '.join(digital_in)}] adc_logic",
             f".model adc_logic adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} "
             f"rise_delay=1e-12 fall_delay=1e-12)",
             f"acontroller [{' '.join(digital_in)}] [{' '.join(f'd_{name}' for name in outputs)}] null controller",
             f'.model controller d_cosim simulation="ivlng" sim_args=["{top}.vvp"] delay=1e-12',
             f"adac_low [{' '.join(f'd_{name}' for name in low)}] [{' '.join(f'{name}_d' for name in low)}] dac"]
    if raised:
        lines.append(f"adac_high [{' '.join(f'd_{name}' for name in raised)}] "
                     f"[{' '.join(f'{name}_b' for name in raised)}] dac")
    for name in raised:
        lines.append(f"vhold_{name} {name}_d {name}_b pwl(0 {corner.vdd} 1p {corner.vdd} {1 + LOGIC_EDGE_PS}p 0)")
    lines.append(f".model dac dac_bridge(out_low=0 out_high={corner.vdd} out_undef=0 "
                 f"t_rise={LOGIC_EDGE_PS}p t_fall={LOGIC_EDGE_PS}p)")
    if inverted:
        lines.append(f"adac_inverted [{' '.join(f'd_{name}' for name in inverted)}] "
                     f"[{' '.join(f'{name}_n' for name in inverted)}] dac_inverted")
        lines.append(f".model dac_inverted dac_bridge(out_low={corner.vdd} out_high=0 out_undef={corner.vdd} "
                     f"t_rise={LOGIC_EDGE_PS}p t_fall={LOGIC_EDGE_PS}p)")
    return "\n".join(lines)


def controller_params(plan, extra_pulses):
    """The wrapper's register writes: channel, DTC gain seed, trim, band and start codes."""
    return dict(CHANNEL=plan["channel"], K_SEED=plan["k_gain"], TRIM=plan["trim"],
                COARSE_PRESET=plan["dco"]["coarse"], TRACK_PRESET=plan["dco"]["track"],
                FINE_PRESET=plan["fine"], RESET_PS=RESET_PS, BOOT_PS=BOOT_PS, EXTRA_PULSES=extra_pulses)


def controller_gains(folder, first, last):
    """PI gains of the controller from its gain log, in fine codes per word unit, over log lines
    first to last (the lines of the judged comparisons' updates)."""
    lines = loop_check.read_gain_log(folder / "gain_log.txt")
    if len(lines) <= last:
        raise MeasureError(f"gain log holds {len(lines)} lines, {last + 1} needed")
    used = lines[first:last + 1]
    kinds = {(line["kp"], line["ki"], line["fine_per_mhz"], line["fine_per_track"]) for line in used}
    kp, ki, per_mhz, per_track = (used[0][name] for name in ("kp", "ki", "fine_per_mhz", "fine_per_track"))
    return dict(kp_register=kp, ki_register=ki, fine_per_mhz=per_mhz / 16, fine_per_track=per_track / 16,
                kp=loop_check.gain_fine_codes(kp, per_mhz), ki=loop_check.gain_fine_codes(ki, per_mhz),
                gain_sets=len(kinds), states=sorted({line["state"] for line in used}),
                locked_lines=sum(line["locked"] for line in used))


def gain_figures(gains, fine_hz):
    """The controller's gains beside the fine step the bench measured."""
    figure("kp_register", gains["kp_register"])
    figure("ki_register", gains["ki_register"])
    figure("controller_fine_per_mhz", gains["fine_per_mhz"])
    figure("measured_fine_per_mhz", 1e6 / abs(fine_hz))
    figure("kp", gains["kp"])
    figure("ki", gains["ki"])
    figure("kp_khz", gains["kp"] * abs(fine_hz) / 1e3)
    figure("ki_khz", gains["ki"] * abs(fine_hz) / 1e3)
    figure("gain_sets", gains["gain_sets"])
    print(f"# controller states over the judged updates {' '.join(map(str, gains['states']))}, "
          f"locked on {gains['locked_lines']} lines")

# Comparison j (j >= 1) meets divider edge j with the reference edge j after the divider's
# start. Its word is logged two edges later and the fine count it sets three edges later.
# The divider's carry registers are cleared at restart, so its first two periods have no
# carry, and the controller ignores those comparisons. Comparison FIRST_VALID is the first
# whose error carries no residue step.
FIRST_VALID = 3
