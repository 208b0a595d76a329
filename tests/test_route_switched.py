import json
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import switched_ends as se  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def square(bits, delay, ui=se.UI, lead=se.LEAD, low=0.9, high=1.8, edge=100e-12, step=5e-12):
    """Each bit's level from its edge start plus delay, with linear edges."""
    time = np.arange(0, lead + len(bits) * ui + 3e-9, step)
    wave = np.full_like(time, high)
    level = high
    for n, bit in enumerate(bits):
        start = lead + n * ui + delay
        target = high if bit else low
        ramp = np.clip((time - start) / edge, 0, 1)
        wave = np.where(time >= start, level + (target - level) * ramp, wave)
        level = target
    return time, wave


class ReadEnds(unittest.TestCase):
    def test_good_file(self):
        ends = se.read_ends(CASES / "figures_good.json")
        up, down = ends["ends"][3]["held"]
        self.assertAlmostEqual(1 / down, 120.0)
        self.assertLess(up, 1e-7)
        self.assertEqual(ends["rise"], [60e-12 / 0.6] * 4)
        self.assertAlmostEqual(ends["odt"], 40.0)

    def test_edges_of_each_code(self):
        ends = se.read_ends(CASES / "figures_code_edges.json")
        figures = json.loads((CASES / "figures_code_edges.json").read_text())["driver"]
        for edge in ("rise", "fall"):
            self.assertEqual(ends[edge], [value * 1e-12 / 0.6 for value in figures[f"{edge}_by_code_ps"]])
        self.assertNotEqual(ends["rise"][0], ends["rise"][3])

    def test_missing_and_garbled(self):
        for name in ("figures_no_ends.json", "figures_no_odt.json", "figures_truncated.json", "no_such_file.json"):
            with self.subTest(name=name), self.assertRaises(se.EndsError):
                se.read_ends(CASES / name)

    def test_negative_resistance_fails(self):
        figures = json.loads((CASES / "figures_good.json").read_text())
        figures["driver"]["pulldown_held_ohm"][2] = -86.8
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "figures.json"
            path.write_text(json.dumps(figures))
            with self.assertRaises(se.EndsError):
                se.read_ends(path)


class ConductanceSteps(unittest.TestCase):
    def setUp(self):
        self.ends = {"high": (1 / 40, 1e-8), "rise": (1 / 40, 1e-8), "fall": (1e-8, 1 / 40), "held": (1e-8, 1 / 120)}

    def test_states_and_ramps(self):
        up, down = se.conductance_steps([0, 0, 1, 1], self.ends, rise=100e-12, fall=50e-12, lead=1e-9, ui=1e-9)
        # A 1-to-0 bit falls in 50 ps, the held 0 then lifts the pad in 100 ps, the 1 in 100 ps, and a
        # second 1 changes nothing
        np.testing.assert_allclose([t for t, _ in down], [0.0, 1e-9, 1.05e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9],
                                   rtol=0, atol=1e-18)
        self.assertAlmostEqual(down[2][1], 1 / 40)
        self.assertAlmostEqual(down[4][1], 1 / 120)
        self.assertAlmostEqual(up[-1][1], 1 / 40)
        self.assertAlmostEqual(up[2][1], 1e-8)

    def test_state_of(self):
        self.assertEqual([se.state_of(b, p) for b, p in ((1, 1), (1, 0), (0, 1), (0, 0))],
                         ["high", "rise", "fall", "held"])


class Comparison(unittest.TestCase):
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]

    def test_sampling_phase_follows_the_delay(self):
        for delay in (600e-12, 1300e-12):
            with self.subTest(delay=delay):
                time, wave = square(self.bits, delay)
                phase, opening = se.sampling_phase(time, wave, self.bits)
                # Open from the edge's end to the next edge, so the middle lies 362.5 ps after the delay
                self.assertGreater(phase, delay + 100e-12 - 1e-15)
                self.assertLess(phase, delay + se.UI)
                self.assertAlmostEqual(opening, 0.9, places=6)

    def test_no_eye_fails(self):
        time, wave = square([1] * 16, 600e-12)
        with self.assertRaises(se.EndsError):
            se.sampling_phase(time, wave, [1] * 16)

    def test_worst_difference_both_orders(self):
        time, wave = square(self.bits, 800e-12)
        phase, _ = se.sampling_phase(time, wave, self.bits)
        bumped = wave.copy()
        sample = se.LEAD + 5 * se.UI + phase
        bumped[np.abs(time - sample) < 30e-12] += 3e-3
        one = se.worst_difference(time, wave, (time, bumped), self.bits, phase)
        other = se.worst_difference(time, bumped, (time, wave), self.bits, phase)
        self.assertAlmostEqual(one, 3e-3, places=9)
        self.assertAlmostEqual(other, 3e-3, places=9)
        self.assertEqual(se.worst_difference(time, wave, (time, wave), self.bits, phase), 0.0)

    def test_short_spice_wave_fails(self):
        time, wave = square(self.bits, 800e-12)
        with self.assertRaises(se.EndsError):
            se.worst_difference(time, wave, (time[:200], wave[:200]), self.bits, 1e-9)

    def test_garbled_wave_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "waves.txt"
            path.write_text("0 1 0 2\n1e-12 1 1e-12\n")
            with self.assertRaises(se.EndsError):
                se.read_waves(path, 2)
            path.write_text("\n".join(f"{i}e-12 1.8 {i}e-12 nan" for i in range(200)))
            with self.assertRaises(se.EndsError):
                se.read_waves(path, 2)
            with self.assertRaises(se.EndsError):
                se.read_model(pathlib.Path(folder) / "absent.txt")


if __name__ == "__main__":
    unittest.main()
