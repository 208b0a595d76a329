import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clock_path  # noqa: E402

VDD = 1.8
STEP = 4e-12
T = 1.25e-9
COLUMNS = clock_path.COLUMNS

# OPENINGS, CODES AND RATE
# Bring-up, two full-rate openings with a long park, a reset to half rate,
# and two half-rate openings with a short park between them.
WINDOWS = [(0.3e-9, 1.6e-9), (8e-9, 48e-9), (62e-9, 90e-9), (105e-9, 112e-9), (116e-9, 122e-9)]
DELAY = [(0.0, 0), (34e-9, 63), (36e-9, 64), (42e-9, 127), (54e-9, 0), (70e-9, 63), (72e-9, 64), (78e-9, 127)]
DUTY = [(0.0, 0), (12e-9, -32), (15e-9, 31), (18e-9, 1), (21e-9, 2), (24e-9, 4), (27e-9, 8), (30e-9, 16),
        (33e-9, 0)]
RANGE_AT = 54e-9
HALF_AT = 100e-9
STOP = 135e-9


def square(time, rises, falls, low=0.0, high=VDD):
    """Level that steps at the given edges, with 10 ps ramps."""
    xs, ys = [0.0], [low]
    level = low
    for when, target in sorted([(t, high) for t in rises] + [(t, low) for t in falls]):
        xs += [when, when + 10e-12]
        ys += [level, target]
        level = target
    return np.interp(time, xs, ys)


def code_at(table, when):
    return [code for start, code in table if start <= when][-1]


