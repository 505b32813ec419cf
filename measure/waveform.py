"""Waveform reading and edge extraction shared by the bench scripts."""

import os
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or figure could not be measured."""


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def load_rows(path):
    """A whitespace table of numbers, one row a line."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [v1, v2, ...]).

    wrdata writes a (scale, value) pair for every vector, so a file of n vectors has 2n columns.
    """
    data = load_rows(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level, edge="rise"):
    """Times where `value` crosses `level`, by linear interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def figure(name, value):
    """Print a figure the way signoff reads it."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_script(main, name):
    """Run a bench script's main; a figure that cannot be measured ends it with exit status 1."""
    try:
        main()
    except MeasureError as error:
        sys.stdout.flush()
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
