#!/usr/bin/env python3
"""Writes spice/cap_array.spice: one Cs leg of unit MIM cells, a fixed part and six binary groups."""

import sys

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86"
FIXED_UNITS = 24

# bottom-plate switch of each bit: width follows the group so that r*c stays the same
SWITCHES = {5: (16, 4), 4: (8, 2), 3: (4, 1), 2: (2, 1), 1: (1, 1), 0: (0.5, 1)}


def junctions(width, fingers):
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}")


def main():
    lines = [
        "* one sampling-capacitor leg, written by tools/gen_cap_array.py (do not edit by hand)",
        "",
        ".subckt cap_array top vdd vss b5 b4 b3 b2 b1 b0",
        "",
        "* unit: 2 ff/um2 * (3.86 + 0.15)^2 = 32.2 ff, so code 32 gives 56 units = 1.80 pf",
        "* fixed part of 24 units keeps codes 0 and 63 at +7.3 and -3.8 db about code 32",
    ]
    for index in range(1, FIXED_UNITS + 1):
        lines.append(f"xcf{index} top vss {UNIT}")

    for bit in range(5, -1, -1):
        width, fingers = SWITCHES[bit]
        lines += ["", f"* bit {bit}, {2 ** bit} units"]
        for index in range(1, 2 ** bit + 1):
            lines.append(f"xc{bit}_{index} top bot{bit} {UNIT}")
        lines.append(f"xn{bit} bot{bit} b{bit} vss vss sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={fingers} "
                     f"{junctions(width, fingers)} $ grounds the group, r*c of 48 ohm * 1 pf")
        lines.append(f"xp{bit} bot{bit} b{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 "
                     f"{junctions(0.42, 1)} $ weak keeper holds an unused plate at vdd, reverse-biased")
        lines.append(f"cw{bit} bot{bit} vss {0.5 + 0.25 * 2 ** bit:g}f $ estimated wiring")

    lines += ["", "cwt top vss 15f $ estimated wiring of the top plate", "", ".ends cap_array", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