class Synthetic:
    """The bench's waveforms drawn from edge lists. The receiver adds 200
    ps, and drift times the time to its falling edge. duty_adjust adds 1 ns
    (more than a period), and duty_step a code to the falling edge. The
    line adds 300 ps + line_step a code, twice at range 1, the splitter 50
    ps and the slicer 100 ps, and the odd slicer odd_extra. At half rate the
    line toggles on every rising edge of duty_adjust after the reset, the
    first one rising, divider_lag after it."""

    def __init__(self, line_step=10e-12, odd_extra=30e-12, duty_step=8e-12, drop=(), half_starts_odd=False,
                 drift=0.0, line_drop=None, divider_lag=0.0):
        self.time = np.arange(0.0, STOP, STEP)
        t = self.time
        sent = [w0 + k * T for w0, w1 in WINDOWS for k in range(int((w1 - w0) / T) + 1) if w0 + k * T < w1]
        pad = [s + 700e-12 for s in sent]
        received = [p + 200e-12 for p in pad if not any(abs(p - d) < 1e-12 for d in drop)]
        ckr_fall = [r + T / 2 + drift * r for r in received]
        ckw_rise = [r + 1.0e-9 for r in received]
        ckw_fall = [f + 1.0e-9 + code_at(DUTY, f) * duty_step for f in ckr_fall]
        ckl_rise, ckl_fall = [], []
        level = half_starts_odd
        for rise, fall in zip(ckw_rise, ckw_fall):
            if rise < HALF_AT:
                ckl_rise.append(rise)
                ckl_fall.append(fall)
            else:
                level = not level
                (ckl_rise if level else ckl_fall).append(rise + divider_lag)
        line = lambda e: e + (300e-12 + code_at(DELAY, e) * line_step) * (2 if e > RANGE_AT else 1)
        ckd_rise = [line(e) for e in ckl_rise]
        ckd_fall = [line(e) for e in ckl_fall]
        if line_drop is not None:
            del ckd_rise[line_drop], ckd_fall[line_drop]
        cke_rise = [e + 50e-12 for e in ckd_rise]
        cke_fall = [e + 50e-12 for e in ckd_fall]
        cko_rise = [e + 50e-12 + odd_extra for e in ckd_fall]
        cko_fall = [e + 50e-12 + odd_extra for e in ckd_rise]
        self.columns = {
            "gate_en": square(t, [max(w0 - 1.5e-9, 0.0) for w0, _ in WINDOWS], [w1 - 0.3e-9 for _, w1 in WINDOWS]),
            "gclk": square(t, sent, [s + T / 2 for s in sent]),
            "ckp_rx": square(t, pad, [p + T / 2 for p in pad], 1.4, 1.8),
            "ckn_rx": square(t, [p + T / 2 for p in pad], pad, 1.4, 1.8),
            "ckr": square(t, received, ckr_fall),
            "ckw": square(t, ckw_rise, ckw_fall),
            "ckl": square(t, ckl_rise, ckl_fall),
            "ckd": square(t, ckd_rise, ckd_fall),
            "cke": square(t, cke_rise, cke_fall),
            "cko": square(t, cko_rise, cko_fall),
            "sae_n": square(t, [e + 0.4e-9 for e in cke_rise], [e + 0.1e-9 for e in cke_rise], high=VDD),
            "sao_n": square(t, [e + 0.4e-9 for e in cko_rise], [e + 0.1e-9 for e in cko_rise], high=VDD),
            "range": square(t, [RANGE_AT], []),
            "rate_half": square(t, [HALF_AT], []),
        }
        for name, weight in {"dly6": 64, "dly5": 32, "dly0": 1}.items():
            level = [(a, (c // weight) % 2) for a, c in DELAY]
            self.columns[name] = square(t, [a for a, b in level if b], [a for a, b in level if not b])
        for bit in range(6):
            level = [(a, ((c + 64 if c < 0 else c) >> bit) & 1) for a, c in DUTY]
            self.columns[f"duty{bit}"] = square(t, [a for a, b in level if b], [a for a, b in level if not b])

    def write(self, path):
        rows = np.column_stack([self.time] + [self.columns[name] for name in COLUMNS])
        header = "time " + " ".join(f"v({name})" for name in COLUMNS)
        np.savetxt(path, rows, header=header, comments="", fmt="%.6e")


def sent_edge(window, index):
    return WINDOWS[window][0] + index * T + 700e-12


class CrossingTest(unittest.TestCase):
    def test_rising_and_falling_times(self):
        time = np.linspace(0, 4e-9, 4001)
        wave = np.sin(2 * np.pi * time / 2e-9)
        rises = clock_path.crossings(time, wave, 0.5, True)
        falls = clock_path.crossings(time, wave, 0.5, False)
        self.assertAlmostEqual(rises[0], 2e-9 / 12, delta=2e-13)
        self.assertAlmostEqual(falls[0], 2e-9 * 5 / 12, delta=2e-13)
        self.assertEqual(len(rises), 2)

    def test_last_before(self):
        edges = np.array([1.0, 2.0, 3.0])
        self.assertEqual(clock_path.last_before(edges, 2.5, 1.0), 2.0)
        self.assertTrue(math.isnan(clock_path.last_before(edges, 0.5, 1.0)))

    def test_fifo_pairs_in_order_past_a_period(self):
        entries = np.array([1.0, 2.0, 3.0, 10.0])
        exits = np.array([0.5, 2.5, 3.5, 4.5, 12.0])
        got_entries, got_exits = clock_path.fifo(entries, exits, 0.9, 9.0)
        self.assertEqual(list(got_entries), [1.0, 2.0, 3.0])
        self.assertEqual(list(got_exits), [2.5, 3.5, 4.5])

    def test_fifo_pairs_nothing_after_a_lost_edge(self):
        entries = np.array([1.0, 2.0, 3.0, 10.0])
        for exits in (np.array([2.5, 4.5, 12.0]), np.array([2.5, 3.0, 3.5, 4.5, 12.0])):
            _, got_exits = clock_path.fifo(entries, exits, 0.9, 9.0)
            self.assertTrue(np.all(np.isnan(got_exits)))


class DutyTest(unittest.TestCase):
    def test_linear_code(self):
        change = {code: code * 8e-12 for code in clock_path.DUTY_CODES}
        figures = clock_path.duty_figures(change)
        self.assertAlmostEqual(figures["duty_range_ui"], 31 * 8 / 625, delta=1e-6)
        self.assertAlmostEqual(figures["duty_step_ui"], 8 / 625, delta=1e-6)
        self.assertEqual(figures["duty_reversals"], 0)
        self.assertAlmostEqual(figures["duty_compose_error_ps"], 0, delta=1e-6)

    def test_heavy_bit_gives_the_largest_step(self):
        # bit 4 weighs 20 steps: 15 to 16 is a step of 5, -17 to -16 as well
        change = {1: 8e-12, 2: 16e-12, 4: 32e-12, 8: 64e-12, 16: 160e-12, -32: -280e-12, 31: 280e-12}
        figures = clock_path.duty_figures(change)
        self.assertAlmostEqual(figures["duty_step_ui"], 40 / 625, delta=1e-6)
        self.assertAlmostEqual(figures["duty_compose_error_ps"], 0, delta=1e-6)
        self.assertAlmostEqual(figures["duty_range_ui"], 280 / 625, delta=1e-6)

    def test_range_takes_the_smaller_end_in_both_orders(self):
        base = {code: code * 8e-12 for code in clock_path.DUTY_CODES}
        low = {**base, -32: -100e-12}
        high = {**base, 31: 100e-12}
        self.assertAlmostEqual(clock_path.duty_figures(low)["duty_range_ui"], 100 / 625, delta=1e-6)
        self.assertAlmostEqual(clock_path.duty_figures(high)["duty_range_ui"], 100 / 625, delta=1e-6)

    def test_reversed_bit_counts(self):
        change = {code: code * 8e-12 for code in clock_path.DUTY_CODES}
        change[4] = -4e-12
        self.assertGreater(clock_path.duty_figures(change)["duty_reversals"], 0)


class ReadTest(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(clock_path.MeasureError):
            clock_path.read_wrdata("/nonexistent/clock_path.dat")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "bad.dat"
            header = "time " + " ".join(f"v({name})" for name in COLUMNS)
            row = " ".join(["1e-9"] * (len(COLUMNS) + 1))
            for body in (f"{row}\n{row.replace('1e-9', 'x', 2)}\n", f"{row}\n{row.replace('1e-9', 'nan', 2)}\n"):
                path.write_text(f"{header}\n{row}\n{body}")
                with self.assertRaises(clock_path.MeasureError, msg=body):
                    clock_path.read_wrdata(path)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "short.dat"
            path.write_text("time v(gate_en)\n0 0\n1e-9 1\n")
            with self.assertRaises(clock_path.MeasureError):
                clock_path.read_wrdata(path)


class MeasureTest(unittest.TestCase):
    def run_bench(self, **options):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        Synthetic(**options).write(pathlib.Path(folder.name) / "clock_path.dat")
        missing = []
        figures = clock_path.measure(pathlib.Path(folder.name), VDD, missing)
        return figures, missing

    def test_known_delays(self):
        figures, missing = self.run_bench()
        self.assertEqual(missing, [])
        # RX pad to decision: 200 ps receiver, 1 ns duty, 300 ps line, 50 ps split, 100 ps slicer
        self.assertAlmostEqual(figures["ins_full_r0_0_even_ps"], 1650, delta=2)
        self.assertAlmostEqual(figures["ins_full_r0_0_odd_ps"], 1680, delta=2)
        self.assertAlmostEqual(figures["ins_full_r0_64_even_ps"], 1650 + 640, delta=2)
        self.assertAlmostEqual(figures["ins_full_r0_127_even_ps"], 1650 + 1270, delta=2)
        self.assertAlmostEqual(figures["ins_full_r1_0_even_ps"], 1950, delta=2)
        self.assertAlmostEqual(figures["ins_full_r1_127_odd_ps"], 1980 + 2540, delta=2)
        self.assertAlmostEqual(figures["delay_range_full_r0_ui"], 1270 / 625, delta=0.01)
        self.assertAlmostEqual(figures["delay_range_full_r1_ui"], 2540 / 625, delta=0.01)
        self.assertAlmostEqual(figures["duty_range_ui"], 31 * 8 / 625, delta=0.003)
        self.assertAlmostEqual(figures["duty_step_ui"], 8 / 625, delta=0.002)
        self.assertEqual(figures["duty_reversals"], 0)
        self.assertEqual(figures["lost_pulses"], 0)
        self.assertEqual(figures["divider_slip"], 0)
        self.assertAlmostEqual(figures["high_time_ps"], 625, delta=3)
        self.assertAlmostEqual(figures["first_edge_ps"], 0, delta=2)

    def test_half_rate_slicers_on_alternate_edges(self):
        figures, _ = self.run_bench()
        # at half rate each slicer is timed from its own rising pad edge
        self.assertAlmostEqual(figures["ins_half_r1_127_even_ps"], 1350 + 2 * 1570, delta=2)
        self.assertAlmostEqual(figures["ins_half_r1_127_odd_ps"], 1380 + 2 * 1570, delta=2)

    def test_slow_divider_output_still_paired(self):
        # div2's output 528 ps behind duty_adjust, as at ss_n20C_1v71
        figures, missing = self.run_bench(divider_lag=528e-12)
        self.assertEqual(missing, [])
        self.assertAlmostEqual(figures["ins_half_r1_127_even_ps"], 1350 + 528 + 2 * 1570, delta=2)
        self.assertAlmostEqual(figures["ins_half_r1_127_odd_ps"], 1380 + 528 + 2 * 1570, delta=2)
        self.assertEqual(figures["lost_pulses"], 0)
        self.assertEqual(figures["divider_slip"], 0)

    def test_swapped_slicers_show(self):
        figures, _ = self.run_bench(odd_extra=-30e-12)
        self.assertLess(figures["ins_full_r0_0_odd_ps"], figures["ins_full_r0_0_even_ps"])

    def test_duty_sign_shows(self):
        figures, _ = self.run_bench(duty_step=-8e-12)
        self.assertEqual(figures["duty_reversals"], 63)

    def test_receiver_drift_stays_out_of_the_duty_figures(self):
        # the receiver's high time grows by 2 ps a ns, 60 ps over the steps
        figures, _ = self.run_bench(drift=2e-3)
        self.assertAlmostEqual(figures["duty_range_ui"], 31 * 8 / 625, delta=0.001)
        self.assertAlmostEqual(figures["duty_step_ui"], 8 / 625, delta=0.001)

    def test_lost_pulse_counted_in_either_segment(self):
        for window in (1, 3):
            with self.subTest(window=window):
                figures, missing = self.run_bench(drop=(sent_edge(window, 3),))
                self.assertEqual(figures["lost_pulses"], 1)
                self.assertGreaterEqual(figures["divider_slip"], 1)
                self.assertTrue(missing)

    def test_delays_after_a_pulse_lost_in_the_line_are_not_reported(self):
        # The line drops a pulse early in the second opening, so that burst
        # gives no insertion delay and the first one still does.
        index = len([w for w in WINDOWS[:2] for k in range(int((w[1] - w[0]) / T) + 1)
                     if w[0] + k * T < w[1]]) + 2
        figures, missing = self.run_bench(line_drop=index)
        self.assertEqual(figures["lost_pulses"], 1)
        self.assertNotIn("ins_full_r1_0_even_ps", figures)
        self.assertIn("full_r1 code 0", missing)
        self.assertAlmostEqual(figures["ins_full_r0_0_even_ps"], 1650, delta=2)

    def test_lost_pulses_added_over_segments(self):
        figures, _ = self.run_bench(drop=(sent_edge(1, 3), sent_edge(3, 2)))
        self.assertEqual(figures["lost_pulses"], 2)

    def test_divider_started_on_the_odd_slicer_is_a_slip(self):
        figures, _ = self.run_bench(half_starts_odd=True)
        self.assertEqual(figures["lost_pulses"], 0)
        self.assertGreaterEqual(figures["divider_slip"], 1)

    def test_edges_cut_by_a_code_change_are_not_used(self):
        # With a line step this long no edge at code 64 and range 1 leaves
        # the line before the code moves to 127, so the code is listed as
        # unmeasured while range 0 is still measured.
        figures, missing = self.run_bench(line_step=40e-12)
        self.assertIn("full_r1 code 64", missing)
        self.assertNotIn("ins_full_r1_64_even_ps", figures)
        self.assertAlmostEqual(figures["ins_full_r0_64_even_ps"], 1650 + 2560, delta=2)

    def test_missing_run_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with self.assertRaises(clock_path.MeasureError):
            clock_path.measure(pathlib.Path(folder.name), VDD)


class ComposeTest(unittest.TestCase):
    def write(self, folder, name, figures):
        path = pathlib.Path(folder) / name
        path.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
        return str(path)

    def logs(self, folder, bad_code=None, failures=0, drop=None):
        import clock_compose  # noqa: F401
        units = {"meas_failures": failures}
        sweep = {"meas_failures": 0}
        for slicer, base in (("even", 1000.0), ("odd", 1040.0)):
            units[f"ins_full_r0_base_{slicer}_ps"] = base
            for bit in range(7):
                units[f"ins_full_r0_dly{bit}_{slicer}_ps"] = base + 15.0 * (1 << bit)
            for code in range(128):
                sweep[f"ins_full_r0_code{code}_{slicer}_ps"] = base + 15.0 * code + (5.0 if code == bad_code else 0.0)
        if drop:
            del sweep[drop]
        return self.write(folder, "units.log", units), self.write(folder, "sweep.log", sweep)

    def run_compose(self, *args):
        import contextlib
        import io
        import clock_compose
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            code = clock_compose.main(["clock_compose.py", *args])
        return code, out.getvalue()

    def test_error_found_at_its_code(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out = self.run_compose(*self.logs(folder, bad_code=77))
        self.assertEqual(code, 0)
        self.assertIn("compose_error_ps = 5.00", out)
        self.assertIn("compose_worst_code = 77", out)

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _ = self.run_compose(*self.logs(folder, failures=1))
        self.assertNotEqual(code, 0)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _ = self.run_compose(*self.logs(folder, drop="ins_full_r0_code12_odd_ps"))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
