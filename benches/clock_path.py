#!/usr/bin/env python3

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lanemeas.bits import crossings  # noqa: E402

RUNS = (("full", 0), ("full", 1), ("half", 0), ("half", 1))
UI = {"full": 625e-12, "half": 1250e-12}
DUTY_CODES = (-32, -31, -17, -16, -1, 0, 1, 2, 15, 16, 30, 31)
DUTY_PAIRS = ((-32, -31), (-17, -16), (-1, 0), (0, 1), (1, 2), (15, 16), (30, 31))
DELAY_CODES = {(0, 0, 0): 0, (1, 0, 0): 64, (0, 1, 1): 63, (1, 1, 1): 127}
PAD_WINDOW = 1.0e-9
DECISION_WINDOW = 1.0e-9
MUX_WINDOW = 0.5e-9
DIVIDER_LEAD = 0.3e-9
LOOKAHEAD = 3e-9
RECEIVER_LOOKAHEAD = 0.8e-9
SETTLE = 50e-12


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
    time = data[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def last_before(edges, when, window):
    """The last edge within window before when, or nan."""
    found = edges[(edges <= when) & (edges > when - window)]
    return found[-1] if len(found) else math.nan


def count_before(edges, when):
    return int(np.searchsorted(edges, when))


# ONE RUN

class Run:
    def __init__(self, table, vdd, rate):
        self.rate = rate
        half = vdd / 2
        t = table["time"]
        self.t = t
        edge = lambda name, rising=True: crossings(t, table[f"v({name})"], half, rising)
        self.opens = edge("gate_en")
        self.shuts = edge("gate_en", False)
        if len(self.opens) == 0:
            raise MeasureError("the gate never opens")
        self.gclk = edge("gclk")
        self.ckr_rise = edge("ckr")
        self.ckr_fall = edge("ckr", False)
        self.ckw_rise = edge("ckw")
        self.ckw_fall = edge("ckw", False)
        self.ckl_rise = edge("ckl")
        self.ckl_fall = edge("ckl", False)
        self.ckd_rise = edge("ckd")
        self.ckd_fall = edge("ckd", False)
        self.cke_rise = edge("cke")
        self.cke_fall = edge("cke", False)
        self.cko_rise = edge("cko")
        self.even = edge("sae_n", False)
        self.odd = edge("sao_n", False)
        pad = table["v(ckp_rx)"] - table["v(ckn_rx)"]
        self.pad_rise = crossings(t, pad, 0.0, True)
        self.pad_fall = crossings(t, pad, 0.0, False)
        self.codes = self._intervals(table, half)

    def _intervals(self, table, half):
        """Intervals of constant delay and duty code as (start, end, delay, duty)."""
        bits = lambda names: np.array([table[f"v({n})"] > half for n in names]).T.astype(int)
        delay_bits = bits(["dly6", "dly5", "dly0"])
        duty_bits = bits([f"duty{i}" for i in range(5, -1, -1)])
        weights = np.array([-32, 16, 8, 4, 2, 1])
        key = np.hstack([delay_bits, duty_bits])
        change = np.nonzero(np.any(np.diff(key, axis=0) != 0, axis=1))[0] + 1
        starts = np.concatenate([[0], change])
        ends = np.concatenate([change, [len(self.t) - 1]])
        result = []
        for start, end in zip(starts, ends):
            delay = DELAY_CODES.get(tuple(delay_bits[start]))
            if delay is None:
                raise MeasureError(f"unexpected delay bits {delay_bits[start]} at {self.t[start]:.3e}")
            result.append((self.t[start], self.t[end], delay, int(duty_bits[start] @ weights)))
        return result

    # pulse counts

    def expected(self, count, odd=False):
        if self.rate == "full":
            return count
        return count // 2 if odd else (count + 1) // 2

    def checkpoints(self):
        """Times at which every pulse sent so far has arrived: each reopening
        and the end of the run."""
        return list(self.opens[1:]) + [self.t[-1]]

    def counts(self, when):
        """Pulses sent and received between the first counted opening and when."""
        base = self.checkpoints()[0]
        first = [edges[~np.isnan(edges)][:1] for edges in (self.slicer_edges(False)[4], self.slicer_edges(True)[4])]
        first = [edge[0] for edge in first if len(edge)]
        drained = min(first) - 1e-12 if first else base
        # The RX side is counted a little past the reopening, before the first
        # new edge can reach it, so that slow edges still on their way at ss
        # are not taken for lost ones.
        late = min(when + LOOKAHEAD, self.t[-1])
        early = min(when + RECEIVER_LOOKAHEAD, self.t[-1])
        since = lambda edges, start, stop: count_before(edges, stop) - count_before(edges, start)
        return {"sent": since(self.gclk, base, when), "receiver": since(self.ckr_rise, base, early),
                "even": since(self.even, drained, late), "odd": since(self.odd, drained, late),
                "divider": since(self.cko_rise, drained - DIVIDER_LEAD, late)}

    def lost_and_slip(self, when):
        """Pulses lost or gained on the way to the slicers, and the RX divider's
        slip against the TX count, between the first counted opening and when."""
        got = self.counts(when)
        sent = got["sent"]
        if self.rate == "full":
            lost = max(abs(sent - got[k]) for k in ("receiver", "even", "odd"))
            return lost, abs(sent - got["divider"])
        lost = max(abs(sent - got["receiver"]), abs(sent - got["even"] - got["odd"]))
        base = self.checkpoints()[0]
        even_first = self.even[self.even > base][:1]
        odd_first = self.odd[self.odd > base][:1]
        starts_even = len(even_first) and (not len(odd_first) or even_first[0] < odd_first[0])
        expected = (sent + 1) // 2 if starts_even else sent // 2
        return lost, abs(got["even"] - expected)

    # edge association

    def slicer_edges(self, odd):
        """For each slicer clock edge after the first reopening: its RX pad
        crossing, receiver edge, line input and output edges, and the
        decision that follows it. Edges are counted from the first
        reopening, when the path is empty, and at half rate each line edge
        is traced back to the duty_adjust edge just before it."""
        base = self.checkpoints()[0] - SETTLE
        after = lambda edges: edges[edges > base]
        line_in = after(self.ckl_fall if odd else self.ckl_rise)
        line_out = after(self.ckd_fall if odd else self.ckd_rise)
        # At range 1 the bring-up's last edges can still be inside the line
        # at the first counted opening.
        if len(line_in):
            line_out = line_out[line_out > line_in[0]]
        cross = self.pad_fall if odd and self.rate == "full" else self.pad_rise
        if self.rate == "full":
            source = after(self.ckr_fall if odd else self.ckr_rise)
        else:
            duty_out = after(self.ckw_rise)
            receiver = after(self.ckr_rise)
            index = np.searchsorted(duty_out, line_in, side="right") - 1
            valid = (index >= 0) & (index < len(receiver))
            source = np.full(len(line_in), math.nan)
            source[valid] = receiver[index[valid]]
            late = np.zeros(len(line_in), bool)
            late[valid] = line_in[valid] - duty_out[index[valid]] > MUX_WINDOW
            source[late] = math.nan
        if self.rate == "full":
            duty_edges = after(self.ckw_fall if odd else self.ckw_rise)
        else:
            duty_edges = np.full(len(source), math.nan)
        count = min(len(source), len(line_in), len(line_out), len(duty_edges))
        self.duty_edges = duty_edges[:count]
        pads = np.array([last_before(cross, when, PAD_WINDOW) for when in source[:count]])
        decisions = self.odd if odd else self.even
        follow = np.searchsorted(decisions, line_out[:count])
        found = np.full(count, math.nan)
        inside = follow < len(decisions)
        found[inside] = decisions[follow[inside]]
        found[found > line_out[:count] + DECISION_WINDOW] = math.nan
        return pads, source[:count], line_in[:count], line_out[:count], found

    def insertion(self, start, end, odd, at_receiver=False):
        """Insertion delay from the RX pad to the decision of the last edge
        that crossed the whole line, or with at_receiver the whole of
        duty_adjust, while the code stood between start and end."""
        pads, source, line_in, line_out, decisions = self.slicer_edges(odd)
        entry, leave = (source, self.duty_edges) if at_receiver else (line_in, line_out)
        ok = (entry > start + SETTLE) & (leave < end - SETTLE) & ~np.isnan(pads) & ~np.isnan(decisions)
        ok &= ~np.isnan(entry) & ~np.isnan(leave)
        if not np.any(ok):
            return math.nan, (math.nan, math.nan)
        # The last edge before the gate shuts can leave its clock high through
        # the park, so the edge before it is taken where there is one.
        chosen = np.nonzero(ok)[0]
        index = chosen[-2] if len(chosen) > 1 else chosen[-1]
        return decisions[index] - pads[index], (line_in[index], line_out[index])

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

    def first_edges(self):
        """For each opening, the delay from the first gated edge to the first
        RX edge, less the same delay for the last edge of that opening."""
        shifts = []
        for opening in self.opens:
            after = self.shuts[self.shuts > opening]
            closing = after[0] if len(after) else self.t[-1]
            sent = self.gclk[(self.gclk > opening) & (self.gclk < closing)]
            if len(sent) < 2:
                continue
            first_rx = count_before(self.ckr_rise, sent[0])
            last_rx = first_rx + len(sent) - 1
            if last_rx >= len(self.ckr_rise):
                shifts.append(math.inf)
                continue
            first = self.ckr_rise[first_rx] - sent[0]
            last = self.ckr_rise[last_rx] - sent[-1]
            shifts.append(first - last)
        return shifts


# FIGURES

def measure(workdir, vdd, missing=None):
    """Figures of the four runs. Codes with no whole edge are listed in
    missing, and their figures left out."""
    figures = {}
    missing = [] if missing is None else missing
    lost = 0
    slip = 0
    first_worst = 0.0
    for number, (rate, rng) in enumerate(RUNS):
        run = Run(read_wrdata(workdir / f"clock_path_{number}.dat"), vdd, rate)
        tag = f"{rate}_r{rng}"

        # pulse counts at every reopening and at the end
        # The receiver has no defined state before the first edge after power
        # up, so the bench opens the gate once for bring-up and the counts
        # start from the next opening.
        # A run that ends at code 127 may still hold edges in flight at its
        # end, so its last opening is counted only where it drains.
        checkpoints = run.checkpoints()
        if run.codes[-1][2] != 0:
            checkpoints = checkpoints[:-1]
        worst_lost = 0
        for when in checkpoints[1:]:
            run_lost, run_slip = run.lost_and_slip(when)
            worst_lost = max(worst_lost, run_lost)
            slip = max(slip, run_slip)
        lost += worst_lost
        for shift in run.first_edges()[1:]:
            if abs(shift) > abs(first_worst):
                first_worst = shift

        # delay codes
        found = {}
        for start, end, delay, duty in run.codes:
            if duty != 0 or delay in found:
                continue
            even, edges = run.insertion(start, end, odd=False)
            odd, _ = run.insertion(start, end, odd=True)
            if not math.isnan(even) and not math.isnan(odd):
                found[delay] = (even, odd, run.high_times(edges))
        for code in (0, 63, 64, 127):
            if code not in found:
                missing.append(f"{tag} code {code}")
        for code in (0, 64, 127):
            if code in found:
                even, odd, (high, _) = found[code]
                figures[f"ins_{tag}_{code}_even_ps"] = even * 1e12
                figures[f"ins_{tag}_{code}_odd_ps"] = odd * 1e12
                figures[f"high_{tag}_{code}_ps"] = high * 1e12
        if 0 in found:
            changes = [abs(found[code][2][1] - found[0][2][1]) for code in (63, 64, 127) if code in found]
            if changes:
                figures[f"line_high_change_{tag}_ps"] = max(changes) * 1e12
            if 127 in found:
                figures[f"delay_range_{tag}_ui"] = (found[127][0] - found[0][0]) / UI[rate]
        if 63 in found and 64 in found:
            figures[f"delay_step_{tag}_ui"] = abs(found[64][0] - found[63][0]) / UI[rate]

        # duty codes
        if number == 0:
            odd = {}
            for start, end, delay, duty in run.codes:
                if delay == 0 and start > run.opens[-1]:
                    value, _ = run.insertion(start, end, odd=True, at_receiver=True)
                    if not math.isnan(value):
                        odd[duty] = value
            absent = [code for code in DUTY_CODES if code not in odd]
            if absent:
                missing.append(f"duty codes {absent}")
            else:
                change = {code: odd[code] - odd[0] for code in DUTY_CODES}
                steps = [change[b] - change[a] for a, b in DUTY_PAIRS]
                figures["duty_range_ui"] = min(-change[-32], change[31]) / UI["full"]
                figures["duty_step_ui"] = max(abs(step) for step in steps) / UI["full"]
                figures["duty_reversals"] = sum(step <= 0 for step in steps)

    figures["lost_pulses"] = lost
    figures["divider_slip"] = slip
    figures["first_edge_ps"] = first_worst * 1e12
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
        else:
            print(f"{name} = {value:.4g}")
    if missing:
        print(f"clock_path: no whole edge at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
