import math
import os
import tempfile
import unittest

import numpy as np

from lanemeas import MeasureError, bits, energy, eye, prbs, waveform

UI = 625e-12
STEP = 1e-12
VREF = 0.9
AMPLITUDE = 0.2


def nrz(values, rise=250e-12, fall=250e-12, rise_delay=0.0, fall_delay=0.0, amplitude=AMPLITUDE):
    """Trapezoid NRZ about VREF with edges centred on the bit boundaries plus a delay."""
    level = [VREF - amplitude, VREF + amplitude]
    corners = [(0.0, level[values[0]])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        rising = values[index] == 1
        centre = index * UI + (rise_delay if rising else fall_delay)
        half = (rise if rising else fall) / 2
        corners += [(centre - half, level[values[index - 1]]), (centre + half, level[values[index]])]
    end = len(values) * UI
    corners.append((end, level[values[-1]]))
    time = np.arange(round(end / STEP) + 1) * STEP
    corner_times, corner_levels = zip(*corners)
    return time, np.interp(time, corner_times, corner_levels)


def eye_of(values, phase=0.5, offset=0.0, vref=VREF, band=0.024, window=0.12, **edges):
    time, v = nrz(values, **edges)
    starts = (np.arange(len(values) - 1) + offset) * UI
    folded = eye.fold(time, v, vref, starts, values[:-1], UI)
    return eye.measure(folded, phase, band=band, window=window)


# WAVEFORM FILES

class ReadTableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "lane.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def assertFails(self, text, *phrases):
        path = self.write(text)
        with self.assertRaises(MeasureError) as caught:
            waveform.read_table(path, ["v(dq)"])
        message = str(caught.exception)
        self.assertIn(path, message)
        for phrase in phrases:
            self.assertIn(phrase, message)

    def test_reads_requested_columns(self):
        path = self.write(" time v(dq) i(vddq)\n"
                          " 0.000000e+00 1.800000e+00 -1.000000e-03\n"
                          " 1.000000e-12 1.750000e+00 -2.500000e-03\n"
                          " 2.000000e-12 1.700000e+00 -3.000000e-03\n")
        table = waveform.read_table(path, ["i(vddq)"])
        self.assertEqual(set(table), {"time", "i(vddq)"})
        np.testing.assert_allclose(table["time"], [0, 1e-12, 2e-12])
        np.testing.assert_allclose(table["i(vddq)"], [-1e-3, -2.5e-3, -3e-3])

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "absent.txt")
        with self.assertRaisesRegex(MeasureError, "absent.txt.*not found"):
            waveform.read_table(path, ["v(dq)"])

    def test_empty_file(self):
        self.assertFails("", "empty")
        self.assertFails("\n  \n", "empty")

    def test_missing_column(self):
        self.assertFails("time v(dqs)\n0 1\n1e-12 1\n", "no column v(dq)")

    def test_first_column_not_time(self):
        self.assertFails("v(dq) time\n1 0\n1 1e-12\n", "expected 'time'")

    def test_letter_in_number(self):
        self.assertFails("time v(dq)\n0 1.8\n1e-12 1.7x5\n2e-12 1.7\n", "line 3", "'1.7x5'")

    def test_nan_and_inf(self):
        self.assertFails("time v(dq)\n0 1.8\n1e-12 nan\n2e-12 1.7\n", "line 3", "'nan'")
        self.assertFails("time v(dq)\n0 1.8\n1e-12 1.7\n2e-12 -inf\n", "line 4", "'-inf'")

    def test_truncated_last_line(self):
        self.assertFails("time v(dq)\n0 1.8\n1e-12 1.7\n2e-12\n", "line 4", "truncated")

    def test_time_not_increasing(self):
        self.assertFails("time v(dq)\n0 1.8\n2e-12 1.7\n2e-12 1.6\n", "line 4", "strictly increasing")
        self.assertFails("time v(dq)\n0 1.8\n2e-12 1.7\n1e-12 1.6\n", "line 4", "strictly increasing")

    def test_too_few_rows(self):
        self.assertFails("time v(dq)\n", "0 data rows")
        self.assertFails("time v(dq)\n0 1.8\n", "1 data rows")


