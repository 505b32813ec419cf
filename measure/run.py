"""Transistor loop benches: `loop` (settling run) and `cycles` (ten cycles on transistors alone)."""

import argparse
import multiprocessing
import os
import queue
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import loop_check
from measure.waveform import MeasureError, crossings, figure, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

F_REF = 100e6
T_REF_PS = 1e6 / (F_REF / 1e6)
PHASE_STEP_PS = 50.0
SETTLE_CYCLES = 64
LOCK_WINDOW = 32
LOOP_BENCH_MINUTES = 30
LOGIC_EDGE_PS = 40.0    # controller output cells
REF_EDGE_PS = 100.0     # crystal oscillator buffer

# Both wrappers release the controller's reset at RESET_PS and clock it with boot pulses of
# 2 BOOT_PS before reference edge 1 (mid-swing at 2.05 ns): two through its reset synchroniser
# and six register writes, the enabling write last. The direct mode's start then takes four
# more edges, the last with restart falling. The settling run gives those four to reference
# edges 1 to 4, and the ten-cycle run to four more boot pulses.
RESET_PS = 100.0
BOOT_PS = 75.0
BOOT_WRITE_PULSES = 2 + 6
START_PULSES = 4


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
        self.cpu_seconds = {}
        self.bias = None

    def settled_bias(self):
        """Voltages of the bias's inner nets, from one settling run of the bias a bench."""
        if self.bias is None:
            self.bias = bias_state(self)
        return self.bias

    def bias_ic(self, prefix=""):
        return initial_conditions(self.settled_bias(), prefix)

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
        cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / f"{name}.log", "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=60 * timeout_minutes)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: ngspice ran over {timeout_minutes} minutes") from None
        self.minutes[name] = (time.monotonic() - started) / 60
        cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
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
        match = (re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
                 or re.search(r"Transient timepoints\s*=?\s*(\d+)", text) or re.search(r"timepoints\s*=?\s*(\d+)", text))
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


# DECK PIECES

CONTROLLER_INPUTS = ["ref", "sign"] + bus("q", 15)
CYCLES_OUTPUTS = (bus("code", 8) + bus("fine", 64) + bus("track", 16) + bus("coarse", 5) + bus("trim", 3)
                  + bus("p", 4) + ["carry", "restart"])
BIAS_LOADS = {
    "dco": "xdco_load ib_dco ib_dco vss vss sg13_lv_nmos w=4u l=1u",
    "dtc": "xdtc_load ib_dtc ib_dtc vdd vdd sg13_lv_pmos w=4u l=1u",
    "tdc": "xtdc_load ib_tdc ib_tdc vdd vdd sg13_lv_pmos w=2u l=1u",
}


def supplies(corner, ref_delay_ps=0.0):
    """Supply, enable and reference of every loop deck."""
    return (f"vdd vdd vss {corner.vdd}\nvss vss 0 0\nven en vss {corner.vdd}\n"
            f"{reference_source(corner, ref_delay_ps)}")


def bias_with_loads(*stand_ins):
    """The bias, with diode stand-ins for the blocks whose bias inputs a deck leaves out."""
    return "\n".join(["xbias vdd vss en ref ib_dtc ib_dco ib_tdc vref bias"] + [BIAS_LOADS[name] for name in stand_ins])


def oscillator():
    """Coil, DCO and output buffer with its 50 fF load, as the analog top connects them."""
    return (f"xcoil lp ln vdd coil\nxdco vdd vss lp ln ib_dco\n"
            f"{wrapped(bus('coarse', 5) + bus('track', 16) + bus('fine', 64) + ['ck_div', 'ck_out', 'dco'])}\n"
            f"xbuf vdd vss ck_out out outbuf\ncout out vss 50f")


def trim_sources(corner, trim=4):
    """The DTC's ramp current trim, 4 by default, its nominal current."""
    return "\n".join(logic_source(f"trim{bit}", f"trim{bit}", (trim >> bit) & 1, corner) for bit in (2, 1, 0))


