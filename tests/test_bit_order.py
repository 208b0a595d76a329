import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanemeas.lane import subckt_pins  # noqa: E402


def instances(text, cell):
    """Every instance of `cell` in a netlist as a dict of pin to net."""
    pins = subckt_pins(ROOT / "analog" / f"{cell}.spice", cell)
    out = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] == cell:
            nets = words[1:-1]
            if len(nets) != len(pins):
                raise ValueError(f"{words[0]} has {len(nets)} nets, {cell} has {len(pins)} pins")
            out.append(dict(zip(pins, nets), name=words[0]))
    return out


def first_bit_port(deserialiser):
    """Deserialiser port (even or odd) whose samples reach q0."""
    latches = {latch["q"]: latch["d"] for latch in instances(deserialiser, "tspc_latch")}
    net = "q0"
    for _ in range(64):
        if net in ("even", "odd"):
            return net
        if net not in latches:
            raise ValueError(f"q0 traces back to {net}, which no latch drives")
        net = latches[net]
    raise ValueError("q0 traces round a loop")


def first_bit_slicer(slice_text, deserialiser):
    """The logic's name (even or odd) of the slicer whose samples reach q0:
    the one whose reference comes from the refe selector."""
    port = first_bit_port(deserialiser)
    pins = subckt_pins(ROOT / "levels" / "deserialiser.spice", "deserialiser")
    words = [line.split() for line in slice_text.splitlines() if line.split()[:1] == ["xdes"]]
    if len(words) != 1 or len(words[0]) != len(pins) + 2:
        raise ValueError("the slice has no single deserialiser instance with every pin")
    net = dict(zip(pins, words[0][1:-1]))[port]
    latch = [x for x in instances(slice_text, "sr_latch") if x["q"] == net]
    if len(latch) != 1:
        raise ValueError(f"no single SR latch drives {net}")
    slicer = [x for x in instances(slice_text, "strongarm") if {x["outp"], x["outn"]} == {latch[0]["s"], latch[0]["r"]}]
    if len(slicer) != 1:
        raise ValueError(f"no single slicer drives {latch[0]['name']}")
    reference = slicer[0]["inn"]
    selectors = [line.split() for line in slice_text.splitlines() if line.split()[-1:] == ["ref_select"]]
    owner = [words for words in selectors if reference in words]
    if len(owner) != 1:
        raise ValueError(f"no single selector drives {reference}")
    if "refe0" in owner[0]:
        return "even"
    if "refo0" in owner[0]:
        return "odd"
    raise ValueError(f"the selector of {reference} takes neither refe nor refo")


def model_first_slicer(header):
    found = re.findall(r"constexpr Slicer byte_first_slicer = (even|odd);", header)
    if len(found) != 1:
        raise ValueError("model/link.hpp has no single byte_first_slicer")
    return found[0]


class ByteOrder(unittest.TestCase):
    def setUp(self):
        self.deserialiser = (ROOT / "levels" / "deserialiser.spice").read_text()
        self.slice = (ROOT / "levels" / "slice.spice").read_text()

    def test_model_follows_the_netlist(self):
        self.assertEqual(model_first_slicer((ROOT / "model" / "link.hpp").read_text()),
                         first_bit_slicer(self.slice, self.deserialiser))

    def test_swapped_slicers_change_the_answer(self):
        first = first_bit_slicer(self.slice, self.deserialiser)
        swapped = self.slice.replace("xsre sae_n sae_p even", "xsre sao_n sao_p even").replace(
            "xsro sao_n sao_p odd", "xsro sae_n sae_p odd")
        self.assertNotEqual(swapped, self.slice)
        self.assertNotEqual(first_bit_slicer(swapped, self.deserialiser), first)

    def test_broken_netlists_fail(self):
        with self.assertRaises(ValueError):
            first_bit_port(self.deserialiser.replace("xs0 m0 c4 q0", "xs0 m0 c4 qx"))
        with self.assertRaises(ValueError):
            first_bit_slicer(self.slice.replace("xdes ", "xdes2 "), self.deserialiser)
        with self.assertRaises(ValueError):
            model_first_slicer("constexpr Slicer byte_first_slicer = both;")


if __name__ == "__main__":
    unittest.main()
