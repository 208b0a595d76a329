#!/usr/bin/env python3

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lanemeas.bits import crossings  # noqa: E402

UI = {"full": 625e-12, "half": 1250e-12}
DELAY_CODES = {(0, 0, 0): 0, (0, 1, 1): 63, (1, 0, 0): 64, (1, 1, 1): 127}
INSERTION_CODES = {("full", 0): (0, 64, 127), ("full", 1): (0, 64, 127), ("half", 1): (127,)}
DUTY_UNITS = (1, 2, 4, 8, 16, -32)
DUTY_CODES = DUTY_UNITS + (31,)
PAD_WINDOW = 1.0e-9
DECISION_WINDOW = 1.0e-9
# div2's falling output lags duty_adjust by 528 ps at ss_n20C_1v71. The
# window stays under one period of duty_adjust's output (1.25 ns), so it can
# never reach back to the edge before.
MUX_WINDOW = 1.0e-9
DIVIDER_LEAD = 0.3e-9
LOOKAHEAD = 3e-9
RECEIVER_LOOKAHEAD = 0.8e-9
QUIET = 8e-9
GUARD = 100e-12
SETTLE = 50e-12
COLUMNS = ("gate_en", "gclk", "ckp_rx", "ckn_rx", "ckr", "ckw", "ckl", "ckd", "cke", "cko", "sae_n", "sao_n",
           "dly6", "dly5", "dly0", "duty5", "duty4", "duty3", "duty2", "duty1", "duty0", "range", "rate_half")


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path):
    """Columns of a wrdata file by name, with repeated times dropped."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    if len(data) < 2:
        raise MeasureError(f"{path.name} holds no data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    absent = [name for name in COLUMNS if f"v({name})" not in names]
    if absent:
        raise MeasureError(f"{path.name} has no column v({absent[0]})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not a number")
    time = data[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def last_before(edges, when, window):
    """The last edge within window before when, or nan."""
    found = edges[(edges <= when) & (edges > when - window)]
    return found[-1] if len(found) else math.nan


def since(edges, start, stop):
    return int(np.searchsorted(edges, stop) - np.searchsorted(edges, start))


def fifo(entries, exits, start, stop):
    """Exit time of each entry between start and stop, in order. The block
    is empty at start, so the n-th exit after the first entry belongs to the
    n-th entry. Exits are taken up to the next entry after stop, and where
    their number differs from the entries' a pulse was lost or split inside
    the block, so no exit is paired."""
    inside = entries[(entries > start) & (entries <= stop)]
    paired = np.full(len(inside), math.nan)
    if len(inside) == 0:
        return inside, paired
    later = entries[entries > stop]
    horizon = later[0] if len(later) else math.inf
    found = exits[(exits > inside[0]) & (exits < horizon)]
    if len(found) == len(inside):
        paired[:] = found
    return inside, paired


# THE RUN

class Run:
    def __init__(self, table, vdd):
        half = vdd / 2
        t = table["time"]
        self.t = t
        edge = lambda name, rising=True: crossings(t, table[f"v({name})"], half, rising)
        self.opens = edge("gate_en")
        self.shuts = edge("gate_en", False)
        if len(self.opens) < 2:
            raise MeasureError("the gate opens fewer than twice")
        self.gclk = edge("gclk")
        self.ckr_rise, self.ckr_fall = edge("ckr"), edge("ckr", False)
        self.ckw_rise, self.ckw_fall = edge("ckw"), edge("ckw", False)
        self.ckl_rise, self.ckl_fall = edge("ckl"), edge("ckl", False)
        self.ckd_rise, self.ckd_fall = edge("ckd"), edge("ckd", False)
        self.cke_rise, self.cke_fall = edge("cke"), edge("cke", False)
        self.cko_rise = edge("cko")
        self.even = edge("sae_n", False)
        self.odd = edge("sao_n", False)
        pad = table["v(ckp_rx)"] - table["v(ckn_rx)"]
        self.pad_rise = crossings(t, pad, 0.0, True)
        self.pad_fall = crossings(t, pad, 0.0, False)
        level = lambda name: table[f"v({name})"] > half
        self.delay_bits = np.array([level(n) for n in ("dly6", "dly5", "dly0")]).T.astype(int)
        self.duty_bits = np.array([level(f"duty{i}") for i in range(5, -1, -1)]).T.astype(int)
        self.range_level = level("range").astype(int)
        self.rate_level = level("rate_half").astype(int)
        self.resets = edge("rate_half")
        self.segments = self._segments()

    # state at a time

    def _index(self, when):
        return min(int(np.searchsorted(self.t, when)), len(self.t) - 1)

    def delay(self, when):
        bits = tuple(self.delay_bits[self._index(when)])
        if bits not in DELAY_CODES:
            raise MeasureError(f"unexpected delay bits {bits} at {when:.4e} s")
        return DELAY_CODES[bits]

    def duty(self, when):
        return int(self.duty_bits[self._index(when)] @ np.array([-32, 16, 8, 4, 2, 1]))

    def rate(self, when):
        return "half" if self.rate_level[self._index(when)] else "full"

    def range(self, when):
        return int(self.range_level[self._index(when)])

    def _segments(self):
        """Spans between RX divider resets, each from its first counted
        opening to the next reset or the end. The first opening is bring-up
        and is not counted."""
        counted = self.opens[1:]
        bounds = list(self.resets) + [self.t[-1]]
        result = []
        start = counted[0]
        for bound in bounds:
            inside = counted[(counted >= start) & (counted < bound)]
            if len(inside):
                result.append((inside[0], bound))
            later = counted[counted >= bound]
            if len(later) == 0:
                break
            start = later[0]
        return result

    # edge tracing

    def bursts(self):
        """Spans that start with the path empty: each segment's start and
        every reopening after a park of at least QUIET."""
        spans = []
        for start, stop in self.segments:
            points = [start] + self.checkpoints(start, stop)
            spans += list(zip(points[:-1], points[1:]))
        return spans

    def slicer_edges(self, odd, start, stop):
        """Every slicer clock edge that enters the line between start and
        stop, traced back to the RX pad: rows of pad crossing, receiver edge,
        duty_adjust output, line input, line output and decision. The path
        is empty at start."""
        half_rate = self.rate(start + 1e-12) == "half"
        line_in, line_out = fifo(self.ckl_fall if odd else self.ckl_rise,
                                 self.ckd_fall if odd else self.ckd_rise, start, stop)
        if half_rate:
            duty_out = np.array([last_before(self.ckw_rise, when, MUX_WINDOW) for when in line_in])
            entries, exits = fifo(self.ckr_rise, self.ckw_rise, start, stop)
            cross = self.pad_rise
        else:
            duty_out = np.array([last_before(self.ckw_fall if odd else self.ckw_rise, when, MUX_WINDOW)
                                 for when in line_in])
            entries, exits = fifo(self.ckr_fall if odd else self.ckr_rise,
                                  self.ckw_fall if odd else self.ckw_rise, start, stop)
            cross = self.pad_fall if odd else self.pad_rise
        source = np.full(len(line_in), math.nan)
        for index, when in enumerate(duty_out):
            match = np.nonzero(np.abs(exits - when) < 1e-13)[0]
            if len(match):
                source[index] = entries[match[0]]
        pads = np.array([last_before(cross, when, PAD_WINDOW) for when in source])
        decisions = self.odd if odd else self.even
        follow = np.searchsorted(decisions, line_out)
        found = np.full(len(line_out), math.nan)
        inside = (follow < len(decisions)) & ~np.isnan(line_out)
        found[inside] = decisions[follow[inside]]
        found[found > line_out + DECISION_WINDOW] = math.nan
        rows = np.column_stack([pads, source, duty_out, line_in, line_out, found])
        return rows[~np.any(np.isnan(rows), axis=1)]

    def whole(self, rows):
        """Rows whose duty code held while the edge crossed duty_adjust and
        whose delay code held while it crossed the line, with those codes."""
        kept = []
        for pad, source, duty_out, line_in, line_out, decision in rows:
            duty = self.duty(source - GUARD)
            delay = self.delay(line_in - GUARD)
            if duty != self.duty(duty_out + SETTLE) or delay != self.delay(line_out + SETTLE):
                continue
            kept.append((duty, delay, pad, line_in, line_out, decision))
        return kept

    def insertions(self, odd):
        """Insertion delay from the RX pad to the decision for each rate,
        range, delay and duty code, with the line edges it was taken from.
        The last edge of a code can leave its clock high through a park, so
        the one before it is taken where there is one."""
        found = {}
        for start, stop in self.bursts():
            for duty, delay, pad, line_in, line_out, decision in self.whole(self.slicer_edges(odd, start, stop)):
                key = (self.rate(line_in), self.range(line_in), delay, duty)
                found.setdefault(key, []).append((decision - pad, line_in, line_out))
        return {key: values[-2] if len(values) > 1 else values[-1] for key, values in found.items()}

    def duty_delays(self):
        """Delay of duty_adjust's falling edge, from the receiver's falling
        edge to its own, for each duty code at full rate and range 0. A code
        counts where it held while the edge crossed the block. Other codes
        take their last edge, and code 0 the median of its edges."""
        found = {}
        for start, stop in self.bursts():
            if self.rate(start + 1e-12) != "full":
                continue
            entries, exits = fifo(self.ckr_fall, self.ckw_fall, start, stop)
            for entry, leave in zip(entries, exits):
                if math.isnan(leave) or self.range(entry) != 0:
                    continue
                duty = self.duty(entry - GUARD)
                if duty == self.duty(leave + SETTLE):
                    found.setdefault(duty, []).append(leave - entry)
        return {duty: float(np.median(delays)) if duty == 0 else delays[-1] for duty, delays in found.items()}

    def high_times(self, edges):
        """High time at the even slicer clock, and the line's own change of
        high time, for the even edge whose line input and output rise at
        the given times."""
        lin, lout = edges
        rise = self.cke_rise[self.cke_rise > lout]
        lin_fall = self.ckl_fall[self.ckl_fall > lin]
        lout_fall = self.ckd_fall[self.ckd_fall > lout]
        if len(rise) == 0 or len(lin_fall) == 0 or len(lout_fall) == 0:
            return math.nan, math.nan
        fall = self.cke_fall[self.cke_fall > rise[0]]
        if len(fall) == 0:
            return math.nan, math.nan
        return fall[0] - rise[0], (lout_fall[0] - lout) - (lin_fall[0] - lin)

    # pulse counts

    def checkpoints(self, start, stop):
        """Times in a segment at which every pulse sent so far has arrived:
        each reopening after a park of at least QUIET, and the segment's end."""
        points = []
        for opening in self.opens[(self.opens > start) & (self.opens < stop)]:
            before = self.shuts[self.shuts < opening]
            if len(before) and opening - before[-1] >= QUIET:
                points.append(opening)
        return points + [stop]

    def lost_and_slip(self, start, when):
        """Pulses lost or gained on the way to the slicers, and the RX
        divider's slip against the TX count, from the segment's start to when."""
        end = self.t[-1]
        sent = since(self.gclk, start, when)
        receiver = since(self.ckr_rise, start, min(when + RECEIVER_LOOKAHEAD, end))
        late = min(when + LOOKAHEAD, end)
        even = since(self.even, start + LOOKAHEAD, late)
        odd = since(self.odd, start + LOOKAHEAD, late)
        if self.rate(start + 1e-12) == "full":
            divider = since(self.cko_rise, start + LOOKAHEAD - DIVIDER_LEAD, late)
            return max(abs(sent - receiver), abs(sent - even), abs(sent - odd)), abs(sent - divider)
        # After the reset the first edge sent goes to the even slicer, so the
        # odd slicer deciding first is a slip even where the counts agree.
        first_even = self.even[self.even > start + LOOKAHEAD][:1]
        first_odd = self.odd[self.odd > start + LOOKAHEAD][:1]
        swapped = int(len(first_odd) > 0 and (len(first_even) == 0 or first_odd[0] < first_even[0]))
        return max(abs(sent - receiver), abs(sent - even - odd)), abs(even - (sent + 1) // 2) + swapped

    def first_edges(self):
        """For each counted opening, the delay from the first gated edge to
        the first RX edge, less the same delay for the last edge of that
        opening, or nan where the receiver's edges do not match those sent."""
        shifts = []
        for index, opening in enumerate(self.opens[1:], 1):
            # The gate passes the edge it latched before the enable fell, so
            # an opening's edges run up to the next opening.
            following = self.opens[index + 1] if index + 1 < len(self.opens) else self.t[-1]
            sent = self.gclk[(self.gclk > opening) & (self.gclk < following)]
            received = self.ckr_rise[(self.ckr_rise > sent[0]) & (self.ckr_rise < following)] if len(sent) else []
            if len(sent) < 2 or len(received) != len(sent):
                shifts.append(math.nan)
                continue
            shifts.append((received[0] - sent[0]) - (received[-1] - sent[-1]))
        return shifts


# FIGURES

def duty_figures(change):
    """Range, largest step and reversals of the duty code from its measured
    unit weights, composed over every pair of adjacent codes from -32 to 31,
    and the composed code 31 against the measured one."""
    weights = [change[unit] for unit in DUTY_UNITS]

    def composed(code):
        bits = code & 63
        return sum(weight for bit, weight in enumerate(weights) if bits >> bit & 1)

    steps = [composed(code + 1) - composed(code) for code in range(-32, 31)]
    return {
        "duty_range_ui": min(-change[-32], change[31]) / UI["full"],
        "duty_step_ui": max(abs(step) for step in steps) / UI["full"],
        "duty_reversals": sum(step <= 0 for step in steps),
        "duty_compose_error_ps": abs(composed(31) - change[31]) * 1e12,
    }


def measure(workdir, vdd, missing=None):
    """Figures of the run. Codes with no whole edge are listed in missing,
    and their figures left out."""
    missing = [] if missing is None else missing
    run = Run(read_wrdata(pathlib.Path(workdir) / "clock_path.dat"), vdd)
    figures = {}

    # insertion delays and high times
    even, odd = run.insertions(False), run.insertions(True)
    for (rate, rng), codes in INSERTION_CODES.items():
        tag = f"{rate}_r{rng}"
        found = {}
        for code in codes:
            key = (rate, rng, code, 0)
            if key not in even or key not in odd:
                missing.append(f"{tag} code {code}")
                continue
            found[code] = (even[key][0], odd[key][0], run.high_times(even[key][1:]))
            figures[f"ins_{tag}_{code}_even_ps"] = even[key][0] * 1e12
            figures[f"ins_{tag}_{code}_odd_ps"] = odd[key][0] * 1e12
            figures[f"high_{tag}_{code}_ps"] = found[code][2][0] * 1e12
        if 0 in found:
            changes = [abs(found[code][2][1] - found[0][2][1]) for code in found]
            figures[f"line_high_change_{tag}_ps"] = max(changes) * 1e12
            if 127 in found:
                figures[f"delay_range_{tag}_ui"] = (found[127][0] - found[0][0]) / UI[rate]

    # duty codes
    # The receiver's high time drifts for tens of ns after a reopening, so
    # the duty code's effect is taken across duty_adjust alone.
    delays = run.duty_delays()
    absent = [code for code in (0,) + DUTY_CODES if code not in delays]
    if absent:
        missing.append(f"duty codes {absent}")
    else:
        figures.update(duty_figures({code: delays[code] - delays[0] for code in DUTY_CODES}))

    # pulse counts at every drained checkpoint, added over the segments
    lost = slip = 0
    for start, stop in run.segments:
        worst = 0
        for when in run.checkpoints(start, stop):
            run_lost, run_slip = run.lost_and_slip(start, when)
            worst, slip = max(worst, run_lost), max(slip, run_slip)
        lost += worst
    figures["lost_pulses"] = lost
    figures["divider_slip"] = slip
    shifts = run.first_edges()
    if not shifts or any(math.isnan(shift) for shift in shifts):
        missing.append("first edges")
    else:
        figures["first_edge_ps"] = max(shifts, key=abs) * 1e12
    if "high_full_r0_0_ps" in figures:
        figures["high_time_ps"] = figures["high_full_r0_0_ps"]
    return figures


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    missing = []
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = measure(workdir, vdd, missing)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"clock_path: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        elif math.isfinite(value):
            print(f"{name} = {value:.4g}")
        else:
            missing.append(name)
    if missing:
        print(f"clock_path: not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
