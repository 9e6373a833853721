"""Capacitor ratios of the model bench from its four one-point AC runs, and its reading of the transistor stage."""

import math

import numpy as np
import pytest

from brosca.bench import model
from brosca.measure import MeasureError, RawError
from test_bench_scripts import make_plot, write_raw

FREQUENCY = 1e5
CU = 270e-15


def write_runs(folder, cs, cf, coupling, other, skip=()):
    """The four runs of model_ratio.sp for capacitances in units of Cf (cf = 1 normally), vm floating."""
    phase2_total = cs + cf + coupling + other
    hold_total = cs + cf + coupling + other + 0.2  # other switches closed in phase 1
    moved = {"out": (cf + coupling) / phase2_total, "plate": cs / phase2_total,
             "hold_out": coupling / hold_total, "hold_plate": cf / hold_total}
    for name, value in moved.items():
        if name in skip:
            continue
        vectors = {"v(vm)": value}
        if name == "out":
            vectors["i(vunit)"] = -1j * 2 * math.pi * FREQUENCY * CU
        write_raw(folder / f"ratio_{name}.raw", [make_plot([FREQUENCY], vectors, ac=True)])


def test_known_capacitances(tmp_path):
    write_runs(tmp_path, cs=4.0, cf=1.0, coupling=0.0025, other=0.45)
    total, sample, coupling, unit = model.ratios(tmp_path)
    assert total == pytest.approx(5.4525, rel=1e-9)
    assert sample == pytest.approx(4.0, rel=1e-9)
    assert coupling == pytest.approx(0.0025, rel=1e-9)
    assert unit == pytest.approx(CU, rel=1e-9)


def test_without_coupling_the_ratios_are_those_of_phase_2(tmp_path):
    write_runs(tmp_path, cs=4.0, cf=1.0, coupling=0.0, other=0.3)
    total, sample, coupling, _ = model.ratios(tmp_path)
    assert (total, coupling) == (pytest.approx(5.3), 0.0)
    assert sample == pytest.approx(4.0)


def test_swapped_plates_fail(tmp_path):
    # Cs and Cf exchanged: out moves vm four times as far as the plate does
    write_runs(tmp_path, cs=1.0, cf=4.0, coupling=0.0, other=0.3)
    with pytest.raises(MeasureError, match="not a gain-of-4 array"):
        model.ratios(tmp_path)


def test_coupling_far_above_a_switch_fails(tmp_path):
    write_runs(tmp_path, cs=4.0, cf=1.0, coupling=0.2, other=0.3)
    with pytest.raises(MeasureError, match="far more than a switch"):
        model.ratios(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, cs=4.0, cf=1.0, coupling=0.0025, other=0.45, skip=("hold_plate",))
    with pytest.raises(RawError):
        model.ratios(tmp_path)


def stage_plot(frames):
    """Phases 2 of 2.8 us, one each 5 us from 6 us, with out at 0.1 V times its frame's number inside each
    and 9 V outside them."""
    time = np.arange(0, 42e-6, 1e-9)
    p2 = np.zeros_like(time)
    out = np.full_like(time, 9.0)
    for number in range(frames):
        inside = (time >= 6e-6 + 5e-6 * number) & (time < 8.8e-6 + 5e-6 * number)
        p2[inside] = 1.8
        out[inside] = 0.1 * number
    return make_plot(time, {"v(p2)": p2, "v(out)": out})


def test_transistor_levels_read_before_each_edge(tmp_path):
    write_raw(tmp_path / "stage.raw", [stage_plot(len(model.LEVELS))])
    levels = model.transistor_levels(tmp_path)
    assert levels == pytest.approx([0.1 * number for number in range(len(model.LEVELS))])


def test_transistor_levels_need_every_frame(tmp_path):
    write_raw(tmp_path / "stage.raw", [stage_plot(len(model.LEVELS) - 1)])
    with pytest.raises(MeasureError, match="whole phases 2"):
        model.transistor_levels(tmp_path)
