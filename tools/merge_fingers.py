#!/usr/bin/env python3
"""Joins the fingers of each MOSFET in a netlist extracted by Magic back into one device with nf,
so that the extracted block simulates at the schematic's device count with all its capacitances.

Usage: merge_fingers.py EXTRACTED OUT
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
AREAS = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text, line):
    """A SPICE number, with its scale suffix (1.5k, 2meg, 3f)."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number in: {line}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_mosfet(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOSFET card, or None for other cards."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not MOSFET.match(positional[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = number(value, line)
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise MergeError(f"MOSFET without {key}: {line}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1:
        raise MergeError(f"MOSFET already has fingers or a multiplier: {line}")
    return (words[0], *positional, parameters)


def merge(text):
    """The netlist with parallel fingers of the same device joined; other cards unchanged."""
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_mosfet(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        extra = tuple(sorted((k, v) for k, v in parameters.items() if k not in ("w", "l") + AREAS))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"], extra)
        if key not in groups:
            groups[key] = []
            order.append((key, len(out)))
            out.append(None)
        groups[key].append(device)

    for key, position in order:
        fingers = groups[key]
        name, first_drain, gate, first_source, bulk, model, parameters = fingers[0]
        total = {key: 0.0 for key in AREAS}
        for _, drain, _, source, _, _, finger in fingers:
            same = drain == first_drain
            total["ad"] += finger["ad"] if same else finger["as"]
            total["pd"] += finger["pd"] if same else finger["ps"]
            total["as"] += finger["as"] if same else finger["ad"]
            total["ps"] += finger["ps"] if same else finger["pd"]
        count = len(fingers)
        extra = "".join(f" {k}={v:g}" for k, v in key[6])
        out[position] = (f"{name} {first_drain} {gate} {first_source} {bulk} {model}"
                         f" ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} ps={total['ps']:.6g}"
                         f" w={parameters['w'] * count:.6g} l={parameters['l']:g} nf={count}{extra}")
    return "\n".join(out) + "\n", sum(len(f) for f in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        source = Path(argv[1])
        if not source.is_file():
            raise MergeError(f"{source} not found")
        text, fingers, devices = merge(source.read_text())
        if fingers == 0:
            raise MergeError(f"{source} holds no MOSFET")
        header = f"* fingers of {source.name} joined by tools/merge_fingers.py: {fingers} fingers into {devices} devices\n"
        Path(argv[2]).write_text(header + text)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
