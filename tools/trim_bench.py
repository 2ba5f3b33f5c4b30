#!/usr/bin/env python3
"""Gain trim of the whole macro: SAR search at 27 C and 1.8 V, then the held code at the corner."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ifmeasure  # noqa: E402
import ngshared  # noqa: E402

TARGET_DB = 24.0
NOMINAL_STEP_DB = 0.15
TONE_DBM = -30.0
START_S = 30e-9
SETTLE_S = 20e-9
WINDOW_S = 60e-9
BITS = 6
CODES = 1 << BITS
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0


class TrimError(Exception):
    pass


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


def write_deck(folder, root, header, netlist, search, first_code):
    amplitude = ifmeasure.amplitude_from_dbm(TONE_DBM)
    text = "\n".join([
        "trim bench of the charge sampler",
        header_lines(header, search),
        Path(netlist).read_text(),
        f".param code={first_code}",
        inline_includes(root / "bench" / "fixture.inc", root),
        f"vsp sp 0 dc 0 sin(0 {amplitude:.6e} 1.010e9)",
        f"vsn sn 0 dc 0 sin(0 {-amplitude:.6e} 1.010e9)",
        ".end",
    ])
    path = folder / ("search.sp" if search else "held.sp")
    path.write_text(text + "\n")
    return path


def set_code(session, code, vdd):
    for bit in range(BITS):
        level = vdd if code >> bit & 1 else 0.0
        session.command(f"alter vc{bit} dc={level:g}")


def measure_window(session, folder, span, tran):
    session.run_until(span[1], tran)
    data = folder / "if.txt"
    columns = [session.vector(name) for name in ("time", "ifip", "ifin", "ifqp", "ifqn", "xdut.read")]
    with open(data, "w") as stream:
        stream.write("time ifi ifq rd\n")
        for time, ip, im, qp, qm, rd in zip(*columns):
            stream.write(f"{time:.12e} {ip - im:.9e} {qp - qm:.9e} {rd:.6e}\n")
    times, values = ifmeasure.samples(str(data))
    gain, _ = ifmeasure.tone(times, values, span[0], span[1], TONE_DBM)
    return ifmeasure.decibels(gain)


def start_transient(session, folder, root, header, netlist, search, first_code, count):
    """Load a deck for count windows and return the tran command that runs them."""
    session.load(write_deck(folder, root, header, netlist, search, first_code))
    session.command("save ifip ifin ifqp ifqn xdut.read")
    spans = windows(count)
    return spans, f"tran 2p {spans[-1][1] + 1e-9:.6e} 0 10p"


def search(session, folder, root, header, netlist):
    """The SAR search in one transient at 27 C and 1.8 V. Returns the code and the gain of every trial."""
    spans, tran = start_transient(session, folder, root, header, netlist, True, 1 << (BITS - 1), BITS)
    step = iter(spans)
    gains = {}

    def above(code):
        set_code(session, code, SEARCH_VDD)
        gains[code] = measure_window(session, folder, next(step), tran)
        return gains[code] > TARGET_DB - NOMINAL_STEP_DB / 2

    return sar_search(above), gains


def hold(session, folder, root, header, netlist, codes, vdd):
    """The listed codes, one window each, in one transient at the corner."""
    spans, tran = start_transient(session, folder, root, header, netlist, False, codes[0], len(codes))
    gains = {}
    for code, span in zip(codes, spans):
        set_code(session, code, vdd)
        gains[code] = measure_window(session, folder, span, tran)
    return gains


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        session = ngshared.Session()
        session.start_up(os.environ["SPICE_USERINIT_DIR"])
        session.command("set num_threads=1")
        code, searched = search(session, folder, root, header, netlist)
        gains = hold(session, folder, root, header, netlist, held_codes(code), vdd)
        figures = {"trim_code": code, "gain_db": gains[code], "step_db": largest_step(gains),
                   "range_up_db": gains[0] - gains[32], "range_down_db": gains[CODES - 1] - gains[32]}
    except (KeyError, ValueError, OSError, TrimError, ngshared.SimulationError, ifmeasure.MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for trial, gain in searched.items():
        print(f"search code {trial}: {gain:.3f} dB")
    for held, gain in gains.items():
        print(f"held code {held}: {gain:.3f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
