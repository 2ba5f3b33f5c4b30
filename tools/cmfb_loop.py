#!/usr/bin/env python3

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

CELL = "transconductor"
BREAK_NET = "cmsense"
# vcmo is the bias ladder's vdd/3, and vcmi comes from a copy of the bias block's replica
# of the input device, so that the tail sits where it does in the macro at every corner
VCMO_SHARE = 1.0 / 3.0
VCMI_REPLICA = """\
ivcr vdd vcr 58u
xvcr vcr vcr vrr 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvrr vrr 0 0 sky130_fd_pr__res_high_po w=1 l=21.58
evcmi vcmi 0 vcr 0 1
"""
IGN = 100e-6

SWEEP = "ac dec 40 1e3 1e11"

LOADS = {
    "integrating": """\
xsw{tag}p outp{tag} vdd cs{tag}p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xsw{tag}n outn{tag} vdd cs{tag}n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcs{tag}p cs{tag}p 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcs{tag}n cs{tag}n 0 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
cp{tag}p outp{tag} 0 0.1p
cp{tag}n outn{tag} 0 0.1p
""",
    "dumping": """\
xdump{tag} outp{tag} vdd outn{tag} 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cp{tag}p outp{tag} 0 0.1p
cp{tag}n outn{tag} 0 0.1p
""",
}


class LoopError(Exception):
    pass


class LoopFailure(LoopError):
    """The circuit has no phase margin to measure: its loop is dead, positive or never crosses 0 dB."""


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise LoopError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def find_subckt(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                start = index
        elif words and words[0].lower() == ".ends":
            return lines[start], lines[start + 1:index]
    if start is None:
        raise LoopError(f"subcircuit {cell} not found in the netlist")
    raise LoopError(f"subcircuit {cell} has no .ends")


def loop_inputs(words, net):
    """Positions of the words that are loop inputs on net: fet gates, controlled-source inputs."""
    name = words[0].lower()
    positional = [i for i, word in enumerate(words) if "=" not in word]
    if name.startswith("x") and len(positional) >= 6 and "fet" in words[positional[-1]].lower():
        gate = positional[2]
        return [gate] if words[gate] == net else []
    if name.startswith("m") and len(positional) >= 6:
        return [2] if words[2] == net else []
    if name[0] in "eg" and len(words) >= 5:
        return [i for i in (3, 4) if words[i] == net]
    return []


def insert_probe(netlist_text, cell, net):
    """Copy of cell with the loop inputs on net moved to net_probe; both nets become ports."""
    header, body = find_subckt(logical_lines(netlist_text), cell)
    nets = set()
    for line in body:
        if not line.startswith("."):
            nets.update(line.split()[1:])
    if net not in nets:
        candidates = sorted(n for n in nets if n.endswith("_" + net) or n.endswith("/" + net))
        if len(candidates) != 1:
            raise LoopError(f"net {net} not found in subcircuit {cell}")
        net = candidates[0]

    probe = net + "_probe"
    copy = []
    moved = 0
    for line in body:
        words = line.split()
        positions = loop_inputs(words, net) if words and not line.startswith(".") else []
        for position in positions:
            words[position] = probe
            moved += 1
        copy.append(" ".join(words))
    if moved == 0:
        raise LoopError(f"no gate or controlled-source input on net {net} in subcircuit {cell}")

    name = cell + "_loop"
    header_words = header.split()
    ports = [w for w in header_words[2:] if "=" not in w]
    params = [w for w in header_words[2:] if "=" in w]
    text = " ".join([".subckt", name] + ports + [net, probe] + params) + "\n"
    text += "\n".join(copy) + "\n.ends " + name + "\n"
    return text, name, ports


def probe_lines(tag, inner, outer):
    """Tian probe: series source from the amplifier input (inner) to the sense net (outer), current into outer."""
    return (f"vprobe{tag} {inner} {outer} dc 0 ac 1\n"
            f"iprobe{tag} 0 {outer} dc 0 ac 0\n")


def probe_vectors(tag, inner, outer):
    return [f"v({inner})", f"v({outer})", f"i(vprobe{tag})"]


def control_block(tags, vectors, data_voltage, data_current):
    names = " ".join(vectors)
    to_current = "\n".join(f"alter vprobe{t} acmag=0\nalter iprobe{t} acmag=1" for t in tags)
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{SWEEP}\nwrdata {data_voltage} {names}\n"
            f"{to_current}\n{SWEEP}\nwrdata {data_current} {names}\n"
            ".endc\n")


