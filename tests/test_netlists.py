import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["termination", "transconductor", "switch_bank", "cap_array", "phase_generator", "bias"]
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|res_high_po|cap_mim_m3_1)$")


def cards(path):
    """Instance lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [re.sub(r"\s\$.*", "", line).strip() for line in text.split("\n")]
    return [line for line in lines if line and not line.startswith("*")]


def own_subcircuits():
    names = set()
    for path in (ROOT / "spice").glob("*.spice"):
        names |= {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


class Netlists(unittest.TestCase):
    def test_every_block_has_its_file_and_subcircuit(self):
        for block in BLOCKS + ["charge_sampler"]:
            text = (ROOT / "spice" / f"{block}.spice").read_text()
            self.assertRegex(text, rf"(?im)^\.subckt\s+{block}\s", block)

    def test_only_kit_devices_and_own_subcircuits(self):
        own = own_subcircuits()
        for path in (ROOT / "spice").glob("*.spice"):
            for line in cards(path):
                first = line.split()[0].lower()
                if first.startswith("."):
                    continue
                with self.subTest(file=path.name, line=line[:60]):
                    self.assertIn(first[0], "xc", "only subcircuit instances and estimated wiring capacitors")
                    if first[0] == "x":
                        model = [word for word in line.split()[1:] if "=" not in word][-1].lower()
                        self.assertTrue(KIT.match(model) or model in own, model)

    def test_mosfets_have_junction_areas(self):
        for path in (ROOT / "spice").glob("*.spice"):
            for line in cards(path):
                if re.search(r"sky130_fd_pr__[np]fet", line):
                    with self.subTest(file=path.name, line=line[:40]):
                        for key in ("ad", "as", "pd", "ps"):
                            self.assertRegex(line, rf"\b{key}=\S+")

    def test_no_multiplier_on_own_subcircuits(self):
        own = own_subcircuits()
        for path in (ROOT / "spice").glob("*.spice"):
            for line in cards(path):
                words = line.split()
                if words[0].lower().startswith("x") and any(word.lower() in own for word in words):
                    self.assertNotRegex(line, r"(?i)\bm\s*=", line)

    def test_top_level_has_four_legs(self):
        text = (ROOT / "spice" / "charge_sampler.spice").read_text()
        self.assertEqual(len(re.findall(r"(?im)^x\S+\s.*\scap_array\s*$", text)), 4)

    def test_wiring_capacitors_are_marked(self):
        for path in (ROOT / "spice").glob("*.spice"):
            text = path.read_text()
            if re.search(r"(?im)^c\w+\s", text):
                self.assertIn("estimated wiring", text, path.name)


if __name__ == "__main__":
    unittest.main()
