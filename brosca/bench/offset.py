"""offset figures: bus reading in test mode against vcm, and its difference from the gain-loop offset."""

from brosca.bench.common import BEFORE_EDGE, TICK, plots, report, strobes
from brosca.measure import MeasureError, value_at

# The bus is read half a microsecond before the frame that leaves test mode.
BUS_READ = 6 * TICK + 0.5e-6


def figures(plot):
    """Lines to print for the transient plot with v(bus), v(vcm), v(xstage.vm) and v(p2)."""
    time = plot.scale.real
    rising, falling = strobes(plot)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"expected one gain frame, found {len(rising)} rising and {len(falling)} falling p2 edges")

    read = rising[0] - BUS_READ
    bus = value_at(time, plot.get("v(bus)"), read) - value_at(time, plot.get("v(vcm)"), read)
    end = falling[0] - BEFORE_EDGE
    loop = value_at(time, plot.get("v(xstage.vm)"), end) - value_at(time, plot.get("v(vcm)"), end)
    return [
        f"* bus reading {bus * 1e3:.4f} mV at {read * 1e6:.3f} us, gain-loop offset {loop * 1e3:.4f} mV",
        ("offset_mv", bus * 1e3),
        ("offset_diff_mv", abs(bus - loop) * 1e3),
    ]


def main():
    report(figures(plots("offset.raw", 1)[0]))


if __name__ == "__main__":
    main()
