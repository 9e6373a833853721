import math

import numpy as np
import pytest

from brosca.measure import (MeasureError, average, edges, first_time_outside, first_time_within, settling_error_pct,
                            value_at)

TAU = 2e-9
STEP_AT = 1e-9
STEP = 0.8
FULL_SCALE = 1.6


def first_order_step(amplitude, points=20001, stop=40e-9):
    t = np.linspace(0.0, stop, points)
    v = np.where(t > STEP_AT, amplitude * -np.expm1(-(t - STEP_AT) / TAU), 0.0)
    return t, v


# first-order step

@pytest.mark.parametrize("amplitude", [STEP, -STEP])
def test_settling_error_of_first_order_step(amplitude):
    t, v = first_order_step(amplitude)
    t_end = 15e-9  # a sample point, so no interpolation error
    assert t_end in t
    expected = 100.0 * STEP * math.exp(-(t_end - STEP_AT) / TAU) / FULL_SCALE
    assert settling_error_pct(t, v, t_end, amplitude, FULL_SCALE) == pytest.approx(expected, rel=1e-9)


def test_settling_error_between_samples():
    t, v = first_order_step(STEP)
    t_end = 15.0007e-9
    expected = 100.0 * STEP * math.exp(-(t_end - STEP_AT) / TAU) / FULL_SCALE
    assert settling_error_pct(t, v, t_end, STEP, FULL_SCALE) == pytest.approx(expected, rel=1e-5)


def test_inverted_step_against_the_wrong_target():
    t, v = first_order_step(-STEP)
    error = settling_error_pct(t, v, 15e-9, STEP, FULL_SCALE)
    assert error == pytest.approx(100.0 * (2 * STEP - STEP * math.exp(-7)) / FULL_SCALE, rel=1e-9)


@pytest.mark.parametrize("amplitude", [STEP, -STEP])
def test_first_time_within_band(amplitude):
    t, v = first_order_step(amplitude)
    band = 0.001 * FULL_SCALE
    expected = STEP_AT + TAU * math.log(STEP / band)
    found = first_time_within(t, v, amplitude, band, 0.0)
    assert found == pytest.approx(expected, abs=1e-13)


def test_first_time_within_ignores_earlier_visits():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.where(t < 2, 1.0, np.where(t < 4, 3.0, 1.0))
    # inside the band at the start, out of it from 2 to 4, back in at 4
    assert first_time_within(t, v, 1.0, 0.1, 0.0) == pytest.approx(3.99 + 0.01 * 1.9 / 2.0)
    assert first_time_within(t, v, 1.0, 0.1, 5.0) == 5.0


def test_first_time_within_fails_when_never_settled():
    t, v = first_order_step(STEP, stop=5e-9, points=501)
    with pytest.raises(MeasureError, match="never settles"):
        first_time_within(t, v, STEP, 0.001, 0.0)


def test_first_time_outside_band():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.where(t < 3, 1.0, 1.0 + (t - 3))
    # leaves 1 +- 0.25 at t = 3.25, between samples
    assert first_time_outside(t, v, 1.0, 0.25, 0.0, 10.0) == pytest.approx(3.25)
    assert first_time_outside(t, v, 1.0, 0.25, 5.0, 10.0) == 5.0
    assert first_time_outside(t, v, 1.0, 0.25, 0.0, 3.2) is None


def test_first_time_outside_needs_its_window_in_the_record():
    t = np.linspace(0.0, 10.0, 101)
    with pytest.raises(MeasureError, match="stop time"):
        first_time_outside(t, t, 0.0, 0.1, 0.0, 11.0)


def test_settling_needs_positive_full_scale():
    t, v = first_order_step(STEP)
    with pytest.raises(MeasureError):
        settling_error_pct(t, v, 15e-9, STEP, 0.0)


# values and averages

def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert value_at(t, v, 0.5) == 1.0
    assert value_at(t, v, 2.0) == 0.0
    assert value_at(t, v, 3.0) == -2.0
    for time in (-1e-12, 3.0001, float("nan")):
        with pytest.raises(MeasureError, match="outside the record"):
            value_at(t, v, time)


def test_average_of_ramp_and_sine():
    t = np.linspace(0.0, 1.0, 101)
    assert average(t, 2 * t + 1, 0.123, 0.777) == pytest.approx(2 * 0.45 + 1, rel=1e-12)

    t = np.linspace(0.0, 2e-6, 4001)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * 1e6 * t)
    assert average(t, v, 0.25e-6, 1.25e-6) == pytest.approx(0.9, abs=1e-6)
    assert average(t, v, 0.0, 0.5e-6) == pytest.approx(0.9 + 0.6 / np.pi, rel=1e-5)


def test_average_window_checks():
    t = np.linspace(0.0, 1.0, 11)
    v = np.ones_like(t)
    with pytest.raises(MeasureError, match="empty"):
        average(t, v, 0.5, 0.5)
    with pytest.raises(MeasureError, match="empty"):
        average(t, v, 0.6, 0.5)
    with pytest.raises(MeasureError, match="outside the record"):
        average(t, v, 0.5, 1.5)


def test_bad_records_are_refused():
    with pytest.raises(MeasureError, match="non-decreasing"):
        value_at([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError, match="one length"):
        value_at([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError, match="non-finite"):
        value_at([0.0, 1.0], [0.0, float("nan")], 0.5)


# edges

def test_edges_of_a_clock():
    # 10 ns period with 1 ns edges: rising from 2 ns, falling from 7 ns
    period = 10e-9
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(4):
        start = cycle * period
        corners_t += [start + 2e-9, start + 3e-9, start + 7e-9, start + 8e-9]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    t = np.linspace(0.0, 40e-9, 8001)
    v = np.interp(t, corners_t, corners_v)

    rising = edges(t, v, 0.9, rising=True)
    falling = edges(t, v, 0.9, rising=False)
    np.testing.assert_allclose(rising, 2.5e-9 + period * np.arange(4), atol=1e-15)
    np.testing.assert_allclose(falling, 7.5e-9 + period * np.arange(4), atol=1e-15)


def test_edges_of_a_sine():
    t = np.linspace(0.0, 3e-6, 30001)
    v = np.sin(2 * np.pi * 1e6 * t)
    rising = edges(t, v, 0.5)
    falling = edges(t, v, 0.5, rising=False)
    np.testing.assert_allclose(rising, (np.arange(3) + 1 / 12) * 1e-6, atol=1e-13)
    np.testing.assert_allclose(falling, (np.arange(3) + 5 / 12) * 1e-6, atol=1e-13)


def test_edges_touching_threshold():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(edges(t, v, 1.0)) == [1.0]
    assert list(edges(t, v, 1.0, rising=False)) == [2.0]
    assert edges(t, v, 2.0).size == 0
