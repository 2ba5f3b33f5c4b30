import cmath
import math
import random
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import ifmeasure  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import run_script  # noqa: E402

SCRIPT = TOOLS / "ifmeasure.py"

FRAME = 4e-9
SLOT = 250e-12
VDD = 1.8
FIRST_FRAME = 0.3e-9
IF = 10e6
TAU_READ = 40e-12
RESET_KICK = 0.4


def amplitude(dbm):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def tone(gain_db, dbm, if_hz, phase=0.0):
    magnitude = 10 ** (gain_db / 20) * amplitude(dbm)
    return lambda t: magnitude * cmath.exp(1j * (2 * math.pi * if_hz * t + phase))


def ramp(x):
    return min(1.0, max(0.0, x))


def pins(value, t, period=FRAME):
    """Held IF pins: settle during the read (slots 10, 11), kicked by the reset (slots 13, 14)."""
    slot = period / 16
    frame = math.floor((t - FIRST_FRAME) / period)
    start = FIRST_FRAME + frame * period
    position = t - start
    held_before, read_now = value(start), value(start + period)
    if position < 10 * slot:
        return held_before
    if position < 12 * slot:
        return read_now + (held_before - read_now) * math.exp(-(position - 10 * slot) / TAU_READ)
    kick = min(ramp((position - 13.2 * slot) / 0.2 / slot), ramp((14.8 * slot - position) / 0.2 / slot))
    return read_now * (1 - RESET_KICK * kick)


def frame_pulse(t, period=FRAME):
    """The frame port: high in slots 0 to 7, rising at the end of slot 15."""
    slot = period / 16
    position = (t - FIRST_FRAME + slot) % period - slot
    edge = 30e-12
    rise = ramp((position + edge / 2) / edge)
    fall = ramp((8 * slot + edge / 2 - position) / edge)
    return VDD * min(rise, fall)


def write_record(path, value, stop=420e-9, seed=3, invert_frame=False, negate_q=False,
                 header="time ifi ifq frame", frame=None, period=FRAME):
    generator = random.Random(seed)
    lines = [" " + header]
    t = 0.0
    while t <= stop:
        z = pins(value, t, period)
        pulse = frame_pulse(t, period) if frame is None else frame(t)
        if invert_frame:
            pulse = VDD - pulse
        q = -z.imag if negate_q else z.imag
        lines.append(f" {t:.8e} {z.real:.8e} {q:.8e} {pulse:.8e}")
        t += generator.uniform(5e-12, 45e-12)
    Path(path).write_text("\n".join(lines) + "\n")


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def combine(*parts):
    return lambda t: sum(part(t) for part in parts)


def offset(i, q):
    return lambda t: complex(i, q)


