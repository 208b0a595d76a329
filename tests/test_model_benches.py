import importlib.util
import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model")
logic = load("logic")
figures = load("model_figures")

HEADER = """* tt_025C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include corners/tt.spice
.option seed=1
.temp 25
"""


class ModelOutput(unittest.TestCase):
    def test_known_figures(self):
        figures = model.parse_figures("margin_ui = 0.3125\nwake_words = 10\nmargin_13db_ui = -1.5e-2\n", "test")
        self.assertEqual(figures, {"margin_ui": 0.3125, "wake_words": 10.0, "margin_13db_ui": -0.015})

    def test_garbled_line_fails(self):
        for text in ("margin_ui = nan\n", "margin_ui = 0.3 UI\n", "margin_ui 0.3\n", "Segmentation fault\n"):
            with self.assertRaises(model.ModelError, msg=text):
                model.parse_figures(text, "test")

    def test_cpu_counts_waited_children(self):
        before = model.cpu_seconds()
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                        "while time.process_time() < end: pass"], check=True)
        spent = model.cpu_seconds() - before
        self.assertGreater(spent, 0.35)
        self.assertLess(spent, 2.0)

    def test_missing_binary_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_binary(ROOT / "build" / "no_such_model")


class SeededSlicer(unittest.TestCase):
    def test_header_takes_the_seed(self):
        text = figures.seeded_header(HEADER, 7)
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=7\n", text)
        self.assertNotIn("seed=1\n", text)
        self.assertIn(".param MC_PR_SWITCH=0\n", text)

    def test_header_without_a_switch_fails(self):
        for text in (HEADER.replace(".param MC_MM_SWITCH=0\n", ""), HEADER.replace(".option seed=1\n", ""),
                     HEADER + ".param MC_MM_SWITCH=0\n"):
            with self.assertRaises(figures.FigureError):
                figures.seeded_header(text, 3)

    def test_offset_deck_ends_before_the_resolution_runs(self):
        body = figures.offset_deck_body()
        self.assertNotIn(figures.SLICER_CUT, body)
        self.assertIn("* OFFSET SEARCH", body)
        self.assertTrue(body.rstrip().endswith(".end"))
        self.assertIn("print offset_raw_mv", body)

    def test_deck_without_the_cut_fails(self):
        original = figures.SLICER_CUT
        figures.SLICER_CUT = "* NO SUCH SECTION"
        try:
            with self.assertRaises(figures.FigureError):
                figures.offset_deck_body()
        finally:
            figures.SLICER_CUT = original


class LogicOutput(unittest.TestCase):
    def report(self, verdicts):
        return "".join(f"case {name}: {verdict}: detail\n" for name, verdict in verdicts)

    def test_counts_in_both_orders(self):
        names = logic.CASES
        for failing in (names[0], names[-1]):
            text = self.report([(name, "fail" if name == failing else "pass") for name in names])
            verdicts, _ = logic.tally(text)
            self.assertEqual([name for name, verdict, _ in verdicts if verdict != "pass"], [failing])

    def test_missing_case_is_a_failure(self):
        text = self.report([(name, "pass") for name in logic.CASES[1:]])
        verdicts, _ = logic.tally(text)
        self.assertEqual(verdicts[0][1], "fail")
        self.assertEqual(len(verdicts), len(logic.CASES))

    def test_extra_figure(self):
        text = self.report([(name, "pass") for name in logic.CASES]) + "centring_error_ui = 0.043\n"
        _, extra = logic.tally(text)
        self.assertAlmostEqual(extra["centring_error_ui"], 0.043)

    def test_garbled_output_fails(self):
        good = self.report([(name, "pass") for name in logic.CASES])
        for bad in (good + "terminate called after throwing\n", good + "case surprise: pass: x\n",
                    good + "case idle_wake: pass: again\n"):
            with self.assertRaises(ValueError):
                logic.tally(bad)


