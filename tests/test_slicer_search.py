import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer.sp"
CASES = ROOT / "tests" / "cases" / "slicer_search"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRIM_STEP_MV = 0.00569 * 1800
CELL_MV = 0.2e3 / 4096            # width of the search's last bracket
STUCK_LATCH = """.subckt sr_latch s r q qb vdd vss
rq q vss 1k
rqb qb vdd 1k
.ends sr_latch
"""


def run_bench(offset, hysteresis, latch=None):
    """The slicer bench on a stand-in slicer with a known threshold, and the
    figures that it prints."""
    title, body = BENCH.read_text().split("\n", 1)
    parts = [title,
             f".param vdd=1.8 standin_offset={offset} standin_hysteresis={hysteresis}",
             latch if latch is not None else (CASES / "latch.spice").read_text(),
             (CASES / "standin.spice").read_text(),
             body]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "slicer.sp"
        deck.write_text("\n".join(parts))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result, figures


class OffsetSearch(unittest.TestCase):
    def check(self, offset_mv, hysteresis_mv):
        result, figures = run_bench(offset_mv * 1e-3, hysteresis_mv * 1e-3)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        self.assertAlmostEqual(figures["offset_raw_mv"], offset_mv, delta=CELL_MV)
        self.assertAlmostEqual(figures["hysteresis_mv"], abs(hysteresis_mv), delta=1.2 * CELL_MV)
        codes = max(-10, min(10, round(offset_mv / TRIM_STEP_MV)))
        self.assertAlmostEqual(figures["offset_mv"], abs(offset_mv - codes * TRIM_STEP_MV), delta=CELL_MV)
        return figures

    def test_inside_both_narrow_brackets(self):
        self.check(12.3, 0.3)

    def test_offset_beyond_first_bracket(self):
        self.check(40.0, 0.3)

    def test_negative_offset_beyond_first_bracket(self):
        self.check(-61.0, 0.3)

    def test_hysteresis_beyond_second_bracket_both_signs(self):
        rising = self.check(-5.0, 4.0)
        falling = self.check(-5.0, -4.0)
        self.assertAlmostEqual(rising["offset_raw_mv"], falling["offset_raw_mv"], delta=CELL_MV)

    def test_offset_outside_search_reads_999(self):
        for offset in (0.15, -0.15):
            with self.subTest(offset=offset):
                result, figures = run_bench(offset, 0.0003)
                self.assertEqual(figures["offset_mv"], 999)

    def test_stuck_latch_reads_999(self):
        result, figures = run_bench(0.005, 0.0003, latch=STUCK_LATCH)
        self.assertEqual(figures["offset_mv"], 999)


if __name__ == "__main__":
    unittest.main()
