#!/usr/bin/env python3
"""Writes spice/cap_array.spice: one Cs leg of unit MIM cells, a fixed part and six binary groups."""

import sys

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86"
FIXED_UNITS = 24

# top-plate transmission gate of each bit: width follows the group so that r*c stays the same
GATES = {5: (32, 8), 4: (16, 4), 3: (8, 2), 2: (4, 1), 1: (2, 1), 0: (1, 1)}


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

    lines += ["", "* each group hangs from the leg through a transmission gate, so an unused group floats",
              "* with its bottom plate grounded and never sees a forward-biased junction"]
    for bit in range(5, -1, -1):
        width, fingers = GATES[bit]
        lines += ["", f"* bit {bit}, {2 ** bit} units"]
        for index in range(1, 2 ** bit + 1):
            lines.append(f"xc{bit}_{index} group{bit} vss {UNIT}")
        lines.append(f"xbn{bit} bitb{bit} b{bit} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 {junctions(1, 1)} $ local complement")
        lines.append(f"xbp{bit} bitb{bit} b{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 {junctions(2, 1)}")
        lines.append(f"xgn{bit} top b{bit} group{bit} vss sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={fingers} "
                     f"{junctions(width, fingers)} $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group")
        lines.append(f"xgp{bit} top bitb{bit} group{bit} vdd sky130_fd_pr__pfet_01v8 w={width:g} l=0.15 nf={fingers} "
                     f"{junctions(width, fingers)} $ holds the on-resistance at the top of the leg range")
        lines.append(f"cw{bit} group{bit} vss {0.5 + 0.25 * 2 ** bit:g}f $ estimated wiring")

    lines += ["", "cwt top vss 15f $ estimated wiring of the top plate", "", ".ends cap_array", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