# BIAS STATE

BIAS_SETTLE_PS = 3_000_000.0    # whole reference periods, so the reference phase matches t = 0
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


def subckt_nets(path, name):
    """Nets named on the element lines of a subcircuit, its nested subcircuits left out."""
    lines, joined = [], ""
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[;$]", raw.split("$")[0] if raw.lstrip().startswith("$") else raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    lines.append(joined)
    nets, depth, inside = [], 0, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = inside or (depth == 1 and words[1] == name)
            if depth == 1 and words[1] == name:
                ports = words[2:]
            continue
        if keyword == ".ends":
            depth -= 1
            if depth == 0:
                inside = False
            continue
        if not inside or depth != 1 or keyword.startswith("."):
            continue
        kind = keyword[0]
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nodes = plain[:-1]
        elif kind in ELEMENT_NODES:
            nodes = words[1:1 + ELEMENT_NODES[kind]]
        else:
            raise MeasureError(f"{path}: element {words[0]} not understood")
        for node in nodes:
            if node not in nets:
                nets.append(node)
    internal = [net for net in nets if net not in ports and net != "0"]
    return ports, internal


def bias_state(sim):
    """Voltages of the bias's inner nets after it has settled with its loads. Its outputs are
    left free, because the blocks of a deck load them differently from these stand-ins."""
    corner = sim.corner
    ports, internal = subckt_nets(ROOT / "spice" / "bias.sp", "bias")
    probes = [f"xbias.{net}" for net in internal]
    body = f"""
{supplies(corner)}
{bias_with_loads("dco", "dtc", "tdc")}
.tran 1n {BIAS_SETTLE_PS}p 0 1n
.control
run
wrdata bias.dat {' '.join(f'v({probe})' for probe in probes)}
.endc
"""
    folder = sim.run("bias_state", body, timeout_minutes=10)
    _, values = read_wrdata(folder / "bias.dat", len(probes))
    return {probe: float(value[-1]) for probe, value in zip(probes, values)}


def initial_conditions(state, prefix=""):
    """.ic lines that start a deck's bias from its settled state."""
    return ".ic " + " ".join(f"v({prefix}{probe})={value:.6g}" for probe, value in state.items())


# DCO AROUND ITS BAND

# The tank's operating point is balanced, so a 10 fC kick across it starts the oscillation.
KICK = "ikick {prefix}lp {prefix}ln pwl(0 0 1p 1m 11p 1m 12p 0)"

def stepped_bits(settings, hold_ps, start_ps, vdd):
    """PWL sources that hold each (coarse, track, fine) setting for hold_ps, with logic edges."""
    names = bus("coarse", 5) + bus("track", 16) + bus("fine", 64)
    levels = {name: [] for name in names}
    for coarse, track, fine in settings:
        bits = dco_bits(coarse, track, fine)
        for name in names:
            levels[name].append(vdd * bits[name])
    lines = []
    for name in names:
        points = [f"0 {levels[name][0]}"]
        for index in range(1, len(settings)):
            edge = start_ps + index * hold_ps
            points += [f"{edge}p {levels[name][index - 1]}", f"{edge + LOGIC_EDGE_PS}p {levels[name][index]}"]
        lines.append(f"v_{name} {name}_d vss pwl({' '.join(points)})\nr_{name} {name}_d {name} 1k")
    return "\n".join(lines)


