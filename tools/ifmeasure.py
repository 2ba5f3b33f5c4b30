#!/usr/bin/env python3

import argparse
import bisect
import cmath
import math
import sys

LO_HZ = 1.0e9
RATE_HZ = 250.0e6
FRAME_S = 1.0 / RATE_HZ
GRID_TOLERANCE_FRAMES = 1.0 / 16.0
SOURCE_OHMS = 100.0
MIN_SAMPLES = 10

WANTED_IF_HZ = 10.0e6
IMAGE_IF_HZ = -10.0e6


class MeasureError(Exception):
    pass


def alias(rf_hz, lo_hz=LO_HZ, rate_hz=RATE_HZ):
    """IF frequency of z at which an RF frequency appears, in [-rate/2, rate/2)."""
    shifted = (rf_hz - lo_hz + rate_hz / 2.0) % rate_hz - rate_hz / 2.0
    return float(round(shifted))


def if_frequencies(rf_tones=(), lo_hz=LO_HZ, rate_hz=RATE_HZ):
    """DC, the wanted bin and its image, then each tone and its image, without repeats."""
    frequencies = [0.0, WANTED_IF_HZ, IMAGE_IF_HZ]
    for tone in rf_tones:
        for rf in (tone, -tone):
            frequency = alias(rf, lo_hz, rate_hz)
            if frequency not in frequencies:
                frequencies.append(frequency)
    return frequencies


def third_order_products(f1, f2):
    return [2 * f1 - f2, 2 * f2 - f1, 2 * f1 + f2, 2 * f2 + f1]


def amplitude_from_dbm(dbm):
    """Terminated differential amplitude of a matched source of available power dbm."""
    return math.sqrt(2.0 * SOURCE_OHMS * 1.0e-3 * 10.0 ** (dbm / 10.0))


def dbm_from_amplitude(amplitude):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHMS) / 1.0e-3)


# file reading

def read_columns(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in rows[0][1]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {' '.join(missing)}")
    indices = [header.index(name) for name in names]

    columns = {name: [] for name in names}
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        for name, index in zip(names, indices):
            try:
                value = float(fields[index])
            except ValueError:
                raise MeasureError(f"{path} line {number}: {fields[index]!r} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {fields[index]!r} is not finite")
            columns[name].append(value)
    return columns


# sampling

def rising_edges(times, pulse):
    """Times at which pulse rises through half of its swing."""
    if len(pulse) < 2:
        raise MeasureError("frame has fewer than two points")
    low, high = min(pulse), max(pulse)
    swing = high - low
    if swing <= 0.0:
        raise MeasureError("frame never moves")
    level = low + 0.5 * swing
    lower = low + 0.25 * swing

    # an edge counts only after frame has been well below the level, so ringing near
    # the threshold is not read as a second edge
    edges = []
    armed = pulse[0] <= lower
    for index in range(1, len(pulse)):
        before, after = pulse[index - 1], pulse[index]
        if armed and before < level <= after:
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (level - before) * (t1 - t0) / (after - before))
            armed = False
        if after <= lower:
            armed = True
    if not edges:
        raise MeasureError("frame has no rising edge")
    return edges


def interpolate(times, values, instant):
    index = bisect.bisect_left(times, instant)
    if index < len(times) and times[index] == instant:
        return values[index]
    if index == 0 or index == len(times):
        raise MeasureError(f"{instant:.6e} s lies outside the data")
    t0, t1 = times[index - 1], times[index]
    fraction = (instant - t0) / (t1 - t0)
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def frame_length(rate_hz):
    if not (math.isfinite(rate_hz) and rate_hz > 0.0):
        raise MeasureError(f"an output rate of {rate_hz} Hz has no frame")
    return 1.0 / rate_hz


def grid_name(frame_s):
    return f"{frame_s * 1e9:g} ns grid"


