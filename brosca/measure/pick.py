"""Pick the worst of several measured figures."""

import math
from typing import Any, NamedTuple

from .errors import MeasureError


class Worst(NamedTuple):
    value: float
    item: Any
    index: int

    @property
    def label(self):
        """The label of a (value, label) pair."""
        return self.item[1]


def _first_element(item):
    return item[0]


def worst(values, key=_first_element, lowest=True):
    """Return the worst of `values` as Worst(value, item, index).

    By default every item is a (value, label) pair and the lowest value is worst, as in
    "lowest gain over four output levels". Use lowest=False when the highest value is
    worst (settling error). `key` turns an item into the number compared. When two items
    tie, the one listed first is returned.
    """
    items = list(values)
    if not items:
        raise MeasureError("no values to pick the worst from")

    numbers = []
    for index, item in enumerate(items):
        number = float(key(item))
        if math.isnan(number):
            raise MeasureError(f"value of item {index} ({item!r}) is nan")
        numbers.append(number)

    best_index = 0
    for index, number in enumerate(numbers):
        if (number < numbers[best_index]) if lowest else (number > numbers[best_index]):
            best_index = index
    return Worst(numbers[best_index], items[best_index], best_index)
