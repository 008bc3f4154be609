class MeasurementError(Exception):
    """A waveform or spectrum that cannot give the figure asked for."""
