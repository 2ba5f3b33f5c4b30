import cmath
import json
import math
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ngshared  # noqa: E402
import trim_bench  # noqa: E402


class Schedule(unittest.TestCase):
    def test_threshold_is_half_a_step_below_target(self):
        units = trim_bench.gen_cap_array.FIXED_UNITS + 32
        self.assertAlmostEqual(trim_bench.TARGET_DB - trim_bench.threshold_db(),
                               10 * math.log10((units + 1) / units), places=9)

    def test_six_decisions_in_order(self):
        schedule = trim_bench.search_schedule()
        decisions = schedule["decisions"]
        self.assertEqual(len(decisions), 6)
        self.assertLess(schedule["start"][1], decisions[0]["window"][0])
        for decision, following in zip(decisions, decisions[1:]):
            self.assertLess(decision["window"][1], decision["decide"][0])
            self.assertLess(decision["decide"][0], decision["decide"][1])
            self.assertLess(decision["decide"][1], following["window"][0])
        self.assertLess(decisions[-1]["decide"][1], schedule["end"])

    def test_each_window_waits_for_the_code_and_settling(self):
        schedule = trim_bench.search_schedule()
        strobes = [schedule["start"][0]] + [decision["decide"][0] for decision in schedule["decisions"]]
        for strobe, decision in zip(strobes, schedule["decisions"]):
            self.assertAlmostEqual(decision["window"][0] - strobe, trim_bench.TAKE_S + trim_bench.SETTLE_S)
            self.assertAlmostEqual(decision["window"][1] - decision["window"][0], trim_bench.WINDOW_S)

    def test_strobes_span_the_synchroniser(self):
        frame = trim_bench.ifmeasure.FRAME_S
        self.assertGreaterEqual(trim_bench.STROBE_S, 3 * frame - 1e-15)
        self.assertGreaterEqual(trim_bench.TAKE_S, 3 * frame - 1e-15)

    def test_odd_parity(self):
        self.assertTrue(trim_bench.odd_parity(0b1000000))
        self.assertFalse(trim_bench.odd_parity(0b0000000))
        self.assertFalse(trim_bench.odd_parity(0b1100101))
        self.assertTrue(trim_bench.odd_parity(0b0100101))


FRAME = 4e-9


def logic_search(answers):
    """The trim logic through d_cosim with the bench's bridges, a square wave for frame and
    tester strobes driven as the search drives them."""
    with tempfile.TemporaryDirectory() as folder:
        logic = trim_bench.compile_logic(ROOT, folder)
        include = trim_bench.inline_includes(ROOT / "bench" / "trim_logic.inc", ROOT)
        deck = Path(folder) / "logic.sp"
        loads = "\n".join(f"cl{bit} code{bit} 0 10f" for bit in range(6))
        deck.write_text("\n".join([
            "trim logic in the loop", ".param vdd=1.8",
            "vframe frame 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)", include, loads,
            f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{logic}"] delay=300p', ".end", ""]))
        session = ngshared.Session()
        session.command("set num_threads=1")
        session.load(deck)
        session.command("save " + " ".join(trim_bench.Bench.logic_nodes()))
        bench = trim_bench.Bench.__new__(trim_bench.Bench)
        bench.session, bench.tran = session, "tran 10p 400n"
        trials = []
        bench.run_to(20e-9)
        bench.drive("vstart", True, 1.8)
        bench.run_to(20e-9 + 3 * FRAME)
        bench.drive("vstart", False, 1.8)
        time = 20e-9 + 4 * FRAME
        for answer in answers:
            bench.run_to(time)
            trials.append(bench.code_at(time, 1.8))
            bench.drive("vabove", answer, 1.8)
            bench.run_to(time + FRAME)
            bench.drive("vdecide", True, 1.8)
            bench.run_to(time + 4 * FRAME)
            bench.drive("vdecide", False, 1.8)
            time += 5 * FRAME
        bench.run_to(time)
        done = bench.word(["done"], time, 1.8)
        code = bench.code_at(time, 1.8)
        fuse = bench.word([f"fuse{bit}" for bit in reversed(range(7))], time, 1.8)
        return trials, done, code, fuse


class CosimWrapper(unittest.TestCase):
    # d_cosim maps the ports of the top module by position, and ivlng takes the first top module
    def port_lines(self, path):
        header = re.search(r"module\s+\w+\s*\((.*?)\);", Path(path).read_text(), re.S)[1]
        return [" ".join(line.strip().rstrip(",").split()) for line in header.splitlines() if line.strip()]

    def test_same_port_declarations_in_the_same_order(self):
        logic = self.port_lines(ROOT / trim_bench.LOGIC)
        self.assertEqual(logic[0], "input logic clk")
        self.assertEqual(self.port_lines(ROOT / trim_bench.COSIM_WRAPPER), logic)

    def test_wrapper_is_the_only_top_module(self):
        with tempfile.TemporaryDirectory() as folder:
            compiled = trim_bench.compile_logic(ROOT, folder).read_text(errors="replace")
        tops = re.findall(r'\.scope module, "(\w+)" "\w+" [\d ]+;', compiled)
        self.assertEqual(tops, ["trim_sar_cosim"])


class LogicInTheLoop(unittest.TestCase):
    # icarus runs once in a process, so each search has a plain process of its own; under a
    # multiprocessing pool the cosimulation now and then lost an output event or stalled
    def run_search(self, answers):
        script = ("import json, sys; sys.path[:0] = sys.argv[1:3]; import test_trim_bench; "
                  "print(json.dumps(test_trim_bench.logic_search(json.loads(sys.argv[3]))))")
        done = subprocess.run([sys.executable, "-c", script, str(ROOT / "tests"), str(ROOT / "tools"),
                               json.dumps(answers)], capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 0, done.stderr)
        return json.loads(done.stdout.strip().splitlines()[-1])

    def test_trials_msb_first_and_result(self):
        trials, done, code, fuse = self.run_search([True, False, True, True, False, True])
        self.assertEqual(trials, [32, 48, 40, 44, 46, 45])
        self.assertTrue(done)
        self.assertEqual(code, 0b101101)
        self.assertEqual(fuse, 0b1101101)

    def test_all_below_gives_code_zero_with_parity(self):
        trials, done, code, fuse = self.run_search([False] * 6)
        self.assertEqual(trials, [32, 16, 8, 4, 2, 1])
        self.assertEqual((done, code, fuse), (1, 0, 0b1000000))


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

    def test_later_holds_each_code_longer(self):
        spans = trim_bench.windows(3, 300e-9)
        plain = trim_bench.windows(3)
        self.assertAlmostEqual(spans[0][0], plain[0][0])
        for (start, stop), (after, _) in zip(spans, spans[1:]):
            self.assertAlmostEqual(after - stop, trim_bench.SETTLE_S + 300e-9)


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
