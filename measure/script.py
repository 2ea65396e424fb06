import math
import os
import sys
from pathlib import Path

from measure.raw import MeasureError


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def run(name, measure):
    # figures are printed only once all of them are known, so a failure
    # part way leaves nothing on stdout that could be taken as a result
    try:
        figures = list(measure(signoff_dir()))
        for key, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite ({value})")
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

    for key, value in figures:
        print(f"{key} = {value:.6g}")
