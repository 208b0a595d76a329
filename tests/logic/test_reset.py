import os
import re
import resource
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BENCH = os.path.join(ROOT, "benches", "reset.sh")


def port_list():
    with open(os.path.join(ROOT, "rtl", "ulldq_logic.sv")) as source:
        text = source.read()
    start = text.index("module ulldq_logic")
    return text[start:text.index(");", start) + 2]


# Every output tied low except the named ones, which the body drives.
def stand_in(body, free=()):
    outputs = re.findall(r"output\s+logic\s*(\[[^\]]*\])?\s*(\w+)", port_list())
    ties = "".join(f"  assign {name} = '0;\n" for _, name in outputs if name not in free)
    return f"{port_list()}\n{ties}{body}\nendmodule\n"


class ResetBench(unittest.TestCase):

    def run_bench(self, source):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "stand_in.sv")
            with open(path, "w") as handle:
                handle.write(source)
            env = dict(os.environ, SIGNOFF_DIR=os.path.join(work, "run"))
            env.pop("SIGNOFF_NETLIST", None)
            return subprocess.run(["bash", BENCH, path], cwd=ROOT, env=env,
                                  capture_output=True, text=True)

    def figure(self, result):
        found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
        self.assertEqual(len(found), 1, result.stdout + result.stderr)
        return int(found[0])

    def test_known_unknown_bits(self):
        # state floats (4 bits) and timeout_step comes from a flop without reset (3 bits).
        body = """
  logic [2:0] held;
  always_ff @(posedge wclk) held <= held;
  assign timeout_step = held;
  assign state = 4'bzzzz;
"""
        result = self.run_bench(stand_in(body, free=("timeout_step", "state")))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result), 7)

    def test_one_late_bit(self):
        # ready is unknown for 100 word clocks after release, then known.
        body = """
  logic [7:0] count = 8'd0;
  always_ff @(posedge wclk) if (rst_n && count != 8'd255) count <= count + 8'd1;
  assign ready = (count < 8'd100) ? 1'bx : 1'b0;
"""
        result = self.run_bench(stand_in(body, free=("ready",)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result), 1)

    def test_clean_stand_in(self):
        result = self.run_bench(stand_in(""))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result), 0)

    def test_garbled_log_fails(self):
        body = """
  initial $display("unknown_outputs = 0");
"""
        result = self.run_bench(stand_in(body))
        self.assertNotEqual(result.returncode, 0)

    def test_short_run_fails(self):
        body = """
  initial #500000 $finish;
"""
        result = self.run_bench(stand_in(body))
        self.assertNotEqual(result.returncode, 0)

    def test_cpu_figure(self):
        # A stand-in that spends about a second of CPU at time 0; the bench's
        # figure must match what this process sees of its child.
        body = """
  longint sink = 0;
  initial for (int k = 0; k < 3000000; k++) sink = sink + k;
"""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = self.run_bench(stand_in(body))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = re.findall(r"^cpu_s = ([0-9.]+)$", result.stdout, re.M)
        self.assertEqual(len(found), 1, result.stdout)
        seen = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.assertGreater(seen, 0.3)
        self.assertAlmostEqual(float(found[0]), seen, delta=0.1 * seen + 0.05)

    def test_compile_error_fails(self):
        result = self.run_bench(stand_in("  assign ready = ;"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
