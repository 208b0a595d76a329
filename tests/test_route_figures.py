import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_figures as mf  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
STEP = 1e-12


def ramps(time, events, start, low, high, ramp=20e-12):
    """Piecewise-linear wave that starts at `start` and moves to high or
    low at each (time, rising) event, with its 50% point at that time."""
    corners_t, corners_v = [0.0], [start]
    level = start
    for t, rising in events:
        target = high if rising else low
        if target == level:
            continue
        corners_t += [t - ramp / 2, t + ramp / 2]
        corners_v += [level, target]
        level = target
    corners_t.append(time[-1])
    corners_v.append(level)
    return np.interp(time, corners_t, corners_v)


def launch_table(data_delay, clock_delay, mux_delay=150e-12, byte=(0, 1, 1, 1, 0, 0, 1, 0), stop=16e-9,
                 jitter_after=None):
    """gclk at 800 MHz, the byte repeated one bit per gclk edge, and pads
    delayed by data_delay[(phase, direction)] and clock_delay[direction]
    from the launching gclk edge."""
    time = np.arange(0, stop, STEP)
    edges = []
    t = 0.3e-9
    while t < stop - 0.1e-9:
        edges.append((t, True))
        edges.append((t + PERIOD / 2, False))
        t += PERIOD
    gclk = ramps(time, edges, 0.0, 0.0, VDD)

    bits_out, dout_events, pad_events = [], [], []
    previous = 0
    for index, (t_edge, rising) in enumerate(edges):
        bit = byte[index % len(byte)]
        if bit != previous:
            phase = "rise" if rising else "fall"
            direction = "rise" if bit else "fall"
            extra = 0.0
            if jitter_after is not None and t_edge > jitter_after and index % 3 == 0:
                extra = 10e-12
            dout_events.append((t_edge + mux_delay, bool(bit)))
            pad_events.append((t_edge + data_delay[(phase, direction)] + extra, bool(bit)))
        bits_out.append(bit)
        previous = bit
    dout = ramps(time, dout_events, 0.0, 0.0, VDD)
    pad_dq = ramps(time, pad_events, 0.84, 0.84, 1.8, ramp=60e-12)

    clock_events = [(t_edge + clock_delay["rise" if rising else "fall"], rising) for t_edge, rising in edges]
    pad_ckp = ramps(time, clock_events, 1.8, 0.84, 1.8, ramp=60e-12)
    pad_ckn = ramps(time, [(t, not rising) for t, rising in clock_events], 0.84, 0.84, 1.8, ramp=60e-12)
    return {"time": time, "gclk": gclk, "dout": dout, "pad_dq": pad_dq, "pad_ckp": pad_ckp, "pad_ckn": pad_ckn}


DATA = {("rise", "rise"): 480e-12, ("rise", "fall"): 470e-12, ("fall", "rise"): 500e-12, ("fall", "fall"): 455e-12}
CLOCK = {"rise": 530e-12, "fall": 515e-12}