class ExtremesTest(unittest.TestCase):

    def test_window_ends_are_interpolated(self):
        time = np.array([0.0, 1e-9, 2e-9])
        signal = np.array([0.0, 1.0, 0.0])
        np.testing.assert_allclose(waveform.extremes(time, signal, 0.25e-9, 0.5e-9), (0.5, 0.25))
        np.testing.assert_allclose(waveform.extremes(time, signal, 0.5e-9, 1.75e-9), (1.0, 0.25))

    def test_peak_and_trough_in_either_order(self):
        time = np.arange(101) * 1e-10
        level = np.full(101, 1.8)
        high_first, low_first = level.copy(), level.copy()
        high_first[[20, 70]] = (2.15, 0.60)
        low_first[[20, 70]] = (0.60, 2.15)
        for signal in (high_first, low_first):
            self.assertEqual(waveform.extremes(time, signal, 1e-9, 9e-9), (2.15, 0.60))

    def test_outside_window_is_ignored(self):
        time = np.arange(101) * 1e-10
        signal = np.full(101, 1.8)
        signal[[5, 95]] = (2.3, 0.4)
        self.assertEqual(waveform.extremes(time, signal, 1e-9, 9e-9), (1.8, 1.8))

    def test_bad_window_or_values(self):
        time = np.arange(11) * 1e-10
        signal = np.full(11, 1.8)
        for start, stop in ((-1e-10, 5e-10), (5e-10, 1.1e-9), (6e-10, 5e-10)):
            with self.assertRaisesRegex(MeasureError, "window"):
                waveform.extremes(time, signal, start, stop)
        signal[4] = math.nan
        with self.assertRaisesRegex(MeasureError, "not finite"):
            waveform.extremes(time, signal, 2e-10, 8e-10)
        with self.assertRaises(MeasureError):
            waveform.extremes(time, signal[:-1], 2e-10, 8e-10)


OPERATING_POINT = """Title: lane
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xslice.park)\tvoltage
\t2\tv(m.xslice.xn1.msky130_fd_pr__nfet_01v8#drain)\tvoltage
\t3\tvvdd#branch\tcurrent
\t4\tv(xslice.ckr)\tvoltage
Values:
 0\t1.890000000000000e+00
\t4.200000000000000e-06
\t9.000000000000000e-01
\t-2.500000000000000e-03
\t1.250000000000000e+00
"""


class OperatingPointTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "lane_op.raw")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_node_voltages_only(self):
        voltages = waveform.read_operating_point(self.write(OPERATING_POINT))
        self.assertEqual(voltages, {"vdd": 1.89, "xslice.park": 4.2e-6, "xslice.ckr": 1.25})

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "not found"):
            waveform.read_operating_point(os.path.join(self.folder.name, "absent.raw"))

    def test_truncated_values(self):
        text = OPERATING_POINT.rsplit("\t1.25", 1)[0]
        with self.assertRaisesRegex(MeasureError, "4 values for 5 variables"):
            waveform.read_operating_point(self.write(text))

    def test_garbled_value(self):
        with self.assertRaisesRegex(MeasureError, "xslice.park"):
            waveform.read_operating_point(self.write(OPERATING_POINT.replace("4.200000000000000e-06", "nan")))
        with self.assertRaisesRegex(MeasureError, "xslice.park"):
            waveform.read_operating_point(self.write(OPERATING_POINT.replace("4.200000000000000e-06", "4.2x")))

    def test_transient_or_empty_file(self):
        with self.assertRaisesRegex(MeasureError, "one real point"):
            waveform.read_operating_point(self.write(OPERATING_POINT.replace("No. Points: 1", "No. Points: 2")))
        with self.assertRaisesRegex(MeasureError, "no variable list or no values"):
            waveform.read_operating_point(self.write(""))

    def test_first_point_of_a_transient(self):
        text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                "Variables:\n\t0\ttime\ttime\n\t1\tv(xslice.xgate.pk)\tvoltage\n\t2\tv(ckp_tx)\tvoltage\n"
                "Values:\n 0\t0.0\n\t1.8\n\t0.9\n 1\t1e-12\n\t1.7\n\t1.1\n")
        voltages = waveform.read_operating_point(self.write(text), first_of_transient=True)
        self.assertEqual(voltages, {"xslice.xgate.pk": 1.8, "ckp_tx": 0.9})
        with self.assertRaisesRegex(MeasureError, "one real point"):
            waveform.read_operating_point(self.write(text))
        with self.assertRaisesRegex(MeasureError, "not a transient's start"):
            waveform.read_operating_point(self.write(text.replace(" 0\t0.0", " 0\t5e-12")), first_of_transient=True)
        with self.assertRaisesRegex(MeasureError, "values for 3 variables at 2 points"):
            waveform.read_operating_point(self.write(text.rsplit("\t1.1", 1)[0]), first_of_transient=True)