class CodeEdges(unittest.TestCase):
    EDGES = {f"{edge}_{db}_ps": value for edge, base in (("rise", 100.0), ("fall", 60.0))
             for db, value in zip(figures.CODES, (base + 40, base + 25, base + 10, base))}
    CODE3 = {"rise_ps": 100.0, "fall_ps": 60.0}

    def test_edges_of_each_code(self):
        out = figures.code_edges(dict(self.CODE3, **self.EDGES))
        self.assertEqual(out["rise_by_code_ps"], [140.0, 125.0, 110.0, 100.0])
        self.assertEqual(out["fall_by_code_ps"], [100.0, 85.0, 70.0, 60.0])

    def test_driver_bench_without_them(self):
        with self.assertRaises(figures.FigureError):
            figures.code_edges(dict(self.CODE3))

    def test_one_missing_code_fails(self):
        for name in self.EDGES:
            partial = dict(self.CODE3, **self.EDGES)
            del partial[name]
            with self.assertRaises(figures.FigureError, msg=name):
                figures.code_edges(partial)

    def test_out_of_range_or_disagreeing_code_three_fails(self):
        for name, value in (("rise_2_ps", 700.0), ("fall_0_ps", 0.5), ("rise_6_ps", 101.0)):
            with self.assertRaises(figures.FigureError, msg=name):
                figures.code_edges(dict(self.CODE3, **dict(self.EDGES, **{name: value})))


class BenchPrints(unittest.TestCase):
    DRIVER = {"launch_full_after_rise_rise_ps": 640.0, "launch_full_after_rise_fall_ps": 560.0,
              "launch_full_after_fall_rise_ps": 575.0, "launch_full_after_fall_fall_ps": 570.0}

    def test_launch_skew(self):
        skew = model.launch_skew({"driver": self.DRIVER})
        self.assertAlmostEqual(skew["launch_skew_rise_ps"], 65.0)
        self.assertAlmostEqual(skew["launch_skew_fall_ps"], -10.0)
        self.assertAlmostEqual(skew["launch_skew_ps"], 65.0)
        other = dict(self.DRIVER, launch_full_after_fall_fall_ps=600.0)
        self.assertAlmostEqual(model.launch_skew({"driver": other})["launch_skew_ps"], 65.0)
        other = dict(self.DRIVER, launch_full_after_fall_fall_ps=660.0)
        self.assertAlmostEqual(model.launch_skew({"driver": other})["launch_skew_ps"], 100.0)

    def test_old_launch_names_fail(self):
        with self.assertRaises(KeyError):
            model.launch_skew({"driver": {"launch_data_even_rise_ps": 1.0}})

    def test_delay_positions(self):
        every = [{"delay": 31, "range": 0, "rate_half": 0}] * 11 + [{"delay": 84, "range": 0, "rate_half": 0}] * 5
        spread, counts = model.delay_positions({"every_slice": every})
        self.assertEqual(spread, 53)
        self.assertEqual(counts, {(0, 31): 11, (0, 84): 5})
        line = model.positions_line(counts)
        self.assertIn("11 at 31", line)
        self.assertIn("5 at 84", line)
        self.assertEqual(model.parse_figures(f"delay_spread_codes = {spread}\n", "test"), {"delay_spread_codes": 53.0})
        with self.assertRaises(model.ModelError):
            model.parse_figures(line + "\n", "test")

    def test_no_slices_or_half_rate_fails(self):
        for codes in ({}, {"every_slice": []}, {"every_slice": [{"delay": 3, "range": 0, "rate_half": 1}]}):
            with self.assertRaises(model.ModelError):
                model.delay_positions(codes)


if __name__ == "__main__":
    unittest.main()


class PadPhase(unittest.TestCase):
    UI = figures.UI

    def table(self, offsets):
        # clk rises at 1 ns and 2.25 ns; a square data wave crosses its middle at each offset
        time = np.arange(0.0, 30e-9, 1e-12)
        clk = np.where((time % 1.25e-9 >= 1e-9 % 1.25e-9) & (time % 1.25e-9 < 1e-9 % 1.25e-9 + 0.625e-9), 1.8, 0.0)
        clk[time < 1e-9] = 0.0
        level, pad = 0.0, np.zeros_like(time)
        edges = sorted(1e-9 + k * self.UI + offsets[k % len(offsets)] for k in range(44))
        for t in edges:
            level = 1.8 - level
            pad[time >= t] = level
        return {"time": time, "clk": clk, "pad_dq": pad}

    def test_known_phase(self):
        found = figures.pad_phase(self.table([200e-12]), 1.8)["launch_pad_phase_ps"]
        self.assertAlmostEqual(found, 200.0, delta=1.0)

    def test_wraps_round_the_grid(self):
        # crossings 10 ps either side of a grid point average to the point, not to half a UI
        found = figures.pad_phase(self.table([-10e-12, 10e-12]), 1.8)["launch_pad_phase_ps"]
        self.assertLess(min(found, 625.0 - found), 1.0)

    def test_no_clock_fails(self):
        table = self.table([200e-12])
        table["clk"] = np.zeros_like(table["time"])
        with self.assertRaises(figures.FigureError):
            figures.pad_phase(table, 1.8)


