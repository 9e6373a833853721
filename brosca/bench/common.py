"""Shared plumbing of the bench scripts."""

import io
import math
import os
import sys
from pathlib import Path

from brosca.measure import MeasureError, RawError, edges, emit, read_raw


def run_folder():
    """The bench's run folder, from signoff's SIGNOFF_DIR, or the current folder by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def plots(name, count):
    """The plots of one raw file of the run, which must hold exactly count of them."""
    path = run_folder() / name
    found = read_raw(path)
    if len(found) != count:
        raise RawError(f"{path}: expected {count} plots, found {len(found)}")
    return found


def report(lines):
    """Print a script's lines in order: text as it is, (name, value) pairs as figures.

    Every line is formatted before the first is printed, so a figure that emit refuses
    leaves stdout empty rather than holding part of the figures.
    """
    buffer = io.StringIO()
    for line in lines:
        if isinstance(line, str):
            print(line, file=buffer)
        else:
            emit(*line, stream=buffer)
    sys.stdout.write(buffer.getvalue())
    sys.stdout.flush()


# bench pins: output and input common mode
VREF = 0.8
VCM = 1.165

FULL_SCALE = 0.8
GAIN = 4
TICK = 312.5e-9
PHASE2 = 9 * TICK
BEFORE_EDGE = 5e-9


def strobes(plot):
    """(rising, falling) edge times of the p2 port, the phase-2 strobe."""
    time, strobe = plot.scale.real, plot.get("v(p2)")
    threshold = strobe.max() / 2
    if threshold <= 0:
        raise RawError(f"{plot.path}: p2 never rises")
    return edges(time, strobe, threshold, rising=True), edges(time, strobe, threshold, rising=False)


def single_point(plot):
    """Angular frequency of a one-point AC plot."""
    frequency = plot.scale.real
    if frequency.size != 1:
        raise MeasureError(f"expected one frequency in the AC plot, found {frequency.size}")
    if not (math.isfinite(frequency[0]) and frequency[0] > 0):
        raise MeasureError(f"AC frequency {frequency[0]} Hz is not a positive number")
    return 2 * math.pi * frequency[0]


def unit_capacitance(plot):
    """Cu from the current of vunit, which drives one unit with 1 V of AC."""
    omega = single_point(plot)
    current = plot.get("i(vunit)")
    # the current into the source's + terminal is -j w C
    value = -current[0].imag / omega
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"unit capacitance {value} F is not a positive number")
    return float(value)
