import multiprocessing
import os
import queue
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from measure.waveform import MeasureError, read_wrdata


ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

F_REF = 100e6
T_REF_PS = 1e6 / (F_REF / 1e6)
LOOP_BENCH_MINUTES = 30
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


def bias_nodesets(state):
    """.nodeset lines that guide an operating point to the bias's settled state."""
    return ".nodeset " + " ".join(f"v({probe})={value:.6g}" for probe, value in state.items())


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
