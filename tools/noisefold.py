#!/usr/bin/env python3
import bisect
import cmath
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHMS = 100.0

WANTED_HZ = 1.010e9
RATE_HZ = 250.0e6
FRAME_S = 1.0 / RATE_HZ
WINDOW_S = 250.0e-12
WEIGHTS = [1, -1j, -1, 1j, 1, -1j, -1, 1j]

ADC_FARADS = 1.0e-12

LOWEST_ALIAS_HZ = 10.0e6
HIGHEST_SWEEP_HZ = 20.0e9

GROUPS = {"xterm": "termination", "xgm": "transconductor"}
SPECTRA_FILE = "noise_spectra.txt"
GAIN_FILE = "noise_gain.txt"
GM_FILE = "noise_gm.txt"
SAMPLER_FILE = "noise_sampler.txt"

NOTE = "note: estimate from .noise plus alias folding and kT/C, not a periodic noise analysis"


class FoldError(Exception):
    pass


# sampler response

def response(frequency):
    """Charge per unit current of the complex output sample for a tone exp(j 2 pi f t)."""
    total = 0j
    for index, weight in enumerate(WEIGHTS):
        start, stop = index * WINDOW_S, (index + 1) * WINDOW_S
        if frequency == 0.0:
            total += weight * WINDOW_S
        else:
            omega = 2.0 * math.pi * frequency
            total += weight * (cmath.exp(1j * omega * stop) - cmath.exp(1j * omega * start)) / (1j * omega)
    return total


def response_energy():
    """Sum of |H(f + n fs)|^2 over every n, exact because the windows fit in one frame."""
    return FRAME_S * WINDOW_S * sum(abs(weight) ** 2 for weight in WEIGHTS)


def white_fold(center=WANTED_HZ):
    return response_energy() / abs(response(center)) ** 2


# spectra

class Spectrum:
    def __init__(self, frequencies, densities):
        self.frequencies = frequencies
        self.logs = [math.log(frequency) for frequency in frequencies]
        self.densities = densities

    def __call__(self, frequency):
        frequency = abs(frequency)
        if frequency >= self.frequencies[-1]:
            return self.densities[-1]
        if frequency <= self.frequencies[0]:
            return self.densities[0]
        index = bisect.bisect_right(self.frequencies, frequency)
        fraction = (math.log(frequency) - self.logs[index - 1]) / (self.logs[index] - self.logs[index - 1])
        return self.densities[index - 1] + fraction * (self.densities[index] - self.densities[index - 1])

    def __add__(self, other):
        return Spectrum(self.frequencies, [a + b for a, b in zip(self.densities, other.densities)])

    def __sub__(self, other):
        return Spectrum(self.frequencies, [a - b for a, b in zip(self.densities, other.densities)])


def fold(spectrum, center=WANTED_HZ):
    """Alias sum of |H|^2 S onto the IF of center, and the part of it taken beyond the sweep.

    Above the sweep the density is held at its last value, which overstates a falling spectrum.
    """
    top = spectrum.frequencies[-1]
    lowest = math.ceil((-top - center) / RATE_HZ)
    highest = math.floor((top - center) / RATE_HZ)
    inside, energy = 0.0, 0.0
    for n in range(lowest, highest + 1):
        frequency = center + n * RATE_HZ
        weight = abs(response(frequency)) ** 2
        energy += weight
        inside += weight * spectrum(frequency)
    beyond = max(response_energy() - energy, 0.0) * spectrum(top)
    return inside + beyond, beyond


# input files

