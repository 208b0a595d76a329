import math
import pathlib

import numpy as np

from lanemeas import MeasureError, bits, eye
from lanemeas.worst import worst

UI = 625e-12
BYTE_PERIOD = 8 * UI
EYE_BAND = 0.024
EYE_WINDOW = 0.12
MIN_EDGES = 20
SLICERS = (("even", "v(xslice.cke)", "v(xslice.vref_e)"), ("odd", "v(xslice.cko)", "v(xslice.vref_o)"))


def column(table, name):
    if name not in table:
        raise MeasureError(f"the record has no {name}")
    return np.asarray(table[name], dtype=float)


# SAMPLING

def sampling_instants(table, clock, vdd, settle, aperture):
    """Where a slicer samples: its clock's rising mid crossings plus the
    aperture delay that the slicer bench measured at this corner."""
    if not math.isfinite(aperture):
        raise MeasureError(f"aperture is {aperture}, not a number")
    time = column(table, "time")
    edges = bits.crossings(time, column(table, clock), vdd / 2) + aperture
    edges = edges[(edges > settle) & (edges < time[-1] - UI)]
    if len(edges) < MIN_EDGES:
        raise MeasureError(f"only {len(edges)} edges of {clock} after the lane settles")
    return edges


# EYES

def fold_slicer(time, signal, reference, edges, labels):
    """One slicer's eye, folded over two UI about the instants it samples.
    Width and phase error come back in UI, and the middle is that of the
    eye at its centre, against the reference."""
    folded = eye.fold(time, signal, reference, edges - UI, labels, 2 * UI, points=256)
    found = eye.measure(folded, 0.5, band=EYE_BAND, window=EYE_WINDOW / 2)
    centre = found.centre if not math.isnan(found.centre) else 0.5
    middle = 0.5 * (np.interp(centre, folded.theta, folded.low_of_ones, period=1.0)
                    + np.interp(centre, folded.theta, folded.high_of_zeros, period=1.0))
    return eye.Eye(found.height, 2 * found.width, found.centre, 2 * found.phase_error), float(middle)


def slicer_labels(table, clock, reference, vdd, sent, settle, aperture):
    """A slicer's sampling instants and the sent bit behind each."""
    edges = sampling_instants(table, clock, vdd, settle, aperture)
    seen = bits.sample(column(table, "time"), column(table, "v(dq_rx)") - column(table, reference), edges, 0.0)
    return edges, np.asarray(bits.half_rate_labels(sent, seen))


def measure_eyes(table, vdd, sent, settle, aperture):
    """The even and odd slicers' eyes, and each eye's middle against its
    reference."""
    time = column(table, "time")
    signal = column(table, "v(dq_rx)")
    eyes, middles = [], []
    for _, clock, reference in SLICERS:
        edges, labels = slicer_labels(table, clock, reference, vdd, sent, settle, aperture)
        found, middle = fold_slicer(time, signal, column(table, reference), edges, labels)
        eyes.append(found)
        middles.append(middle)
    return eyes, middles


def worst_figures(eyes):
    """Worst height, width and |phase error| over the slicers. A figure that
    cannot be had comes back as the MeasureError that says why. A closed
    eye has no phase error, so the worst phase error fails with it."""
    figures = {}
    for name, values, largest in (("eye_height", [found.height for found in eyes], False),
                                  ("eye_width", [found.width for found in eyes], False),
                                  ("phase_error", [abs(found.phase_error) for found in eyes], True)):
        try:
            figures[name] = worst(values, largest, name)
        except MeasureError as error:
            figures[name] = error
    return figures


# PAD TIMING

def first_bit_time(table, sent, start):
    """Pad time of the first sent bit's leading edge. The pad read at mid-bit
    agrees with every sent bit over a plateau nearly a UI wide, and the edge
    sits at the plateau's middle. `start` is a guess within a byte or two."""
    time = column(table, "time")
    pad = column(table, "v(dq_tx)")
    after = time > start
    if after.sum() < 2:
        raise MeasureError("the pad record ends before the first sent bit")
    middle = 0.5 * (np.percentile(pad[after], 95) + np.percentile(pad[after], 5))
    wanted = np.asarray(sent) == 1
    centres = (np.arange(len(sent)) + 0.5) * UI
    centres = centres[centres < time[-1] - start - 4 * BYTE_PERIOD]
    if len(centres) < 64:
        raise MeasureError(f"only {len(centres)} sent bits to place on the pad")
    candidates = np.arange(start - 2 * BYTE_PERIOD, start + 4 * BYTE_PERIOD, 2e-12)
    candidates = candidates[candidates >= time[0]]
    at = candidates[:, None] + centres[None, :]
    read = np.interp(at.ravel(), time, pad).reshape(at.shape) > middle
    score = np.mean(read == wanted[None, :len(centres)], axis=1)
    best = score.max()
    if best < 0.99:
        raise MeasureError(f"the pad agrees with the sent bits at {best:.3f} at best")
    top = np.flatnonzero(score == best)
    run = top[: np.argmax(np.diff(np.append(top, top[-1] + 2)) > 1) + 1]
    return 0.5 * (candidates[run[0]] + candidates[run[-1]])


# MODEL ON THE LANE'S INSTANTS

def model_heights(table, model, vdd, sent, settle, aperture, start):
    """The model's eye heights for the even and odd slicers, folded by the
    lane's eye code about the lane's own sampling instants. The model's time
    is counted from the first sent bit's edge, which sits at `start` in the
    lane."""
    model_time = column(model, "time")
    heights = []
    for (_, clock, lane_reference), reference in zip(SLICERS, ("v(vref_e)", "v(vref_o)")):
        edges, labels = slicer_labels(table, clock, lane_reference, vdd, sent, settle, aperture)
        edges = edges - start
        keep = (edges - UI > model_time[0]) & (edges + UI < model_time[-1])
        if keep.sum() < MIN_EDGES:
            raise MeasureError(f"only {keep.sum()} lane edges of {clock} fall in the model's record")
        found, _ = fold_slicer(model_time, column(model, "v(dq_rx)"), column(model, reference),
                               edges[keep], labels[keep])
        heights.append(found.height)
    return heights


# SLICE PINS

def subckt_pins(path, name):
    """Pin names of `.subckt name` in a SPICE file, in order, lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].split(";")[0].rstrip()
        if text.lstrip().startswith("*") or not text.strip():
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    found = [line.split()[2:] for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} definitions of .subckt {name}, expected one")
    pins = [pin.lower() for pin in found[0]]
    pins = pins[:next((index for index, pin in enumerate(pins) if "=" in pin or pin == "params:"), len(pins))]
    if len(set(pins)) != len(pins):
        raise MeasureError(f"{path}: .subckt {name} names a pin twice")
    return pins


def instance_nets(pins, nets):
    """Nets for an instance line, one for each pin in the subcircuit's order.
    Every pin must have a net, and every net a pin."""
    missing = [pin for pin in nets if pin not in pins]
    unknown = [pin for pin in pins if pin not in nets]
    if missing:
        raise MeasureError(f"the slice has no pin {', '.join(missing)}, which the lane drives or reads")
    if unknown:
        raise MeasureError(f"the slice has pin {', '.join(unknown)}, which the lane does not connect")
    return [nets[pin] for pin in pins]
