import pathlib
import unittest

import numpy as np

from lanemeas import MeasureError, stress

VDDQ = 1.8
TIME = np.linspace(0.0, 1e-9, 11)
NMOS = (("xa", "nmos", "da", "ga", "sa", "vss"),)
PMOS = (("xp", "pmos", "dp", "gp", "vddq", "vddq"),)


def table(**nodes):
    out = {"time": TIME, "v(dq_tx)": np.full(TIME.size, VDDQ)}
    for name, value in nodes.items():
        out[f"v(xslice.xdq.{name})"] = np.broadcast_to(np.asarray(value, dtype=float), TIME.shape).copy()
    return out


def ramp(low, high):
    return np.linspace(low, high, TIME.size)


class NmosTest(unittest.TestCase):
    def test_known_answer(self):
        # drain swept from 1.0 to 1.5 V, gate at 1.0 V, source at 0.2 V, body at vss
        result = stress.device_stress(table(da=ramp(1.0, 1.5), ga=1.0, sa=0.2), VDDQ, devices=NMOS)
        worst = result["nmos"]
        self.assertAlmostEqual(worst["vds"][0], 1.3)
        self.assertAlmostEqual(worst["vgs"][0], 0.8)
        self.assertAlmostEqual(worst["vgd"][0], 0.5)
        self.assertAlmostEqual(worst["forward"][0], -0.2)
        self.assertAlmostEqual(worst["reverse"][0], 0.2)
        self.assertAlmostEqual(worst["margin"], 0.3 + 0.2)
        self.assertEqual(result["worst_type"], "nmos")

    def test_cascode_over_pad(self):
        # pad at 2.4 V on the drain, gate at vddq, source at 1.3 V, body at vss: the drain sits
        # 2.4 V above the body, which the table allows because VBS is -1.3 V and VDS 1.1 V
        devices = (("xc", "nmos", "pc", "vddq", "sc", "vss"),)
        worst = stress.device_stress(table(pc=2.4, sc=1.3), VDDQ, devices=devices)["nmos"]
        self.assertAlmostEqual(worst["reverse"][0], 1.3)
        self.assertAlmostEqual(worst["vds"][0], 1.1)
        self.assertAlmostEqual(worst["vgs"][0], 0.5)
        self.assertAlmostEqual(worst["vgd"][0], 0.6)
        self.assertAlmostEqual(worst["margin"], 1.95 - 1.3)

    def test_reverse_past_range(self):
        # a source lifted to 2.1 V over a body at vss is past the 1.95 V of VBS
        worst = stress.device_stress(table(da=2.2, ga=1.8, sa=2.1), VDDQ, devices=NMOS)["nmos"]
        self.assertAlmostEqual(worst["reverse"][0], 2.1)
        self.assertAlmostEqual(worst["margin"], 1.95 - 2.1)

    def test_swapped_terminals_act_the_same(self):
        # the lower channel terminal is the source whichever pin it is on
        forward = stress.device_stress(table(da=1.5, ga=1.0, sa=0.2), VDDQ, devices=NMOS)["nmos"]
        swapped = stress.device_stress(table(da=0.2, ga=1.0, sa=1.5), VDDQ, devices=NMOS)["nmos"]
        for quantity in ("vgs", "vgd", "vds", "forward", "reverse"):
            self.assertAlmostEqual(forward[quantity][0], swapped[quantity][0])
        self.assertAlmostEqual(forward["vgs"][0], 0.8)
        self.assertAlmostEqual(forward["reverse"][0], 0.2)

    def test_forward_bias_sign(self):
        # a source 0.25 V below vss forward-biases the junction by 0.25 V
        worst = stress.device_stress(table(da=1.0, ga=0.0, sa=-0.25), VDDQ, devices=NMOS)["nmos"]
        self.assertAlmostEqual(worst["forward"][0], 0.25)
        self.assertAlmostEqual(worst["margin"], 0.05)

    def test_pad_above_range(self):
        worst = stress.device_stress(table(da=2.4, ga=0.0, sa=0.0), VDDQ, devices=NMOS)
        self.assertAlmostEqual(worst["nmos"]["vds"][0], 2.4)
        self.assertAlmostEqual(worst["nmos"]["reverse"][0], 0.0)
        self.assertAlmostEqual(worst["margin"], 1.95 - 2.4)


