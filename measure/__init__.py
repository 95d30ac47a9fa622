"""Bench measurements"""


class MeasureError(ValueError):
    """A waveform or data file that cannot give the figure asked for."""
