"""Figures from transient records: values, averages, settling and edges."""

import numpy as np

from .errors import MeasureError


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a record needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds non-finite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time must be non-decreasing and span a non-zero interval")
    return t, v


def _inside(t, time, what):
    if not np.isfinite(time) or time < t[0] or time > t[-1]:
        raise MeasureError(f"{what} {time:.6g} s is outside the record ({t[0]:.6g} s to {t[-1]:.6g} s)")


def _window(t, v, t0, t1):
    """(times, values) of the record from t0 to t1, both ends interpolated."""
    interior = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[interior], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[interior], [np.interp(t1, t, v)]))
    return times, values


def value_at(t, v, time):
    """Return v at `time`, linearly interpolated."""
    t, v = _record(t, v)
    _inside(t, time, "time")
    return float(np.interp(time, t, v))


def average(t, v, t0, t1):
    """Return the trapezoid mean of v over [t0, t1]."""
    t, v = _record(t, v)
    if not t1 > t0:
        raise MeasureError(f"averaging window [{t0:.6g}, {t1:.6g}] s is empty")
    _inside(t, t0, "window start")
    _inside(t, t1, "window end")
    times, values = _window(t, v, t0, t1)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2.0)
    return float(area / (t1 - t0))


def settling_error_pct(t, v, t_end, target, full_scale):
    """Return |v(t_end) - target| as a percentage of full_scale."""
    if not full_scale > 0:
        raise MeasureError(f"full scale must be positive, got {full_scale}")
    return abs(value_at(t, v, t_end) - target) / full_scale * 100.0


def first_time_within(t, v, target, band, t_start):
    """Return the first time after t_start from which v stays within target +- band to the end."""
    t, v = _record(t, v)
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band}")
    _inside(t, t_start, "start time")

    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[later]))
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(
            f"v ends at {values[-1]:.6g}, outside {target:.6g} +- {band:.6g},"
            " so it never settles in the record"
        )
    if not outside.any():
        return float(t_start)

    # enter the band between the last outside point and the next one
    last = int(np.nonzero(outside)[0][-1])
    edge = target + band if values[last] > target else target - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def first_time_outside(t, v, target, band, t_start, t_stop):
    """Return the first time in [t_start, t_stop] at which v leaves target +- band, or None where it stays
    inside to t_stop."""
    t, v = _record(t, v)
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band}")
    _inside(t, t_start, "start time")
    _inside(t, t_stop, "stop time")

    times, values = _window(t, v, t_start, t_stop)
    outside = np.abs(values - target) > band
    if not outside.any():
        return None
    first = int(np.argmax(outside))
    if first == 0:
        return float(t_start)

    # leave the band between the last inside point and the first outside one
    edge = target + band if values[first] > target else target - band
    fraction = (edge - values[first - 1]) / (values[first] - values[first - 1])
    return float(times[first - 1] + fraction * (times[first] - times[first - 1]))


def edges(t, v, threshold, rising=True):
    """Return the interpolated times where v crosses threshold (rising or falling) as an array.

    A sample exactly at the threshold counts as above it.
    """
    t, v = _record(t, v)
    above = v >= threshold
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])
