import contextlib
import io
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
from test_ifmeasure import FRAME, IF, amplitude, combine, tone, write_record  # noqa: E402

GAIN_DB = 24.7
IMAGE_DBC = -30.0
PAIR_IF_HZ = (100e6, -60e6)
PAIR_GAIN_DB = (-8.0, -16.0)
LOW_DBM, HIGH_DBM = linearity_bench.LEVELS_DBM
LATER_S = 300e-9


def im3_input_dbm(pair_dbm, iip3_dbm):
    return 3 * pair_dbm - 2 * iip3_dbm


def pair_tones(dbm, iip3_dbm, gain_db=GAIN_DB):
    """The two tones where they alias, a product beside them and the im3 product on the wanted bin."""
    im3_dbm = im3_input_dbm(dbm, iip3_dbm)
    return combine(tone(gain_db + PAIR_GAIN_DB[0], dbm, PAIR_IF_HZ[0], 0.2),
                   tone(gain_db + PAIR_GAIN_DB[1], dbm, PAIR_IF_HZ[1], 0.5),
                   tone(gain_db - 12, im3_dbm, 30e6, 2.0),
                   tone(gain_db, im3_dbm, IF, 1.3))


def wanted(gain_db=GAIN_DB, dbm=linearity_bench.TONE_DBM):
    return combine(tone(gain_db, dbm, IF, 0.4), tone(gain_db + IMAGE_DBC, dbm, -IF, 1.0))


def sequence(*parts):
    """A record made of (start, value) parts, each holding until the next one starts."""
    def value(t):
        current = parts[0][1]
        for start, part in parts:
            if t >= start:
                current = part
        return current(t)
    return value


def decaying(part, start, factor):
    """part, falling by factor per frame from start, as the if pins forget a stimulus."""
    return lambda t: part(t) * factor ** ((t - start) / FRAME) if t >= start else 0.0


def samples(value, stop):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "if.txt"
        write_record(path, value, stop=stop + 10e-9)
        return ifmeasure.samples(str(path))


def iip3_setting():
    return {"tone_dbm": linearity_bench.TONE_DBM, "pair_low_dbm": LOW_DBM, "pair_high_dbm": HIGH_DBM}


def iip3_record(iip3_low, iip3_high, later=0.0, residue=None, drifts=None):
    """An oob_iip3 record on the bench's own schedule; drifts maps a window to a value that replaces
    the stimulus's reading from the middle of the hold that comes after it."""
    plan = linearity_bench.schedule("oob_iip3", later)
    sources, windows = plan["sources"], plan["windows"]
    parts = [(0.0, wanted()), (sources["pair_on"], pair_tones(LOW_DBM, iip3_low)),
             (sources["pair_step"], pair_tones(HIGH_DBM, iip3_high))]
    for name, value in (drifts or {}).items():
        parts.append((windows[name][1] + later / 2, value))
    parts.sort(key=lambda part: part[0])
    value = sequence(*parts)
    if residue is not None:
        value = combine(value, decaying(wanted(), sources["tone_off"], residue))
    return samples(value, plan["stop"]), windows


def printed(results):
    stream = io.StringIO()
    with contextlib.redirect_stdout(stream):
        linearity_bench.print_figures(results)
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in stream.getvalue().splitlines()))


class Schedule(unittest.TestCase):
    def test_windows_clear_of_every_change(self):
        plan = linearity_bench.schedule("oob_iip3")
        sources, windows = plan["sources"], plan["windows"]
        self.assertLessEqual(windows["gain"][1], sources["tone_off"])
        self.assertEqual(sources["pair_on"], sources["tone_off"])
        self.assertAlmostEqual(windows["low"][0] - sources["pair_on"], linearity_bench.LOW_SETTLE_S)
        self.assertLessEqual(windows["low"][1], sources["pair_step"])
        self.assertAlmostEqual(windows["high"][0] - sources["pair_step"], linearity_bench.HIGH_SETTLE_S)
        self.assertLessEqual(windows["high"][1], plan["stop"])
        self.assertGreater(sources["pair_off"], plan["stop"])
        for span in windows.values():
            self.assertAlmostEqual(span[1] - span[0], 25 * FRAME)

    def test_later_holds_each_stimulus(self):
        plain = linearity_bench.schedule("oob_iip3")
        later = linearity_bench.schedule("oob_iip3", LATER_S)
        self.assertEqual(later["windows"]["gain"], plain["windows"]["gain"])
        for name, change in (("low", "pair_on"), ("high", "pair_step")):
            self.assertAlmostEqual(later["windows"][name][0] - later["sources"][change],
                                   plain["windows"][name][0] - plain["sources"][change])
        self.assertAlmostEqual(later["sources"]["pair_step"], later["windows"]["low"][1] + LATER_S)
        self.assertAlmostEqual(later["stop"] - plain["stop"], 3 * LATER_S)

    def test_blocker_window_after_its_settling(self):
        plan = linearity_bench.schedule("blocker", LATER_S)
        on = plan["sources"]["blocker_on"]
        self.assertAlmostEqual(on, plan["windows"]["gain"][1] + LATER_S)
        self.assertAlmostEqual(plan["windows"]["blocked"][0] - on, linearity_bench.BLOCKER_SETTLE_S)
        self.assertAlmostEqual(plan["stop"], plan["windows"]["blocked"][1] + LATER_S)

    def test_negative_later(self):
        with self.assertRaises(linearity_bench.ScheduleError):
            linearity_bench.schedule("oob_iip3", -1e-9)