def nominal_times(instants, rate_hz=RATE_HZ):
    """Snap the sample instants onto the output grid (4 ns at 250 MS/s).

    An instant off the grid (a start-up glitch of frame) keeps its own time, so a window
    that holds it fails while windows away from it can still be measured.
    """
    frame_s = frame_length(rate_hz)
    tolerance = GRID_TOLERANCE_FRAMES * frame_s
    first = instants[0]
    phases = sorted((instant - first + frame_s / 2.0) % frame_s - frame_s / 2.0 for instant in instants)
    reference = first + phases[len(phases) // 2]

    frames = [round((instant - reference) / frame_s) for instant in instants]
    errors = [instant - reference - frame * frame_s for instant, frame in zip(instants, frames)]
    on_grid = [abs(error) <= tolerance for error in errors]
    if not any(on_grid):
        raise MeasureError(f"no frame edge lies on a {grid_name(frame_s)}")
    reference += sum(error for error, good in zip(errors, on_grid) if good) / sum(on_grid)
    return [reference + frame * frame_s if good else instant
            for instant, frame, good in zip(instants, frames, on_grid)]


def samples(path, rate_hz=RATE_HZ):
    """Nominal sample times and complex IF samples z = I + jQ of one wrdata file."""
    columns = read_columns(path, ["time", "ifi", "ifq", "frame"])
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")

    instants = rising_edges(times, columns["frame"])
    values = [complex(interpolate(times, columns["ifi"], instant),
                      interpolate(times, columns["ifq"], instant)) for instant in instants]
    return nominal_times(instants, rate_hz), values


def window(times, values, start, stop, rate_hz=RATE_HZ, min_samples=MIN_SAMPLES):
    """Samples whose nominal time lies in [start, stop), with none missing."""
    frame_s = frame_length(rate_hz)
    chosen = [(t, z) for t, z in zip(times, values) if start <= t < stop]
    if len(chosen) < min_samples:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s holds {len(chosen)} samples, "
                           f"fewer than {min_samples}")
    chosen_times = [t for t, _ in chosen]
    gaps = [later - earlier for earlier, later in zip(chosen_times, chosen_times[1:])]
    if any(abs(gap - frame_s) > GRID_TOLERANCE_FRAMES * frame_s for gap in gaps):
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s misses a sample or holds one off the "
                           f"{grid_name(frame_s)}")
    if chosen_times[0] - frame_s >= start or chosen_times[-1] + frame_s < stop:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s reaches beyond the samples")
    return chosen_times, [z for _, z in chosen]


# fitting

def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    scale = max(abs(rows[row][row]) for row in range(size))
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-9 * scale:
            raise MeasureError("the IF frequencies cannot be told apart in this window")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0j] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def fit(times, values, if_freqs):
    """Complex least-squares amplitudes c_f of z = sum c_f exp(j 2 pi f t), as {f: c_f}."""
    frequencies = list(if_freqs)
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("an IF frequency is listed twice")
    if len(times) <= len(frequencies):
        raise MeasureError(f"{len(times)} samples cannot fit {len(frequencies)} frequencies")

    basis = [[cmath.exp(2j * math.pi * f * t) for f in frequencies] for t in times]
    size = len(frequencies)
    gram = [[sum(row[a].conjugate() * row[b] for row in basis) for b in range(size)] for a in range(size)]
    projection = [sum(row[a].conjugate() * z for row, z in zip(basis, values)) for a in range(size)]
    amplitudes = solve(gram, projection)
    for amplitude in amplitudes:
        if not (math.isfinite(amplitude.real) and math.isfinite(amplitude.imag)):
            raise MeasureError("the fit is not finite")
    return dict(zip(frequencies, amplitudes))


# figures

