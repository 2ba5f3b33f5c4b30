#!/usr/bin/env python3
"""Writes spice/cap_array.spice: one Cs leg of unit MIM cells, a fixed part and six binary groups."""

import math
import sys

UNIT_SIDE = 4.43
UNIT = f"sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIDE} l={UNIT_SIDE}"
UNIT_FARADS = 2e-15 * (UNIT_SIDE + 0.15) ** 2
FIXED_UNITS = 5
BITS = 6

# top-plate gate of each group, nmos and pmos of equal width; the width follows the group so
# that r*c stays the same, and fingers stay 4 um or less
GATE_WIDTH_PER_UNIT = 1.5
FINGER_MAX = 4.0


def gate_size(bit):
    width = max(GATE_WIDTH_PER_UNIT * 2 ** bit, 1.5)
    return width, max(1, math.ceil(width / FINGER_MAX))


def junctions(width, fingers):
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}")


def main():
    unit_ff = UNIT_FARADS * 1e15
    middle = FIXED_UNITS + 2 ** (BITS - 1)
    lines = [
        "* one sampling-capacitor leg, written by tools/gen_cap_array.py (do not edit by hand)",
        "",
        ".subckt cap_array top vdd vss b5 b4 b3 b2 b1 b0",
        "",
        f"* unit: 2 ff/um2 * ({UNIT_SIDE} + 0.15)^2 = {unit_ff:.1f} ff, so code 32 gives {middle} units "
        f"= {middle * unit_ff / 1000:.2f} pf",
        f"* a small fixed part of {FIXED_UNITS} units, because the sampler compresses the gain of the "
        "large codes and the range below code 32 sets the array",
    ]
    for index in range(1, FIXED_UNITS + 1):
        lines.append(f"xcf{index} top vss {UNIT}")

    lines += ["", "* each group hangs from the leg through a transmission gate, so an unused group floats",
              "* with its bottom plate grounded and never sees a forward-biased junction"]
    for bit in range(BITS - 1, -1, -1):
        width, fingers = gate_size(bit)
        lines += ["", f"* bit {bit}, {2 ** bit} units"]
        for index in range(1, 2 ** bit + 1):
            lines.append(f"xc{bit}_{index} group{bit} vss {UNIT}")
        lines.append(f"xbn{bit} bitb{bit} b{bit} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 {junctions(1, 1)} $ local complement")
        lines.append(f"xbp{bit} bitb{bit} b{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 {junctions(2, 1)}")
        lines.append(f"xgn{bit} top b{bit} group{bit} vss sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={fingers} "
                     f"{junctions(width, fingers)}")
        lines.append(f"xgp{bit} top bitb{bit} group{bit} vdd sky130_fd_pr__pfet_01v8 w={width:g} l=0.15 nf={fingers} "
                     f"{junctions(width, fingers)} $ holds the on-resistance at the top of the leg range")
        lines.append(f"cw{bit} group{bit} vss {0.5 + 0.25 * 2 ** bit:g}f $ estimated wiring")

    lines += ["", "cwt top vss 15f $ estimated wiring of the top plate", "", ".ends cap_array", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