# BIT STREAMS

class PrbsTest(unittest.TestCase):

    def test_period_and_balance(self):
        sequence = prbs.prbs7(3 * 127)
        np.testing.assert_array_equal(sequence[:127], sequence[127:254])
        np.testing.assert_array_equal(sequence[:127], sequence[254:])
        self.assertEqual(int(sequence[:127].sum()), 64)
        self.assertEqual(127 - int(sequence[:127].sum()), 63)

    def test_recurrence(self):
        # x^7 + x^6 + 1 gives b[n] = b[n-6] xor b[n-7]
        sequence = prbs.prbs7(300, seed=0x25)
        np.testing.assert_array_equal(sequence[7:], sequence[1:-6] ^ sequence[:-7])

    def test_bad_seed(self):
        with self.assertRaises(MeasureError):
            prbs.prbs7(10, seed=0)
        with self.assertRaises(MeasureError):
            prbs.prbs7(10, seed=0x80)


class SampleTest(unittest.TestCase):

    def test_threshold_with_interpolation(self):
        time = [0.0, 1e-9, 2e-9, 3e-9]
        signal = [0.0, 1.8, 1.8, 0.0]
        times = [0.4e-9, 0.6e-9, 2.4e-9, 2.6e-9]
        np.testing.assert_array_equal(bits.sample(time, signal, times, 0.9), [0, 1, 1, 0])

    def test_outside_record(self):
        time, signal = [0.0, 1e-9], [0.0, 1.8]
        for outside in (-1e-12, 1.001e-9):
            with self.assertRaisesRegex(MeasureError, "outside the record"):
                bits.sample(time, signal, [0.5e-9, outside], 0.9)


class CrossingsTest(unittest.TestCase):

    def test_rising_and_falling(self):
        time = np.arange(6) * 1e-9
        signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
        np.testing.assert_allclose(bits.crossings(time, signal, 0.45), [0.25e-9, 4.25e-9])
        np.testing.assert_allclose(bits.crossings(time, signal, 0.45, rising=False), [2.75e-9])


class ClearanceTest(unittest.TestCase):

    def test_nearest_event_on_either_side(self):
        self.assertAlmostEqual(bits.clearance([15e-9, 20e-9, 30e-9], [12.5e-9, 24e-9, 31.5e-9]),
                               1.5e-9, delta=1e-18)
        self.assertAlmostEqual(bits.clearance([10e-9, 20e-9, 30e-9], [7e-9, 17.5e-9, 36e-9]),
                               2.5e-9, delta=1e-18)

    def test_closest_edge_in_either_order(self):
        events = [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9]
        early = [2.6e-9, 10e-9, 15e-9]
        late = [5e-9, 10e-9, 17.2e-9]
        for edges in (early, early[::-1]):
            self.assertAlmostEqual(bits.clearance(edges, events), 0.1e-9, delta=1e-18)
        for edges in (late, late[::-1]):
            self.assertAlmostEqual(bits.clearance(edges, events[::-1]), 0.3e-9, delta=1e-18)

    def test_edges_beyond_the_events(self):
        self.assertAlmostEqual(bits.clearance([1e-9, 9e-9], [4e-9, 5e-9]), 3e-9, delta=1e-18)

    def test_nothing_to_measure(self):
        for edges, events in (([], [1e-9]), ([1e-9], []), ([1e-9, math.nan], [2e-9])):
            with self.assertRaises(MeasureError):
                bits.clearance(edges, events)