class LaunchTest(unittest.TestCase):

    def test_known_delays(self):
        out = mf.launch_delays(launch_table(DATA, CLOCK), VDD, settle=5e-9)
        self.assertAlmostEqual(out["launch_full_after_rise_rise_ps"], 480, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_rise_fall_ps"], 470, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_rise_ps"], 500, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_fall_ps"], 455, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_rise_ps"], 475, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_ps"], 477.5, delta=0.5)
        self.assertAlmostEqual(out["launch_clock_rise_ps"], 530, delta=0.5)
        self.assertAlmostEqual(out["launch_clock_fall_ps"], 515, delta=0.5)

    def test_phases_and_edges_swapped(self):
        data = {("rise", "rise"): 455e-12, ("rise", "fall"): 500e-12, ("fall", "rise"): 470e-12,
                ("fall", "fall"): 480e-12}
        out = mf.launch_delays(launch_table(data, {"rise": 515e-12, "fall": 530e-12}), VDD, settle=5e-9)
        self.assertAlmostEqual(out["launch_full_after_rise_rise_ps"], 455, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_rise_fall_ps"], 500, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_rise_ps"], 470, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_fall_ps"], 480, delta=0.5)
        self.assertAlmostEqual(out["launch_clock_rise_ps"], 515, delta=0.5)
        self.assertAlmostEqual(out["launch_clock_fall_ps"], 530, delta=0.5)

    def test_delay_longer_than_half_a_period(self):
        # At ss the pad follows its gclk edge by more than a UI, so the edge
        # is found from dout and not from the pad.
        data = {key: value + 250e-12 for key, value in DATA.items()}
        out = mf.launch_delays(launch_table(data, CLOCK), VDD, settle=5e-9)
        self.assertAlmostEqual(out["launch_full_after_fall_rise_ps"], 750, delta=0.5)

    def test_unsteady_stream_fails(self):
        with self.assertRaises(mf.FigureError):
            mf.launch_delays(launch_table(DATA, CLOCK, jitter_after=6e-9), VDD, settle=5e-9)

    def test_missing_edges_fail(self):
        table = launch_table(DATA, CLOCK)
        table["gclk"] = np.zeros_like(table["time"])
        with self.assertRaises(mf.FigureError):
            mf.launch_delays(table, VDD, settle=5e-9)
        table = launch_table(DATA, CLOCK, byte=(1, 1, 1, 1, 0, 0, 0, 0))
        with self.assertRaises(mf.FigureError):
            mf.launch_delays(table, VDD, settle=5e-9)

    def test_record_too_short_fails(self):
        with self.assertRaises(mf.FigureError):
            mf.launch_delays(launch_table(DATA, CLOCK, stop=4e-9), VDD, settle=5e-9)

    def test_gate_duty_error_reaches_the_clock_fall(self):
        # The gate's input leads its output by 300 ps and is high 12 ps longer
        # than the output, so the output falls 12 ps early. Taken from the
        # input, the clock fall reads 12 ps shorter and the rise is unchanged.
        table = launch_table(DATA, CLOCK)
        events = []
        t = 0.3e-9 - 300e-12
        while t < table["time"][-1] - 1e-9:
            events += [(t, True), (t + PERIOD / 2 + 12e-12, False)]
            t += PERIOD
        table["clk"] = ramps(table["time"], events, 0.0, 0.0, VDD)
        out = mf.launch_delays(table, VDD, settle=5e-9, edges=mf.gate_edges(table, VDD))
        self.assertAlmostEqual(out["launch_clock_rise_ps"], 530, delta=0.5)
        self.assertAlmostEqual(out["launch_clock_fall_ps"], 503, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_fall_rise_ps"], 488, delta=0.5)
        self.assertAlmostEqual(out["launch_full_after_rise_rise_ps"], 480, delta=0.5)

    def test_gate_edges_without_input_clock_fail(self):
        table = launch_table(DATA, CLOCK)
        table["clk"] = np.zeros_like(table["time"])
        with self.assertRaises(mf.FigureError):
            mf.gate_edges(table, VDD)

    def test_byte_periodic_delays_are_steady(self):
        self.assertAlmostEqual(mf.steady_mean([1e-12, 5e-12, 1e-12, 5e-12] * 2, "x", period=4), 3e-12)
        with self.assertRaises(mf.FigureError):
            mf.steady_mean([1e-12, 5e-12, 1e-12, 5e-12], "x")
        with self.assertRaises(mf.FigureError):
            mf.steady_mean([1e-12] * 4 + [6e-12] * 4, "x", period=4)
        with self.assertRaises(mf.FigureError):
            mf.steady_mean([1e-12] * 3, "x", period=4)

    def test_missing_wave_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mf.FigureError):
                mf.launch_figures(pathlib.Path(folder), VDD)


