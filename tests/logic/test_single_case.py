import os
import re
import subprocess
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODEL = os.path.join(ROOT, "build", "model", "ulldq_model")
FIGURES = os.path.join(ROOT, "model", "figures_tt.json")
ROUTE = os.path.join(ROOT, "channel", "route_elements.txt")


class SingleCase(unittest.TestCase):

    # One case of the shared trained link alone, so that the link is the last
    # Verilated object left when the model exits
    def test_trained_case_alone_exits_cleanly(self):
        self.assertTrue(os.path.isfile(MODEL), f"{MODEL} is missing; build it with 'make model' first")
        run = subprocess.run([MODEL, "case", "--name", "rate_from_fail", "--figures", FIGURES, "--route", ROUTE],
                             capture_output=True, text=True, timeout=300)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stderr, "")
        lines = run.stdout.splitlines()
        self.assertEqual(len(lines), 1, run.stdout)
        self.assertRegex(lines[0], re.compile(r"^case rate_from_fail: pass: "))


if __name__ == "__main__":
    unittest.main()