class RecordTest(unittest.TestCase):
    """Each test writes its record into a folder of its own."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "if.txt"

    def tearDown(self):
        self.folder.cleanup()


class ToneTest(RecordTest):
    gain_db = 24.5
    rejection_db = 31.0
    dbm = -40.0

    def measure(self, value, **options):
        write_record(self.path, value, **options)
        code, figures, _ = run("tone", self.path, "--window", 100e-9, 200e-9, "--dbm", self.dbm)
        self.assertEqual(code, 0)
        return figures["gain_db"], figures["image_rejection_db"]

    def wanted(self, sideband=1, scale=1.0):
        return combine(tone(self.gain_db + 20 * math.log10(scale), self.dbm, sideband * IF, 0.3),
                       tone(self.gain_db - self.rejection_db, self.dbm, -sideband * IF, 1.1),
                       offset(3e-3, -2e-3))

    def test_known_answer(self):
        gain, rejection = self.measure(self.wanted())
        self.assertAlmostEqual(gain, self.gain_db, delta=0.05)
        self.assertAlmostEqual(rejection, self.rejection_db, delta=0.05)

    def test_sample_at_end_of_slot_15(self):
        write_record(self.path, self.wanted())
        times, _ = ifmeasure.samples(self.path)
        for t in times:
            self.assertAlmostEqual(((t - FIRST_FRAME + FRAME / 2) % FRAME) - FRAME / 2, 0.0, delta=2e-12)

    def test_swapped_q_sign(self):
        gain, rejection = self.measure(self.wanted(), negate_q=True)
        self.assertAlmostEqual(gain, self.gain_db - self.rejection_db, delta=0.05)
        self.assertAlmostEqual(rejection, -self.rejection_db, delta=0.05)

    def test_swapped_sideband(self):
        gain, rejection = self.measure(self.wanted(sideband=-1))
        self.assertGreater(abs(gain - self.gain_db), 10)
        self.assertLess(rejection, -10)

    def test_factor_of_two(self):
        gain, _ = self.measure(self.wanted(scale=2.0))
        self.assertAlmostEqual(gain, self.gain_db + 6.02, delta=0.05)

    def test_inverted_frame_samples_mid_frame(self):
        write_record(self.path, self.wanted(), invert_frame=True)
        times, _ = ifmeasure.samples(self.path)
        for t in times:
            self.assertAlmostEqual((t - FIRST_FRAME) % FRAME, 8 * SLOT, delta=2e-12)

    def test_frame_edge_in_reset_slots(self):
        # an adc clock that rises in slot 14 samples the pins while the reset kicks them
        late = lambda t: frame_pulse(t - 14 * SLOT)
        gain, _ = self.measure(self.wanted(), frame=late)
        self.assertGreater(abs(gain - self.gain_db), 3)

    def test_frame_glitch_before_window(self):
        glitch = lambda t: VDD if 22.5e-9 < t < 22.9e-9 else frame_pulse(t)
        gain, rejection = self.measure(self.wanted(), frame=glitch)
        self.assertAlmostEqual(gain, self.gain_db, delta=0.05)
        self.assertAlmostEqual(rejection, self.rejection_db, delta=0.05)

    def test_partial_window_with_offset(self):
        write_record(self.path, combine(tone(self.gain_db, self.dbm, IF, 0.7), offset(0.05, -0.04)))
        code, figures, _ = run("tone", self.path, "--window", 100e-9, 187e-9, "--dbm", self.dbm)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], self.gain_db, delta=0.05)

        # a plain DFT over the same 22 samples would be visibly off
        times, values = ifmeasure.window(*ifmeasure.samples(self.path), 100e-9, 187e-9)
        plain = abs(sum(z * cmath.exp(-2j * math.pi * IF * t) for t, z in zip(times, values))) / len(values)
        self.assertGreater(abs(20 * math.log10(plain / amplitude(self.dbm)) - self.gain_db), 0.2)


class LaterTest(RecordTest):
    dbm = -40.0

    def measure(self, value):
        write_record(self.path, value)
        code, figures, _ = run("tone", self.path, "--window", 100e-9, 200e-9, "--dbm", self.dbm, "--later", 200e-9)
        self.assertEqual(code, 0)
        return figures

    def test_drift_between_windows(self):
        # the gain falls by 0.3 dB between the two windows and the image grows by 2 dB
        def value(t):
            late = t >= 250e-9
            return (tone(24.0 - 0.3 * late, self.dbm, IF)(t)
                    + tone(24.0 - 30.0 + 2.0 * late, self.dbm, -IF, 0.7)(t))
        figures = self.measure(value)
        self.assertAlmostEqual(figures["gain_db"], 24.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_later_delta_db"], -0.3, delta=0.02)
        self.assertAlmostEqual(figures["image_rejection_later_delta_db"], -2.3, delta=0.1)

    def test_settled_record(self):
        figures = self.measure(combine(tone(24.0, self.dbm, IF), tone(-6.0, self.dbm, -IF)))
        self.assertAlmostEqual(figures["gain_later_delta_db"], 0.0, delta=0.005)

    def test_later_window_beyond_record(self):
        write_record(self.path, tone(24.0, self.dbm, IF), stop=380e-9)
        code, _, _ = run("tone", self.path, "--window", 100e-9, 200e-9, "--dbm", self.dbm, "--later", 200e-9)
        self.assertNotEqual(code, 0)


class BandTest(RecordTest):
    """LO at 0.5 GHz from a 1 GHz clock: 8 ns frames, 125 MS/s, the tone at 0.510 GHz."""
    period = 8e-9
    lo = 0.5e9
    rate = 125e6
    gain_db = 28.0
    rejection_db = 27.0
    dbm = -30.0

    def wanted(self, scale=1.0, image_phase=1.1):
        return combine(tone(self.gain_db + 20 * math.log10(scale), self.dbm, IF, 0.3),
                       tone(self.gain_db - self.rejection_db, self.dbm, -IF, image_phase),
                       offset(4e-3, -3e-3))

    def measure(self, value, start=100e-9, stop=300e-9, *options):
        write_record(self.path, value, stop=420e-9, period=self.period)
        return run("tone", self.path, "--window", start, stop, "--dbm", self.dbm, *options)

    def band(self, value, start=100e-9, stop=300e-9):
        return self.measure(value, start, stop, "--lo", self.lo, "--rate", self.rate, "--min-samples", 25)

    def test_known_answer(self):
        code, figures, _ = self.band(self.wanted())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], self.gain_db, delta=0.05)
        self.assertAlmostEqual(figures["image_rejection_db"], self.rejection_db, delta=0.05)

    def test_window_holds_25_samples(self):
        write_record(self.path, self.wanted(), period=self.period)
        times, _ = ifmeasure.window(*ifmeasure.samples(self.path, self.rate), 100e-9, 300e-9, self.rate)
        self.assertEqual(len(times), 25)
        for t in times:
            self.assertAlmostEqual(((t - FIRST_FRAME + self.period / 2) % self.period) - self.period / 2, 0.0,
                                   delta=2e-12)

    def test_factor_of_two(self):
        code, figures, _ = self.band(self.wanted(scale=2.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], self.gain_db + 6.02, delta=0.05)

    def test_default_rate_fails(self):
        # 8 ns frames read on the 4 ns grid of 250 MS/s miss every other sample
        code, figures, _ = self.measure(self.wanted())
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_rate_of_zero_fails(self):
        code, figures, _ = self.measure(self.wanted(), 100e-9, 300e-9, "--rate", 0)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_twelve_samples_refused(self):
        code, figures, _ = self.band(self.wanted(), 100e-9, 196e-9)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def band_samples(self, value):
        write_record(self.path, value, stop=320e-9, period=self.period)
        return ifmeasure.samples(self.path, self.rate)

    def dft_rejection(self, times, values, count):
        chosen = ifmeasure.window(times, values, 100e-9, 100e-9 + count * self.period, self.rate)
        bins = {f: abs(sum(z * cmath.exp(-2j * math.pi * f * t) for t, z in zip(*chosen))) for f in (IF, -IF)}
        return 20 * math.log10(bins[IF] / bins[-IF])

    def test_twelve_sample_dft_leaks(self):
        # over 12 samples (1.2 IF periods) a plain DFT puts the wanted tone into the image bin at
        # -27.3 dB, so a 30.5 dB image reads 22.7 to 37.6 dB with the phase of the leak; over
        # 25 samples the bins are orthogonal and the DFT equals the fit
        image_db = 30.5
        image = 10 ** (-image_db / 20)
        leak = abs(math.sin(math.pi * 2 * IF * 12 / self.rate) / (12 * math.sin(math.pi * 2 * IF / self.rate)))
        self.assertAlmostEqual(20 * math.log10(leak), -27.3, delta=0.05)

        readings = {12: [], 25: []}
        fitted = []
        for phase in [2 * math.pi * step / 12 for step in range(12)]:
            times, values = self.band_samples(combine(tone(self.gain_db, self.dbm, IF, 0.3),
                                                      tone(self.gain_db - image_db, self.dbm, -IF, phase)))
            for count in readings:
                readings[count].append(self.dft_rejection(times, values, count))
            fitted.append(ifmeasure.tone(times, values, 100e-9, 196e-9, self.dbm, (), self.lo, self.rate)[1])

        self.assertAlmostEqual(min(readings[12]), -20 * math.log10(image + leak), delta=0.3)
        self.assertAlmostEqual(max(readings[12]), -20 * math.log10(abs(image - leak)), delta=0.6)
        for reading in readings[25]:
            self.assertAlmostEqual(reading, image_db, delta=0.05)
        # the fit solves both sidebands together, so it reads the image right over 12 samples too
        for rejection in fitted:
            self.assertAlmostEqual(rejection, image_db, delta=0.05)

    def test_third_harmonic_product(self):
        # the third harmonic of 0.510 GHz meets the sampler's response at 3 LO and lands on -30 MHz,
        # outside the fitted bins. 25 samples are orthogonal to it and 12 are not
        image_db = 30.5
        readings = {12: [], 25: []}
        for phase in [2 * math.pi * step / 8 for step in range(8)]:
            times, values = self.band_samples(combine(tone(self.gain_db, self.dbm, IF, 0.3),
                                                      tone(self.gain_db - image_db, self.dbm, -IF, 1.1),
                                                      tone(self.gain_db - 35, self.dbm, -3 * IF, phase)))
            for count in readings:
                stop = 100e-9 + count * self.period
                readings[count].append(ifmeasure.tone(times, values, 100e-9, stop, self.dbm, (), self.lo,
                                                      self.rate)[1])
        for rejection in readings[25]:
            self.assertAlmostEqual(rejection, image_db, delta=0.02)
        self.assertGreater(max(readings[12]) - min(readings[12]), 0.3)


class IntermodulationTest(RecordTest):
    f1, f2 = 1.10e9, 1.19e9
    gain_db = 24.5
    tone_dbm = -40.0
    pair_dbm = -30.0
    iip3_dbm = -8.0

    def record(self, im3_scale=1.0):
        im3_in_dbm = self.pair_dbm - 2 * (self.iip3_dbm - self.pair_dbm) + 20 * math.log10(im3_scale)
        first = combine(tone(self.gain_db, self.tone_dbm, IF), tone(self.gain_db - 30, self.tone_dbm, -IF),
                        offset(2e-3, 1e-3))
        second = combine(tone(self.gain_db - 9, self.pair_dbm, 100e6, 0.2),
                         tone(self.gain_db - 17, self.pair_dbm, -60e6, 0.5),
                         tone(self.gain_db - 40, self.pair_dbm, -100e6),
                         tone(self.gain_db, im3_in_dbm, IF, 1.3),
                         tone(self.gain_db - 12, im3_in_dbm, 30e6, 2.0),
                         offset(2e-3, 1e-3))
        write_record(self.path, lambda t: first(t) if t < 250e-9 else second(t))

    def measure(self):
        return run("iip3", self.path, "--tone-window", 100e-9, 200e-9, "--tone-dbm", self.tone_dbm,
                   "--pair-window", 300e-9, 400e-9, "--pair-dbm", self.pair_dbm,
                   "--pair-freqs", self.f1, self.f2)

    def test_known_answer(self):
        self.record()
        code, figures, _ = self.measure()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], self.gain_db, delta=0.05)
        self.assertAlmostEqual(figures["im3_dbc"], 2 * (self.pair_dbm - self.iip3_dbm), delta=0.1)
        self.assertAlmostEqual(figures["iip3_dbm"], self.iip3_dbm, delta=0.1)

    def test_im3_twice_as_large(self):
        self.record(im3_scale=2.0)
        code, figures, _ = self.measure()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iip3_dbm"], self.iip3_dbm - 3.01, delta=0.1)


class DesenseTest(RecordTest):
    dbm = -40.0

    def measure(self, clean_db, blocked_db):
        clean = combine(tone(clean_db, self.dbm, IF), tone(clean_db - 30, self.dbm, -IF))
        blocked = combine(tone(blocked_db, self.dbm, IF), tone(blocked_db - 30, self.dbm, -IF),
                          tone(clean_db - 10, -27.0, 100e6, 0.4), tone(clean_db - 45, -27.0, -100e6))
        write_record(self.path, lambda t: clean(t) if t < 250e-9 else blocked(t))
        code, figures, _ = run("desense", self.path, "--clean-window", 100e-9, 200e-9,
                               "--blocked-window", 300e-9, 400e-9, "--dbm", self.dbm,
                               "--blocker-freq", 1.1e9)
        self.assertEqual(code, 0)
        return figures

    def test_loss(self):
        figures = self.measure(24.5, 23.7)
        self.assertAlmostEqual(figures["gain_db"], 24.5, delta=0.05)
        self.assertAlmostEqual(figures["blocked_gain_db"], 23.7, delta=0.05)
        self.assertAlmostEqual(figures["desense_db"], 0.8, delta=0.05)

    def test_gain_rises(self):
        figures = self.measure(23.7, 24.5)
        self.assertAlmostEqual(figures["desense_db"], -0.8, delta=0.05)


class StartupTest(RecordTest):
    dbm = -30.0

    def measure(self, value, **options):
        write_record(self.path, value, stop=400e-9, **options)
        return run("startup", self.path, "--dbm", self.dbm)

    def switched_on(self, at, gain_db=22.0, before_db=-20.0):
        on, off = tone(gain_db, self.dbm, IF, 0.4), tone(before_db, self.dbm, IF, 0.4)
        return lambda t: on(t) if t >= at else off(t)

    def test_gain_switched_on(self):
        # frame starts late as well, so the first windows have no samples at all
        late_frame = lambda t: frame_pulse(t) if t > 20e-9 else 0.0
        code, figures, _ = self.measure(self.switched_on(150e-9), frame=late_frame)
        self.assertEqual(code, 0)
        # the pins show a frame's read one frame after it is integrated
        self.assertLessEqual(abs(figures["startup_ns"] - 150.0), 2 * FRAME * 1e9)
        self.assertAlmostEqual(figures["gain_db"], 22.0, delta=0.05)

    def test_earlier_start_reads_earlier(self):
        _, early, _ = self.measure(self.switched_on(100e-9))
        _, late, _ = self.measure(self.switched_on(200e-9))
        self.assertAlmostEqual(late["startup_ns"] - early["startup_ns"], 100.0, delta=FRAME * 1e9)

    def test_small_step_inside_tolerance_counts_as_settled(self):
        code, figures, _ = self.measure(self.switched_on(150e-9, gain_db=22.0, before_db=21.9))
        self.assertEqual(code, 0)
        self.assertLess(figures["startup_ns"], 10.0)

    def test_record_too_short_fails(self):
        code, figures, _ = self.measure(self.switched_on(350e-9))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class FailureTest(RecordTest):
    def setUp(self):
        super().setUp()
        self.value = tone(24.5, -40.0, IF)

    def assertFails(self, *arguments):
        code, figures, stdout = run(*arguments)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {}, stdout)

    def tone(self, start=100e-9, stop=200e-9):
        self.assertFails("tone", self.path, "--window", start, stop, "--dbm", -40)

    def test_missing_file(self):
        self.tone()

    def test_missing_column(self):
        write_record(self.path, self.value, header="time ifi ifq rd")
        self.tone()

    def test_garbled_line(self):
        write_record(self.path, self.value)
        lines = self.path.read_text().splitlines()
        lines[2000] = lines[2000].replace("e", "x", 1)
        self.path.write_text("\n".join(lines) + "\n")
        self.tone()

    def test_short_line(self):
        write_record(self.path, self.value)
        lines = self.path.read_text().splitlines()
        lines[2000] = " ".join(lines[2000].split()[:3])
        self.path.write_text("\n".join(lines) + "\n")
        self.tone()

    def test_too_few_samples(self):
        write_record(self.path, self.value)
        self.tone(100e-9, 130e-9)

    def test_window_beyond_data(self):
        write_record(self.path, self.value, stop=180e-9)
        self.tone()

    def test_frame_glitch_inside_window(self):
        write_record(self.path, self.value, frame=lambda t: VDD if 151.5e-9 < t < 151.9e-9 else frame_pulse(t))
        self.tone()

    def test_frame_never_moves(self):
        write_record(self.path, self.value, frame=lambda t: 0.0)
        self.tone()

    def test_frame_never_rises(self):
        write_record(self.path, self.value, frame=lambda t: VDD * ramp((50e-9 - t) / 30e-12))
        self.tone()

    def test_bad_option(self):
        write_record(self.path, self.value)
        self.assertFails("tone", self.path, "--window", 100e-9, "--dbm", -40)


if __name__ == "__main__":
    unittest.main()
