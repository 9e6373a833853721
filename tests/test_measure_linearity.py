"""Known answers for the transfer figures."""

import numpy as np
import pytest

from brosca.measure import MeasureError
from brosca.measure.linearity import agreement_pct, best_line, nonlinearity_pct


def test_line_is_recovered():
    x = np.linspace(0.7, 0.9, 11)
    gain, offset = best_line(x, 4.0 * x - 2.4 + 0.001)
    assert gain == pytest.approx(4.0)
    assert offset == pytest.approx(-2.399)


def test_straight_transfer_reads_zero():
    x = np.linspace(-1, 1, 21)
    assert nonlinearity_pct(x, 3.0 * x + 0.5, 0.8) == pytest.approx(0.0, abs=1e-12)


def test_parabola():
    # y = a x^2 on [-1, 1]: the best line is a/3, the largest distance 2a/3 at both ends
    x = np.linspace(-1, 1, 2001)
    a = 0.004
    assert nonlinearity_pct(x, a * x**2 + 2 * x, 0.8) == pytest.approx(2 * a / 3 / 0.8 * 100, rel=1e-3)


def test_one_point_off_the_line():
    x = np.linspace(0, 1, 5)
    y = x.copy()
    y[2] += 0.01
    # the fit moves by 0.002 at x = 0.5, so the point stands 0.008 from it
    assert nonlinearity_pct(x, y, 1.0) == pytest.approx(0.8)


def test_full_scale_scales_the_figure():
    x = np.linspace(-1, 1, 101)
    y = 0.01 * x**3
    assert nonlinearity_pct(x, y, 0.4) == pytest.approx(2 * nonlinearity_pct(x, y, 0.8))


def test_agreement_takes_the_worst_point_in_either_order():
    first = np.array([0.4, 0.8, 1.2])
    second = np.array([0.401, 0.8, 1.1996])
    assert agreement_pct(first, second, 0.8) == pytest.approx(0.125)
    assert agreement_pct(second, first, 0.8) == pytest.approx(0.125)
    assert agreement_pct(first[::-1], second[::-1], 0.8) == pytest.approx(0.125)


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.2], [0.4, 0.8]),
    ([0.1, 0.2, 0.3], [0.4, 0.8]),
    ([0.1, 0.2, np.nan], [0.4, 0.8, 1.2]),
    ([0.5, 0.5, 0.5], [0.4, 0.8, 1.2]),
])
def test_short_or_garbled_transfers_fail(x, y):
    with pytest.raises(MeasureError):
        nonlinearity_pct(x, y, 0.8)


def test_bad_full_scale_fails():
    with pytest.raises(MeasureError):
        nonlinearity_pct([0, 1, 2], [0, 1, 2], 0)
    with pytest.raises(MeasureError):
        agreement_pct([1.0], [1.0], -1)
    with pytest.raises(MeasureError):
        agreement_pct([], [], 0.8)
