"""Figures as printed for signoff."""

import math

from .errors import MeasureError


class Figures(dict):
    """Ordered figures plus free-text notes printed as comment lines."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = []

    def lines(self):
        for name, value in self.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite ({value})")
        return [f"# {note}" for note in self.notes] + [f"{name} = {value:.6g}" for name, value in self.items()]
