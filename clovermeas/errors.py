"""The one exception every figure raises instead of returning a doubtful number."""


class MeasurementError(ValueError):
    """A waveform or a figure that cannot be trusted: bad file, too short,
    not settled, never started, etc."""
