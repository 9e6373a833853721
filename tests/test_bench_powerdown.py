import sys

import numpy as np
import pytest

from brosca.bench import powerdown
from brosca.measure import MeasureError
from test_bench_scripts import FULL_SCALE, figures, grid, make_plot, strobe, write_raw

VREF = 0.8
HIGH = 1.8

# powerdown deck: two frames, power-down with the reference off in its middle, two frames after the wake
ENDS = (15.725e-6, 20.725e-6, 52.6e-6, 57.6e-6)
LEVELS = (0.9, 0.7, 0.75, 0.85)
PD = (18.33e-6, 42.5e-6)
SLEEP = (21.04e-6, 42.9e-6)
REFERENCE_OFF = (31.1e-6, 41.1e-6)
# supply currents asleep, in A
ANALOG_ON, ANALOG_OFF, DIGITAL = 30e-9, 12e-9, 20e-9


def pulse(time, start, stop, high=HIGH):
    return np.where((time >= start) & (time < stop), high, 0.0)


def run(errors_pct, ends=ENDS, levels=LEVELS, sleep=SLEEP, reset_rises=(6e-6,), stop=58.4e-6):
    """A power-down record: each phase 2 is 2.8 us long and its input is set from 3.5 us before it starts."""
    time = grid(stop, 5e-9)
    starts = [end - 2.8e-6 for end in ends]
    changes = np.array(starts) - 3.5e-6
    insource = np.array((VREF,) + tuple(levels))[np.searchsorted(changes, time, side="right")]

    # out is pulled to 0 V asleep, and held takes out's value at each p2 fall
    asleep = pulse(time, *sleep)
    out = np.full_like(time, 1.165)
    held = np.zeros_like(time)
    for start, end, level, error in zip(starts, ends, levels, errors_pct):
        value = 0.0 if sleep[0] <= end < sleep[1] else VREF + 4 * (level - VREF) + error / 100 * FULL_SCALE
        out[(time >= start) & (time <= end)] = value
        held[time >= start] = value
    out[asleep > 0] = 0.0
    reference = HIGH - pulse(time, *REFERENCE_OFF)
    analog = np.where(asleep > 0, np.where(reference > 0, ANALOG_ON, ANALOG_OFF), 9e-6)
    digital = np.where(asleep > 0, DIGITAL, 0.5e-6)
    reset = np.zeros_like(time)
    for index, rise in enumerate(reset_rises):
        fall = reset_rises[index + 1] - 2e-6 if index + 1 < len(reset_rises) else time[-1] + 1
        reset = np.maximum(reset, pulse(time, rise, fall))
    return make_plot(time, {
        "v(out)": out,
        "v(held)": held,
        "v(p2)": strobe(time, list(zip(starts, ends))),
        "v(insource)": insource,
        "v(vref)": VREF,
        "v(pdsource)": pulse(time, *PD),
        "v(rstsource)": reset,
        "v(refon)": reference / HIGH,
        "v(xstage.sleep)": asleep,
        "i(vdda)": -analog,
        "i(vddd)": -digital,
    })


def test_clean_power_down():
    notes, values = figures(powerdown.figures(run((0.2, -0.3, 0.1, 0.25)), "powerdown"))

    assert len(notes) == 4 and all(note.endswith("(correct)") for note in notes)
    assert values["wake_us"] == pytest.approx((ENDS[2] - PD[1]) * 1e6, abs=0.01)
    assert values["idd_pd_ref_on_na"] == pytest.approx((ANALOG_ON + DIGITAL) * 1e9, rel=1e-3)
    assert values["idd_pd_ref_off_na"] == pytest.approx((ANALOG_OFF + DIGITAL) * 1e9, rel=1e-3)
    assert values["out_pd_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["wrong_samples"] == 0


def test_cut_short_sample_is_counted():
    # the sample of the phase 2 that pd arrives in is 17 % of full scale off
    notes, values = figures(powerdown.figures(run((0.2, 17.0, 0.1, 0.25)), "powerdown"))
    assert values["wrong_samples"] == 1
    assert notes[1].endswith("(WRONG)")


def test_wrong_first_sample_after_wake_moves_the_wake_up():
    notes, values = figures(powerdown.figures(run((0.2, -0.3, 1.5, 0.25)), "powerdown"))
    assert values["wake_us"] == pytest.approx((ENDS[3] - PD[1]) * 1e6, abs=0.01)
    assert values["wrong_samples"] == 1


def test_strobe_while_asleep_is_a_wrong_sample():
    ends = ENDS[:2] + (30.725e-6,) + ENDS[2:]
    levels = LEVELS[:2] + (0.8,) + LEVELS[2:]
    plot = run((0.2, -0.3, 0.0, 0.1, 0.25), ends=ends, levels=levels)
    notes, values = figures(powerdown.figures(plot, "powerdown"))
    assert values["wrong_samples"] == 1
    assert notes[2].endswith("(WRONG)")


def test_one_sample_after_wake_is_not_enough():
    with pytest.raises(MeasureError, match="at least 2"):
        powerdown.figures(run((0.2, -0.3, 0.1), ends=ENDS[:3], levels=LEVELS[:3]), "powerdown")


def test_no_correct_sample_after_wake_fails():
    with pytest.raises(MeasureError, match="no correct sample"):
        powerdown.figures(run((0.2, -0.3, 2.0, -3.0)), "powerdown")


def test_current_window_needs_sleep():
    # sleep comes late, so the frame before the reference goes off is not wholly asleep
    with pytest.raises(MeasureError, match="sleep is not high"):
        powerdown.figures(run((0.2, -0.3, 0.1, 0.25), sleep=(28e-6, 42.9e-6)), "powerdown")


def test_reset_wake_counts_from_the_last_release():
    plot = run((0.2, -0.3, 0.1, 0.25), reset_rises=(6e-6, 44e-6))
    _, values = figures(powerdown.figures(plot, "powerdown_test"))
    assert values["wake_us"] == pytest.approx((ENDS[2] - 44e-6) * 1e6, abs=0.01)
    assert values["wrong_samples"] == 0
    assert "idd_pd_ref_on_na" not in values


def test_reset_released_before_pd_falls_fails():
    plot = run((0.2, -0.3, 0.1, 0.25), reset_rises=(6e-6, 40e-6))
    with pytest.raises(MeasureError, match="while reset is held"):
        powerdown.figures(plot, "powerdown_test")


def test_main_reads_the_named_deck(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "powerdown_test.raw", [run((0.2, -0.3, 0.1, 0.25), reset_rises=(6e-6, 44e-6))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["powerdown", "powerdown_test"])
    powerdown.main()
    _, values = figures(capsys.readouterr().out.splitlines())
    assert values["wrong_samples"] == 0


def test_unknown_deck_is_refused(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["powerdown", "nokit"])
    with pytest.raises(MeasureError, match="unknown deck"):
        powerdown.main()
