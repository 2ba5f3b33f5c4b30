import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import noisefold  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import run_script  # noqa: E402

SCRIPT = TOOLS / "noisefold.py"

K = 1.380649e-23
RATE = 250e6
FRAME = 4e-9
WINDOW = 250e-12
WANTED = 1.010e9
LEG = 1.8e-12
ADC = 1.0e-12
LOSS = 10 ** (-2.1 / 20)
GRID = [1e6 * 10 ** (k / 50) for k in range(0, 50 * 5) if 1e6 * 10 ** (k / 50) <= 40.001e9]


def response(frequency, steps=400):
    """Midpoint integration of the weighted windows, kept apart from the closed form under test."""
    weights = [1, -1j, -1, 1j, 1, -1j, -1, 1j]
    total = 0j
    width = WINDOW / steps
    for index, weight in enumerate(weights):
        for step in range(steps):
            t = index * WINDOW + (step + 0.5) * width
            total += weight * cmath.exp(2j * math.pi * frequency * t) * width
    return total


def direct_fold(density, center=WANTED, reach=400):
    return sum(abs(response(center + n * RATE, 50)) ** 2 * density(abs(center + n * RATE))
               for n in range(-reach, reach + 1))


def sampler_gain(gm):
    """Conversion gain of the plan's budget: the ideal FIR gain of gm on a 1.8 pF leg less 2.1 dB."""
    return LOSS * (gm / 2) * abs(response(WANTED, 50)) / LEG


def write_run(folder, source_gain, termination, transconductor, gm=0.03, celsius=16.85,
              frequencies=GRID, drop=None, garble=None, gain_scale=1.0):
    folder = Path(folder)
    names = ["frequency", "frequency", "inoise_spectrum",
             "onoise_r.xterm.xrp1.rbody", "onoise_r.xterm.xrp1.rbody_thermal",
             "onoise.m.xgm.xinp.msky130_fd_pr__nfet_01v8", "onoise.m.xgm.xinp.msky130_fd_pr__nfet_01v8.id",
             "onoise_spectrum"]
    rows = []
    for f in frequencies:
        term, gm_noise = termination(f), transconductor(f)
        rows.append([f, f, 0.0, math.sqrt(term), math.sqrt(term), math.sqrt(gm_noise), math.sqrt(gm_noise),
                     math.sqrt(term + gm_noise)])
    tables = {
        "noise_spectra.txt": (names, rows),
        "noise_gain.txt": (["frequency", "source_gain"], [[f, source_gain(f)] for f in frequencies]),
        "noise_gm.txt": (["frequency", "gm", "temperature_c"], [[1.01e9, gm, celsius]]),
        "noise_sampler.txt": (["gain", "cs"], [[sampler_gain(gm) * gain_scale, LEG]]),
    }
    for file, (header, table) in tables.items():
        if drop and drop[0] == file:
            index = header.index(drop[1])
            header = header[:index] + header[index + 1:]
            table = [row[:index] + row[index + 1:] for row in table]
        lines = [" " + " ".join(f"{name:<17}" for name in header)]
        lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in table]
        if garble and garble[0] == file:
            lines[garble[1]] = garble[2](lines[garble[1]])
        (folder / file).write_text("\n".join(lines) + "\n")


def run(folder):
    return run_script(SCRIPT, folder)


def source_density(gain):
    return 4 * K * 290 * 100 * gain ** 2


class FoldTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_white_fold_at_lo(self):
        flat = noisefold.Spectrum(GRID, [1.0] * len(GRID))
        folded, _ = noisefold.fold(flat, center=1e9)
        self.assertAlmostEqual(folded / abs(response(1e9)) ** 2, 2.467, delta=0.005 * 2.467)
        self.assertAlmostEqual(noisefold.white_fold(1e9), math.pi ** 2 / 4, delta=1e-6)

    def test_white_fold_at_wanted(self):
        # 10 MHz off the LO the main lobe is 0.3 % lower, so white noise folds 2.481 times
        expected = FRAME * 8 * WINDOW / abs(response(WANTED)) ** 2
        self.assertAlmostEqual(expected, 2.481, delta=0.001)
        gain = 0.02
        white = source_density(gain)
        write_run(self.path, lambda f: gain, lambda f: white, lambda f: 2.5 * white)
        code, figures, stdout = run(self.path)
        self.assertEqual(code, 0)
        self.assertIn("not a periodic noise analysis", stdout)
        self.assertAlmostEqual(1 + figures["f_source_folded"], expected, delta=0.005 * expected)
        self.assertAlmostEqual(figures["f_termination"], expected, delta=0.005 * expected)
        self.assertAlmostEqual(figures["f_transconductor"], 2.5 * expected, delta=0.005 * 2.5 * expected)
        self.assertAlmostEqual(figures["fold_white"], expected, delta=0.002)
        self.assertAlmostEqual(figures["f_other"], 0.0, delta=1e-3)

    def test_plan_budget(self):
        # the plan's typical shares: white source, termination 1 and transconductor 2.5, kT/C 0.4
        kelvin, gm = 290.0, 0.03
        variance = 4 * K * kelvin * (2 / LEG + 1 / ADC)
        wanted = abs(response(WANTED)) ** 2
        white = 2 * LEG ** 2 * variance / (RATE * LOSS ** 2 * wanted * 0.4)
        gain = math.sqrt(white / (4 * K * 290 * 100))
        write_run(self.path, lambda f: gain, lambda f: white, lambda f: 2.5 * white, gm=gm, celsius=kelvin - 273.15)
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["f_ktc"], 0.4, delta=0.002)
        fold = FRAME * 8 * WINDOW / wanted
        factor = fold * (1 + 1 + 2.5) + 0.4
        self.assertAlmostEqual(factor, 11.5, delta=0.1)
        self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(factor), delta=0.01)

    def test_ktc_follows_temperature(self):
        gain = 0.02
        white = source_density(gain)
        shares = []
        for celsius in (-40.0, 85.0):
            write_run(self.path, lambda f: gain, lambda f: white, lambda f: white, celsius=celsius)
            code, figures, _ = run(self.path)
            self.assertEqual(code, 0)
            shares.append(figures["f_ktc"])
        self.assertAlmostEqual(shares[1] / shares[0], (85 + 273.15) / (-40 + 273.15), delta=1e-3)

    def test_ktc_follows_measured_gain(self):
        gain = 0.02
        white = source_density(gain)
        shares = []
        for scale in (1.0, 2.0, 0.5):
            write_run(self.path, lambda f: gain, lambda f: white, lambda f: white, gain_scale=scale)
            code, figures, _ = run(self.path)
            self.assertEqual(code, 0)
            shares.append(figures["f_ktc"])
        self.assertAlmostEqual(shares[0] / shares[1], 4.0, delta=1e-3)
        self.assertAlmostEqual(shares[2] / shares[0], 4.0, delta=1e-3)

    def test_shaped_spectrum(self):
        gain = 0.02
        level = source_density(gain)

        def shaped(f):
            return level * (1 + 1e9 / f) / (1 + (f / 2e9) ** 4)

        write_run(self.path, lambda f: gain, lambda f: level, shaped)
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        band = abs(response(WANTED)) ** 2 * level
        expected = direct_fold(shaped) / band
        self.assertAlmostEqual(figures["f_transconductor"], expected, delta=0.005 * expected)
        self.assertGreater(abs(figures["f_transconductor"] - figures["fold_white"] * shaped(WANTED) / level), 0.1)


class FailureTest(unittest.TestCase):
    gain = 0.02

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.white = source_density(self.gain)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, **options):
        write_run(self.path, lambda f: self.gain, lambda f: self.white, lambda f: 2.5 * self.white, **options)

    def assertFails(self, folder=None):
        code, figures, stdout = run(folder or self.path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {}, stdout)
        self.assertNotIn("note:", stdout)

    def test_runs_when_whole(self):
        self.write()
        code, figures, _ = run(self.path)
        self.assertEqual(code, 0)
        self.assertIn("nf_db", figures)

    def test_missing_folder(self):
        self.assertFails(self.path / "absent")

    def test_missing_files(self):
        for file in ["noise_spectra.txt", "noise_gain.txt", "noise_gm.txt", "noise_sampler.txt"]:
            self.write()
            (self.path / file).unlink()
            self.assertFails()

    def test_missing_columns(self):
        for drop in [("noise_spectra.txt", "onoise_spectrum"), ("noise_gain.txt", "source_gain"),
                     ("noise_gm.txt", "gm"), ("noise_gm.txt", "temperature_c")]:
            self.write(drop=drop)
            self.assertFails()

    def test_garbled_number(self):
        self.write(garble=("noise_spectra.txt", 40, lambda line: line.replace("e", "#", 2)))
        self.assertFails()

    def test_short_line(self):
        self.write(garble=("noise_gain.txt", 40, lambda line: line.split()[0]))
        self.assertFails()

    def test_not_a_number(self):
        self.write(garble=("noise_gm.txt", 1, lambda line: line.replace(line.split()[1], "nan")))
        self.assertFails()

    def test_narrow_sweep(self):
        self.write(frequencies=[f for f in GRID if f < 5e9])
        self.assertFails()

    def test_silent_termination(self):
        write_run(self.path, lambda f: self.gain, lambda f: 0.0, lambda f: self.white)
        self.assertFails()

    def test_quiet_termination_models(self):
        write_run(self.path, lambda f: self.gain, lambda f: 0.1 * self.white, lambda f: self.white)
        self.assertFails()

    def test_zero_gm(self):
        self.write(gm=0.0)
        self.assertFails()

    def test_zero_conversion_gain(self):
        self.write(gain_scale=0.0)
        self.assertFails()

    def test_no_argument(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
