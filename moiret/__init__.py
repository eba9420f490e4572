# ----------------------------------------------------------------------------
# __init__.py : Moiret waveform measurement package
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    """A waveform or a measurement that cannot give a trustworthy figure."""
