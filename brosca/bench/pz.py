"""pz figures: poles of the phase-2 loop in the right half-plane, and the rightmost real part, in rad/s."""

import math
import re
from pathlib import Path

import numpy as np

from brosca.bench.common import plots, report, run_folder, run_ngspice
from brosca.measure import MeasureError, find_plot, read_raw
from brosca.measure.poles import AGREE, describe, describe_resonance, fit, network_poles, resonance, text

# 1 A of AC into each node in turn, so each sweep is that node's driving-point impedance
NODES = ("v(out)", "v(xota.sa)", "v(xota.sb)")

# finer sweeps: linear points, and how far a refit pole may lie from its candidate
FINE_POINTS = 201
CONFIRM = 0.1

# A pair with a Q above this is judged on a finer sweep from either side of the axis, because near the
# stability edge the coarse grid cannot place its real part.
QUESTIONED_Q = 10

# A pair's sweep spans WIDTHS real parts either side of its frequency, and at least NARROWEST of it. A sweep
# that shows the peak without resolving its width is narrowed around it, SWEEPS sweeps in all.
WIDTHS = 8
NARROWEST = 0.02
SWEEPS = 3


def _text(pole):
    return f"{text(pole)} rad/s"


def fine_window(pole):
    """(first, last) frequency in Hz of the finer sweep that a refit takes in.

    A complex pole is swept across its resonance, twenty times its real part on either side and at least 2 %
    of its frequency; a real pole from a third to three times its magnitude.
    """
    height, width = abs(pole.imag), abs(pole.real)
    if height > width:
        half = min(max(20 * width, 0.02 * height), 0.5 * height)
        low, high = height - half, height + half
    else:
        low, high = abs(pole) / 3, abs(pole) * 3
    return low / (2 * math.pi), high / (2 * math.pi)


def pair_window(pole):
    """(centre, half-width) in rad/s of the first finer sweep across a pair's resonance."""
    centre = abs(pole.imag)
    return centre, min(max(WIDTHS * abs(pole.real), NARROWEST * centre), 0.5 * centre)


def responses(runs):
    """(frequency, response) of each node, in the order of NODES."""
    if len(runs) != len(NODES):
        raise MeasureError(f"expected {len(NODES)} AC plots, found {len(runs)}")
    found = []
    for run, node in zip(runs, NODES):
        plot = find_plot([run], "ac")
        found.append((plot.scale.real, plot.get(node)))
    return found


def merged(coarse, fine):
    """One node's coarse and fine points as one rising frequency axis; a frequency in both is kept once."""
    frequency = np.concatenate([coarse[0], fine[0]])
    response = np.concatenate([coarse[1], fine[1]])
    frequency, first = np.unique(frequency, return_index=True)
    return frequency, response[first]


def confirm(candidate, coarse, sweep):
    """(confirmed pole or None, reason) for a right-half-plane candidate, real or of low Q, from fits of the
    coarse and fine points together; sweep(first, last) gives the fine plots."""
    first, last = fine_window(candidate)
    fine = responses(sweep(first, last))
    refits = [fit(*merged(c, f), node) for c, f, node in zip(coarse, fine, NODES)]
    agreed, _ = network_poles(refits)
    near = [pole for pole, _ in agreed if pole.real > 0 and abs(pole - candidate) <= CONFIRM * abs(candidate)]
    window = f"{first:.4g} Hz to {last:.4g} Hz"
    if near:
        pole = min(near, key=lambda pole: abs(pole - candidate))
        return pole, f"confirmed by the finer sweep from {window} at {_text(pole)}"
    nearest = min((pole for pole, _ in agreed), key=lambda pole: abs(pole - candidate))
    return None, (f"rejected: with the finer sweep from {window} the fits agree on no right-half-plane pole "
                  f"within {CONFIRM:.0%} of it (the nearest pole they agree on is {_text(nearest)})")


def confirm_pair(candidate, sweep):
    """(pole that the finer sweep shows or None, reason, comment lines) for the upper pole of a pair.

    The side of the axis is the direction in which the response turns through the resonance, and the pole's
    value is a one-pole fit of the same points, whose real part is half the -3 dB width of the peak. The two
    must agree at AGREE nodes or more.
    """
    centre, half = pair_window(candidate)
    lines = []
    for _ in range(SWEEPS):
        first, last = (centre - half) / (2 * math.pi), (centre + half) / (2 * math.pi)
        window = f"{first:.6g} Hz to {last:.6g} Hz"
        readings = [resonance(*response, node) for response, node in zip(responses(sweep(first, last)), NODES)]
        lines += [f"* finer sweep from {window}:"] + [describe_resonance(found) for found in readings]

        shown = [found for found in readings if found.shows in (-1, 1)]
        sides = {found.shows for found in shown}
        if len(sides) > 1:
            raise MeasureError(f"candidate {_text(candidate)}: the nodes see the resonance on both sides of the axis "
                               f"in the finer sweep from {window}")
        if len(shown) >= AGREE:
            pole = complex(np.mean([found.pole for found in shown]))
            pole = pole if candidate.imag > 0 else pole.conjugate()
            if sides == {1}:
                return pole, (f"confirmed: the finer sweep from {window} turns counterclockwise through a "
                              f"resonance at {_text(pole)}"), lines
            return pole, (f"in the left half-plane: the finer sweep from {window} turns clockwise through a "
                          f"resonance at {_text(pole)}"), lines
        if not shown and sum(found.shows == 0 for found in readings) >= AGREE:
            return None, f"rejected: the finer sweep from {window} shows no resonance", lines

        # narrow around the peak that the sweep shows but cannot decide
        peaks = [found for found in readings if found.inside]
        if not peaks:
            break
        centre = float(np.mean([abs(found.pole.imag) for found in peaks]))
        width = max(abs(found.pole.real) for found in peaks)
        half = min(WIDTHS * width, half / 2)
        if half <= 1e-9 * centre:
            break
    raise MeasureError(f"candidate {_text(candidate)}: {SWEEPS} finer sweeps decide no side of the axis, the "
                       f"last from {window}")


