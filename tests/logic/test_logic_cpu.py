import importlib.util
import os
import subprocess
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BUSY = """
import time
start = time.process_time()
while time.process_time() - start < 0.5:
    pass
print(time.process_time())
"""


class CpuFigure(unittest.TestCase):

    def test_child_counted_once(self):
        before = logic_bench.cpu_seconds()
        run = subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True)
        spent = logic_bench.cpu_seconds() - before
        child = float(run.stdout)
        self.assertGreaterEqual(child, 0.5)
        # The child's interpreter start-up is counted too, but not by the child itself
        self.assertGreaterEqual(spent, child - 0.01)
        self.assertLess(spent, child + 0.2)

    def test_own_time_counted(self):
        before = logic_bench.cpu_seconds()
        total = 0
        for k in range(3_000_000):
            total += k
        self.assertGreater(logic_bench.cpu_seconds() - before, 0.05)


if __name__ == "__main__":
    unittest.main()
