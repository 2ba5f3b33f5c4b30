#!/usr/bin/env python3
"""Out-of-band IIP3 or blocker desense of the whole macro at the code that the trim logic finds."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ifmeasure  # noqa: E402
import trim_bench  # noqa: E402

# every wait runs from the start of a ramp to its window, and was measured with the windows read
# again 300 ns later: from the operating point the gain creeps down by 0.05 dB over its first
# 100 ns, and at ss_cold the im3 of the upper level creeps by 0.03 dB over 40 ns after its ramp
RAMP_S = 4e-9
WINDOW_S = 100e-9
GAIN_START_S = 80e-9
LOW_SETTLE_S = 64e-9
HIGH_SETTLE_S = 80e-9
BLOCKER_SETTLE_S = 40e-9
FAR_S = 1.0

TONE_DBM = -30.0
LEVELS_DBM = (-36.0, -30.0)
MIN_SPREAD_DB = 5.0
PAIR_HZ = (1.10e9, 1.19e9)
BLOCKER_HZ = 1.1e9
BLOCKER_TONE_DBM = -40.0
BLOCKER_DBM = -27.0

SOURCES = {"oob_iip3": "two_tone.inc", "blocker": "blocker_tone.inc"}


class ScheduleError(Exception):
    pass


def schedule(test, later=0.0):
    """Source times and measurement windows of the held transient.

    Each stimulus is held for later seconds past its window, so that the window can be read again
    that much later in the same record before the next change.
    """
    if later < 0.0:
        raise ScheduleError("a later reading must come after its window")
    gain = (GAIN_START_S, GAIN_START_S + WINDOW_S)
    change = gain[1] + later
    if test == "blocker":
        blocked = (change + BLOCKER_SETTLE_S, change + BLOCKER_SETTLE_S + WINDOW_S)
        return {"sources": {"ramp_time": RAMP_S, "blocker_on": change},
                "windows": {"gain": gain, "blocked": blocked},
                "stop": blocked[1] + later}
    low = (change + LOW_SETTLE_S, change + LOW_SETTLE_S + WINDOW_S)
    step = low[1] + later
    high = (step + HIGH_SETTLE_S, step + HIGH_SETTLE_S + WINDOW_S)
    return {"sources": {"ramp_time": RAMP_S, "tone_on": 0.0, "tone_off": change, "pair_on": change,
                        "pair_step": step, "pair_off": FAR_S},
            "windows": {"gain": gain, "low": low, "high": high},
            "stop": high[1] + later}


def shifted(span, later):
    return span[0] + later, span[1] + later


def gain_in(times, values, span, dbm, rf_tones=()):
    gain, _ = ifmeasure.tone(times, values, *span, dbm, rf_tones)
    return gain


def slope(low_dbm, high_dbm, im3_low_dbc, im3_high_dbc):
    """dB of IM3 per dB of the pair between the two levels, 3 for a third-order product."""
    return 1.0 + (im3_high_dbc - im3_low_dbc) / (high_dbm - low_dbm)


def iip3_figures(setting, times, values, windows, later=0.0):
    low_dbm, high_dbm = setting["pair_low_dbm"], setting["pair_high_dbm"]
    gain = gain_in(times, values, windows["gain"], setting["tone_dbm"])
    im3_low, iip3_low = ifmeasure.intermodulation(times, values, *windows["low"], low_dbm, *PAIR_HZ, gain)
    im3_high, iip3_high = ifmeasure.intermodulation(times, values, *windows["high"], high_dbm, *PAIR_HZ, gain)
    results = [("gain_db", ifmeasure.decibels(gain)),
               ("im3_low_dbc", im3_low), ("iip3_low_dbm", iip3_low),
               ("im3_high_dbc", im3_high), ("iip3_high_dbm", iip3_high),
               ("slope", slope(low_dbm, high_dbm, im3_low, im3_high)),
               ("iip3_dbm", min(iip3_low, iip3_high))]
    if later > 0.0:
        # each im3 window is read later against the same gain, so its delta is its own drift
        gain_later = gain_in(times, values, shifted(windows["gain"], later), setting["tone_dbm"])
        im3_low_later, _ = ifmeasure.intermodulation(times, values, *shifted(windows["low"], later), low_dbm,
                                                     *PAIR_HZ, gain)
        im3_high_later, _ = ifmeasure.intermodulation(times, values, *shifted(windows["high"], later), high_dbm,
                                                      *PAIR_HZ, gain)
        results += [("gain_later_delta_db", ifmeasure.decibels(gain_later / gain)),
                    ("im3_low_later_delta_db", im3_low_later - im3_low),
                    ("im3_high_later_delta_db", im3_high_later - im3_high)]
    return results


def blocker_figures(setting, times, values, windows, later=0.0):
    dbm = setting["tone_dbm"]
    gain = gain_in(times, values, windows["gain"], dbm)
    blocked = gain_in(times, values, windows["blocked"], dbm, [BLOCKER_HZ])
    gain_db, blocked_db = ifmeasure.decibels(gain), ifmeasure.decibels(blocked)
    results = [("gain_db", gain_db), ("blocked_gain_db", blocked_db), ("desense_db", gain_db - blocked_db)]
    if later > 0.0:
        gain_later = ifmeasure.decibels(gain_in(times, values, shifted(windows["gain"], later), dbm))
        blocked_later = ifmeasure.decibels(gain_in(times, values, shifted(windows["blocked"], later), dbm,
                                                   [BLOCKER_HZ]))
        results += [("gain_later_delta_db", gain_later - gain_db),
                    ("blocked_gain_later_delta_db", blocked_later - blocked_db),
                    ("desense_later_delta_db", (gain_later - blocked_later) - (gain_db - blocked_db))]
    return results


def figures(test, setting, times, values, windows, later=0.0):
    measure = iip3_figures if test == "oob_iip3" else blocker_figures
    results = measure(setting, times, values, windows, later)
    for name, value in results:
        ifmeasure.finite(name, value)
    return results


def print_figures(results):
    for name, value in results:
        print(f"{name} = {value:.4f}")


def settings(arguments):
    if arguments.test == "blocker":
        return {"tone_dbm": BLOCKER_TONE_DBM, "blocker_dbm": BLOCKER_DBM}
    return {"tone_dbm": TONE_DBM, "pair_low_dbm": arguments.low_dbm, "pair_high_dbm": arguments.high_dbm}


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(SOURCES))
    parser.add_argument("--low-dbm", type=float, help=f"lower level of each tone of the pair (default {LEVELS_DBM[0]:g})")
    parser.add_argument("--high-dbm", type=float, help=f"upper level of each tone of the pair (default {LEVELS_DBM[1]:g})")
    parser.add_argument("--later", type=float, default=0.0, metavar="SECONDS",
                        help="read every window again this much later in the same record; 0 reads each once")
    arguments = parser.parse_args(argv)
    if arguments.test != "oob_iip3" and (arguments.low_dbm is not None or arguments.high_dbm is not None):
        parser.error("--low-dbm and --high-dbm belong to oob_iip3")
    arguments.low_dbm = LEVELS_DBM[0] if arguments.low_dbm is None else arguments.low_dbm
    arguments.high_dbm = LEVELS_DBM[1] if arguments.high_dbm is None else arguments.high_dbm
    if arguments.high_dbm - arguments.low_dbm < MIN_SPREAD_DB:
        parser.error(f"the pair levels must lie at least {MIN_SPREAD_DB:g} dB apart, the upper one second")
    if not 0.0 <= arguments.later < 1e-6:
        parser.error("--later takes seconds, from 0 to below 1e-6")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    test, later = arguments.test, arguments.later
    setting = settings(arguments)
    try:
        plan = schedule(test, later)
        bench = trim_bench.Bench()
        code, searched = trim_bench.search(bench)
        bench.load(test, False, {"code": code, **setting, **plan["sources"]}, SOURCES[test])
        bench.start(plan["stop"] + 1e-9)
        times, values = bench.record(plan["stop"])
        results = figures(test, setting, times, values, plan["windows"], later)
    except (ScheduleError, *trim_bench.FAILURES) as error:
        print(f"{test} bench failed: {error}", file=sys.stderr)
        return 1
    trim_bench.print_search(searched, bench.fuse)
    print(f"trim_code = {code}")
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