def read_wrdata(path, count):
    """Frequencies and count complex columns from a wrdata file with a single scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"simulation data {path} missing")
    rows = path.read_text().split("\n")
    freqs = []
    columns = [[] for _ in range(count)]
    for line in rows[1:]:
        if not line.strip():
            continue
        try:
            values = [float(v) for v in line.split()]
        except ValueError:
            raise LoopError(f"garbled line in {path}: {line.strip()[:60]}")
        if len(values) != 1 + 2 * count:
            raise LoopError(f"expected {1 + 2 * count} columns in {path}, found {len(values)}")
        freqs.append(values[0])
        for k in range(count):
            columns[k].append(complex(values[1 + 2 * k], values[2 + 2 * k]))
    if len(freqs) < 2:
        raise LoopError(f"no sweep in {path}")
    if any(not math.isfinite(abs(z)) for column in columns for z in column):
        raise LoopError(f"non-finite values in {path}")
    return freqs, columns


def tian(v_inner_1, v_outer_1, current_2):
    """Return ratio from the voltage run (1) and the current run (2), Middlebrook's combination.

    Run 1 drives the series source, v_inner - v_outer = 1. Run 2 injects 1 A into
    the outer node, and current_2 is the current through the source from inner to outer.
    """
    tv = -v_outer_1 / v_inner_1
    into_outer = current_2 + 1.0
    into_inner = -current_2
    ti = into_outer / into_inner
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossover(freqs, gains):
    """Unity-gain frequency and phase margin of a loop gain that starts above 0 dB."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise LoopError("loop gain sweep is empty")
    if abs(gains[0]) <= 1.0:
        raise LoopFailure(f"loop gain is below 0 dB at {freqs[0]:.3g} Hz")
    phase0 = math.degrees(cmath.phase(gains[0]))
    if abs(phase0) > 90.0:
        raise LoopFailure(f"loop gain phase is {phase0:.0f} deg at {freqs[0]:.3g} Hz, the loop is not negative feedback")

    phases = [phase0]
    for previous, current in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(current / previous))
        phases.append(phases[-1] + step)

    for k in range(1, len(freqs)):
        if abs(gains[k]) <= 1.0 < abs(gains[k - 1]):
            a = math.log10(abs(gains[k - 1]))
            b = math.log10(abs(gains[k]))
            share = a / (a - b)
            logf = math.log10(freqs[k - 1]) + share * (math.log10(freqs[k]) - math.log10(freqs[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 10 ** logf, 180.0 + phase
    raise LoopFailure(f"loop gain never crosses 0 dB below {freqs[-1]:.3g} Hz")


def worst(margins):
    """Name and value of the smallest phase margin."""
    if not margins:
        raise LoopError("no phase margin measured")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def bench_deck(header, netlist, loop_file, loop_name, ports, vdd):
    if ports[:8] != ["vdd", "vss", "inp", "inn", "outp", "outn", "vcmo", "ign"]:
        raise LoopError("unexpected ports of the transconductor: " + " ".join(ports))
    deck = [f"cmfb loop gain\n.include {header}\n.include {netlist}\n.include {loop_file}\n",
            f"vsup vdd 0 {vdd}\nvcmo vcmo 0 {VCMO_SHARE * vdd:.6g}\n" + VCMI_REPLICA]
    vectors = []
    for tag in LOADS:
        inner, outer = f"gate_{tag}", f"sense_{tag}"
        deck.append(f"iign{tag} vdd ign{tag} {IGN}\n"
                    f"rtp{tag} inp{tag} vcmi 50\nrtn{tag} inn{tag} vcmi 50\n"
                    f"xdut{tag} vdd 0 inp{tag} inn{tag} outp{tag} outn{tag} vcmo ign{tag} {outer} {inner} {loop_name}\n")
        deck.append(probe_lines(tag, inner, outer))
        deck.append(LOADS[tag].format(tag=tag))
        vectors += probe_vectors(tag, inner, outer)
    deck.append(control_block(list(LOADS), vectors, "loop_voltage.txt", "loop_current.txt"))
    deck.append(".end\n")
    return "".join(deck)


def run_ngspice(deck_path, workdir):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LoopError(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    pathlib.Path(workdir, "cmfb_loop.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise LoopError("ngspice failed: " + (errors[0].strip() if errors else f"exit {result.returncode}"))


def loop_gains(voltage_data, current_data, tags):
    count = 3 * len(tags)
    freqs, first = read_wrdata(voltage_data, count)
    freqs_2, second = read_wrdata(current_data, count)
    if len(freqs) != len(freqs_2) or any(abs(a - b) > 1e-6 * a for a, b in zip(freqs, freqs_2)):
        raise LoopError("the two probe runs have different sweeps")
    gains = {}
    for k, tag in enumerate(tags):
        v_inner_1, v_outer_1 = first[3 * k:3 * k + 2]
        current_2 = second[3 * k + 2]
        gains[tag] = [tian(a, b, c) for a, b, c in zip(v_inner_1, v_outer_1, current_2)]
    return freqs, gains


def report(freqs, gains):
    """Print the margins; a load whose loop has none is named with the reason, and then no worst margin is printed."""
    results, failures = {}, {}
    for tag in LOADS:
        try:
            results[tag] = crossover(freqs, gains[tag])
        except LoopFailure as failure:
            failures[tag] = failure
    for tag, failure in failures.items():
        print(f"cmfb_loop: {tag} load: {failure}")
    if not failures:
        _, margin = worst({tag: pm for tag, (_, pm) in results.items()})
        print(f"phase_margin_deg = {margin:.2f}")
    for tag, (ugf, pm) in results.items():
        print(f"phase_margin_{tag}_deg = {pm:.2f}")
    for tag, (ugf, pm) in results.items():
        print(f"ugf_{tag}_mhz = {ugf / 1e6:.2f}")


def signoff_environment():
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise LoopError(f"{key} is not set")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise LoopError(f"{path} not found")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise LoopError("SIGNOFF_VDD is not a number")
    return header, netlist, workdir, vdd


def main():
    try:
        header, netlist, workdir, vdd = signoff_environment()
        loop_text, loop_name, ports = insert_probe(netlist.read_text(), CELL, BREAK_NET)
        loop_file = workdir / "transconductor_loop.spice"
        loop_file.write_text(loop_text)
        deck = workdir / "cmfb_loop.sp"
        deck.write_text(bench_deck(header, netlist, loop_file, loop_name, ports, vdd))
        for stale in ("loop_voltage.txt", "loop_current.txt"):
            (workdir / stale).unlink(missing_ok=True)
        run_ngspice(deck, workdir)

        freqs, gains = loop_gains(workdir / "loop_voltage.txt", workdir / "loop_current.txt", list(LOADS))
        report(freqs, gains)
    except LoopError as error:
        print(f"cmfb_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
