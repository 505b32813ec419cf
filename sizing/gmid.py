import math
import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_wrdata
from sizing.ngspice import MODELS, TABLES, SizingError, fail, run, transistor

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 1.0
VDS = 0.6
VGS_MAX = 1.2
VGS_STEP = 0.01
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss", "fug")
TARGETS = (10.0, 15.0)


def device_name(kind, length_um):
    return f"{kind[0]}{round(length_um * 100)}"


def deck():
    lines = [
        "gm/id tables",
        f".lib {MODELS} mos_tt",
        ".temp 27",
        ".option method=trap",
        "",
        "* NMOS",
        f"vdn dn 0 {VDS}",
        "vgn gn 0 0",
    ]
    for length in LENGTHS_UM:
        lines.append(transistor(device_name("nmos", length), "nmos", "dn", "gn", "0", "0", WIDTH_UM, length))

    # Sources reversed so the sweep runs upward in |VGS|.
    lines += ["", "* PMOS", f"vdp 0 dp {VDS}", "vgp 0 gp 0"]
    for length in LENGTHS_UM:
        lines.append(transistor(device_name("pmos", length), "pmos", "dp", "gp", "0", "0", WIDTH_UM, length))

    lines += ["", ".control"]
    for kind, sweep in (("nmos", f"vgn 0 {VGS_MAX} {VGS_STEP}"), ("pmos", f"vgp 0 {VGS_MAX} {VGS_STEP}")):
        vectors = [f"@n.x{device_name(kind, length)}.nsg13_lv_{kind}[{quantity}]"
                   for length in LENGTHS_UM for quantity in QUANTITIES]
        lines.append("save " + " ".join(vectors))
        lines.append(f"dc {sweep}")
        lines.append(f"wrdata {kind}.txt " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def crossing(x, y, target):
    """First x where y falls through target, sweeping from strong inversion down."""
    for index in range(len(y) - 1, 0, -1):
        if (y[index] - target) * (y[index - 1] - target) <= 0 and y[index] != y[index - 1]:
            fraction = (target - y[index]) / (y[index - 1] - y[index])
            return x[index] + fraction * (x[index - 1] - x[index])
    raise MeasureError(f"gm/id never reaches {target}")


def tabulate(kind, path):
    count = len(LENGTHS_UM) * len(QUANTITIES)
    sweep, values = read_wrdata(path, count)
    vgs = np.abs(sweep)
    expected = round(VGS_MAX / VGS_STEP) + 1
    if len(vgs) != expected:
        raise MeasureError(f"{path}: {len(vgs)} sweep points, expected {expected}")

    rows = []
    for position, length in enumerate(LENGTHS_UM):
        data = dict(zip(QUANTITIES, values[position * len(QUANTITIES):(position + 1) * len(QUANTITIES)]))
        current = np.abs(data["ids"])
        gm = np.abs(data["gm"])
        gds = np.abs(data["gds"])
        gate = data["cgg"] + data["cgsol"] + data["cgdol"]
        if np.any(gate <= 0) or np.any(current <= 0):
            raise MeasureError(f"{kind} L={length}: non-positive gate capacitance or current")
        ft = gm / (2 * math.pi * gate)

        # The model's own unity-gain frequency must agree with gm over total gate capacitance.
        strong = vgs > 0.5
        mismatch = np.max(np.abs(ft[strong] / data["fug"][strong] - 1))
        if mismatch > 0.05:
            raise MeasureError(f"{kind} L={length}: ft differs from the model's fug by {mismatch:.0%}")

        for index in range(len(vgs)):
            rows.append((kind, length, vgs[index], current[index] / WIDTH_UM * 1e6, gm[index] / current[index],
                         gds[index] / WIDTH_UM * 1e6, gm[index] / gds[index], ft[index] * 1e-9,
                         abs(data["vth"][index]), abs(data["vdss"][index]), gate[index] / WIDTH_UM * 1e15))
    return rows


def summary(rows):
    print(f"gm/id at |VDS| = {VDS} V, tt 27 C, W = {WIDTH_UM:g} um")
    print(f"{'device':6} {'L um':>5} {'gm/id':>5} {'uA/um':>8} {'ft GHz':>7} {'gm/gds':>7} {'|VGS|':>6} {'vth':>6}")
    for kind in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            table = np.array([row[2:] for row in rows if row[0] == kind and row[1] == length])
            vgs, density, efficiency, _, gain, ft, vth = table[:, :7].T
            for target in TARGETS:
                point = crossing(vgs, efficiency, target)
                pick = lambda column: np.interp(point, vgs, column)
                print(f"{kind:6} {length:5.2f} {target:5.0f} {pick(density):8.2f} {pick(ft):7.1f} {pick(gain):7.1f}"
                      f" {point:6.3f} {pick(vth):6.3f}")


def main():
    try:
        paths = run("gmid", deck(), ["nmos.txt", "pmos.txt"])
        rows = tabulate("nmos", paths[0]) + tabulate("pmos", paths[1])
    except (SizingError, MeasureError) as error:
        fail(str(error))

    header = ("device,l_um,vgs,id_ua_per_um,gm_id,gds_ua_per_v_per_um,gm_gds,ft_ghz,vth,vdsat,cgg_ff_per_um")
    path = os.path.join(TABLES, "gmid.csv")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:g},{row[2]:.3f}," + ",".join(f"{value:.5g}" for value in row[3:]) + "\n")
    print(f"wrote {path} ({len(rows)} rows)")

    try:
        summary(rows)
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
