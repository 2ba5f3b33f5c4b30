import cmath
import io
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cmfb_loop  # noqa: E402

TOY_DECK = """toy loop
g1 m 0 gi 0 10m
r1 m 0 10k
c1 m 0 1p
r2 m so 1k
ra so 0 10k
ca so 0 0.5p
ri gi 0 20k
ci gi 0 0.2p
"""


def toy_loop_gain(frequency):
    # return ratio of g1 with gi and so joined, worked out by node analysis
    s = 2j * math.pi * frequency
    joined = 1 / 20e3 + s * 0.2e-12 + 1 / 10e3 + s * 0.5e-12
    z_joined = 1 / joined
    z_m = 1 / (1 / 10e3 + s * 1e-12 + 1 / (1e3 + z_joined))
    return 10e-3 * z_m * z_joined / (1e3 + z_joined)


def toy_margin():
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(toy_loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(toy_loop_gain(low)))


def two_port_runs(y_inner, y_outer, forward, reverse):
    """Probe readings of a two-port [[y_inner, reverse], [forward, y_outer]] with the Tian probe."""
    total = y_inner + y_outer + forward + reverse
    v_inner_1 = (reverse + y_outer) / total
    v_outer_1 = v_inner_1 - 1
    current_2 = -(y_inner + reverse) / total
    return v_inner_1, v_outer_1, current_2


class TianTest(unittest.TestCase):
    def test_unilateral_two_port_gives_return_ratio(self):
        runs = two_port_runs(1e-3, 2e-3, 10e-3, 0.0)
        self.assertAlmostEqual(abs(cmfb_loop.tian(*runs)), 10e-3 / 3e-3, places=9)

    def test_loaded_inner_side_is_not_the_voltage_ratio(self):
        runs = two_port_runs(1e-3, 2e-3, 10e-3, 0.0)
        voltage_ratio = -runs[1] / runs[0]
        self.assertGreater(abs(voltage_ratio - cmfb_loop.tian(*runs)), 1.0)

    def test_sign_of_positive_feedback(self):
        runs = two_port_runs(1e-3, 2e-3, -1e-3, 0.0)
        self.assertLess(cmfb_loop.tian(*runs).real, 0)


class CrossoverTest(unittest.TestCase):
    def single_pole(self, dc_gain, pole, extra_pole):
        freqs = [10 ** (3 + k / 40) for k in range(321)]
        gains = [dc_gain / ((1 + 1j * f / pole) * (1 + 1j * f / extra_pole)) for f in freqs]
        return freqs, gains

    def test_two_pole_known_margin(self):
        freqs, gains = self.single_pole(100.0, 1e6, 1e8)
        ugf, margin = cmfb_loop.crossover(freqs, gains)
        # |T| = 1 solved by hand: f = 78.6 MHz, phase -89.3 - 38.2 deg
        self.assertAlmostEqual(ugf / 1e6, 78.6, delta=0.5)
        self.assertAlmostEqual(margin, 52.5, delta=0.3)

    def test_never_crosses(self):
        freqs = [10 ** (3 + k / 10) for k in range(40)]
        gains = [100.0 / (1 + 1j * f / 1e12) for f in freqs]
        with self.assertRaises(cmfb_loop.LoopFailure):
            cmfb_loop.crossover(freqs, gains)

    def test_starts_below_unity(self):
        freqs, gains = self.single_pole(0.5, 1e6, 1e8)
        with self.assertRaises(cmfb_loop.LoopFailure):
            cmfb_loop.crossover(freqs, gains)

    def test_positive_feedback_refused(self):
        freqs, gains = self.single_pole(-100.0, 1e6, 1e8)
        with self.assertRaises(cmfb_loop.LoopFailure):
            cmfb_loop.crossover(freqs, gains)


def two_pole(dc_gain, pole, extra_pole):
    freqs = [10 ** (3 + k / 40) for k in range(321)]
    return freqs, [dc_gain / ((1 + 1j * f / pole) * (1 + 1j * f / extra_pole)) for f in freqs]


