import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "build", "tables")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
MODELS = os.path.join(KIT, "models", "cornerMOSlv.lib")

CORNERS = {
    "tt": (1.2, 27.0),
    "ss": (1.14, 125.0),
    "ff": (1.26, -40.0),
}

# Junction geometry of a single-finger device, as the kit computes it when as=0.
DIFFUSION_UM = 0.34


class SizingError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def transistor(name, kind, drain, gate, source, bulk, width_um, length_um):
    area = width_um * DIFFUSION_UM
    perimeter = 2.0 * (width_um + DIFFUSION_UM)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width_um:g}u l={length_um:g}u ng=1"
            f" as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")


def spiceinit():
    path = os.path.join(KIT, ".spiceinit")
    if not os.path.exists(path):
        raise SizingError(f"{path}: missing, check PDK_ROOT")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$PDK_ROOT/$PDK", os.path.join(PDK_ROOT, "ihp-sg13g2"))
            line = line.replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", "ihp-sg13g2")
            lines.append(line.rstrip("\n"))
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(name, deck, outputs):
    """Run `deck` in build/tables/run/NAME and return the paths of its wrdata `outputs`."""
    folder = os.path.join(TABLES, "run", name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    paths = [os.path.join(folder, output) for output in outputs]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)

    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice on {name} ran past 300 s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {name} (exit {result.returncode}), see {folder}/{name}.log")

    # ngspice exits 0 on a missing vector, so scan its log as well.
    for marker in ("no such vector", "Error", "error:", "not found", "singular", "Timestep too small"):
        if marker in log:
            line = next(text for text in log.splitlines() if marker in text)
            raise SizingError(f"ngspice on {name}: {line.strip()} (see {folder}/{name}.log)")
    for path in paths:
        if not os.path.exists(path):
            raise SizingError(f"ngspice on {name} wrote no {path}")
    return paths
