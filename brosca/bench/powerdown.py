"""powerdown figures: every sample around a power-down, the wake-up time, and the current asleep."""

import sys

import numpy as np

from brosca.bench.common import FULL_SCALE, TICK, pin_edges, plots, report, strobes
from brosca.bench.stage import held_sample
from brosca.measure import MeasureError, average

# a correct reading is one that the function rows would pass
CORRECT_PCT = 1.0

# one whole frame, so the clock of the flip-flop that watches pd counts whole periods
WINDOW = 16 * TICK

# the wake-up is judged on two frames at least, so a lucky first sample is not enough
MIN_AFTER_WAKE = 2

DECKS = {"powerdown": "powerdown.raw", "powerdown_test": "powerdown_test.raw"}


def one_edge(plot, name, rising):
    found = pin_edges(plot, name)[0 if rising else 1]
    if found.size != 1:
        raise MeasureError(f"expected one {'rising' if rising else 'falling'} edge of {name}, found {found.size}")
    return float(found[0])


def samples(plot):
    """(end time, error in % of full scale, note) of every sample that the next stage takes, in order."""
    rising, falling = strobes(plot)
    found = []
    for end in falling:
        error, vin, sample, ideal = held_sample(plot, rising, end)
        verdict = "correct" if error <= CORRECT_PCT else "WRONG"
        found.append((end, error, f"* p2 falls at {end * 1e6:.3f} us: vin {vin:.4f} V, held {sample:.5f} V, "
                                  f"ideal {ideal:.5f} V, error {error:.3f} % ({verdict})"))
    return found


def wake_time(taken, since):
    """Time from since to the first correct sample after it, with at least MIN_AFTER_WAKE samples after since."""
    after = [(end, error) for end, error, _ in taken if end > since]
    if len(after) < MIN_AFTER_WAKE:
        raise MeasureError(f"{len(after)} samples after {since * 1e6:.3f} us, at least {MIN_AFTER_WAKE} needed")
    correct = [end for end, error in after if error <= CORRECT_PCT]
    if not correct:
        raise MeasureError(f"no correct sample after {since * 1e6:.3f} us")
    return correct[0] - since


def asleep_current(plot, start, stop):
    """Mean current from vdda and vddd over [start, stop] in A, with sleep high throughout."""
    time, sleep = plot.scale.real, plot.get("v(xstage.sleep)")
    inside = (time >= start) & (time <= stop)
    if not inside.any() or sleep[inside].min() < sleep.max() / 2:
        raise MeasureError(f"sleep is not high from {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    return average(time, -plot.get("i(vdda)") - plot.get("i(vddd)"), start, stop)


def figures(plot, deck):
    """Lines to print for either power-down deck."""
    taken = samples(plot)
    lines = [note for _, _, note in taken]
    wrong = sum(error > CORRECT_PCT for _, error, _ in taken)

    pd_fall = one_edge(plot, "v(pdsource)", rising=False)
    if deck == "powerdown":
        lines.append(("wake_us", wake_time(taken, pd_fall) * 1e6))

        # the reference is off from refon's fall to its rise, and each window is the frame before an edge
        reference_off = one_edge(plot, "v(refon)", rising=False)
        reference_on = one_edge(plot, "v(refon)", rising=True)
        if not reference_off < reference_on < pd_fall:
            raise MeasureError("the reference must go off and on again before pd falls")
        on = asleep_current(plot, reference_off - WINDOW, reference_off)
        off = asleep_current(plot, reference_on - WINDOW, reference_on)
        time, out = plot.scale.real, plot.get("v(out)")
        inside = (time >= reference_off - WINDOW) & (time <= reference_on)
        lines += [("idd_pd_ref_on_na", on * 1e9), ("idd_pd_ref_off_na", off * 1e9),
                  ("out_pd_mv", float(np.abs(out[inside]).max()) * 1e3)]
    else:
        # pd falls while reset is held, so the wake-up counts from the release
        release, _ = pin_edges(plot, "v(rstsource)")
        if not release.size or release[-1] < pd_fall:
            raise MeasureError("pd must fall while reset is held, before its last release")
        lines.append(("wake_us", wake_time(taken, float(release[-1])) * 1e6))

    lines.append(("wrong_samples", wrong))
    return lines


def main():
    deck = sys.argv[1] if len(sys.argv) > 1 else "powerdown"
    if deck not in DECKS:
        raise MeasureError(f"unknown deck {deck}; expected one of {', '.join(DECKS)}")
    report(figures(plots(DECKS[deck], 1)[0], deck))


if __name__ == "__main__":
    main()
