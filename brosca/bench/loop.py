"""loop figures: phase margin of the gain-of-4 loop, the phase-1 follower with and without the next stage, and the
test-mode follower."""

from brosca.bench.common import plots, report
from brosca.measure import (MeasureError, current_injection_ratio, double_injection_loop_gain, phase_margin,
                            voltage_injection_ratio)

STATES = ("pm_deg", "pm_follower_deg", "pm_test_deg", "pm_follower_open_deg")


def loop_gain(voltage_run, current_run):
    tv = voltage_injection_ratio(voltage_run.get("v(vm)"), voltage_run.get("v(vmota)"))
    ti = current_injection_ratio(current_run.get("i(vinj)"))
    return voltage_run.scale.real, double_injection_loop_gain(tv, ti)


def figures(runs):
    """Lines to print for the AC plots, voltage then current injection for each of STATES."""
    if len(runs) != 2 * len(STATES):
        raise MeasureError(f"expected {2 * len(STATES)} AC plots, found {len(runs)}")
    lines = []
    for index, name in enumerate(STATES):
        frequency, gain = loop_gain(runs[2 * index], runs[2 * index + 1])
        margin, crossover = phase_margin(frequency, gain)
        lines.append(f"* {name}: crossover {crossover / 1e6:.3f} MHz")
        lines.append((name, margin))
    return lines


def main():
    report(figures(plots("loop.raw", 2 * len(STATES))))


if __name__ == "__main__":
    main()
