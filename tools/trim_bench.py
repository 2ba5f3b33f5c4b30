#!/usr/bin/env python3
"""Gain trim of the whole macro: SAR search at 27 C and 1.8 V, then the held code at the corner."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gen_cap_array  # noqa: E402
import ifmeasure  # noqa: E402
import ngshared  # noqa: E402

TARGET_DB = 24.0
TONE_DBM = -30.0
BITS = 6
CODES = 1 << BITS
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0

# the if pins settle with a pole of cadc / (cadc + cs) per frame, 0.45 at code 0
START_S = 30e-9
SETTLE_S = 7 * ifmeasure.FRAME_S
WINDOW_S = 12 * ifmeasure.FRAME_S


class TrimError(Exception):
    pass


def nominal_step_db(code=CODES // 2):
    """Gain step of one unit at a code, from the capacitor ratio alone."""
    units = gen_cap_array.FIXED_UNITS + code
    return 20 * math.log10((units + 1) / units)


def threshold_db():
    """Half a step below the target, so that the search lands on the nearest code."""
    return TARGET_DB - nominal_step_db() / 2


def sar_search(above, bits=BITS):
    """MSB first: keep a bit while the gain is still above the threshold, since more capacitance lowers it."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if above(trial):
            code = trial
    return code


def held_codes(code):
    """The held code and its neighbours, the steps that are always measured and the top of the range, clamped and without repeats."""
    wanted = [code - 1, code, code + 1, 0, 1, 31, 32, CODES - 1]
    return list(dict.fromkeys(min(max(value, 0), CODES - 1) for value in wanted))


def largest_step(gains):
    """Largest gain change between adjacent codes among those measured."""
    steps = [abs(gains[code + 1] - gains[code]) for code in gains if code + 1 in gains]
    if not steps:
        raise TrimError("no two adjacent codes were measured")
    return max(steps)


def windows(count):
    """(start, stop) of each measurement window, after the start-up and a settling time for each code."""
    spans = []
    time = START_S
    for _ in range(count):
        time += SETTLE_S
        spans.append((time, time + WINDOW_S))
        time += WINDOW_S
    return spans


def inline_includes(path, root):
    """The text of a bench file with its .include lines written out, so the deck runs from any folder."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            name = match[1]
            found = next((place for place in (Path(path).parent / name, root / name) if place.is_file()), None)
            if found is None:
                raise TrimError(f"{path}: included file {name} not found")
            lines.append(inline_includes(found, root))
        else:
            lines.append(line)
    return "\n".join(lines)


def header_lines(header, search):
    """The corner's header; the search replaces its supply and temperature with 1.8 V and 27 C."""
    text = Path(header).read_text()
    if not search:
        return text
    kept = [line for line in text.split("\n") if not re.match(r"(?i)\s*(\.temp\b|\.param\s+vdd\s*=)", line)]
    return "\n".join(kept + [f".temp {SEARCH_TEMP:g}", f".param vdd={SEARCH_VDD:g}"])


class Bench:
    """One libngspice session on the whole macro, with the corner's header and netlist from signoff."""

    def __init__(self):
        self.root = Path.cwd()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.session = ngshared.Session()
        self.session.start_up(os.environ["SPICE_USERINIT_DIR"])
        self.session.command("set num_threads=1")
        self.tran = None

    def load(self, name, search, parameters, source):
        """Write and load a deck: the macro in its fixture, parameters, and a source file of bench/."""
        text = "\n".join([
            f"{name} of the charge sampler",
            header_lines(self.header, search),
            Path(self.netlist).read_text(),
            *(f".param {key}={value:.6g}" for key, value in parameters.items()),
            inline_includes(self.root / "bench" / "fixture.inc", self.root),
            inline_includes(self.root / "bench" / "supply.inc", self.root),
            inline_includes(self.root / "bench" / "phase_start.inc", self.root),
            inline_includes(self.root / "bench" / source, self.root),
            ".end",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        self.session.load(path)
        self.session.command("save ifip ifin ifqp ifqn frame")

    def start(self, stop_s):
        self.tran = f"tran 2p {stop_s:.6e} 0 10p"

    def set_code(self, code, vdd):
        for bit in range(BITS):
            level = vdd if code >> bit & 1 else 0.0
            self.session.command(f"alter vc{bit} dc={level:g}")

    def record(self, stop_s):
        """Run to stop_s and return the IF samples so far, also written to if.txt."""
        self.session.run_until(stop_s, self.tran)
        data = self.folder / "if.txt"
        columns = [self.session.vector(name) for name in ("time", "ifip", "ifin", "ifqp", "ifqn", "frame")]
        with open(data, "w") as stream:
            stream.write("time ifi ifq frame\n")
            for time, ip, im, qp, qm, frame in zip(*columns):
                stream.write(f"{time:.12e} {ip - im:.9e} {qp - qm:.9e} {frame:.6e}\n")
        return ifmeasure.samples(str(data))

    def gain_db(self, span):
        times, values = self.record(span[1])
        gain, _ = ifmeasure.tone(times, values, span[0], span[1], TONE_DBM)
        return ifmeasure.decibels(gain)


def search(bench):
    """The SAR search in one transient at 27 C and 1.8 V. Returns the code and the gain of every trial."""
    bench.load("search", True, {"code": CODES // 2, "tone_dbm": TONE_DBM}, "tone.inc")
    spans = iter(windows(BITS))
    bench.start(windows(BITS)[-1][1] + 1e-9)
    gains = {}

    def above(code):
        bench.set_code(code, SEARCH_VDD)
        gains[code] = bench.gain_db(next(spans))
        return gains[code] > threshold_db()

    return sar_search(above), gains


def hold(bench, codes):
    """The listed codes, one window each, in one transient at the corner."""
    bench.load("held", False, {"code": codes[0], "tone_dbm": TONE_DBM}, "tone.inc")
    spans = windows(len(codes))
    bench.start(spans[-1][1] + 1e-9)
    gains = {}
    for code, span in zip(codes, spans):
        bench.set_code(code, bench.vdd)
        gains[code] = bench.gain_db(span)
    return gains


FAILURES = (KeyError, ValueError, OSError, TrimError, ngshared.SimulationError, ifmeasure.MeasureError)


def print_search(searched):
    for trial, gain in searched.items():
        print(f"search code {trial}: {gain:.3f} dB")


def main():
    try:
        bench = Bench()
        code, searched = search(bench)
        gains = hold(bench, held_codes(code))
        figures = {"trim_code": code, "gain_db": gains[code], "step_db": largest_step(gains),
                   "range_up_db": gains[0] - gains[32], "range_down_db": gains[32] - gains[CODES - 1]}
    except FAILURES as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    print_search(searched)
    for held, gain in gains.items():
        print(f"held code {held}: {gain:.3f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
