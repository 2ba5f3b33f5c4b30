#!/usr/bin/env python3
"""Noise figure estimate: .noise of termination and transconductor, the leg capacitance, and the
conversion gain of a short transient of the whole macro at the same corner, folded by noisefold.py."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ifmeasure  # noqa: E402
import noisefold  # noqa: E402
import trim_bench  # noqa: E402

CODE = 32
TONE_DBM = -30.0
WINDOW = (30e-9, 130e-9)


class NoiseBenchError(Exception):
    pass


def run_deck(folder, header, netlist, source, name):
    """A plain bench deck with the corner's header and netlist, in batch ngspice."""
    lines = Path(source).read_text().split("\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise NoiseBenchError(f"{name}: " + (errors[0].strip() if errors else f"ngspice exit {result.returncode}"))


def conversion_gain(bench):
    bench.load("noise_gain", False, {"code": CODE, "tone_dbm": TONE_DBM}, "tone.inc")
    bench.start(WINDOW[1] + 1e-9)
    times, values = bench.record(WINDOW[1])
    gain, _ = ifmeasure.tone(times, values, *WINDOW, TONE_DBM)
    return gain


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        root = Path.cwd()
        for name in ("noise", "noise_leg"):
            run_deck(folder, header, netlist, root / "bench" / f"{name}.sp", name)
        cs = noisefold.read_table(folder / "noise_leg.txt")["cs"][0]
        gain = conversion_gain(trim_bench.Bench())
        (folder / noisefold.SAMPLER_FILE).write_text(f"gain cs\n{gain:.9e} {cs:.9e}\n")
    except (KeyError, OSError, NoiseBenchError, noisefold.FoldError, *trim_bench.FAILURES) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    return noisefold.main(["noisefold.py", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
