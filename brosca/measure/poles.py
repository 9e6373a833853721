"""Poles of a linear network, fitted to its AC driving-point responses.

ngspice's .pz gives no usable pole list on the phase-2 loop (design notes). The driving-point impedance
Z(s) = V/I of a node has the network's natural frequencies as its poles, save those that the node cannot see.
Each response is fitted with a rational function by the AAA algorithm (Nakatsukasa, Sete and Trefethen, "The
AAA algorithm for rational approximation"), and the fit's poles are read as the network's.

A fit is trusted where it has data and where it reproduces that data:
- the response and its mirror image Z(-jw) = conj Z(jw) are fitted together, so that the fit comes close
  to a real rational function, as the network's impedance is, and its complex poles to conjugate pairs;
- the tolerances of RUNGS are tried from loose to tight, and the first fit whose largest pointwise relative
  error is under ERROR_LIMIT is taken: the fewest poles that describe the data. Tighter fits reach the
  rounding of the AC solution and place poles on it. If no rung meets the limit, the fit is refused;
- a pole counts only inside the swept band, 2 pi f_first <= |p| <= 2 pi f_last;
- a pole counts only if its own term, r / (jw - p), reaches RESOLVED times the fit's error somewhere in the
  band, of either sign of w, relative to |Z|. A pole with a smaller term is one the data cannot tell from rounding (a Froissart
  doublet), and is listed as unresolved, never moved or counted;
- a pole of the network counts when the fits of at least AGREE nodes place it within SAME of each other. A
  natural frequency of a loop shows at every node of the loop, save an exact cancellation; a pole that one
  fit alone places is listed with its node and not counted.
"""

import warnings
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import AAA

from .errors import MeasureError
from .vectors import paired

# fitting in s / 1e6 keeps the barycentric form well scaled over 0.1 Hz to 10 GHz
SCALE = 1e6
# AAA tolerances tried, loose to tight, relative to the largest |Z|
RUNGS = (1e-6, 1e-7, 1e-8, 1e-9, 1e-10)
MOST_TERMS = 100
# largest pointwise relative error of an accepted fit
ERROR_LIMIT = 1e-4
# a pole counts when its term reaches this many times the fit's error
RESOLVED = 100
# poles from different fits within this relative distance are one pole, which counts when AGREE fits hold it
SAME = 0.02
AGREE = 2
FEWEST_POINTS = 20


@dataclass
class Fit:
    """One response's accepted fit; poles in rad/s."""
    name: str
    rtol: float
    terms: int
    error: float
    poles: np.ndarray        # in the band and resolved
    unresolved: np.ndarray   # in the band, too weak for the data to tell


def _check(frequency, response, name):
    frequency, response = paired(frequency, response, FEWEST_POINTS, name, complex)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(response == 0):
        raise MeasureError(f"{name}: the response is zero at some frequency, so its relative error is undefined")
    return frequency, response


def _aaa(points, values, rtol):
    with warnings.catch_warnings():
        # AAA warns when it stops at MOST_TERMS; the term count says so as well
        warnings.simplefilter("ignore", RuntimeWarning)
        return AAA(points, values, rtol=rtol, max_terms=MOST_TERMS)


def _by_size(poles):
    return poles[np.argsort(np.abs(poles), kind="stable")]


def fit(frequency, response, name="response"):
    """The accepted fit of one driving-point response; a response that no rung fits raises."""
    frequency, response = _check(frequency, response, name)
    s = 2j * np.pi * frequency / SCALE
    points = np.concatenate([s, s.conj()])
    values = np.concatenate([response, response.conj()])

    tried = []
    chosen = None
    for rtol in RUNGS:
        approximant = _aaa(points, values, rtol)
        terms = len(approximant.support_points)
        error = float(np.max(np.abs(approximant(s) - response) / np.abs(response)))
        tried.append(f"rtol {rtol:g}: {terms} terms, error {error:.2g}")
        if terms >= MOST_TERMS:
            # the tolerance was not reached, and a tighter one will not be either
            break
        if error <= ERROR_LIMIT:
            chosen = (rtol, approximant, error)
            break
    if chosen is None:
        raise MeasureError(f"{name}: no fit meets the error limit of {ERROR_LIMIT:g} ({'; '.join(tried)})")

    rtol, approximant, error = chosen
    poles, residues = approximant.poles(), approximant.residues()
    omega = 2 * np.pi * frequency
    band = (np.abs(poles) * SCALE >= omega[0]) & (np.abs(poles) * SCALE <= omega[-1])
    # over both signs of frequency, so that a pole below the real axis is weighed where it acts
    weight = np.array([np.max(np.abs(residue / (points - pole)) / np.abs(values))
                       for pole, residue in zip(poles, residues)])
    resolved = weight >= RESOLVED * error
    found = Fit(name, rtol, len(approximant.support_points), error,
                _by_size(poles[band & resolved] * SCALE), _by_size(poles[band & ~resolved] * SCALE))
    if not found.poles.size:
        raise MeasureError(f"{name}: the fit resolves no pole in the band, so it says nothing of the network")
    return found


def grouped(fits):
    """Every resolved pole of the fits, as (pole, names of the fits that hold it).

    Poles of one fit are never merged with each other; a pole of another fit within SAME of a listed pole is
    the same pole. The listed value is the first fit's.
    """
    listed = []
    for found in fits:
        for pole in found.poles:
            for index, (known, names) in enumerate(listed):
                if found.name not in names and abs(pole - known) <= SAME * max(abs(pole), abs(known)):
                    listed[index] = (known, names | {found.name})
                    break
            else:
                listed.append((pole, {found.name}))
    return listed


def network_poles(fits):
    """(agreed, lone): poles that AGREE or more fits hold, and those that fewer hold, each with its nodes."""
    if len(fits) < AGREE:
        raise MeasureError(f"{len(fits)} fits cannot agree; at least {AGREE} nodes are needed")
    listed = grouped(fits)
    agreed = [(pole, names) for pole, names in listed if len(names) >= AGREE]
    lone = [(pole, names) for pole, names in listed if len(names) < AGREE]
    return agreed, lone


def text(pole):
    """A pole as printed in the logs, in rad/s."""
    return f"{pole.real:.4g}{pole.imag:+.4g}j"


def describe(found):
    """Comment lines on one fit, for the run's log."""
    lines = [f"* {found.name}: AAA rtol {found.rtol:g}, {found.terms} terms, largest relative error "
             f"{found.error:.2g}; {found.poles.size} poles resolved in the band, {found.unresolved.size} unresolved"]
    lines.append("*   resolved (rad/s): " + ", ".join(text(pole) for pole in found.poles))
    if found.unresolved.size:
        lines.append("*   unresolved, not counted (rad/s): "
                     + ", ".join(text(pole) for pole in found.unresolved))
    return lines