class Intermodulation(unittest.TestCase):
    def figures(self, iip3_low, iip3_high, **options):
        (times, values), windows = iip3_record(iip3_low, iip3_high, **options)
        later = options.get("later", 0.0)
        return printed(linearity_bench.figures("oob_iip3", iip3_setting(), times, values, windows, later))

    def test_slope_of_three(self):
        figures = self.figures(-11.5, -11.5)
        self.assertAlmostEqual(figures["gain_db"], GAIN_DB, delta=0.02)
        self.assertAlmostEqual(figures["im3_low_dbc"], 2 * (LOW_DBM + 11.5), delta=0.05)
        self.assertAlmostEqual(figures["im3_high_dbc"], 2 * (HIGH_DBM + 11.5), delta=0.05)
        self.assertAlmostEqual(figures["iip3_low_dbm"], -11.5, delta=0.03)
        self.assertAlmostEqual(figures["iip3_high_dbm"], -11.5, delta=0.03)
        self.assertAlmostEqual(figures["slope"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], -11.5, delta=0.03)

    def test_slope_of_two_is_printed(self):
        # im3 rising 2 dB per dB of the pair: the intercept rises by half the level change
        figures = self.figures(-11.5, -8.5)
        self.assertAlmostEqual(figures["slope"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_low_dbm"], -11.5, delta=0.03)
        self.assertAlmostEqual(figures["iip3_high_dbm"], -8.5, delta=0.03)
        self.assertAlmostEqual(figures["iip3_dbm"], -11.5, delta=0.03)

    def test_lower_intercept_is_the_figure(self):
        figures = self.figures(-11.5, -14.5)
        self.assertAlmostEqual(figures["slope"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], -14.5, delta=0.03)

    def test_later_readings(self):
        drifts = {"gain": wanted(GAIN_DB + 0.05), "low": pair_tones(LOW_DBM, -11.8),
                  "high": pair_tones(HIGH_DBM, -11.4)}
        figures = self.figures(-11.5, -11.5, later=LATER_S, drifts=drifts)
        self.assertAlmostEqual(figures["iip3_dbm"], -11.5, delta=0.03)
        self.assertAlmostEqual(figures["gain_later_delta_db"], 0.05, delta=0.005)
        self.assertAlmostEqual(figures["im3_low_later_delta_db"], 0.6, delta=0.02)
        self.assertAlmostEqual(figures["im3_high_later_delta_db"], -0.2, delta=0.02)

    def test_settled_record_reads_no_later_change(self):
        figures = self.figures(-11.5, -11.5, later=LATER_S)
        for name in ("gain_later_delta_db", "im3_low_later_delta_db", "im3_high_later_delta_db"):
            self.assertAlmostEqual(figures[name], 0.0, delta=0.005)

    def test_record_too_short_fails(self):
        (times, values), windows = iip3_record(-11.5, -11.5)
        cut = windows["high"][0] + 50e-9
        kept = [(t, z) for t, z in zip(times, values) if t < cut]
        with self.assertRaises(ifmeasure.MeasureError):
            linearity_bench.figures("oob_iip3", iip3_setting(), [t for t, _ in kept], [z for _, z in kept], windows)


class Residue(unittest.TestCase):
    """The wanted tone leaves the if pins by the read charge sharing, a factor per frame, and its
    leftover lands on the bin of the im3 product."""

    iip3_dbm = -11.5
    factor = 0.35

    def im3_low(self, windows, residue):
        (times, values), _ = iip3_record(self.iip3_dbm, self.iip3_dbm, residue=residue)
        gain = linearity_bench.gain_in(times, values, windows["gain"], linearity_bench.TONE_DBM)
        im3_dbc, _ = ifmeasure.intermodulation(times, values, *windows["low"], LOW_DBM,
                                               *linearity_bench.PAIR_HZ, gain)
        return im3_dbc

    def test_residue_is_there(self):
        plan = linearity_bench.schedule("oob_iip3")
        change, start = plan["sources"]["tone_off"], plan["windows"]["low"][0]
        (times, clean), _ = iip3_record(self.iip3_dbm, self.iip3_dbm)
        (_, left), _ = iip3_record(self.iip3_dbm, self.iip3_dbm, residue=self.factor)
        output = 10 ** (GAIN_DB / 20) * amplitude(linearity_bench.TONE_DBM)
        after = [abs(a - b) for t, a, b in zip(times, left, clean) if t > change + FRAME]
        inside = [abs(a - b) for t, a, b in zip(times, left, clean) if t >= start]
        self.assertGreater(after[0], 0.35 ** 2 * output)
        self.assertLess(max(inside), 1e-5 * output)

    def test_bench_windows_read_the_product(self):
        windows = linearity_bench.schedule("oob_iip3")["windows"]
        expected = 2 * (LOW_DBM - self.iip3_dbm)
        for factor in (self.factor, 0.45):
            self.assertAlmostEqual(self.im3_low(windows, factor), expected, delta=0.1)

    def test_early_window_misreads(self):
        # the pair's window 20 ns after the change, as when the wanted tone was switched off in one step
        plan = linearity_bench.schedule("oob_iip3")
        change = plan["sources"]["pair_on"]
        windows = dict(plan["windows"], low=(change + 20e-9, change + 120e-9))
        expected = 2 * (LOW_DBM - self.iip3_dbm)
        self.assertAlmostEqual(self.im3_low(windows, None), expected, delta=0.1)
        self.assertGreater(abs(self.im3_low(windows, self.factor) - expected), 0.3)


class Desense(unittest.TestCase):
    def figures(self, clean_db, blocked_db, later=0.0, drift_db=None):
        plan = linearity_bench.schedule("blocker", later)
        on = plan["sources"]["blocker_on"]
        dbm = linearity_bench.BLOCKER_TONE_DBM
        clean = combine(tone(clean_db, dbm, IF), tone(clean_db - 30, dbm, -IF))
        blocked = combine(tone(blocked_db, dbm, IF), tone(blocked_db - 30, dbm, -IF),
                          tone(clean_db - 12, linearity_bench.BLOCKER_DBM, 100e6, 0.4),
                          tone(clean_db - 45, linearity_bench.BLOCKER_DBM, -100e6))
        parts = [(0.0, clean), (on, blocked)]
        if drift_db is not None:
            parts.append((plan["windows"]["blocked"][1] + later / 2,
                          combine(blocked, tone(blocked_db + drift_db, dbm, IF), tone(blocked_db, dbm, IF, math.pi))))
        times, values = samples(sequence(*parts), plan["stop"])
        setting = {"tone_dbm": dbm, "blocker_dbm": linearity_bench.BLOCKER_DBM}
        return printed(linearity_bench.figures("blocker", setting, times, values, plan["windows"], later))

    def test_desense_both_ways(self):
        for clean_db, blocked_db in ((23.0, 22.4), (22.4, 23.0)):
            figures = self.figures(clean_db, blocked_db)
            self.assertAlmostEqual(figures["gain_db"], clean_db, delta=0.02)
            self.assertAlmostEqual(figures["blocked_gain_db"], blocked_db, delta=0.02)
            self.assertAlmostEqual(figures["desense_db"], clean_db - blocked_db, delta=0.02)

    def test_later_readings(self):
        figures = self.figures(23.0, 22.4, later=LATER_S, drift_db=-0.1)
        self.assertAlmostEqual(figures["desense_db"], 0.6, delta=0.02)
        self.assertAlmostEqual(figures["gain_later_delta_db"], 0.0, delta=0.005)
        self.assertAlmostEqual(figures["blocked_gain_later_delta_db"], -0.1, delta=0.01)
        self.assertAlmostEqual(figures["desense_later_delta_db"], 0.1, delta=0.01)


class CommandLine(unittest.TestCase):
    def rejects(self, *argv):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            linearity_bench.parse(list(argv))

    def test_levels_only_for_iip3(self):
        self.rejects("blocker", "--low-dbm", "-35")

    def test_levels_at_least_five_db_apart(self):
        self.rejects("oob_iip3", "--low-dbm", "-33", "--high-dbm", "-30")
        self.rejects("oob_iip3", "--low-dbm", "-30", "--high-dbm", "-36")

    def test_later_in_seconds(self):
        self.rejects("oob_iip3", "--later", "300")
        self.rejects("oob_iip3", "--later", "-3e-7")

    def test_defaults(self):
        arguments = linearity_bench.parse(["oob_iip3", "--later", "3e-7"])
        self.assertEqual((arguments.low_dbm, arguments.high_dbm), (-36.0, -30.0))
        self.assertAlmostEqual(arguments.later, 3e-7)


if __name__ == "__main__":
    unittest.main()
