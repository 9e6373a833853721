"""Static figures of a sampled transfer: best-fit line, nonlinearity and agreement of two transfers."""

import numpy as np

from .errors import MeasureError
from .vectors import paired


def _pairs(x, y, least):
    return paired(x, y, least, "transfer")


def best_line(x, y):
    """(gain, offset) of the least-squares line y = gain x + offset."""
    x, y = _pairs(x, y, 3)
    if np.ptp(x) == 0:
        raise MeasureError("the input does not move, so no line can be fitted")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def nonlinearity_pct(x, y, full_scale):
    """Largest distance of y from its least-squares line in x, as a percentage of full_scale.

    Gain and offset errors are taken out by the line, so only the bow and wiggle of the transfer remain."""
    if not full_scale > 0:
        raise MeasureError(f"full scale must be positive, got {full_scale}")
    gain, offset = best_line(x, y)
    x, y = _pairs(x, y, 3)
    return float(np.max(np.abs(y - (gain * x + offset))) / full_scale * 100.0)


def agreement_pct(first, second, full_scale):
    """Largest |first - second| over matching points, as a percentage of full_scale."""
    if not full_scale > 0:
        raise MeasureError(f"full scale must be positive, got {full_scale}")
    first, second = _pairs(first, second, 1)
    return float(np.max(np.abs(first - second)) / full_scale * 100.0)
