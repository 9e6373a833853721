"""step figures: error at the nominal end of phase 2 against the settled value, worse of two steps.

The settled value is read at the end of the stretched phase 2, so the figure also holds the drift from
leakage on vm over the stretch (about 12 uV/us at tt, 21 uV/us at ss_hot), and errs high by that much.
"""

from brosca.bench.common import BEFORE_EDGE, FULL_SCALE, PHASE2, plots, report, strobes
from brosca.measure import MeasureError, settling_error_pct, value_at, worst

STEPS = ("vcm to -FS", "vcm to +FS")


def figures(plot):
    """Lines to print for the transient plot with v(out) and v(p2)."""
    time, out = plot.scale.real, plot.get("v(out)")
    rising, falling = strobes(plot)
    if len(rising) != len(STEPS) or len(falling) != len(STEPS):
        raise MeasureError(f"expected {len(STEPS)} stretched phases 2, found {len(rising)} rising and {len(falling)} falling")

    lines, errors = [], []
    for label, start, end in zip(STEPS, rising, falling):
        if end - start < 2 * PHASE2:
            raise MeasureError(f"phase 2 from {start * 1e6:.3f} us is not stretched")
        settled = value_at(time, out, end - BEFORE_EDGE)
        error = settling_error_pct(time, out, start + PHASE2, settled, FULL_SCALE)
        lines.append(f"* {label}: settled {settled:.5f} V, error {error:.4f}% at the nominal end")
        errors.append((error, label))
    lines.append(("settle_err_pct", worst(errors, lowest=False).value))
    return lines


def main():
    report(figures(plots("step.raw", 1)[0]))


if __name__ == "__main__":
    main()