class PmosTest(unittest.TestCase):
    def test_drain_above_well(self):
        # an on pull-up carrying current back into vddq: drain 0.08 V above its well
        worst = stress.device_stress(table(dp=VDDQ + 0.08, gp=0.0), VDDQ, devices=PMOS)["pmos"]
        self.assertAlmostEqual(worst["forward"][0], 0.08)
        self.assertAlmostEqual(worst["vgs"][0], VDDQ + 0.08)
        self.assertAlmostEqual(worst["vgd"][0], VDDQ)
        self.assertAlmostEqual(worst["margin"], 0.1 - 0.08)

    def test_off_with_pad_low(self):
        worst = stress.device_stress(table(dp=0.5, gp=VDDQ), VDDQ, devices=PMOS)["pmos"]
        self.assertAlmostEqual(worst["vgs"][0], 0.0)
        self.assertAlmostEqual(worst["vgd"][0], 1.3)
        self.assertAlmostEqual(worst["reverse"][0], 0.0)
        self.assertAlmostEqual(worst["forward"][0], 0.0)

    def test_stacked_source_below_well(self):
        # upper terminal at 1.2 V, lower at 0.5 V, well at vddq: 0.6 V of reverse VBS
        devices = (("xq", "pmos", "dq", "gq", "sq", "vddq"),)
        worst = stress.device_stress(table(dq=0.5, gq=1.8, sq=1.2), VDDQ, devices=devices)["pmos"]
        self.assertAlmostEqual(worst["reverse"][0], 0.6)
        self.assertAlmostEqual(worst["vds"][0], 0.7)
        swapped = stress.device_stress(table(dq=1.2, gq=1.8, sq=0.5), VDDQ, devices=devices)["pmos"]
        self.assertAlmostEqual(swapped["reverse"][0], 0.6)


class WorstTest(unittest.TestCase):
    DEVICES = (("xa", "nmos", "da", "vss", "vss", "vss"), ("xb", "nmos", "db", "vss", "vss", "vss"))

    def test_both_orders(self):
        for first, second, name in ((1.2, 0.7, "xa"), (0.7, 1.2, "xb")):
            worst = stress.device_stress(table(da=first, db=second), VDDQ, devices=self.DEVICES)["nmos"]
            self.assertAlmostEqual(worst["vds"][0], 1.2)
            self.assertEqual(worst["vds"][1], name)

    def test_reverse_both_orders(self):
        devices = (("xa", "nmos", "da", "vss", "sa", "vss"), ("xb", "nmos", "db", "vss", "sb", "vss"))
        for first, second, name in ((1.4, 0.9, "xa"), (0.9, 1.4, "xb")):
            data = table(da=1.8, sa=first, db=1.8, sb=second)
            worst = stress.device_stress(data, VDDQ, devices=devices)["nmos"]
            self.assertAlmostEqual(worst["reverse"][0], 1.4)
            self.assertEqual(worst["reverse"][1], name)

    def test_worst_type_both_orders(self):
        devices = NMOS + PMOS
        low = stress.device_stress(table(da=1.0, ga=1.0, sa=0.0, dp=VDDQ + 0.05, gp=0.0), VDDQ, devices=devices)
        self.assertEqual(low["worst_type"], "pmos")
        high = stress.device_stress(table(da=1.9, ga=1.0, sa=0.0, dp=VDDQ, gp=0.0), VDDQ, devices=devices)
        self.assertEqual(high["worst_type"], "nmos")
        self.assertAlmostEqual(high["margin"], 0.05)

    def test_worst_quantity_and_device_both_orders(self):
        # gate to source is the nearest to its range, on whichever device has the higher gate
        devices = (("xa", "nmos", "da", "ga", "sa", "vss"), ("xb", "nmos", "db", "gb", "sb", "vss"))
        for first, second, name in ((1.9, 1.2, "xa"), (1.2, 1.9, "xb")):
            data = table(da=1.0, ga=first, sa=0.0, db=1.0, gb=second, sb=0.0)
            found = stress.device_stress(data, VDDQ, devices=devices)
            self.assertEqual(found["worst_quantity"], "vgs")
            self.assertEqual(found["worst_device"], name)

    def test_peak_inside_record(self):
        # one sample at 2.0 V in the middle is the worst, not the ends
        spike = np.full(TIME.size, 0.5)
        spike[5] = 2.0
        worst = stress.device_stress(table(da=spike), VDDQ, devices=self.DEVICES[:1])["nmos"]
        self.assertAlmostEqual(worst["vds"][0], 2.0)

    def test_start_skips_early_points(self):
        early = np.full(TIME.size, 0.5)
        early[0] = 2.0
        worst = stress.device_stress(table(da=early), VDDQ, devices=self.DEVICES[:1], start=0.5e-9)["nmos"]
        self.assertAlmostEqual(worst["vds"][0], 0.5)


