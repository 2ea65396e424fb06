from measure.raw import MeasureError, read

__all__ = ["MeasureError", "read"]
