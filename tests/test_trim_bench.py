import cmath
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ngshared  # noqa: E402
import trim_bench  # noqa: E402


def falling_gain(code):
    """A gain law of the sampler's shape: 24 dB at code 32, falling as capacitance is added."""
    units = trim_bench.gen_cap_array.FIXED_UNITS
    return 24.0 + 20 * math.log10((units + 32) / (units + code))


class Search(unittest.TestCase):
    def test_lands_on_nearest_code(self):
        threshold = trim_bench.threshold_db()
        code = trim_bench.sar_search(lambda trial: falling_gain(trial) > threshold)
        self.assertEqual(code, 32)

    def test_nearest_code_either_side(self):
        # gains a third of a step above and below the target land on the code itself
        step = trim_bench.nominal_step_db()
        for shift in (step / 3, -step / 3):
            code = trim_bench.sar_search(lambda trial: falling_gain(trial) + shift > trim_bench.threshold_db())
            self.assertEqual(code, 32, shift)
        code = trim_bench.sar_search(lambda trial: falling_gain(trial) + 0.6 * step > trim_bench.threshold_db())
        self.assertEqual(code, 33)

    def test_threshold_is_half_a_step_below_target(self):
        units = trim_bench.gen_cap_array.FIXED_UNITS + 32
        self.assertAlmostEqual(trim_bench.TARGET_DB - trim_bench.threshold_db(),
                               10 * math.log10((units + 1) / units), places=9)

    def test_higher_gain_needs_larger_code(self):
        threshold = trim_bench.threshold_db()
        high = trim_bench.sar_search(lambda trial: falling_gain(trial) + 1.0 > threshold)
        low = trim_bench.sar_search(lambda trial: falling_gain(trial) - 1.0 > threshold)
        self.assertGreater(high, 32)
        self.assertLess(low, 32)

    def test_search_pins_at_the_ends(self):
        self.assertEqual(trim_bench.sar_search(lambda trial: True), 63)
        self.assertEqual(trim_bench.sar_search(lambda trial: False), 0)

    def test_six_comparisons_msb_first(self):
        asked = []
        trim_bench.sar_search(lambda trial: asked.append(trial) or False)
        self.assertEqual(asked, [32, 16, 8, 4, 2, 1])


class HeldCodes(unittest.TestCase):
    def test_neighbours_clamped(self):
        self.assertEqual(trim_bench.held_codes(0), [0, 1, 31, 32, 63])
        self.assertEqual(trim_bench.held_codes(63), [62, 63, 0, 1, 31, 32])
        self.assertEqual(trim_bench.held_codes(20), [19, 20, 21, 0, 1, 31, 32, 63])

    def test_largest_step_either_order(self):
        self.assertAlmostEqual(trim_bench.largest_step({0: 30.0, 1: 29.6, 31: 24.2, 32: 24.1}), 0.4)
        self.assertAlmostEqual(trim_bench.largest_step({0: 30.0, 1: 29.9, 31: 24.6, 32: 24.1}), 0.5)

    def test_no_adjacent_codes_fails(self):
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.largest_step({0: 30.0, 5: 29.0})

    def test_windows_follow_each_other(self):
        spans = trim_bench.windows(3)
        self.assertEqual(len(spans), 3)
        for (start, stop), (after, _) in zip(spans, spans[1:]):
            self.assertAlmostEqual(stop - start, trim_bench.WINDOW_S)
            self.assertAlmostEqual(after - stop, trim_bench.SETTLE_S)


class SettlingWindows(unittest.TestCase):
    """IF pins that settle with the read pole, a gain step at each code change and a -28 dBc image."""

    POLE = 0.45
    GAINS = [10 ** (db / 20) for db in (24.0, 27.5, 20.5)]

    def record(self, path):
        spans = trim_bench.windows(len(self.GAINS))
        changes = [start - trim_bench.SETTLE_S for start, _ in spans]
        frame = trim_bench.ifmeasure.FRAME_S
        amplitude = trim_bench.ifmeasure.amplitude_from_dbm(trim_bench.TONE_DBM)
        generator = random.Random(5)
        held, lines = 0j, ["time ifi ifq frame"]
        first = 1.3e-9
        edges = [first + k * frame for k in range(int(spans[-1][1] / frame) + 2)]
        for edge in edges:
            code = sum(edge - frame > change for change in changes) - 1
            gain = self.GAINS[max(code, 0)]
            tone = gain * amplitude * (cmath.exp(2j * math.pi * 10e6 * edge)
                                       + 10 ** (-28 / 20) * cmath.exp(-2j * math.pi * 10e6 * edge + 0.7j))
            held = self.POLE * held + (1 - self.POLE) * (tone + 0.004)
            for offset in (-0.3e-9, -0.05e-9, 0.0, 0.05e-9, 1.5e-9):
                level = 1.8 if 0.0 <= offset < 1.0e-9 else 0.0
                t = edge + offset + generator.uniform(0, 1e-12)
                lines.append(f"{t:.12e} {held.real:.9e} {held.imag:.9e} {level:.3e}")
        path.write_text("\n".join(lines) + "\n")

    def test_each_window_reads_its_own_gain(self):
        omega = 2 * math.pi * 10e6 * trim_bench.ifmeasure.FRAME_S
        pole = abs((1 - self.POLE) / (1 - self.POLE * cmath.exp(-1j * omega)))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "if.txt"
            self.record(path)
            times, values = trim_bench.ifmeasure.samples(str(path))
            for gain, span in zip(self.GAINS, trim_bench.windows(len(self.GAINS))):
                measured, rejection = trim_bench.ifmeasure.tone(times, values, *span, trim_bench.TONE_DBM)
                self.assertAlmostEqual(20 * math.log10(measured / (gain * pole)), 0.0, delta=0.03)
                self.assertAlmostEqual(rejection, 28.0, delta=0.3)

    def test_windows_hold_twelve_samples_after_seven_frames(self):
        frame = trim_bench.ifmeasure.FRAME_S
        self.assertGreaterEqual(trim_bench.SETTLE_S, 7 * frame - 1e-15)
        self.assertGreaterEqual(trim_bench.WINDOW_S, 12 * frame - 1e-15)


class Failures(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_bench.py")], capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_db", done.stdout)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.include nothing_here.inc\n")
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.inline_includes(deck, Path(folder))


class SharedLibrary(unittest.TestCase):
    def test_alter_between_windows(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "rc.sp"
            deck.write_text("rc\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1n\n.end\n")
            session = ngshared.Session()
            session.load(deck)
            session.run_until(1e-6, "tran 10n 3u")
            self.assertAlmostEqual(session.vector("b")[-1], 1.0, places=3)
            session.command("alter v1 dc=0")
            session.run_until(2e-6, "tran 10n 3u")
            self.assertAlmostEqual(session.vector("b")[-1], 0.3679, delta=0.01)

    def test_bad_command_raises(self):
        session = ngshared.Session()
        with self.assertRaises(ngshared.SimulationError):
            session.vector("no_such_vector_here")



class StartUp(unittest.TestCase):
    def test_spiceinit_lines_run(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
            session = ngshared.Session()
            session.start_up(folder)
            deck = Path(folder) / "rc.sp"
            deck.write_text("rc\nv1 a 0 dc 1\nr1 a 0 1k\n.end\n")
            session.load(deck)
            self.assertTrue(any("Compatibility modes selected: hs a" in line for line in session.log))

    def test_missing_spiceinit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                ngshared.Session().start_up(folder)


if __name__ == "__main__":
    unittest.main()