def lightly_damped(pole):
    return abs(pole.imag) > 2 * QUESTIONED_Q * abs(pole.real)


def questioned(pole):
    """A pole that a finer sweep must judge: any right-half-plane pole, and a pair of high Q on either side."""
    return pole.real > 0 or lightly_damped(pole)


def figures(runs, sweep=None):
    """Lines to print for the three AC plots of pz.raw, in the order of NODES. sweep(first, last) runs the
    finer sweep for a candidate and returns its plots; a candidate without it cannot be judged and fails."""
    coarse = responses(runs)
    fits = [fit(frequency, response, node) for (frequency, response), node in zip(coarse, NODES)]
    lines = [line for found in fits for line in describe(found)]
    agreed, lone = network_poles(fits)
    if not agreed:
        raise MeasureError("no pole is placed by two nodes, so the fits do not describe one network")
    for pole, names in lone:
        if pole.real > 0:
            lines.append(f"* right-half-plane pole {_text(pole)} placed at {', '.join(names)} alone, not counted")

    counted, real_parts = [], []
    judged = []   # (candidate, pole that its finer sweep shows or None) in order
    for pole, names in agreed:
        if not questioned(pole):
            real_parts.append(float(pole.real))
            continue
        mirror = [(known, found) for known, found in judged
                  if abs(known.imag) > 0 and abs(np.conj(known) - pole) <= CONFIRM * abs(pole)]
        if mirror:
            # the other pole of a pair goes with it, from the same finer sweep
            known, found = mirror[0]
            found = None if found is None else complex(np.conj(found))
            reason = f"the conjugate of {_text(known)}, " + ("judged with it" if found is not None else
                                                              "rejected with it")
        elif sweep is None:
            raise MeasureError(f"candidate {_text(pole)} needs a finer sweep, and none was given")
        elif lightly_damped(pole):
            found, reason, notes = confirm_pair(pole, sweep)
            lines += notes
        else:
            found, reason = confirm(pole, coarse, sweep)
        judged.append((pole, found))
        kind = "right-half-plane candidate" if pole.real > 0 else "lightly damped pair"
        lines.append(f"* {kind} {_text(pole)}, placed at {', '.join(sorted(names))}: {reason}")
        if found is not None:
            real_parts.append(float(found.real))
            if found.real > 0:
                counted.append(found)
    return lines + [("rhp_poles", len(counted)), ("max_pole_re", max(real_parts))]


def ngspice_sweep(folder, name="run.sp"):
    """sweep(first, last) for figures(): the run's deck again with its three AC sweeps linear between first and
    last, in a folder of its own under the run folder."""
    deck = (folder / name).read_text()
    count = [0]

    def sweep(first, last):
        sweeps = re.findall(r"(?im)^\s*ac\s+dec\b.*$", deck)
        if len(sweeps) != len(NODES):
            raise MeasureError(f"{name} has {len(sweeps)} 'ac dec' lines where the pz deck has {len(NODES)}")
        fine_deck = re.sub(r"(?im)^\s*ac\s+dec\b.*$", f"ac lin {FINE_POINTS} {first:.9g} {last:.9g}", deck)
        fine_deck = re.sub(r"(?im)^(\s*write\s+)pz\.raw\b", r"\1fine.raw", fine_deck)
        # includes relative to the run folder
        fine_deck = re.sub(r"(?im)^(\s*\.include\s+)(?![/\"'])(\S+)", lambda m: f"{m.group(1)}{folder.resolve() / m.group(2)}",
                           fine_deck)
        count[0] += 1
        sub = folder / f"fine{count[0]}"
        sub.mkdir(exist_ok=True)
        # the deck appends its plots, so a raw file left by an earlier run would be read with them
        (sub / "fine.raw").unlink(missing_ok=True)
        run_ngspice(fine_deck, sub)
        return read_raw(sub / "fine.raw")

    return sweep


def main():
    folder = Path(run_folder())
    report(figures(plots("pz.raw", len(NODES)), ngspice_sweep(folder)))


if __name__ == "__main__":
    main()
