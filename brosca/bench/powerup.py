"""powerup figure: time from the supply ramp until the test bus holds vcm."""

from brosca.bench.common import FULL_SCALE, plots, report
from brosca.measure import first_time_within

# Within 1% of full scale of vcm, which a few millivolts of offset leave room for.
BAND = 0.01 * FULL_SCALE


def figures(plot):
    """Lines to print for the transient plot with v(bus) and v(vcm)."""
    time, bus, vcm = plot.scale.real, plot.get("v(bus)"), plot.get("v(vcm)")
    return [("startup_test_us", first_time_within(time, bus - vcm, 0.0, BAND, time[0]) * 1e6)]


def main():
    report(figures(plots("powerup.raw", 1)[0]))


if __name__ == "__main__":
    main()
