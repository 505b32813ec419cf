"""Transistor loop benches: `loop` (settling run) and `cycles` (ten cycles on transistors alone)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop_check
from model.waveform import MeasureError, crossings, figure, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

F_REF = 100e6
T_REF_PS = 1e6 / (F_REF / 1e6)
KP = 0b01_1001          # 2.5: mantissa 1, shift 9
KI = 0b00_0100          # 1/16: mantissa 0, shift 4
KI_VALUE = 1 / 16
PHASE_STEP_PS = 100.0
SETTLE_CYCLES = 200
LOCK_WINDOW = 64
CYCLES_RUN = 10
LOGIC_EDGE_PS = 40.0    # controller output cells
REF_EDGE_PS = 100.0     # crystal oscillator buffer


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def wrapped(words, indent="+ "):
    lines, line = [], []
    for word in words:
        line.append(word)
        if len(" ".join(line)) > 100:
            lines.append(indent + " ".join(line))
            line = []
    if line:
        lines.append(indent + " ".join(line))
    return "\n".join(lines)


def channel_plan(channel):
    """Integer part, base p and fraction of N = 23.80 + channel / 100."""
    total = 2380 + channel
    return total // 100, total // 100 - 16, total % 100


# CORNER AND FOLDERS

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


def write_spiceinit(folder):
    osdi = PDK / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


class Simulator:
    """Runs ngspice decks in their own sub-folders of the bench's run folder."""

    def __init__(self, corner):
        self.corner = corner
        self.points = {}
        self.minutes = {}

    def run(self, name, body, timeout_minutes=28):
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(f"* {name} at {self.corner.name}\n"
                        f".include {self.corner.header}\n"
                        f".include {self.corner.netlist}\n"
                        f".include {ROOT / 'spice' / 'pll.sp'}\n"
                        f".param vdd={self.corner.vdd}\n"
                        f".option method=trap\n"
                        + body + "\n.end\n")
        started = time.monotonic()
        with open(folder / f"{name}.log", "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=60 * timeout_minutes)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: ngspice ran over {timeout_minutes} minutes") from None
        self.minutes[name] = (time.monotonic() - started) / 60
        text = (folder / f"{name}.log").read_text(errors="replace")
        # The Icarus shim reports a time reversal when ngspice rejects a step that ended
        # past a controller event. The shim then waits for ngspice to catch up, and no
        # event is lost (every logged divider edge is in the analog waveform), so that
        # message alone is not a failure.
        errors = [line for line in text.splitlines()
                  if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.I)
                  and "in Icarus Shim VPI" not in line]
        if result.returncode != 0 or errors:
            raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
        match = re.search(r"Transient timepoints\s*=?\s*(\d+)", text) or re.search(r"timepoints\s*=?\s*(\d+)", text)
        if match:
            self.points[name] = int(match.group(1))
        return folder


# STIMULI

def logic_source(name, node, level, corner):
    return f"v{name} {node}_d vss {corner.vdd if level else 0}\nr{name} {node}_d {node} 1k"


def reference_source(corner, delay_ps=0.0):
    """Crystal oscillator buffer: 100 MHz square through 50 Ohm with real edges."""
    half = T_REF_PS / 2 - REF_EDGE_PS
    return (f"vref_src ref_s vss pulse(0 {corner.vdd} {2000 + delay_ps}p {REF_EDGE_PS}p {REF_EDGE_PS}p "
            f"{half}p {T_REF_PS}p)\nrref_src ref_s ref 50")


def dco_bits(coarse, track, fine):
    bits = {}
    for bit in range(5):
        bits[f"coarse{bit}"] = (coarse >> bit) & 1
    for bit in range(16):
        bits[f"track{bit}"] = int(bit < track)
    for bit in range(64):
        bits[f"fine{bit}"] = int(bit < fine)
    return bits


# DCO AROUND ITS BAND

