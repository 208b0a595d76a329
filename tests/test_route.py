import functools
import math
import os
import pathlib
import subprocess
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "build" / "model" / "route_tool"
ELEMENTS = ROOT / "channel" / "route_elements.txt"


def build():
    subprocess.run(["make", "-s", "route-tool"], cwd=ROOT, check=True)


def tool(*args, check=True):
    result = subprocess.run([str(TOOL), *map(str, args)], capture_output=True, text=True)
    if check and result.returncode != 0:
        raise AssertionError(f"route_tool {' '.join(map(str, args))} failed: {result.stderr}")
    return result


def figures(text):
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            out[parts[0]] = float(parts[2])
    return out


def table(text):
    rows = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    return np.array(rows, dtype=float)


def delay_of(text):
    for line in text.splitlines():
        if "delay taken out" in line:
            return float(line.split()[-2])
    raise AssertionError("no delay line")


def rc_open_end(time, rc):
    # Far end of a distributed RC line with an ideal source and an open end
    total = np.zeros_like(time)
    for n in range(2000):
        odd = 2 * n + 1
        total += (-1) ** n / odd * np.exp(-odd**2 * math.pi**2 * time / (4 * rc))
    return 1 - 4 / math.pi * total


def rc_elements(r_total, c_total, cells):
    lines = ["rc line z0 10 cpad 0 coupling_l 0 coupling_c 0",
             f"rc section half rdc {r_total / cells / 2!r}",
             f"rc section whole rdc {r_total / cells!r}",
             "rc pad victim Cpad_near Cpad_far"]
    index = 0
    lines.append(f"rc victim {index} X{index} loss half")
    for cell in range(cells):
        index += 1
        lines.append(f"rc victim {index} C{index} C {c_total / cells!r} 0")
        index += 1
        lines.append(f"rc victim {index} X{index} loss {'whole' if cell + 1 < cells else 'half'}")
    lines.append(f"rc end {len(lines)}")
    return "\n".join(lines) + "\n"


class RouteTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        build()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = pathlib.Path(self.folder.name, name)
        path.write_text(text)
        return path

    # KNOWN ANSWERS
    def test_loss_at_800_mhz_matches_the_tuned_route(self):
        for variant, loss in (("route", 10.0), ("route_dq", 10.0), ("route_13db", 13.0), ("route_dq_13db", 13.0)):
            with self.subTest(variant=variant):
                result = figures(tool("loss", ELEMENTS, variant, "--cpad", 0).stdout)
                self.assertAlmostEqual(result["loss_db"], loss, delta=0.02)

    def test_dc_through_is_the_resistive_divider(self):
        # 40 ohm at both ends and 2.5 ohm of DC resistance along the line
        result = figures(tool("loss", ELEMENTS, "route_dq", "--freq", 0).stdout)
        expected = -20 * math.log10((40 / 82.5) / 0.5)
        self.assertAlmostEqual(result["loss_db"], expected, delta=0.002)

    def test_rc_line_follows_the_analytic_step(self):
        # 1 cm of the distributed RC line of "Driver Pre-emphasis Techniques for On-Chip
        # Global Buses", section 2 (240 ohm/cm, 2.5 pF/cm), in 200 cells through the element list reader
        path = self.write("rc.txt", rc_elements(240.0, 2.5e-12, 200))
        out = tool("step", path, "rc", "--rs", 0, "--rl", "inf", "--dt", 1e-12, "--span", 4e-9).stdout
        data = table(out)
        time = data[:, 0] + delay_of(out)
        error = np.max(np.abs(data[:, 1] - rc_open_end(time, 240.0 * 2.5e-12)))
        self.assertLess(error, 1e-3)
        half = np.interp(0.5, data[:, 1], time)
        self.assertAlmostEqual(half / (240.0 * 2.5e-12), 0.3812, delta=0.005)

    def test_rc_check_figure(self):
        result = figures(tool("rc-check").stdout)
        self.assertLess(result["rc_step_error_pct"], 0.05)

    def test_far_end_crosstalk_is_negative(self):
        # Inductive coupling (0.33) outweighs capacitive (0.07), so a rising
        # aggressor pulls the quiet victim's far end down.
        data = table(tool("step", ELEMENTS, "route_dq", "--span", 5e-9).stdout)
        fext = data[:, 2]
        self.assertLess(fext.min(), -0.01)
        self.assertGreater(-fext.min(), 4 * fext.max())
        self.assertGreater(data[-1, 1], 0.35)

    def test_delay_taken_out_lies_before_the_lossless_delay(self):
        out = tool("step", ELEMENTS, "route_dq", "--span", 2e-9).stdout
        delay = delay_of(out)
        self.assertGreater(delay, 200e-12)
        self.assertLess(delay, 490e-12)
        data = table(out)
        self.assertLess(abs(data[0, 1]), 1e-3)

    def test_pulse_is_the_difference_of_shifted_steps(self):
        steps = table(tool("step", ELEMENTS, "route", "--span", 3e-9).stdout)
        pulses = table(tool("pulse", ELEMENTS, "route", "--span", 3e-9, "--edge", 0, "--width", 625e-12).stdout)
        shifted = np.concatenate([np.zeros(625), steps[:-625, 1]])
        np.testing.assert_allclose(pulses[:, 1], steps[:, 1] - shifted, atol=1e-9)

    # PULSE COMPARISON
    # Every wave file is scaled from one pulse run of the tool
    @staticmethod
    @functools.lru_cache(maxsize=None)
    def pulse():
        return tool("pulse", ELEMENTS, "route_dq", "--span", 6e-9).stdout

    def waves(self, through_gain, fext_gain, start=100e-12):
        out = self.pulse()
        data = table(out)
        time = data[:, 0] + delay_of(out) + start
        rows = np.column_stack([time, through_gain * data[:, 1], time, fext_gain * data[:, 2]])
        path = pathlib.Path(self.folder.name, f"waves_{through_gain}_{fext_gain}.txt")
        np.savetxt(path, rows)
        return path

    def test_pulse_error_of_its_own_pulse_is_zero(self):
        result = figures(tool("pulse-error", ELEMENTS, "route_dq", self.waves(1.0, 1.0)).stdout)
        self.assertLess(result["pulse_error_pct"], 0.01)
        self.assertLess(result["fext_pulse_error_pct"], 0.01)

    def test_pulse_error_reports_each_wave_on_its_own(self):
        # A wave that reads half of ours is 100% off its own peak, one that
        # reads 1.1 times ours is 9.1% off.
        for gains, expected in (((1.1, 0.5), (100 * 0.1 / 1.1, 100.0)), ((0.5, 1.1), (100.0, 100 * 0.1 / 1.1))):
            with self.subTest(gains=gains):
                result = figures(tool("pulse-error", ELEMENTS, "route_dq", self.waves(*gains)).stdout)
                self.assertAlmostEqual(result["pulse_error_pct"], expected[0], delta=0.05)
                self.assertAlmostEqual(result["fext_pulse_error_pct"], expected[1], delta=0.05)

    def test_pulse_error_catches_a_late_wave(self):
        result = figures(tool("pulse-error", ELEMENTS, "route_dq", self.waves(1.0, 1.0, start=150e-12)).stdout)
        self.assertGreater(result["pulse_error_pct"], 10)

    # BAD INPUT
    def test_missing_element_list_fails(self):
        result = tool("step", pathlib.Path(self.folder.name, "none.txt"), "route_dq", check=False)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot open", result.stderr)

    def test_garbled_element_lists_fail(self):
        text = ELEMENTS.read_text()
        lines = text.splitlines()
        victim = next(i for i, line in enumerate(lines) if line.startswith("route_dq victim 5 "))
        n2 = next(i for i, line in enumerate(lines) if line.startswith("route_dq n2 0 "))
        cases = {
            "cut short": text[: text.index("route_dq n2 40 ")],
            "not a number": text.replace("route_dq section pkg rdc 0.25", "route_dq section pkg rdc 0.2x5"),
            "unknown record": text.replace("route_dq section board", "route_dq sektion board"),
            "unknown variant": text.replace("route_dq ", "route_qd "),
            "missing element": "\n".join(lines[:victim] + lines[victim + 1:]) + "\n",
            "neighbours differ": "\n".join(lines[:n2] + [lines[n2].replace("e-10", "e-11")] + lines[n2 + 1:]) + "\n",
            "negative value": text.replace("route_dq skin board 3 ", "route_dq skin board 3 -"),
            "empty": "",
        }
        for name, garbled in cases.items():
            with self.subTest(case=name):
                path = self.write("garbled.txt", garbled)
                result = tool("step", path, "route_dq", "--span", 1e-9, check=False)
                self.assertEqual(result.returncode, 1, result.stdout[:200])
                self.assertIn("route_tool:", result.stderr)

    def test_garbled_wave_file_fails(self):
        path = self.write("waves.txt", "0 0\n1e-12 0.1 7\n")
        result = tool("pulse-error", ELEMENTS, "route_dq", path, check=False)
        self.assertEqual(result.returncode, 1)