class CompareTest(unittest.TestCase):

    def delayed(self, sent, latency, flips):
        received = np.concatenate((np.ones(latency, dtype=int), sent[:len(sent) - latency]))
        received[flips] ^= 1
        return received

    def test_latency_and_errors(self):
        sent = prbs.prbs7(200)
        result = bits.compare(sent, self.delayed(sent, 3, [40, 150]), skip=8, max_latency=10)
        self.assertEqual(result, (192, 2, 3))

    def test_errors_in_skipped_bits_are_dropped(self):
        sent = prbs.prbs7(200)
        result = bits.compare(sent, self.delayed(sent, 3, [2, 5, 7, 120]), skip=8, max_latency=10)
        self.assertEqual(result, (192, 1, 3))

    def test_latency_at_both_ends_of_range(self):
        sent = prbs.prbs7(200, seed=0x11)
        self.assertEqual(bits.compare(sent, self.delayed(sent, 0, [11]), 10, 10), (190, 1, 0))
        self.assertEqual(bits.compare(sent, self.delayed(sent, 10, [199]), 10, 10), (190, 1, 10))

    def test_short_overlap_is_excluded(self):
        sent = prbs.prbs7(100)
        received = self.delayed(sent, 2, [])
        received[-3:] = sent[:3]
        tail_errors = int(np.count_nonzero(sent[:3] != sent[95:98]))
        self.assertGreater(tail_errors, 0)
        self.assertEqual(bits.compare(sent, received, 0, 99), (3, 0, 97))
        self.assertEqual(bits.compare(sent, received, 0, 99, min_bits=50), (98, tail_errors, 2))

    def test_receiver_that_starts_late(self):
        sent = prbs.prbs7(200, seed=0x2B)
        received = sent[5:].copy()
        received[[20, 90, 91]] ^= 1
        self.assertEqual(bits.compare(sent, received, 8, 10, min_latency=-10), (187, 3, -5))
        self.assertNotEqual(bits.compare(sent, received, 8, 10).latency, -5)

    def test_negative_and_positive_latency_pick_the_true_one(self):
        sent = prbs.prbs7(200, seed=0x2B)
        early = self.delayed(sent, 4, [50])
        self.assertEqual(bits.compare(sent, early, 8, 10, min_latency=-10), (192, 1, 4))

    def test_half_rate_labels_either_parity(self):
        sent = prbs.prbs7(254, seed=0x3C)
        for parity in (0, 1):
            seen = sent[parity::2][6:90].copy()
            seen[10] ^= 1
            labels = bits.half_rate_labels(sent, seen)
            np.testing.assert_array_equal(labels, sent[parity::2][6:90])

    def test_half_rate_labels_longer_than_a_period(self):
        # The other half matches 64 half-bits away over 55 of the 106 samples
        sent = prbs.prbs7(248)
        for parity in (0, 1):
            seen = sent[parity::2][12:118]
            np.testing.assert_array_equal(bits.half_rate_labels(sent, seen), seen)
            alias = bits.compare(sent[1 - parity::2], seen, 0, 124, min_bits=53, min_latency=-124)
            self.assertEqual(alias.bit_errors, 0)
            self.assertLess(alias.bits_compared, 106)

            # Errors outside the alias's overlap must not hand it the labels
            wrong = seen.copy()
            wrong[[5, 20, 40]] ^= 1
            np.testing.assert_array_equal(bits.half_rate_labels(sent, wrong), seen)

    def test_half_rate_labels_past_the_record(self):
        sent = prbs.prbs7(100, seed=0x3C)
        seen = np.concatenate((sent[1::2][10:], sent[1::2][:30]))
        with self.assertRaisesRegex(MeasureError, "no latency"):
            bits.half_rate_labels(sent, seen)

    def test_half_rate_labels_with_no_alignment(self):
        sent = prbs.prbs7(200)
        with self.assertRaisesRegex(MeasureError, "match no alignment"):
            bits.half_rate_labels(sent, np.ones(60, dtype=int))
        # a quarter of the samples wrong still aligns, one more does not
        seen = sent[0::2][20:80].copy()
        seen[:15] ^= 1
        np.testing.assert_array_equal(bits.half_rate_labels(sent, seen), sent[0::2][20:80])
        seen[15] ^= 1
        with self.assertRaisesRegex(MeasureError, "match no alignment"):
            bits.half_rate_labels(sent, seen)

    def test_nothing_to_compare(self):
        sent = prbs.prbs7(20)
        with self.assertRaisesRegex(MeasureError, "no latency"):
            bits.compare(sent, sent, skip=20, max_latency=4)
        with self.assertRaisesRegex(MeasureError, "no latency"):
            bits.compare(sent, sent, skip=0, max_latency=4, min_bits=21)


# EYE

