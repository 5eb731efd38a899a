"""The one exception every measurement raises when it cannot decide."""


class MeasureError(Exception):
    """A waveform, log or option that does not allow a trustworthy figure."""