class ReportTest(unittest.TestCase):
    def printed(self, gains):
        out = io.StringIO()
        freqs = two_pole(100.0, 1e6, 1e8)[0]
        with redirect_stdout(out):
            cmfb_loop.report(freqs, gains)
        return out.getvalue()

    def values(self, text):
        return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}

    def test_worst_load_in_both_orders(self):
        # 52.5 deg with the second pole at 100 MHz, about 84 deg with it at 10 GHz
        low, high = two_pole(100.0, 1e6, 1e8)[1], two_pole(100.0, 1e6, 1e10)[1]
        for integrating, dumping, worst in ((low, high, "integrating"), (high, low, "dumping")):
            values = self.values(self.printed({"integrating": integrating, "dumping": dumping}))
            self.assertAlmostEqual(values["phase_margin_deg"], 52.5, delta=0.3)
            self.assertEqual(values["phase_margin_deg"], values[f"phase_margin_{worst}_deg"])

    def test_positive_feedback_gives_no_margin(self):
        text = self.printed({"integrating": two_pole(-100.0, 1e6, 1e8)[1], "dumping": two_pole(100.0, 1e6, 1e10)[1]})
        values = self.values(text)
        self.assertNotIn("phase_margin_deg", values)
        self.assertNotIn("phase_margin_integrating_deg", values)
        self.assertIn("phase_margin_dumping_deg", values)
        self.assertIn("integrating load", text)
        self.assertIn("not negative feedback", text)

    def test_dead_loop_gives_no_margin(self):
        text = self.printed({"integrating": two_pole(100.0, 1e6, 1e8)[1], "dumping": two_pole(0.5, 1e6, 1e8)[1]})
        self.assertNotIn("phase_margin_deg", self.values(text))
        self.assertIn("dumping load: loop gain is below 0 dB", text)


class WorstTest(unittest.TestCase):
    def test_dumping_worse(self):
        self.assertEqual(cmfb_loop.worst({"integrating": 70.0, "dumping": 48.0}), ("dumping", 48.0))

    def test_integrating_worse(self):
        self.assertEqual(cmfb_loop.worst({"integrating": 48.0, "dumping": 70.0}), ("integrating", 48.0))

    def test_empty(self):
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.worst({})


class ProbeInsertionTest(unittest.TestCase):
    NETLIST = """.subckt transconductor vdd vss inp inn outp outn vcmo ign
xrs outp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=50
xea cmda cmsense cmtail vss sky130_fd_pr__nfet_01v8 w=4
+ l=0.15 nf=2 $ error amplifier
xls cmsense pbias lss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
.ends transconductor
"""

    def test_gate_moved_and_ports_added(self):
        text, name, ports = cmfb_loop.insert_probe(self.NETLIST, "transconductor", "cmsense")
        self.assertEqual(name, "transconductor_loop")
        self.assertIn(".subckt transconductor_loop vdd vss inp inn outp outn vcmo ign cmsense cmsense_probe", text)
        self.assertIn("xea cmda cmsense_probe cmtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2", text)
        self.assertIn("xrs outp cmsense vss", text)
        self.assertIn("xls cmsense pbias lss vdd", text)

    def test_flattened_name(self):
        flat = self.NETLIST.replace("cmsense", "x1_cmsense")
        text, _, _ = cmfb_loop.insert_probe(flat, "transconductor", "cmsense")
        self.assertIn("xea cmda x1_cmsense_probe cmtail", text)

    def test_missing_net(self):
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.insert_probe(self.NETLIST.replace("cmsense", "cmmid"), "transconductor", "cmsense")

    def test_net_without_gate(self):
        netlist = self.NETLIST.replace("xea cmda cmsense", "xea cmda cmother")
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.insert_probe(netlist, "transconductor", "cmsense")

    def test_missing_subckt(self):
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.insert_probe(self.NETLIST, "bias", "cmsense")


class LoadTest(unittest.TestCase):
    def test_integrating_switch_joins_output_and_leg(self):
        lines = cmfb_loop.LOADS["integrating"].format(tag="t").splitlines()
        switches = [line.split() for line in lines if line.startswith("xsw")]
        self.assertEqual(len(switches), 2)
        for words, output, leg in zip(switches, ("outpt", "outnt"), ("cstp", "cstn")):
            self.assertEqual(words[1:5], [output, "vdd", leg, "0"])
        legs = [line.split()[1] for line in lines if line.startswith("xcs")]
        self.assertEqual(legs, ["cstp", "cstn"])

    def test_dumping_switch_joins_the_outputs(self):
        lines = cmfb_loop.LOADS["dumping"].format(tag="t").splitlines()
        words = [line.split() for line in lines if line.startswith("xdump")][0]
        self.assertEqual(words[1:5], ["outpt", "vdd", "outnt", "0"])

    def test_bench_sets_both_common_modes(self):
        ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcmo", "ign"]
        deck = cmfb_loop.bench_deck("h.spice", "n.spice", "l.spice", "transconductor_loop", ports, 1.8)
        self.assertIn("vcmo vcmo 0 0.6\n", deck)
        self.assertIn("evcmi vcmi 0 vcr 0 1", deck)
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.bench_deck("h.spice", "n.spice", "l.spice", "transconductor_loop", ports[::-1], 1.8)


