"""stage figures: worst held error over five input levels from the first strobe after reset, start-up time, hold
time of out, and supply current."""

from brosca.bench.common import FULL_SCALE, GAIN, plots, report, strobes
from brosca.measure import MeasureError, average, first_time_outside, value_at, worst

LEVELS = 5
# held settles within a nanosecond of the p2 edge, once the next stage's gate is off, and then only leaks
HELD_AFTER_EDGE = 10e-9
HOLD_BAND = 0.001 * FULL_SCALE


def held_sample(plot, rising, end):
    """(error in % of full scale, vin, held value, ideal value) of the sample that the next stage takes at the p2
    fall at end. The input is read where that phase 2 starts, because each deck moves it inside a phase 2."""
    time = plot.scale.real
    if not (rising < end).any():
        raise MeasureError(f"phase 2 ending at {end * 1e6:.3f} us starts before the record")
    start = rising[rising < end].max()
    vin, vref = value_at(time, plot.get("v(insource)"), start), value_at(time, plot.get("v(vref)"), end)
    ideal = vref + GAIN * (vin - vref)
    sample = value_at(time, plot.get("v(held)"), end + HELD_AFTER_EDGE)
    return abs(sample - ideal) / FULL_SCALE * 100, vin, sample, ideal


def frames_of(plot):
    """(error in % of full scale, end time, hold time, note) for each phase 2 of the run, in order."""
    time, out = plot.scale.real, plot.get("v(out)")
    rising, falling = strobes(plot)
    found = []
    for end in falling:
        error, vin, sample, ideal = held_sample(plot, rising, end)
        next_rise = rising[rising > end]
        stop = next_rise.min() if next_rise.size else time[-1]

        at_edge = value_at(time, out, end)
        leaves = first_time_outside(time, out, at_edge, HOLD_BAND, end, stop)
        if leaves is None:
            raise MeasureError(f"out stays within {HOLD_BAND * 1e3:.1f} mV of its value at the p2 edge from "
                               f"{end * 1e6:.3f} us to {stop * 1e6:.3f} us")
        hold = leaves - end
        note = (f"* phase 2 ending at {end * 1e6:.3f} us: vin {vin:.4f} V, out {at_edge:.5f} V at the edge, "
                f"held {sample:.5f} V, ideal {ideal:.5f} V, hold {hold * 1e9:.1f} ns")
        found.append((error, end, hold, note))
    return found


def figures(plot):
    """Lines to print for the transient plot of the whole stage."""
    frames = frames_of(plot)
    if len(frames) != LEVELS:
        raise MeasureError(f"expected {LEVELS} phases 2, one a level, found {len(frames)}")
    errors = [(error, end) for error, end, _, _ in frames]

    correct = [end for error, end in errors if error <= 1.0]
    if not correct:
        raise MeasureError("no phase 2 ends with the held output within 1% of full scale")

    hold = min(hold for _, _, hold, _ in frames)

    # the bench's reference current counts with the analog supply
    time, first, last = plot.scale.real, errors[0][1], errors[-1][1]
    analog = average(time, -plot.get("i(vdda)") - plot.get("i(vrefsupply)"), first, last)
    digital = average(time, -plot.get("i(vddd)"), first, last)
    return [note for _, _, _, note in frames] + [
        ("function_err_pct", worst(errors, lowest=False).value),
        ("startup_us", correct[0] * 1e6),
        ("hold_ns", hold * 1e9),
        ("idd_ua", (analog + digital) * 1e6),
        ("idd_analog_ua", analog * 1e6),
        ("idd_digital_ua", digital * 1e6),
    ]


def main():
    report(figures(plots("stage.raw", 1)[0]))


if __name__ == "__main__":
    main()