def dco_frequency(sim, coarse, track, fine, tag):
    """Frequency of ck_div with the DCO, coil, bias and their loads as transistors."""
    bits = dco_bits(coarse, track, fine)
    sources = "\n".join(logic_source(f"b_{node}", node, level, sim.corner) for node, level in bits.items())
    names = bus("coarse", 5) + bus("track", 16) + bus("fine", 64)
    body = f"""
vdd vdd vss {sim.corner.vdd}
vss vss 0 0
ven en vss {sim.corner.vdd}
{reference_source(sim.corner)}
xbias vdd vss en ref ib_dtc ib_dco ib_tdc vref bias
xcoil lp ln vdd coil
xdco vdd vss lp ln ib_dco
{wrapped(names + ["ck_div", "ck_out", "dco"])}
xbuf vdd vss ck_out out outbuf
cout out vss 50f
xdiv vdd vss ck_div vss vdd vdd vdd vss vss ref div_o divider
cw_div div_o vss 5f
xdtc_load ib_dtc ib_dtc vdd vdd sg13_lv_pmos w=4u l=1u
xtdc_load ib_tdc ib_tdc vdd vdd sg13_lv_pmos w=2u l=1u
{sources}
.ic v(lp)=0.9 v(ln)=1.5
.tran 0.4p 14n 0 8p
.control
run
wrdata ck_div.dat v(ck_div)
.endc
"""
    folder = sim.run(f"dco_{tag}", body, timeout_minutes=10)
    time_s, (wave,) = read_wrdata(folder / "ck_div.dat", 1)
    rises = crossings(time_s, wave, sim.corner.vdd / 2, "rise")
    rises = rises[rises > 6e-9]
    if rises.size < 10:
        raise MeasureError(f"dco_{tag}: ck_div does not oscillate")
    return (rises.size - 1) / (rises[-1] - rises[0])


def fit_dco(sim, target_hz):
    """Coarse band by binary search at mid tracking, then the tracking and fine slopes there."""
    coarse = 0
    for bit in range(4, -1, -1):
        trial = coarse | (1 << bit)
        if dco_frequency(sim, trial, 8, 32, f"c{trial}") >= target_hz:
            coarse = trial
    centre = dco_frequency(sim, coarse, 8, 32, f"c{coarse}") if coarse else dco_frequency(sim, 0, 8, 32, "c0")
    low_fine = dco_frequency(sim, coarse, 8, 0, f"c{coarse}_f0")
    high_fine = dco_frequency(sim, coarse, 8, 64, f"c{coarse}_f64")
    next_track = dco_frequency(sim, coarse, 9, 32, f"c{coarse}_t9")
    return dict(coarse=coarse, track=8, centre_hz=centre, fine_hz=(high_fine - low_fine) / 64,
                track_hz=next_track - centre)


# DTC AT THE CHANNEL'S CODES

def dtc_delays(sim, codes):
    """Delay from ref to ref_d at each code, one code a reference cycle, with bias and TDC load."""
    steps = []
    for bit in range(8):
        pwl = []
        for cycle, code in enumerate(codes):
            level = sim.corner.vdd * ((code >> bit) & 1)
            start = 2000 + cycle * T_REF_PS + 1000
            pwl += [f"{start}p {pwl[-1].split()[1] if pwl else level}", f"{start + LOGIC_EDGE_PS}p {level}"]
        steps.append(f"vcode{bit} code{bit}_d vss pwl({' '.join(pwl)})\nrcode{bit} code{bit}_d code{bit} 1k")
    stop = 2000 + (len(codes) + 1) * T_REF_PS
    body = f"""
vdd vdd vss {sim.corner.vdd}
vss vss 0 0
ven en vss {sim.corner.vdd}
{reference_source(sim.corner)}
xbias vdd vss en ref ib_dtc ib_dco ib_tdc vref bias
xdco_load ib_dco ib_dco vss vss sg13_lv_nmos w=4u l=1u
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
{logic_source('trim2', 'trim2', 1, sim.corner)}
{logic_source('trim1', 'trim1', 0, sim.corner)}
{logic_source('trim0', 'trim0', 0, sim.corner)}
{chr(10).join(steps)}
xtdc vdd vss ref_d div_o ib_tdc {' '.join(bus('q', 15))} sign vss tdc
vdiv div_o_d vss 0
rdiv div_o_d div_o 1k
.tran 1p {stop}p 0 5p
.control
run
wrdata dtc.dat v(ref) v(ref_d)
.endc
"""
    folder = sim.run("dtc_codes", body, timeout_minutes=10)
    time_s, (ref, ref_d) = read_wrdata(folder / "dtc.dat", 2)
    level = sim.corner.vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    out_rises = crossings(time_s, ref_d, level, "rise")
    delays = []
    for cycle in range(1, len(codes) + 1):
        edge = ref_rises[cycle]
        after = out_rises[(out_rises > edge) & (out_rises < edge + 3e-9)]
        if after.size != 1:
            raise MeasureError(f"dtc_codes: no single ref_d edge after reference edge {cycle}")
        delays.append(after[0] - edge)
    return np.array(delays)