def finite(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def decibels(ratio):
    if ratio <= 0.0 or not math.isfinite(ratio):
        raise MeasureError("a ratio of zero or infinity has no decibel value")
    return 20.0 * math.log10(ratio)


def tone(times, values, start, stop, dbm, rf_tones=(), lo_hz=LO_HZ, rate_hz=RATE_HZ,
         min_samples=MIN_SAMPLES):
    """Linear gain and image rejection (dB) of the tone at LO + 10 MHz in one window."""
    chosen_times, chosen_values = window(times, values, start, stop, rate_hz, min_samples)
    amplitudes = fit(chosen_times, chosen_values, if_frequencies(rf_tones, lo_hz, rate_hz))
    wanted = abs(amplitudes[WANTED_IF_HZ])
    image = abs(amplitudes[IMAGE_IF_HZ])
    if image == 0.0:
        raise MeasureError("the image bin is exactly zero")
    return finite("gain", wanted / amplitude_from_dbm(dbm)), decibels(wanted / image)


def intermodulation(times, values, start, stop, dbm, f1, f2, gain, lo_hz=LO_HZ, rate_hz=RATE_HZ,
                    min_samples=MIN_SAMPLES):
    """Input-referred IM3 at 2 f1 - f2 relative to one tone (dBc), and IIP3 (dBm)."""
    im3_hz = alias(2 * f1 - f2, lo_hz, rate_hz)
    others = [f1, f2] + third_order_products(f1, f2)[1:]
    if im3_hz == 0.0 or any(alias(sign * rf, lo_hz, rate_hz) == im3_hz for rf in others for sign in (1, -1)):
        raise MeasureError("the IM3 product shares its IF bin with DC, a tone or another product")
    frequencies = if_frequencies(others, lo_hz, rate_hz)
    if im3_hz not in frequencies:
        frequencies.append(im3_hz)

    chosen_times, chosen_values = window(times, values, start, stop, rate_hz, min_samples)
    amplitudes = fit(chosen_times, chosen_values, frequencies)
    im3_input = abs(amplitudes[im3_hz]) / gain
    if im3_input <= 0.0:
        raise MeasureError("no IM3 product")
    im3_dbc = dbm_from_amplitude(im3_input) - dbm
    return finite("im3_dbc", im3_dbc), finite("iip3_dbm", dbm - im3_dbc / 2.0)


def settling(times, values, dbm, span, tolerance_db, settled_windows, rate_hz=RATE_HZ):
    """Start of the first sliding window from which every later window's gain lies within tolerance of the last.

    Windows of length span start on each sample in turn. One that cannot be measured (a sample
    missing or off the grid while frame starts up) counts as unsettled. Returns the start time,
    and the gain (linear) and image rejection of the last window.
    """
    frame_s = frame_length(rate_hz)
    gains, starts = [], []
    for start in times:
        if start + span > times[-1] + frame_s / 2:
            break
        try:
            gain, rejection = tone(times, values, start - frame_s / 2, start - frame_s / 2 + span, dbm,
                                   rate_hz=rate_hz)
            gains.append(decibels(gain))
        except MeasureError:
            gains.append(None)
        starts.append(start)
    if not gains or gains[-1] is None:
        raise MeasureError("the last window of the record cannot be measured")
    final = gains[-1]
    first = len(gains)
    while first > 0 and gains[first - 1] is not None and abs(gains[first - 1] - final) <= tolerance_db:
        first -= 1
    if len(gains) - first < settled_windows:
        raise MeasureError(f"only the last {len(gains) - first} windows agree within {tolerance_db} dB, "
                           f"fewer than {settled_windows}: the record ends before the macro settles")
    return starts[first], 10.0 ** (final / 20.0), rejection


# command line

def print_figures(figures):
    for name, value in figures:
        finite(name, value)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def run_tone(arguments):
    times, values = samples(arguments.file, arguments.rate)
    gain, rejection = tone(times, values, *arguments.window, arguments.dbm, (), arguments.lo, arguments.rate,
                           arguments.min_samples)
    figures = [("gain_db", decibels(gain)), ("image_rejection_db", rejection)]

    # the same window later in the record, to show it settled
    if arguments.later is not None:
        start, stop = (edge + arguments.later for edge in arguments.window)
        later_gain, later_rejection = tone(times, values, start, stop, arguments.dbm, (), arguments.lo,
                                           arguments.rate, arguments.min_samples)
        figures += [("gain_later_delta_db", decibels(later_gain) - decibels(gain)),
                    ("image_rejection_later_delta_db", later_rejection - rejection)]
    print_figures(figures)


def run_iip3(arguments):
    times, values = samples(arguments.file, arguments.rate)
    gain, _ = tone(times, values, *arguments.tone_window, arguments.tone_dbm, (), arguments.lo, arguments.rate,
                   arguments.min_samples)
    im3_dbc, iip3_dbm = intermodulation(times, values, *arguments.pair_window, arguments.pair_dbm,
                                        *arguments.pair_freqs, gain, arguments.lo, arguments.rate,
                                        arguments.min_samples)
    print_figures([("gain_db", decibels(gain)), ("im3_dbc", im3_dbc), ("iip3_dbm", iip3_dbm)])


def run_desense(arguments):
    times, values = samples(arguments.file, arguments.rate)
    clean, _ = tone(times, values, *arguments.clean_window, arguments.dbm, (), arguments.lo, arguments.rate,
                    arguments.min_samples)
    blocked, _ = tone(times, values, *arguments.blocked_window, arguments.dbm, [arguments.blocker_freq],
                      arguments.lo, arguments.rate, arguments.min_samples)
    gain_db, blocked_db = decibels(clean), decibels(blocked)
    print_figures([("gain_db", gain_db), ("blocked_gain_db", blocked_db), ("desense_db", gain_db - blocked_db)])


def run_startup(arguments):
    times, values = samples(arguments.file, arguments.rate)
    span = 12 * frame_length(arguments.rate) if arguments.span is None else arguments.span
    start, gain, rejection = settling(times, values, arguments.dbm, span, arguments.tolerance,
                                      arguments.settled_windows, arguments.rate)
    print_figures([("startup_ns", start * 1e9), ("gain_db", decibels(gain)), ("image_rejection_db", rejection)])


def parser():
    top = argparse.ArgumentParser(description="IF gain, image rejection, IIP3 and desense from a wrdata file")
    commands = top.add_subparsers(dest="command", required=True)

    # the band runs the lo at 0.5 ghz and 125 ms/s from a 1 ghz clock
    plan = argparse.ArgumentParser(add_help=False)
    plan.add_argument("--lo", type=float, default=LO_HZ, help="LO frequency (Hz)")
    plan.add_argument("--rate", type=float, default=RATE_HZ, help="output rate, one sample per frame (Hz)")
    plan.add_argument("--min-samples", type=int, default=MIN_SAMPLES, help="fewest samples in a window")

    single = commands.add_parser("tone", parents=[plan],
                                 help="gain and image rejection of the tone at LO + 10 MHz")
    single.add_argument("file")
    single.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    single.add_argument("--dbm", type=float, required=True)
    single.add_argument("--later", type=float, metavar="SECONDS",
                        help="also read the window this much later and print the differences")
    single.set_defaults(run=run_tone)

    pair = commands.add_parser("iip3", parents=[plan],
                               help="gain from a tone window, then IM3 and IIP3 from a two-tone window")
    pair.add_argument("file")
    pair.add_argument("--tone-window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    pair.add_argument("--tone-dbm", type=float, required=True)
    pair.add_argument("--pair-window", nargs=2, type=float, required=True, metavar=("T2", "T3"))
    pair.add_argument("--pair-dbm", type=float, required=True)
    pair.add_argument("--pair-freqs", nargs=2, type=float, required=True, metavar=("F1", "F2"))
    pair.set_defaults(run=run_iip3)

    blocker = commands.add_parser("desense", parents=[plan],
                                  help="gain drop of the wanted tone under a blocker")
    blocker.add_argument("file")
    blocker.add_argument("--clean-window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    blocker.add_argument("--blocked-window", nargs=2, type=float, required=True, metavar=("T2", "T3"))
    blocker.add_argument("--dbm", type=float, required=True)
    blocker.add_argument("--blocker-freq", type=float, required=True)
    blocker.set_defaults(run=run_desense)

    startup = commands.add_parser("startup", parents=[plan],
                                  help="time until the gain of the wanted tone has settled")
    startup.add_argument("file")
    startup.add_argument("--dbm", type=float, required=True)
    startup.add_argument("--span", type=float, default=None, help="window length (s), 12 frames if not given")
    startup.add_argument("--tolerance", type=float, default=0.2, help="dB about the last window")
    startup.add_argument("--settled-windows", type=int, default=25, help="windows that must agree at the end")
    startup.set_defaults(run=run_startup)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"ifmeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