def full_clock(rates=("full",)):
    out = {}
    for rate in rates:
        for r in (0, 1):
            for s in ("even", "odd"):
                for k, unit in enumerate(["base"] + [f"dly{b}" for b in range(7)] + [f"duty{b}" for b in range(6)]):
                    out[f"ins_{rate}_r{r}_{unit}_{s}_ps"] = 1000.0 + k
    return out


def marker(time, starts):
    mark = np.zeros_like(time)
    for k, start in enumerate(starts):
        mark[time >= start] = k + 1
    return mark


def duty_table(steps, stall=None):
    """The duty deck's nodes: pad edges every 625 ps, ckr 200 ps behind,
    ckw 1.8 ns behind ckr with the setting's step on its falling edge,
    div2 150 ps (rising) and 170 ps (falling) behind ckw's rising edges,
    and ckl 120 ps behind ckw, or 130 ps behind ckh from the last setting."""
    stop = 1.5e-9 + 2 * PERIOD + 9 * 4e-9
    time = np.arange(0, stop, STEP)
    starts = [1.5e-9 + 2 * PERIOD + k * 4e-9 for k in range(8)]
    setting = lambda t: max(0, int(np.searchsorted(starts, t, side="right")) - 1)
    pad_events, ckr_events, ckw_events, ckh_events, ckl_events = [], [], [], [], []
    high = False
    t = 1.6e-9
    while t < stop - 0.1e-9:
        rising = not high
        high = rising
        pad_events.append((t, rising))
        ckr_events.append((t + 200e-12, rising))
        k = setting(t + 200e-12)
        delay = 1.8e-9 + (0 if rising else steps[k]) + (3e-9 if stall == k and not rising else 0)
        ckw_events.append((t + 200e-12 + delay, rising))
        t += PERIOD / 2
    ckw_events.sort()
    divided = False
    for t_edge, rising in ckw_events:
        if rising:
            divided = not divided
            ckh_events.append((t_edge + (150e-12 if divided else 170e-12), divided))
        if t_edge < starts[7]:
            ckl_events.append((t_edge + 120e-12, rising))
    ckl_events += [(t_edge + 130e-12, rising) for t_edge, rising in ckh_events if t_edge > starts[7] + 50e-12]
    ckl_events.sort()
    pad = ramps(time, pad_events, -0.4, -0.4, 0.4, ramp=100e-12)
    return {"time": time, "mark": marker(time, starts), "ckp_rx": 1.4 + pad / 2, "ckn_rx": 1.4 - pad / 2,
            "ckr": ramps(time, ckr_events, 0.0, 0.0, VDD), "ckw": ramps(time, ckw_events, 0.0, 0.0, VDD),
            "ckh": ramps(time, ckh_events, 0.0, 0.0, VDD), "ckl": ramps(time, ckl_events, 0.0, 0.0, VDD)}


DUTY_STEPS = [0.0, -250e-12, 8e-12, 16e-12, 32e-12, 64e-12, 128e-12, 0.0]


def line_table(rise_steps, fall_steps, lose=None):
    """The line deck's nodes for nine settings of 10 ns: the pattern edges at
    ckl, node a 1.9 ns behind them plus the setting's step, and the slicer
    clocks 4 ns behind plus twice the step (range 1), or 2.1 ns behind at
    range 0 in the last setting. cke follows rising and cko falling ckl edges."""
    setting_length = 10e-9
    starts = [1e-9 + k * setting_length for k in range(9)]
    stop = starts[-1] + setting_length
    time = np.arange(0, stop, STEP)
    inputs = [(starts[0] - 0.3e-9, True)]
    for k, start in enumerate(starts):
        for offset, rising in ((0.3e-9, False), (0.925e-9, True), (1.55e-9, False), (2.8e-9, True), (4.05e-9, False)):
            inputs.append((start + offset, rising))
        if k < 8:
            inputs.append((starts[k + 1] - 0.3e-9, True))
    setting = lambda t: max(0, int(np.searchsorted(starts, t, side="right")) - 1)
    half_line, cke, cko = [], [], []
    for t, rising in inputs:
        k = setting(t + 0.31e-9)
        step = rise_steps[k] if rising else fall_steps[k]
        half_line.append((t + 1.9e-9 + step, rising))
        through = t + (2.1e-9 if k == 8 else 4e-9 + 2 * step)
        if k == lose and rising:
            continue
        if rising:
            cke.append((through, True))
            cke.append((through + 0.6e-9, False))
        else:
            cko.append((through + 10e-12, True))
            cko.append((through + 0.6e-9, False))
    return {"time": time, "mark": marker(time, starts), "ckl": ramps(time, inputs, 0.0, 0.0, VDD),
            "half_line": ramps(time, half_line, 0.0, 0.0, VDD), "cke": ramps(time, sorted(cke), 0.0, 0.0, VDD),
            "cko": ramps(time, sorted(cko), 0.0, 0.0, VDD)}