class ElementListTest(unittest.TestCase):

    def test_every_netlist_element_has_its_value_in_the_list(self):
        netlist = (ROOT / "channel" / "route.spice").read_text() + (ROOT / "channel" / "route_13db.spice").read_text()
        values, mutuals, subckt = {}, {}, None
        for line in netlist.splitlines():
            parts = line.split()
            if not parts or parts[0].startswith("*"):
                continue
            if parts[0] == ".subckt":
                subckt = parts[1]
            elif parts[0].startswith("Cm"):
                mutuals.setdefault(subckt, []).append(float(parts[3]))
            elif parts[0][0] in "LC" and not subckt.endswith("_loss") and "{" not in line:
                values[(subckt, parts[0])] = float(parts[3])
        listed, listed_mutuals = {}, {}
        for line in ELEMENTS.read_text().splitlines():
            parts = line.split()
            if len(parts) >= 6 and parts[1] in ("victim", "n1", "n2") and parts[4] in ("L", "C"):
                listed[(parts[0], parts[3])] = float(parts[5])
                if parts[1] == "victim" and parts[4] == "C" and float(parts[6]) > 0:
                    listed_mutuals.setdefault(parts[0], []).append(float(parts[6]))
        self.assertGreater(len(values), 600)
        self.assertEqual(set(values), set(listed))
        for key, value in values.items():
            self.assertEqual(listed[key], value, key)

        # each neighbour has one Cm for every victim shunt capacitor
        self.assertEqual(set(mutuals), {"route_dq", "route_dq_13db"})
        for name, found in mutuals.items():
            self.assertEqual(sorted(found), sorted(listed_mutuals[name] * 2), name)

    def test_loss_sections_match_the_netlist(self):
        netlist = (ROOT / "channel" / "route.spice").read_text()
        block = netlist[netlist.index(".subckt route_dq_board_loss"):]
        block = block[: block.index(".ends")]
        rskin3 = next(line for line in block.splitlines() if line.startswith("Rskin3 "))
        cdiel0 = next(line for line in block.splitlines() if line.startswith("Cdiel0 "))
        text = ELEMENTS.read_text()
        skin = next(line for line in text.splitlines() if line.startswith("route_dq skin board 3 "))
        diel = next(line for line in text.splitlines() if line.startswith("route_dq diel board 0 "))
        self.assertEqual(float(skin.split()[4]), float(rskin3.split()[3]))
        self.assertEqual(float(diel.split()[5]), float(cdiel0.split()[3]))


if __name__ == "__main__":
    unittest.main()