def dco_frequencies(sim, settings, hold_ps, measure_ps, tag, start_ps=6000.0, kick=KICK):
    """Tank frequency at each setting, held in turn in one transient of the DCO with its bias and loads.

    ck_div drives a 5 fF capacitor for the divider's input (its self-biased buffer keeps that
    load off the tank).
    """
    corner = sim.corner
    stop_ps = start_ps + len(settings) * hold_ps
    body = f"""
{supplies(corner)}
{bias_with_loads("dtc", "tdc")}
{oscillator()}
xck_div_load ck_div vss cap_cmim w=1.8u l=1.8u
{stepped_bits(settings, hold_ps, start_ps, corner.vdd)}
{sim.bias_ic()}
{kick.format(prefix="")}
.tran 8p {stop_ps}p 0 8p
.control
run
let tank = v(lp) - v(ln)
wrdata tank.dat tank
.endc
"""
    folder = sim.run(f"dco_{tag}", body, timeout_minutes=10)
    time_s, (tank,) = read_wrdata(folder / "tank.dat", 1)
    rises = crossings(time_s, tank, 0.0, "rise")
    frequencies = []
    for index in range(len(settings)):
        end = 1e-12 * (start_ps + (index + 1) * hold_ps)
        window = rises[(rises > end - 1e-12 * measure_ps) & (rises < end)]
        if window.size < 3:
            raise MeasureError(f"dco_{tag}: the tank does not oscillate at setting {settings[index]}")
        # period from a straight-line fit of the crossing times
        slope = np.polyfit(np.arange(window.size), window, 1)[0]
        frequencies.append(1.0 / slope)
    return np.array(frequencies)


def bias_nodesets(state):
    """.nodeset lines that guide an operating point to the bias's settled state."""
    return ".nodeset " + " ".join(f"v({probe})={value:.6g}" for probe, value in state.items())


def resonances(frequency, voltage_real, voltage_imag):
    """Frequencies where the imaginary part of the tank's admittance crosses zero, from an AC
    response of the tank voltage to a unit current."""
    admittance = 1.0 / (np.asarray(voltage_real) + 1j * np.asarray(voltage_imag))
    imag = admittance.imag
    index = np.nonzero(np.sign(imag[:-1]) != np.sign(imag[1:]))[0]
    f0, f1 = frequency[index], frequency[index + 1]
    return f0 - imag[index] * (f1 - f0) / (imag[index + 1] - imag[index])


def dco_resonances(sim, coarse_codes, track=8, fine=32, tag="dco_bands"):
    """Small-signal resonance of the tank at each coarse code, one AC run at each operating point.

    The bands are set at the operating point, where every bank switch finds its on or off
    state through its DC path, so the table costs seconds where a transient per band costs
    a minute.
    """
    corner = sim.corner
    names = bus("coarse", 5) + bus("track", 16) + bus("fine", 64)
    first = dco_bits(coarse_codes[0], track, fine)
    sources = "\n".join(logic_source(f"b_{name}", name, first[name], corner) for name in names)
    steps = []
    for index, coarse in enumerate(coarse_codes):
        bits = dco_bits(coarse, track, fine)
        steps += [f"alter vb_{name} dc = {corner.vdd * bits[name]}" for name in bus("coarse", 5)]
        steps += ["ac lin 61 1.9g 3.1g", "let tank = v(lp) - v(ln)",
                  f"wrdata band{index}.dat real(tank) imag(tank)", "destroy"]
    body = f"""
{supplies(corner)}
{bias_with_loads("dtc", "tdc")}
{oscillator()}
xck_div_load ck_div vss cap_cmim w=1.8u l=1.8u
{sources}
itank lp ln dc 0 ac 1
{bias_nodesets(sim.settled_bias())}
.control
{chr(10).join(steps)}
.endc
"""
    folder = sim.run(tag, body, timeout_minutes=10)
    table = []
    for index, coarse in enumerate(coarse_codes):
        frequency, (real, imag) = read_wrdata(folder / f"band{index}.dat", 2)
        found = resonances(frequency, real, imag)
        if found.size != 1:
            raise MeasureError(f"{tag}: {found.size} resonances at coarse {coarse}")
        table.append(found[0])
    return np.array(table)


