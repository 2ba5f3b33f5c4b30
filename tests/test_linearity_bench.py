import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import ifmeasure  # noqa: E402
import linearity_bench  # noqa: E402
from test_ifmeasure import IF, combine, tone, write_record  # noqa: E402


class Figures(unittest.TestCase):
    def samples(self, first, second):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "if.txt"
            switch = linearity_bench.SWITCH_S + 10e-9
            write_record(path, lambda t: first(t) if t < switch else second(t), stop=260e-9)
            return ifmeasure.samples(str(path))

    def test_iip3_known_answer(self):
        setting = dict(linearity_bench.TESTS["oob_iip3"])
        gain_db, iip3_dbm, pair = 23.0, -9.0, setting["pair_dbm"]
        im3_input = pair - 2 * (iip3_dbm - pair)
        first = combine(tone(gain_db, setting["tone_dbm"], IF), tone(gain_db - 30, setting["tone_dbm"], -IF))
        second = combine(tone(gain_db - 8, pair, 100e6), tone(gain_db - 16, pair, -60e6), tone(gain_db, im3_input, IF))
        figures = dict(linearity_bench.figures("oob_iip3", setting, *self.samples(first, second)))
        self.assertAlmostEqual(figures["gain_db"], gain_db, delta=0.05)
        self.assertAlmostEqual(figures["iip3_dbm"], iip3_dbm, delta=0.1)

    def test_desense_both_ways(self):
        setting = linearity_bench.TESTS["blocker"]
        for clean_db, blocked_db in ((23.0, 22.4), (22.4, 23.0)):
            first = tone(clean_db, setting["tone_dbm"], IF)
            second = combine(tone(blocked_db, setting["tone_dbm"], IF), tone(clean_db - 12, -27.0, 100e6))
            figures = dict(linearity_bench.figures("blocker", setting, *self.samples(first, second)))
            self.assertAlmostEqual(figures["desense_db"], clean_db - blocked_db, delta=0.05)

    def test_pair_level_only_for_iip3(self):
        with self.assertRaises(SystemExit):
            linearity_bench.main(["blocker", "--pair-dbm", "-35"])


if __name__ == "__main__":
    unittest.main()