class PolyTest(unittest.TestCase):
    def test_pad_to_leg(self):
        devices = (("xr", "poly", "pad", None, "pn", None),)
        data = table(pn=ramp(0.0, 1.0))
        data["v(dq_tx)"] = ramp(2.4, 1.0)
        worst = stress.device_stress(data, VDDQ, devices=devices)["poly"]
        self.assertAlmostEqual(worst["vr"][0], 2.4)
        self.assertAlmostEqual(worst["margin"], 5.0 - 2.4)


class DriverTest(unittest.TestCase):
    def test_lane_vectors(self):
        names = stress.vectors()
        self.assertEqual(names[0], "v(dq_tx)")
        for node in ("pna", "pnb", "pnc", "pnd", "pp", "cna", "mnb", "gn", "gp", "an1", "an2", "an3"):
            self.assertIn(f"v(xslice.xdq.{node})", names)
        self.assertNotIn("v(xslice.xdq.vddq)", names)

    def test_table_follows_netlist(self):
        text = (pathlib.Path(__file__).resolve().parent.parent / "analog" / "tx_driver.spice").read_text()
        netlist = {}
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0][0] in "Xx":
                netlist[fields[0].lower()] = fields[1:6]
        for name, kind, drain, gate, source, body in stress.DRIVER:
            self.assertIn(name, netlist)
            if kind == "poly":
                self.assertEqual(netlist[name][:2], [drain, source], name)
            else:
                self.assertEqual(netlist[name][:4], [drain, gate, source, body], name)

    def test_data_switch_under_arm(self):
        devices = {name: (drain, gate, source) for name, _, drain, gate, source, _ in stress.DRIVER}
        for segment, arm in (("b", "an1"), ("c", "an2"), ("d", "an3")):
            self.assertEqual(devices[f"xna{segment}"], (f"cn{segment}", arm, f"mn{segment}"))
            self.assertEqual(devices[f"xno{segment}"], (f"mn{segment}", "gn", "vss"))

    def test_every_driver_type_has_a_range(self):
        for _, kind, *_ in stress.DRIVER:
            self.assertIn(kind, stress.RANGES)

    def test_figures(self):
        data = {name: np.full(TIME.size, 0.5) for name in stress.vectors()}
        data["time"] = TIME
        found = stress.figures(stress.device_stress(data, VDDQ))
        self.assertIn("stress_pmos_vgd_v", found)
        self.assertIn("stress_nmos_margin_v", found)
        self.assertIn("stress_margin_v", found)
        self.assertAlmostEqual(found["stress_pmos_forward_v"], 0.0)


