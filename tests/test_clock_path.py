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
COLUMNS = ["gate_en", "gclk", "ckp_rx", "ckn_rx", "ckr", "ckw", "ckl", "ckd", "cke", "cko",
           "sae_n", "sao_n", "dly6", "dly5", "dly0", "duty5", "duty4", "duty3", "duty2", "duty1", "duty0"]


def square(time, rises, falls, low=0.0, high=VDD):
    """Level that steps at the given edges, with 10 ps ramps."""
    xs, ys = [0.0], [low]
    level = low
    for when, target in sorted([(t, high) for t in rises] + [(t, low) for t in falls]):
        xs += [when, when + 10e-12]
        ys += [level, target]
        level = target
    return np.interp(time, xs, ys)


class Synthetic:
    """One run of the bench drawn from edge lists: the line adds line_delay
    per code step, and the odd path adds odd_extra (plus duty_step per duty
    code) to the even one."""

    def __init__(self, rate, stop, windows, delay_codes, duty_codes, line_step=10e-12,
                 odd_extra=30e-12, duty_step=8e-12, drop=None):
        self.time = np.arange(0.0, stop, STEP)
        t = self.time
        sent = [w0 + k * T for w0, w1 in windows for k in range(int((w1 - w0) / T) + 1)
                if w0 + k * T < w1]
        self.sent = sent
        code_at = lambda when: [c for a, c in delay_codes if a <= when][-1]
        duty_at = lambda when: [c for a, c in duty_codes if a <= when][-1]
        pad = [s + 700e-12 for s in sent]
        received = [p + 200e-12 for p in pad if drop is None or abs(p - drop) > 1e-12]
        ckr_fall = [r + T / 2 for r in received]
        ckw_rise = [r + 1.0e-9 for r in received]
        ckw_fall = [f + 1.0e-9 + duty_at(f) * duty_step for f in ckr_fall]
        if rate == "full":
            ckl_rise, ckl_fall = ckw_rise, ckw_fall
        else:
            ckl_rise, ckl_fall = ckw_rise[0::2], ckw_rise[1::2]
        ckd_rise = [e + 300e-12 + code_at(e) * line_step for e in ckl_rise]
        ckd_fall = [e + 300e-12 + code_at(e) * line_step for e in ckl_fall]
        cke_rise = [e + 50e-12 for e in ckd_rise]
        cke_fall = [e + 50e-12 for e in ckd_fall]
        cko_rise = [e + 50e-12 + odd_extra for e in ckd_fall]
        cko_fall = [e + 50e-12 + odd_extra for e in ckd_rise]
        self.columns = {
            "gate_en": square(t, [max(w0 - 1.5e-9, 0.0) for w0, _ in windows], [w1 - 0.3e-9 for _, w1 in windows]),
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
        }
        bits = {"dly6": 64, "dly5": 32, "dly0": 1}
        for name, weight in bits.items():
            level = [(a, (c // weight) % 2) for a, c in delay_codes]
            self.columns[name] = square(t, [a for a, b in level if b], [a for a, b in level if not b])
        for bit in range(6):
            level = [(a, ((c + 64 if c < 0 else c) >> bit) & 1) for a, c in duty_codes]
            self.columns[f"duty{bit}"] = square(t, [a for a, b in level if b], [a for a, b in level if not b])

    def write(self, path):
        rows = np.column_stack([self.time] + [self.columns[name] for name in COLUMNS])
        header = "time " + " ".join(f"v({name})" for name in COLUMNS)
        np.savetxt(path, rows, header=header, comments="", fmt="%.6e")


def schedule(with_duty):
    windows = [(0.3e-9, 1.6e-9), (8e-9, 15e-9), (25e-9, 42e-9), (52e-9, 62e-9), (70e-9, 80e-9)]
    delay = [(0.0, 0), (20e-9, 64), (32e-9, 63), (46e-9, 127)]
    duty = [(0.0, 0)]
    stop = 90e-9
    if with_duty:
        windows.append((92e-9, 92e-9 + 12 * 5e-9 + 2e-9))
        delay.append((85e-9, 0))
        duty = [(0.0, 0)] + [(94e-9 + 5e-9 * i, c) for i, c in enumerate(clock_path.DUTY_CODES)]
        duty.append((94e-9 + 60e-9, 0))
        stop = 160e-9
    return windows, delay, duty, stop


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


class ReadTest(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(clock_path.MeasureError):
            clock_path.read_wrdata("/nonexistent/clock_path_0.dat")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "bad.dat"
            path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
            with self.assertRaises(clock_path.MeasureError):
                clock_path.read_wrdata(path)

    def test_repeated_times_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ok.dat"
            path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 2\n2e-9 3\n")
            table = clock_path.read_wrdata(path)
            self.assertEqual(list(table["time"]), [0, 1e-9, 2e-9])


class MeasureTest(unittest.TestCase):
    def run_bench(self, drop=None, odd_extra=30e-12):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        for number, (rate, _) in enumerate(clock_path.RUNS):
            windows, delay, duty, stop = schedule(number == 0)
            Synthetic(rate, stop, windows, delay, duty, odd_extra=odd_extra,
                      drop=drop if number == 1 else None).write(pathlib.Path(folder.name) / f"clock_path_{number}.dat")
        return clock_path.measure(pathlib.Path(folder.name), VDD)

    def test_known_delays(self):
        figures = self.run_bench()
        # RX pad to decision: 200 ps receiver, 1 ns duty, 300 ps line, 50 ps split, 100 ps slicer
        self.assertAlmostEqual(figures["ins_full_r0_0_even_ps"], 1650, delta=2)
        self.assertAlmostEqual(figures["ins_full_r0_0_odd_ps"], 1680, delta=2)
        self.assertAlmostEqual(figures["ins_full_r0_127_even_ps"], 1650 + 1270, delta=2)
        self.assertAlmostEqual(figures["delay_range_full_r0_ui"], 1270 / 625, delta=0.01)
        self.assertAlmostEqual(figures["delay_range_half_r1_ui"], 1270 / 1250, delta=0.01)
        self.assertAlmostEqual(figures["delay_step_full_r0_ui"], 10 / 625, delta=0.002)
        self.assertAlmostEqual(figures["duty_range_ui"], 31 * 8 / 625, delta=0.003)
        self.assertAlmostEqual(figures["duty_step_ui"], 8 / 625, delta=0.002)
        self.assertEqual(figures["duty_reversals"], 0)
        self.assertEqual(figures["lost_pulses"], 0)
        self.assertEqual(figures["divider_slip"], 0)
        self.assertAlmostEqual(figures["high_time_ps"], 625, delta=3)

    def test_half_rate_slicers_on_alternate_edges(self):
        figures = self.run_bench()
        # at half rate each slicer is timed from its own rising pad edge
        self.assertAlmostEqual(figures["ins_half_r0_0_even_ps"], 1650, delta=2)
        self.assertAlmostEqual(figures["ins_half_r0_0_odd_ps"], 1680, delta=2)

    def test_swapped_slicers_show(self):
        figures = self.run_bench(odd_extra=-30e-12)
        self.assertLess(figures["ins_full_r0_0_odd_ps"], figures["ins_full_r0_0_even_ps"])

    def test_lost_pulse_counted(self):
        windows, _, _, _ = schedule(False)
        figures = self.run_bench(drop=windows[1][0] + 3 * T + 700e-12)
        self.assertGreaterEqual(figures["lost_pulses"], 1)
        self.assertGreaterEqual(figures["divider_slip"], 1)

    def test_missing_run_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with self.assertRaises(clock_path.MeasureError):
            clock_path.measure(pathlib.Path(folder.name), VDD)


if __name__ == "__main__":
    unittest.main()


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
