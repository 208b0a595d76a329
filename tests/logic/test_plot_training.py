import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SPEC = importlib.util.spec_from_file_location("plot_training", os.path.join(ROOT, "benches", "plot_training.py"))
plot_training = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_training)

HEADER = "word,state,de,ref_even,ref_odd,delay,duty\n"


class ReadTrace(unittest.TestCase):
    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write(text)
        try:
            return plot_training.read_trace(handle.name)
        finally:
            os.unlink(handle.name)

    def test_known_rows(self):
        table = self.read(HEADER + "1,0,1,30,30,64,0\n14,5,3,29,31,0,-8\n900,7,3,33,35,72,-3\n")
        self.assertEqual(table["word"], [1, 14, 900])
        self.assertEqual(table["ref_even"], [30, 29, 33])
        self.assertEqual(table["ref_odd"], [30, 31, 35])
        self.assertEqual(table["duty"], [0, -8, -3])
        self.assertEqual(table["state"], [0, 5, 7])

    def test_words_must_rise(self):
        with self.assertRaises(ValueError):
            self.read(HEADER + "14,5,1,30,30,64,0\n1,0,1,30,30,64,0\n")
        with self.assertRaises(ValueError):
            self.read(HEADER + "14,5,1,30,30,64,0\n14,5,1,30,30,65,0\n")

    def test_garbled(self):
        for text in ["", "word,state\n1,0\n", HEADER, HEADER + "1,0,1,30,30,64\n", HEADER + "1,0,1,30,x,64,0\n",
                     HEADER + "1,0,1,30,30,128,0\n", HEADER + "1,0,1,30,30,64,-33\n", HEADER + "1,12,1,30,30,64,0\n",
                     HEADER.replace("ref_even,ref_odd", "ref_odd,ref_even") + "1,0,1,30,31,64,0\n"]:
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    self.read(text)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            plot_training.read_trace(os.path.join(ROOT, "build", "no_such_trace.csv"))


if __name__ == "__main__":
    unittest.main()
