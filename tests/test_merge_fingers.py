import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

EXTRACTED = """* toy, extracted by Magic
.subckt toy vdd vss a b y
X0 y a m vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=2 l=0.15
X1 m a y vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.4 ps=2.9 w=2 l=0.15
X2 y a m vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=2 l=0.15
X3 y b m vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=2 l=0.15
X4 y a m vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=2 l=0.5
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5k pd=3 as=0.7 ps=4 w=4 l=0.15
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a m vss sky130_fd_pr__res_high_po w=1 l=10
C0 y m 1.5f
.ends toy
"""


def cards(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


class Merge(unittest.TestCase):
    def setUp(self):
        self.text, self.fingers, self.devices = merge_fingers.merge(EXTRACTED)
        self.lines = cards(self.text)

    def test_alternating_fingers_join_with_areas_by_net(self):
        joined = [line for line in self.lines if line.startswith("X0 ")]
        self.assertEqual(len(joined), 1)
        words = joined[0].split()
        self.assertEqual(words[1:6], ["y", "a", "m", "vss", "sky130_fd_pr__nfet_01v8"])
        values = dict(word.split("=") for word in words[6:])
        # the middle finger has its drain on m, so its source area counts for y
        self.assertAlmostEqual(float(values["ad"]), 0.5 + 0.4 + 0.5)
        self.assertAlmostEqual(float(values["as"]), 0.7 + 0.6 + 0.7)
        self.assertAlmostEqual(float(values["pd"]), 3 + 2.9 + 3)
        self.assertAlmostEqual(float(values["ps"]), 4 + 3.2 + 4)
        self.assertEqual(values["w"], "6")
        self.assertEqual(values["nf"], "3")
        self.assertEqual(values["l"], "0.15")

    def test_other_gate_length_or_type_stay_apart(self):
        for name in ("X3 ", "X4 ", "X5 "):
            self.assertEqual(len([line for line in self.lines if line.startswith(name)]), 1, name)
        self.assertEqual((self.fingers, self.devices), (6, 4))

    def test_suffixes_read(self):
        line = next(line for line in self.lines if line.startswith("X5 "))
        self.assertIn("ad=1500 ", line)

    def test_other_cards_unchanged_and_in_place(self):
        for card in ("X6 y vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "X7 a m vss sky130_fd_pr__res_high_po w=1 l=10",
                     "C0 y m 1.5f", ".subckt toy vdd vss a b y", ".ends toy"):
            self.assertIn(card, self.lines)
        self.assertEqual(self.lines[0], ".subckt toy vdd vss a b y")
        self.assertEqual(self.lines[-1], ".ends toy")

    def test_garbled_number_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(EXTRACTED.replace("w=2 l=0.5", "w=2x l=0.5"))

    def test_missing_area_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(EXTRACTED.replace("ad=0.6 pd=3.2 ", ""))

    def test_command_fails_on_missing_file_and_netlist_without_mosfets(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.spice"
            self.assertEqual(merge_fingers.main(["merge", str(Path(folder) / "none.spice"), str(out)]), 1)
            empty = Path(folder) / "empty.spice"
            empty.write_text(".subckt e a b\nC0 a b 1f\n.ends e\n")
            self.assertEqual(merge_fingers.main(["merge", str(empty), str(out)]), 1)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
