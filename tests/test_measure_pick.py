import pytest

from brosca.measure import MeasureError, worst

GAINS = [(3.9812, "vout=0.3"), (3.9951, "vout=0.6"), (3.9707, "vout=0.9"), (3.9890, "vout=1.2")]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_gain_over_output_levels(order):
    found = worst(GAINS[::order])
    assert found.value == 3.9707
    assert found.label == "vout=0.9"
    assert found.item == (3.9707, "vout=0.9")
    assert found.index == (2 if order == 1 else 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_step_direction(order):
    found = worst([(0.021, "rising"), (0.034, "falling")][::order], lowest=False)
    assert (found.value, found.label) == (0.034, "falling")


@pytest.mark.parametrize("order", [1, -1])
def test_key_picks_largest_magnitude(order):
    offsets = [(-2.5e-3, "ss"), (1.5e-3, "tt"), (2.0e-3, "ff")][::order]
    found = worst(offsets, key=lambda item: abs(item[0]), lowest=False)
    assert found.label == "ss"
    assert found.value == 2.5e-3


def test_tie_returns_first_listed():
    assert worst([(1.0, "a"), (1.0, "b")]).label == "a"
    assert worst([(1.0, "b"), (1.0, "a")]).label == "b"


def test_empty_and_nan_are_refused():
    with pytest.raises(MeasureError, match="no values"):
        worst([])
    with pytest.raises(MeasureError, match="nan"):
        worst([(1.0, "a"), (float("nan"), "b")])