def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FoldError(f"cannot read {path}: {error.strerror}")
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < 2:
        raise FoldError(f"{path} holds no data")
    names = rows[0][1]
    columns = [[] for _ in names]
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise FoldError(f"{path} line {number} has {len(fields)} fields, header has {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise FoldError(f"{path} line {number}: {field!r} is not a number")
            if not math.isfinite(value):
                raise FoldError(f"{path} line {number}: {field!r} is not finite")
            column.append(value)
    table = {}
    for name, column in zip(names, columns):
        table.setdefault(name, column)
    return table


def column(table, name, path):
    if name not in table:
        raise FoldError(f"{path} has no column {name}")
    return table[name]


def frequencies_of(table, path):
    frequencies = column(table, "frequency", path)
    if frequencies[0] <= 0.0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FoldError(f"{path}: frequencies must be positive and rising")
    if frequencies[0] > LOWEST_ALIAS_HZ or frequencies[-1] < HIGHEST_SWEEP_HZ:
        raise FoldError(f"{path} must sweep from {LOWEST_ALIAS_HZ:.0e} Hz or lower to "
                        f"{HIGHEST_SWEEP_HZ:.0e} Hz or higher")
    return frequencies


def device_totals(names):
    """Noise vectors of whole devices, leaving out their parts (r1_thermal, m1.id, ...)."""
    devices = [name for name in names
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    known = set(devices)
    totals = []
    for name in devices:
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len("onoise")]
        if not any(name[:index] in known for index in cuts):
            totals.append(name)
    return totals


def group_of(name):
    for level in name.split(".")[1:]:
        if level in GROUPS:
            return GROUPS[level]
    return "other"


def load(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FoldError(f"{folder} is not a folder")

    path = folder / SPECTRA_FILE
    table = read_table(path)
    frequencies = frequencies_of(table, path)
    total = [value ** 2 for value in column(table, "onoise_spectrum", path)]
    groups = {name: [0.0] * len(frequencies) for name in list(GROUPS.values()) + ["other"]}
    for name in device_totals(table):
        densities = groups[group_of(name)]
        for index, value in enumerate(table[name]):
            densities[index] += value ** 2
    for name in GROUPS.values():
        if not any(groups[name]):
            raise FoldError(f"{path} has no noise from the {name}")

    gain_path = folder / GAIN_FILE
    gain_table = read_table(gain_path)
    gain_frequencies = frequencies_of(gain_table, gain_path)
    source = [4.0 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS * value ** 2
              for value in column(gain_table, "source_gain", gain_path)]

    gm_path = folder / GM_FILE
    gm_table = read_table(gm_path)
    gm = column(gm_table, "gm", gm_path)[0]
    celsius = column(gm_table, "temperature_c", gm_path)[0]
    if gm <= 0.0:
        raise FoldError(f"{gm_path}: gm must be positive")
    if celsius <= -273.15:
        raise FoldError(f"{gm_path}: temperature below absolute zero")

    sampler_path = folder / SAMPLER_FILE
    sampler_table = read_table(sampler_path)
    sampler = {name: column(sampler_table, name, sampler_path)[0] for name in ("gain", "cs")}
    if sampler["gain"] <= 0.0 or sampler["cs"] <= 0.0:
        raise FoldError(f"{sampler_path}: gain and cs must be positive")

    spectra = {name: Spectrum(frequencies, densities) for name, densities in groups.items()}
    spectra["source"] = Spectrum(gain_frequencies, source)
    spectra["circuit"] = Spectrum(frequencies, total)
    return spectra, gm, celsius + 273.15, sampler


# noise factor

def ktc_variance(kelvin, leg_farads):
    """E|z|^2 of reset and read kT/C, referred to the legs (V^2 per output sample)."""
    reset = kelvin * BOLTZMANN / leg_farads
    # the read leaves kT Cs / (Cadc (Cs + Cadc)) on a pin and the pin recursion lifts it by
    # (Cs + Cadc) / Cs against the signal, which refers kT / Cadc + kT / Cs to the leg
    read = kelvin * BOLTZMANN * (1.0 / ADC_FARADS + 1.0 / leg_farads)
    return 4.0 * (reset + read)


def shares(spectra, gm, kelvin, sampler):
    """Noise factor shares, each relative to the source noise in the 1.010 GHz band."""
    wanted = abs(response(WANTED_HZ)) ** 2
    source_band = wanted * spectra["source"](WANTED_HZ)
    if source_band <= 0.0:
        raise FoldError("the source makes no noise at the wanted frequency")

    folded, beyond = {}, {}
    for name in ["source", "termination", "transconductor", "circuit"]:
        folded[name], beyond[name] = fold(spectra[name])
    other = folded["circuit"] - folded["termination"] - folded["transconductor"]

    gain = sampler["gain"]
    source_input = spectra["source"](WANTED_HZ) / gm ** 2
    ktc_input = ktc_variance(kelvin, sampler["cs"]) * FRAME_S / gain ** 2

    result = {
        "f_source_band": 1.0,
        "f_source_folded": (folded["source"] - source_band) / source_band,
        "f_termination": folded["termination"] / source_band,
        "f_transconductor": folded["transconductor"] / source_band,
        "f_other": other / source_band,
        "f_ktc": ktc_input / (2.0 * source_input),
    }
    details = {
        "beyond_sweep": (beyond["source"] + beyond["circuit"]) / source_band,
        "gain_db": 20.0 * math.log10(gain),
        "ideal_gain_db": 20.0 * math.log10((gm / 2.0) * math.sqrt(wanted) / sampler["cs"]),
        "cs": sampler["cs"],
        "source_input": source_input,
        "termination_ratio": spectra["termination"](WANTED_HZ) / spectra["source"](WANTED_HZ),
    }
    return result, details


def main(argv):
    if len(argv) != 2:
        print("usage: noisefold.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        spectra, gm, kelvin, sampler = load(argv[1])
        result, details = shares(spectra, gm, kelvin, sampler)
        factor = sum(result.values())
        if details["termination_ratio"] < 0.5 * kelvin / SOURCE_KELVIN:
            raise FoldError(f"the termination makes {details['termination_ratio']:.3f} of the source noise "
                            "at 1.010 GHz, so its resistors are silent in .noise")
        if result["f_other"] < -0.01 * factor:
            raise FoldError("the device contributions exceed the total output noise")
        for name, value in list(result.items()) + [("nf", factor)]:
            if not math.isfinite(value):
                raise FoldError(f"{name} is not finite")
    except FoldError as error:
        print(f"noisefold: {error}", file=sys.stderr)
        return 1

    print(NOTE)
    print(f"note: kT/C of a {details['cs'] * 1e12:.3f} pF leg referred through the conversion gain of "
          f"{details['gain_db']:.2f} dB from the same run, against {details['ideal_gain_db']:.2f} dB "
          f"for the ideal FIR gain of gm {gm * 1e3:.2f} mS")
    print(f"note: source noise at the terminated input is {details['source_input'] / (BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS):.3f} "
          "of kT0 times 100 ohm")
    print(f"note: {details['beyond_sweep'] / factor * 100:.2f} percent of F is taken beyond the sweep")
    print(f"nf_db = {10.0 * math.log10(factor):.4f}")
    for name, value in result.items():
        print(f"{name} = {value if abs(value) >= 5e-5 else 0.0:.4f}")
    print(f"fold_white = {white_fold():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
