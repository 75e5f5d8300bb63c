"""Figures of a bench in print order, each measured on its own."""

import math

from .waves import MeasureError

# What a measurement raises when its input can't be measured, as against a fault in the code
MEASURE_ERRORS = (MeasureError, ValueError, ArithmeticError)


class Figures(dict):
    """Measured figures in print order, with the reason for each figure that was not measured.

    Reading a figure that was not measured raises MeasureError with its reason, so a caller
    that needs it fails as it did when the first failed measure stopped the bench.
    """

    def __init__(self):
        super().__init__()
        self.failures = {}
        self.notes = []

    def __setitem__(self, name, value):
        if not math.isfinite(value):
            self.fail(name, f"came out as {value}")
            return
        super().__setitem__(name, value)

    def __missing__(self, name):
        reason = self.failures.get(name, "never measured")
        raise MeasureError(f"{name} was not measured: {reason}")

    def fail(self, name, reason):
        self.pop(name, None)
        self.failures[name] = reason

    def note(self, text):
        self.notes.append(text)

    def group(self, *names):
        """A block that sets names. A measure error inside it fails the names it left unset,
        and the bench goes on to the next block."""
        return _Group(self, names)


class _Group:
    def __init__(self, figures, names):
        self.figures = figures
        self.names = names

    def __enter__(self):
        return self.figures

    def __exit__(self, kind, error, trace):
        if kind is not None and not issubclass(kind, MEASURE_ERRORS):
            return False
        for name in self.names:
            if name not in self.figures and name not in self.figures.failures:
                self.figures.failures[name] = str(error) if error is not None else "no value was given"
        return True
