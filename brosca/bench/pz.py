"""pz figures: poles of the phase-2 loop in the right half-plane, and the rightmost real part, in rad/s.

The deck writes three AC sweeps to pz.raw, 1 A of AC into out, then into the OTA's source nodes sa and sb, so
each sweep is that node's driving-point impedance. Poles are fitted to each (brosca.measure.poles); a pole
counts when at least two nodes place it, and a right-half-plane pole that only one node places is printed
with its node and not counted.

A right-half-plane pole that the nodes agree on is a candidate until a finer sweep confirms it: the deck runs
again with FINE_POINTS linear points around the candidate's frequency, each node's coarse and fine points are
fitted together, and the candidate is counted only if those fits again agree on a right-half-plane pole
within CONFIRM of it. Otherwise it is rejected with the reason printed.
"""

import math
import re
from pathlib import Path

import numpy as np

from brosca.bench.common import plots, report, run_folder, run_ngspice
from brosca.measure import MeasureError, find_plot, read_raw
from brosca.measure.poles import describe, fit, network_poles, text

NODES = ("v(out)", "v(xota.sa)", "v(xota.sb)")

# the finer sweep: linear points, and how far a confirmed pole may lie from its candidate
FINE_POINTS = 201
CONFIRM = 0.1


def _text(pole):
    return f"{text(pole)} rad/s"


def fine_window(pole):
    """(first, last) frequency in Hz of the finer sweep around a candidate pole in rad/s.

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
    """(confirmed pole or None, reason) for one candidate; sweep(first, last) gives the fine plots."""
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


def figures(runs, sweep=None):
    """Lines to print for the three AC plots of pz.raw, in the order of NODES. sweep(first, last) runs the
    finer sweep for a candidate and returns its plots; a candidate without it cannot be confirmed and fails."""
    coarse = responses(runs)
    fits = [fit(frequency, response, node) for (frequency, response), node in zip(coarse, NODES)]
    lines = [line for found in fits for line in describe(found)]
    agreed, lone = network_poles(fits)
    if not agreed:
        raise MeasureError("no pole is placed by two nodes, so the fits do not describe one network")
    for pole, names in lone:
        if pole.real > 0:
            lines.append(f"* right-half-plane pole {_text(pole)} placed at {', '.join(names)} alone, not counted")

    counted = []
    judged = []   # (candidate, confirmed pole or None) in order
    for pole, names in agreed:
        if pole.real <= 0:
            continue
        mirror = [(known, found) for known, found in judged
                  if abs(known.imag) > 0 and abs(np.conj(known) - pole) <= CONFIRM * abs(pole)]
        if mirror:
            # the other pole of a pair goes with it, from the same finer sweep
            known, found = mirror[0]
            found = None if found is None else np.conj(found)
            reason = f"the conjugate of {_text(known)}, " + ("confirmed with it" if found is not None else
                                                              "rejected with it")
        elif sweep is None:
            raise MeasureError(f"right-half-plane candidate {_text(pole)} needs a finer sweep, and none was given")
        else:
            found, reason = confirm(pole, coarse, sweep)
        judged.append((pole, found))
        lines.append(f"* right-half-plane candidate {_text(pole)}, placed at {', '.join(sorted(names))}: {reason}")
        if found is not None:
            counted.append(found)
    rightmost = max([float(pole.real) for pole, _ in agreed if pole.real <= 0] + [pole.real for pole in counted])
    return lines + [("rhp_poles", len(counted)), ("max_pole_re", rightmost)]


def ngspice_sweep(folder):
    """sweep(first, last) for figures(): run.sp again with its three AC sweeps linear between first and last,
    in a folder of its own under the run folder."""
    deck = (folder / "run.sp").read_text()
    count = [0]

    def sweep(first, last):
        sweeps = re.findall(r"(?im)^\s*ac\s+dec\b.*$", deck)
        if len(sweeps) != len(NODES):
            raise MeasureError(f"run.sp has {len(sweeps)} 'ac dec' lines where the pz deck has {len(NODES)}")
        fine_deck = re.sub(r"(?im)^\s*ac\s+dec\b.*$", f"ac lin {FINE_POINTS} {first:.9g} {last:.9g}", deck)
        fine_deck = re.sub(r"(?im)^(\s*write\s+)pz\.raw\b", r"\1fine.raw", fine_deck)
        # includes relative to the run folder
        fine_deck = re.sub(r"(?im)^(\s*\.include\s+)(?![/\"'])(\S+)", lambda m: f"{m.group(1)}{folder.resolve() / m.group(2)}",
                           fine_deck)
        count[0] += 1
        sub = folder / f"fine{count[0]}"
        sub.mkdir(exist_ok=True)
        run_ngspice(fine_deck, sub)
        return read_raw(sub / "fine.raw")

    return sweep


def main():
    folder = Path(run_folder())
    report(figures(plots("pz.raw", len(NODES)), ngspice_sweep(folder)))


if __name__ == "__main__":
    main()