class PairPhases(unittest.TestCase):
    PERIOD = 2 * figures.UI

    def table(self, even, odd, drift=0.0, stop=24e-9, odd_drift=None):
        # gclk follows clk by 30 ps; ckl rises `even` after each gclk rise and
        # falls `odd` after each nominal fall, drifting by `drift` an edge
        odd_drift = drift if odd_drift is None else odd_drift
        time = np.arange(0.0, stop, 1e-12)
        phase = (time - 0.2e-9) % self.PERIOD
        clk = np.where((time >= 0.2e-9) & (phase < self.PERIOD / 2), 1.8, 0.0)
        gclk = np.where((time >= 0.23e-9) & ((time - 0.23e-9) % self.PERIOD < self.PERIOD / 2), 1.8, 0.0)
        ckl = np.zeros_like(time)
        for k in range(int(stop / self.PERIOD)):
            rise = 0.23e-9 + k * self.PERIOD + even + k * drift
            fall = 0.23e-9 + k * self.PERIOD + self.PERIOD / 2 + odd + k * odd_drift
            ckl[time >= rise] = 1.8
            ckl[time >= fall] = 0.0
        return {"time": time, "clk": clk, "gclk": gclk, "ckl": ckl}

    def test_known_phase(self):
        found = figures.pair_phases(self.table(4223e-12, 4237e-12), 1.8)
        self.assertAlmostEqual(found["pair_mux_phase_full_ps"], 4230.0 - 3 * 1250.0, delta=1.0)

    def test_phase_near_the_period_end(self):
        # 1245 and 5 ps average to the period's end, not to its middle
        found = figures.pair_phases(self.table(2495e-12, 2505e-12), 1.8)["pair_mux_phase_full_ps"]
        self.assertLess(min(found, 1250.0 - found), 1.0)

    def test_duty_drift_alone_passes(self):
        # the rising edge drifts early and the falling edge late by as much
        found = figures.pair_phases(self.table(4223e-12, 4237e-12, drift=-2e-12, odd_drift=2e-12), 1.8)
        self.assertAlmostEqual(found["pair_mux_phase_full_ps"], 4230.0 - 3 * 1250.0, delta=1.0)

    def test_drifting_pair_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.pair_phases(self.table(4223e-12, 4237e-12, drift=1.5e-12), 1.8)

    def test_missing_mux_edges_fail(self):
        table = self.table(4223e-12, 4237e-12)
        table["ckl"] = np.zeros_like(table["time"])
        with self.assertRaises(figures.FigureError):
            figures.pair_phases(table, 1.8)

    def test_short_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.pair_phases(self.table(4223e-12, 4237e-12, stop=19e-9), 1.8)


class NeighbourLaunch(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import lane
        self.lane = lane

    def test_on_the_victim_grid(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "figures.json"
            for phase in (26.7, 360.9, 600.0):
                path.write_text(json.dumps({"driver": {"launch_pad_phase_ps": phase}}))
                start = self.lane.neighbour_launch(path)
                self.assertGreaterEqual(start, self.lane.NEIGHBOUR_LAUNCH)
                self.assertLess(start, self.lane.NEIGHBOUR_LAUNCH + self.lane.UI)
                centre = start + self.lane.NEIGHBOUR_EDGE / 2 - self.lane.CLOCK_START - self.lane.CLOCK_EDGE / 2
                grid = (centre - 1e-12 * phase) / self.lane.UI
                self.assertAlmostEqual(grid, round(grid), places=6)

    def test_missing_phase_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "figures.json"
            path.write_text(json.dumps({"driver": {}}))
            with self.assertRaises(KeyError):
                self.lane.neighbour_launch(path)

    def test_given_codes_keep_the_fixed_start(self):
        self.assertEqual(self.lane.neighbour_launch(None), self.lane.NEIGHBOUR_LAUNCH)
