import math

import numpy as np
import pytest

from brosca.measure import emit


def test_full_precision_lines(capsys):
    emit("pm_deg", 61.23456)
    emit("gain_error_pct", 1 / 3)
    emit("ugf_hz", np.float64(123456789.123))
    emit("codes", np.int64(4))
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "pm_deg = 61.23456",
        "gain_error_pct = 0.3333333333333333",
        "ugf_hz = 123456789.123",
        "codes = 4",
    ]


def test_line_reads_back_exactly(capsys):
    value = math.pi * 1e-9
    emit("t_settle_s", value)
    name, _, text = capsys.readouterr().out.strip().partition(" = ")
    assert name == "t_settle_s"
    assert float(text) == value


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), np.float64("nan")])
def test_non_finite_is_refused(value, capsys):
    with pytest.raises(ValueError, match="not a finite number"):
        emit("pm_deg", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [True, "61.2", 1 + 2j, None])
def test_non_numbers_are_refused(value):
    with pytest.raises(TypeError):
        emit("pm_deg", value)


@pytest.mark.parametrize("name", ["", "pm deg", "pm=deg", "1pm", "pm_deg\n"])
def test_bad_names_are_refused(name):
    with pytest.raises(ValueError, match="figure name"):
        emit(name, 1.0)