# A 100 fC kick brings the swing to its steady level within 8 ns, where 10 fC takes 10 ns, and the
# frequency climbs 1.8% with the swing.
FIT_KICK = "ikick {prefix}lp {prefix}ln pwl(0 0 1p 10m 11p 10m 12p 0)"
# The swing lifts the oscillation about 1% above the small-signal resonance at tt.
SWING_RATIO = 1.01


def bands_by_distance(table_hz, ratio, target_hz):
    """Coarse codes ordered by how near their resonance, scaled by the measured swing ratio, lies
    to the target."""
    table_hz = np.asarray(table_hz, dtype=float)
    if table_hz.size != 32 or not np.all(np.isfinite(table_hz)):
        raise MeasureError(f"band table holds {table_hz.size} usable bands, 32 needed")
    return [int(code) for code in np.argsort(np.abs(table_hz * ratio - target_hz), kind="stable")]


def nearest_band(table_hz, ratio, target_hz):
    """Coarse code whose resonance, scaled by the measured swing ratio, lies nearest the target."""
    return bands_by_distance(table_hz, ratio, target_hz)[0]


def tracking_preset(centre_hz, track_hz, target_hz):
    """Tracking count that brings the band nearest the target, with the fine bank at mid-scale."""
    if not track_hz < 0:
        raise MeasureError(f"tracking step {track_hz:.4g} Hz does not lower the frequency")
    return int(np.clip(8 + round((target_hz - centre_hz) / track_hz), 0, 16))


def band_reaches(band_hz, track_hz, target_hz):
    """Whether a band, measured at tracking count 8, reaches the target with a tracking count of
    1 to 15, which leaves the start run's retune a unit either way."""
    return 0.5 <= 8 + (target_hz - band_hz) / track_hz <= 15.5


def band_table(sim):
    """Resonance of every coarse band, the two halves of the table in runs side by side.

    Each AC run solves its own operating point, so the halves read the same resonances as one
    run of all 32 bands (to the last digit of every band's response at ff).
    """
    waiting_upper = in_background(sim, lambda sim: dco_resonances(sim, list(range(16, 32)), tag="dco_bands1"))
    lower = dco_resonances(sim, list(range(16)), tag="dco_bands0")
    return np.concatenate([lower, waiting_upper()])


def band_steps(sim, coarse, tag):
    """Frequencies at mid-scale, at both fine ends and one tracking unit up, in one transient."""
    settings = [(coarse, 8, 32), (coarse, 8, 0), (coarse, 8, 64), (coarse, 9, 32)]
    return dco_frequencies(sim, settings, 2500.0, 2000.0, tag, start_ps=8000.0, kick=FIT_KICK)