RISE_STEPS = [0.0, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 0.0]
FALL_STEPS = [0.0, 11e-12, 22e-12, 44e-12, 88e-12, 176e-12, 352e-12, 704e-12, 0.0]


class ClockUnitTest(unittest.TestCase):

    def test_duty_delays(self):
        out = mf.duty_delays(duty_table(DUTY_STEPS), VDD)
        self.assertAlmostEqual(out[("base", "rise")], 2000e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("base", "fall")], 2000e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("duty5", "fall")], 1750e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("duty4", "fall")], 2128e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("duty4", "rise")], 2000e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("full", "even")], 2120e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("half", "even")], 2280e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("half", "odd")], 2300e-12, delta=0.5e-12)

    def test_duty_edge_in_flight_fails(self):
        with self.assertRaises(mf.FigureError):
            mf.duty_delays(duty_table(DUTY_STEPS, stall=3), VDD)

    def test_duty_missing_nodes_fail(self):
        table = duty_table(DUTY_STEPS)
        table["ckw"] = np.zeros_like(table["time"])
        with self.assertRaises(mf.FigureError):
            mf.duty_delays(table, VDD)
        table = duty_table(DUTY_STEPS)
        table["mark"] = np.zeros_like(table["time"])
        with self.assertRaises(mf.FigureError):
            mf.duty_delays(table, VDD)

    def test_line_delays(self):
        out = mf.line_delays(line_table(RISE_STEPS, FALL_STEPS), VDD)
        self.assertAlmostEqual(out[("base", "slicer", "R1")], 4000e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("base", "slicer", "F2")], 4010e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("dly6", "slicer", "R2")], 5280e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("dly6", "slicer", "F1")], 5418e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("dly2", "half_line", "R1")], 1940e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("dly2", "half_line", "F1")], 1944e-12, delta=0.5e-12)
        self.assertAlmostEqual(out[("range0", "slicer", "R1")], 2100e-12, delta=0.5e-12)

    def test_line_lost_edge_fails(self):
        with self.assertRaises(mf.FigureError):
            mf.line_delays(line_table(RISE_STEPS, FALL_STEPS, lose=4), VDD)

    def test_compose(self):
        duty = {("full", "even"): 2.0e-9, ("full", "odd"): 2.1e-9, ("half", "even"): 2.2e-9,
                ("half", "odd"): 2.3e-9, ("base", "rise"): 1.0e-9, ("base", "fall"): 1.0e-9}
        for bit in range(6):
            duty[(f"duty{bit}", "rise")] = 1.0e-9 + 1e-12 * bit
            duty[(f"duty{bit}", "fall")] = 1.0e-9 + 10e-12 * (bit + 1)
        line = {}
        for k, name in enumerate(mf.LINE_SETTINGS):
            for edge, extra in (("R1", 0), ("F1", 1e-12), ("R2", 2e-12), ("F2", 3e-12)):
                line[(name, "slicer", edge)] = 4e-9 + extra + (100e-12 * k if k < 8 else -2e-9)
                line[(name, "half_line", edge)] = 2e-9 + extra + 40e-12 * k
        out = mf.clock_figures(mf.compose_clock(duty, line))
        self.assertAlmostEqual(out["ins_full_r1_base_even_ps"], 6000, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r1_base_odd_ps"], 6101, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r0_base_even_ps"], 4000, delta=1e-6)
        self.assertAlmostEqual(out["ins_half_r1_base_odd_ps"], 6303, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r1_dly6_even_ps"], 6700, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r0_dly6_even_ps"], 4280, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r1_duty5_odd_ps"], 6161, delta=1e-6)
        self.assertAlmostEqual(out["ins_full_r1_duty5_even_ps"], 6005, delta=1e-6)
        self.assertAlmostEqual(out["ins_half_r0_duty3_odd_ps"], 2300 + 2003 + 3, delta=1e-6)


