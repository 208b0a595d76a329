import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODEL = os.path.join(ROOT, "build", "model", "ulldq_model")
FIGURES = os.path.join(ROOT, "tests", "cases", "model", "figures_good.json")
ROUTE = os.path.join(ROOT, "channel", "route_elements.txt")
LOSS = re.compile(r"route (-?[0-9.]+) dB at 800 MHz")

sys.path.insert(0, os.path.join(ROOT, "channel"))
import gen_route  # noqa: E402


def victim_skin_scale():
    # The generator's own skin scale of route_dq, from the netlist's header
    with open(os.path.join(ROOT, "channel", "route.spice")) as handle:
        for line in handle:
            found = re.match(r"\* skin scale ([0-9.]+) and ([0-9.]+)", line)
            if found:
                return float(found.group(2))
    raise AssertionError("route.spice names no skin scale")


class LossyRoute(unittest.TestCase):
    def case(self, *options):
        self.assertTrue(os.path.isfile(MODEL), f"{MODEL} is missing; build it with 'make model' first")
        run = subprocess.run([MODEL, "case", "--name", "lossy_route", "--figures", FIGURES, "--route", ROUTE,
                              *options], capture_output=True, text=True, timeout=300)
        return run.returncode, run.stdout

    def verdict(self, text):
        found = re.match(r"^case lossy_route: (pass|fail): (.*)$", text.strip())
        self.assertIsNotNone(found, text)
        return found.group(1), found.group(2)

    def loss(self, detail):
        found = LOSS.search(detail)
        self.assertIsNotNone(found, detail)
        return float(found.group(1))

    def test_healthy_route_fails_the_case(self):
        code, text = self.case("--lossy-skin", "1")
        self.assertEqual(code, 0)
        verdict, detail = self.verdict(text)
        self.assertEqual(verdict, "fail", detail)
        self.assertIn(", ready", detail)
        self.assertTrue(detail.startswith("no skin scale gives an eye"), detail)
        self.assertAlmostEqual(self.loss(detail), gen_route.victim_loss_db(800e6, victim_skin_scale()), delta=0.1)

    def test_scaled_skin_matches_the_generator(self):
        # Twice the skin loss is 5.6 dB more than the route, so a scale applied
        # to R alone or twice over is far outside the tolerance
        code, text = self.case("--lossy-skin", "2", "--lossy-de", "0")
        self.assertEqual(code, 0)
        _, detail = self.verdict(text)
        expected = gen_route.victim_loss_db(800e6, 2 * victim_skin_scale())
        self.assertGreater(expected, 15)
        self.assertAlmostEqual(self.loss(detail), expected, delta=0.1)

    def test_bad_scale_fails(self):
        code, text = self.case("--lossy-skin", "0")
        verdict, detail = self.verdict(text)
        self.assertEqual(verdict, "fail")
        self.assertIn("could not run", detail)
        code, text = self.case("--lossy-skin", "half")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pass", text)


    def test_eye_known_answers(self):
        self.assertTrue(os.path.isfile(MODEL), f"{MODEL} is missing; build it with 'make model' first")
        run = subprocess.run([MODEL, "case", "--name", "lossy_eye_check", "--figures", FIGURES, "--route", ROUTE],
                             capture_output=True, text=True, timeout=60)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.strip(),
                         "case lossy_eye_check: pass: widths, heights, codes, pairings and garbled inputs as expected")

    def test_eye_check_without_figures_fails(self):
        missing = os.path.join(ROOT, "tests", "cases", "model", "no_such_figures.json")
        run = subprocess.run([MODEL, "case", "--name", "lossy_eye_check", "--figures", missing, "--route", ROUTE],
                             capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("pass", run.stdout)


if __name__ == "__main__":
    unittest.main()
