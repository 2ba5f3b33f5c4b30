import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedFiles(unittest.TestCase):
    def test_cap_array_matches_its_generator(self):
        made = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cap_array.py")], capture_output=True, text=True, check=True)
        self.assertEqual(made.stdout, (ROOT / "spice" / "cap_array.spice").read_text())

    def test_cap_array_code_32_is_fixed_part_and_bit_5(self):
        sys.path.insert(0, str(ROOT / "tools"))
        import gen_cap_array
        text = (ROOT / "spice" / "cap_array.spice").read_text()
        fixed = text.count(" top vss sky130_fd_pr__cap_mim_m3_1")
        bit5 = text.count(" group5 vss sky130_fd_pr__cap_mim_m3_1")
        self.assertEqual(fixed, gen_cap_array.FIXED_UNITS)
        self.assertEqual(bit5, 32)
        self.assertEqual(sum(text.count(f" group{bit} vss sky130_fd_pr__cap_mim_m3_1") for bit in range(6)), 63)
        self.assertEqual(text.count(f"w={gen_cap_array.UNIT_SIDE} l={gen_cap_array.UNIT_SIDE}"), fixed + 63)

if __name__ == "__main__":
    unittest.main()