# SETTLING RUN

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
    sources.append(str(ROOT / "model" / "verilog" / f"{top}.sv"))
    if top == "loop_settle":
        sources.append(str(ROOT / "model" / "verilog" / "dco_divider_model.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(folder / f"{top}.vvp")]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[:500]}")


def cosim_block(top, inputs, outputs, corner):
    """The controller's d_cosim instance with its bridges into and out of the analog side."""
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in outputs]
    return f"""
aadc [{' '.join(inputs)}] [{' '.join(digital_in)}] adc_logic
.model adc_logic adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
acontroller [{' '.join(digital_in)}] [{' '.join(digital_out)}] null controller
.model controller d_cosim simulation="ivlng" sim_args=["{top}.vvp"] delay=1e-12
adac [{' '.join(digital_out)}] [{' '.join(f'{name}_d' for name in outputs)}] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={corner.vdd} t_rise={LOGIC_EDGE_PS}p t_fall={LOGIC_EDGE_PS}p)
"""


def settling_run(sim, channel):
    corner = sim.corner
    integer_part, p, fraction = channel_plan(channel)
    target = (integer_part + fraction / 100) * F_REF
    dco = fit_dco(sim, target)
    fine = int(np.clip(round(32 + (target - dco["centre_hz"]) / dco["fine_hz"]), 0, 64))

    delays = dtc_delays(sim, [0, 255, 128])
    lsb = (delays[1] - delays[0]) / 255
    k_gain = int(round(256 / target / lsb))
    first_code = min(255, int(np.floor(k_gain / 256 + 0.5)))
    first_delay_ps = 1e12 * (delays[0] + first_code * lsb)

    # The divider's two carry registers and the controller's two held residues are
    # cleared at restart, so the first two comparisons carry a frac * T_dco step each.
    # The start phase puts the third and every later edge PHASE_STEP_PS late.
    reset_ps = 3 * T_REF_PS
    period_ps = 1e12 / target
    third_edge_ps = 3 * T_REF_PS + first_delay_ps + PHASE_STEP_PS - 1.0 - LOGIC_EDGE_PS / 2
    start_phase = 3 * (16 + p) - third_edge_ps / period_ps

    folder = corner.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder, dict(
        CHANNEL=channel, KP=KP, KI=KI, K_GAIN=k_gain, COARSE_PRESET=dco["coarse"],
        TRACK_PRESET=dco["track"], FINE_PRESET=fine, RESET_PS=float(reset_ps) + 2000.0,
        F_CENTER_GHZ=dco["centre_hz"] / 1e9, FINE_CENTER=32.0, TRACK_CENTER=float(dco["track"]),
        K_FINE_MHZ=dco["fine_hz"] / 1e6, K_TRACK_MHZ=dco["track_hz"] / 1e6, DIV_DELAY_PS=0.0,
        START_PHASE=float(start_phase)))
    compile_verilog(folder, "loop_settle")

    inputs = ["ref", "sign"] + bus("q", 15)
    outputs = ["div_o", "restart"] + bus("code", 8)
    stop_ps = 2000 + reset_ps + (SETTLE_CYCLES + 4) * T_REF_PS
    body = f"""
vdd vdd vss {corner.vdd}
vss vss 0 0
ven en vss {corner.vdd}
{reference_source(corner)}
xbias vdd vss en ref ib_dtc ib_dco ib_tdc vref bias
xdco_load ib_dco ib_dco vss vss sg13_lv_nmos w=4u l=1u
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
{logic_source('trim2', 'trim2', 1, corner)}
{logic_source('trim1', 'trim1', 0, corner)}
{logic_source('trim0', 'trim0', 0, corner)}
xtdc vdd vss ref_d div_o ib_tdc {' '.join(bus('q', 15))} sign restart tdc
{chr(10).join(f"r{name} {name}_d {name} 1k" for name in outputs)}
{cosim_block("loop_settle", inputs, outputs, corner)}
.tran 200p {stop_ps}p 0 200p
.control
run
rusage totiter tranpoints
wrdata settle.dat v(div_o) v(ref_d)
.endc
"""
    sim_folder = sim.run("settle", body, timeout_minutes=28)
    cycles, _ = loop_check.read_cycle_log(sim_folder / "loop_log.txt")
    words = [cycle["word"] for cycle in cycles if not cycle["restart"]]
    words = words[2:2 + SETTLE_CYCLES]
    if len(words) < SETTLE_CYCLES:
        raise MeasureError(f"settle: only {len(words)} cycles logged")
    figure("locked", loop_check.locked(words, LOCK_WINDOW))
    figure("settle_cycles", loop_check.settling_cycles(words))
    figure("cycles_run", len(words))
    figure("time_points", sim.points.get("settle", np.nan))
    figure("k_gain", k_gain)
    figure("fine_preset", fine)
    figure("coarse_preset", dco["coarse"])


