class MeasurementError(ValueError):
    """A trace or file that cannot give the figure asked of it."""
