"""The one error the measurement helpers raise."""


class MeasureError(RuntimeError):
    """A figure could not be computed: missing vector, failed run, bad input."""
