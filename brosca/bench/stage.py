"""stage figures: worst settled error over five input levels, start-up time, and supply current."""

from brosca.bench.common import BEFORE_EDGE, FULL_SCALE, GAIN, plots, report, strobes
from brosca.measure import MeasureError, average, value_at, worst

LEVELS = 5


def frame_errors(plot):
    """(error in % of full scale, end time, note) for each phase 2 of the run, in order."""
    time, out = plot.scale.real, plot.get("v(out)")
    rising, falling = strobes(plot)
    found = []
    for end in falling:
        if not (rising < end).any():
            raise MeasureError(f"phase 2 ending at {end * 1e6:.3f} us starts before the record")
        start = rising[rising < end].max()
        vin, vref = value_at(time, plot.get("v(insource)"), start), value_at(time, plot.get("v(vref)"), end)
        ideal = vref + GAIN * (vin - vref)
        sample = value_at(time, out, end - BEFORE_EDGE)
        note = f"* phase 2 ending at {end * 1e6:.3f} us: vin {vin:.4f} V, out {sample:.5f} V, ideal {ideal:.5f} V"
        found.append((abs(sample - ideal) / FULL_SCALE * 100, end, note))
    return found


def figures(plot):
    """Lines to print for the transient plot of the whole stage."""
    frames = frame_errors(plot)
    if len(frames) != LEVELS + 1:
        raise MeasureError(f"expected {LEVELS + 1} phases 2 (a warm-up and {LEVELS} levels), found {len(frames)}")
    errors = [(error, end) for error, end, _ in frames]

    correct = [end for error, end in errors if error <= 1.0]
    if not correct:
        raise MeasureError("no phase 2 ends with the output within 1% of full scale")

    time, first, last = plot.scale.real, errors[0][1], errors[-1][1]
    analog = average(time, -plot.get("i(vdda)"), first, last)
    digital = average(time, -plot.get("i(vddd)"), first, last)
    return [note for _, _, note in frames] + [
        ("function_err_pct", worst(errors[1:], lowest=False).value),
        ("startup_us", correct[0] * 1e6),
        ("idd_ua", (analog + digital) * 1e6),
        ("idd_analog_ua", analog * 1e6),
        ("idd_digital_ua", digital * 1e6),
    ]


def main():
    report(figures(plots("stage.raw", 1)[0]))


if __name__ == "__main__":
    main()
