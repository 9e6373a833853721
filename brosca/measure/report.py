"""Print measured figures as `name = number` lines."""

import math
import numbers
import re
import sys

_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def emit(name, value, stream=None):
    """Print `name = value` with full precision; nan, inf and non-numbers are refused."""
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"figure name {name!r} must be a letter followed by letters, digits or underscores")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"figure {name} must be a real number, got {value!r}")

    # integers stay integers; everything else prints as the shortest float repr
    if isinstance(value, numbers.Integral):
        text = repr(int(value))
    else:
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {number}, not a finite number")
        text = repr(number)

    print(f"{name} = {text}", file=stream if stream is not None else sys.stdout, flush=True)
    return text
