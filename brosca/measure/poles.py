"""Poles of a linear network, fitted to its AC driving-point responses with AAA (Nakatsukasa, Sete and Trefethen)."""

import warnings
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import AAA

from .errors import MeasureError
from .vectors import paired

# fitting in s / 1e6 keeps the barycentric form well scaled over 0.1 Hz to 10 GHz
SCALE = 1e6
# AAA tolerances tried, loose to tight, relative to the largest |Z|: the first that meets ERROR_LIMIT gives the
# fewest poles that describe the data, where tighter fits reach the AC solution's rounding and place poles on it
RUNGS = (1e-6, 1e-7, 1e-8, 1e-9, 1e-10)
MOST_TERMS = 100
# largest pointwise relative error of an accepted fit
ERROR_LIMIT = 1e-4
# a pole counts when its term reaches this many times the fit's error; a weaker one cannot be told from a
# Froissart doublet and is listed as unresolved
RESOLVED = 100
# poles from different fits within this relative distance are one pole, which counts when AGREE fits hold it,
# because a natural frequency of the loop shows at every node of it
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
    # with its mirror image Z(-jw) = conj Z(jw), so the fit is near real and its complex poles come in pairs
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


# A lightly damped resonance, seen in a finer sweep across it. Away from the other poles the driving-point
# response is one pole over a smooth background, Z = (n0 + n1 x + n2 x^2) / (x - q), with x the frequency offset
# from the sweep's centre in half-widths, so the fit is linear in q and the n once it is weighted by the last q
# (Sanathanan and Koerner).
RESONANCE_ITERATIONS = 30
# The turning gives the side of the axis, so the fit needs only to describe the peak well enough to place it.
RESONANCE_ERROR = 0.03
# a resolved resonance turns the response's tangent through most of a turn, counterclockwise for a pole in the
# right half-plane and clockwise for one in the left
DECIDED_TURN = 0.5
# the -3 dB width of a resolved peak spans at least this many points of the sweep
RESOLVED_POINTS = 4


@dataclass
class Resonance:
    """One node's reading of a finer sweep; pole in rad/s, turning in turns, counterclockwise positive."""
    name: str
    pole: complex
    error: float
    turning: float
    inside: bool      # the fitted peak lies in the sweep and is narrower than it
    resolved: bool    # its -3 dB width spans at least RESOLVED_POINTS points of the sweep

    @property
    def shows(self):
        """+1 or -1 for a resolved resonance in the right or left half-plane that the fit and the turning agree
        on, 0 where the sweep shows no resonance, None where it cannot decide."""
        turned = abs(self.turning) >= DECIDED_TURN
        if not self.inside and not turned:
            return 0
        if self.inside and turned and self.resolved and self.error <= RESONANCE_ERROR \
                and np.sign(self.pole.real) == np.sign(self.turning):
            return int(np.sign(self.turning))
        return None


def turning(response):
    """Net turns of the response's tangent along the sweep, counterclockwise positive."""
    step = np.diff(response)
    if np.any(step == 0):
        raise MeasureError("the response repeats a value, so its direction of travel is undefined there")
    return float(np.sum(np.angle(step[1:] / step[:-1])) / (2 * np.pi))


def resonance(frequency, response, name="response"):
    """One node's fit of a finer, linear sweep across a resonance."""
    frequency, response = _check(frequency, response, name)
    omega = 2 * np.pi * frequency
    centre, half = (omega[0] + omega[-1]) / 2, (omega[-1] - omega[0]) / 2
    x = 1j * (omega - centre) / half
    scale = 1 / np.abs(response)

    q = None
    for _ in range(RESONANCE_ITERATIONS):
        weight = scale if q is None else scale / np.abs(x - q)
        matrix = np.column_stack([response, np.ones_like(x), x, x * x]) * weight[:, None]
        solution, *_ = np.linalg.lstsq(matrix, response * x * weight, rcond=None)
        last, q = q, solution[0]
        if last is not None and abs(q - last) <= 1e-12 * max(1.0, abs(q)):
            break
    numerator = solution[1] + solution[2] * x + solution[3] * x * x
    error = float(np.max(np.abs(numerator / (x - q) - response) * scale))

    pole = 1j * centre + half * q
    spacing = np.min(np.diff(omega))
    inside = abs(q.imag) <= 1 and abs(q.real) <= 1
    resolved = 2 * abs(pole.real) >= RESOLVED_POINTS * spacing
    return Resonance(name, complex(pole), error, turning(response), inside, resolved)


def describe_resonance(found):
    """A comment line on one node's reading of a finer sweep."""
    verdict = {1: "right half-plane", -1: "left half-plane", 0: "no resonance", None: "undecided"}[found.shows]
    return (f"* {found.name}: {verdict}, pole {text(found.pole)} rad/s, fit error {found.error:.2g}, "
            f"tangent turns {found.turning:+.2f}")