class ParseTest(unittest.TestCase):

    def test_figure_lines(self):
        text = ("rise_ps = 3.59e+01\n"
                "vt0                 =  8.4e-01 at=  4.0e-09\n"
                "tap_even_3 = 0.95\n"
                "tap_even_3 = 0.95\n"
                "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
        self.assertEqual(mf.parse_figures(text), {"rise_ps": 35.9, "tap_even_3": 0.95})

    def test_conflicting_or_garbled_figures_fail(self):
        for text in ("a = 1\na = 2\n", "a = nan\n", "a = 1.2.3\n", "a = inf\n"):
            with self.subTest(text=text):
                with self.assertRaises(mf.FigureError):
                    mf.parse_figures(text)

    def test_ngspice_errors_fail(self):
        for line in ("Error: measure  tf20  when(WHEN) : out of interval", " meas tran tf20 when v(a)=5 rise=1 failed!",
                     "simulation interrupted", "doAnalyses: TRAN:  Timestep too small; time = 1e-09"):
            with self.subTest(line=line):
                with self.assertRaises(mf.FigureError):
                    mf.check_log("driver", f"ok\n{line}\n")
        mf.check_log("driver", "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 10\n")

    def driver(self):
        figures = {"rise_ps": 36.0, "fall_ps": 45.0}
        for code, db in enumerate(mf.CODES):
            figures[f"rise_{db}_ps"] = 36.0 + 10.0 * (3 - code)
            figures[f"fall_{db}_ps"] = 45.0
            figures[f"high_{db}_v"] = 1.8
            figures[f"first_zero_{db}_v"] = 0.80 + 0.01 * code
            figures[f"held_zero_{db}_v"] = 0.80 + 0.2 * code
            for state in mf.DRIVER_STATES:
                one = state in ("high", "rise")
                figures[f"pullup_{state}_{db}_ohm"] = 38.0 if one else 2e8
                figures[f"pulldown_{state}_{db}_ohm"] = 7e7 if one else (40.0 + 27.0 * code if state == "held" else 40.0)
        figures["c_pad_high_ff"] = 380.0
        figures["c_pad_low_ff"] = 420.0
        return figures

    def test_driver_ends_in_code_order(self):
        out = mf.driver_figures(self.driver(), VDD)
        np.testing.assert_allclose(out["pulldown_held_ohm"], [40.0, 67.0, 94.0, 121.0])
        np.testing.assert_allclose(out["pullup_high_ohm"], [38.0] * 4)
        self.assertAlmostEqual(out["pad_cap_ff"], 400.0)

    def test_driver_swapped_or_missing_end_fails(self):
        figures = self.driver()
        figures["pullup_fall_4_ohm"], figures["pulldown_fall_4_ohm"] = 40.0, 2e8
        with self.assertRaises(mf.FigureError):
            mf.driver_figures(figures, VDD)
        figures = self.driver()
        del figures["pulldown_held_6_ohm"]
        with self.assertRaises(mf.FigureError):
            mf.driver_figures(figures, VDD)

    def test_odt(self):
        self.assertEqual(mf.odt_figures({"r_odt_ohm": 39.8, "c_pad_ff": 62.7}), {"r_ohm": 39.8, "pad_cap_ff": 62.7})
        with self.assertRaises(mf.FigureError):
            mf.odt_figures({"r_odt_ohm": 39.8})
        with self.assertRaises(mf.FigureError):
            mf.odt_figures({"r_odt_ohm": 4.0, "c_pad_ff": 62.7})

    def test_driver_levels_in_code_order(self):
        out = mf.driver_figures(self.driver(), VDD)
        np.testing.assert_allclose(out["held_zero_v"], [0.8, 1.0, 1.2, 1.4])
        self.assertAlmostEqual(out["first_zero_v"][3], 0.83)
        self.assertEqual((out["rise_ps"], out["fall_ps"]), (36.0, 45.0))

    def test_driver_bad_figures_fail(self):
        figures = self.driver()
        del figures["held_zero_4_v"]
        with self.assertRaises(mf.FigureError):
            mf.driver_figures(figures, VDD)
        figures = self.driver()
        figures["first_zero_6_v"] = 1.85
        with self.assertRaises(mf.FigureError):
            mf.driver_figures(figures, VDD)

    def test_slicer(self):
        figures = {"offset_raw_mv": -2.7, "offset_mv": 2.7, "sensitivity_mv": 1.4, "hysteresis_mv": 0.15,
                   "aperture_ps": 26.8}
        self.assertEqual(mf.slicer_figures(figures),
                         {"offset_mv": -2.7, "sensitivity_mv": 1.4, "hysteresis_mv": 0.15, "aperture_ps": 26.8})
        with self.assertRaises(mf.FigureError):
            mf.slicer_figures({key: value for key, value in figures.items() if key != "aperture_ps"})
        for key in ("offset_mv", "sensitivity_mv", "aperture_ps"):
            with self.subTest(key=key):
                with self.assertRaises(mf.FigureError):
                    mf.slicer_figures(dict(figures, **{key: 999}))

    def ladder(self):
        figures = {"settle_ns": 65.8, "settle_step_ns": 17.0}
        for code in range(64):
            figures[f"tap_even_{code}"] = 1.07 + 0.01 * code
            figures[f"tap_odd_{code}"] = 1.08 + 0.01 * code
        return figures

    def test_ladder(self):
        out = mf.ladder_figures(self.ladder(), VDD)
        self.assertEqual(len(out["taps_even_v"]), 64)
        self.assertAlmostEqual(out["taps_odd_v"][63], 1.71)
        self.assertEqual((out["settle_full_ns"], out["settle_step_ns"]), (65.8, 17.0))

    def test_ladder_bad_figures_fail(self):
        figures = self.ladder()
        del figures["tap_odd_17"]
        with self.assertRaises(mf.FigureError):
            mf.ladder_figures(figures, VDD)
        with self.assertRaises(mf.FigureError):
            mf.ladder_figures(dict(self.ladder(), settle_ns=99.95), VDD)

    def test_clock_units(self):
        self.assertEqual(len(mf.clock_figures(full_clock())), 56)
        self.assertEqual(len(mf.clock_figures(full_clock(("full", "half")))), 112)

    def test_clock_units_incomplete_fail(self):
        figures = full_clock(("full", "half"))
        del figures["ins_half_r1_duty5_odd_ps"]
        with self.assertRaises(mf.FigureError):
            mf.clock_figures(figures)
        with self.assertRaises(mf.FigureError):
            mf.clock_figures(full_clock(("half",)))
        with self.assertRaises(mf.FigureError):
            mf.clock_figures(dict(full_clock(), ins_full_r2_base_even_ps=1.0))
        with self.assertRaises(mf.FigureError):
            mf.clock_figures(dict(full_clock(), meas_failures=2.0))


class RunTest(unittest.TestCase):

    def test_deck_text(self):
        with tempfile.TemporaryDirectory() as folder:
            body = pathlib.Path(folder, "body.sp")
            body.write_text("title line\n.include $ROOT/levels/serialiser.spice\nr1 a 0 1k\n.end\n")
            env = {"SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "110", "SIGNOFF_HEADER": "/h.spice",
                   "SIGNOFF_NETLIST": "/n.spice"}
            lines = mf.deck_text(body, env).splitlines()
        self.assertEqual(lines[:6], ["title line", ".param vdd=1.71", ".temp 110", ".include /h.spice",
                                     ".include /n.spice", ".options klu"])
        self.assertEqual(lines[6], f".include {ROOT / 'levels' / 'serialiser.spice'}")
        self.assertEqual(lines[-2:], ["r1 a 0 1k", ".end"])

    def test_missing_deck_fails_before_any_run(self):
        saved = mf.DECKS
        mf.DECKS = saved + [("absent", "benches/nokit_absent.sp")]
        try:
            with self.assertRaises(mf.FigureError) as caught:
                mf.collect({}, pathlib.Path("/nonexistent"), "test")
        finally:
            mf.DECKS = saved
        self.assertIn("nokit_absent.sp", str(caught.exception))

    def test_first_line_says_generated(self):
        result = {"generated": "by a test", "corner": "tt_025C_1v80", "driver": {"rise_ps": 36.0}}
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder, "figures.json")
            mf.write_figures(path, result)
            text = path.read_text()
        self.assertEqual(text.splitlines()[0], '{"generated": "by a test",')
        self.assertEqual(mf.json.loads(text), result)

    def test_unit_decks_take_the_script_parameters(self):
        env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": "/h.spice",
               "SIGNOFF_NETLIST": "/n.spice"}
        for name in mf.CLOCK_DECKS:
            body = ROOT / "benches" / f"{name}.sp"
            self.assertIn("{tmax}", body.read_text())
            lines = mf.deck_text(body, env, {"pace": 1.1, "tmax": "10p"}).splitlines()
            self.assertEqual(lines[6:8], [".param pace=1.1", ".param tmax=10p"])

    def test_parameter_set_by_the_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            body = pathlib.Path(folder, "body.sp")
            body.write_text("title line\n.param lead=1n pace=1.5\n.end\n")
            with self.assertRaises(mf.FigureError):
                mf.deck_text(body, {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": "/h",
                                    "SIGNOFF_NETLIST": "/n"}, {"pace": 1.1})

    def test_figure_jobs(self):
        self.assertEqual(mf.figure_jobs({}, cores=2), 2)
        self.assertEqual(mf.figure_jobs({"ULLDQ_FIGURE_JOBS": "2"}, cores=8), 2)
        self.assertEqual(mf.figure_jobs({"ULLDQ_FIGURE_JOBS": "6"}, cores=2), 2)
        self.assertEqual(mf.figure_jobs({}), len(os.sched_getaffinity(0)))
        for word in ("0", "two", ""):
            with self.subTest(word=word):
                with self.assertRaises(mf.FigureError):
                    mf.figure_jobs({"ULLDQ_FIGURE_JOBS": word})

    def test_clock_pace_by_process(self):
        self.assertLess(mf.clock_pace("tt"), mf.clock_pace("ss"))
        self.assertLessEqual(mf.clock_pace("ff"), mf.clock_pace("tt"))
        self.assertEqual(mf.clock_pace("nokit"), mf.clock_pace("ss"))
        self.assertEqual(mf.clock_pace(None), mf.clock_pace("ss"))

    def test_without_signoff_environment(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_figures.py"), "--out", "/dev/null"],
                             env=env, capture_output=True, text=True)
        self.assertEqual(run.returncode, 2)
        self.assertIn("SIGNOFF_HEADER", run.stderr)


if __name__ == "__main__":
    unittest.main()