class BadInputTest(unittest.TestCase):
    def test_missing_node(self):
        data = table(da=1.0, ga=1.0)
        with self.assertRaisesRegex(MeasureError, "xdq.sa"):
            stress.device_stress(data, VDDQ, devices=NMOS)

    def test_missing_pad(self):
        data = table(da=1.0, ga=1.0, sa=0.0)
        del data["v(dq_tx)"]
        with self.assertRaises(MeasureError):
            stress.device_stress(data, VDDQ, devices=NMOS)

    def test_missing_time(self):
        data = table(da=1.0, ga=1.0, sa=0.0)
        del data["time"]
        with self.assertRaises(MeasureError):
            stress.device_stress(data, VDDQ, devices=NMOS)

    def test_garbled_values(self):
        data = table(da=1.0, ga=1.0, sa=0.0)
        data["v(xslice.xdq.da)"][3] = np.nan
        with self.assertRaises(MeasureError):
            stress.device_stress(data, VDDQ, devices=NMOS)

    def test_short_vector(self):
        data = table(da=1.0, ga=1.0, sa=0.0)
        data["v(xslice.xdq.sa)"] = data["v(xslice.xdq.sa)"][:5]
        with self.assertRaises(MeasureError):
            stress.device_stress(data, VDDQ, devices=NMOS)

    def test_unknown_type(self):
        with self.assertRaises(MeasureError):
            stress.device_stress(table(da=1.0), VDDQ, devices=(("xq", "nokit_fet", "da", "vss", "vss", "vss"),))

    def test_missing_body(self):
        devices = (("xa", "nmos", "da", "ga", "vss", "ba"),)
        with self.assertRaisesRegex(MeasureError, "xdq.ba"):
            stress.device_stress(table(da=1.0, ga=1.0), VDDQ, devices=devices)

    def test_vdd_gate_without_value(self):
        devices = (("xa", "nmos", "da", "vdd", "vss", "vss"),)
        with self.assertRaises(MeasureError):
            stress.device_stress(table(da=1.0), VDDQ, devices=devices)


if __name__ == "__main__":
    unittest.main()


class SliceTest(unittest.TestCase):
    GROUPS = (("tx_driver", NMOS, "xslice.xdq", "v(dq_tx)"),
              ("tx_driver", NMOS, "xslice.xckp", "v(ckp_tx)"),
              ("odt", PMOS, "xslice.xodt", "v(dq_rx)"))

    def slice_table(self, ckp_drain):
        out = {"time": TIME}
        for pad in ("v(dq_tx)", "v(ckp_tx)", "v(dq_rx)"):
            out[pad] = np.full(TIME.size, VDDQ)
        for prefix, drain in (("xslice.xdq", 1.0), ("xslice.xckp", ckp_drain)):
            out[f"v({prefix}.da)"] = np.full(TIME.size, drain)
            out[f"v({prefix}.ga)"] = np.full(TIME.size, 1.0)
            out[f"v({prefix}.sa)"] = np.full(TIME.size, 0.0)
        out["v(xslice.xodt.dp)"] = np.full(TIME.size, 1.0)
        out["v(xslice.xodt.gp)"] = np.full(TIME.size, VDDQ)
        return out

    def test_worst_group_named(self):
        # the clock driver's drain at 1.9 V is the worst nmos VDS of the groups
        result = stress.slice_stress(self.slice_table(1.9), VDDQ, groups=self.GROUPS)
        self.assertAlmostEqual(result["nmos"]["vds"][0], 1.9)
        self.assertEqual(result["nmos"]["vds"][1], "xslice.xckp.xa")
        self.assertIn("pmos", result)

    def test_missing_group_fails(self):
        table = self.slice_table(1.0)
        del table["v(xslice.xodt.gp)"]
        with self.assertRaises(MeasureError):
            stress.slice_stress(table, VDDQ, groups=self.GROUPS)

    def test_no_group_fails(self):
        with self.assertRaises(MeasureError):
            stress.slice_stress(self.slice_table(1.0), VDDQ, groups=())

    def test_slice_covers_every_pad(self):
        instances = {group[2] for group in stress.SLICE}
        self.assertEqual(instances, {"xslice.xdq", "xslice.xckp", "xslice.xckn",
                                     "xslice.xodt", "xslice.xodtp", "xslice.xodtn"})
