"""Error raised whenever a waveform or a figure fails a check."""


class MeasureError(Exception):
    pass