class EyeTest(unittest.TestCase):

    def setUp(self):
        self.values = prbs.prbs7(140)

    def test_centred_eye(self):
        result = eye_of(self.values)
        self.assertAlmostEqual(result.height, 2 * AMPLITUDE, places=9)
        # Each 250 ps edge spends 0.024 UI inside the 24 mV band on either side
        self.assertAlmostEqual(result.width, 0.952, places=6)
        self.assertAlmostEqual(result.centre, 0.5, places=6)
        self.assertAlmostEqual(result.phase_error, 0.0, places=6)

    def test_height_on_either_edge(self):
        # Opening is 0.4 V * phase / 0.2 UI on the ramps
        self.assertAlmostEqual(eye_of(self.values, phase=0.3).height, 0.36, places=6)
        self.assertAlmostEqual(eye_of(self.values, phase=0.75).height, 0.26, places=6)
        self.assertAlmostEqual(eye_of(self.values, phase=0.3125, window=0.125).height, 0.375, places=6)

    def test_late_rising_edge(self):
        # Opens at 0.05 + 0.024 UI on the late rising edge, closes at 0.976 UI
        result = eye_of(self.values, rise_delay=0.05 * UI)
        self.assertAlmostEqual(result.width, 0.902, places=6)
        self.assertAlmostEqual(result.centre, 0.525, places=6)
        result = eye_of(self.values, fall_delay=0.05 * UI)
        self.assertAlmostEqual(result.width, 0.902, places=6)
        self.assertAlmostEqual(result.centre, 0.525, places=6)
        result = eye_of(self.values, rise_delay=-0.05 * UI)
        self.assertAlmostEqual(result.width, 0.902, places=6)
        self.assertAlmostEqual(result.centre, 0.475, places=6)

    def test_half_ui_error_is_positive(self):
        self.assertAlmostEqual(eye_of(self.values, phase=0.0).phase_error, 0.5, places=6)

    def test_width_is_not_quantised(self):
        for band in (0.020, 0.021, 0.022):
            self.assertAlmostEqual(eye_of(self.values, band=band).width, 1 - 2 * band, places=6)

    def test_vref_array_follows_common_mode(self):
        time, v = nrz(self.values)
        wander = 0.05 * np.sin(2 * np.pi * time / 7e-9)
        folded = eye.fold(time, v + wander, VREF + wander, np.arange(139) * UI, self.values[:-1], UI)
        result = eye.measure(folded, 0.5)
        self.assertAlmostEqual(result.width, 0.952, places=6)
        self.assertAlmostEqual(result.height, 2 * AMPLITUDE, places=9)

    def test_closed_eye(self):
        result = eye_of(self.values, amplitude=0.02)
        self.assertAlmostEqual(result.height, 0.04, places=9)
        self.assertEqual(result.width, 0.0)
        self.assertTrue(math.isnan(result.centre))
        self.assertTrue(math.isnan(result.phase_error))

    def test_inverted_data_has_negative_height(self):
        time, v = nrz(self.values)
        folded = eye.fold(time, v, VREF, np.arange(139) * UI, 1 - self.values[:-1], UI)
        result = eye.measure(folded, 0.5)
        self.assertAlmostEqual(result.height, -2 * AMPLITUDE, places=9)
        self.assertEqual(result.width, 0.0)

    def test_fold_checks(self):
        time, v = nrz(self.values)
        starts = np.arange(139) * UI
        with self.assertRaisesRegex(MeasureError, "outside the record"):
            eye.fold(time, v, VREF, starts + 2 * UI, self.values[:-1], UI)
        with self.assertRaisesRegex(MeasureError, "bit values"):
            eye.fold(time, v, VREF, starts, self.values[:-2], UI)
        with self.assertRaisesRegex(MeasureError, "both 1 and 0"):
            eye.fold(time, v, VREF, starts, np.ones(139, dtype=int), UI)

    def test_from_waveform_file(self):
        time, v = nrz(self.values)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "lane.txt")
            np.savetxt(path, np.column_stack((time, v)), fmt="%.6e", header="time v(dq)", comments="")
            table = waveform.read_table(path, ["v(dq)"])
        folded = eye.fold(table["time"], table["v(dq)"], VREF, np.arange(139) * UI, self.values[:-1], UI)
        self.assertAlmostEqual(eye.measure(folded, 0.5).width, 0.952, places=5)


def tents(*eyes, band=0.024, points=128):
    """Folded eye whose margin at +-band falls 1 V per UI away from each (centre, half width)."""
    theta = np.arange(points) / points
    margin = np.max([half - np.abs((theta - centre + 0.5) % 1.0 - 0.5) for centre, half in eyes], axis=0)
    return eye.Folded(theta, band + margin, -band - margin)


