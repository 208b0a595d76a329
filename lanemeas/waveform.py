import math
import os
import warnings

import numpy as np

from lanemeas import MeasureError


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays for `time` and every name in `columns`.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: waveform file not found")
    header, values = _load(path)

    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: header has no column {', '.join(missing)} "
                           f"(found {' '.join(header)})")
    table = {"time": values[:, 0]}
    for name in columns:
        table[name] = values[:, header.index(name)]
    return table


def read_operating_point(path, first_of_transient=False):
    """Read the node voltages of an ASCII ngspice raw file of one operating
    point, or with first_of_transient the first point of a transient.
    Returns a dict from node name to volts, leaving out branch currents and
    device-internal nodes (names with '#')."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: operating point file not found")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()

    # HEADER
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path}: no variable list or no values")
    start = lines.index("Variables:")
    fields = dict(line.partition(":")[::2] for line in lines[:start])
    points_text = fields.get("No. Points", "").strip()
    points = int(points_text) if points_text.isdigit() else 0
    if fields.get("Flags", "").strip() != "real" or points < 1 or (points != 1 and not first_of_transient):
        raise MeasureError(f"{path}: expected one real point, found flags '{fields.get('Flags', '').strip()}' "
                           f"and {points_text} points")
    try:
        count = int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable count") from None

    # NAMES
    names = []
    for line in lines[start + 1:start + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise MeasureError(f"{path}: unreadable variable line '{line}'")
        names.append(parts[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable lines for {count} variables")

    # VALUES
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1) or tokens[0] != "0":
        raise MeasureError(f"{path}: {len(tokens) - points} values for {count} variables at {points} points")
    if first_of_transient:
        if names[0] != "time" or float(tokens[1]) != 0.0:
            raise MeasureError(f"{path}: the first point is not a transient's start")
        tokens = tokens[:count + 1]
    voltages = {}
    for name, text in zip(names, tokens[1:]):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is '{text}', not a finite number")
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def extremes(time, signal, t_start, t_stop):
    """Highest and lowest value of `signal` over [t_start, t_stop], with the
    ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"{time.size} times but {signal.size} values")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty or outside "
                           f"the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate((np.interp([t_start], time, signal), signal[inside],
                             np.interp([t_stop], time, signal)))
    if not np.all(np.isfinite(window)):
        raise MeasureError("signal is not finite inside the window")
    return float(window.max()), float(window.min())


def _load(path):
    # Fast path for a clean file. Anything unusual is parsed again line by
    # line so the message can name the line.
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    if header[:1] == ["time"]:
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                values = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError:
            values = None
        if (values is not None and values.shape[0] >= 2 and values.shape[1] == len(header)
                and np.all(np.isfinite(values)) and np.all(np.diff(values[:, 0]) > 0)):
            return header, values
    return _load_checked(path)


def _load_checked(path):
    with open(path, errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    # HEADER
    header = lines[0][1]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', expected 'time'")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # FIELDS
    values = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"expected {len(header)} (truncated file?)")
        for column, text in enumerate(fields):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}, column {header[column]}: "
                                   f"'{text}' is not a finite number")
            values[index, column] = value

    # TIME
    time = values[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        index = backward[0]
        raise MeasureError(f"{path}: time is not strictly increasing at line "
                           f"{rows[index + 1][0]} ({time[index]:g} then {time[index + 1]:g})")
    return header, values