def fit_dco(sim, target_hz, keep_reachable=False, table=None):
    """Coarse band, tracking preset and the fine and tracking steps for a target frequency.

    The AC table of every band picks the band, and a transient at that band gives its
    oscillating frequency and steps. The measured ratio of the two then rescales the table,
    and a second transient follows only where the rescaled table prefers another band. With
    keep_reachable the first band stays wherever its tracking bank reaches the target, which
    saves that transient: adjacent bands overlap by about 30%, and a start run retunes the
    presets from its own frequency in either case.

    The second transient takes as long as the first, so the band next nearest in the table runs
    beside the first at once, and a later transient runs only where the rescaled table prefers
    a third band. In the last whole run the second band taken, by the ten-cycle run at ff and
    by the settling run at ss, was that one.
    """
    if table is None:
        table = band_table(sim)
    coarse, spare = bands_by_distance(table, SWING_RATIO, target_hz)[:2]
    waiting_spare = in_background(sim, lambda sim: band_steps(sim, spare, "steps1"))
    measured = {coarse: (band_steps(sim, coarse, "steps0"), "dco_steps0")}

    # A failed spare fails the fit only where its band is taken.
    try:
        measured[spare] = (waiting_spare(), "dco_steps1")
    except MeasureError as error:
        measured[spare] = (error, "dco_steps1")
    for attempt in range(2):
        if coarse not in measured:
            measured[coarse] = (band_steps(sim, coarse, "steps2"), "dco_steps2")
        frequencies, transient = measured[coarse]
        if isinstance(frequencies, MeasureError):
            raise frequencies
        band_hz, low_fine, high_fine, next_track = frequencies
        track_hz = next_track - band_hz
        if not track_hz < 0:
            raise MeasureError(f"tracking step {track_hz:.4g} Hz does not lower the frequency")
        best = nearest_band(table, band_hz / table[coarse], target_hz)
        if attempt or best == coarse or (keep_reachable and band_reaches(band_hz, track_hz, target_hz)):
            break
        coarse = best
    print(f"# DCO fit: coarse {coarse} from {transient}, bands {', '.join(str(code) for code in measured)} run")
    fine_hz = (high_fine - low_fine) / 64
    if not fine_hz < 0:
        raise MeasureError(f"fine step {fine_hz:.4g} Hz does not lower the frequency")
    track = tracking_preset(band_hz, track_hz, target_hz)
    return dict(coarse=coarse, track=track, band_hz=band_hz, centre_hz=band_hz + (track - 8) * track_hz,
                fine_hz=fine_hz, track_hz=track_hz, table_hz=table, fine_lower_hz=(band_hz - low_fine) / 32,
                fine_upper_hz=(high_fine - band_hz) / 32, transient=transient)


# STEP CONTROL OF THE DTC AND SETTLING DECKS
# The DTC's comparator and the TDC's starved cells cross their thresholds on slow ramps through
# nodes of a few fF, whose charge lies under the truncation error's floor, so only the step limit
# resolves them. At 200 ps the DTC's delay came out 14 ps long with 5 ps of scatter from cycle to
# cycle (50 ps short with 27 ps outliers at a relative tolerance of 3e-3), and at 50 ps it lies
# within 3 ps of a 20 ps run and repeats within 0.1 ps. A voltage tolerance of 0.1 mV saves 7% of
# the iterations and moves no delay by more than 0.03 ps.
#
# ngspice lowers trap's truncation tolerance to 1 whenever an XSPICE device is present, which
# nearly doubled the deck's time points, and "set xtrtol" before the run sets it back. The few-fF
# nodes then need a charge tolerance near 1e-15 C. Over 17 reference cycles, trtol 9 with
# 2e-15 C gave the words of a run at a 20 ps step, 1e-16 C and trtol 1, with every ref_d edge
# within -2.9 to +2.1 ps of it, at 390 time points a cycle against 1900 (trtol 7 with 1e-15 C
# took 530 and 29000 iterations against 23000). The default charge tolerance read the first
# words 13 11 11 against 9 9 9, a relative tolerance of 2e-3 read 11 9 9, trtol 12 misread the
# tenth comparison by one count, and a 200 ps step with 1e-16 C put the ref_d edge up to 18 ps
# early.
SETTLE_MAX_STEP_PS = 50.0
SETTLE_OPTIONS = ".option vntol=1e-4 chgtol=2e-15"
SETTLE_CONTROL = "set xtrtol=9"


# DTC AT THE CHANNEL'S CODES