class MeasureTest(unittest.TestCase):

    def test_eye_across_phase_zero(self):
        result = eye.measure(tents((0.9, 0.3)), 0.1)
        self.assertAlmostEqual(result.width, 0.6, places=9)
        self.assertAlmostEqual(result.centre, 0.9, places=9)
        self.assertAlmostEqual(result.phase_error, -0.2, places=9)
        # Window reaches 0.32 UI from the centre, 0.02 UI past the band edge
        self.assertAlmostEqual(result.height, 2 * (0.024 - 0.02), places=9)

    def test_phase_error_sign(self):
        self.assertAlmostEqual(eye.measure(tents((0.55, 0.3)), 0.5).phase_error, 0.05, places=9)
        self.assertAlmostEqual(eye.measure(tents((0.45, 0.3)), 0.5).phase_error, -0.05, places=9)
        self.assertAlmostEqual(eye.measure(tents((0.05, 0.3)), 0.95).phase_error, 0.1, places=9)

    def test_widest_run_in_either_order(self):
        result = eye.measure(tents((0.25, 0.05), (0.7, 0.15)), 0.5)
        self.assertAlmostEqual(result.width, 0.3, places=9)
        self.assertAlmostEqual(result.centre, 0.7, places=9)
        result = eye.measure(tents((0.7, 0.05), (0.25, 0.15)), 0.5)
        self.assertAlmostEqual(result.width, 0.3, places=9)
        self.assertAlmostEqual(result.centre, 0.25, places=9)

    def test_edge_set_by_later_limit(self):
        # Ones open at 0.2 UI and zeros at 0.3 UI, closing at 0.8 and 0.7 UI
        theta = np.arange(128) / 128
        ones = 0.024 + 0.3 - np.abs(theta - 0.5)
        zeros = -0.024 - (0.2 - np.abs(theta - 0.5))
        result = eye.measure(eye.Folded(theta, ones, zeros), 0.5)
        self.assertAlmostEqual(result.width, 0.4, places=9)
        self.assertAlmostEqual(result.centre, 0.5, places=9)
        result = eye.measure(eye.Folded(theta, -zeros, -ones), 0.5)
        self.assertAlmostEqual(result.width, 0.4, places=9)

        # Both limits fail within one grid step, zeros 0.002 UI inside the ones
        ones = 0.024 + 0.2 - np.abs(theta - 0.5)
        zeros = -0.024 - 3 * (0.198 - np.abs(theta - 0.5))
        self.assertAlmostEqual(eye.measure(eye.Folded(theta, ones, zeros), 0.5).width, 0.396, places=9)

    def test_open_everywhere(self):
        theta = np.arange(128) / 128
        result = eye.measure(eye.Folded(theta, np.full(128, 0.2), np.full(128, -0.2)), 0.3)
        self.assertEqual((result.width, result.centre, result.phase_error), (1.0, 0.3, 0.0))
        self.assertAlmostEqual(result.height, 0.4, places=12)


# ENERGY

class EnergyTest(unittest.TestCase):

    def test_constant_current(self):
        time = np.linspace(0, 20e-9, 201)
        current = np.full_like(time, -1e-3)
        self.assertAlmostEqual(energy.pj_per_bit(time, current, 1.8, 5e-9, 15e-9, 16), 1.125, places=9)
        self.assertAlmostEqual(energy.pj_per_bit(time, -current, 1.8, 5e-9, 15e-9, 16), -1.125, places=9)

    def test_ramp_between_samples(self):
        time = np.linspace(0, 20e-9, 21)
        current = -(1e-3 + 1e5 * time)
        voltage = np.full_like(time, 1.8)
        start, stop = 3.3e-9, 12.7e-9
        expected = 1.8 * (1e-3 * (stop - start) + 1e5 / 2 * (stop ** 2 - start ** 2)) / 8 * 1e12
        self.assertAlmostEqual(energy.pj_per_bit(time, current, voltage, start, stop, 8), expected, places=9)

    def test_bad_window_or_bits(self):
        time = np.linspace(0, 20e-9, 21)
        current = np.full_like(time, -1e-3)
        for start, stop in ((-1e-9, 10e-9), (5e-9, 21e-9), (10e-9, 5e-9)):
            with self.assertRaisesRegex(MeasureError, "window"):
                energy.pj_per_bit(time, current, 1.8, start, stop, 16)
        with self.assertRaisesRegex(MeasureError, "bit count"):
            energy.pj_per_bit(time, current, 1.8, 5e-9, 15e-9, 0)


if __name__ == "__main__":
    unittest.main()
