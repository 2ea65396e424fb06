from pathlib import Path

import numpy as np
from spicelib import RawRead, RawWrite, Trace


class MeasureError(Exception):
    pass


def read(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: raw file is empty")

    # spicelib raises assorted exception types on damaged files
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        plots = list(raw.plots)
    except Exception as error:
        raise MeasureError(f"{path}: cannot parse raw file ({error})") from error
    if not plots:
        raise MeasureError(f"{path}: raw file holds no complete plot")

    plot = _plot_with(plots, names)
    if plot is None:
        available = ", ".join(plots[0].get_trace_names())
        missing = [name for name in names if name.lower() not in _lower_names(plots[0])]
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (file has {available})")
    if not plot.has_axis:
        raise MeasureError(f"{path}: plot '{plot.get_plot_name()}' has no sweep axis")

    complex_plot = "complex" in plot.get_raw_property("Flags").lower()
    known = _lower_names(plot)
    try:
        axis_name = plot.get_trace_names()[0]
        axis = np.real(np.asarray(plot.get_trace(0).get_wave())).astype(float)
        vectors = [np.asarray(plot.get_trace(known[name.lower()]).get_wave()) for name in names]
    except Exception as error:
        raise MeasureError(f"{path}: cannot read vectors ({error})") from error

    _check(path, axis_name, axis)
    if axis.size > 1 and np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: axis '{axis_name}' is not monotonic")

    result = []
    for name, wave in zip(names, vectors):
        wave = wave.astype(complex) if complex_plot else np.real(wave).astype(float)
        _check(path, name, wave)
        if wave.size != axis.size:
            raise MeasureError(f"{path}: vector '{name}' has {wave.size} points, axis has {axis.size}")
        result.append(wave)
    return axis, result


def write(path, axis_name, axis, vectors):
    axis = np.asarray(axis, dtype=float)
    complex_plot = any(np.iscomplexobj(wave) for wave in vectors.values())
    numerical_type = "complex" if complex_plot else "double"
    if axis_name == "time":
        plot_name = "Transient Analysis"
    elif complex_plot:
        plot_name = "AC Analysis"
    else:
        plot_name = "Noise Spectral Density Curves"

    # spicelib heads the file as LTspice, whose real traces are float32 unless
    # flagged double, so real plots are written as double to match ngspice.
    # It also writes complex data point by point while flagging it fastaccess,
    # which it then reads back trace by trace, so that flag is kept off.
    raw = RawWrite(plot_name=plot_name, fastacces=False, numtype=numerical_type, encoding="utf_8")
    raw.add_trace(Trace(axis_name, axis.astype(complex) if complex_plot else axis, numerical_type=numerical_type))
    for name, wave in vectors.items():
        wave = np.asarray(wave, dtype=complex if complex_plot else float)
        raw.add_trace(Trace(name, wave, numerical_type=numerical_type))
    raw.save(Path(path))


def _lower_names(plot):
    return {name.lower(): name for name in plot.get_trace_names()}


def _plot_with(plots, names):
    for plot in plots:
        known = _lower_names(plot)
        if all(name.lower() in known for name in names):
            return plot
    return None


def _check(path, name, wave):
    if wave.size == 0:
        raise MeasureError(f"{path}: vector '{name}' has no points")
    if not np.all(np.isfinite(wave)):
        raise MeasureError(f"{path}: vector '{name}' contains NaN or infinite values")


def _first_plot(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: raw file is empty")
    try:
        plots = list(RawRead(path, traces_to_read="*", verbose=False).plots)
    except Exception as error:
        raise MeasureError(f"{path}: cannot parse raw file ({error})") from error
    if not plots:
        raise MeasureError(f"{path}: raw file holds no complete plot")
    return path, plots[0]


def read_summary(path, prefix):
    # integrated .noise results form a plot with one point and no sweep axis
    path, plot = _first_plot(path)
    values = {}
    try:
        for name in plot.get_trace_names():
            bare = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
            if bare.lower().startswith(prefix):
                values[bare.lower()] = float(np.abs(np.asarray(plot.get_trace(name).get_wave())[0]))
    except Exception as error:
        raise MeasureError(f"{path}: cannot read vectors ({error})") from error
    if not values:
        raise MeasureError(f"{path}: no vector starting with {prefix}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{path}: vector '{name}' is not finite")
    return values


def read_columns(path, names):
    # a DC sweep written by ngspice carries its sweep as a plain vector
    path, plot = _first_plot(path)
    known = {name.lower(): name for name in plot.get_trace_names()}
    missing = [name for name in names if name.lower() not in known]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (file has {', '.join(known.values())})")
    try:
        columns = [np.real(np.asarray(plot.get_trace(known[name.lower()]).get_wave())).astype(float)
                   for name in names]
    except Exception as error:
        raise MeasureError(f"{path}: cannot read vectors ({error})") from error
    for name, column in zip(names, columns):
        _check(path, name, column)
    return columns
