#!/usr/bin/env python3
"""Datasheet plots from a run folder of the main bench: python3 tools/plot_datasheet.py RUN_FOLDER OUT_FOLDER."""

import cmath
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ifmeasure  # noqa: E402

START_S, STOP_S = 150e-9, 250e-9


def main(run, out):
    times, values = ifmeasure.samples(str(Path(run) / "if.txt"))
    chosen_times, chosen_values = ifmeasure.window(times, values, START_S, STOP_S)
    count = len(chosen_values)
    bins = [index - count // 2 for index in range(count)]
    spectrum = []
    for index in bins:
        frequency = index * ifmeasure.RATE_HZ / count
        total = sum(z * cmath.exp(-2j * math.pi * frequency * t) for t, z in zip(chosen_times, chosen_values)) / count
        spectrum.append((frequency / 1e6, 20 * math.log10(max(abs(total), 1e-9))))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    left.plot([(t - START_S) * 1e9 for t in chosen_times], [z.real * 1e3 for z in chosen_values], "o-", label="I")
    left.plot([(t - START_S) * 1e9 for t in chosen_times], [z.imag * 1e3 for z in chosen_values], "s-", label="Q")
    left.set_xlabel("time in record (ns)")
    left.set_ylabel("IF sample (mV)")
    left.legend()
    left.grid(True)
    right.stem([f for f, _ in spectrum], [level for _, level in spectrum], bottom=-120)
    right.set_xlabel("IF frequency of I + jQ (MHz)")
    right.set_ylabel("amplitude (dBV)")
    right.set_ylim(-120, 0)
    right.grid(True)
    figure.suptitle("1.010 GHz at -30 dBm, code 32, tt (transconductor and switch bank extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(out) / "if_output_tt.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
