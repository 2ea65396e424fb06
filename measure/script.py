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


def _log_text(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return log.read_text(errors="replace")


def operating_point_fallbacks(folder):
    # ngspice falls back to a short transient when gmin and source stepping
    # fail, and keeps whatever that transient reached as the operating point
    text = _log_text(folder)
    if "Simulation interrupted" in text or "no convergence" in text.lower():
        raise MeasureError("the simulation did not converge")
    # an analysis that stops leaves the plot before it current, so the deck's
    # next vectors and writes would carry the previous analysis's figures
    if "simulation(s) aborted" in text or "Timestep too small" in text:
        raise MeasureError("an analysis of the deck was aborted")
    return text.count("Transient op started")


def check_operating_point(folder):
    if operating_point_fallbacks(folder):
        raise MeasureError("the operating point did not converge (transient op fallback)")


def report(name, compute):
    # figures are printed only once all of them are known, so a failure
    # part way leaves nothing on stdout that could be taken as a result
    try:
        figures = list(compute())
        for key, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite ({value})")
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

    for key, value in figures:
        print(f"{key} = {value:.6g}")


def run(name, measure, count_fallbacks=False):
    # a bench that counts its fallbacks prints them as op_fallbacks for a row
    # to hold at zero, and every other bench fails on the first one
    def compute():
        folder = signoff_dir()
        if count_fallbacks:
            fallbacks = operating_point_fallbacks(folder)
            return list(measure(folder)) + [("op_fallbacks", fallbacks)]
        check_operating_point(folder)
        return measure(folder)

    report(name, compute)
