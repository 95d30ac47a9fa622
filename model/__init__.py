"""Behavioural model of the track-and-hold"""


class ModelError(ValueError):
    """A block result, parameter or record that the model cannot use."""