def dtc_delays(sim, codes, trim=4, tag="dtc_codes"):
    """Delay from ref to ref_d at each code, one code a reference cycle, and the mid-swing time
    of reference edge 1 (ps). ref_d drives a 5 fF capacitor for the TDC's input, which keeps
    this run short."""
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
{supplies(sim.corner)}
{bias_with_loads("dco", "tdc")}
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
{trim_sources(sim.corner, trim)}
{chr(10).join(steps)}
xref_d_load ref_d vss cap_cmim w=1.8u l=1.8u
{sim.bias_ic()}
{SETTLE_OPTIONS}
.save v(ref) v(ref_d)
.tran {SETTLE_MAX_STEP_PS:g}p {stop}p 0 {SETTLE_MAX_STEP_PS:g}p
.control
run
wrdata dtc.dat v(ref) v(ref_d)
.endc
"""
    folder = sim.run(tag, body, timeout_minutes=10)
    time_s, (ref, ref_d) = read_wrdata(folder / "dtc.dat", 2)
    level = sim.corner.vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    out_rises = crossings(time_s, ref_d, level, "rise")
    delays = []
    for cycle in range(1, len(codes) + 1):
        edge = ref_rises[cycle]
        after = out_rises[(out_rises > edge) & (out_rises < edge + 3e-9)]
        if after.size != 1:
            raise MeasureError(f"{tag}: no single ref_d edge after reference edge {cycle}")
        delays.append(after[0] - edge)
    first_edge_ps = np.mean(1e12 * ref_rises[:len(codes) + 1] - T_REF_PS * np.arange(len(codes) + 1))
    return np.array(delays), first_edge_ps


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
    sources.append(str(ROOT / "measure" / "verilog" / f"{top}.sv"))
    sources.append(str(ROOT / "measure" / "verilog" / "controller_boot.sv"))
    if top == "loop_settle":
        sources.append(str(ROOT / "measure" / "verilog" / "dco_divider_model.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(folder / f"{top}.vvp")]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[:500]}")


def cosim_block(top, inputs, outputs, corner, high=()):
    """The controller's d_cosim instance with its bridges into and out of the analog side, every
    output in `high` held high at the operating point.

    The bridges hold every output low at the operating point, before the controller has run.
    restart must be high there, as the controller's reset holds it, or the TDC's latches are
    left undecided and the operating point fails, and the DCO's banks and the DTC's trim must
    sit at the levels the wrapper shows from time zero. A source in series with each output
    that starts high adds vdd at the operating point and falls as its bridge rises at time zero.
    """
    digital_in = [f"d_{name}" for name in inputs]
    low = [name for name in outputs if name not in high]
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
    return "\n".join(lines)


FULL_SCALE_TARGET_S = 500e-12


def nearest_trim(full_scale_s, trim=4):
    """Trim whose full scale lies nearest the target, from the full scale at one trim.

    The ramp current is 16.8 + 1.4 trim units of the input current, and the full scale
    follows its inverse.
    """
    if not full_scale_s > 0:
        raise MeasureError(f"DTC full scale {full_scale_s:.4g} s is not positive")
    scales = full_scale_s * (16.8 + 1.4 * trim) / (16.8 + 1.4 * np.arange(8))
    return int(np.argmin(np.abs(scales - FULL_SCALE_TARGET_S)))


# The DTC's delay at code 0 still rose from 1198 to 1212 ps over its first four edges after the
# operating point at ss, and a gain read from codes 0 and 255 on the first two edges put K 4.4%
# off the deck's own, which kept the settling run out of lock. The gain is read from a line
# through ten edges over the code range after eight warm-up edges, and code 0 opens and closes
# the line's edges to show what drift is left.
DTC_WARMUP_CODES = (0, 128) * 4
DTC_LINE_CODES = (0, 255, 32, 224, 64, 192, 96, 160, 128, 0)


def dtc_line(delays):
    """Delay at code 0, step a code and drift figures from the delays of one DTC run over
    DTC_WARMUP_CODES then DTC_LINE_CODES."""
    codes = np.array(DTC_WARMUP_CODES + DTC_LINE_CODES)
    delays = np.asarray(delays, dtype=float)
    if delays.size != codes.size:
        raise MeasureError(f"DTC run gave {delays.size} delays for {codes.size} edges")
    line = slice(len(DTC_WARMUP_CODES), None)
    lsb, tau0 = np.polyfit(codes[line], delays[line], 1)
    residue = delays[line] - (tau0 + lsb * codes[line])
    zero = delays[codes == 0]
    line_zero = delays[line][codes[line] == 0]
    return dict(tau0=tau0, lsb=lsb, code0=zero, line_drift=line_zero[-1] - line_zero[0],
                residue_rms=float(np.sqrt(np.mean(residue ** 2))))


def settled_dtc(sim, trim, tag):
    delays, first_edge_ps = dtc_delays(sim, list(DTC_WARMUP_CODES + DTC_LINE_CODES), trim, tag=tag)
    line = dtc_line(delays)
    print(f"# {tag}: trim {trim}, code-0 delay on its edges " + " ".join(f"{1e12 * value:.1f}" for value in line["code0"])
          + f" ps, full scale {255e12 * line['lsb']:.1f} ps from a line through edges {len(DTC_WARMUP_CODES) + 1} to "
          f"{len(DTC_WARMUP_CODES) + len(DTC_LINE_CODES)} (rms residue {1e12 * line['residue_rms']:.2f} ps, "
          f"code-0 drift over them {1e12 * line['line_drift']:+.2f} ps)")
    return dict(line, trim=trim, first_edge_ps=first_edge_ps, tag=tag)


def trimmed_dtc(sim, choose_trim=True):
    """DTC trim, its delay at code 0 and step a code, and the run that measured them.

    With choose_trim the DTC's trim is set for the full scale nearest 500 ps, as the dtc bench
    trims it. Without it the DTC keeps trim 4.
    """
    dtc = settled_dtc(sim, 4, "dtc_codes")
    if choose_trim and nearest_trim(255 * dtc["lsb"]) != 4:
        dtc = settled_dtc(sim, nearest_trim(255 * dtc["lsb"]), "dtc_trimmed")
    return dtc


def channel_target_hz(channel):
    integer_part, _, fraction = channel_plan(channel)
    return (integer_part + fraction / 100) * F_REF


def loop_plan(channel, dco, dtc):
    """Preset codes and DTC gain for a channel, from the DCO fit and the DTC's delays. The loop
    gains are the controller's own."""
    _, p, _ = channel_plan(channel)
    target = channel_target_hz(channel)
    fine = int(np.clip(round(32 + (target - dco["centre_hz"]) / dco["fine_hz"]), 0, 64))
    tau0, lsb, trim = dtc["tau0"], dtc["lsb"], dtc["trim"]
    k_gain = int(round(256 / target / lsb))
    if not 0 < k_gain < 1 << 16:
        raise MeasureError(f"DTC gain {k_gain / 256:.1f} codes a DCO period does not fit the 8.8 register "
                           f"(full scale {255e12 * lsb:.0f} ps at trim {trim})")
    code_k = min(255, int(np.floor(k_gain / 256 + 0.5)))
    return dict(channel=channel, p=p, target=target, dco=dco, fine=fine, trim=trim, lsb=lsb, tau0=tau0,
                tau_k=tau0 + code_k * lsb, k_gain=k_gain, reference_first_ps=dtc["first_edge_ps"],
                dtc_drift=dtc["line_drift"])


