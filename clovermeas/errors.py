"""The one exception every figure raises instead of returning a doubtful number."""


class MeasurementError(ValueError):
    """A waveform or a figure that cannot be trusted: bad file, too short,
    not settled, never started, etc.

    found holds what was measured before the failure (diagnostics that a
    post script may still print), keyed as in measure_run's result.
    """

    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = dict(found or {})
