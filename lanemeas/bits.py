from collections import namedtuple

import numpy as np

from lanemeas import MeasureError

Comparison = namedtuple("Comparison", "bits_compared bit_errors latency")


def sample(time, signal, times, threshold):
    """Return the 0/1 value of `signal` at each of `times`."""
    time = np.asarray(time, dtype=float)
    times = np.asarray(times, dtype=float)
    outside = (times < time[0]) | (times > time[-1])
    if np.any(outside):
        first = times[outside][0]
        raise MeasureError(f"sample time {first:g} s is outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    return (np.interp(times, time, signal) > threshold).astype(int)


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level` upward (or downward), by
    linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clearance(edges, events):
    """Smallest distance from any of `edges` to the nearest of `events`."""
    edges = np.asarray(edges, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    if edges.size == 0 or events.size == 0:
        raise MeasureError(f"clearance needs edges and events, got {edges.size} and {events.size}")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(events))):
        raise MeasureError("clearance times must be finite")
    after = np.clip(np.searchsorted(events, edges), 0, events.size - 1)
    before = np.clip(after - 1, 0, events.size - 1)
    return float(np.min(np.minimum(np.abs(events[after] - edges), np.abs(edges - events[before]))))


def compare(sent, received, skip, max_latency, min_bits=1, min_latency=0):
    """Align `received` to `sent` and count the bit errors.

    received[i] is compared with sent[i - latency] for every i >= skip that
    both records hold, and the latency with the lowest error rate is taken.
    The rate is used because the overlap shrinks with latency when skip is
    below max_latency. The pick is only safe if `sent` does not repeat within
    max_latency bits (PRBS7 does not), because every wrong latency must then
    show about half the bits in error. A tie in rate goes to the latency
    that compares more bits, then to the shorter latency.
    Latencies that compare fewer than `min_bits` bits are not considered,
    which keeps a short tail with no errors from winning when max_latency is
    close to the record length. A negative min_latency lets the received
    record start after the sent one, as it does when the receiver's clock
    starts late; ties then go to the latency nearest zero.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    best = None
    for latency in sorted(range(min_latency, max_latency + 1), key=abs):
        first = max(skip, latency)
        last = min(len(received), len(sent) + latency)
        if last - first < max(min_bits, 1):
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first - latency:last - latency]))
        result = Comparison(last - first, errors, latency)
        if best is None or _better(result, best):
            best = result
    if best is None:
        raise MeasureError(f"no latency in {min_latency}..{max_latency} leaves {max(min_bits, 1)} bits to compare "
                           f"({len(sent)} sent, {len(received)} received, {skip} skipped)")
    return best


def half_rate_labels(sent, seen):
    """The sent bit behind each sample of one half-rate slicer.

    The slicer sees every second bit, so its samples are aligned with the even
    or the odd half of the sent stream, whichever agrees better. Only
    latencies that give every sample a sent bit are tried. Each half of a
    PRBS7 stream is the other half shifted by 64 bits, so a shorter overlap
    can match the wrong half with fewer errors than the right one has.
    """
    sent = np.asarray(sent, dtype=int)
    seen = np.asarray(seen, dtype=int)
    best = None
    for parity in (0, 1):
        half_stream = sent[parity::2]
        found = compare(half_stream, seen, 0, 0, min_bits=len(seen),
                        min_latency=len(seen) - len(half_stream))
        if best is None or _better(found, best[1]):
            best = (half_stream, found)
    half_stream, found = best
    if 4 * found.bit_errors > len(seen):
        raise MeasureError(f"a slicer's samples match no alignment of the sent bits "
                           f"({found.bit_errors} of {len(seen)} differ at best)")
    return half_stream[np.arange(len(seen)) - found.latency]


def _better(found, best):
    # Cross-multiplied rates, to avoid float ties
    left = found.bit_errors * best.bits_compared
    right = best.bit_errors * found.bits_compared
    return left < right or (left == right and found.bits_compared > best.bits_compared)