def prepare(sim, channel, choose_trim=False):
    """Preset codes and DTC gain for a channel, from the corner's own transistor runs.

    The DTC runs go beside the AC band table, so that no more than two runs share the machine
    when the DCO fit's two transients run.
    """
    sim.settled_bias()
    waiting_dtc = in_background(sim, lambda sim: trimmed_dtc(sim, choose_trim))
    table = dco_resonances(sim, list(range(32)))
    dtc = waiting_dtc()
    return loop_plan(channel, fit_dco(sim, channel_target_hz(channel), table=table), dtc)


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


def release_index(cycles):
    """Index of the first logged reference edge after restart fell, where the divider starts."""
    for index, cycle in enumerate(cycles):
        if index and cycles[index - 1]["restart"] and not cycle["restart"]:
            return index
    raise MeasureError("restart never fell")


def edges_after_start(cycles, ref_rises, divider_rises):
    """Reference edges from the one the divider starts on, and the divider's edges after it."""
    logged = 1e-12 * cycles[release_index(cycles)]["time"]
    start = ref_rises[np.argmin(np.abs(ref_rises - logged))]
    return ref_rises[ref_rises > start - 1e-12], divider_rises[divider_rises > start]


# Comparison j (j >= 1) meets divider edge j with the reference edge j after the divider's
# start. Its word is logged two edges later and the fine count it sets three edges later.
# The divider's carry registers are cleared at restart, so its first two periods have no
# carry, and the controller ignores those comparisons. Comparison FIRST_VALID is the first
# whose error carries no residue step.
FIRST_VALID = 3


