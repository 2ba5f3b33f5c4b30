import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cmfb_loop  # noqa: E402
import vcmi_loop  # noqa: E402

BIAS = """* toy bias
.subckt bias vdd vss iref ign vcmi vcmo
xa bd vcmi bt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb bg vcr bt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xp vcmi bg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15
c1 vcmi vss 1p
.ends bias
"""


class BiasLoop(unittest.TestCase):
    def test_probe_takes_the_amplifier_gate_only(self):
        text, name = vcmi_loop.bias_loop(BIAS)
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt bias_loop vdd vss iref ign vcmi vcmo vcmi_probe")
        self.assertIn("xa bd vcmi_probe bt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5", lines)
        self.assertIn("xp vcmi bg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15", lines)
        self.assertIn("c1 vcmi vss 1p", lines)
        self.assertEqual(name, "bias_loop")

    def test_no_amplifier_on_vcmi_fails(self):
        with self.assertRaises(cmfb_loop.LoopError):
            vcmi_loop.bias_loop(BIAS.replace("xa bd vcmi bt", "xa bd vcr bt"))

    def test_other_ports_fail(self):
        with self.assertRaises(cmfb_loop.LoopError):
            vcmi_loop.bias_loop(BIAS.replace("iref ign vcmi vcmo", "iref vcmi ign vcmo"))

    def test_missing_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "vcmi_loop.py")],
                              capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("phase_margin_deg", done.stdout)


if __name__ == "__main__":
    unittest.main()
