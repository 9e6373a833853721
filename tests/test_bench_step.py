import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from brosca.bench import step
from brosca.measure import MeasureError, RawError, VectorNotFound
from test_bench_scripts import FIGURE, FULL_SCALE, PHASE2, ROOT, TICK, figures, grid, make_plot, run_main, strobe, write_raw

# two stretched phases 2, each a first-order step from vcm plus a straight leakage drift
TIME = grid(33e-6, 1e-9)
WINDOWS = ((2e-6, 14.8e-6), (18e-6, 30.8e-6))
START = 1.15
TARGETS = (0.4, 1.2)


def step_run(errors_pct, drifts, windows=WINDOWS, tail=None):
    """out settles from START towards each target, leaving errors_pct of full scale after 9 ticks, while the
    settled value moves at drifts (V/s). tail adds (amplitude, time constant) of a slow second exponential."""
    out = np.full_like(TIME, START)
    for (rise, fall), target, error, drift in zip(windows, TARGETS, errors_pct, drifts):
        amplitude = target - START
        tau = PHASE2 / math.log(abs(amplitude) * 100 / (FULL_SCALE * error))
        inside = (TIME >= rise) & (TIME <= fall)
        elapsed = TIME[inside] - rise
        out[inside] = target - amplitude * np.exp(-elapsed / tau) + drift * elapsed
        if tail:
            out[inside] += tail[0] * np.exp(-elapsed / tail[1])
        out[TIME > fall] = out[inside][-1]
    return make_plot(TIME, {"v(out)": out, "v(p2)": strobe(TIME, windows)})


@pytest.mark.parametrize("errors, drifts", [
    ((0.02, 0.05), (21.0, 12.0)),
    ((0.05, 0.02), (-12.0, -21.0)),
    ((0.001, 0.004), (40.0, -8.0)),
])
def test_step_settling_apart_from_the_drift(errors, drifts):
    notes, values = figures(step.figures(step_run(errors, drifts)))
    assert len(notes) == 2
    assert values["settle_err_pct"] == pytest.approx(max(errors), rel=1e-2)
    droops = [abs(drift) * PHASE2 / FULL_SCALE * 100 for drift in drifts]
    assert values["droop_pct"] == pytest.approx(max(droops), rel=1e-2)


def test_step_each_figure_takes_its_own_worst_step():
    notes, values = figures(step.figures(step_run((0.05, 0.01), (5.0, 30.0))))
    assert values["settle_err_pct"] == pytest.approx(0.05, rel=1e-2)
    assert values["droop_pct"] == pytest.approx(30.0 * PHASE2 / FULL_SCALE * 100, rel=1e-2)
    assert notes[0].startswith("* vcm to -FS: settled 0.40")
    drifts = [float(re.search(r"drift (\S+) uV/us", note).group(1)) for note in notes]
    assert drifts == pytest.approx([5.0, 30.0], rel=1e-2)


def test_step_drift_is_not_read_as_settling():
    # With a settled step the figure is the residue of the fit alone, whatever the drift over the stretch.
    _, values = figures(step.figures(step_run((1e-7, 1e-7), (60.0, -60.0))))
    assert values["settle_err_pct"] < 1e-4
    assert values["droop_pct"] == pytest.approx(60.0 * PHASE2 / FULL_SCALE * 100, rel=1e-3)


def test_step_slow_tail_in_the_fit_window_fails():
    with pytest.raises(MeasureError, match="not a straight line"):
        step.figures(step_run((0.02, 0.02), (20.0, 20.0), tail=(1e-3, 3e-6)))


def test_step_main_reads_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "step.raw", [step_run((0.03, 0.01), (20.0, 10.0))])
    notes, values = figures(run_main(step, tmp_path, monkeypatch, capsys))
    assert len(notes) == 2
    assert values["settle_err_pct"] == pytest.approx(0.03, rel=1e-2)
    assert values["droop_pct"] == pytest.approx(20.0 * PHASE2 / FULL_SCALE * 100, rel=1e-2)


@pytest.mark.parametrize("windows, message", [
    (WINDOWS[:1], "expected 2 stretched phases 2"),
    (WINDOWS + ((31e-6, 32e-6),), "expected 2 stretched phases 2"),
    (((2e-6, 2e-6 + 10 * TICK), WINDOWS[1]), "not stretched"),
    (((2e-6, 8e-6), WINDOWS[1]), "not stretched"),
])
def test_step_refuses_wrong_windows(windows, message):
    with pytest.raises(MeasureError, match=message):
        step.figures(step_run((0.02, 0.05), (20.0, 20.0), windows=windows))


def test_step_refuses_missing_or_flat_strobe():
    plot = step_run((0.02, 0.05), (20.0, 20.0))
    plot.vectors["v(p2)"] = np.zeros_like(TIME)
    with pytest.raises(RawError, match="never rises"):
        step.figures(plot)
    del plot.vectors["v(p2)"]
    with pytest.raises(VectorNotFound):
        step.figures(plot)


def test_step_refuses_a_sparse_record():
    plot = step_run((0.02, 0.05), (20.0, 20.0))
    keep = np.arange(TIME.size) % 500 == 0
    sparse = make_plot(TIME[keep], {name: plot.get(name)[keep] for name in ("v(out)", "v(p2)")})
    with pytest.raises(MeasureError, match="points from"):
        step.figures(sparse)


@pytest.mark.parametrize("content", [None, b"", b"Title: step\nPlotname: Transient Analysis\nFlags: real\n"],
                         ids=["missing", "empty", "truncated"])
def test_step_script_fails_on_bad_input(content, tmp_path):
    if content is not None:
        (tmp_path / "step.raw").write_bytes(content)
    done = subprocess.run([sys.executable, "-m", "brosca.bench.step"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0
    assert not any(FIGURE.match(line) for line in done.stdout.splitlines())
