class MeasureError(ValueError):
    """A waveform or argument that no figure can be measured from."""


class NotSettled(MeasureError):
    """An envelope still outside its settling band in the last periods of the record.

    bound_cycles is the time from enable to the end of the record in cycles, which
    settling takes at least, and overshoot_pct the overshoot over the record.
    """

    def __init__(self, message, bound_cycles, overshoot_pct):
        super().__init__(message)
        self.bound_cycles = bound_cycles
        self.overshoot_pct = overshoot_pct
