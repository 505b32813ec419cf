import os
import sys
import time

import numpy as np

from measure.waveform import MeasureError, crossings, read_wrdata
from sizing.ngspice import CORNERS, MODELS, TABLES, SizingError, fail, run, transistor

LENGTH_UM = 0.13
WN_UM = 1.0
RATIOS = (1.5, 2.0, 2.5)
FANOUTS = (1, 3, 4)
CORNER_FANOUTS = {"tt": FANOUTS, "ss": (4,), "ff": (4,)}
EDGE_PS = 40
DELAY_NS = 0.1
WIDTH_NS = 0.5
STOP_NS = 1.1
STEP_PS = 0.5


def inverter(name, node_in, node_out, ratio):
    return [transistor(f"{name}n", "nmos", node_out, node_in, "0", "0", WN_UM, LENGTH_UM),
            transistor(f"{name}p", "pmos", node_out, node_in, "vdd", "vdd", ratio * WN_UM, LENGTH_UM)]


def chain(tag, ratio, fanout):
    lines = [f"* CHAIN {tag.upper()} RATIO {ratio:g} FANOUT {fanout}", f"r{tag} src a{tag} 1k"]
    lines += inverter(f"{tag}s1", f"a{tag}", f"b{tag}", ratio)

    # The shaping stage carries the same fan-out, so the device under test sees a realistic edge.
    lines += inverter(f"{tag}s2", f"b{tag}", f"c{tag}", ratio)
    for index in range(fanout - 1):
        lines += inverter(f"{tag}d{index}", f"c{tag}", f"e{tag}_{index}", ratio)
    lines.append(f"vm{tag} c{tag} i{tag} 0")

    lines += inverter(f"{tag}u", f"i{tag}", f"o{tag}", ratio)
    for index in range(fanout):
        lines += inverter(f"{tag}l{index}", f"o{tag}", f"f{tag}_{index}", ratio)
        lines += inverter(f"{tag}t{index}", f"f{tag}_{index}", f"g{tag}_{index}", ratio)
    return lines


def cases(corner):
    return [(ratio, fanout) for ratio in RATIOS for fanout in CORNER_FANOUTS[corner]]


def deck(corner):
    supply, temperature = CORNERS[corner]
    lines = [
        f"inverter delay {corner}",
        f".lib {MODELS} mos_{corner}",
        f".temp {temperature:g}",
        ".option method=trap",
        "",
        "* SUPPLY AND DRIVE",
        f"vsup vdd 0 {supply}",
        f"vin src 0 pulse(0 {supply} {DELAY_NS}n {EDGE_PS}p {EDGE_PS}p {WIDTH_NS}n 1n)",
        "",
    ]
    vectors = []
    for index, (ratio, fanout) in enumerate(cases(corner)):
        tag = f"k{index}"
        lines += chain(tag, ratio, fanout) + [""]
        vectors += [f"v(i{tag})", f"v(o{tag})", f"i(vm{tag})"]
    lines += [
        ".control",
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        "wrdata delay.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def single(times, label):
    if len(times) != 1:
        raise MeasureError(f"{label}: {len(times)} crossings, expected one")
    return times[0]


def measure(corner, path):
    supply, temperature = CORNERS[corner]
    count = len(cases(corner))
    time_s, values = read_wrdata(path, 3 * count)
    half = supply / 2
    boundary = (DELAY_NS + WIDTH_NS) * 1e-9
    rows = []
    for index, (ratio, fanout) in enumerate(cases(corner)):
        node_in, node_out, current = values[3 * index:3 * index + 3]
        label = f"{corner} ratio {ratio:g} fanout {fanout}"
        in_rise = single(crossings(time_s, node_in, half, "rise"), f"{label} input rise")
        in_fall = single(crossings(time_s, node_in, half, "fall"), f"{label} input fall")
        out_fall = single(crossings(time_s, node_out, half, "fall"), f"{label} output fall")
        out_rise = single(crossings(time_s, node_out, half, "rise"), f"{label} output rise")
        if not in_rise < out_fall < boundary < in_fall < out_rise:
            raise MeasureError(f"{label}: edges out of order")
        high_to_low = out_fall - in_rise
        low_to_high = out_rise - in_fall

        # Output 20-80 % transition times
        fall_time = (single(crossings(time_s, node_out, 0.2 * supply, "fall"), f"{label} output fall 20 %")
                     - single(crossings(time_s, node_out, 0.8 * supply, "fall"), f"{label} output fall 80 %"))
        rise_time = (single(crossings(time_s, node_out, 0.8 * supply, "rise"), f"{label} output rise 80 %")
                     - single(crossings(time_s, node_out, 0.2 * supply, "rise"), f"{label} output rise 20 %"))

        # Input charge over each half period, Miller effect included
        first = time_s <= boundary
        charge_rise = np.trapezoid(current[first], time_s[first])
        charge_fall = np.trapezoid(current[~first], time_s[~first])
        if charge_rise <= 0 or charge_fall >= 0:
            raise MeasureError(f"{label}: input charge has the wrong sign ({charge_rise:.3g}, {charge_fall:.3g})")
        capacitance = (charge_rise - charge_fall) / (2 * supply)
        total_width = WN_UM * (1 + ratio)

        rows.append((corner, supply, temperature, ratio, fanout, WN_UM, ratio * WN_UM,
                     low_to_high * 1e12, high_to_low * 1e12, (low_to_high + high_to_low) / 2 * 1e12,
                     rise_time * 1e12, fall_time * 1e12, capacitance * 1e15, capacitance * 1e15 / total_width))
    return rows


def main():
    rows = []
    try:
        for corner in CORNER_FANOUTS:
            start = time.time()
            (path,) = run(f"delay_{corner}", deck(corner), ["delay.txt"])
            rows += measure(corner, path)
            print(f"{corner}: simulated in {time.time() - start:.1f} s")
    except (SizingError, MeasureError) as error:
        fail(str(error))

    header = ("corner,vdd,temp_c,wp_wn,fanout,wn_um,wp_um,tplh_ps,tphl_ps,tp_ps,"
              "trise_ps,tfall_ps,cin_ff,cin_ff_per_um")
    path = os.path.join(TABLES, "inverter.csv")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:g},{row[2]:g},{row[3]:g},{row[4]},{row[5]:g},{row[6]:g},"
                         + ",".join(f"{value:.4g}" for value in row[7:]) + "\n")
    print(f"wrote {path} ({len(rows)} rows)")

    print(f"inverter L = {LENGTH_UM} um, Wn = {WN_UM:g} um")
    print(f"{'corner':6} {'Wp/Wn':>5} {'FO':>3} {'tpLH':>6} {'tpHL':>6} {'tp':>6} {'Cin fF/um':>9}")
    for row in rows:
        print(f"{row[0]:6} {row[3]:5.1f} {row[4]:3d} {row[7]:6.1f} {row[8]:6.1f} {row[9]:6.1f} {row[13]:9.3f}")


if __name__ == "__main__":
    sys.exit(main())
