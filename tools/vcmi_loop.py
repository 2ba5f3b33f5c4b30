#!/usr/bin/env python3
"""Loop gain of the vcmi buffer in the bias block, broken at its amplifier's input by a Tian probe,
with the termination, the transconductor and the bench's input couplings as its load."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from cmfb_loop import (LoopError, control_block, crossover, insert_probe, loop_gains,  # noqa: E402
                       probe_lines, probe_vectors, run_ngspice, signoff_environment)

CELL = "bias"
BREAK_NET = "vcmi"
TAG = "vcmi"


def bias_loop(netlist_text):
    """The bias cell with its buffer's input moved to a probe port; vcmi stays a port once."""
    text, name, ports = insert_probe(netlist_text, CELL, BREAK_NET)
    if ports[:6] != ["vdd", "vss", "iref", "ign", "vcmi", "vcmo"]:
        raise LoopError("unexpected ports of the bias block: " + " ".join(ports))
    header, rest = text.split("\n", 1)
    words = header.split()
    probe = words[-1]
    if probe != BREAK_NET + "_probe" or words.count(BREAK_NET) != 2:
        raise LoopError(f"the probe of net {BREAK_NET} did not land in the bias block's ports")
    return " ".join([".subckt", name] + ports + [probe]) + "\n" + rest, name


def bench_deck(header, netlist, loop_file, loop_name, vdd):
    inner, outer = "gate", "sense"
    return "".join([
        f"vcmi buffer loop gain\n.include {header}\n.include {netlist}\n.include {loop_file}\n",
        f"vsup vdd 0 {vdd}\n",
        "ibias 0 iref dc 50u\nrbias iref 0 1meg\ncbias iref 0 1p\n",
        f"xdut vdd 0 iref ign {outer} vcmo {inner} {loop_name}\n",
        probe_lines(TAG, inner, outer),
        "rsp sp 0 50\nrsn sn 0 50\nccp sp rfp 100p\nccn sn rfn 100p\n",
        f"xterm rfp rfn {outer} 0 termination\n",
        "xgm vdd 0 rfp rfn outp outn vcmo ign transconductor\n",
        "clp outp 0 1.9p\ncln outn 0 1.9p\n",
        control_block([TAG], probe_vectors(TAG, inner, outer), "loop_voltage.txt", "loop_current.txt"),
        ".end\n",
    ])


def main():
    try:
        header, netlist, workdir, vdd = signoff_environment()
        loop_text, loop_name = bias_loop(netlist.read_text())
        loop_file = workdir / "bias_loop.spice"
        loop_file.write_text(loop_text)
        deck = workdir / "vcmi_loop.sp"
        deck.write_text(bench_deck(header, netlist, loop_file, loop_name, vdd))
        for stale in ("loop_voltage.txt", "loop_current.txt"):
            (workdir / stale).unlink(missing_ok=True)
        run_ngspice(deck, workdir)

        freqs, gains = loop_gains(workdir / "loop_voltage.txt", workdir / "loop_current.txt", [TAG])
        ugf, margin = crossover(freqs, gains[TAG])
    except LoopError as error:
        print(f"vcmi_loop: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
