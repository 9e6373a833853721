"""step figures: settling error at the end of a real phase 2, and the droop over one, worse of two steps.

Leakage on vm makes the output drift along a straight line once it has settled. We fit that line over the late
part of each stretched phase 2 and extrapolate it back to the nominal end: the distance from the output to the
line there is the settling error, and the slope over one phase 2 is the droop.
"""

import numpy as np

from brosca.bench.common import BEFORE_EDGE, FULL_SCALE, PHASE2, plots, report, strobes
from brosca.measure import MeasureError, settling_error_pct, worst

STEPS = ("vcm to -FS", "vcm to +FS")

# The phase-2 loop crosses over near 0.9 MHz (a 0.18 us time constant), so 5 us after p2 rises the step has
# settled for more than 25 time constants and only the drift is left.
FIT_START = 5e-6
MIN_FIT_SPAN = 2e-6
MIN_FIT_POINTS = 20

# A hundredth of the settling row. Curvature hidden below this moves the extrapolated line by a few
# hundredths of the row at most.
MAX_RESIDUAL_PCT = 1e-3


def drift_line(time, out, start, stop):
    """(slope in V/s, value at stop, largest residual in V) of a straight line fitted to out over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise MeasureError(f"only {np.count_nonzero(inside)} points from {start * 1e6:.3f} us to {stop * 1e6:.3f} us "
                           f"to fit the drift, at least {MIN_FIT_POINTS} needed")
    # time measured from stop keeps the fit well conditioned
    slope, at_stop = np.polyfit(time[inside] - stop, out[inside], 1)
    residual = np.abs(out[inside] - (at_stop + slope * (time[inside] - stop))).max()
    return float(slope), float(at_stop), float(residual)


def step_figures(time, out, start, end):
    """(settling error %, droop %, drift in V/s, settled value, fit residual in V) of one stretched phase 2."""
    if end - start < FIT_START + MIN_FIT_SPAN:
        raise MeasureError(f"phase 2 from {start * 1e6:.3f} us lasts {(end - start) * 1e6:.3f} us, so it is not "
                           f"stretched past {(FIT_START + MIN_FIT_SPAN) * 1e6:.1f} us for the drift fit")
    stop = end - BEFORE_EDGE
    slope, at_stop, residual = drift_line(time, out, start + FIT_START, stop)
    if residual / FULL_SCALE * 100 > MAX_RESIDUAL_PCT:
        raise MeasureError(f"the output from {(start + FIT_START) * 1e6:.3f} us is not a straight line: residual "
                           f"{residual * 1e6:.2f} uV, above {MAX_RESIDUAL_PCT}% of full scale")

    nominal_end = start + PHASE2
    settled = at_stop + slope * (nominal_end - stop)
    error = settling_error_pct(time, out, nominal_end, settled, FULL_SCALE)
    droop = abs(slope) * PHASE2 / FULL_SCALE * 100
    return error, droop, slope, settled, residual


def figures(plot):
    """Lines to print for the transient plot with v(out) and v(p2)."""
    time, out = plot.scale.real, plot.get("v(out)")
    rising, falling = strobes(plot)
    if len(rising) != len(STEPS) or len(falling) != len(STEPS):
        raise MeasureError(f"expected {len(STEPS)} stretched phases 2, found {len(rising)} rising and {len(falling)} falling")

    lines, errors, droops = [], [], []
    for label, start, end in zip(STEPS, rising, falling):
        error, droop, slope, settled, residual = step_figures(time, out, start, end)
        lines.append(f"* {label}: settled {settled:.5f} V at the nominal end, error {error:.2e}%, "
                     f"drift {slope:+.2f} uV/us (fit residual {residual * 1e6:.3f} uV), droop {droop:.5f}%")
        errors.append((error, label))
        droops.append((droop, label))
    lines.append(("settle_err_pct", worst(errors, lowest=False).value))
    lines.append(("droop_pct", worst(droops, lowest=False).value))
    return lines


def main():
    report(figures(plots("step.raw", 1)[0]))


if __name__ == "__main__":
    main()
