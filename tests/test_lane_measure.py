import math
import os
import pathlib
import sys
import tempfile
import unittest

import numpy as np

from lanemeas import MeasureError, eye, prbs
from lanemeas.lane import (UI, first_bit_time, instance_nets, measure_eyes, model_heights, sampling_instants,
                           subckt_pins, worst_figures)
from lanemeas.worst import worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 1e-12
VDD = 1.8
VREF = 0.9
AMPLITUDE = 0.2
DATA_START = 6e-9      # first sent bit's edge at the receiver
BITS = 160


def nrz(time, values, start, low, high, edge):
    """Trapezoid NRZ with each edge centred on start + k UI."""
    corners = [(time[0], high if values[0] else low)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            centre = start + index * UI
            before, after = (low, high) if values[index] else (high, low)
            corners += [(centre - edge / 2, before), (centre + edge / 2, after)]
    corners.append((time[-1], corners[-1][1]))
    corner_times, levels = zip(*corners)
    return np.interp(time, corner_times, levels)


def clock(time, first_rise, period=2 * UI, high=0.6 * UI, edge=50e-12):
    """0 to VDD clock whose mid crossings rise at first_rise + k period and
    fall `high` later."""
    rises = first_rise + period * np.arange(-1, round((time[-1] - first_rise) / period) + 2)
    corners = np.stack([rises - edge / 2, rises + edge / 2, rises + high - edge / 2, rises + high + edge / 2], axis=1)
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(time, corners.ravel(), levels)


def lane_table(sent, late_even=0.0, late_odd=0.0, vref_even=VREF, vref_odd=VREF, amplitude=AMPLITUDE,
               data_start=DATA_START):
    """Slicer input carrying `sent` from data_start, 250 ps edges, and the
    even and odd slicer clocks rising at the middle of their bits plus a
    lateness in UI."""
    time = np.arange(round((data_start + (len(sent) - 4) * UI) / STEP)) * STEP
    table = {"time": time,
             "v(dq_rx)": nrz(time, sent, data_start, VREF - amplitude, VREF + amplitude, 250e-12),
             "v(xslice.vref_e)": np.full_like(time, vref_even),
             "v(xslice.vref_o)": np.full_like(time, vref_odd)}
    table["v(xslice.cke)"] = clock(time, data_start + (0.5 + late_even) * UI)
    table["v(xslice.cko)"] = clock(time, data_start + (1.5 + late_odd) * UI)
    return table


# WORST OF SEVERAL FIGURES

class WorstTest(unittest.TestCase):

    def test_either_order(self):
        for values in ([0.102, 0.031], [0.031, 0.102]):
            self.assertEqual(worst(values, True, "phase"), 0.102)
            self.assertEqual(worst(values, False, "height"), 0.031)

    def test_missing_figure_fails_in_either_place(self):
        for values in ([0.102, math.nan], [math.nan, 0.102], [0.102, None], [None, 0.102], [0.1, "x"]):
            for largest in (True, False):
                with self.assertRaises(MeasureError):
                    worst(values, largest, "phase")
        with self.assertRaisesRegex(MeasureError, "no figures"):
            worst([], True, "phase")

    def test_eye_figures_in_either_order(self):
        first = eye.Eye(height=0.30, width=0.90, centre=0.52, phase_error=0.02)
        second = eye.Eye(height=0.25, width=0.95, centre=0.41, phase_error=-0.09)
        for pair in ((first, second), (second, first)):
            figures = worst_figures(pair)
            self.assertEqual((figures["eye_height"], figures["eye_width"], figures["phase_error"]),
                             (0.25, 0.90, 0.09))

    def test_closed_eye_on_either_side(self):
        skewed = eye.Eye(height=0.30, width=0.90, centre=0.60, phase_error=0.10)
        closed = eye.Eye(height=0.01, width=0.0, centre=math.nan, phase_error=math.nan)
        for pair in ((skewed, closed), (closed, skewed)):
            figures = worst_figures(pair)
            self.assertEqual(figures["eye_height"], 0.01)
            self.assertEqual(figures["eye_width"], 0.0)
            self.assertIsInstance(figures["phase_error"], MeasureError)


# SAMPLING INSTANTS

class SamplingInstantsTest(unittest.TestCase):

    def setUp(self):
        self.table = lane_table(prbs.prbs7(BITS), late_odd=0.1)

    def test_rising_crossings_plus_aperture(self):
        settle = DATA_START + 20 * UI
        found = sampling_instants(self.table, "v(xslice.cko)", VDD, settle, 20e-12)
        first = DATA_START + 1.5 * UI + 0.1 * UI + 20e-12
        expected = first + 2 * UI * np.arange(200)
        expected = expected[(expected > settle) & (expected < self.table["time"][-1] - UI)]
        np.testing.assert_allclose(found, expected, atol=0.5e-12, rtol=0)

    def test_negative_aperture(self):
        settle = DATA_START + 20 * UI
        late = sampling_instants(self.table, "v(xslice.cke)", VDD, settle, 15e-12)
        early = sampling_instants(self.table, "v(xslice.cke)", VDD, settle, -15e-12)
        np.testing.assert_allclose(late[1:] - early[1:len(late)], 30e-12, atol=0.5e-12, rtol=0)

    def test_stuck_clock_or_missing_input(self):
        table = dict(self.table, **{"v(xslice.cke)": np.full_like(self.table["time"], VDD)})
        with self.assertRaisesRegex(MeasureError, "only 0 edges"):
            sampling_instants(table, "v(xslice.cke)", VDD, 0.0, 0.0)
        with self.assertRaisesRegex(MeasureError, "no v\\(xslice.ckx\\)"):
            sampling_instants(self.table, "v(xslice.ckx)", VDD, 0.0, 0.0)
        with self.assertRaisesRegex(MeasureError, "aperture"):
            sampling_instants(self.table, "v(xslice.cke)", VDD, 0.0, math.nan)


# EYES

class MeasureEyesTest(unittest.TestCase):

    def setUp(self):
        self.sent = prbs.prbs7(BITS)
        self.settle = DATA_START + 20 * UI

    def test_centred_and_late_slicers(self):
        table = lane_table(self.sent, late_odd=0.1, vref_even=VREF - 0.03, vref_odd=VREF + 0.02)
        (even, odd), (middle_even, middle_odd) = measure_eyes(table, VDD, self.sent, self.settle, 0.0)
        # The edges slew 1 V/UI, so each edge spends 0.024 UI plus the
        # reference's offset inside the 24 mV band.
        self.assertAlmostEqual(even.height, 2 * AMPLITUDE, places=6)
        self.assertAlmostEqual(even.width, 1 - 2 * 0.054, delta=0.002)
        self.assertAlmostEqual(even.phase_error, 0.0, delta=0.002)
        self.assertAlmostEqual(odd.height, 2 * AMPLITUDE, places=6)
        self.assertAlmostEqual(odd.width, 1 - 2 * 0.044, delta=0.002)
        self.assertAlmostEqual(odd.phase_error, -0.1, delta=0.002)
        self.assertAlmostEqual(middle_even, 0.03, places=6)
        self.assertAlmostEqual(middle_odd, -0.02, places=6)

    def test_aperture_moves_the_sampling_point(self):
        table = lane_table(self.sent, late_even=-0.1)
        (even, _), _ = measure_eyes(table, VDD, self.sent, self.settle, 0.1 * UI)
        self.assertAlmostEqual(even.phase_error, 0.0, delta=0.002)

    def test_height_on_the_edge(self):
        # 0.25 UI late, the window's far end sits 0.07 UI into the next edge
        table = lane_table(self.sent, late_even=0.25)
        (even, _), _ = measure_eyes(table, VDD, self.sent, self.settle, 0.0)
        self.assertAlmostEqual(even.height, 0.26, delta=0.002)
        self.assertAlmostEqual(even.phase_error, -0.25, delta=0.002)

    def test_closed_eye_on_either_side(self):
        for closed in ("even", "odd"):
            offsets = {"vref_even": VREF, "vref_odd": VREF, f"vref_{closed}": VREF + 0.19}
            table = lane_table(self.sent, late_even=0.05, **offsets)
            eyes, _ = measure_eyes(table, VDD, self.sent, self.settle, 0.0)
            shut = eyes[0] if closed == "even" else eyes[1]
            self.assertEqual(shut.width, 0.0)
            figures = worst_figures(eyes)
            self.assertEqual(figures["eye_width"], 0.0)
            self.assertIsInstance(figures["phase_error"], MeasureError)

    def test_missing_or_garbled_input(self):
        table = lane_table(self.sent)
        del table["v(xslice.vref_o)"]
        with self.assertRaisesRegex(MeasureError, "vref_o"):
            measure_eyes(table, VDD, self.sent, self.settle, 0.0)
        table = lane_table(self.sent)
        table["v(dq_rx)"] = np.full_like(table["time"], VREF + 0.1)
        with self.assertRaises(MeasureError):
            measure_eyes(table, VDD, self.sent, self.settle, 0.0)


# FIRST BIT ON THE PAD

def pad_table(sent, first_edge, inverted=False, extra=8):
    time = np.arange(round((first_edge + (len(sent) + extra) * UI) / STEP)) * STEP
    values = 1 - np.asarray(sent) if inverted else sent
    # parked high ahead of the first bit
    values = np.concatenate(([1], values))
    pad = nrz(time, values, first_edge - UI, 0.4, 1.6, 60e-12)
    return {"time": time, "v(dq_tx)": pad}


class FirstBitTimeTest(unittest.TestCase):

    def setUp(self):
        self.sent = prbs.prbs7(BITS)

    def test_known_edge_and_shift(self):
        for first_edge in (6.0e-9, 6.137e-9):
            table = pad_table(self.sent, first_edge)
            self.assertAlmostEqual(first_bit_time(table, self.sent, 7.5e-9), first_edge, delta=2e-12)

    def test_inverted_or_short_or_missing(self):
        with self.assertRaisesRegex(MeasureError, "agrees"):
            first_bit_time(pad_table(self.sent, 6e-9, inverted=True), self.sent, 7.5e-9)
        with self.assertRaisesRegex(MeasureError, "sent bits to place"):
            first_bit_time(pad_table(self.sent[:80], 6e-9), self.sent[:80], 7.5e-9)
        with self.assertRaisesRegex(MeasureError, "v\\(dq_tx\\)"):
            first_bit_time({"time": np.arange(10) * 1e-9}, self.sent, 2e-9)


# MODEL ON THE LANE'S INSTANTS

def model_table(sent, start, amplitude, late=0.0, length=None):
    """The model's slicer input, timed from the first sent bit's edge at the
    pad, which the lane puts at `start`."""
    length = len(sent) + 8 if length is None else length
    time = np.arange(round(length * UI / STEP)) * STEP
    at_receiver = DATA_START - start + late * UI
    return {"time": time,
            "v(dq_rx)": nrz(time, sent, at_receiver, VREF - amplitude, VREF + amplitude, 250e-12),
            "v(vref_e)": np.full_like(time, VREF), "v(vref_o)": np.full_like(time, VREF)}


class ModelHeightsTest(unittest.TestCase):

    def setUp(self):
        self.sent = prbs.prbs7(BITS)
        self.lane = lane_table(self.sent)
        self.settle = DATA_START + 20 * UI
        self.start = 4.9e-9

    def test_model_folded_at_lane_instants(self):
        heights = model_heights(self.lane, model_table(self.sent, self.start, 0.1), VDD, self.sent,
                                self.settle, 0.0, self.start)
        np.testing.assert_allclose(heights, [0.2, 0.2], atol=1e-6)

    def test_late_model_is_read_late(self):
        # the lane's instants fall 0.25 UI early in the model's eye
        heights = model_heights(self.lane, model_table(self.sent, self.start, 0.1, late=-0.25), VDD,
                                self.sent, self.settle, 0.0, self.start)
        np.testing.assert_allclose(heights, [0.13, 0.13], atol=1e-3)

    def test_short_or_missing_model(self):
        with self.assertRaisesRegex(MeasureError, "model's record"):
            model_heights(self.lane, model_table(self.sent, self.start, 0.1, length=30), VDD, self.sent,
                          self.settle, 0.0, self.start)
        model = model_table(self.sent, self.start, 0.1)
        del model["v(vref_o)"]
        with self.assertRaisesRegex(MeasureError, "vref_o"):
            model_heights(self.lane, model, VDD, self.sent, self.settle, 0.0, self.start)


class ModelEyeTest(unittest.TestCase):
    """The bench's model_eye with a stand-in for the model program."""

    def setUp(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import lane
        self.lane = lane
        self.sent = prbs.prbs7(BITS)
        self.pad_edge = 5.2e-9
        table = lane_table(self.sent)
        pads = pad_table(self.sent, self.pad_edge, extra=(len(table["time"]) * STEP - self.pad_edge) / UI
                         - len(self.sent))
        table["v(dq_tx)"] = pads["v(dq_tx)"][:len(table["time"])]
        table["v(bclk_tx)"] = clock(table["time"], self.pad_edge - 1e-9, period=8 * UI, high=4 * UI)
        self.table = table
        self.calls = []

    def fake_waveforms(self, amplitude, columns=("time", "v(dq_rx)", "v(vref_e)", "v(vref_o)")):
        def waveforms(figures_path, folder, codes, victim, neighbours, shifts):
            self.calls.append(shifts)
            model = model_table(self.sent, self.pad_edge, amplitude)
            path = pathlib.Path(folder) / "model_wave_0.dat"
            np.savetxt(path, np.column_stack([model[name] for name in columns]), fmt="%.6e",
                       header=" ".join(columns), comments="")
            return [path], {}
        return waveforms

    def model_eye(self, waveforms):
        original = self.lane.link.waveforms
        self.lane.link.waveforms = waveforms
        try:
            with tempfile.TemporaryDirectory() as folder:
                return self.lane.model_eye(self.table, VDD, self.sent, DATA_START + 20 * UI, {}, None, folder,
                                           (0x15, 0x5A), 8e-9, 0.0)
        finally:
            self.lane.link.waveforms = original

    def test_height_and_neighbour_shift(self):
        self.assertAlmostEqual(self.model_eye(self.fake_waveforms(0.1)), 0.2, delta=1e-4)
        shift = (8e-9 + 25e-12 - self.pad_edge) / UI
        self.assertEqual(len(self.calls), 1)
        self.assertAlmostEqual(self.calls[0][0][0], shift, delta=0.01)
        self.assertAlmostEqual(self.calls[0][0][1], shift, delta=0.01)

    def test_garbled_model_file(self):
        with self.assertRaisesRegex(MeasureError, "vref_o"):
            self.model_eye(self.fake_waveforms(0.1, columns=("time", "v(dq_rx)", "v(vref_e)")))


# SLICE PINS

class SlicePinsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "slice.spice"

    def tearDown(self):
        self.folder.cleanup()

    def test_order_across_continuations(self):
        self.path.write_text("* top\n.SUBCKT slice clk d $ clock and data\n* inputs\n+ q\n+ vdd vss\n"
                             "x1 a b c\n.ends\n.subckt other x y\n.ends\n")
        self.assertEqual(subckt_pins(self.path, "slice"), ["clk", "d", "q", "vdd", "vss"])
        self.assertEqual(instance_nets(["clk", "d", "q", "vdd", "vss"],
                                       {"vss": "0", "q": "q", "d": "d", "vdd": "vdd", "clk": "clk"}),
                         ["clk", "d", "q", "vdd", "0"])

    def test_missing_or_extra_pin(self):
        with self.assertRaisesRegex(MeasureError, "no pin d"):
            instance_nets(["clk", "q"], {"clk": "clk", "d": "d", "q": "q"})
        with self.assertRaisesRegex(MeasureError, "pin spare"):
            instance_nets(["clk", "spare"], {"clk": "clk"})

    def test_missing_or_doubled_subckt(self):
        self.path.write_text(".subckt other a b\n.ends\n")
        with self.assertRaisesRegex(MeasureError, "0 definitions"):
            subckt_pins(self.path, "slice")
        self.path.write_text(".subckt slice a b\n.ends\n.subckt slice a b\n.ends\n")
        with self.assertRaisesRegex(MeasureError, "2 definitions"):
            subckt_pins(self.path, "slice")
        with self.assertRaisesRegex(MeasureError, "not found"):
            subckt_pins(self.path.with_name("none.spice"), "slice")

    def test_project_slice_matches_the_bench(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import lane
        pins = subckt_pins(ROOT / "levels" / "slice.spice", "slice")
        static = {name: 0 for name in ("de1", "de0", "oe", "odt_en", "ref_en", "ck_en", "range", "rate_half")}
        static.update({f"{group}{i}": 0 for group, width in (("refe", 6), ("refo", 6), ("dly", 7), ("duty", 6))
                       for i in range(width)})
        nets = instance_nets(pins, lane.slice_nets(static))
        self.assertEqual(nets[pins.index("vss")], "0")
        self.assertEqual(len(nets), len(pins))


if __name__ == "__main__":
    unittest.main()