class WrdataTest(unittest.TestCase):
    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder, "data.txt")
            path.write_text(" frequency v(a) v(a)\n 1e3 0.5 nan?x\n")
            with self.assertRaises(cmfb_loop.LoopError):
                cmfb_loop.read_wrdata(path, 1)

    def test_wrong_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder, "data.txt")
            path.write_text(" frequency v(a) v(a)\n 1e3 0.5 0.1\n 1e4 0.5\n")
            with self.assertRaises(cmfb_loop.LoopError):
                cmfb_loop.read_wrdata(path, 1)

    def test_missing(self):
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.read_wrdata("/nonexistent/data.txt", 1)


class ToyLoopSimulationTest(unittest.TestCase):
    def test_known_phase_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder, "toy.sp")
            deck.write_text(TOY_DECK + cmfb_loop.probe_lines("t", "gi", "so")
                            + cmfb_loop.control_block(["t"], cmfb_loop.probe_vectors("t", "gi", "so"),
                                                      "voltage.txt", "current.txt")
                            + ".end\n")
            cmfb_loop.run_ngspice(deck, folder)
            freqs, gains = cmfb_loop.loop_gains(pathlib.Path(folder, "voltage.txt"),
                                                pathlib.Path(folder, "current.txt"), ["t"])
        ugf, margin = cmfb_loop.crossover(freqs, gains["t"])
        expected_ugf, expected_margin = toy_margin()
        self.assertAlmostEqual(ugf / expected_ugf, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, expected_margin, delta=0.5)
        self.assertAlmostEqual(expected_margin, 40.2, delta=0.2)

    def test_ngspice_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder, "broken.sp")
            deck.write_text("broken\nr1 a 0 1k\nxq a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
            with self.assertRaises(cmfb_loop.LoopError):
                cmfb_loop.run_ngspice(deck, folder)


class MainTest(unittest.TestCase):
    def run_main(self, environment):
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=False), redirect_stdout(out), redirect_stderr(err):
            status = cmfb_loop.main()
        return status, out.getvalue(), err.getvalue()

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder, "header.spice")
            header.write_text("* empty\n")
            status, out, err = self.run_main({"SIGNOFF_HEADER": str(header),
                                              "SIGNOFF_NETLIST": str(pathlib.Path(folder, "none.spice")),
                                              "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"})
        self.assertNotEqual(status, 0)
        self.assertNotIn("phase_margin", out)
        self.assertIn("not found", err)

    def test_missing_break_net(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder, "header.spice")
            header.write_text("* empty\n")
            netlist = pathlib.Path(folder, "cells.spice")
            netlist.write_text(ProbeInsertionTest.NETLIST.replace("cmsense", "cmmid"))
            status, out, err = self.run_main({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                              "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"})
        self.assertNotEqual(status, 0)
        self.assertNotIn("phase_margin", out)
        self.assertIn("cmsense", err)

    def test_failed_loop_is_a_measured_miss(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder, "header.spice")
            header.write_text("* empty\n")
            netlist = pathlib.Path(folder, "cells.spice")
            netlist.write_text(ProbeInsertionTest.NETLIST)
            freqs, positive = two_pole(-100.0, 1e6, 1e8)
            gains = {"integrating": positive, "dumping": positive}
            with mock.patch.object(cmfb_loop, "run_ngspice"), \
                    mock.patch.object(cmfb_loop, "loop_gains", return_value=(freqs, gains)), \
                    mock.patch.object(cmfb_loop, "bench_deck", return_value="deck\n"):
                status, out, err = self.run_main({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                                  "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"})
        self.assertEqual(status, 0)
        self.assertNotIn("phase_margin_deg", out)
        self.assertIn("not negative feedback", out)

    def test_unset_environment(self):
        status, out, _ = self.run_main({"SIGNOFF_HEADER": ""})
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