def settle_deck(sim, plan, cycles=SETTLE_CYCLES, options=SETTLE_OPTIONS, max_step_ps=SETTLE_MAX_STEP_PS,
                control=SETTLE_CONTROL, tag="settle", timeout_minutes=28):
    """Words of comparisons FIRST_VALID onwards from the settling deck, with the deck's cost."""
    corner = sim.corner

    # The start phase puts divider edge FIRST_VALID, and with it every later edge before
    # the loop acts, PHASE_STEP_PS late. The edges before it carry the residue steps. The
    # model counts from the releasing edge's analog crossing, and its output lags by the
    # co-simulation's 1 ps and half the bridge's edge.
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
{chr(10).join(f"r{name} {name}_d {name} 1k" for name in outputs)}
{cosim_block("loop_settle", CONTROLLER_INPUTS, outputs, corner, high)}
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
    print("# words " + " ".join(map(str, words)))
    print(f"# last {LOCK_WINDOW} comparisons: word and div_o less ref_d at mid-rail (ps)")
    for index in range(len(words) - LOCK_WINDOW, len(words)):
        print(f"#   {FIRST_VALID + index:3d} {words[index]:+3d} {deck['errors_ps'][index]:+7.2f}")
    print("# accepted points a reference cycle " + " ".join(map(str, deck["accepted"])))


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

# Channel 19 (N = 23.99) starts its residues at 0.99, so the second judged comparison has the
# DTC's shortest code of the loop, round(K / 100), next to the longest, K, in the first.
CYCLES_CHANNEL = 19


def converter_setup(sim):
    """The DTC's trim and delays as the settling run's preparation sets them, and the DTC and
    TDC's operating point at that trim."""
    dtc = trimmed_dtc(sim)
    dtc["point"] = converter_point(sim, dtc["trim"], initial_solution(sim.corner.folder / dtc["tag"] / f"{dtc['tag']}.log"))
    return dtc


def in_background(sim, work):
    """Starts work(sim) in a forked process beside the caller's own runs, and returns a function
    that waits for its result and adds its runs' minutes, CPU and points to sim's.

    Each process counts only its own ngspice children, and the wait must fall between two of
    the caller's runs, so that no run's CPU takes in the other process's.
    """
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    inherited = set(sim.minutes)

    def child():
        try:
            outcome = ("done", work(sim))
        except Exception as error:
            outcome = ("failed", f"{type(error).__name__}: {error}")
        results.put((outcome, sim.minutes, sim.cpu_seconds, sim.points))

    process = context.Process(target=child)
    process.start()

    def wait():
        try:
            (status, value), minutes, cpu_seconds, points = results.get(timeout=60 * LOOP_BENCH_MINUTES)
        except queue.Empty:
            raise MeasureError(f"the background runs gave no result in {LOOP_BENCH_MINUTES} minutes") from None
        finally:
            process.join(timeout=60)
        for name in set(minutes) - inherited:
            sim.minutes[name] = minutes[name]
            sim.cpu_seconds[name] = cpu_seconds[name]
            if name in points:
                sim.points[name] = points[name]
        if status != "done":
            raise MeasureError(value)
        return value

    return wait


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
