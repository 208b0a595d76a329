import math
from collections import namedtuple

import numpy as np

from lanemeas import MeasureError

Folded = namedtuple("Folded", "theta low_of_ones high_of_zeros")
Eye = namedtuple("Eye", "height width centre phase_error")


def fold(time, v, vref, bit_start_times, bit_values, ui, points=128):
    """Fold a data waveform into the inner edges of its eye.

    For each phase theta on a grid of `points` in [0, 1), returns the lowest
    v - vref over the 1 bits and the highest over the 0 bits, sampled at
    bit_start_time + theta * ui. Every sample in a window is judged against
    that bit's own value, so the start times should sit near the data
    crossings. A start that is off by part of a UI closes that part of the
    eye rather than moving it.
    """
    time = np.asarray(time, dtype=float)
    starts = np.asarray(bit_start_times, dtype=float)
    values = np.asarray(bit_values)
    if starts.shape != values.shape:
        raise MeasureError(f"{len(starts)} bit start times but {len(values)} bit values")
    ones = values == 1
    if not np.all((values == 0) | ones):
        raise MeasureError("bit values must be 0 or 1")
    if np.all(ones) or not np.any(ones):
        raise MeasureError("eye needs both 1 and 0 bits to fold")

    theta = np.arange(points) / points
    times = starts[:, None] + theta[None, :] * ui
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"eye samples {times.min():g} to {times.max():g} s are outside "
                           f"the record ({time[0]:g} to {time[-1]:g} s)")

    difference = np.asarray(v, dtype=float) - vref
    opening = np.interp(times.ravel(), time, difference).reshape(times.shape)
    return Folded(theta, opening[ones].min(axis=0), opening[~ones].max(axis=0))


def measure(folded, phase, band=0.024, window=0.12):
    """Height about `phase`, and width, centre and phase error at +-band.

    A closed eye has width 0 and a nan centre and phase error. An eye open
    at every phase has width 1 and is centred on `phase`.
    """
    theta = folded.theta
    points = len(theta)
    low = np.asarray(folded.low_of_ones)
    high = np.asarray(folded.high_of_zeros)

    # HEIGHT
    inner = low - high
    offset = _wrap(theta - phase)
    near = np.abs(offset) <= window + 1e-12
    edges = np.mod(phase + np.array([-window, window]), 1.0)
    height = float(min(inner[near].min(initial=math.inf),
                       np.interp(edges, theta, inner, period=1.0).min()))

    # WIDTH
    # Interpolate the two margins separately, because the limit that binds
    # can change between grid points.
    margins = np.stack([low - band, -band - high])
    is_open = np.all(margins >= 0, axis=0)
    if np.all(is_open):
        return Eye(height, 1.0, float(phase % 1.0), 0.0)
    if not np.any(is_open):
        return Eye(height, 0.0, math.nan, math.nan)

    # Rotate so a closed point comes first and no run wraps
    shift = int(np.argmin(is_open))
    is_open = np.roll(is_open, -shift)
    margins = np.roll(margins, -shift, axis=1)
    change = np.diff(np.concatenate(([0], is_open.astype(int), [0])))
    run_starts = np.flatnonzero(change == 1)
    run_stops = np.flatnonzero(change == -1)  # first closed point after each run

    best_width, best_start = -1.0, 0.0
    for first, after in zip(run_starts, run_stops):
        opens = first - _edge(margins[:, first], margins[:, first - 1])
        closes = after - 1 + _edge(margins[:, after - 1], margins[:, after % points])
        if closes - opens > best_width:
            best_width, best_start = closes - opens, opens
    width = best_width / points
    centre = ((best_start + shift) / points + width / 2) % 1.0
    return Eye(height, float(width), float(centre), float(_wrap(centre - phase, upper=True)))


def _wrap(distance, upper=False):
    # Circular distance in [-0.5, 0.5), or (-0.5, 0.5] when upper is set
    if upper:
        return 0.5 - np.mod(0.5 - distance, 1.0)
    return np.mod(distance + 0.5, 1.0) - 0.5


def _edge(opened, closed):
    """Fraction of a grid step from an open point to where a margin first fails."""
    return min(inside / (inside - outside) for inside, outside in zip(opened, closed) if outside < 0)
