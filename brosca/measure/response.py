"""Figures from AC responses: DC gain, unity-gain frequency, phase margin, loop gain."""

import numpy as np

from .errors import MeasureError


def _response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or h.shape != freq.shape:
        raise MeasureError(
            f"frequency and response must be 1-D arrays of one length, got {freq.shape} and {h.shape}"
        )
    if freq.size < 2:
        raise MeasureError("a response needs at least two frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("frequency or response holds non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    return freq, h


def _fall_through_one(freq, magnitude, what):
    """Locate the first point where magnitude falls through 1.

    Returns (index, weight, frequency): the crossing lies between index - 1 and index,
    at weight (0..1) of that step in log frequency.
    """
    if magnitude[0] <= 1.0:
        raise MeasureError(
            f"|{what}| is {magnitude[0]:.6g} at the lowest frequency {freq[0]:.6g} Hz, not above 1"
        )
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError(
            f"|{what}| never falls to 1 up to {freq[-1]:.6g} Hz (last value {magnitude[-1]:.6g})"
        )
    index = int(below[0])

    # straight line in log-log between the two points
    log_before = np.log(magnitude[index - 1])
    log_after = np.log(max(magnitude[index], np.finfo(float).tiny))
    weight = log_before / (log_before - log_after)
    log_freq = np.log(freq[index - 1]) + weight * (np.log(freq[index]) - np.log(freq[index - 1]))
    return index, weight, float(np.exp(log_freq))


def dc_gain_db(freq, h):
    """Return 20 log10 |h| at the lowest frequency."""
    freq, h = _response(freq, h)
    magnitude = abs(h[0])
    if magnitude == 0:
        raise MeasureError("response is zero at the lowest frequency")
    return float(20.0 * np.log10(magnitude))


def unity_gain_frequency(freq, h):
    """Return the first frequency where |h| falls through 1, interpolated in log-log."""
    freq, h = _response(freq, h)
    return _fall_through_one(freq, np.abs(h), "h")[2]


def phase_margin(freq, loop_gain):
    """Return (pm_deg, crossover_hz) of a negative-feedback loop.

    loop_gain is the return ratio T (closed loop ~ 1/(1 + T)), so T must be positive real
    at the lowest frequency. We refuse a start phase beyond +-90 degrees because that is
    what an inverted T (or a sweep that starts above the first pole) looks like.
    The phase is unwrapped from the lowest frequency, so a loop whose phase passes
    -180 degrees before the crossover gives a negative margin. The sweep needs enough
    points that the phase moves less than 180 degrees between neighbours.
    """
    freq, loop_gain = _response(freq, loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    start_deg = np.degrees(phase[0])
    if abs(start_deg) >= 90.0:
        raise MeasureError(
            f"loop gain has phase {start_deg:.1f} deg at {freq[0]:.6g} Hz; T must be positive real at low"
            " frequency (inverted sign, or the sweep starts above the first pole)"
        )
    index, weight, crossover = _fall_through_one(freq, np.abs(loop_gain), "T")
    phase_deg = np.degrees(phase[index - 1] + weight * (phase[index] - phase[index - 1]))
    return float(180.0 + phase_deg), crossover


def voltage_injection_ratio(v_x, v_y):
    """Tv = -v(x)/v(y) from the voltage-injection run (see double_injection_loop_gain)."""
    v_x = np.asarray(v_x, dtype=complex)
    v_y = np.asarray(v_y, dtype=complex)
    if np.any(v_y == 0):
        raise MeasureError("v(y) is zero at some frequency, so Tv is undefined")
    return -v_x / v_y


def current_injection_ratio(i_vinj, i_injected=1.0):
    """Ti from the current-injection run (see double_injection_loop_gain).

    i_vinj is ngspice's i(vinj) and i_injected the AC current of iinj (1 A by default).
    """
    i_vinj = np.asarray(i_vinj, dtype=complex)
    if np.any(i_vinj == 0):
        raise MeasureError("i(vinj) is zero at some frequency, so Ti is undefined")
    return -(i_vinj + i_injected) / i_vinj


def double_injection_loop_gain(tv, ti):
    """Combine voltage and current injection ratios into the loop gain.

    T = (Tv Ti - 1) / (Tv + Ti + 2), after Middlebrook. The combination is exact for a
    loop broken at a single point, whatever the impedances on both sides of the break.

    The deck breaks the loop with a 0 V source between the return side x (where the
    signal comes back around the loop) and the forward side y (which drives the rest of
    the loop), and injects current into x:

        vinj y x dc 0 ac {vac}
        iinj 0 x dc 0 ac {iac}

    Two AC runs are needed. In the voltage run (vac = 1, iac = 0) the ratio is
    Tv = -v(x)/v(y). In the current run (vac = 0, iac = 1) ngspice reports i(vinj) as
    the current entering the + terminal, so it flows from y through vinj to x. The
    current leaving the break into the forward side is then i_f = -i(vinj), and the
    current arriving from the return side is i_r = i_f - iinj. The ratio is
    Ti = -i_r/i_f = -(i(vinj) + iinj)/i(vinj).

    With these signs Tv, Ti and T are all positive at low frequency for a loop with
    negative feedback. voltage_injection_ratio and current_injection_ratio compute Tv
    and Ti from the raw vectors.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"Tv and Ti differ in shape: {tv.shape} and {ti.shape}")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1.0) / denominator


def count_rhp(values):
    """Return how many poles have a positive real part."""
    poles = np.asarray(list(values), dtype=complex)
    if not np.all(np.isfinite(poles)):
        raise MeasureError("pole list holds non-finite values")
    return int(np.count_nonzero(poles.real > 0))
