#!/usr/bin/env python3
"""Gain trim of the whole macro: the trim logic searches at 27 C and 1.8 V, then the held code is measured at the corner."""

import argparse
import math
import os
import re
import subprocess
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

# tester strobes: the logic takes a strobe through two flops and an edge detector, so the
# code moves on the third frame edge after its rising edge, plus the registers' clock to output
LOGIC = Path("rtl") / "trim_sar.sv"
COSIM_WRAPPER = Path("bench") / "trim_sar_cosim.sv"
LOGIC_DELAY_S = 300e-12
XTRTOL = 7
STROBE_S = 3 * ifmeasure.FRAME_S
TAKE_S = 3 * ifmeasure.FRAME_S + 1e-9
ABOVE_LEAD_S = ifmeasure.FRAME_S
FUSE_BITS = BITS + 1


class TrimError(Exception):
    pass


def nominal_step_db(code=CODES // 2):
    """Gain step of one unit at a code, from the capacitor ratio alone."""
    units = gen_cap_array.FIXED_UNITS + code
    return 20 * math.log10((units + 1) / units)


def threshold_db():
    """Half a step below the target, so that the search lands on the nearest code."""
    return TARGET_DB - nominal_step_db() / 2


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


def windows(count, later=0.0):
    """(start, stop) of each measurement window, after the start-up and a settling time for each code.
    With later, each code is held that much longer, for a second reading of its window."""
    spans = []
    time = START_S
    for _ in range(count):
        time += SETTLE_S
        spans.append((time, time + WINDOW_S))
        time += WINDOW_S + later
    return spans


def search_schedule(bits=BITS):
    """Times of the search with the logic in the loop: the start strobe, then for each decision its
    window and its decide strobe, and the end, when the result has been taken."""
    start = (START_S, START_S + STROBE_S)
    moved = START_S + TAKE_S
    decisions = []
    for _ in range(bits):
        window = (moved + SETTLE_S, moved + SETTLE_S + WINDOW_S)
        decide = (window[1] + ABOVE_LEAD_S, window[1] + ABOVE_LEAD_S + STROBE_S)
        decisions.append({"window": window, "decide": decide})
        moved = decide[0] + TAKE_S
    return {"start": start, "decisions": decisions, "end": moved + ifmeasure.FRAME_S}


def odd_parity(word, width=FUSE_BITS):
    return bin(word & ((1 << width) - 1)).count("1") % 2 == 1


def compile_logic(root, folder):
    """The trim logic in its d_cosim wrapper, compiled by icarus; returns the path of the compiled file."""
    target = Path(folder).resolve() / "trim_sar.vvp"
    sources = [str(Path(root) / COSIM_WRAPPER), str(Path(root) / LOGIC)]
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "trim_sar_cosim", "-o", str(target), *sources],
                                capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TrimError(f"iverilog did not run: {error}")
    if result.returncode or not target.is_file():
        raise TrimError("iverilog failed: " + (result.stderr.strip().splitlines() or ["no output"])[0])
    return target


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
        # ngspice lowers trtol from 7 to 1 for the whole circuit when xspice devices are present, which
        # made the search with the logic in the loop run 35% slower per ns than the held transient;
        # the macro keeps the time-step control of every other transistor bench
        self.session.command(f"set xtrtol={XTRTOL:g}")
        self.tran = None
        self.fuse = None
        self.loaded = False

    def load(self, name, search, parameters, source, logic=None):
        """Write and load a deck: the macro in its fixture, parameters, and a source file of bench/.
        With logic (the compiled trim logic), the logic drives the code pins, otherwise code.inc does."""
        if logic is None:
            code_lines = [inline_includes(self.root / "bench" / "code.inc", self.root)]
            saved = "save ifip ifin ifqp ifqn frame"
        else:
            code_lines = [inline_includes(self.root / "bench" / "trim_logic.inc", self.root),
                          f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{logic}"] delay={LOGIC_DELAY_S:g}']
            saved = "save ifip ifin ifqp ifqn frame " + " ".join(self.logic_nodes())
        text = "\n".join([
            f"{name} of the charge sampler",
            header_lines(self.header, search),
            Path(self.netlist).read_text(),
            *(f".param {key}={value:.6g}" for key, value in parameters.items()),
            inline_includes(self.root / "bench" / "fixture.inc", self.root),
            *code_lines,
            inline_includes(self.root / "bench" / "supply.inc", self.root),
            inline_includes(self.root / "bench" / "phase_start.inc", self.root),
            inline_includes(self.root / "bench" / source, self.root),
            ".end",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        # the previous circuit and its vectors go first: the two together took over 3 GB and the
        # bench was killed for memory with eight runs beside it
        if self.loaded:
            self.session.command("destroy all")
            self.session.command("remcirc")
        self.session.load(path)
        self.loaded = True
        self.session.command(saved)

    @staticmethod
    def logic_nodes():
        return [f"code{bit}" for bit in range(BITS)] + ["busy", "done", "fused"] + [f"fuse{bit}" for bit in range(FUSE_BITS)]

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

    def run_to(self, stop_s):
        self.session.run_until(stop_s, self.tran)

    def drive(self, source, high, vdd):
        self.session.command(f"alter {source} dc={vdd if high else 0.0:g}")

    def word(self, names, at_s, vdd):
        """A logic word read from its nodes at a time, MSB first in names; a level between the
        thresholds is an error, not a bit."""
        times = self.session.vector("time")
        index = min(range(len(times)), key=lambda position: abs(times[position] - at_s))
        value = 0
        for name in names:
            level = self.session.vector(name)[index]
            if 0.3 * vdd < level < 0.7 * vdd:
                raise TrimError(f"{name} is at {level:.3f} V at {at_s:.4g} s, neither low nor high")
            value = value << 1 | (level >= 0.7 * vdd)
        return value

    def code_at(self, at_s, vdd):
        return self.word([f"code{bit}" for bit in reversed(range(BITS))], at_s, vdd)


def search(bench):
    """The trim logic's search in one transient at 27 C and 1.8 V, the logic in the loop through
    d_cosim and the tester's above bit formed from the IF samples of each window.
    Returns the code that the logic holds when done, and the gain of every trial."""
    logic = compile_logic(bench.root, bench.folder)
    bench.load("search", True, {"code": CODES // 2, "tone_dbm": TONE_DBM}, "tone.inc", logic=logic)
    schedule = search_schedule()
    bench.start(schedule["end"] + 1e-9)
    vdd = SEARCH_VDD
    gains = {}

    bench.run_to(schedule["start"][0])
    bench.drive("vstart", True, vdd)
    bench.run_to(schedule["start"][1])
    bench.drive("vstart", False, vdd)

    for decision in schedule["decisions"]:
        window, decide = decision["window"], decision["decide"]
        gain = bench.gain_db(window)
        trial = bench.code_at(window[0], vdd)
        if bench.code_at(window[1], vdd) != trial:
            raise TrimError(f"the code moved inside the window {window[0]:.4g} to {window[1]:.4g} s")
        gains[trial] = gain
        bench.drive("vabove", gain > threshold_db(), vdd)
        bench.run_to(decide[0])
        bench.drive("vdecide", True, vdd)
        bench.run_to(decide[1])
        bench.drive("vdecide", False, vdd)

    bench.run_to(schedule["end"])
    end = schedule["end"] - ifmeasure.FRAME_S / 2
    if not bench.word(["done"], end, vdd) or bench.word(["fused"], end, vdd):
        raise TrimError("the trim logic is not done after six decisions, or reads a fused word")
    code = bench.code_at(end, vdd)
    fuse = bench.word([f"fuse{bit}" for bit in reversed(range(FUSE_BITS))], end, vdd)
    if fuse & (CODES - 1) != code or not odd_parity(fuse):
        raise TrimError(f"fuse word {fuse:07b} does not hold code {code} with odd parity")
    bench.fuse = fuse
    return code, gains


def hold(bench, codes, later=0.0):
    """The listed codes, one window each, in one transient at the corner. With later, each window
    is read again that much later under the same code, and the differences are returned too."""
    bench.load("held", False, {"code": codes[0], "tone_dbm": TONE_DBM}, "tone.inc")
    spans = windows(len(codes), later)
    bench.start(spans[-1][1] + later + 1e-9)
    gains, deltas = {}, {}
    for code, span in zip(codes, spans):
        bench.set_code(code, bench.vdd)
        gains[code] = bench.gain_db(span)
        if later:
            deltas[code] = bench.gain_db((span[0] + later, span[1] + later)) - gains[code]
    return (gains, deltas) if later else gains


FAILURES = (KeyError, ValueError, OSError, TrimError, ngshared.SimulationError, ifmeasure.MeasureError)


def print_search(searched, fuse=None):
    for trial, gain in searched.items():
        print(f"search code {trial}: {gain:.3f} dB")
    if fuse is not None:
        print(f"fuse word {fuse:07b} (parity, code)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--later", type=float, metavar="SECONDS",
                        help="hold each code this much longer and read its window again")
    arguments = parser.parse_args(argv)
    deltas = {}
    try:
        bench = Bench()
        code, searched = search(bench)
        if arguments.later:
            gains, deltas = hold(bench, held_codes(code), arguments.later)
        else:
            gains = hold(bench, held_codes(code))
        figures = {"trim_code": code, "gain_db": gains[code], "step_db": largest_step(gains),
                   "range_up_db": gains[0] - gains[32], "range_down_db": gains[32] - gains[CODES - 1]}
    except FAILURES as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    print_search(searched, bench.fuse)
    for held, gain in gains.items():
        print(f"held code {held}: {gain:.3f} dB")
    for held, delta in deltas.items():
        print(f"held code {held} later: {delta:+.4f} dB")
    if deltas:
        figures["held_later_delta_max_db"] = max(deltas.values(), key=abs)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
