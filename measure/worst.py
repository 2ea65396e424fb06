import numpy as np

from measure.raw import MeasureError


def worst(values, sense):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite value among {values.tolist()}")
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasureError(f"limit sense must be 'min' or 'max', not {sense!r}")
