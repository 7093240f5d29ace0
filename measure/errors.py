class MeasureError(ValueError):
    """A waveform or argument that no figure can be measured from."""
