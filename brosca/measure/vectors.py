"""Checks shared by the measurements that take sampled vectors."""

import numpy as np

from .errors import MeasureError


def paired(x, y, least, what, y_type=float):
    """x and y as 1-D arrays of one length with at least `least` points, all finite; anything else raises.

    x is real; y is of y_type (float for a transfer, complex for a frequency response). what names the data
    in the messages.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=y_type)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{what}: input and output must be 1-D arrays of one length, got {x.shape} and {y.shape}")
    if x.size < least:
        raise MeasureError(f"{what}: at least {least} points are needed, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what} holds non-finite values")
    return x, y
