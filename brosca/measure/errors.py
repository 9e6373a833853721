class MeasureError(ValueError):
    """A figure cannot be measured from the data given."""


class RawError(MeasureError):
    """An ngspice raw file is missing, empty, truncated or garbled."""


class VectorNotFound(MeasureError, LookupError):
    """A plot has no vector of the requested name."""