# TEN CYCLES ON TRANSISTORS

def ten_cycles(sim, channel):
    corner = sim.corner
    integer_part, p, fraction = channel_plan(channel)
    target = (integer_part + fraction / 100) * F_REF
    dco = fit_dco(sim, target)
    fine = int(np.clip(round(32 + (target - dco["centre_hz"]) / dco["fine_hz"]), 0, 64))
    delays = dtc_delays(sim, [0, 255])
    lsb = (delays[1] - delays[0]) / 255
    k_gain = int(round(256 / target / lsb))

    folder = corner.folder / "cycles"
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder, dict(
        CHANNEL=channel, KP=KP, KI=KI, K_GAIN=k_gain, COARSE_PRESET=dco["coarse"],
        TRACK_PRESET=dco["track"], FINE_PRESET=fine, RESET_PS=3000.0))
    compile_verilog(folder, "loop_cycles")

    inputs = ["ref", "sign"] + bus("q", 15)
    outputs = bus("code", 8) + bus("fine", 64) + bus("track", 16) + bus("coarse", 5) + bus("p", 4) + ["carry", "restart"]
    pll_ports = (["vdd", "vss", "en", "ref", "out"] + bus("code", 8) + bus("trim", 3) + bus("coarse", 5)
                 + bus("track", 16) + bus("fine", 64) + bus("p", 4) + ["carry", "restart"] + bus("q", 15) + ["sign"])
    # Restart falls on the fourth reference edge after reset and the divider starts on
    # the next. Its first two periods carry no carry, so the judged cycles start at the
    # third divider edge, and one more closes the last period.
    release_ps = 2000 + 5 * T_REF_PS
    first_ps = release_ps + 3 * T_REF_PS
    stop_ps = first_ps + (CYCLES_RUN + 1) * T_REF_PS + 2000
    body = f"""
vdd vdd vss {corner.vdd}
vss vss 0 0
ven en vss {corner.vdd}
{reference_source(corner)}
xpll {wrapped(pll_ports + ["pll"])}
cout out vss 50f
{logic_source('trim2', 'trim2', 1, corner)}
{logic_source('trim1', 'trim1', 0, corner)}
{logic_source('trim0', 'trim0', 0, corner)}
{chr(10).join(f"r{name} {name}_d {name} 1k" for name in outputs)}
{chr(10).join(f"cq_{name} {name} vss 3f" for name in ["sign"] + bus("q", 15))}
{cosim_block("loop_cycles", inputs, outputs, corner)}
.ic v(xpll.lp)=0.9 v(xpll.ln)=1.5
.tran 0.4p {stop_ps}p 0 8p
.control
run
rusage totiter tranpoints
wrdata cycles.dat v(xpll.ck_div) v(xpll.div_o) v(ref) v(xpll.ref_d) i(vdd)
.endc
"""
    sim_folder = sim.run("cycles", body, timeout_minutes=28)
    cycles, _ = loop_check.read_cycle_log(sim_folder / "loop_log.txt")
    time_s, (ck_div, div_o, ref, ref_d, current) = read_wrdata(sim_folder / "cycles.dat", 5)
    level = corner.vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    div_rises = crossings(time_s, div_o, level, "rise")
    ck_rises = crossings(time_s, ck_div, level, "rise")
    refd_rises = crossings(time_s, ref_d, level, "rise")

    # the ten judged cycles start at the first reference edge after restart
    judged = [cycle for cycle in cycles if 1e-12 * cycle["time"] >= first_ps * 1e-12 - 1e-9][:CYCLES_RUN + 1]
    if len(judged) < CYCLES_RUN + 1:
        raise MeasureError(f"cycles: only {len(judged)} cycles logged")
    edges = [ref_rises[np.argmin(np.abs(ref_rises - 1e-12 * cycle["time"]))] for cycle in judged]
    counts, expected, errors = [], [], []
    for index in range(CYCLES_RUN):
        start = div_rises[(div_rises > edges[index] - 1e-9) & (div_rises < edges[index + 1] - 1e-9)]
        stop = div_rises[(div_rises > edges[index + 1] - 1e-9) & (div_rises < edges[index + 1] + 9e-9)]
        if start.size != 1 or stop.size != 1:
            raise MeasureError(f"cycles: no single divider edge in reference cycle {index}")
        counts.append(int(loop_check.divider_counts(ck_rises, [start[0], stop[0]])[0]))
        expected.append(16 + p + judged[index]["carry"])
        near = refd_rises[np.abs(refd_rises - start[0]) < 1e-9]
        if near.size:
            errors.append(1e12 * (start[0] - near[0]))
    words = [cycle["word"] for cycle in judged]
    right = loop_check.corrections_right(words, [cycle["fine"] for cycle in judged],
                                         [cycle["track"] for cycle in judged], judged[0]["fine"], KI_VALUE)
    counts_right = counts == expected
    figure("correct", int(counts_right and right.size > 0 and bool(np.all(right))))
    figure("power_mw", loop_check.average_power_mw(time_s, -current, np.full_like(time_s, corner.vdd),
                                                  edges[2], edges[CYCLES_RUN]))
    figure("miscounts", sum(int(a != b) for a, b in zip(counts, expected)))
    figure("corrections_judged", right.size)
    figure("corrections_wrong", int(np.count_nonzero(~right)))
    if errors:
        figure("first_error_ps", errors[0])
    print("# counts " + " ".join(map(str, counts)) + " expected " + " ".join(map(str, expected)))
    print("# words " + " ".join(map(str, words)))
    figure("time_points", sim.points.get("cycles", np.nan))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "cycles"])
    parser.add_argument("--channel", type=int, default=1)
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    sim = Simulator(corner)
    try:
        if args.bench == "loop":
            settling_run(sim, args.channel)
        else:
            ten_cycles(sim, args.channel)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, minutes in sim.minutes.items():
        print(f"# {name}: {minutes:.2f} min, {sim.points.get(name, 'n/a')} time points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
